* rt_clkrx: clock receiver of dac_retime.
* One inverter a side, so the pin-to-tree delay is a single stage: ck = not clkn rises at each pin
* edge E (clkp rising through clkn), ckb = not clkp falls at the same time. The pins are driven
* rail to rail (0 to dvdd) through 50 ohm, so an input of ~20 fF adds ~1 ps of RC; each side drives
* its whole tree (7 lane flip-flops, the reset synchroniser and the divider).
* ckb carries ~2.5x the gate load of ck (the slave gates' pfets, on ckb, are 3x their nfets, on
* ck), so its inverter is the larger: ck rising (pfet, 18 um) and ckb falling (nfet, 9 um) then
* meet within ~3 ps at tt, 42 ps after the pin edge (benches/lane.sp rx_delay_ps). pfet_01v8 gives
* ~160 uA/um, nfet_01v8 ~450 uA/um, saturated at 1.8 V, tt.
.subckt rt_clkrx dvdd vss clkp clkn ck ckb
XMn1 ck clkn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
XMp1 ck clkn dvdd dvdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 nf=1
XMn2 ckb clkp vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 nf=1
XMp2 ckb clkp dvdd dvdd sky130_fd_pr__pfet_01v8 w=23 l=0.15 ad=6.67 as=6.67 pd=46.58 ps=46.58 nf=1
* wire load estimate: ck and ckb spines along the 7 lanes, the synchroniser and the divider
* (~150 um of metal-2 each at ~0.13 fF/um)
Cw1 ck vss 20f
Cw2 ckb vss 20f
.ends rt_clkrx
