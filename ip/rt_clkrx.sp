* rt_clkrx: clock receiver

.subckt rt_clkrx dvdd vss clkp clkn ck ckb
* ck = not clkn
XMn1 ck clkn vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 nf=1
XMp1 ck clkn dvdd dvdd sky130_fd_pr__pfet_01v8 w=27 l=0.15 ad=7.83 as=7.83 pd=54.58 ps=54.58 nf=1
* ckb = not clkp
* ckb carries about 2.5 times the load of ck, so its inverter is the larger one. Both are
* sized for the retiming flip-flops and the z gate's replica: fast clock edges shorten the
* flip-flops' clock-to-q as well.
XMn2 ckb clkp vss vss sky130_fd_pr__nfet_01v8 w=13.5 l=0.15 ad=3.915 as=3.915 pd=27.58 ps=27.58 nf=1
XMp2 ckb clkp dvdd dvdd sky130_fd_pr__pfet_01v8 w=34.5 l=0.15 ad=10 as=10 pd=69.58 ps=69.58 nf=1
* wire load estimate: ck and ckb spines, about 150 um of metal 2 each
Cw1 ck vss 20f
Cw2 ckb vss 20f
.ends rt_clkrx
