* dac_cell: one current cell of n units: cascoded PMOS source and a differential PMOS switch pair.
*
*   avdd ─ XMS (source, gate vbp) ─ s ─ XMC (cascode, gate vbc) ─ c ─┬─ XMP (gate gp) ─ dp
*                                                                   └─ XMN (gate gn) ─ dn
*
* A cell of n units is ONE device of n times the unit's width for the source (and for the cascode
* and switches), so its current mismatch is sigma_u / sqrt(n). Copies made with m= would share one
* mismatch draw and give sigma_u for every n. (benches/mismatch.sp: a 16x device measures 1/4.0 to
* 1/4.2 of the unit's sigma_VT, make mismatch, tt, 2 samples.)
*
* Unit current I_u = 4 mA / 63 = 63.49 uA, set by the bias block (ip/dac_bias.sp) through vbp, vbc.
*
* Source (XMS): W = 16 um, L = 0.8 um a unit, fingers of 8 um.
*   Mismatch: measured A_VT = 5.74-6.03 mV.um at L = 0.8 (kit: 5.856, V_T only; A_beta measured
*   ~0.2 %.um, i.e. none), so sigma_VT = 1.64 mV at WL = 12.8 um^2; gm/Id = 6.4-6.5 /V at the
*   unit's point (V_ov ~ 0.29 V), so sigma_u = gm/Id x sigma_VT = 1.03-1.09 % (budget <= 1.3 %).
*   Headroom: V_dsat = 0.24 V (ss, -40 C), 0.27 (tt), 0.30 (ss, 85 C), 0.30 (ff, 85 C).
*   L = 0.8 rather than the minimum: r_o = 1/gds ~ 150 kohm a unit before the cascode.
* Cascode (XMC): W = 20 um, L = 0.25 um a unit, fingers of 10 um: wide and short for a low
*   V_dsat (0.12-0.16 V over corners), so the stack fits under the switch's common node; gain
*   gm/gds ~ 25 lifts R_out to 25-44 Mohm a unit over corners (benches/unit.sp).
* Switches (XMP, XMN): pfet_01v8_lvt, W = 3 um, L = 0.35 um (the low-V_T device's least L) a
*   unit, in the cell's avdd n-well with the source and cascode (body at avdd). The on switch's
*   gate sits at vgl = vss, so V_C = V_SG,sw: 0.84 V (ff, 85 C), 0.94 (tt), 1.06 (ss, -40 C), 0.98
*   (ss, 85 C). Body effect (V_SB ~ 0.9 V) lifts |V_T| to 0.26-0.50 V, so the on switch stays
*   saturated with its drain at 0.25 V: least margin 86 mV at ff, 85 C (no body effect, |V_T| is
*   0.11 V there and it falls into triode). A normal-V_T switch would need its own n-well tied to
*   the common node c to fit the stack; that well's accumulation capacitance couples each gate to
*   c (a 16-unit line ~85 fF), and with the drivers' low crossing (turn-on edge first) the common
*   node then swung 0.22-0.31 V and the output took 0.72 ns to settle (doc/failures.md). In the
*   avdd well the off switch's gate couples to the well, not to c: c moves 42-58 mV over corners.
*   W = 3 um: V_C at ss, -40 C of 1.06 V leaves the source and cascode margins of 90 and 168 mV;
*   W = 6 would lower V_C by 0.1 V at twice the drivers' load. A 16-unit line is ~150 fF off
*   (accumulation to the well) with its wire estimate.
* ad/as/pd/ps: fingers of width wf, diffusion 0.29 um long; drain strips floor((nf+1)/2),
*   source strips floor((nf+2)/2) (shared strips counted once).

.subckt dac_cell avdd vbp vbc gp gn dp dn n=1
.param wfs=8 wfc=10 wfw=3
.param nfs={2*n} nfc={2*n} nfw={n}
XMS s vbp avdd avdd sky130_fd_pr__pfet_01v8 w={wfs*nfs} l=0.8 nf={nfs}
+ ad={floor((nfs+1)/2)*wfs*0.29} as={floor((nfs+2)/2)*wfs*0.29}
+ pd={2*floor((nfs+1)/2)*(wfs+0.29)} ps={2*floor((nfs+2)/2)*(wfs+0.29)}
XMC c vbc s avdd sky130_fd_pr__pfet_01v8 w={wfc*nfc} l=0.25 nf={nfc}
+ ad={floor((nfc+1)/2)*wfc*0.29} as={floor((nfc+2)/2)*wfc*0.29}
+ pd={2*floor((nfc+1)/2)*(wfc+0.29)} ps={2*floor((nfc+2)/2)*(wfc+0.29)}
XMP dp gp c avdd sky130_fd_pr__pfet_01v8_lvt w={wfw*nfw} l=0.35 nf={nfw}
+ ad={floor((nfw+1)/2)*wfw*0.29} as={floor((nfw+2)/2)*wfw*0.29}
+ pd={2*floor((nfw+1)/2)*(wfw+0.29)} ps={2*floor((nfw+2)/2)*(wfw+0.29)}
XMN dn gn c avdd sky130_fd_pr__pfet_01v8_lvt w={wfw*nfw} l=0.35 nf={nfw}
+ ad={floor((nfw+1)/2)*wfw*0.29} as={floor((nfw+2)/2)*wfw*0.29}
+ pd={2*floor((nfw+1)/2)*(wfw+0.29)} ps={2*floor((nfw+2)/2)*(wfw+0.29)}
.ends dac_cell
