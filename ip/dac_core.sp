* dac_core: both arrays and the resistor network
* Include dac_cell here once for both arrays. A second copy is a fatal ngspice error.
.include dac_cell.sp
.include dac_array1.sp
.include dac_array2.sp
.include dac_resnet.sp

.subckt dac_core avdd vss vbp vbc g0p g0n g1p g1n g2p g2n g3p g3n g4p g4n g5p g5n g6p g6n
+ xp xn outp outn
xa1 avdd vbp vbc g1p g1n g2p g2n xp xn dac_array1
xa2 avdd vbp vbc g0p g0n g3p g3n g4p g4n g5p g5n g6p g6n outp outn dac_array2
xrn xp xn outp outn vss dac_resnet
.ends dac_core
