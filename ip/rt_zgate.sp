* rt_zgate: return-to-zero clock gate

.subckt rt_zgate dvdd vss ck ckb rst rstn rz z wm=2.725 wt=2.725 wn=15.26 wp=5.995
* take rz into the ck domain: two flip-flops on ck rising
x1 dvdd vss ck ckb rz rst rstn q1 q1b rt_dffr
x2 dvdd vss ck ckb q1 rst rstn en enb rt_dffr

* replica of a lane's clock-to-q: the slave gate passing a low level onto a lane's driver input
* r is set high while ck is low and falls through the replica slave gate as ck rises, as a lane's
* q does; lane 0's sizes, with its driver and its gate line's load.
XMdn m3r dvdd vss vss sky130_fd_pr__nfet_01v8 w={wm} l=0.15 ad={wm*0.29} as={wm*0.29} pd={2*wm+0.58} ps={2*wm+0.58} nf=1
XMdp m3r dvdd dvdd dvdd sky130_fd_pr__pfet_01v8 w={4*wm} l=0.15 ad={4*wm*0.29} as={4*wm*0.29} pd={8*wm+0.58} ps={8*wm+0.58} nf=1
XMsn m3r ck r vss sky130_fd_pr__nfet_01v8 w={wt} l=0.15 ad={wt*0.29} as={wt*0.29} pd={2*wt+0.58} ps={2*wt+0.58} nf=1
XMsp m3r ckb r dvdd sky130_fd_pr__pfet_01v8 w={3*wt} l=0.15 ad={3*wt*0.29} as={3*wt*0.29} pd={6*wt+0.58} ps={6*wt+0.58} nf=1
* precharge while ck is low, only with RZ enabled: pc = nand(ckb, ena)
* In NRZ pc stays high, so r stays low and nothing after it toggles. One gated pfet, not an
* enable pfet in series: the node between two series pfets was kicked above dvdd.
XMpc r pc dvdd dvdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
* The ena nfet sits at pc, so that in NRZ ckb's nfet kicks only the inner node.
XMqp pc ckb dvdd dvdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMqep pc ena dvdd dvdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMqen pc ena qs vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMqn qs ckb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xrd dvdd vss r vss rd rt_drv wn={wn} wp={wp} wzn=0.42 wzp={2*wp}
* rd's load: a MIM capacitor of 100 fF at typical (6.92 um square, 2 fF/um^2), the load the z
* timing was set on, somewhat above lane 0's line (t0's 16 switch gates and route). rd moves r only
* through the driver's Miller charge; a dummy of t0's switch here moved z or the RZ spurs
* (doc/failures.md).
XCrd rd vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* enable latch, transparent while z is low, clocked by z and zg themselves; cleared in reset
xl dvdd vss en z zg rst enl rt_latch
* ena, the latched enable, buffered for the precharge gate and the margin stage
XMin enlb enl vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMip enlb enl dvdd dvdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMan2 ena enlb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
XMap2 ena enlb dvdd dvdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1

* margin stage: zg = nand(r, ena), low through each zero phase
* Its r pfet ends each zero phase and its series nfets start it.
XMgp zg r dvdd dvdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58 nf=1
XMgep zg ena dvdd dvdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMgn zg r gs vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XMgen gs ena vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1

* z = not zg, driving the 14 driver inputs
* The nfet ends each zero phase, so it is the wide device; the pfet equals the two 80 um pfets in
* series that it replaces. One stage with no series node: nothing floats above the rail.
XMzn z zg vss vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 ad=5.22 as=10.44 pd=37.16 ps=74.32 nf=4
XMzp z zg dvdd dvdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=5.8 as=11.6 pd=41.45 ps=82.9 nf=4
.ends rt_zgate
