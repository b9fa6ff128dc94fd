* dac_array1: first-stage array, the two 16-unit thermometer cells t1 and t2 on node X.
* Lane 1 = t1 (g1p/g1n), lane 2 = t2 (g2p/g2n); a lane bit of 1 steers its 16 units to xp.
* Their drains (32 units a side) and R_x make C_x; R_x (ip/dac_resnet.sp) carries them to the output.
* Built of dac_cell (ip/dac_cell.sp), which ip/dac_core.sp includes once for both arrays.

.subckt dac_array1 avdd vbp vbc g1p g1n g2p g2n xp xn
xt1 avdd vbp vbc g1p g1n xp xn dac_cell n=16
xt2 avdd vbp vbc g2p g2n xp xn dac_cell n=16
.ends dac_array1
