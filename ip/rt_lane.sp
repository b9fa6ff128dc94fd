* rt_lane: one retiming lane

.subckt rt_lane dvdd vss ck ckb sel selb rst z a b gp gn wm=2.5 wt=2.5 wn=14 wp=5.5 wzn=14 wzp=11
* B latch, mux, retiming flip-flop
xl dvdd vss b sel selb rst bl rt_latch
xm dvdd vss a bl sel selb y rt_mux
xf dvdd vss ck ckb y rst qp qn rt_tgff wm={wm} wt={wt}
* one driver a gate line: qp drives gp, qn drives gn
xdp dvdd vss qp z gp rt_drv wn={wn} wp={wp} wzn={wzn} wzp={wzp}
xdn dvdd vss qn z gn rt_drv wn={wn} wp={wp} wzn={wzn} wzp={wzp}
* wire load estimate: route of each gate line from the lane to the core's edge (~60 um of metal-3)
Cwp gp vss 10f
Cwn gn vss 10f
.ends rt_lane
