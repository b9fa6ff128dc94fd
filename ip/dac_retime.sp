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

.subckt dac_retime dvdd vss clkp clkn rst_n clk_div a0 a1 a2 a3 a4 a5 a6 b0 b1 b2 b3 b4 b5 b6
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
* lanes 0 to 6, sized on the extracted gate lines
* Lanes 4 to 6 are sized beyond their load ratio, and lanes 5 and 6 get a larger wp/wn, because
* their fixed route weighs more and their falling crossing slid 9 ps late at ss_cold.
xl0 dvdd vss ck ckb sel selb rst a0 b0 g0p g0n rt_lane wm=2.725 wt=2.725 wn=15.26 wp=5.995
xl1 dvdd vss ck ckb sel selb rst a1 b1 g1p g1n rt_lane wm=2.5 wt=2.5 wn=14 wp=5.5
xl2 dvdd vss ck ckb sel selb rst a2 b2 g2p g2n rt_lane wm=2.5 wt=2.5 wn=14 wp=5.5
xl3 dvdd vss ck ckb sel selb rst a3 b3 g3p g3n rt_lane wm=1.62 wt=1.62 wn=7.8 wp=2.6
xl4 dvdd vss ck ckb sel selb rst a4 b4 g4p g4n rt_lane wm=1.288 wt=1.288 wn=5.137 wp=1.471
xl5 dvdd vss ck ckb sel selb rst a5 b5 g5p g5n rt_lane wm=1.068 wt=1.068 wn=3.547 wp=0.989
xl6 dvdd vss ck ckb sel selb rst a6 b6 g6p g6n rt_lane wm=0.997 wt=0.997 wn=2.85 wp=0.772
.ends dac_retime
