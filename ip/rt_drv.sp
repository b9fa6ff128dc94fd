* rt_drv: switch-gate driver, a NOR of q and z

* Skewed hard towards the pull-down, so gp and gn cross near vss and both switches stay on.
* z high pulls the gate low whatever q is: both switches on, the cell's return-to-zero state.
.subckt rt_drv dvdd vss in z out wn=14 wp=5.5 wzn=14 wzp=11
* pull-down: q input, z input (z input sets the enter-zero edge)
* The two pull-downs share their drain strip at the output, half of it each.
XMn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.145} as={wn*0.29} pd={wn+0.29} ps={2*wn+0.58} nf=1
XMnz out z vss vss sky130_fd_pr__nfet_01v8 w={wzn} l=0.15 ad={wzn*0.145} as={wzn*0.29} pd={wzn+0.29} ps={2*wzn+0.58} nf=1
* pull-up: z pfet at dvdd, q pfet at the output, in series
* Two devices of 2 wp in series pull up as the inverter of wp did. The q pfet sits at the output,
* so the node between them stays at dvdd while z is low and NRZ edges see no extra charge.
XMpz pz z dvdd dvdd sky130_fd_pr__pfet_01v8 w={wzp} l=0.15 ad={wzp*0.29} as={wzp*0.29} pd={2*wzp+0.58} ps={2*wzp+0.58} nf=1
XMp out in pz dvdd sky130_fd_pr__pfet_01v8 w={2*wp} l=0.15 ad={2*wp*0.29} as={2*wp*0.29} pd={4*wp+0.58} ps={4*wp+0.58} nf=1
.ends rt_drv
