* dac_bias: cascoded PMOS bias mirror for the current cells, mirrored from the reference current
* at pin iref (the bench draws I_ref = 8 I_u = 507.9 uA out of it). No amplifier, no self-bias.
*
* Reference stack (8 units at unit density, the same stack as a cell's on side):
*   avdd ─ XMRS (8 unit sources, gate iref) ─ rs ─ XMRC (8 unit cascodes, gate vbc) ─ rc
*        ─ XMRW (replica on-switch, 8 units, gate vgl, body avdd) ─ iref
* The reference sources' gates are the bottom of the stack (iref): a low-voltage cascode diode.
* Their V_SD = avdd - (vbc + V_SG,cas) equals the units' (same vbc, same cascode density), and
* the replica switch puts the reference cascode's drain at the units' common-node level V_C.
* Tying the gates to the cascode's drain (rc) instead does not work: rc sits at V_SG,sw ~ 1 V
* above vgl while the sources need vbp = avdd - V_SG,src ~ 0.5 V, so the switch below it could
* not conduct. Here iref sits at vbp = avdd - V_SG,src, 0.3-0.7 V over corners, and the replica
* switch (source at V_C, gate at vgl = vss, drain at vbp) conducts I_ref. Where vbp exceeds the
* switch's |V_T| (ff, 85 C: 0.67 V against 0.51 V) the replica is in triode and rc sits 0.09 V
* above the units' V_C; the reference cascode absorbs that (benches/unit.sp: sat_rsw_mv).
* vbp reaches the arrays through R_f = 1 kohm (poly) and C_p to avdd: it carries no DC current,
* and the RC (~1 kohm x 2 pF, 80 MHz) keeps the arrays' switching kick-back off the reference.
*
* Cascode bias vbc: a unit source copy of the reference (XMB1, gate on the reference) feeds an
* NMOS diode (XMN1); XMN2 mirrors it out of a weak PMOS diode (XMW) at avdd, so
*   vbc = avdd - V_SG,W,  and the unit source's V_SD = V_SG,W - V_SG,cas.
* XMW is a cascode-length device (L = 0.25, W = 0.9) at high density, so its V_T tracks the
* cascode's and its overdrive, higher than the cascode's, sets the sources' V_SD (0.33 V at ss,
* -40 C; 0.43 tt; 0.48 ff, 85 C) about 0.09-0.18 V above their V_dsat; the overdrive rises with
* temperature as the sources' V_dsat does. W = 3 left the sources in triode (V_SD 0.22 V at tt).
* Both branches draw 106-126 uA from avdd over corners (cascode budget 0.2 mA).
* Decoupling: vbp and vbc to avdd with pfet_01v8 MOS capacitors (inverted: V_SG > 1.2 V).

.subckt dac_bias avdd vss iref vbp vbc vgl
* reference: 8 unit sources (W 16 L 0.8 a unit, 8 um fingers)
XMRS rs iref avdd avdd sky130_fd_pr__pfet_01v8 w=128 l=0.8 nf=16
+ ad=18.56 as=20.88 pd=132.64 ps=149.22
* 8 unit cascodes (W 20 L 0.25 a unit, 10 um fingers)
XMRC rc vbc rs avdd sky130_fd_pr__pfet_01v8 w=160 l=0.25 nf=16
+ ad=23.2 as=26.1 pd=164.64 ps=185.22
* replica on-switch: 8 unit switches (lvt, W 3 L 0.35 a unit, body at avdd as in the cells), gate
* at vgl like the cells' on switch
XMRW iref vgl rc avdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8
+ ad=3.48 as=4.35 pd=28.64 ps=35.8
* clamp: n+/p-well diode, iref to vss. Reverse biased in operation (iref at 0.3-0.7 V, leakage
* ~fA); it only holds iref above about -0.7 V when the reference stack is not conducting yet
* (power-up, or a solver's first guess), so the copy XMB1 below turns on and pulls vbc down,
* and the stack takes I_ref. Without it an ideal bench source drives iref to -1 kV at ss, -40 C
* and the operating point stays there.
XDCL vss iref sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8
* vbp to the arrays through a poly resistor: w 1, l 19.6 -> 48.2 x 19.6 / 0.944 = 1.0 kohm
XRF iref vbp sky130_fd_pr__res_generic_po w=1 l=19.6
* C_p: vbp to avdd, ~2 pF (W 100 L 2.4, 10 fingers, ~8.4 fF/um^2)
XCP avdd vbp avdd avdd sky130_fd_pr__pfet_01v8 w=100 l=2.4 nf=10
+ ad=14.5 as=17.4 pd=102.9 ps=123.48

* cascode bias branch
* one unit source copy of the reference current, gate on the reference node
XMB1 nb iref avdd avdd sky130_fd_pr__pfet_01v8 w=16 l=0.8 nf=2
+ ad=2.32 as=4.64 pd=16.58 ps=33.16
* NMOS mirror 1:1, L = 1 for output resistance
XMN1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 vbc nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* weak PMOS diode: V_SG,W = V_SG,cas + V_SD,src
XMW vbc vbc avdd avdd sky130_fd_pr__pfet_01v8 w=0.9 l=0.25 nf=1
+ ad=0.261 as=0.261 pd=2.38 ps=2.38
* C_c: vbc to avdd, ~2 pF
XCC avdd vbc avdd avdd sky130_fd_pr__pfet_01v8 w=100 l=2.4 nf=10
+ ad=14.5 as=17.4 pd=102.9 ps=123.48
* wire load estimate: vbp and vbc lines to the arrays, ~150 um of metal 2 each
Cwp vbp avdd 15f
Cwc vbc avdd 15f
.ends dac_bias
