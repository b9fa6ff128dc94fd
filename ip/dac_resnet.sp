* dac_resnet: interstage and matching resistors

.subckt dac_resnet xp xn outp outn vss
* R_x = 10 ohm: body 4.75 ohm, heads (two rows of 29 licons) in r=
* Neither the kit's model nor the extraction has the contact heads, so r= carries them and
* layout/dac_core.py checks it against the drawn licons.
XRXP xp outp sky130_fd_pr__res_generic_po w=10 l=0.98 r=5.24
XRXN xn outn sky130_fd_pr__res_generic_po w=10 l=0.98 r=5.24
* R_m = 100 ohm: body 72.35 ohm, heads (one row of 11 licons) in r=
XRMP outp vss sky130_fd_pr__res_generic_po w=4 l=5.92 r=27.64
XRMN outn vss sky130_fd_pr__res_generic_po w=4 l=5.92 r=27.64
.ends dac_resnet
