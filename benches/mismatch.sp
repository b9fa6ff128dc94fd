* mismatch: pfet_01v8 mismatch at the unit source's length

* Run with mismatch on (--samples 1). Every device is its own instance: m= would share one draw.

* supply, gate and drain levels
vdd avdd 0 {vdd}
vg avdd g 1.2
vd avdd d 0.9

* ten devices of each size (separate instances)
.subckt p10s d g s
x0 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
x1 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
x2 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
x3 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
x4 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
x5 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
x6 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
x7 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
x8 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
x9 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
.subckt p10u d g s
x0 d g s s sky130_fd_pr__pfet_01v8 w=16 l=0.8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
x1 d g s s sky130_fd_pr__pfet_01v8 w=16 l=0.8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
x2 d g s s sky130_fd_pr__pfet_01v8 w=16 l=0.8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
x3 d g s s sky130_fd_pr__pfet_01v8 w=16 l=0.8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
x4 d g s s sky130_fd_pr__pfet_01v8 w=16 l=0.8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
x5 d g s s sky130_fd_pr__pfet_01v8 w=16 l=0.8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
x6 d g s s sky130_fd_pr__pfet_01v8 w=16 l=0.8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
x7 d g s s sky130_fd_pr__pfet_01v8 w=16 l=0.8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
x8 d g s s sky130_fd_pr__pfet_01v8 w=16 l=0.8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
x9 d g s s sky130_fd_pr__pfet_01v8 w=16 l=0.8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends
* 16 fingers of 16 um: drain 8 strips, source 9 strips of 16 x 0.29 um^2
.subckt p10c d g s
x0 d g s s sky130_fd_pr__pfet_01v8 w=256 l=0.8 nf=16 ad=37.12 as=41.76 pd=260.64 ps=293.22
x1 d g s s sky130_fd_pr__pfet_01v8 w=256 l=0.8 nf=16 ad=37.12 as=41.76 pd=260.64 ps=293.22
x2 d g s s sky130_fd_pr__pfet_01v8 w=256 l=0.8 nf=16 ad=37.12 as=41.76 pd=260.64 ps=293.22
x3 d g s s sky130_fd_pr__pfet_01v8 w=256 l=0.8 nf=16 ad=37.12 as=41.76 pd=260.64 ps=293.22
x4 d g s s sky130_fd_pr__pfet_01v8 w=256 l=0.8 nf=16 ad=37.12 as=41.76 pd=260.64 ps=293.22
x5 d g s s sky130_fd_pr__pfet_01v8 w=256 l=0.8 nf=16 ad=37.12 as=41.76 pd=260.64 ps=293.22
x6 d g s s sky130_fd_pr__pfet_01v8 w=256 l=0.8 nf=16 ad=37.12 as=41.76 pd=260.64 ps=293.22
x7 d g s s sky130_fd_pr__pfet_01v8 w=256 l=0.8 nf=16 ad=37.12 as=41.76 pd=260.64 ps=293.22
x8 d g s s sky130_fd_pr__pfet_01v8 w=256 l=0.8 nf=16 ad=37.12 as=41.76 pd=260.64 ps=293.22
x9 d g s s sky130_fd_pr__pfet_01v8 w=256 l=0.8 nf=16 ad=37.12 as=41.76 pd=260.64 ps=293.22
.ends

* 200 devices of each size
xs0 d g avdd p10s
xs1 d g avdd p10s
xs2 d g avdd p10s
xs3 d g avdd p10s
xs4 d g avdd p10s
xs5 d g avdd p10s
xs6 d g avdd p10s
xs7 d g avdd p10s
xs8 d g avdd p10s
xs9 d g avdd p10s
xs10 d g avdd p10s
xs11 d g avdd p10s
xs12 d g avdd p10s
xs13 d g avdd p10s
xs14 d g avdd p10s
xs15 d g avdd p10s
xs16 d g avdd p10s
xs17 d g avdd p10s
xs18 d g avdd p10s
xs19 d g avdd p10s
xu0 d g avdd p10u
xu1 d g avdd p10u
xu2 d g avdd p10u
xu3 d g avdd p10u
xu4 d g avdd p10u
xu5 d g avdd p10u
xu6 d g avdd p10u
xu7 d g avdd p10u
xu8 d g avdd p10u
xu9 d g avdd p10u
xu10 d g avdd p10u
xu11 d g avdd p10u
xu12 d g avdd p10u
xu13 d g avdd p10u
xu14 d g avdd p10u
xu15 d g avdd p10u
xu16 d g avdd p10u
xu17 d g avdd p10u
xu18 d g avdd p10u
xu19 d g avdd p10u
xc0 d g avdd p10c
xc1 d g avdd p10c
xc2 d g avdd p10c
xc3 d g avdd p10c
xc4 d g avdd p10c
xc5 d g avdd p10c
xc6 d g avdd p10c
xc7 d g avdd p10c
xc8 d g avdd p10c
xc9 d g avdd p10c
xc10 d g avdd p10c
xc11 d g avdd p10c
xc12 d g avdd p10c
xc13 d g avdd p10c
xc14 d g avdd p10c
xc15 d g avdd p10c
xc16 d g avdd p10c
xc17 d g avdd p10c
xc18 d g avdd p10c
xc19 d g avdd p10c

.control
set v1 = 1.2
set v2 = 1.45
let n = 200
let i1 = vector(600)
let i2 = vector(600)
let gmid = vector(1)
* unit current sigma at the unit's operating point: gm/Id of one unit device at V_SG = 1.3 V
alter vg dc = 1.3
op
let gmid[0] = @m.xu0.x0.msky130_fd_pr__pfet_01v8[gm]/abs(@m.xu0.x0.msky130_fd_pr__pfet_01v8[id])
* first gate point
alter vg dc = $v1
op
let j = 0
foreach grp s u c
  let a = 0
  while a < 20
    let b = 0
    while b < 10
      let i1[j] = @m.x$grp{$&a}.x{$&b}.msky130_fd_pr__pfet_01v8[id]
      let j = j + 1
      let b = b + 1
    end
    let a = a + 1
  end
end
* second gate point
alter vg dc = $v2
op
let j = 0
foreach grp s u c
  let a = 0
  while a < 20
    let b = 0
    while b < 10
      let i2[j] = @m.x$grp{$&a}.x{$&b}.msky130_fd_pr__pfet_01v8[id]
      let j = j + 1
      let b = b + 1
    end
    let a = a + 1
  end
end
* square-law extraction, device by device (|I| so the sign convention of id does not matter)
let r1 = sqrt(abs(i1))
let r2 = sqrt(abs(i2))
let k = (r2 - r1)/($v2 - $v1)
let vt = $v1 - r1/k
let beta = 2*k*k
* statistics by group: 0..199 small, 200..399 unit, 400..599 cell16
let wl = vector(3)
let wl[0] = 4*0.8
let wl[1] = 16*0.8
let wl[2] = 256*0.8
let sv = vector(3)
let sb = vector(3)
let mv = vector(3)
let g = 0
while g < 3
  let lo = g*n
  let hi = g*n + n - 1
  let vtg = vt[lo,hi]
  let bg = beta[lo,hi]
  let mvt = mean(vtg)
  let mb = mean(bg)
  let sv[g] = sqrt(mean((vtg - mvt)^2)*n/(n-1))
  let sb[g] = sqrt(mean((bg - mb)^2)*n/(n-1))/mb
  let mv[g] = mvt
  let g = g + 1
end
let sigma_vt_small_mv = sv[0]*1e3
let sigma_vt_unit_mv = sv[1]*1e3
let sigma_vt_cell16_mv = sv[2]*1e3
let avt_small_mv_um = sv[0]*1e3*sqrt(wl[0])
let avt_unit_mv_um = sv[1]*1e3*sqrt(wl[1])
let avt_cell16_mv_um = sv[2]*1e3*sqrt(wl[2])
let sigma_beta_unit_pct = sb[1]*100
let abeta_small_pct_um = sb[0]*100*sqrt(wl[0])
let abeta_unit_pct_um = sb[1]*100*sqrt(wl[1])
let vt_unit_v = mv[1]
* the 16-unit device against the unit: 4 (= sqrt(16)) if the sigma scales with sqrt(area)
let cell16_sigma_ratio = sv[1]/sv[2]
* unit current sigma, in %: sigma_I/I = (gm/Id) sigma_VT (the kit varies V_T only)
let sigma_iu_pct = gmid*sv[1]*100
let mm_on = 0
if sv[1] > 0
  let mm_on = 1
end
print mm_on
print sigma_vt_small_mv sigma_vt_unit_mv sigma_vt_cell16_mv
print avt_small_mv_um avt_unit_mv_um avt_cell16_mv_um
print sigma_beta_unit_pct abeta_small_pct_um abeta_unit_pct_um
let gm_id = gmid + 0
print vt_unit_v cell16_sigma_ratio gm_id sigma_iu_pct
.endc
.end
