* dac_top: drumroll-dac, wiring only

.subckt dac_top avdd dvdd vss clkp clkn rst_n rz da0 da1 da2 da3 da4 da5 db0 db1 db2 db3 db4 db5
+ clk_div iref outp outn
* input logic and retiming lanes
xlogic dvdd vss clk_div rst_n da0 da1 da2 da3 da4 da5 db0 db1 db2 db3 db4 db5
+ a0 a1 a2 a3 a4 a5 a6 b0 b1 b2 b3 b4 b5 b6 dac_logic
xretime dvdd vss clkp clkn rst_n rz clk_div a0 a1 a2 a3 a4 a5 a6 b0 b1 b2 b3 b4 b5 b6
+ g0p g0n g1p g1n g2p g2n g3p g3n g4p g4n g5p g5n g6p g6n dac_retime
* bias and core: vgl is vss
xbias avdd vss iref vbp vbc vss dac_bias
xcore avdd vss vbp vbc g0p g0n g1p g1n g2p g2n g3p g3n g4p g4n g5p g5n g6p g6n xp xn outp outn
+ dac_core
.ends dac_top
