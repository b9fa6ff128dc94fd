* rt_latch: lane B's latch, transparent while clk_div is low (sel low, selb high).
* It holds B_k from the clk_div rise at E2+d, on which the logic launches B_k+1, until the mux has
* handed it to the flip-flop at E3. It closes on sel (taken before the clk_div output buffer), so
* it is shut before the logic's own clock tree and clock-to-Q let B_k+1 reach it.
* q = d (non-inverting); rst (active high) clears it to 0.
.subckt rt_latch dvdd vss d sel selb rst q
XMtn d selb l1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMtp d sel l1 dvdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMi1n l2 l1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMi1p l2 l1 dvdd dvdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMi2n q l2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMi2p q l2 dvdd dvdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* feedback gate q -> l1, on while clk_div is high
XMfn q sel l1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XMfp q selb l1 dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XMr l1 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
.ends rt_latch
