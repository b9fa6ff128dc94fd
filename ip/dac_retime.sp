* dac_retime: clock receiver, reset synchroniser, divide-by-2 and the 7 retiming lanes with their
* low-crossing switch-gate drivers (block 5 of drumroll-dac). All on dvdd; vgl = vss.
*
* clkp, clkn   1 GHz pin clock, rail to rail; edge E = clkp rising through clkn
* rst_n        asynchronous, active low: lanes cleared to code 0 at once, divider held
*              (clk_div low, mux on A); release reaches the divider through two ck edges
* clk_div      500 MHz, rises d after each even edge; output to the pin and the logic
* a0..a6       lane words A (played at E2), b0..b6 lane words B (played at E3), from the logic
* gkp, gkn     switch gates of lane k: 0 = t0 (16 u), 1 = t1, 2 = t2 (16 u), 3 = b3 (8 u),
*              4 = b2 (4 u), 5 = b1 (2 u), 6 = b0 (1 u)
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
xrx dvdd vss clkp clkn ck ckb rt_clkrx
* reset buffer: rst (active high) to the lanes' clears (3 a lane), the divider and the
* synchroniser; rstn to the synchroniser's NANDs
XMr1n rst rst_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMr1p rst rst_n dvdd dvdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1
XMr2n rstn rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMr2p rstn rst dvdd dvdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xsync dvdd vss ck ckb rst rstn run runb rt_sync
xdiv dvdd vss ck ckb rst run runb clk_div sel selb rt_div2
* lanes: sized so that all seven reach their gate crossing together (skew <= 3 ps at tt), on the
* drawn core's extracted gate lines (lane 0's run on two met3 tracks to t0, 17.7 fF against 11.5
* for lane 1) and the 10 fF of route in rt_lane. The driver nfet wn is sized to the line, its pfet
* wp sets the crossing (0.10 V at tt); the flip-flop (wm, wt) carries the driver's input. The small
* lanes are sized up beyond their load ratio because the route and the flip-flop's fixed parts
* weigh more in them, and lanes 5 and 6 take a larger wp/wn, because at a crossing of a few mV their
* falling edge's crossing slid 9 ps late at ss_cold (lane bench on the extracted core: skew 2.55 ps
* at tt, 4.53 ss_cold, 1.08 ff_hot).
xl0 dvdd vss ck ckb sel selb rst a0 b0 g0p g0n rt_lane wm=2.725 wt=2.725 wn=15.26 wp=5.995
xl1 dvdd vss ck ckb sel selb rst a1 b1 g1p g1n rt_lane wm=2.5 wt=2.5 wn=14 wp=5.5
xl2 dvdd vss ck ckb sel selb rst a2 b2 g2p g2n rt_lane wm=2.5 wt=2.5 wn=14 wp=5.5
xl3 dvdd vss ck ckb sel selb rst a3 b3 g3p g3n rt_lane wm=1.62 wt=1.62 wn=7.8 wp=2.6
xl4 dvdd vss ck ckb sel selb rst a4 b4 g4p g4n rt_lane wm=1.288 wt=1.288 wn=5.137 wp=1.471
xl5 dvdd vss ck ckb sel selb rst a5 b5 g5p g5n rt_lane wm=1.068 wt=1.068 wn=3.547 wp=0.989
xl6 dvdd vss ck ckb sel selb rst a6 b6 g6p g6n rt_lane wm=0.997 wt=0.997 wn=2.85 wp=0.772
.ends dac_retime
