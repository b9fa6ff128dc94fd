* dac_top: drumroll-dac, 6-bit 1 GS/s two-stage current-steering transmit DAC. Wiring only.
* Included by the benches; its leaf cells (dac_bias, dac_core, dac_retime, dac_logic) come from
* the signoff configuration. The switch-gate low level vgl is vss: the drivers swing rail to rail
* and the bias block's replica on-switch sees the same gate level.
*
* clkp/clkn   1 GHz differential clock, full swing
* rst_n       asynchronous reset, active low
* da, db      two 6-bit offset-binary words per clk_div cycle (da plays first)
* clk_div     500 MHz clock out, to the baseband and the logic
* iref        507.9 uA drawn out of the pin by the bench (8 unit currents)
* outp, outn  differential current output into 100 ohm on chip and the bench load per side
.subckt dac_top avdd dvdd vss clkp clkn rst_n da0 da1 da2 da3 da4 da5 db0 db1 db2 db3 db4 db5
+ clk_div iref outp outn
xlogic dvdd vss clk_div rst_n da0 da1 da2 da3 da4 da5 db0 db1 db2 db3 db4 db5
+ a0 a1 a2 a3 a4 a5 a6 b0 b1 b2 b3 b4 b5 b6 dac_logic
xretime dvdd vss clkp clkn rst_n clk_div a0 a1 a2 a3 a4 a5 a6 b0 b1 b2 b3 b4 b5 b6
+ g0p g0n g1p g1n g2p g2n g3p g3n g4p g4n g5p g5n g6p g6n dac_retime
xbias avdd vss iref vbp vbc vss dac_bias
xcore avdd vss vbp vbc g0p g0n g1p g1n g2p g2n g3p g3n g4p g4n g5p g5n g6p g6n xp xn outp outn
+ dac_core
.ends dac_top
