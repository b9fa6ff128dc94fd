switching: every lane's gate crossing and its cell's current transfer, one lane at a time
* The logic, dac_retime, dac_bias and dac_core as in dac_top, with the four output nodes held by
* sources that read the cells' currents. Each lane alone steps up and down on a word A and on a
* word B (benches/switching_words.inc from scripts/patterns.py). outp and outn are held at
* 0.1 V, the tone's mean level, plus and minus vskew (v(outp) - v(outn) = 2 vskew), and xp, xn
* 10 mV above them, so R_x and R_m carry a constant current, the sources see each transfer as
* the cells give it, and at time 0 (reset: every cell on n) the current out of xp gives R_x.
* The model adds the output network's own response. scripts/model_bench.py runs it at vskew
* = -0.1 and 0.1 V, because the transfer's charge moves with the drains' difference.
* The words end with rz raised: every lane enters and leaves zero each period, and each lane's two
* switch currents (extracted core: Xsw_GATE, scripts/core_netlist.py) give its own transfers.
* The record, switching.dat: time, v(clkp) - v(clkn), the seven gate differences v(gkp) - v(gkn),
* the currents into the held nodes xp, outp, xn, outn, v(clk_div), and the switch currents of
* lanes 0 to 6, p then n.
.include benches/switching_words.inc

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vdd}
Iref iref 0 507.9u
Rref iref 0 10meg
Cdiv clk_div 0 20f

xlogic dvdd 0 clk_div rst_n da0 da1 da2 da3 da4 da5 db0 db1 db2 db3 db4 db5
+ a0 a1 a2 a3 a4 a5 a6 b0 b1 b2 b3 b4 b5 b6 dac_logic
xretime dvdd 0 clkp clkn rst_n rz clk_div a0 a1 a2 a3 a4 a5 a6 b0 b1 b2 b3 b4 b5 b6
+ g0p g0n g1p g1n g2p g2n g3p g3n g4p g4n g5p g5n g6p g6n dac_retime
xbias avdd 0 iref vbp vbc 0 dac_bias
xcore avdd 0 vbp vbc g0p g0n g1p g1n g2p g2n g3p g3n g4p g4n g5p g5n g6p g6n xp xn outp outn
+ dac_core

* held output nodes
.param vhold=0.1 vskew=0 vrx=0.01
vxp xp 0 {vhold + vskew + vrx}
vop outp 0 {vhold + vskew}
vxn xn 0 {vhold - vskew + vrx}
von outn 0 {vhold - vskew}

.save v(clkp) v(clkn) v(g0p) v(g0n) v(g1p) v(g1n) v(g2p) v(g2n) v(g3p) v(g3n) v(g4p) v(g4n)
+ v(g5p) v(g5n) v(g6p) v(g6n) i(vxp) i(vop) i(vxn) i(von) v(clk_div)
+ @m.xcore.xsw_g0p.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xsw_g0n.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xcore.xsw_g1p.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xsw_g1n.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xcore.xsw_g2p.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xsw_g2n.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xcore.xsw_g3p.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xsw_g3n.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xcore.xsw_g4p.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xsw_g4n.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xcore.xsw_g5p.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xsw_g5n.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xcore.xsw_g6p.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xsw_g6n.msky130_fd_pr__pfet_01v8_lvt[id]

.control
set wr_singlescale
run
* the switch currents by short names
let s0p = @m.xcore.xsw_g0p.msky130_fd_pr__pfet_01v8_lvt[id]
let s0n = @m.xcore.xsw_g0n.msky130_fd_pr__pfet_01v8_lvt[id]
let s1p = @m.xcore.xsw_g1p.msky130_fd_pr__pfet_01v8_lvt[id]
let s1n = @m.xcore.xsw_g1n.msky130_fd_pr__pfet_01v8_lvt[id]
let s2p = @m.xcore.xsw_g2p.msky130_fd_pr__pfet_01v8_lvt[id]
let s2n = @m.xcore.xsw_g2n.msky130_fd_pr__pfet_01v8_lvt[id]
let s3p = @m.xcore.xsw_g3p.msky130_fd_pr__pfet_01v8_lvt[id]
let s3n = @m.xcore.xsw_g3n.msky130_fd_pr__pfet_01v8_lvt[id]
let s4p = @m.xcore.xsw_g4p.msky130_fd_pr__pfet_01v8_lvt[id]
let s4n = @m.xcore.xsw_g4n.msky130_fd_pr__pfet_01v8_lvt[id]
let s5p = @m.xcore.xsw_g5p.msky130_fd_pr__pfet_01v8_lvt[id]
let s5n = @m.xcore.xsw_g5n.msky130_fd_pr__pfet_01v8_lvt[id]
let s6p = @m.xcore.xsw_g6p.msky130_fd_pr__pfet_01v8_lvt[id]
let s6n = @m.xcore.xsw_g6n.msky130_fd_pr__pfet_01v8_lvt[id]
wrdata switching.dat v(clkp)-v(clkn) v(g0p)-v(g0n) v(g1p)-v(g1n) v(g2p)-v(g2n) v(g3p)-v(g3n) v(g4p)-v(g4n) v(g5p)-v(g5n) v(g6p)-v(g6n) i(vxp) i(vop) i(vxn) i(von) v(clk_div) s0p s0n s1p s1n s2p s2n s3p s3n s4p s4n s5p s5n s6p s6n
.endc
.end
