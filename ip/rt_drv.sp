* rt_drv: low-crossing switch-gate driver

* An inverter skewed hard towards its nfet, so gp and gn cross near vss and both switches stay on.
.subckt rt_drv dvdd vss in out wn=14 wp=5.5
XMn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58} nf=1
XMp out in dvdd dvdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58} nf=1
.ends rt_drv
