avdd_drop: full scale and carry DNL against an avdd step
.include ip/dac_cell.sp
.include ip/dac_array1.sp
.include ip/dac_array2.sp
.include ip/dac_resnet.sp

.param dva=0 dv1=0
* supply, reference and bias block
vavdd avdd 0 {vdd}
* the arrays' supplies: offsets from the bias block's avdd, set per case by alter
va1 avdd a1vdd 0
va2 avdd a2vdd 0
iref iref 0 507.9u
rref iref 0 10meg
xbias avdd 0 iref vbp vbc 0 dac_bias
* the arrays and the network, loaded by 100 ohm a side
xa1 a1vdd vbp vbc g1p g1n g2p g2n xp1 xn dac_array1
xa2 a2vdd vbp vbc g0p g0n g3p g3n g4p g4n g5p g5n g6p g6n op2 outn dac_array2
* p-side feeds, read by zero-volt sources
vx1 xp1 xp 0
vo2 op2 outp 0
xrn xp xn outp outn 0 dac_resnet
rlp outp 0 100
rln outn 0 100
* gates at the drivers' static levels through 50 ohm
vg0p s0p 0 {vdd}
rg0p s0p g0p 50
vg0n s0n 0 0
rg0n s0n g0n 50
vg1p s1p 0 {vdd}
rg1p s1p g1p 50
vg1n s1n 0 0
rg1n s1n g1n 50
vg2p s2p 0 {vdd}
rg2p s2p g2p 50
vg2n s2n 0 0
rg2n s2n g2n 50
vg3p s3p 0 {vdd}
rg3p s3p g3p 50
vg3n s3n 0 0
rg3n s3n g3n 50
vg4p s4p 0 {vdd}
rg4p s4p g4p 50
vg4n s4n 0 0
rg4n s4n g4n 50
vg5p s5p 0 {vdd}
rg5p s5p g5p 50
vg5n s5n 0 0
rg5n s5n g5n 50
vg6p s6p 0 {vdd}
rg6p s6p g6p 50
vg6n s6n 0 0
rg6n s6n g6n 50
.control
set numdgt=10
let codes = vector(6)
let codes[0] = 0
let codes[1] = 31
let codes[2] = 32
let codes[3] = 47
let codes[4] = 48
let codes[5] = 63
* ip[case*6 + i]: p-side current at codes[i]; cases: 0 equal, 1 both arrays -1 mV, 2 array1 -1 mV
let ip = vector(18)
let lane = vector(7)
let c = 0
let i = 0
let j = 0
let k = 0
let gp = 0
let gn = 0
let vh = 0
op
let vh = v(avdd)
while c < 3
  if c = 0
    alter va1 dc = 0
    alter va2 dc = 0
  end
  if c = 1
    alter va1 dc = 1m
    alter va2 dc = 1m
  end
  if c = 2
    alter va1 dc = 1m
    alter va2 dc = 0
  end
  let i = 0
  while i < 6
    let k = codes[i]
    let lane[1] = floor(k/32)
    let lane[0] = lane[1] + floor(k/16) - 2*floor(k/32) - lane[1]*(floor(k/16) - 2*floor(k/32))
    let lane[2] = lane[1]*(floor(k/16) - 2*floor(k/32))
    let lane[3] = floor(k/8) - 2*floor(k/16)
    let lane[4] = floor(k/4) - 2*floor(k/8)
    let lane[5] = floor(k/2) - 2*floor(k/4)
    let lane[6] = k - 2*floor(k/2)
    let j = 0
    while j < 7
      let gp = (1 - lane[j])*vh
      let gn = lane[j]*vh
      alter vg{$&j}p dc = $&gp
      alter vg{$&j}n dc = $&gn
      let j = j + 1
    end
    op
    let ip[6*c + i] = i(vx1) + i(vo2)
    let i = i + 1
  end
  let c = c + 1
end
* each case's LSB and DNL at the two carries
let lsb0 = (ip[5] - ip[0])/63
let lsb2 = (ip[17] - ip[12])/63
let dnl32_0 = (ip[2] - ip[1])/lsb0 - 1
let dnl48_0 = (ip[4] - ip[3])/lsb0 - 1
let dnl32_2 = (ip[14] - ip[13])/lsb2 - 1
let dnl48_2 = (ip[16] - ip[15])/lsb2 - 1
let fs_shift_pct_per_mv = (ip[11] - ip[5])/ip[5]*100
let dnl32_shift_lsb_per_mv = dnl32_2 - dnl32_0
let dnl48_shift_lsb_per_mv = dnl48_2 - dnl48_0
let i_fs_ma = ip[5]*1e3
echo "i_fs_ma = $&i_fs_ma"
echo "fs_shift_pct_per_mv = $&fs_shift_pct_per_mv"
echo "dnl32_lsb = $&dnl32_0"
echo "dnl48_lsb = $&dnl48_0"
echo "dnl32_shift_lsb_per_mv = $&dnl32_shift_lsb_per_mv"
echo "dnl48_shift_lsb_per_mv = $&dnl48_shift_lsb_per_mv"
.endc
.end
