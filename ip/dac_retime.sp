* dac_retime: clock receiver, divider and the seven retiming lanes

.include "ip/rt_clkrx.sp"
.include "ip/rt_dffr.sp"
.include "ip/rt_sync.sp"
.include "ip/rt_div2.sp"
.include "ip/rt_latch.sp"
.include "ip/rt_mux.sp"
.include "ip/rt_tgff.sp"
.include "ip/rt_drv.sp"
.include "ip/rt_lane.sp"
.include "ip/rt_zgate.sp"

.subckt dac_retime dvdd vss clkp clkn rst_n rz clk_div a0 a1 a2 a3 a4 a5 a6 b0 b1 b2 b3 b4 b5 b6
+ g0p g0n g1p g1n g2p g2n g3p g3n g4p g4n g5p g5n g6p g6n
* clock receiver
xrx dvdd vss clkp clkn ck ckb rt_clkrx
* reset buffer: rst to the clears, rstn to the synchroniser
XMr1n rst rst_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMr1p rst rst_n dvdd dvdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1
XMr2n rstn rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMr2p rstn rst dvdd dvdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* reset synchroniser and divider
xsync dvdd vss ck ckb rst rstn run runb rt_sync
xdiv dvdd vss ck ckb rst run runb clk_div sel selb rt_div2
* return-to-zero gate: z high holds both gates of every lane low
xz dvdd vss ck ckb rst rstn rz z rt_zgate wm=3.34 wt=3.34 wn=15.26 wp=5.396
* wire load estimate: the z spine along the lanes, driven at lane 3 (~25 um of metal 2 a segment)
Rz3 z z3 2
Rz2 z3 z2 10
Rz1 z2 z1 10
Rz0 z1 z0 10
Rz4 z3 z4 10
Rz5 z4 z5 10
Rz6 z5 z6 10
Cz0 z0 vss 4f
Cz1 z1 vss 4f
Cz2 z2 vss 4f
Cz3 z3 vss 4f
Cz4 z4 vss 4f
Cz5 z5 vss 4f
Cz6 z6 vss 4f
* lanes 0 to 6, sized on the extracted gate lines
* Lanes 4 to 6 are sized beyond their load ratio, and lanes 5 and 6 get a stronger flip-flop,
* because their fixed route weighs more and they slid late at the cold corners. The drivers'
* q pfets are 1.8 of the old inverter's wp, not 2, to keep the crossing under 0.2 V at ff_hot.
* The binary lanes' pull-ups are a quarter stronger than their load ratio gives (an eighth on
* lane 3, whose crossing is the highest at ff_hot): their slow turn-off edges cost 3 dB of error
* spur at ss_cold. Their z nfets are a fifth wider (a tenth on lane 3), which brings their RZ
* widths back to t1's.
xl0 dvdd vss ck ckb sel selb rst z0 a0 b0 g0p g0n rt_lane wm=3.34 wt=3.34 wn=15.26 wp=5.396 wzn=15.26 wzp=11.99
xl1 dvdd vss ck ckb sel selb rst z1 a1 b1 g1p g1n rt_lane wm=3.064 wt=3.064 wn=14 wp=4.95 wzn=14 wzp=11
xl2 dvdd vss ck ckb sel selb rst z2 a2 b2 g2p g2n rt_lane wm=3.064 wt=3.064 wn=14 wp=4.95 wzn=14 wzp=11
xl3 dvdd vss ck ckb sel selb rst z3 a3 b3 g3p g3n rt_lane wm=1.944 wt=1.944 wn=7.8 wp=2.632 wzn=7.678 wzp=5.85
xl4 dvdd vss ck ckb sel selb rst z4 a4 b4 g4p g4n rt_lane wm=1.435 wt=1.435 wn=5.137 wp=1.655 wzn=5.136 wzp=3.678
xl5 dvdd vss ck ckb sel selb rst z5 a5 b5 g5p g5n rt_lane wm=1.202 wt=1.202 wn=3.547 wp=1.113 wzn=3.708 wzp=2.473
xl6 dvdd vss ck ckb sel selb rst z6 a6 b6 g6p g6n rt_lane wm=1.13 wt=1.13 wn=2.85 wp=0.8687 wzn=3.048 wzp=1.93
.ends dac_retime
