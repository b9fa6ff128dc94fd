tone_rz: 1 GS/s tone on the whole DAC in return-to-zero mode
.include ip/dac_top.sp
.include benches/tone_rz_words.inc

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

.save v(outp) v(outn) v(avdd) v(dvdd) i(vavdd) i(vdvdd)

.control
run
wrdata tone_rz.dat v(outp)-v(outn)
* average the supplies over the record, the run's last 128 words
let tend = time[length(time) - 1]
let tbeg = tend - 128e-9
meas tran iavdd avg i(vavdd) from=$&tbeg to=$&tend
meas tran idvdd avg i(vdvdd) from=$&tbeg to=$&tend
meas tran vav avg v(avdd) from=$&tbeg to=$&tend
meas tran vdv avg v(dvdd) from=$&tbeg to=$&tend
* print power in all and by supply
let p_mw = -(iavdd * vav + idvdd * vdv) * 1e3
let p_avdd_mw = -iavdd * vav * 1e3
let p_dvdd_mw = -idvdd * vdv * 1e3
echo "power_mw = $&p_mw"
echo "power_avdd_mw = $&p_avdd_mw"
echo "power_dvdd_mw = $&p_dvdd_mw"
.endc
.end
