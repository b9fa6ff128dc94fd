* margins: saturation margins of the stacks at codes 0 and 63

* Devices carry the names scripts/core_netlist.py gives the extracted core: each cell's cascode
* (Xcas_xa1_xt1), its first unit source (Xsrc_xa1_xt1_0) and each lane's switches (Xsw_g1p).

* supply, reference and bias block
vavdd avdd 0 {vdd}
vtb avdd avdd_b 0
iref iref 0 507.9u
rref iref 0 10meg
xbias avdd_b 0 iref vbp vbc 0 dac_bias
* the core
xcore avdd 0 vbp vbc g0p g0n g1p g1n g2p g2n g3p g3n g4p g4n g5p g5n g6p g6n
+ xp xn outp outn dac_core

* bench loads, 100 ohm || 0.5 pF a side
rlp outp 0 100
clp outp 0 0.5p
rln outn 0 100
cln outn 0 0.5p

* gate drive through 50 ohm, code 0 to start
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
set numdgt=5

* make every vector in the const plot so that it outlives each op's plot
let msat = vector(7)*0 + 10
let msrc = vector(7)*0 + 10
let mcas = vector(7)*0 + 10
let msw = vector(7)*0 + 10
let mref = vector(2)*0 + 10
let msink = 10
let vsdrep = vector(2)
let vbcs = vector(2)
let vbps = vector(2)
let vsdsrc = vector(2)
let ibias = vector(2)
let ci = 0
let ms = 0
let mc = 0
let mw = 0
let m2 = vector(2)
let m3 = vector(3)
let pass = 0
let vhi = 0

* find the gates' high level at code 0
op
let vhi = v(avdd)

* run code 0, then code 63
while pass < 2
  if pass = 1
    alter vg0p dc = 0
    alter vg0n dc = $&vhi
    alter vg1p dc = 0
    alter vg1n dc = $&vhi
    alter vg2p dc = 0
    alter vg2n dc = $&vhi
    alter vg3p dc = 0
    alter vg3n dc = $&vhi
    alter vg4p dc = 0
    alter vg4n dc = $&vhi
    alter vg5p dc = 0
    alter vg5n dc = $&vhi
    alter vg6p dc = 0
    alter vg6n dc = $&vhi
    op
  end
  let ci = 0
  foreach cell xa1_xt1 xa1_xt2 xa2_xt0 xa2_xb3 xa2_xb2 xa2_xb1 xa2_xb0
    let ms = abs(@m.xcore.xsrc_{$cell}_0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xsrc_{$cell}_0.msky130_fd_pr__pfet_01v8[vdsat])
    let mc = abs(@m.xcore.xcas_{$cell}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xcas_{$cell}.msky130_fd_pr__pfet_01v8[vdsat])
    if ms < msrc[ci]
      let msrc[ci] = ms
    end
    if mc < mcas[ci]
      let mcas[ci] = mc
    end
    let ci = ci + 1
  end
  * the on switch of each cell, lanes in the cells' order: n side at code 0, p side at code 63
  let ci = 0
  foreach lane g1 g2 g0 g3 g4 g5 g6
    if pass = 0
      let mw = abs(@m.xcore.xsw_{$lane}n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xsw_{$lane}n.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    else
      let mw = abs(@m.xcore.xsw_{$lane}p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xsw_{$lane}p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    end
    if mw < msw[ci]
      let msw[ci] = mw
    end
    let ci = ci + 1
  end
  let m2[0] = abs(@m.xbias.xmrs.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmrs.msky130_fd_pr__pfet_01v8[vdsat])
  let m2[1] = abs(@m.xbias.xmrc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmrc.msky130_fd_pr__pfet_01v8[vdsat])
  if m2[0] < mref[0]
    let mref[0] = m2[0]
  end
  if m2[1] < mref[1]
    let mref[1] = m2[1]
  end
  let ms = abs(@m.xbias.xmn2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmn2.msky130_fd_pr__nfet_01v8[vdsat])
  if ms < msink
    let msink = ms
  end
  let vsdsrc[pass] = v(avdd) - v(xcore.xa2_xt0_s)
  let vbcs[pass] = v(vbc)
  let vbps[pass] = v(vbp)
  let ibias[pass] = i(vtb)
  let pass = pass + 1
end

* report the least margin of each stack, of each device kind, and of the bias block
let sm = vector(7)
let ci = 0
while ci < 7
  let m3[0] = msrc[ci]
  let m3[1] = mcas[ci]
  let m3[2] = msw[ci]
  let sm[ci] = vecmin(m3)
  let ci = ci + 1
end
let sat_t1_mv = 1e3*sm[0]
let sat_t2_mv = 1e3*sm[1]
let sat_t0_mv = 1e3*sm[2]
let sat_b3_mv = 1e3*sm[3]
let sat_b2_mv = 1e3*sm[4]
let sat_b1_mv = 1e3*sm[5]
let sat_b0_mv = 1e3*sm[6]
let sat_margin_mv = 1e3*vecmin(sm)
let sat_src_mv = 1e3*vecmin(msrc)
let sat_cas_mv = 1e3*vecmin(mcas)
let sat_sw_mv = 1e3*vecmin(msw)
let swx = vector(2)
let swx[0] = msw[0]
let swx[1] = msw[1]
let sat_sw_x_mv = 1e3*vecmin(swx)
let sat_ref_src_mv = 1e3*mref[0]
let sat_ref_cas_mv = 1e3*mref[1]
let sat_ref_mv = 1e3*vecmin(mref)
let sat_sink_mv = 1e3*msink
let vbp_v = vbps[1]
let vbc_v = vbcs[1]
let vsd_src_v = vsdsrc[1]
let i_bias_ua = 1e6*ibias[1] - 507.9
print sat_margin_mv sat_t1_mv sat_t2_mv sat_t0_mv sat_b3_mv sat_b2_mv sat_b1_mv sat_b0_mv
print sat_src_mv sat_cas_mv sat_sw_mv sat_sw_x_mv
print sat_ref_mv sat_ref_src_mv sat_ref_cas_mv sat_sink_mv
print vbp_v vbc_v vsd_src_v i_bias_ua
.endc
.end
