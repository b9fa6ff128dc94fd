* rt_mux: a lane's 2:1 mux: A while clk_div is low (sel low), latched B while it is high.
* Two transmission gates onto mx, restored by two inverters so the flip-flop's input y is driven
* by a gate (y = selected input). Off the timing-critical path: its data is settled ~0.8 ns before
* the retiming edge; what matters is that sel moves only after that edge (hold).
.subckt rt_mux dvdd vss a b sel selb y
XMan a selb mx vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMap a sel mx dvdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMbn b sel mx vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMbp b selb mx dvdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMi1n mxb mx vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMi1p mxb mx dvdd dvdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMi2n y mxb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMi2p y mxb dvdd dvdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
.ends rt_mux
