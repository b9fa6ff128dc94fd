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
* C_x and C_o of the drawn core from benches/cx.sp on its extracted netlist (make cx; code 63,
* the p side's switches on): C_x = 85.8 fF at tt (78.5 ss_cold, 108.4 ff_hot), C_o = 89.3 fF of
* cells, wiring and R_m (82.8, 109.2) plus the bench's 0.5 pF.
*   on side, tt: b1 = R_L (C_x + C_o) + R_x C_x = 33.8 + 0.9 = 34.6 ps,
*                b2 = R_L R_x C_x C_o = 2.5e-23 s^2; poles tau1 = 33.9 ps, tau2 = 0.7 ps
*   R_x = 0 (single stage): tau = R_L (C_x + C_o) = 33.8 ps
*   With the bench's 0.5 pF the dominant pole stays at R_L (C_x + C_o) whatever R_x is; R_x buys
*   isolation of the MSB switching nodes, not a shorter pole.
* Rules: MSB-to-LSB timing difference R_x C_x = 0.8 .. 1.1 ps <= 2 ps (R_x <= 2 ps / 108 fF =
*   18 ohm); X-drop systematic DNL ~ 512 R_x / R_out,u = 512 x 10 / 27.6 Mohm = 1.9e-4 LSB
*   <= 0.03 LSB (R_out,u >= 27.6 Mohm: unit bench, least over the corners and crossings).
* So R_x stays at 10 ohm.

.subckt dac_resnet xp xn outp outn vss
XRXP xp outp sky130_fd_pr__res_generic_po w=10 l=0.98 r=5.24
XRXN xn outn sky130_fd_pr__res_generic_po w=10 l=0.98 r=5.24
XRMP outp vss sky130_fd_pr__res_generic_po w=4 l=5.92 r=27.64
XRMN outn vss sky130_fd_pr__res_generic_po w=4 l=5.92 r=27.64
.ends dac_resnet
