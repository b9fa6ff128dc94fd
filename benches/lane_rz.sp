* lane_rz: retiming lanes on their real cells, RZ
.include benches/lane_circuit.inc

* reset released at 1.35 ns, four edges ahead of the lane bench; rz high from the start, so the
* lanes leave reset in RZ
Vrs rss 0 PWL(0 0 1.3n 0 1.4n {vdd})
Rrs rss rst_n 1k
Rrz rz dvdd 1k

* lane words, changed at 3 ns before the first clk_div rise: every lane is 1 on word A (edges 6,
* 8, 10) and 0 on word B (7, 9, 11)
Vda0 da0 0 PWL(0 0 3n 0 3.05n {vdd})
Vda1 da1 0 PWL(0 0 3n 0 3.05n {vdd})
Vda2 da2 0 PWL(0 0 3n 0 3.05n {vdd})
Vda3 da3 0 PWL(0 0 3n 0 3.05n {vdd})
Vda4 da4 0 PWL(0 0 3n 0 3.05n {vdd})
Vda5 da5 0 PWL(0 0 3n 0 3.05n {vdd})
Vda6 da6 0 PWL(0 0 3n 0 3.05n {vdd})
Vdb0 db0 0 0
Vdb1 db1 0 0
Vdb2 db2 0 0
Vdb3 db3 0 0
Vdb4 db4 0 0
Vdb5 db5 0 0
Vdb6 db6 0 0

.tran 1p 12.2n 0 2p


.control
set noaskquit
run
* every node for scripts/rails.py (the retime's highest and lowest node)
write rails.raw
let vh = 0.5*v(dvdd)[0]
let vhi = 0.9*v(dvdd)[0]
let vlo = 0.1*v(dvdd)[0]
let dclk = v(clkp) - v(clkn)

* --- return-to-zero: z against the flip-flops, edges 9 to 11 (every lane's q moves)
* z_margin_ps: the fall of z that ends the zero phase, at the spine's driven end (z3, the first
* input to see it) and at its ends (z0, z6), less the latest qp or qn crossing of any lane; the
* least of the three. Where z is already low at that crossing, the zero phase ended before the new
* word was in and the margin is the negative time since z fell; where z was low for the 0.75 ns
* before it, there was no zero phase and the margin is taken as -0.75 ns.
let zm = vector(3)
let e = 0
while e lt 3
  let te = (9 + e)*1e-9 - 0.1e-9
  let tq = 0
  foreach lane xl0 xl1 xl2 xl3 xl4 xl5 xl6
    meas tran q_p when v(xdut.{$lane}.qp)=vh cross=1 from=$&te
    meas tran q_n when v(xdut.{$lane}.qn)=vh cross=1 from=$&te
    if q_p gt tq
      let tq = q_p
    end
    if q_n gt tq
      let tq = q_n
    end
  end
  let tb = tq - 0.75e-9
  let mz = vector(3)
  let i = 0
  foreach tap z0 z6 z3
    meas tran z_at find v(xdut.{$tap}) at=$&tq
    if z_at gt vh
      meas tran z_f when v(xdut.{$tap})=vh fall=1 from=$&tq
    else
      meas tran z_f when v(xdut.{$tap})=vh fall=1 from=$&tb
      if z_f gt tq
        let z_f = tb
      end
    end
    let mz[i] = z_f - tq
    let i = i + 1
  end
  let zm[e] = minimum(mz)
  let e = e + 1
end
let z_margin_ps = 1e12*minimum(zm)
meas tran t_e10 when dclk=0 rise=1 from=9.8n
meas tran t_z10 when v(xdut.z3)=vh fall=1 from=9.9n
meas tran t_zr10 when v(xdut.z3)=vh rise=1 from=t_z10
let z_fall_ps = 1e12*(t_z10 - t_e10)
let z_low_ps = 1e12*(t_zr10 - t_z10)

* --- data-phase widths: each lane's share of its cell current on the p side, f = |i_p|/(|i_p| + |i_n|),
* is 1 (word 1) or 0 (word 0) in the data phase and 1/2 in the zero phase; its transfers' 50 % points
* are f = 0.75 and 0.25. Word 1 at edge 10, word 0 at edge 11.
meas tran t_e11 when dclk=0 rise=1 from=10.8n
meas tran t_h10 when dclk=0 fall=1 from=t_e10
meas tran t_h11 when dclk=0 fall=1 from=t_e11
let w1 = vector(7)
let w0 = vector(7)
let lv = vector(7)
let en = vector(7)
let units = vector(7)
compose units values 16 16 16 8 4 2 1
let k = 0
foreach g g0 g1 g2 g3 g4 g5 g6
  let ip = abs(@m.xcore.xsw_{$g}p.msky130_fd_pr__pfet_01v8_lvt[id])
  let in = abs(@m.xcore.xsw_{$g}n.msky130_fd_pr__pfet_01v8_lvt[id])
  let fp = ip/(ip + in)
  meas tran l1 when fp=0.75 rise=1 from=t_e10
  meas tran n1 when fp=0.75 fall=1 from=l1
  meas tran l0 when fp=0.25 fall=1 from=t_e11
  meas tran n0 when fp=0.25 rise=1 from=l0
  let w1[k] = n1 - l1
  let w0[k] = n0 - l0
  let lv[k] = 0.5*(l1 - t_e10 + l0 - t_e11)
  let en[k] = 0.5*(n1 - t_h10 + n0 - t_h11)
  let k = k + 1
end
let dw = vector(14)
let k = 0
while k lt 7
  let dw[k] = abs(w1[k] - w1[1])*units[k]/16
  let dw[k + 7] = abs(w0[k] - w0[1])*units[k]/16
  let k = k + 1
end
let rz_width_skew_ps = 1e12*maximum(dw)
let rz_width_t1_ps = 0.5e12*(w1[1] + w0[1])
let lane0_width1_ps = 1e12*w1[0]
let lane1_width1_ps = 1e12*w1[1]
let lane2_width1_ps = 1e12*w1[2]
let lane3_width1_ps = 1e12*w1[3]
let lane4_width1_ps = 1e12*w1[4]
let lane5_width1_ps = 1e12*w1[5]
let lane6_width1_ps = 1e12*w1[6]
let lane0_width0_ps = 1e12*w0[0]
let lane1_width0_ps = 1e12*w0[1]
let lane2_width0_ps = 1e12*w0[2]
let lane3_width0_ps = 1e12*w0[3]
let lane4_width0_ps = 1e12*w0[4]
let lane5_width0_ps = 1e12*w0[5]
let lane6_width0_ps = 1e12*w0[6]
let lane0_leave_ps = 1e12*lv[0]
let lane1_leave_ps = 1e12*lv[1]
let lane2_leave_ps = 1e12*lv[2]
let lane3_leave_ps = 1e12*lv[3]
let lane4_leave_ps = 1e12*lv[4]
let lane5_leave_ps = 1e12*lv[5]
let lane6_leave_ps = 1e12*lv[6]
let lane0_enter_ps = 1e12*en[0]
let lane1_enter_ps = 1e12*en[1]
let lane2_enter_ps = 1e12*en[2]
let lane3_enter_ps = 1e12*en[3]
let lane4_enter_ps = 1e12*en[4]
let lane5_enter_ps = 1e12*en[5]
let lane6_enter_ps = 1e12*en[6]

* --- RZ words at edges 8 to 11: each lane's bits 50 ps before z rises again, both gates low
* 0.2 ns into the zero phase that follows
* The small lanes' gates leave zero slowly (series pfets of their skewed drivers): at ss_cold b0's
* off gate is only at 0.81 V in the middle of the data phase, though its switch is long off.
let rz_lane_errors = 0
let s = 0
while s lt 4
  let te = (8 + s)*1e-9
  meas tran z_f when v(xdut.z3)=vh fall=1 from=$&te
  meas tran z_r when v(xdut.z3)=vh rise=1 from=z_f
  let ts = z_r - 50e-12
  let tz = z_r + 0.2e-9
  let bit = (s eq 0) | (s eq 2)
  foreach g g0 g1 g2 g3 g4 g5 g6
    meas tran d_p find v({$g}p) at=$&ts
    meas tran d_n find v({$g}n) at=$&ts
    meas tran z_p find v({$g}p) at=$&tz
    meas tran z_n find v({$g}n) at=$&tz
    if bit
      if (d_p gt vh) | (d_n lt vh)
        let rz_lane_errors = rz_lane_errors + 1
      end
    else
      if (d_p lt vh) | (d_n gt vh)
        let rz_lane_errors = rz_lane_errors + 1
      end
    end
    if (z_p gt vlo) | (z_n gt vlo)
      let rz_lane_errors = rz_lane_errors + 1
    end
  end
  let s = s + 1
end

* --- q undershoot: each lane's least qp or qn (edges 8 to 12)
* The falling gate's Miller charge pulls the 0-side q below vss at each enter-zero edge, while only
* the keeper holds it. q_rest_mv is how far that q still sits from vss when ck next rises (the
* 0-side is qn before edge 11 and qp before edge 12), where the next transfer starts from it.
let qmin = vector(7)
let qrest = vector(14)
meas tran t_ck11 when v(xdut.ck)=vh rise=1 from=10.8n
meas tran t_ck12 when v(xdut.ck)=vh rise=1 from=11.8n
let tr11 = t_ck11 - 20e-12
let tr12 = t_ck12 - 20e-12
let k = 0
foreach lane xl0 xl1 xl2 xl3 xl4 xl5 xl6
  meas tran qp_lo min v(xdut.{$lane}.qp) from=8n to=12n
  meas tran qn_lo min v(xdut.{$lane}.qn) from=8n to=12n
  let qmin[k] = qp_lo lt qn_lo ? qp_lo : qn_lo
  meas tran qn_r find v(xdut.{$lane}.qn) at=$&tr11
  meas tran qp_r find v(xdut.{$lane}.qp) at=$&tr12
  let qrest[k] = abs(qn_r)
  let qrest[k + 7] = abs(qp_r)
  let k = k + 1
end
let lane0_q_min_v = qmin[0]
let lane1_q_min_v = qmin[1]
let lane2_q_min_v = qmin[2]
let lane3_q_min_v = qmin[3]
let lane4_q_min_v = qmin[4]
let lane5_q_min_v = qmin[5]
let lane6_q_min_v = qmin[6]
let q_min_rz_v = minimum(qmin)
let q_rest_mv = 1e3*maximum(qrest)

* --- dvdd power in RZ, edges 8 to 12
meas tran i_ddz avg i(Vdd) from=8n to=12n
meas tran v_ddz avg v(dvdd) from=8n to=12n
let dvdd_power_rz_mw = -1e3*i_ddz*v_ddz

echo "--- lane_rz bench figures"
print z_margin_ps z_fall_ps z_low_ps rz_width_skew_ps rz_width_t1_ps rz_lane_errors dvdd_power_rz_mw
print lane0_width1_ps lane1_width1_ps lane2_width1_ps lane3_width1_ps lane4_width1_ps lane5_width1_ps lane6_width1_ps
print lane0_width0_ps lane1_width0_ps lane2_width0_ps lane3_width0_ps lane4_width0_ps lane5_width0_ps lane6_width0_ps
print lane0_leave_ps lane1_leave_ps lane2_leave_ps lane3_leave_ps lane4_leave_ps lane5_leave_ps lane6_leave_ps
print lane0_enter_ps lane1_enter_ps lane2_enter_ps lane3_enter_ps lane4_enter_ps lane5_enter_ps lane6_enter_ps
print lane0_q_min_v lane1_q_min_v lane2_q_min_v lane3_q_min_v lane4_q_min_v lane5_q_min_v lane6_q_min_v
print q_min_rz_v q_rest_mv
rusage totaltime
.endc
.end
