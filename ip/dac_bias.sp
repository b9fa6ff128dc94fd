* dac_bias: cascoded PMOS bias mirror

.subckt dac_bias avdd vss iref vbp vbc vgl

* reference stack: 8 unit sources, 8 unit cascodes, replica on-switch
* The sources' gates take iref, below the replica switch, because tied to the cascode's drain the
* stack cannot conduct. The replica switch is 8.75 units wide to keep the reference cascode's margin.
XMRS rs iref avdd avdd sky130_fd_pr__pfet_01v8 w=128 l=0.8 nf=16
+ ad=18.56 as=20.88 pd=132.64 ps=149.22
XMRC rc vbc rs avdd sky130_fd_pr__pfet_01v8 w=160 l=0.25 nf=16
+ ad=23.2 as=26.1 pd=164.64 ps=185.22
XMRW iref vgl rc avdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 nf=8
+ ad=4.06 as=5.075 pd=30.32 ps=37.9

* clamp iref above about -0.7 V
* Keep the clamp. Without it an ideal reference source finds a false operating point far below
* vss before the stack conducts (sf, -40 C).
XDCL vss iref sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8

* filter vbp to the arrays: 1.0 kohm, about 2 pF to avdd
XRF iref vbp sky130_fd_pr__res_generic_po w=1 l=19.6
XCP avdd vbp avdd avdd sky130_fd_pr__pfet_01v8 w=100 l=2.4 nf=10
+ ad=14.5 as=17.4 pd=102.9 ps=123.48

* copy one unit current into the NMOS mirror
XMB1 nb iref avdd avdd sky130_fd_pr__pfet_01v8 w=16 l=0.8 nf=2
+ ad=2.32 as=4.64 pd=16.58 ps=33.16

* sink the unit current out of vbc
* Both NMOS run in weak inversion (W/L 50) because vbc falls to 0.10 V at ss and sf, -40 C.
XMN1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=100 l=2 nf=10
+ ad=14.5 as=17.4 pd=102.9 ps=123.48
XMN2 vbc nb vss vss sky130_fd_pr__nfet_01v8 w=100 l=2 nf=10
+ ad=14.5 as=17.4 pd=102.9 ps=123.48

* set the sources' V_SD: replica source, poly resistor, replica cascode diode
XMSR sr iref avdd avdd sky130_fd_pr__pfet_01v8 w=18 l=0.8 nf=2
+ ad=2.61 as=5.22 pd=18.58 ps=37.16
XRSD sr cs sky130_fd_pr__res_generic_po w=0.5 l=30
XMW vbc vbc cs avdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16

* decouple vbc to avdd, about 2 pF
XCC avdd vbc avdd avdd sky130_fd_pr__pfet_01v8 w=100 l=2.4 nf=10
+ ad=14.5 as=17.4 pd=102.9 ps=123.48

* wire load estimate: vbp and vbc lines to the arrays, about 150 um of metal 2 each
Cwp vbp avdd 15f
Cwc vbc avdd 15f
.ends dac_bias
