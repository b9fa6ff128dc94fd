* lane: retiming lanes on their real cells, NRZ
.include benches/lane_circuit.inc

* reset released at 5.35 ns; rz held low: NRZ (benches/lane_rz.sp runs the lanes in RZ)
Vrs rss 0 PWL(0 0 5.3n 0 5.4n {vdd})
Rrs rss rst_n 1k
Rrz rz 0 1k

* lane words, changed at 7 + 2k ns between clk_div rises
Vda0 da0 0 PWL(0 0 17n 0 17.05n {vdd} 23n {vdd} 23.05n 0)
Vda1 da1 0 PWL(0 0 19n 0 19.05n {vdd} 25n {vdd} 25.05n 0)
Vda2 da2 0 PWL(0 0 17n 0 17.05n {vdd} 19n {vdd} 19.05n 0 21n 0 21.05n {vdd} 25n {vdd} 25.05n 0)
Vda3 da3 0 PWL(0 0 21n 0 21.05n {vdd} 23n {vdd} 23.05n 0)
Vda4 da4 0 PWL(0 0 17n 0 17.05n {vdd} 25n {vdd} 25.05n 0)
Vda5 da5 0 PWL(0 0 19n 0 19.05n {vdd} 23n {vdd} 23.05n 0)
Vda6 da6 0 PWL(0 0 17n 0 17.05n {vdd} 19n {vdd} 19.05n 0 21n 0 21.05n {vdd} 23n {vdd} 23.05n 0)
Vdb0 db0 0 PWL(0 0 7n 0 7.05n {vdd} 17n {vdd} 17.05n 0 23n 0 23.05n {vdd} 25n {vdd} 25.05n 0)
Vdb1 db1 0 PWL(0 0 7n 0 7.05n {vdd} 19n {vdd} 19.05n 0)
Vdb2 db2 0 PWL(0 0 7n 0 7.05n {vdd} 17n {vdd} 17.05n 0 19n 0 19.05n {vdd} 21n {vdd} 21.05n 0)
Vdb3 db3 0 PWL(0 0 7n 0 7.05n {vdd} 21n {vdd} 21.05n 0 23n 0 23.05n {vdd} 25n {vdd} 25.05n 0)
Vdb4 db4 0 PWL(0 0 7n 0 7.05n {vdd} 17n {vdd} 17.05n 0)
Vdb5 db5 0 PWL(0 0 7n 0 7.05n {vdd} 19n {vdd} 19.05n 0 23n 0 23.05n {vdd} 25n {vdd} 25.05n 0)
Vdb6 db6 0 PWL(0 0 7n 0 7.05n {vdd} 17n {vdd} 17.05n 0 19n 0 19.05n {vdd} 21n {vdd} 21.05n 0 23n 0 23.05n {vdd} 25n {vdd} 25.05n 0)

.tran 1p 30.2n 0 2p

.control
set noaskquit
run
* every node for scripts/rails.py (the retime's highest and lowest node)
write rails.raw
let vh = 0.5*v(dvdd)[0]
let vhi = 0.9*v(dvdd)[0]
let vlo = 0.1*v(dvdd)[0]
let dclk = v(clkp) - v(clkn)
* pin edges: 14 ns (even), 15 ns (odd, lanes 0->1), 16 ns (lanes 1->0)
meas tran t_e14 when dclk=0 rise=1 from=13.8n
meas tran t_e15 when dclk=0 rise=1 from=14.8n
meas tran t_e16 when dclk=0 rise=1 from=15.8n

* --- receiver and flip-flop clock (ck rises, ckb falls at each edge)
meas tran t_ck15 when v(xdut.ck)=vh rise=1 from=14.8n
meas tran t_ckb15 when v(xdut.ckb)=vh fall=1 from=14.8n
meas tran t_ck16 when v(xdut.ck)=vh rise=1 from=15.8n
meas tran t_ckb16 when v(xdut.ckb)=vh fall=1 from=15.8n
let rx15 = (t_ck15 gt t_ckb15 ? t_ck15 : t_ckb15) - t_e15
let rx16 = (t_ck16 gt t_ckb16 ? t_ck16 : t_ckb16) - t_e16
let rx_delay_ps = 1e12*(rx15 gt rx16 ? rx15 : rx16)

* --- lane 0 flip-flop outputs: 0->1 at 15 ns (qp rises, qn falls), 1->0 at 16 ns
meas tran t_qp15 when v(xdut.xl0.qp)=vh rise=1 from=14.8n
meas tran t_qn15 when v(xdut.xl0.qn)=vh fall=1 from=14.8n
meas tran t_qp16 when v(xdut.xl0.qp)=vh fall=1 from=15.8n
meas tran t_qn16 when v(xdut.xl0.qn)=vh rise=1 from=15.8n
let tq15 = t_qp15 gt t_qn15 ? t_qp15 : t_qn15
let tq16 = t_qp16 gt t_qn16 ? t_qp16 : t_qn16
let cq15 = tq15 - t_ck15
let cq16 = tq16 - t_ck16
let tgff_cq_ps = 1e12*(cq15 gt cq16 ? cq15 : cq16)
let q_skew_ps = 1e12*(abs(t_qp15 - t_qn15) gt abs(t_qp16 - t_qn16) ? abs(t_qp15 - t_qn15) : abs(t_qp16 - t_qn16))

* --- gate crossings, per lane: v(gp) - v(gn) falls through 0 at 15 ns, rises at 16 ns
let dg0 = v(g0p) - v(g0n)
let dg1 = v(g1p) - v(g1n)
let dg2 = v(g2p) - v(g2n)
let dg3 = v(g3p) - v(g3n)
let dg4 = v(g4p) - v(g4n)
let dg5 = v(g5p) - v(g5n)
let dg6 = v(g6p) - v(g6n)
meas tran t_x0r when dg0=0 fall=1 from=14.9n
meas tran t_x1r when dg1=0 fall=1 from=14.9n
meas tran t_x2r when dg2=0 fall=1 from=14.9n
meas tran t_x3r when dg3=0 fall=1 from=14.9n
meas tran t_x4r when dg4=0 fall=1 from=14.9n
meas tran t_x5r when dg5=0 fall=1 from=14.9n
meas tran t_x6r when dg6=0 fall=1 from=14.9n
meas tran t_x0f when dg0=0 rise=1 from=15.9n
meas tran t_x1f when dg1=0 rise=1 from=15.9n
meas tran t_x2f when dg2=0 rise=1 from=15.9n
meas tran t_x3f when dg3=0 rise=1 from=15.9n
meas tran t_x4f when dg4=0 rise=1 from=15.9n
meas tran t_x5f when dg5=0 rise=1 from=15.9n
meas tran t_x6f when dg6=0 rise=1 from=15.9n
meas tran v_x0r find v(g0p) at=t_x0r
meas tran v_x1r find v(g1p) at=t_x1r
meas tran v_x2r find v(g2p) at=t_x2r
meas tran v_x3r find v(g3p) at=t_x3r
meas tran v_x4r find v(g4p) at=t_x4r
meas tran v_x5r find v(g5p) at=t_x5r
meas tran v_x6r find v(g6p) at=t_x6r
meas tran v_x0f find v(g0p) at=t_x0f
meas tran v_x1f find v(g1p) at=t_x1f
meas tran v_x2f find v(g2p) at=t_x2f
meas tran v_x3f find v(g3p) at=t_x3f
meas tran v_x4f find v(g4p) at=t_x4f
meas tran v_x5f find v(g5p) at=t_x5f
meas tran v_x6f find v(g6p) at=t_x6f

let dr = vector(7)
let df = vector(7)
let vxr = vector(7)
let vxf = vector(7)
let dr[0] = t_x0r - t_e15
let dr[1] = t_x1r - t_e15
let dr[2] = t_x2r - t_e15
let dr[3] = t_x3r - t_e15
let dr[4] = t_x4r - t_e15
let dr[5] = t_x5r - t_e15
let dr[6] = t_x6r - t_e15
let df[0] = t_x0f - t_e16
let df[1] = t_x1f - t_e16
let df[2] = t_x2f - t_e16
let df[3] = t_x3f - t_e16
let df[4] = t_x4f - t_e16
let df[5] = t_x5f - t_e16
let df[6] = t_x6f - t_e16
let vxr[0] = v_x0r
let vxr[1] = v_x1r
let vxr[2] = v_x2r
let vxr[3] = v_x3r
let vxr[4] = v_x4r
let vxr[5] = v_x5r
let vxr[6] = v_x6r
let vxf[0] = v_x0f
let vxf[1] = v_x1f
let vxf[2] = v_x2f
let vxf[3] = v_x3f
let vxf[4] = v_x4f
let vxf[5] = v_x5f
let vxf[6] = v_x6f

let lane0_delay_ps = 0.5e12*(dr[0] + df[0])
let lane1_delay_ps = 0.5e12*(dr[1] + df[1])
let lane2_delay_ps = 0.5e12*(dr[2] + df[2])
let lane3_delay_ps = 0.5e12*(dr[3] + df[3])
let lane4_delay_ps = 0.5e12*(dr[4] + df[4])
let lane5_delay_ps = 0.5e12*(dr[5] + df[5])
let lane6_delay_ps = 0.5e12*(dr[6] + df[6])
let lane_rise_fall_ps = 1e12*maximum(abs(dr - df))
let skew_r = maximum(dr) - minimum(dr)
let skew_f = maximum(df) - minimum(df)
let skew_ps = 1e12*(skew_r gt skew_f ? skew_r : skew_f)
let lane_delay_worst_ps = 1e12*(maximum(dr) gt maximum(df) ? maximum(dr) : maximum(df))
let cross0 = vxr[0] gt vxf[0] ? vxr[0] : vxf[0]
let cross1 = vxr[1] gt vxf[1] ? vxr[1] : vxf[1]
let cross2 = vxr[2] gt vxf[2] ? vxr[2] : vxf[2]
let cross3 = vxr[3] gt vxf[3] ? vxr[3] : vxf[3]
let cross4 = vxr[4] gt vxf[4] ? vxr[4] : vxf[4]
let cross5 = vxr[5] gt vxf[5] ? vxr[5] : vxf[5]
let cross6 = vxr[6] gt vxf[6] ? vxr[6] : vxf[6]
let lane0_cross_v = cross0
let lane1_cross_v = cross1
let lane2_cross_v = cross2
let lane3_cross_v = cross3
let lane4_cross_v = cross4
let lane5_cross_v = cross5
let lane6_cross_v = cross6
let cross_v_worst = maximum(vxr) gt maximum(vxf) ? maximum(vxr) : maximum(vxf)
let drv15 = t_x0r - tq15
let drv16 = t_x0f - tq16
let drv_delay_ps = 1e12*(drv15 gt drv16 ? drv15 : drv16)

* --- clk_div and the mux select
meas tran t_cd14 when v(clk_div)=vh rise=1 from=13.8n
let clk_div_d_ps = 1e12*(t_cd14 - t_e14)
meas tran t_sr14 when v(xdut.sel)=vh rise=1 from=13.8n
meas tran t_sbf14 when v(xdut.selb)=vh fall=1 from=13.8n
meas tran t_sf15 when v(xdut.sel)=vh fall=1 from=14.8n
meas tran t_sbr15 when v(xdut.selb)=vh rise=1 from=14.8n
meas tran t_ck14 when v(xdut.ck)=vh rise=1 from=13.8n
let h14 = (t_sr14 lt t_sbf14 ? t_sr14 : t_sbf14)
let h15 = (t_sf15 lt t_sbr15 ? t_sf15 : t_sbr15)
let hp14 = h14 - t_e14
let hp15 = h15 - t_e15
let hc14 = h14 - t_ck14
let hc15 = h15 - t_ck15
let mux_hold_ps = 1e12*(hp14 lt hp15 ? hp14 : hp15)
let mux_hold_ck_ps = 1e12*(hc14 lt hc15 ? hc14 : hc15)

* --- common node of t0 (array2) and t1 (array1) through the two transitions
meas tran c0_pre avg v(xcore.xa2.xt0.c) from=14.7n to=14.95n
meas tran c1_pre avg v(xcore.xa1.xt1.c) from=14.7n to=14.95n
meas tran c0_max max v(xcore.xa2.xt0.c) from=15n to=16.8n
meas tran c0_min min v(xcore.xa2.xt0.c) from=15n to=16.8n
meas tran c1_max max v(xcore.xa1.xt1.c) from=15n to=16.8n
meas tran c1_min min v(xcore.xa1.xt1.c) from=15n to=16.8n
let cx = vector(4)
let cx[0] = c0_max - c0_pre
let cx[1] = c0_pre - c0_min
let cx[2] = c1_max - c1_pre
let cx[3] = c1_pre - c1_min
let cnode_mv = 1e3*maximum(cx)

* --- dvdd power, words 2-4 (every lane toggles on every edge)
meas tran i_dd avg i(Vdd) from=12n to=18n
meas tran v_dd avg v(dvdd) from=12n to=18n
let dvdd_power_mw = -1e3*i_dd*v_dd

* --- reset: every lane at code 0 (gp high, gn low), clk_div and sel low, at 0.5, 2.5 and 4.5 ns
let bad = 0
let tr = vector(3)
let tr[0] = 0.5e-9
let tr[1] = 2.5e-9
let tr[2] = 4.5e-9
let i = 0
while i lt 3
  let tt = tr[i]
  meas tran r_cd find v(clk_div) at=$&tt
  meas tran r_sel find v(xdut.sel) at=$&tt
  meas tran r_0p find v(g0p) at=$&tt
  meas tran r_0n find v(g0n) at=$&tt
  meas tran r_1p find v(g1p) at=$&tt
  meas tran r_1n find v(g1n) at=$&tt
  meas tran r_2p find v(g2p) at=$&tt
  meas tran r_2n find v(g2n) at=$&tt
  meas tran r_3p find v(g3p) at=$&tt
  meas tran r_3n find v(g3n) at=$&tt
  meas tran r_4p find v(g4p) at=$&tt
  meas tran r_4n find v(g4n) at=$&tt
  meas tran r_5p find v(g5p) at=$&tt
  meas tran r_5n find v(g5n) at=$&tt
  meas tran r_6p find v(g6p) at=$&tt
  meas tran r_6n find v(g6n) at=$&tt
  let rp = vector(7)
  let rn = vector(7)
  let rp[0] = r_0p
  let rp[1] = r_1p
  let rp[2] = r_2p
  let rp[3] = r_3p
  let rp[4] = r_4p
  let rp[5] = r_5p
  let rp[6] = r_6p
  let rn[0] = r_0n
  let rn[1] = r_1n
  let rn[2] = r_2n
  let rn[3] = r_3n
  let rn[4] = r_4n
  let rn[5] = r_5n
  let rn[6] = r_6n
  if minimum(rp) lt vhi
    let bad = bad + 1
  end
  if maximum(rn) gt vlo
    let bad = bad + 1
  end
  if r_cd gt vlo
    let bad = bad + 1
  end
  if r_sel gt vlo
    let bad = bad + 1
  end
  let i = i + 1
end
let reset_lanes_zero = bad eq 0

* --- lane data, samples 0-19, read at E + 0.6 ns against the expected bits
compose e0 values 0 1 0 1 0 1 0 1 0 1 1 0 1 0 1 0 0 1 0 0
compose e1 values 0 1 0 1 0 1 0 1 0 1 0 1 1 0 1 0 1 0 0 0
compose e2 values 0 1 0 1 0 1 0 1 0 1 1 0 0 1 1 0 1 0 0 0
compose e3 values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 1 0 0 1 0 0
compose e4 values 0 1 0 1 0 1 0 1 0 1 1 0 1 0 1 0 1 0 0 0
compose e5 values 0 1 0 1 0 1 0 1 0 1 0 1 1 0 1 0 0 1 0 0
compose e6 values 0 1 0 1 0 1 0 1 0 1 1 0 0 1 1 0 0 1 0 0
let lane_errors = 0
let s = 0
while s lt 20
  let ts = (10.6 + s)*1e-9
  meas tran s_0p find v(g0p) at=$&ts
  meas tran s_0n find v(g0n) at=$&ts
  meas tran s_1p find v(g1p) at=$&ts
  meas tran s_1n find v(g1n) at=$&ts
  meas tran s_2p find v(g2p) at=$&ts
  meas tran s_2n find v(g2n) at=$&ts
  meas tran s_3p find v(g3p) at=$&ts
  meas tran s_3n find v(g3n) at=$&ts
  meas tran s_4p find v(g4p) at=$&ts
  meas tran s_4n find v(g4n) at=$&ts
  meas tran s_5p find v(g5p) at=$&ts
  meas tran s_5n find v(g5n) at=$&ts
  meas tran s_6p find v(g6p) at=$&ts
  meas tran s_6n find v(g6n) at=$&ts
  let sp = vector(7)
  let sn = vector(7)
  let ex = vector(7)
  let sp[0] = s_0p
  let sp[1] = s_1p
  let sp[2] = s_2p
  let sp[3] = s_3p
  let sp[4] = s_4p
  let sp[5] = s_5p
  let sp[6] = s_6p
  let sn[0] = s_0n
  let sn[1] = s_1n
  let sn[2] = s_2n
  let sn[3] = s_3n
  let sn[4] = s_4n
  let sn[5] = s_5n
  let sn[6] = s_6n
  let ex[0] = e0[s]
  let ex[1] = e1[s]
  let ex[2] = e2[s]
  let ex[3] = e3[s]
  let ex[4] = e4[s]
  let ex[5] = e5[s]
  let ex[6] = e6[s]
  let k = 0
  while k lt 7
    let one = (sn[k] gt vh) & (sp[k] lt vh)
    let zero = (sn[k] lt vh) & (sp[k] gt vh)
    if ex[k] gt 0.5
      if one eq 0
        let lane_errors = lane_errors + 1
      end
    else
      if zero eq 0
        let lane_errors = lane_errors + 1
      end
    end
    let k = k + 1
  end
  let s = s + 1
end

* --- each lane's least qp or qn, 10 to 29 ns (benches/lane_rz.sp prints it with rz high)
let qnrz = vector(7)
let k = 0
foreach lane xl0 xl1 xl2 xl3 xl4 xl5 xl6
  meas tran qp_lo min v(xdut.{$lane}.qp) from=10n to=29n
  meas tran qn_lo min v(xdut.{$lane}.qn) from=10n to=29n
  let qnrz[k] = qp_lo lt qn_lo ? qp_lo : qn_lo
  let k = k + 1
end
let q_min_nrz_v = minimum(qnrz)

echo "--- lane bench figures"
print lane0_delay_ps lane1_delay_ps lane2_delay_ps lane3_delay_ps lane4_delay_ps lane5_delay_ps lane6_delay_ps
print skew_ps lane_delay_worst_ps lane_rise_fall_ps
print lane0_cross_v lane1_cross_v lane2_cross_v lane3_cross_v lane4_cross_v lane5_cross_v lane6_cross_v
print cross_v_worst
print rx_delay_ps tgff_cq_ps q_skew_ps drv_delay_ps
print clk_div_d_ps mux_hold_ps mux_hold_ck_ps
print dvdd_power_mw cnode_mv reset_lanes_zero lane_errors q_min_nrz_v
rusage totaltime
.endc
.end
