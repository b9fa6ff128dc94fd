* rt_tgff: transmission-gate master-slave flip-flop that retimes one lane on ck (rising edge).
* Master: transparent while ck is low. m1 = d; predrivers m2 = not d and m5 = d (light on m1,
* so d settles within the half period even at ss_cold); strong inverters m3 = not m2 = d and m4 = not m5 =
* not d carry the slave. Each strong inverter has its own small predriver, so the droop that the
* slave's load puts on m3 when the slave opens does not reach m4's input.
* Slave: two transmission gates copy m3 onto qp and m4 onto qn at once while ck is high; a weak
* cross-coupled pair keeps them while ck is low. qp = d and qn = not d therefore switch
* together and drive the lane's two drivers directly (one stage from the flip-flop to each gate).
* rst (active high) clears d to 0 (m1 and qp low); in reset the data path carries 0 as well, so
* the reset devices never fight it.
* wm: nfet width of m3 and m4 (pfet 4x: the rising output through a transmission gate is the slow
* one); wt: nfet width of each slave gate (pfet 3x). Both scale with the load on qp and qn (a
* 16-unit lane's driver input is ~25 fF).
.subckt rt_tgff dvdd vss ck ckb d rst qp qn wm=2.5 wt=2.5
* master input gate, on while ck is low: 1 um, m1 settles in ~100 ps at ss_cold
XMmin d ckb m1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMmip d ck m1 dvdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* m2 = not m1: 1/3 um, ~4 fF on m1, fan-out ~4 into m3 and m5
XMm2n m2 m1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMm2p m2 m1 dvdd dvdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
* m5 = not m2 (= d): predriver of m4 and the master's feedback, 1/3 um
XMm5n m5 m2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMm5p m5 m2 dvdd dvdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
* m3 = not m2 (= d), m4 = not m5 (= not d): they drive the slave gates into the driver inputs
XMm3n m3 m2 vss vss sky130_fd_pr__nfet_01v8 w={wm} l=0.15 ad={wm*0.29} as={wm*0.29} pd={2*wm+0.58} ps={2*wm+0.58} nf=1
XMm3p m3 m2 dvdd dvdd sky130_fd_pr__pfet_01v8 w={4*wm} l=0.15 ad={4*wm*0.29} as={4*wm*0.29} pd={8*wm+0.58} ps={8*wm+0.58} nf=1
XMm4n m4 m5 vss vss sky130_fd_pr__nfet_01v8 w={wm} l=0.15 ad={wm*0.29} as={wm*0.29} pd={2*wm+0.58} ps={2*wm+0.58} nf=1
XMm4p m4 m5 dvdd dvdd sky130_fd_pr__pfet_01v8 w={4*wm} l=0.15 ad={4*wm*0.29} as={4*wm*0.29} pd={8*wm+0.58} ps={8*wm+0.58} nf=1
* master feedback gate m5 -> m1, on while ck is high (minimum)
XMmfn m5 ck m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XMmfp m5 ckb m1 dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XMmr m1 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
* slave gates, on while ck is high
XMsan m3 ck qp vss sky130_fd_pr__nfet_01v8 w={wt} l=0.15 ad={wt*0.29} as={wt*0.29} pd={2*wt+0.58} ps={2*wt+0.58} nf=1
XMsap m3 ckb qp dvdd sky130_fd_pr__pfet_01v8 w={3*wt} l=0.15 ad={3*wt*0.29} as={3*wt*0.29} pd={6*wt+0.58} ps={6*wt+0.58} nf=1
XMsbn m4 ck qn vss sky130_fd_pr__nfet_01v8 w={wt} l=0.15 ad={wt*0.29} as={wt*0.29} pd={2*wt+0.58} ps={2*wt+0.58} nf=1
XMsbp m4 ckb qn dvdd sky130_fd_pr__pfet_01v8 w={3*wt} l=0.15 ad={3*wt*0.29} as={3*wt*0.29} pd={6*wt+0.58} ps={6*wt+0.58} nf=1
* slave keeper: cross-coupled, minimum width at L 0.3 um, so the slave gates overpower it
XMkan qp qn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XMkap qp qn dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XMkbn qn qp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XMkbp qn qp dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XMsr qp rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
.ends rt_tgff
