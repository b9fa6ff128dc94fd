logic_tr: the synthesised logic as transistors at 500 MHz

* timing: clock period, data delay after each edge, first edge
* Run --at tdata=0 for the earliest data change that the input timing allows (hold).
.param per = 2n
.param tdata = 0.3n
.param t0 = 1n

* supplies
vdvdd dvdd 0 {vdd}
vvss vss 0 0

* clock through 50 ohm: 50% of the rise at t0 + n*per
vclk clk_s 0 pulse(0 {vdd} {t0 - 25p} 50p 50p {per/2 - 50p} {per})
rclk clk_s clk 50

* reset: low, then released at 6 ns with a 100 ps edge through 200 ohm
vrst rst_s 0 pwl(0 0 5.95n 0 6.05n {vdd})
rrst rst_s rst_n 200

* da bit i: 50% edges at t_e(2^i) + tdata, then every 2^i words (100 ps edges, so pw = 2^i*per - 100p)
vda0 da0_s 0 pulse(0 {vdd} {t0 + 1*per + tdata - 50p} 100p 100p {1*per - 100p} {2*per})
vda1 da1_s 0 pulse(0 {vdd} {t0 + 2*per + tdata - 50p} 100p 100p {2*per - 100p} {4*per})
vda2 da2_s 0 pulse(0 {vdd} {t0 + 4*per + tdata - 50p} 100p 100p {4*per - 100p} {8*per})
vda3 da3_s 0 pulse(0 {vdd} {t0 + 8*per + tdata - 50p} 100p 100p {8*per - 100p} {16*per})
vda4 da4_s 0 pulse(0 {vdd} {t0 + 16*per + tdata - 50p} 100p 100p {16*per - 100p} {32*per})
vda5 da5_s 0 pulse(0 {vdd} {t0 + 32*per + tdata - 50p} 100p 100p {32*per - 100p} {64*per})
rda0 da0_s da0 200
rda1 da1_s da1 200
rda2 da2_s da2 200
rda3 da3_s da3 200
rda4 da4_s da4 200
rda5 da5_s da5 200
* db = 63 - da: the same edges, starting high
vdb0 db0_s 0 pulse({vdd} 0 {t0 + 1*per + tdata - 50p} 100p 100p {1*per - 100p} {2*per})
vdb1 db1_s 0 pulse({vdd} 0 {t0 + 2*per + tdata - 50p} 100p 100p {2*per - 100p} {4*per})
vdb2 db2_s 0 pulse({vdd} 0 {t0 + 4*per + tdata - 50p} 100p 100p {4*per - 100p} {8*per})
vdb3 db3_s 0 pulse({vdd} 0 {t0 + 8*per + tdata - 50p} 100p 100p {8*per - 100p} {16*per})
vdb4 db4_s 0 pulse({vdd} 0 {t0 + 16*per + tdata - 50p} 100p 100p {16*per - 100p} {32*per})
vdb5 db5_s 0 pulse({vdd} 0 {t0 + 32*per + tdata - 50p} 100p 100p {32*per - 100p} {64*per})
rdb0 db0_s db0 200
rdb1 db1_s db1 200
rdb2 db2_s db2 200
rdb3 db3_s db3 200
rdb4 db4_s db4 200
rdb5 db5_s db5 200

* the logic
xdut dvdd vss clk rst_n da0 da1 da2 da3 da4 da5 db0 db1 db2 db3 db4 db5
+ a0 a1 a2 a3 a4 a5 a6 b0 b1 b2 b3 b4 b5 b6 dac_logic

* the retime block's lane inputs: 5 fF each (input load estimate)
ca0 a0 vss 5f
ca1 a1 vss 5f
ca2 a2 vss 5f
ca3 a3 vss 5f
ca4 a4 vss 5f
ca5 a5 vss 5f
ca6 a6 vss 5f
cb0 b0 vss 5f
cb1 b1 vss 5f
cb2 b2 vss 5f
cb3 b3 vss 5f
cb4 b4 vss 5f
cb5 b5 vss 5f
cb6 b6 vss 5f

.tran 5p 139.5n 0 20p
.save v(dvdd) v(clk) v(da0) v(da1) v(da2) v(da3) v(da4) v(da5) v(db0) v(db1) v(db2) v(db3)
+ v(db4) v(db5) v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(a6) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5)
+ v(b6) i(vdvdd)

.control
run
rusage time
* dvdd power from edge 5 to edge 69 (whole periods)
meas tran idd_avg avg i(vdvdd) from=11n to=139n
let vdd_v = v(dvdd)[0]
let dvdd_mw = -idd_avg * vdd_v * 1e3
echo "dvdd_mw = $&dvdd_mw"
linearize v(dvdd) v(clk) v(da0) v(da1) v(da2) v(da3) v(da4) v(da5) v(db0) v(db1) v(db2)
+ v(db3) v(db4) v(db5) v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(a6) v(b0) v(b1) v(b2) v(b3) v(b4)
+ v(b5) v(b6)
let dt = 5e-12
let per = 2e-9
let t0 = 1e-9
let vth = v(dvdd)[0] / 2

* --- reset: every lane 0 at 0.5 ns and 1.9 ns after edges 0..4 ---
let reset_errors = 0
let m = -1
while m le 4
  let is = floor((t0 + m*per + 1.9e-9)/dt + 0.5)
  if m lt 0
    let is = floor(0.5e-9/dt + 0.5)
  end
  foreach nm a0 a1 a2 a3 a4 a5 a6 b0 b1 b2 b3 b4 b5 b6
    if v($nm)[is] gt vth
      let reset_errors = reset_errors + 1
    end
  end
  let m = m + 1
end

* --- function: lanes after edge m against the decode of the word on the pins before edge m ---
let code_errors = 0
let m = 5
while m le 68
  let ie = floor((t0 + m*per - 0.1e-9)/dt + 0.5)
  let is = floor((t0 + m*per + 1.9e-9)/dt + 0.5)
  let ka = (v(da0)[ie] gt vth) + 2*(v(da1)[ie] gt vth) + 4*(v(da2)[ie] gt vth) + 8*(v(da3)[ie] gt vth) + 16*(v(da4)[ie] gt vth) + 32*(v(da5)[ie] gt vth)
  let kb = (v(db0)[ie] gt vth) + 2*(v(db1)[ie] gt vth) + 4*(v(db2)[ie] gt vth) + 8*(v(db3)[ie] gt vth) + 16*(v(db4)[ie] gt vth) + 32*(v(db5)[ie] gt vth)
  let code_errors = code_errors + ((v(a0)[is] gt vth) ne (ka ge 16)) + ((v(a1)[is] gt vth) ne (ka ge 32)) + ((v(a2)[is] gt vth) ne (ka ge 48))
  let code_errors = code_errors + ((v(a3)[is] gt vth) ne (floor(ka/8) - 2*floor(ka/16))) + ((v(a4)[is] gt vth) ne (floor(ka/4) - 2*floor(ka/8)))
  let code_errors = code_errors + ((v(a5)[is] gt vth) ne (floor(ka/2) - 2*floor(ka/4))) + ((v(a6)[is] gt vth) ne (ka - 2*floor(ka/2)))
  let code_errors = code_errors + ((v(b0)[is] gt vth) ne (kb ge 16)) + ((v(b1)[is] gt vth) ne (kb ge 32)) + ((v(b2)[is] gt vth) ne (kb ge 48))
  let code_errors = code_errors + ((v(b3)[is] gt vth) ne (floor(kb/8) - 2*floor(kb/16))) + ((v(b4)[is] gt vth) ne (floor(kb/4) - 2*floor(kb/8)))
  let code_errors = code_errors + ((v(b5)[is] gt vth) ne (floor(kb/2) - 2*floor(kb/4))) + ((v(b6)[is] gt vth) ne (kb - 2*floor(kb/2)))
  let m = m + 1
end

* --- clock to output: every lane transition after edges 4..68, 50% to 50%, by bisection ---
let tcq_max = 0
let tcq_min = 1
let ntrans = 0
let m = 4
while m le 68
  * clk pin crossing near t_e(m)
  let lo = floor((t0 + m*per - 0.1e-9)/dt + 0.5)
  let hi = floor((t0 + m*per + 0.1e-9)/dt + 0.5)
  while hi - lo gt 1
    let mid = floor((lo + hi)/2)
    if v(clk)[mid] gt vth
      let hi = mid
    else
      let lo = mid
    end
  end
  let tclk = (lo + (vth - v(clk)[lo])/(v(clk)[hi] - v(clk)[lo])) * dt
  let ib = floor((t0 + m*per - 0.05e-9)/dt + 0.5)
  let is = floor((t0 + m*per + 1.9e-9)/dt + 0.5)
  foreach nm a0 a1 a2 a3 a4 a5 a6 b0 b1 b2 b3 b4 b5 b6
    let old = v($nm)[ib] gt vth
    if (v($nm)[is] gt vth) ne old
      let lo = ib
      let hi = is
      while hi - lo gt 1
        let mid = floor((lo + hi)/2)
        if (v($nm)[mid] gt vth) eq old
          let lo = mid
        else
          let hi = mid
        end
      end
      let tq = (lo + (vth - v($nm)[lo])/(v($nm)[hi] - v($nm)[lo])) * dt - tclk
      if tq gt tcq_max
        let tcq_max = tq
      end
      if tq lt tcq_min
        let tcq_min = tq
      end
      let ntrans = ntrans + 1
    end
  end
  let m = m + 1
end
rusage time
let tcq_max_ps = tcq_max * 1e12
let tcq_min_ps = tcq_min * 1e12
echo "code_errors = $&code_errors"
echo "reset_errors = $&reset_errors"
echo "lane_transitions = $&ntrans"
* 253 lane transitions are expected from this pattern; with none there is no delay to print
if ntrans gt 0
  echo "tcq_max_ps = $&tcq_max_ps"
  echo "tcq_min_ps = $&tcq_min_ps"
end
.endc
.end
