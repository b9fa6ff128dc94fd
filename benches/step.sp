step: full-scale steps on the whole DAC
.include ip/dac_top.sp
.include benches/step_words.inc

* supplies and reference current
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vdd}
Iref iref 0 507.9u
Rref iref 0 10meg
* bench load, 100 ohm || 0.5 pF a side, and the clk_div pin
Rlp outp 0 100
Clp outp 0 0.5p
Rln outn 0 100
Cln outn 0 0.5p
Cdiv clk_div 0 20f

* the DAC
XDUT avdd dvdd 0 clkp clkn rst_n rz da0 da1 da2 da3 da4 da5 db0 db1 db2 db3 db4 db5
+ clk_div iref outp outn dac_top

* save the output, the pin clock and every cell's c and s
* The nodes carry their extracted names (xa1_xt1_c), so this deck needs the extracted core.
.save v(outp) v(outn) v(clkp) v(clkn)
+ v(xdut.xcore.xa1_xt1_c) v(xdut.xcore.xa1_xt2_c) v(xdut.xcore.xa2_xt0_c) v(xdut.xcore.xa2_xb3_c)
+ v(xdut.xcore.xa2_xb2_c) v(xdut.xcore.xa2_xb1_c) v(xdut.xcore.xa2_xb0_c)
+ v(xdut.xcore.xa1_xt1_s) v(xdut.xcore.xa1_xt2_s) v(xdut.xcore.xa2_xt0_s) v(xdut.xcore.xa2_xb3_s)
+ v(xdut.xcore.xa2_xb2_s) v(xdut.xcore.xa2_xb1_s) v(xdut.xcore.xa2_xb0_s)
+ v(dvdd) v(xdut.xretime.xz.pc) v(xdut.xretime.xz.qs) v(xdut.xretime.xz.r) v(xdut.xretime.xz.rd)
+ v(xdut.xretime.xz.zg) v(xdut.xretime.xz.gs) v(xdut.xretime.z)
+ v(xdut.xretime.xz.enl) v(xdut.xretime.xz.enlb) v(xdut.xretime.xz.ena)

.control
set wr_singlescale
run
wrdata step.dat v(outp)-v(outn) v(clkp)-v(clkn)
* find the common nodes' swing and the least cascode V_SD in the 1 ns after each full-scale step
let cn_exc = 0
let vsd_min = 10
foreach cell xa1_xt1 xa1_xt2 xa2_xt0 xa2_xb3 xa2_xb2 xa2_xb1 xa2_xb0
  foreach w 78.5e-9 82.5e-9
    let t2 = $w + 1e-9
    meas tran c_hi max v(xdut.xcore.{$cell}_c) from=$w to=$&t2
    meas tran c_lo min v(xdut.xcore.{$cell}_c) from=$w to=$&t2
    let vsd_w = v(xdut.xcore.{$cell}_s) - v(xdut.xcore.{$cell}_c)
    meas tran vsd_lo min vsd_w from=$w to=$&t2
    if c_hi - c_lo gt cn_exc
      let cn_exc = c_hi - c_lo
    end
    if vsd_lo lt vsd_min
      let vsd_min = vsd_lo
    end
  end
end
* print in mV
let cn_exc_mv = cn_exc * 1e3
let vsd_min_mv = vsd_min * 1e3
echo "cn_excursion_mv = $&cn_exc_mv"
echo "cascode_vsd_min_mv = $&vsd_min_mv"

* find the z gate's highest node over dvdd, from the RZ segment to the end (rz falls at 110 ns)
let zgate_hi = 0
foreach node xz.pc xz.qs xz.r xz.rd xz.zg xz.gs z xz.enl xz.enlb xz.ena
  meas tran node_hi max v(xdut.xretime.{$node}) from=85n
  if node_hi gt zgate_hi
    let zgate_hi = node_hi
  end
end
let zgate_over_dvdd_mv = 1e3*(zgate_hi - v(dvdd)[0])
echo "zgate_over_dvdd_mv = $&zgate_over_dvdd_mv"
.endc
.end
