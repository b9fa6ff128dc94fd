* rt_drv: one-stage low-crossing switch-gate driver (one per gate line, gp and gn of a lane).
* An inverter skewed hard towards its nfet: the gate that turns its PMOS switch on falls fast and
* deep, the gate that turns its switch off rises slowly at first, so gp and gn cross near vss
* (vgl = vss) and both switches stay on through a transition (common node moves little).
* wn is sized to the line (16-unit line ~105 fF: wn 14 um takes it to the crossing in ~55 ps at
* tt); wp sets the slow rise, and with it the crossing voltage and the turn-off edge (wp/wn 0.4
* on a 16-unit line: crossing 0.08 V at tt, gate at 0.5 V ~45 ps after the crossing).
.subckt rt_drv dvdd vss in out wn=14 wp=5.5
XMn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58} nf=1
XMp out in dvdd dvdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58} nf=1
.ends rt_drv
