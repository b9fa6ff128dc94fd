* placeholder: ports fixed by the plan; the block is not built yet
.subckt dac_bias avdd vss iref vbp vbc vgl
.ends
