* placeholder: ports fixed by the plan; the block is not built yet
.subckt dac_array2 avdd vbp vbc g0p g0n g3p g3n g4p g4n g5p g5n g6p g6n outp outn
.ends
