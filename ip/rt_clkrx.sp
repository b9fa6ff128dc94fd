* rt_clkrx: clock receiver

.subckt rt_clkrx dvdd vss clkp clkn ck ckb
* ck = not clkn
XMn1 ck clkn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
XMp1 ck clkn dvdd dvdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 nf=1
* ckb = not clkp
* ckb carries about 2.5 times the load of ck, so its inverter is the larger one.
XMn2 ckb clkp vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 nf=1
XMp2 ckb clkp dvdd dvdd sky130_fd_pr__pfet_01v8 w=23 l=0.15 ad=6.67 as=6.67 pd=46.58 ps=46.58 nf=1
* wire load estimate: ck and ckb spines, about 150 um of metal 2 each
Cw1 ck vss 20f
Cw2 ckb vss 20f
.ends rt_clkrx
