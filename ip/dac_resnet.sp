* placeholder: ports fixed by the plan; the block is not built yet
.subckt dac_resnet xp xn outp outn vss
.ends
