* rt_tgff: retiming flip-flop

.subckt rt_tgff dvdd vss ck ckb d rst qp qn wm=2.5 wt=2.5
* master input gate, on while ck is low
XMmin d ckb m1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMmip d ck m1 dvdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* m2 = not m1
XMm2n m2 m1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMm2p m2 m1 dvdd dvdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
* m5 = not m2, predriver of m4
XMm5n m5 m2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMm5p m5 m2 dvdd dvdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
* m3 = d and m4 = not d into the slave gates
* Each has its own predriver, so the slave's load on m3 does not reach m4.
XMm3n m3 m2 vss vss sky130_fd_pr__nfet_01v8 w={wm} l=0.15 ad={wm*0.29} as={wm*0.29} pd={2*wm+0.58} ps={2*wm+0.58} nf=1
XMm3p m3 m2 dvdd dvdd sky130_fd_pr__pfet_01v8 w={4*wm} l=0.15 ad={4*wm*0.29} as={4*wm*0.29} pd={8*wm+0.58} ps={8*wm+0.58} nf=1
XMm4n m4 m5 vss vss sky130_fd_pr__nfet_01v8 w={wm} l=0.15 ad={wm*0.29} as={wm*0.29} pd={2*wm+0.58} ps={2*wm+0.58} nf=1
XMm4p m4 m5 dvdd dvdd sky130_fd_pr__pfet_01v8 w={4*wm} l=0.15 ad={4*wm*0.29} as={4*wm*0.29} pd={8*wm+0.58} ps={8*wm+0.58} nf=1
* master feedback gate m5 -> m1, on while ck is high
XMmfn m5 ck m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XMmfp m5 ckb m1 dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
* clear
XMmr m1 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
* slave gates: m3 onto qp, m4 onto qn, on while ck is high
XMsan m3 ck qp vss sky130_fd_pr__nfet_01v8 w={wt} l=0.15 ad={wt*0.29} as={wt*0.29} pd={2*wt+0.58} ps={2*wt+0.58} nf=1
XMsap m3 ckb qp dvdd sky130_fd_pr__pfet_01v8 w={3*wt} l=0.15 ad={3*wt*0.29} as={3*wt*0.29} pd={6*wt+0.58} ps={6*wt+0.58} nf=1
XMsbn m4 ck qn vss sky130_fd_pr__nfet_01v8 w={wt} l=0.15 ad={wt*0.29} as={wt*0.29} pd={2*wt+0.58} ps={2*wt+0.58} nf=1
XMsbp m4 ckb qn dvdd sky130_fd_pr__pfet_01v8 w={3*wt} l=0.15 ad={3*wt*0.29} as={3*wt*0.29} pd={6*wt+0.58} ps={6*wt+0.58} nf=1
* slave keeper: weak cross-coupled pair at L 0.3 um
XMkan qp qn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XMkap qp qn dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XMkbn qn qp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XMkbp qn qp dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XMsr qp rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
.ends rt_tgff
