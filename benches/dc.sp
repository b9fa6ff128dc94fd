* dc: static transfer, codes 0 to 63

* bias block: signoff/dac.toml drops this copy, signoff/core.toml uses it
.include ip/dac_bias.sp

* supply, with the core's avdd and vss currents read by zero-volt sources
* Read currents only, never a device (@m): the extracted core renumbers its devices.
vavdd avdd 0 {vdd}
vtc avdd avdd_c 0
vvss vss_c 0 0
* reference current out of iref, real source impedance
iref iref 0 507.9u
rref iref 0 10meg
xbias avdd 0 iref vbp vbc 0 dac_bias
* the core
xcore avdd_c vss_c vbp vbc g0p g0n g1p g1n g2p g2n g3p g3n g4p g4n g5p g5n g6p g6n
+ xp xn outp outn dac_core
* bench loads, 100 ohm || 0.5 pF a side, currents read
vlp outp lp 0
rlp lp 0 100
clp outp 0 0.5p
vln outn ln 0
rln ln 0 100
cln outn 0 0.5p
* gate drive: static driver levels through 50 ohm (start at code 0: every lane's n switch on)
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
set numdgt=12
set width=400
set nobreak
* the record, in the const plot so that every op's plot can write it
let kk = vector(64)
let t = vector(64)
let ivss = vector(64)
let ilp = vector(64)
let iln = vector(64)
let vp = vector(64)
let vn = vector(64)
let lane = vector(7)
let vhi = vector(2)
* loop variables, made here in the const plot so that they outlive each op's plot
let k = 0
let j = 0
let d5 = 0
let d4 = 0
let d3 = 0
let d2 = 0
let d1 = 0
let d0 = 0
let gp = 0
let gn = 0
* the supply, for the gates' high level: one operating point at code 0 (the netlist's levels)
op
let vhi[0] = v(avdd)
* set the gates for code k, then solve
while k < 64
  let d5 = floor(k/32)
  let d4 = floor(k/16) - 2*floor(k/32)
  let d3 = floor(k/8) - 2*floor(k/16)
  let d2 = floor(k/4) - 2*floor(k/8)
  let d1 = floor(k/2) - 2*floor(k/4)
  let d0 = k - 2*floor(k/2)
  let lane[0] = d5 + d4 - d5*d4
  let lane[1] = d5
  let lane[2] = d5*d4
  let lane[3] = d3
  let lane[4] = d2
  let lane[5] = d1
  let lane[6] = d0
  let j = 0
  while j < 7
    let gp = (1 - lane[j])*vhi[0]
    let gn = lane[j]*vhi[0]
    alter vg{$&j}p dc = $&gp
    alter vg{$&j}n dc = $&gn
    let j = j + 1
  end
  op
  let kk[k] = k
  let t[k] = i(vtc)
  let ivss[k] = i(vvss)
  let ilp[k] = i(vlp)
  let iln[k] = i(vln)
  let vp[k] = v(outp)
  let vn[k] = v(outn)
  let k = k + 1
end
* write the record
print kk t ivss ilp iln vp vn > dc.dat
.endc
.end
