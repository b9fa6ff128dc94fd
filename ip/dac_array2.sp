* dac_array2: second-stage array on the output: t0 (16 units) and the binary cells b3 (8), b2 (4),
* b1 (2), b0 (1). Lane 0 = t0 (g0p/g0n), 3 = b3 (g3p/g3n), 4 = b2, 5 = b1, 6 = b0 (g6p/g6n).
* 31 units a side drain onto outp/outn, with R_m, the bench load and the wiring making C_o.
* Built of dac_cell (ip/dac_cell.sp), which ip/dac_core.sp includes once for both arrays.

.subckt dac_array2 avdd vbp vbc g0p g0n g3p g3n g4p g4n g5p g5n g6p g6n outp outn
xt0 avdd vbp vbc g0p g0n outp outn dac_cell n=16
xb3 avdd vbp vbc g3p g3n outp outn dac_cell n=8
xb2 avdd vbp vbc g4p g4n outp outn dac_cell n=4
xb1 avdd vbp vbc g5p g5n outp outn dac_cell n=2
xb0 avdd vbp vbc g6p g6n outp outn dac_cell n=1
.ends dac_array2
