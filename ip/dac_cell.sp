* placeholder: ports fixed by the plan; the block is not built yet
.subckt dac_cell avdd vbp vbc gp gn dp dn
.ends
