* rt_zgate: return-to-zero clock gate

.subckt rt_zgate dvdd vss ck ckb rst rstn rz z wm=2.725 wt=2.725 wn=15.26 wp=5.995
* take rz into the ck domain: two flip-flops on ck rising
x1 dvdd vss ck ckb rz rst rstn q1 q1b rt_dffr
x2 dvdd vss ck ckb q1 rst rstn en enb rt_dffr

* replica of a lane's clock-to-q: the slave gate passing a low level onto a lane's driver input
* r is set high while ck is low and falls through the replica slave gate as ck rises, as a lane's
* q does; lane 0's sizes, with its driver's q-input load.
XMdn m3r dvdd vss vss sky130_fd_pr__nfet_01v8 w={wm} l=0.15 ad={wm*0.29} as={wm*0.29} pd={2*wm+0.58} ps={2*wm+0.58} nf=1
XMdp m3r dvdd dvdd dvdd sky130_fd_pr__pfet_01v8 w={4*wm} l=0.15 ad={4*wm*0.29} as={4*wm*0.29} pd={8*wm+0.58} ps={8*wm+0.58} nf=1
XMsn m3r ck r vss sky130_fd_pr__nfet_01v8 w={wt} l=0.15 ad={wt*0.29} as={wt*0.29} pd={2*wt+0.58} ps={2*wt+0.58} nf=1
XMsp m3r ckb r dvdd sky130_fd_pr__pfet_01v8 w={3*wt} l=0.15 ad={3*wt*0.29} as={3*wt*0.29} pd={6*wt+0.58} ps={6*wt+0.58} nf=1
XMpc r ck dvdd dvdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
xrd dvdd vss r vss rd rt_drv wn={wn} wp={wp} wzn=0.42 wzp={2*wp}
Crd rd vss 20f

* margin stage: one inverter from r to zcb (high through each data phase)
XMan zcb r vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
XMap zcb r dvdd dvdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58 nf=1
* zc for the latch only
XMcn zc zcb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMcp zc zcb dvdd dvdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* enable latch, transparent while zcb holds z low; cleared in reset (z low)
xl dvdd vss en zc zcb rst enl rt_latch
* enlb drives the wide enlb pfet: it must settle well inside one data phase at ss_cold
XMin enlb enl vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
XMip enlb enl dvdd dvdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1

* z = nor(zcb, enlb), driving the 14 driver inputs
* The zcb nfet ends each zero phase, so it is the wide device; the enlb nfet only holds z low in
* NRZ. The series pfets start each zero phase.
XMzn z zcb vss vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 ad=5.22 as=10.44 pd=37.16 ps=74.32 nf=4
XMen z enlb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMep ze enlb dvdd dvdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=11.6 as=23.2 pd=82.9 ps=165.8 nf=4
XMzp z zcb ze dvdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=11.6 as=23.2 pd=82.9 ps=165.8 nf=4
.ends rt_zgate
