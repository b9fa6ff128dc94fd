* rt_lane: one lane of dac_retime: B latch, 2:1 mux, retiming flip-flop, and the two one-stage
* drivers of the cell's switch gates. A lane bit of 1 steers the cell's current to p: gp low,
* gn high.
* The flip-flop's qp (= bit) drives gp's driver, qn (= not bit) drives gn's driver, so each gate is
* one inverting stage from the flip-flop. Sizes per lane are set in dac_retime (wn, wp: driver;
* wm, wt: the flip-flop's master inverters and slave gates, which carry the drivers' inputs).
.subckt rt_lane dvdd vss ck ckb sel selb rst a b gp gn wm=2.5 wt=2.5 wn=14 wp=5.5
xl dvdd vss b sel selb rst bl rt_latch
xm dvdd vss a bl sel selb y rt_mux
xf dvdd vss ck ckb y rst qp qn rt_tgff wm={wm} wt={wt}
xdp dvdd vss qp gp rt_drv wn={wn} wp={wp}
xdn dvdd vss qn gn rt_drv wn={wn} wp={wp}
* wire load estimate: route of each gate line from the lane to the core's edge (~60 um of metal-3)
Cwp gp vss 10f
Cwn gn vss 10f
.ends rt_lane
