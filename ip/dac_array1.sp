* placeholder: ports fixed by the plan; the block is not built yet
.subckt dac_array1 avdd vbp vbc g1p g1n g2p g2n xp xn
.ends
