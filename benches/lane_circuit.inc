* lane_circuit: dac_retime on its real cells, for the lane and lane_rz decks

* supplies and reference: dvdd for dac_retime alone, dvl for the launching flip-flops
Vdd dvdd 0 {vdd}
Vdl dvl 0 {vdd}
Vav avdd 0 {vdd}
Iref iref 0 507.9u
Rref iref 0 10meg

* pin clock: rising midpoints of clkp at whole ns
Vcp cps 0 PULSE(0 {vdd} 0.975n 50p 50p 0.45n 1n)
Vcn cns 0 PULSE({vdd} 0 0.975n 50p 50p 0.45n 1n)
Rcp cps clkp 50
Rcn cns clkn 50

* the lanes
xdut dvdd 0 clkp clkn rst_n rz clk_div a0 a1 a2 a3 a4 a5 a6 b0 b1 b2 b3 b4 b5 b6
+ g0p g0n g1p g1n g2p g2n g3p g3n g4p g4n g5p g5n g6p g6n dac_retime

* clk_div pin and route
Ccd clk_div 0 75f

* the logic's launching flip-flops, clocked by clk_div
Xfa0 clk_div ia0 rst_n 0 0 dvl dvl a0 sky130_fd_sc_hd__dfrtp_1
Xfa1 clk_div ia1 rst_n 0 0 dvl dvl a1 sky130_fd_sc_hd__dfrtp_1
Xfa2 clk_div ia2 rst_n 0 0 dvl dvl a2 sky130_fd_sc_hd__dfrtp_1
Xfa3 clk_div ia3 rst_n 0 0 dvl dvl a3 sky130_fd_sc_hd__dfrtp_1
Xfa4 clk_div ia4 rst_n 0 0 dvl dvl a4 sky130_fd_sc_hd__dfrtp_1
Xfa5 clk_div ia5 rst_n 0 0 dvl dvl a5 sky130_fd_sc_hd__dfrtp_1
Xfa6 clk_div ia6 rst_n 0 0 dvl dvl a6 sky130_fd_sc_hd__dfrtp_1
Xfb0 clk_div ib0 rst_n 0 0 dvl dvl b0 sky130_fd_sc_hd__dfrtp_1
Xfb1 clk_div ib1 rst_n 0 0 dvl dvl b1 sky130_fd_sc_hd__dfrtp_1
Xfb2 clk_div ib2 rst_n 0 0 dvl dvl b2 sky130_fd_sc_hd__dfrtp_1
Xfb3 clk_div ib3 rst_n 0 0 dvl dvl b3 sky130_fd_sc_hd__dfrtp_1
Xfb4 clk_div ib4 rst_n 0 0 dvl dvl b4 sky130_fd_sc_hd__dfrtp_1
Xfb5 clk_div ib5 rst_n 0 0 dvl dvl b5 sky130_fd_sc_hd__dfrtp_1
Xfb6 clk_div ib6 rst_n 0 0 dvl dvl b6 sky130_fd_sc_hd__dfrtp_1
* wire load estimate: logic output to the lane inputs
Cwa0 a0 0 10f
Cwa1 a1 0 10f
Cwa2 a2 0 10f
Cwa3 a3 0 10f
Cwa4 a4 0 10f
Cwa5 a5 0 10f
Cwa6 a6 0 10f
Cwb0 b0 0 10f
Cwb1 b1 0 10f
Cwb2 b2 0 10f
Cwb3 b3 0 10f
Cwb4 b4 0 10f
Cwb5 b5 0 10f
Cwb6 b6 0 10f

Ria0 da0 ia0 1k
Ria1 da1 ia1 1k
Ria2 da2 ia2 1k
Ria3 da3 ia3 1k
Ria4 da4 ia4 1k
Ria5 da5 ia5 1k
Ria6 da6 ia6 1k
Rib0 db0 ib0 1k
Rib1 db1 ib1 1k
Rib2 db2 ib2 1k
Rib3 db3 ib3 1k
Rib4 db4 ib4 1k
Rib5 db5 ib5 1k
Rib6 db6 ib6 1k

* the cells they drive, biased, with the bench load
xbias avdd 0 iref vbp vbc 0 dac_bias
xcore avdd 0 vbp vbc g0p g0n g1p g1n g2p g2n g3p g3n g4p g4n g5p g5n g6p g6n xp xn outp outn
+ dac_core
Rlp outp 0 100
Clp outp 0 0.5p
Rln outn 0 100
Cln outn 0 0.5p

* every node, and each lane's two switch currents (extracted core: Xsw_GATE, scripts/core_netlist.py)
.save all
+ @m.xcore.xsw_g0p.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xsw_g0n.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xcore.xsw_g1p.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xsw_g1n.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xcore.xsw_g2p.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xsw_g2n.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xcore.xsw_g3p.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xsw_g3n.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xcore.xsw_g4p.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xsw_g4n.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xcore.xsw_g5p.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xsw_g5n.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xcore.xsw_g6p.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xsw_g6n.msky130_fd_pr__pfet_01v8_lvt[id]
