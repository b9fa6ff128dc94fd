* startup: bias and core from an avdd ramp

* ramp avdd from 0 to its corner value in 1 us
vavdd avdd 0 PWL(0 0 1u {vdd})
vvss vss_c 0 0

* draw the reference out of iref: an ideal source into the kit mirror's diode
iin 0 nd 507.9u
xmd nd nd 0 0 sky130_fd_pr__nfet_01v8 w=200 l=1 nf=20
+ ad=29 as=31.9 pd=205.8 ps=226.38
xmo iref nd 0 0 sky130_fd_pr__nfet_01v8 w=200 l=1 nf=20
+ ad=29 as=31.9 pd=205.8 ps=226.38

xbias avdd 0 iref vbp vbc 0 dac_bias
xcore avdd vss_c vbp vbc g0p g0n g1p g1n g2p g2n g3p g3n g4p g4n g5p g5n g6p g6n
+ xp xn outp outn dac_core

* bench loads, 100 ohm || 0.5 pF a side; the p side's current read by a zero-volt source
vlp outp lp 0
rlp lp 0 100
clp outp 0 0.5p
rln outn 0 100
cln outn 0 0.5p

* hold code 63 at the drivers' levels through 50 ohm: gp low, gn at the (ramping) supply
rg0p g0p 0 50
rg0n g0n avdd 50
rg1p g1p 0 50
rg1n g1n avdd 50
rg2p g2p 0 50
rg2n g2n avdd 50
rg3p g3p 0 50
rg3n g3n avdd 50
rg4p g4p 0 50
rg4n g4n avdd 50
rg5p g5p 0 50
rg5n g5n avdd 50
rg6p g6p 0 50
rg6n g6n avdd 50

.tran 1n 6u 0 2n

.control
run

* take the full-scale current as the p side's load plus both matching resistors
* At code 63 the n side carries only the off switches' leakage, so the core's vss pin current is
* the p side's R_m current.
let ifs = i(vlp) + i(vvss)

* find the final values over the last 0.5 us
meas tran vbp_end avg v(vbp) from=5.5u to=6u
meas tran vbc_end avg v(vbc) from=5.5u to=6u
meas tran ifs_end avg ifs from=5.5u to=6u

* find when each stays within 1 % of its final value
let evbp = abs(v(vbp)/vbp_end - 1)
let evbc = abs(v(vbc)/vbc_end - 1)
let eifs = abs(ifs/ifs_end - 1)
meas tran t_vbp when evbp=0.01 cross=last
meas tran t_vbc when evbc=0.01 cross=last
meas tran t_ifs when eifs=0.01 cross=last

let vbp_v = vbp_end
let vbc_v = vbc_end
let i_fs_ma = ifs_end*1e3
let t_vbp_ns = t_vbp*1e9
let t_vbc_ns = t_vbc*1e9
let t_ifs_ns = t_ifs*1e9
print vbp_v vbc_v i_fs_ma t_vbp_ns t_vbc_ns t_ifs_ns
.endc
.end
