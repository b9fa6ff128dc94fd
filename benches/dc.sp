* dc: static transfer of the DAC, 64 operating points (codes 0..63)
*
* Circuit: dac_bias + dac_core as in dac_top (vgl = vss). The outside world: I_ref = 507.9 uA out
* of iref (a current source with 10 Mohm beside it); each output side loaded with 100 ohm || 0.5 pF
* to vss; the 14 switch gates held at the drivers' static levels (lane bit 1: gp = 0 V, gn = vdd;
* bit 0: the reverse) through 50 ohm. Decode: t0 = d5|d4, t1 = d5, t2 = d5&d4, b3..b0 = d3..d0.
*
* Currents, read by zero-volt sources (never from voltages over R_m, which moves +-10% with the
* corner and mismatches p against n):
*   t      the core's avdd feed: every cell's current, T(k) = I_p(k) + I_n(k)
*   ivss   the core's vss pin: the two R_m currents, G_p V_p + G_n V_n
*   ilp, iln  the bench loads' currents
* With vp, vn the output voltages, scripts/inl.py (the bench's post) solves G_p, G_n (least
* squares over the 64 codes), so I_p(k) = G_p V_p(k) + ilp(k) is the current into the p side (R_m
* and load), checks I_p + I_n against T, and prints inl_lsb, dnl_lsb (worst |INL|, |DNL| of either
* side, end-point line, LSB_run = (I(63) - I(0))/63 of the run's own currents) and fs_error_pct =
* |I_p(63) - 4 mA| / 4 mA x 100. The record is written to dc.dat in the run folder.
* The deck reads nets and zero-volt sources only, never a device (@m...): the extracted core's
* devices are renumbered, and a missing name would void every run. The stacks' saturation margins
* are in benches/margins.sp (schematic only).
* Run: signoff sim signoff/dac.toml dc --corner tt [--samples 16] [--at temp=-40]

* dac_bias is a listed cell in signoff/dac.toml, which drops this copy; signoff/core.toml uses it
.include ip/dac_bias.sp

vavdd avdd 0 {vdd}
vtc avdd avdd_c 0
vvss vss_c 0 0
* reference current out of iref, real source impedance
iref iref 0 507.9u
rref iref 0 10meg
xbias avdd 0 iref vbp vbc 0 dac_bias
xcore avdd_c vss_c vbp vbc g0p g0n g1p g1n g2p g2n g3p g3n g4p g4n g5p g5n g6p g6n
+ xp xn outp outn dac_core
* bench loads, 100 ohm || 0.5 pF a side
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
print kk t ivss ilp iln vp vn > dc.dat
.endc
.end
