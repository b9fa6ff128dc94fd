* dac_array1: first-stage array on node X

.subckt dac_array1 avdd vbp vbc g1p g1n g2p g2n xp xn
* lanes 1 and 2: t1, t2 of 16 units
xt1 avdd vbp vbc g1p g1n xp xn dac_cell n=16
xt2 avdd vbp vbc g2p g2n xp xn dac_cell n=16
.ends dac_array1
