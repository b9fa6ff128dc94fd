* placeholder: ports fixed by the plan; the block is not built yet
.subckt dac_core avdd vss vbp vbc g0p g0n g1p g1n g2p g2n g3p g3n g4p g4n g5p g5n g6p g6n xp xn outp outn
.ends
