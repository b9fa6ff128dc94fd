cx: node capacitances of X and the output
* supply, reference and bias block
vavdd avdd 0 {vdd}
iref iref 0 507.9u
rref iref 0 10meg
xbias avdd 0 iref vbp vbc 0 dac_bias
* code 63 on the p side: gp low, gn high
vg0p g0p 0 0
vg0n g0n 0 {vdd}
vg1p g1p 0 0
vg1n g1n 0 {vdd}
vg2p g2p 0 0
vg2n g2n 0 {vdd}
vg3p g3p 0 0
vg3n g3n 0 {vdd}
vg4p g4p 0 0
vg4n g4n 0 {vdd}
vg5p g5p 0 0
vg5n g5n 0 {vdd}
vg6p g6p 0 0
vg6n g6n 0 {vdd}
xcore avdd 0 vbp vbc g0p g0n g1p g1n g2p g2n g3p g3n g4p g4n g5p g5n g6p g6n xp xn outp outn
+ dac_core
* hold the drains at their levels, 1 V of AC on each in turn
vxp xp 0 dc 0.22 ac 1
vxn xn 0 dc 0.0
vop outp 0 dc 0.2
von outn 0 dc 0.0
.control
* read imag(I)/(2 pi f) of each node at 100 MHz
ac lin 1 100meg 100meg
let cxp = abs(imag(i(vxp)))/(2*pi*1e8)*1e15
alter @vxp[acmag] = 0
alter @vxn[acmag] = 1
ac lin 1 100meg 100meg
let cxn = abs(imag(i(vxn)))/(2*pi*1e8)*1e15
alter @vxn[acmag] = 0
alter @vop[acmag] = 1
ac lin 1 100meg 100meg
let cop = abs(imag(i(vop)))/(2*pi*1e8)*1e15
alter @vop[acmag] = 0
alter @von[acmag] = 1
ac lin 1 100meg 100meg
let con = abs(imag(i(von)))/(2*pi*1e8)*1e15
* print in fF
echo "cx_on_ff = $&ac1.cxp"
echo "cx_off_ff = $&ac2.cxn"
echo "co_cells_on_ff = $&ac3.cop"
echo "co_cells_off_ff = $&ac4.con"
.endc
.end
