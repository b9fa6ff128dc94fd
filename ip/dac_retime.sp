* placeholder: ports fixed by the plan; the block is not built yet
.subckt dac_retime dvdd vss clkp clkn rst_n clk_div a0 a1 a2 a3 a4 a5 a6 b0 b1 b2 b3 b4 b5 b6 g0p g0n g1p g1n g2p g2n g3p g3n g4p g4n g5p g5n g6p g6n
.ends
