* rt_div2: divide-by-2 of ck

.subckt rt_div2 dvdd vss ck ckb rst run runb clk_div sel selb
* toggle flip-flop, cleared by rst
xf dvdd vss ck ckb d rst qp qn rt_tgff wm=3.5 wt=3.5
* d = nor(qp, runb)
XMd1n d qp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMd2n d runb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMd1p d qp dn dvdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
XMd2p dn runb dvdd dvdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
* clk_div: 6/15 um, 100 fF in ~35 ps
XMcn clk_div qn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
XMcp clk_div qn dvdd dvdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1
* sel, selb: 3/7.5 um each, ~45 fF in ~30 ps
* The mux select has its own inverters so that the pin's load does not move it.
XMsn sel qn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
XMsp sel qn dvdd dvdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 nf=1
XMbn selb qp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
XMbp selb qp dvdd dvdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 nf=1
* wire load estimate: sel and selb run along the 7 lanes (~150 um of metal-2 each)
Cw1 sel vss 20f
Cw2 selb vss 20f
.ends rt_div2
