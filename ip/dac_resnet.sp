* dac_resnet: interstage resistors R_x (xp-outp, xn-outn) and the on-chip matching resistors
* R_m = 100 ohm (outp-vss, outn-vss), all sky130_fd_pr__res_generic_po.
*
* Model (models_resistors.spice): R = sw_rp1 * l / (w - 1e6*(4 sw_polycd - poly_dw)) + r, w and l
* in um, sw_rp1 = 48.2 ohm/sq typical (55.6 high, 42.1 low), poly_dw = -0.056 um, sw_polycd = 0:
* R = 48.2 l / (w - 0.056) + r. No capacitance in the model; tc1 8.9e-4/K.
* Heads: neither the model nor the capacitance-only extraction has the poly contacts, which
* Magic's table puts at 152 ohm each. They go in through r = 2 x 152 / (licons a head), with the
* licon count that layout/dac_core.py draws, and the body is shortened to leave the total.
*   R_m: w = 4, one row of 11 licons a head: r = 27.64; l = 5.92 -> 72.35 + 27.64 = 99.99 ohm
*   R_x: w = 10, two rows of 29 licons a head: r = 5.24; l = 0.98 -> 4.75 + 5.24 = 9.99 ohm
*
* Choice of R_x (pole sum, architecture section 4), per side, R_L = R_m || 100 ohm = 50.0 ohm.
* The cells' share of C_x and C_o from benches/cx.sp (make cx: tt, ss_cold, ff_hot; code 63, the
* p side's switches on, the n side's off), plus this network's estimates below (1.5 fF on X;
* 4.5 fF and the bench's 0.5 pF on the output):
*   C_x = 31.8 .. 82.8 fF at tt (30.4 .. 101.4 over corners): 32 units' switch drains, wiring
*   C_o = 538.6 .. 587.0 fF at tt (537.2 .. 603.2): 0.5 pF, 31 units' drains, R_m, wiring
*   on side, tt: b1 = R_L (C_x + C_o) + R_x C_x = 33.5 + 0.8 = 34.3 ps,
*                b2 = R_L R_x C_x C_o = 2.4e-23 s^2; poles tau1 = 33.6 ps, tau2 = 0.7 ps
*   R_x = 0 (single stage): tau = R_L (C_x + C_o) = 33.5 ps
*   With the bench's 0.5 pF the dominant pole stays at R_L (C_x + C_o) whatever R_x is; R_x buys
*   isolation of the MSB switching nodes, not a shorter pole.
* Rules: MSB-to-LSB timing difference R_x C_x = 0.3 .. 1.0 ps <= 2 ps (R_x <= 2 ps / C_x = 20 ohm);
*   X-drop systematic DNL ~ 512 R_x / R_out,u = 512 x 10 / 32 Mohm = 1.6e-4 LSB <= 0.03 LSB
*   (R_out,u >= 32 Mohm: make unit, least of tt, ss_cold, ff_hot).
* Not measured: the layout's real wiring (the core is not drawn yet).

.subckt dac_resnet xp xn outp outn vss
XRXP xp outp sky130_fd_pr__res_generic_po w=10 l=0.98 r=5.24
XRXN xn outn sky130_fd_pr__res_generic_po w=10 l=0.98 r=5.24
XRMP outp vss sky130_fd_pr__res_generic_po w=4 l=5.92 r=27.64
XRMN outn vss sky130_fd_pr__res_generic_po w=4 l=5.92 r=27.64
.ends dac_resnet
