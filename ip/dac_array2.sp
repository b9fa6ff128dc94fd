* dac_array2: second-stage array on the output

.subckt dac_array2 avdd vbp vbc g0p g0n g3p g3n g4p g4n g5p g5n g6p g6n outp outn
* lane 0: t0 of 16 units
xt0 avdd vbp vbc g0p g0n outp outn dac_cell n=16
* lanes 3 to 6: b3..b0 of 8, 4, 2, 1 units
xb3 avdd vbp vbc g3p g3n outp outn dac_cell n=8
xb2 avdd vbp vbc g4p g4n outp outn dac_cell n=4
xb1 avdd vbp vbc g5p g5n outp outn dac_cell n=2
xb0 avdd vbp vbc g6p g6n outp outn dac_cell n=1
.ends dac_array2
