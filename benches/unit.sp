* unit: one unit cell on the real bias block

.include ip/dac_cell.sp

* supply, reference and bias block
vavdd avdd 0 {vdd}
vss vss 0 0
iref iref 0 507.9u
rref iref 0 10meg
xbias avdd vss iref vbp vbc vss dac_bias
* gate drive: on = 0 V, off = vdd, through 50 ohm
vgp gpd 0 0
rgp gpd gp 50
vgn gnd_ 0 {vdd}
rgn gnd_ gn 50
* the unit under test, drains held at output levels
xu avdd vbp vbc gp gn dp dn dac_cell n=1
vdp dp 0 0.25
vdn dn 0 0.1
* a 16-unit cell, its gate lines probed by AC at 100 MHz
vg16p g16pd 0 0 ac 1
vg16n g16nd 0 {vdd} ac 0
xu16 avdd vbp vbc g16pd g16nd d16p d16n dac_cell n=16
vd16p d16p 0 0.2
vd16n d16n 0 0.1

.control
set numdgt=6
op
let i2 = i(vdp)
let v_c_v = v(xu.c)
let v_sg_sw_v = v(xu.c) - v(gp)
let vsd_src_v = v(avdd) - v(xu.s)
let sat_src_mv = (v(avdd) - v(xu.s) - @m.xu.xms.msky130_fd_pr__pfet_01v8[vdsat])*1e3
let sat_cas_mv = (v(xu.s) - v(xu.c) - @m.xu.xmc.msky130_fd_pr__pfet_01v8[vdsat])*1e3
let sat_sw_mv = (v(xu.c) - v(dp) - @m.xu.xmp.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1e3
let m1 = v(avdd) - v(xbias.rs) - @m.xbias.xmrs.msky130_fd_pr__pfet_01v8[vdsat]
let m2 = v(xbias.rs) - v(xbias.rc) - @m.xbias.xmrc.msky130_fd_pr__pfet_01v8[vdsat]
let mm = vector(2)
let mm[0] = m1
let mm[1] = m2
let sat_ref_mv = vecmin(mm)*1e3
* The replica switch may sit in triode (ff, 85 C), which moves only its own V_SD: print it apart.
let sat_rsw_mv = (v(xbias.rc) - v(iref) - @m.xbias.xmrw.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1e3
let v_c_ref_v = v(xbias.rc)
let vbp_v = v(vbp)
let vbc_v = v(vbc)
let vref_v = v(iref)
let vsg_src_v = v(avdd) - v(vbp)
let i_bias_ua = (abs(@m.xbias.xmb1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xbias.xmw.msky130_fd_pr__pfet_01v8[id]))*1e6
let vdsat_src_v = @m.xu.xms.msky130_fd_pr__pfet_01v8[vdsat]
let vdsat_cas_v = @m.xu.xmc.msky130_fd_pr__pfet_01v8[vdsat]
let vdsat_sw_v = @m.xu.xmp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let i_u_ua = i2*1e6
* second point for the output resistance
alter vdp dc = 0.15
op
let i1 = i(vdp)
let r_out_mohm = (0.25 - 0.15)/(i1 - op1.i2)/1e6
let i_u_ua = op1.i_u_ua
let v_c_v = op1.v_c_v
let v_sg_sw_v = op1.v_sg_sw_v
let vsd_src_v = op1.vsd_src_v
let sat_src_mv = op1.sat_src_mv
let sat_cas_mv = op1.sat_cas_mv
let sat_sw_mv = op1.sat_sw_mv
let sat_ref_mv = op1.sat_ref_mv
let sat_rsw_mv = op1.sat_rsw_mv
let v_c_ref_v = op1.v_c_ref_v
let vbp_v = op1.vbp_v
let vbc_v = op1.vbc_v
let vref_v = op1.vref_v
let vsg_src_v = op1.vsg_src_v
let i_bias_ua = (abs(@m.xbias.xmb1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xbias.xmw.msky130_fd_pr__pfet_01v8[id]))*1e6
let vdsat_src_v = op1.vdsat_src_v
let vdsat_cas_v = op1.vdsat_cas_v
let vdsat_sw_v = op1.vdsat_sw_v
print i_u_ua r_out_mohm v_c_v v_sg_sw_v vsd_src_v
print sat_src_mv sat_cas_mv sat_sw_mv sat_ref_mv sat_rsw_mv v_c_ref_v
print vbp_v vbc_v vref_v vsg_src_v i_bias_ua
print vdsat_src_v vdsat_cas_v vdsat_sw_v
* gate capacitance of a 16-unit switch line (the cell's devices only, no wire), fF
ac lin 1 100meg 100meg
let c_gate16_on_ff = abs(imag(i(vg16p)))/(2*pi*1e8)*1e15
print c_gate16_on_ff
alter @vg16p[acmag] = 0
alter @vg16n[acmag] = 1
ac lin 1 100meg 100meg
let c_gate16_off_ff = abs(imag(i(vg16n)))/(2*pi*1e8)*1e15
print c_gate16_off_ff
.endc
.end
