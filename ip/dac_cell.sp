* dac_cell: one current cell of n units

.subckt dac_cell avdd vbp vbc gp gn dp dn n=1
* finger widths and counts
.param wfs=8 wfc=10 wfw=3
.param nfs={2*n} nfc={2*n} nfw={n}
* source: 16/0.8 um a unit, sigma_u 1.03-1.09 %
XMS s vbp avdd avdd sky130_fd_pr__pfet_01v8 w={wfs*nfs} l=0.8 nf={nfs}
+ ad={floor((nfs+1)/2)*wfs*0.29} as={floor((nfs+2)/2)*wfs*0.29}
+ pd={2*floor((nfs+1)/2)*(wfs+0.29)} ps={2*floor((nfs+2)/2)*(wfs+0.29)}
* cascode: 20/0.25 um a unit, wide and short for a low V_dsat
XMC c vbc s avdd sky130_fd_pr__pfet_01v8 w={wfc*nfc} l=0.25 nf={nfc}
+ ad={floor((nfc+1)/2)*wfc*0.29} as={floor((nfc+2)/2)*wfc*0.29}
+ pd={2*floor((nfc+1)/2)*(wfc+0.29)} ps={2*floor((nfc+2)/2)*(wfc+0.29)}
* switch pair: low-V_T, 3/0.35 um a unit
* The switches sit in the cell's avdd well, not in a well tied to c. A well on c couples the off
* gate to the common node, which then swung 0.3 V and held the step 0.72 ns.
XMP dp gp c avdd sky130_fd_pr__pfet_01v8_lvt w={wfw*nfw} l=0.35 nf={nfw}
+ ad={floor((nfw+1)/2)*wfw*0.29} as={floor((nfw+2)/2)*wfw*0.29}
+ pd={2*floor((nfw+1)/2)*(wfw+0.29)} ps={2*floor((nfw+2)/2)*(wfw+0.29)}
XMN dn gn c avdd sky130_fd_pr__pfet_01v8_lvt w={wfw*nfw} l=0.35 nf={nfw}
+ ad={floor((nfw+1)/2)*wfw*0.29} as={floor((nfw+2)/2)*wfw*0.29}
+ pd={2*floor((nfw+1)/2)*(wfw+0.29)} ps={2*floor((nfw+2)/2)*(wfw+0.29)}
.ends dac_cell
