# drumroll-dac design guide

drumroll-dac steers 63 equal PMOS unit currents of 63.49 uA (4 mA in all) between two outputs. The
two 16-unit thermometer cells t1 and t2 drain onto an internal node X on each side, and the
interstage resistor R_x of 10 ohm carries their current on to the output. The third thermometer
cell t0 and the binary cells b3 to b0 (8, 4, 2 and 1 units) drain onto the output directly. Each
output has an on-chip matching resistor R_m of 100 ohm to vss and sees the bench's 100 ohm in
parallel with 0.5 pF. A full-rate retiming stage sets every cell's switch gates from the 1 GHz pin
clock, and a small synthesised logic block decodes two input words per 500 MHz cycle.

This guide gives you the reasons behind every size in `ip/`, the benches that produced them, and
the definitions of the figures that the scripts measure. Most figures name the bench or command
that produced it. The operating points of the cell and the bias block (V_dsat, V_C, margins,
R_out) come from the unit bench, which simulates those blocks as schematics and was not run again
on the extracted core, and from the margins bench. The margins bench reads the extracted core's
devices by name and gives a least margin of 128.3 / 103.3 / 114.2 mV at tt / ss_cold / ff_hot,
against 128.3 / 106.3 / 114.2 mV on the schematic (`make margins`, and the same with
`--schematic`). Where a table names no run, its figures were carried
from the blocks' earlier design comments, which named none either.

## Current cell (dac_cell)

A cell of n units is one source, one cascode and one switch pair, each a single device of n times
the unit's width. Its current mismatch is then sigma_u / sqrt(n). Copies made with `m=` would share
one mismatch draw and give sigma_u for every n, so the project never uses `m=` on its own
subcircuits. The mismatch bench shows that a 16-unit device has 1/4.0 to 1/4.2 of the unit's
sigma_VT (`make mismatch`, tt, 2 samples). The bias block sets the unit current I_u = 4 mA / 63 =
63.49 uA through vbp and vbc.

| device | type | W a unit | L | finger | why |
|---|---|---|---|---|---|
| XMS source | pfet_01v8 | 16 um | 0.8 um | 8 um | sigma_u 1.03-1.09 % (budget 1.3 %), r_o about 150 kohm a unit before the cascode |
| XMC cascode | pfet_01v8 | 20 um | 0.25 um | 10 um | low V_dsat (0.12-0.16 V over corners), gm/gds about 25 |
| XMP, XMN switches | pfet_01v8_lvt | 3 um | 0.35 um | 3 um | the least L of the low-V_T device, and a common node low enough for the stack |

**Source.** The mismatch bench measured A_VT = 5.74-6.03 mV um at L = 0.8 um (the kit's figure is
5.856 mV um and varies V_T only). A_beta measured about 0.2 % um, which is none. At WL = 12.8 um^2
sigma_VT is 1.64 mV, and with gm/Id = 6.4-6.5 /V at the unit's point (V_ov about 0.29 V) the unit
current's sigma is 1.03-1.09 %. L is 0.8 um rather than the minimum to raise r_o.

| corner | source V_dsat | common node V_C = V_SG,sw |
|---|---|---|
| ss, -40 C | 0.24 V | 1.06 V |
| tt | 0.27 V | 0.94 V |
| ss, 85 C | 0.30 V | 0.98 V |
| ff, 85 C | 0.30 V | 0.84 V |

**Cascode.** The cascode is wide and short so that its V_dsat stays low and the stack fits under the
switches' common node. Its gain lifts the unit's output resistance to 25-44 Mohm over the corners
(unit bench). The crossings table in doc/crossings.md gives 27.6 Mohm at its least (fs_hot).

**Switches.** The on switch's gate sits at vgl = vss, so the common node sits at V_C = V_SG,sw. The
switches are low-V_T devices in the cell's own avdd n-well, together with the source and cascode.
Their body effect (V_SB about 0.9 V) lifts |V_T| to 0.26-0.50 V, so the on switch stays saturated
with its drain at 0.25 V. The least margin is 86 mV at ff, 85 C. Without the body effect |V_T| is
0.11 V there and the switch falls into triode.

A normal-V_T switch would need its own n-well tied to the common node c to fit the stack. That
well's accumulation capacitance couples each gate to c (about 85 fF on a 16-unit line), and with
the drivers' low crossing (turn-on edge first) the common node swung 0.22-0.31 V and the output
took 0.72 ns to settle (doc/failures.md). In the avdd well the off switch's gate couples to the
well instead, and c moves 42-58 mV over the corners.

W = 3 um keeps V_C at 1.06 V at ss, -40 C, which leaves 90 mV of margin to the source and 168 mV to
the cascode. W = 6 um would lower V_C by 0.1 V at twice the drivers' load. A 16-unit line is about
150 fF with its switches off (accumulation to the well), with its wire estimate.

Note that the unit bench at tt reads a 16-unit cell's gate lines, devices only, at 26.9 fF with the
switches on and 37.1 fF with them off (c_gate16_on_ff, c_gate16_off_ff, circuit of commit f2b36fd).
The larger line figures in this guide (150 fF here, 105 fF for the driver and 86 fF in the lane
bench) have not been checked against that reading.

**Junction areas.** Every finger has width wf and diffusion strips 0.29 um long. A device of nf
fingers has floor((nf + 1)/2) drain strips and floor((nf + 2)/2) source strips, shared strips
counted once, and its ad, as, pd and ps follow from these counts.

## Arrays (dac_array1, dac_array2)

The arrays only place cells. The split puts 32 units on X and 31 on the output, which makes the
cells' own capacitances on the two nodes about equal.

| lane | cell | units | array | drains on |
|---|---|---|---|---|
| 0 | t0 | 16 | dac_array2 | outp, outn |
| 1 | t1 | 16 | dac_array1 | xp, xn |
| 2 | t2 | 16 | dac_array1 | xp, xn |
| 3 | b3 | 8 | dac_array2 | outp, outn |
| 4 | b2 | 4 | dac_array2 | outp, outn |
| 5 | b1 | 2 | dac_array2 | outp, outn |
| 6 | b0 | 1 | dac_array2 | outp, outn |

A lane bit of 1 steers its cell's current to the p side (gp low, gn high). C_x is the 32 units'
drains with R_x and the wiring, and C_o is the 31 units' drains with R_m, the wiring and the bench
load. `ip/dac_core.sp` includes dac_cell once for both arrays, because a second copy of its `.param`
lines is a fatal ngspice error.

## Bias block (dac_bias)

The bench draws I_ref = 8 I_u = 507.9 uA out of iref. The reference is eight unit sources (128 um
at L 0.8 um), eight unit cascodes (160 um at L 0.25 um) and a replica on-switch, so the reference
sees a unit's V_DS.

| devices | role | note |
|---|---|---|
| XMRS, XMRC, XMRW | reference source, cascode, replica on-switch | the sources' gates are at iref, the bottom of the stack |
| XDCL | n+/p-well diode from iref to vss | clamps iref above about -0.7 V, reverse biased in operation (iref at 0.3-0.7 V) |
| XRF, XCP | vbp filter | 1.0 kohm of res_generic_po and about 2 pF to avdd |
| XMB1, XMN1, XMN2 | one unit current, NMOS mirror, sink out of vbc | 100/2 um NMOS in weak inversion |
| XMSR, XRSD, XMW | replica source, 3.3 kohm resistor, replica cascode diode | set vbc, and with it the sources' V_SD |
| XCC | vbc decoupling | about 2 pF to avdd |
| Cwp, Cwc | wire load estimates | 15 fF each, about 150 um of metal 2 to the arrays |

**Reference gates at iref.** The sources' gates form a low-voltage cascode diode taken from the
replica switch's drain. Tied to the cascode's drain instead, the gates would sit near vbp while the
replica switch below needs about 1 V at its source, and the stack could not conduct.

**Replica switch.** XMRW is 8.75 units wide, not 8. Its drain sits at vbp, 0.3-0.5 V above a unit
switch's drain, so it needs a larger V_SG for the same current (drain-induced barrier lowering).
At 8 units this took 23 mV of the reference cascode's margin at ss, 85 C. Its size sets only that
cascode's drain, because the sources' V_SD follows vbc.

**Clamp.** Until the reference stack conducts nothing else bounds iref, and an ideal bench source
then finds a false operating point far below vss (sf, -40 C, margins bench without the clamp).

**vbc.** The sink's drain is vbc itself, which falls to 0.10 V at ss and sf, -40 C. Both NMOS are
therefore 100/2 um (W/L 50) and run in weak inversion, where they saturate above about 4 kT/q. Their
current still runs 4-12 % below the diode's, most where vbc is lowest, and the resistor was sized
with that in place. XMSR is a unit source 1.125 times as wide at the units' gate voltage. It
carries I_u in triode at about 0.67 V_ov, so its share of the drop follows the sources' V_dsat over
process and temperature, and the resistor's 0.21 V adds the margin. XMW is one unit cascode
(sigma_VT 2.6 mV) at about the units' current with its source at the units' source level, so vbc
is that level less V_SG,cas and each unit source sees the replica's V_SD (sigma 4-7 mV over the
mismatch samples).

## Output network (dac_resnet) and the two-stage choice

Each side has R_x from X to the output and R_m from the output to vss, all res_generic_po. The
kit's model is R = sw_rp1 l / (w - 1e6 (4 sw_polycd - poly_dw)) + r, with w and l in um,
sw_rp1 = 48.2 ohm/sq typical (55.6 high, 42.1 low), poly_dw = -0.056 um and sw_polycd = 0, which
gives R = 48.2 l / (w - 0.056) + r. The model has no capacitance, and its temperature coefficient
tc1 is 8.9e-4 /K.

Neither the model nor the capacitance-only extraction has the poly contact heads, which Magic's
table puts at 152 ohm a licon. They go in through r = 2 x 152 / (licons a head), with the licon count
that layout/dac_core.py draws and checks, and the body is shortened to leave the total.

| resistor | w | heads | r | l | body | total |
|---|---|---|---|---|---|---|
| R_m (XRMP, XRMN) | 4 um | one row of 11 licons | 27.64 ohm | 5.92 um | 72.35 ohm | 99.99 ohm |
| R_x (XRXP, XRXN) | 10 um | two rows of 29 licons | 5.24 ohm | 0.98 um | 4.75 ohm | 9.99 ohm |

**Pole sum.** Per side R_L = R_m || 100 ohm = 50.0 ohm. The network's denominator is
1 + b1 s + b2 s^2 with b1 = R_L (C_x + C_o) + R_x C_x and b2 = R_L R_x C_x C_o. Output-node cells see
R_L (1 + s R_x C_x) / (1 + b1 s + b2 s^2), and X cells see R_L / (1 + b1 s + b2 s^2), which is a
delay of about R_x C_x. The cx bench on the extracted core (`make cx`, code 63, the p side's
switches on) gives these capacitances, where C_o is the cells, wiring and R_m before the bench's
0.5 pF is added:

| corner | C_x | C_o of the core | C_o with the bench's 0.5 pF |
|---|---|---|---|
| tt | 85.8 fF | 89.3 fF | 589.3 fF |
| ss_cold | 78.5 fF | 82.8 fF | 582.8 fF |
| ff_hot | 108.4 fF | 109.2 fF | 609.2 fF |

At tt the p side (switches on) gives the following. `make network-png` repeats the calculation from
a fresh cx run and draws doc/network_tt.png (cx bench at tt on the circuit of commit f2b36fd: C_x
85.86 fF, C_o of the core 89.28 fF).

| case | b1 | b2 | tau1 | tau2 |
|---|---|---|---|---|
| R_x = 10 ohm | 34.6 ps | 2.5e-23 s^2 | 33.9 ps | 0.7 ps |
| R_x = 0 (single stage) | 33.8 ps | 0 | 33.8 ps | none |

With the bench's 0.5 pF the dominant pole stays at R_L (C_x + C_o) whatever R_x is, so R_x buys
isolation of the MSB switching nodes rather than a shorter pole.

**Choice of R_x.** Two rules bound R_x. The MSB-to-LSB timing difference R_x C_x is 0.8-1.1 ps over
the corners, inside 2 ps (R_x <= 2 ps / 108 fF = 18 ohm). The X drop's systematic DNL at the major
carries is about 512 R_x / R_out,u = 512 x 10 / 27.6 Mohm = 1.9e-4 LSB, inside 0.03 LSB, with R_out,u
of at least 27.6 Mohm (unit bench, least over the corners and crossings). R_x therefore stays at
10 ohm.

## Retiming block (dac_retime)

Everything in dac_retime runs on dvdd, and vgl is vss.

| port | function |
|---|---|
| clkp, clkn | 1 GHz pin clock, rail to rail. An edge E is clkp rising through clkn. |
| rst_n | asynchronous reset, active low. Lanes are cleared to code 0 at once and the divider is held (clk_div low, mux on A). The release reaches the divider through two ck edges. |
| rz | return-to-zero mode, static, rail to rail. Low: every word is held for its whole period (NRZ). High: each word drives the output for the first half of its period and every cell returns to both switches on for the second. |
| clk_div | 500 MHz, rises a delay d after each even edge, to the pin and to the logic |
| a0 to a6, b0 to b6 | lane words A (played at E2) and B (played at E3), from the logic |
| gkp, gkn | switch gates of lane k (lane map in the arrays' table) |

**Clock receiver (rt_clkrx).** One inverter a side keeps the pin-to-tree delay to a single stage.
ck = not clkn rises at each pin edge and ckb = not clkp falls at the same time. The pins are driven
rail to rail through 50 ohm, so an input of about 20 fF adds about 1 ps of RC. Each side drives its
whole tree (seven lane flip-flops, the reset synchroniser and the divider). ckb carries about 2.5
times the gate load of ck, because the slave gates' pfets on ckb are three times their nfets on ck.
Its inverter is therefore the larger. Both sides were widened by 1.5 for the z gate's replica,
and fast clock edges shorten the flip-flops' clock-to-q as well, so ck rising (pfet 27 um) and ckb
falling (nfet 13.5 um) meet within about 3 ps at tt, 39 ps after the pin edge (lane bench,
rx_delay_ps). For sizing, pfet_01v8
gives about 160 uA/um and nfet_01v8 about 450 uA/um saturated at 1.8 V, tt. The ck and ckb spines
carry a 20 fF wire estimate each (about 150 um of metal 2 at 0.13 fF/um).

**Reset.** A two-inverter buffer makes rst (active high) for the lanes' clears (three a lane), the
divider and the synchroniser, and rstn for the synchroniser's NAND gates. The synchroniser
(rt_sync) is two rt_dffr flip-flops on ck. rst_n low clears both at once, and its rise reaches run
only through two ck edges, so the divider is freed on a clean edge. In rt_dffr, rst high forces
q = 0 at once. The master's NAND drives m2 high and the slave's NOR drives q low, and each feedback
inverter then holds the node before it, so no node floats in reset.

**Divider (rt_div2).** The divider is the lanes' own flip-flop (rt_tgff, wm = wt = 3.5) with
d = nor(q, runb). It toggles on every ck rise once the synchroniser has set run, and loads 0 on
every edge while runb is high. rst also clears it at once, so clk_div is low, the mux is on A and
the B latch is open all through reset, and clk_div rises d after every even pin edge. Every output
is one inverter from the flip-flop's complementary outputs, which switch together:

| output | inverter | load | edge |
|---|---|---|---|
| clk_div = not qn | 6/15 um | 100 fF (30 fF of logic clock pins and buffers, 70 fF of pin and route) | about 35 ps at tt |
| sel = not qn | 3/7.5 um | about 45 fF with wiring (mux select and B-latch enable of the 7 lanes) | about 30 ps |
| selb = not qp | 3/7.5 um | the same | about 30 ps |

sel is kept apart from clk_div so that the pin's load does not move the select. sel and selb carry
a 20 fF wire estimate each (about 150 um of metal 2 along the lanes).

**Lane (rt_lane).** A lane is the B latch, the 2:1 mux, the retiming flip-flop and two one-stage
drivers. The flip-flop's qp (the bit) drives gp's driver and qn drives gn's driver, so each gate is
one inverting stage from the flip-flop. Each gate line carries a 10 fF wire estimate for its route
to the core's edge (about 60 um of metal 3).

- The B latch (rt_latch) is transparent while clk_div is low. It holds B_k from the clk_div rise at
  E2 + d, on which the logic launches B_k+1, until the mux has handed it to the flip-flop at E3. It
  closes on sel, which is taken before the clk_div output buffer, so it is shut before the logic's
  own clock tree and clock-to-Q let B_k+1 reach it. rst clears it to 0.
- The mux (rt_mux) passes A while clk_div is low and the latched B while it is high, through two
  transmission gates restored by two inverters. It is off the timing-critical path, because its
  data is settled about 0.8 ns before the retiming edge. What matters is that sel moves only after
  that edge (hold).
- The flip-flop (rt_tgff) is a transmission-gate master-slave on the rising edge of ck. The master
  is transparent while ck is low. m1 = d, and the predrivers m2 = not d and m5 = d are light on m1,
  so d settles within the half period even at ss_cold (1 um input gate, m1 settles in about 100 ps
  at ss_cold). m2 is 1/3 um, about 4 fF on m1 with a fan-out of about 4. The strong inverters
  m3 = d and m4 = not d carry the slave, and each has its own predriver so that the droop that the
  slave's load puts on m3 does not reach m4's input. Two slave transmission gates copy m3 onto qp
  and m4 onto qn at once while ck is high, and a weak cross-coupled pair (minimum width at L 0.3 um)
  keeps them while ck is low. rst clears d and qp to 0, and the data path carries 0 in reset as
  well, so the reset devices never fight it. wm is the nfet width of m3 and m4 (pfet 4 times, because
  the rising output through a transmission gate is the slow one), and wt is the nfet width of each
  slave gate (pfet 3 times). Both scale with the load on qp and qn (about 25 fF for a 16-unit lane's
  driver input).
- The driver (rt_drv) is a 2-input NOR of q and z, skewed hard towards its pull-down. With z low
  it acts as an inverter: the gate that turns its switch on falls fast and deep, and the gate
  that turns its switch off rises slowly at first, so gp and gn cross near vss and both switches
  stay on through a transition. wn is the q nfet, sized to the line (on a 16-unit line of about
  105 fF, wn = 14 um reaches the crossing in about 55 ps at tt). The pull-up is two pfets in
  series, the z pfet (wzp) at dvdd and the q pfet (2 wp) at the output, so that the node between
  them (pz) stays at dvdd while z is low and NRZ edges see no extra charge. Note that in RZ,
  while q is high, pz sits between two off pfets and z's rise kicks it 0.16 to 0.21 V over dvdd
  (design review W3, signoff/pending). The pull-up sets the slow
  rise, and with it the crossing voltage and the turn-off edge. z high pulls both gates of the
  lane low through the z nfet (wzn) whatever q is, which is the return-to-zero state.
- In RZ mode a lane's data phase starts when z falls and the off gate rises through both pfets
  (leave-zero), and ends when z rises and the z nfet pulls that gate down (enter-zero). A lane's
  RZ charge is its current times that width, so wzp and wzn are sized apart from the q devices:
  a wider wzp starts the data phase earlier and also holds the gate up longer against the z nfet
  at its end, and a wider wzn ends it earlier. Both move the width much more than the NRZ edges.

**Return-to-zero gate (rt_zgate).** z is one line to the 14 driver inputs, made from ck by a
clock-gating cell. rz passes two rt_dffr flip-flops on ck (en), then a latch that is transparent
only while z is low, so that a change of rz never cuts a zero phase short. The latch is clocked
by z and zg themselves. Its output, buffered twice, is ena. z must fall only after every lane's q
has taken its new word, or the old word shows for a moment. Its clock therefore comes from a
replica of a lane's clock-to-q path: r is precharged high while ck is low and falls through a
slave transmission gate of lane 0's sizes as ck rises, into a copy of lane 0's driver loaded by
a kit MIM capacitor of 100 fF at typical (sky130_fd_pr__cap_mim_m3_1, 6.92 um square), the load
on which the z timing was set, somewhat above lane 0's own line. rd reaches r only through the
driver's Miller charge (doc/failures.md). The margin stage zg = nand(r, ena) is low through each
zero phase, and one inverter, z = not zg, drives the spine from lane 3, the middle of the seven
lanes. Its nfet (36 um) ends each zero phase, so it is the wide device, and its pfet is 40 um.

The precharge pfet takes pc = nand(ckb, ena) at its gate, so with rz low r stays low and
nothing after the replica toggles: only the flip-flops' and the replica's clock gates load ck
and ckb in NRZ. No node of the z gate sits between two series pfets, because such a node floats
high while a gate edge kicks it (doc/failures.md). The lane_rz bench prints the margin
(z_margin_ps), 150 ps or more at the sign-off corners, read at the spine's driven end z3 and at
both ends. The margin stage and the inverter alone hold z about 60 ps after the lanes' q, so the
replica is what keeps the margin with the lanes over the corners.

**Lane sizes.** The lanes are sized so that all seven reach their gate crossing together (skew of
3 ps or less at tt), on the drawn core's extracted gate lines and the 10 fF of route in rt_lane.
Lane 0 runs on two met3 tracks to t0 (17.7 fF against 11.5 fF for lane 1). wn is sized to the
line, the pull-up sets the crossing, and wm and wt carry the driver's input, which the q pfet
(2 wp) makes about a fifth heavier than the inverter's was. The small lanes are sized up beyond
their load ratio, because the route and the flip-flop's fixed parts weigh more in them. The
binary lanes' pull-ups are a quarter stronger than their load ratio gives (an eighth on lane 3),
because their slow turn-off edges cost 3 dB of error spur at ss_cold, and their z nfets are a
fifth wider (a tenth on lane 3) to bring their RZ widths back to t1's (doc/failures.md). The lane
bench on the extracted core reads a skew of 1.21 ps at tt, 1.79 ps at ss_cold and 1.57 ps at
ff_hot and a crossing of at most 0.197 V (commit c86f517), and the lane_rz bench RZ widths within
1.07 ps of t1's, weighted by units (two-core CI of c071287).

| lane | wm, wt | wn | wp (q pfet 2 wp) | wzn | wzp |
|---|---|---|---|---|---|
| 0 (t0) | 3.34 um | 15.26 um | 5.396 um | 15.26 um | 11.99 um |
| 1, 2 (t1, t2) | 3.064 um | 14 um | 4.95 um | 14 um | 11 um |
| 3 (b3) | 1.944 um | 7.8 um | 2.632 um | 7.678 um | 5.85 um |
| 4 (b2) | 1.435 um | 5.137 um | 1.655 um | 5.136 um | 3.678 um |
| 5 (b1) | 1.202 um | 3.547 um | 1.113 um | 3.708 um | 2.473 um |
| 6 (b0) | 1.13 um | 2.85 um | 0.8687 um | 3.048 um | 1.93 um |

## Input logic (dac_logic)

The logic is `rtl/dac_logic.sv`, clocked by clk_div at 500 MHz. Each clk rise registers two decoded
words, da (played first) into lane set a and db into lane set b. The words are offset binary.

| lane | bit | function | codes |
|---|---|---|---|
| 0 | t0 | d5 \| d4 | 16 to 63 |
| 1 | t1 | d5 | 32 to 63 |
| 2 | t2 | d5 & d4 | 48 to 63 |
| 3 to 6 | b3 to b0 | d3 to d0 | |

rst_n low clears every flip-flop at once with no clock (the divider that makes clk is held in reset
too). Its release passes a two-flop synchroniser on clk, so the lane registers leave reset on the
second clk rise after rst_n rises and load the first word on the third. In reset every lane is 0,
which is code 0 with all current on the n side. da and db are valid 1.0 ns after clk rises at the
pins and may change from 0 ns after it, with at most one decode gate level between the pins and
the flip-flops.

Synthesis (`rtl/synth.tcl`, Yosys with the typical Liberty) keeps the low-power and probe cells
out, as the stock sky130hd flow does. The synchroniser's constant 1 comes from one tie cell. An
output that equals another net (two lanes with one function) gets a buffer, so that every port
keeps a driver of its own in the netlist that write_cdl writes. `rtl/cdl.tcl` writes the CDL in
the kit's port order with every cell's VPWR and VPB on dvdd and VGND and VNB on vss, and
`rtl/netlist.py` makes the SPICE netlist that dac_top instantiates. It turns bus bits into scalar
names (da[3] becomes da3), makes dvdd and vss ports, and fixes the port order. The kit cells that
the netlist uses follow it, copied from the kit's SPICE with one change. The kit's cell SPICE gives
its MOSFETs no junction areas, so each gets ad = as = w x 0.28 um and pd = ps = 2 (w + 0.28 um),
with every diffusion counted as contacted and unshared (licon 0.17 um plus its poly and diffusion
spacing). This is an upper bound on the cells' drain capacitance. Anything unexpected stops the
build with one line on stderr.

## Top level (dac_top)

dac_top only wires the blocks, and the benches include it. Its leaf cells (dac_bias, dac_core,
dac_retime, dac_logic) come from the signoff configuration. The switch-gate low level vgl is vss,
so the drivers swing rail to rail and the bias block's replica on-switch sees the same gate level.
The datasheet (doc/datasheet.md) has the pin table.

## Benches

Every deck is plain ngspice. `signoff sim CONFIG BENCH --corner tt` runs one, and signoff supplies
the models, corner, seed and cells. Benches in signoff/dac.toml are the sign-off benches, and those
in benches/char.toml characterise the blocks.

| bench | circuit | figures |
|---|---|---|
| tone | dac_top, 31/128 fs tone at 1 GS/s | sfdr_db, spur_bin, error_spur_dbc, error_spur_bin (post: scripts/sfdr.py), power_mw, power_avdd_mw, power_dvdd_mw |
| tone_fast | the same record at 1.25 GS/s | sfdr_db, spur_bin, error_spur_dbc, error_spur_bin, power_mw |
| tone_rz | the tone's record with rz high from reset | the same figures, the error spur against the ideal RZ record (post: scripts/sfdr.py --rz) |
| step | dac_top, reset, ramp 0 to 63, then 63 to 0 to 63 with 4 ns holds, then an RZ segment (rz raised, RZ steps 63-0-63, RZ holds of 63 and 0, a short ramp, rz lowered, NRZ holds) | code_errors, lsb_run_mv, settle_fall_ps, settle_rise_ps, settle_ps, rz_code_errors, rz_lsb_area_fvs, rz_delay_ps, rz_enter_word_error_lsb (post: scripts/step.py), cn_excursion_mv, cascode_vsd_min_mv, zgate_over_dvdd_mv |
| model_static | dac_bias and dac_core, the dc bench's 64 operating points (command: scripts/model_bench.py --static) | dnl_lsb of the model's fitted cell currents, lane_fit_residual_na, i_pK_ua, i_nK_ua |
| dc | dac_bias and dac_core, 64 operating points | inl_lsb, dnl_lsb, fs_error_pct and the per-side figures (post: scripts/inl.py) |
| cx | dac_bias and dac_core at code 63, AC at 100 MHz | cx_on_ff, cx_off_ff, co_cells_on_ff, co_cells_off_ff |
| unit | one unit cell and a 16-unit cell on the real bias block | i_u_ua, r_out_mohm, v_c_v, v_sg_sw_v, vsd_src_v, sat_src_mv, sat_cas_mv, sat_sw_mv, sat_ref_mv, sat_rsw_mv, v_c_ref_v, vbp_v, vbc_v, vref_v, vsg_src_v, i_bias_ua, vdsat_*_v, c_gate16_on_ff, c_gate16_off_ff |
| mismatch | 600 single pfet_01v8 devices in three sizes | mm_on, sigma_vt_*_mv, avt_*_mv_um, sigma_beta_unit_pct, abeta_*_pct_um, vt_unit_v, cell16_sigma_ratio, gm_id, sigma_iu_pct |
| margins | dac_bias and dac_core at codes 0 and 63 | sat_margin_mv, sat_t1_mv to sat_b0_mv, sat_src_mv, sat_cas_mv, sat_sw_mv, sat_sw_x_mv, sat_ref_mv, sat_ref_src_mv, sat_ref_cas_mv, sat_sink_mv, vbp_v, vbc_v, vsd_src_v, i_bias_ua |
| lane | dac_retime driving the real cells, rz low | laneK_delay_ps, skew_ps, lane_delay_worst_ps, lane_rise_fall_ps, laneK_cross_v, cross_v_worst, rx_delay_ps, tgff_cq_ps, q_skew_ps, drv_delay_ps, clk_div_d_ps, mux_hold_ps, mux_hold_ck_ps, dvdd_power_mw, cnode_mv, reset_lanes_zero, lane_errors, q_min_nrz_v; node_max_v, node_over_supply_mv, node_min_v with the highest and lowest node's name (post: scripts/rails.py) |
| lane_rz | the same with rz high from reset | z_margin_ps, z_fall_ps, z_low_ps, rz_width_skew_ps, rz_width_t1_ps, laneK_width1_ps, laneK_width0_ps, laneK_leave_ps, laneK_enter_ps, rz_lane_errors, dvdd_power_rz_mw, laneK_q_min_v, q_min_rz_v, q_rest_mv; node_max_v, node_over_supply_mv, node_min_v (post: scripts/rails.py) |
| logic_tr | the synthesised logic as the kit's transistors at 500 MHz | code_errors, reset_errors, lane_transitions, tcq_max_ps, tcq_min_ps, dvdd_mw |
| startup | dac_bias and dac_core from an avdd ramp | vbp_v, vbc_v, i_fs_ma, t_vbp_ns, t_vbc_ns, t_ifs_ns |
| avdd_drop | dac_bias and both arrays with an avdd step between them | i_fs_ma, fs_shift_pct_per_mv, dnl32_lsb, dnl48_lsb, dnl32_shift_lsb_per_mv, dnl48_shift_lsb_per_mv |

**Common outside world.** Every bench draws I_ref = 507.9 uA (eight unit currents, 8 x 4 mA / 63)
out of iref with a current source and 10 Mohm beside it, loads each output with 100 ohm in parallel
with 0.5 pF, and feeds avdd and dvdd from ideal sources whose currents are read. The whole-circuit
benches load the clk_div pin with 20 fF (an estimate of a baseband input). Their clock, reset and
data sources come from `scripts/patterns.py` (the `benches/*_words.inc` files): a full-swing pin
clock with 50 ps edges through 50 ohm a side, and data with 100 ps edges through 50 ohm each.

**tone and tone_fast.** The record code[n] = floor(31.5 + 31.5 sin(2 pi 31 n / 128) + 0.5) is played
cyclically after reset: a 16-word lead-in, the record, and the pipeline's latency, so the last 128
word periods of the run hold one whole period of it. Power is the average of avdd and dvdd over
those 128 periods. tone_fast plays the same words at 0.8 ns a word.

**step.** The first counted word is retimed at 10.5 ns. The 63 to 0 step is retimed at word 68
(78.5 ns) and the 0 to 63 step at word 72 (82.5 ns) of benches/step_words.txt. In the 1 ns after
each of these edges the deck reads the largest peak-to-peak move of every cell's common node c
(cn_excursion_mv) and the least cascode V_SD (cascode_vsd_min_mv). It probes the cells' nodes by
their names in the extracted netlist (xa1_xt1_c), so it needs the extracted core that
signoff/dac.toml gives. zgate_over_dvdd_mv is the z gate's highest node over dvdd from 85 ns
(the RZ segment, rz lowered at 110 ns, and the NRZ holds after it) to the end.

**dc.** dac_bias and dac_core are connected as in dac_top (vgl = vss). The 14 switch gates are held
at the drivers' static levels through 50 ohm (lane bit 1 puts gp at 0 V and gn at vdd, bit 0 the
reverse), with the decode t0 = d5 | d4, t1 = d5, t2 = d5 & d4 and b3 to b0 = d3 to d0. Zero-volt
sources read the core's avdd feed (t, every cell's current, T(k) = I_p(k) + I_n(k)), the core's vss
pin (ivss, the two R_m currents) and the bench loads' currents (ilp, iln). The record goes to
dc.dat in the run folder. The deck reads nets and zero-volt sources only, never a device, because
the extracted core's devices are renumbered and a missing name would void every run. Run it with
`signoff sim signoff/dac.toml dc --corner tt`, adding `--samples 16` or `--at temp=-40` as needed.

**cx.** Each of xp, xn, outp and outn is held at its level by a source that carries 1 V of AC in
turn (X and out on the p side at 0.22 V and 0.2 V, the n side at 0 V), so imag(I) / (2 pi f) is the
node's capacitance. It holds the cells' drains with their switches on (p) or off (n), and with
benches/char.toml the drawn wiring and resistors of the extracted core (with `--schematic`, the
devices alone). R_x and R_m carry only a real current here, and the bench's 0.5 pF comes on top of
C_o.

**unit.** The unit's on switch (gp) is driven to 0 V and the off one (gn) to vdd through 50 ohm, as
the drivers hold them, with vgl = vss. Its drains sit at the output levels, dp at 0.2 V (code 63,
p side, the worst case) and dn at 0.1 V. i_u_ua is the unit's current (nominal 63.49 uA).
r_out_mohm is the DC output resistance at dp from two operating points, dp = 0.15 V and 0.25 V.
v_c_v is the common node, which equals V_SG of the on switch because its gate is at 0 V. The
saturation margins are V_SD - V_dsat at dp = 0.25 V. sat_ref_mv is the least margin of the
reference source and cascode. The replica switch's drain is vbp, so it sits in triode where
|V_T,sw| < vbp (ff, 85 C), which moves only its own V_SD, and it is printed apart as sat_rsw_mv.
c_gate16_on_ff and c_gate16_off_ff are a 16-unit cell's gate lines probed at 100 MHz (devices only).

**mismatch.** The bench measures A_VT and A_beta of the kit's pfet_01v8 at L = 0.8 um, and the sigma
of one 16-unit source drawn as one device of 16 times the unit's width. Three groups of 200
separate instances are used (small 4 um, unit 16 um, cell16 256 um in 16 fingers, WL of 3.2, 12.8
and 204.8 um^2). Every device sits at V_SD = 0.9 V with its gate at V_SG = 1.2 V and then 1.45 V
(strong inversion, |V_T| about 1.02 V at tt for this L). The square law between the two points,
sqrt(I) = sqrt(beta/2) (V_SG - V_T), gives k = (sqrt(I2) - sqrt(I1)) / (V2 - V1), beta = 2 k^2 and
V_T = V1 - sqrt(I1) / k. A_VT = sigma_VT sqrt(WL) and A_beta = sigma_beta / beta sqrt(WL) over each
group, and sigma_iu_pct = (gm/Id) sigma_VT at V_SG = 1.3 V. Run it with mismatch on (`make
mismatch`, `--samples`). With mismatch off every sigma prints 0 and mm_on = 0 says so.

**lane.** dac_retime drives its real cells. The pin clock is 1 GHz, 0 to vdd, with 50 ps edges
through 50 ohm a side, and rst_n comes through 1 kohm with 100 ps edges, low until 5.3 ns. The lane
words come from 14 sky130_fd_sc_hd__dfrtp_1 flip-flops clocked by clk_div and cleared by rst_n, as
the logic launches them. Their inputs come from PWL sources with 50 ps edges through 1 kohm, on
their own supply so that dvdd is dac_retime's alone. clk_div carries those 14 clock pins and 75 fF
of pin and route (100 fF in all). dac_core (the extracted netlist with benches/char.toml) is biased
by dac_bias and loaded by the bench load on its own avdd, and dac_retime adds 10 fF of route to
each gate line. A 16-unit line is about 13 fF with its switches on and about 86 fF with them off,
plus 11-18 fF of drawn wiring.

| time | event |
|---|---|
| 0 to 5.3 ns | reset |
| 6 and 7 ns | synchroniser edges |
| after 8 ns | first clk_div rise (E0 of word 0) |
| 8 + 2k ns + d | word k launched, A_k plays at 10 + 2k ns and B_k at 11 + 2k ns |
| words 0 to 4 | A all 0 and B all 1, so every lane toggles on every edge (delays, skew, crossings, power) |
| words 5 to 9 | mixed lane words, B changing every word (the B latch's race), checked sample by sample |

laneK_delay_ps is the pin edge to the gate crossing, the mean of a 0 to 1 at 15 ns and a 1 to 0 at
16 ns. skew_ps is the worst lane less the best, worst of the two transitions. laneK_cross_v is the
gate crossing above vss, worst of the two. drv_delay_ps is for lane 0. mux_hold_ps is the select's
move after the retiming edge at the pins, worst of sel and selb after an even and an odd edge, and
mux_hold_ck_ps is the same after the flip-flops' own ck. dvdd_power_mw is averaged over words 2 to
4. cnode_mv is the largest excursion of the common node c of t0 and t1 over the two transitions,
from its level just before. lane_errors counts samples 0 to 19 read at E + 0.6 ns, where a lane
reads 1 when gn is above vdd/2 and gp below, 0 for the reverse, and anything else is an error.
q_min_nrz_v is the least qp or qn of any lane from 10 to 29 ns.

**lane_rz.** The lane bench's circuit (benches/lane_circuit.inc) with rz held high from the
start, so the lanes leave reset in RZ, and rst_n released four edges sooner, at 1.35 ns. From 3 ns
every lane is 1 on word A and 0 on word B, so A plays at the even edges from 6 ns and B at the odd
ones. z_margin_ps is the fall of z that ends each zero phase (edges 9 to 11), at z3 (the spine's
driven end) and at z0 and z6, less the latest qp or qn
crossing of any lane, the least over taps and edges. Where z is already low at that crossing, the
margin is the negative time since z fell in the 0.75 ns before, and a z that stayed low through
that window reads -0.75 ns. A lane's data phase is read from its switch currents, f = |i_p| /
(|i_p| + |i_n|), between the transfers' 50 % points (f = 0.75 and 0.25): word 1 at edge 10 and word
0 at edge 11. laneK_width1_ps and laneK_width0_ps are the widths, rz_width_skew_ps the worst
lane's width less t1's times its units over 16, and laneK_leave_ps and laneK_enter_ps the leave
transfer after the pin edge and the enter transfer after the pin clock's falling crossing.
rz_lane_errors counts lane bits wrong 50 ps before z rises, and gates not low 0.2 ns into the
zero phase, at edges 8 to 11. laneK_q_min_v is the lane's least qp or qn from 8 to 12 ns, and
q_rest_mv is how far the 0-side q (qn before edge 11, qp before edge 12) still sits from vss
20 ps before ck rises. Both lane decks write every node to rails.raw, and scripts/rails.py
prints the highest and lowest node of dac_retime (xdut.) and of the gate lines over the whole run,
with their names: node_max_v, node_over_supply_mv (against dvdd's highest level) and node_min_v.
The bench runs to 12.2 ns; its first form ran to 18.2 ns with the same
events four edges later and read the same figures at tt, ss_cold and ff_hot (dvdd_power_rz_mw
within 0.05 %).

**logic_tr.** The clock is 500 MHz, 0 to dvdd, with 50 ps edges through 50 ohm, and its rising 50 %
points are at t_e(n) = 1 ns + n x 2 ns. rst_n is low from t = 0 and released at 6 ns, between
edges 2 and 3. The lanes leave reset at edge 4 and load the first word at edge 5. Word n is set
tdata = 0.3 ns after edge n (100 ps edges through 200 ohm, a logic driver's impedance), with da
counting up (n mod 64) and db counting down (63 - (n mod 64)), so each bit is a square wave of
2^(i+1) words. Edges 5 to 68 register words 4 to 67, which are all 64 codes on both words. Each lane
output carries 5 fF (the retime block's input, an estimate). With `--at tdata=0` the word moves as
the clock rises at the pin, the earliest change that the input timing allows.

| figure | meaning |
|---|---|
| code_errors | wrong lane bits over edges 5 to 68 (14 bits x 64 words), sampled 0.1 ns before the next edge against the decode of the word on the pins |
| reset_errors | lane bits not 0 at the samples of edges 0 to 4 and at 0.5 ns |
| tcq_max_ps, tcq_min_ps | worst and least clock-to-output delay over every lane transition, clk pin 50 % to lane 50 % (the least is for the retime block's hold budget) |
| dvdd_mw | average dvdd power over edges 5 to 69, logic and its 5 fF loads |

**margins.** The bench reads V_SD - V_dsat of every cell's source, cascode and on switch at codes
0 and 63, and of the bias block's reference and vbc sink. Device names exist only in the schematic,
so it runs with `--schematic` and stays out of signoff/dac.toml.

**startup.** avdd ramps from 0 V to its corner value in 1 us. The reference is drawn out of iref by
a kit NMOS mirror fed from an ideal current source, with the core held at code 63. The bench prints
the time from the start of the ramp at which vbp, vbc and the full-scale current enter and stay
within 1 % of their final values (doc/crossings.md has the results).

**avdd_drop.** The bench shows what a supply drop that the capacitance-only extraction cannot see
does to the static figures. In case A both arrays' avdd is 1 mV below dac_bias's avdd, which gives
the full-scale shift fs_shift_pct_per_mv. In case B dac_array1 (t1, t2) is 1 mV below dac_array2 and
dac_bias, which moves the major carries 31 to 32 (t1 on, 15 binary units off) and 47 to 48
(dnl32_shift_lsb_per_mv, dnl48_shift_lsb_per_mv). Zero-volt sources read the currents at both p
feeds (array1 through R_x, array2 directly), and each case's LSB is (I_p(63) - I_p(0)) / 63. The
gates are at the drivers' static levels.

**Time-step caps.** Each transient's largest time step is capped (20 ps for the tones, 10 ps for
the step). The edges set the step wherever anything moves, through ngspice's truncation-error
control, and the cap only fills the flat stretches. Single runs at tt with KLU and these caps,
against the earlier 5 ps caps, read sfdr_db 45.977 in 201 s (46.03 in 582 s, without KLU) for the
tone, 45.992 (46.02) for the 1.25 GS/s tone, and settle_ps 323.3 in 137 s (323.5 in 314 s, with KLU)
for the step.

## Measurements

The post scripts print figures as `name = number` on stdout and their progress on stderr. A
missing, short, garbled or non-finite input ends each one with a non-zero exit and one error line
on stderr.

**SFDR and error spur (scripts/sfdr.py).** The input is a wrdata file of time and
v(outp) - v(outn). The record is the last SAMPLES periods, [t_end - SAMPLES x PERIOD, t_end]. It is
resampled to 32 points a period by linear interpolation, at the middle of each 1/32 of a period so
that a held step between periods is never sampled on its edge, and transformed with no window.
The tone is bin BIN of the record. The spurs are bins 1 to SAMPLES/2 except BIN, which leaves out
DC and everything above fs/2, where the held waveform's images lie.

    sfdr_db  = 20 log10(|X[BIN]| / max |X[spur]|)
    spur_bin = the bin of that largest spur

With `--codes WORDS` (a words file of scripts/patterns.py, cyclic with the record's length) the
circuit's own error is measured too. The ideal held record of the last SAMPLES codes, 2 code - 63
at the same 32 points a period, is aligned to the output within one period after the retiming
edges (the delay of largest correlation, either sign), then fitted to it by least squares for
offset, gain and a short linear response (taps of the aligned record shifted by -2 to +5 points,
1/32 of a period apart). The residual is the error. The alignment never takes the free peak of
the whole record's correlation, because for the 31/128 record its two largest peaks, 31 words
apart, differ by about 1e-5.

    error_spur_dbc = 20 log10(max |E[spur]| / |X[BIN]|)
    error_spur_bin = the bin of that largest error spur

The held quantised record alone reads 46.06 dB with its spur at bin 25, so the tone's SFDR sits at
the quantisation limit and the error spur is the figure that shows the circuit's own linearity.

With `--rz` the ideal record is the code over the first half of each period and zero over the
second, and the fit also takes the previous word (a linear ISI term). The ideal RZ record reads
46.29 dB with its spur at bin 25. A record that the other mode's ideal fits better, or words of
the other mode, stop the script.

**Step (scripts/step.py).** The input is the step bench's wrdata file (time, v(outp) - v(outn) and
v(clkp) - v(clkn), written with wr_singlescale) and benches/step_words.txt, whose header gives the
word period and the pin clock edge that retimes the first counted word. Word j is retimed by the
pin clock's rising crossing nearest first_edge + j x period (E_j). LSB_run = (V63 - V0) / 63, where
V63 and V0 are the values held at the end of the first hold of 63 and of the first hold of 0 (a hold
is four or more equal words). A held value is the mean over the last quarter period before the
next retiming edge. A nominal LSB is never used, because the matching resistors move with the
corner while the currents do not.

- code_errors: word j reads round((v(E_j + 0.9 period) - V0) / LSB_run), and each word that reads
  other than its expected code is an error.
- settle_ps: for the first word of the hold of 0 (63 to 0) and the first word of the last hold of
  63 (0 to 63), the time from its retiming edge to the last moment the output is outside
  +-0.5 LSB_run of the hold's final value. The worst of the two is settle_ps, and each is printed
  too (settle_fall_ps, settle_rise_ps).
- RZ words (marked rz in the words file): each RZ word is read as its area over a window of one
  period that opens a quarter period before its data phase starts. The data-phase start
  (rz_delay_ps) is measured on the RZ holds, and LSB_rz = (A63 - A0) / 63 comes from the areas
  of the RZ holds of 63 and 0 in the same run (rz_lsb_area_fvs). rz_code_errors counts the RZ
  words whose area lies more than 0.5 LSB_rz from their code. The word at which rz rises began
  as an NRZ word, so it is reported apart (rz_enter_word_error_lsb) and not counted. Its window
  opens a quarter period into its own data phase, clear of the word before it, and closes with
  the others, and its scale comes from the RZ holds read over the same window.

**Static linearity (scripts/inl.py).** The dc record holds, for each code k = 0 to 63, the code
(kk), the core's avdd current t, the core's vss pin current ivss, the bench loads' currents ilp and
iln, and the outputs vp and vn. The matching resistors' conductances G_p and G_n are solved by least
squares over the 64 codes from ivss = G_p V_p + G_n V_n, because they mismatch and move with the
corner. The current into each side (R_m and load) is then I_p(k) = G_p V_p(k) + ilp(k) and
I_n(k) = G_n V_n(k) + iln(k), and I_p + I_n must equal t within 1e-4 of its mean. The fit itself
must explain ivss within 1e-4 of its largest value. Linearity is taken on each side against the
end-point line, in LSB of the run itself, with the n side taken as -I_n so that it rises with the
code.

    LSB = (I(63) - I(0)) / 63
    INL(k) = (I(k) - I(0)) / LSB - k,    DNL(k) = (I(k) - I(k-1)) / LSB - 1

inl_lsb and dnl_lsb are the worst |INL| and |DNL| of either side, and fs_error_pct is
|I_p(63) - I_FS| / I_FS x 100 with I_FS = 4 mA. For reading it also prints inl_p_lsb, inl_n_lsb,
dnl_p_lsb, dnl_n_lsb, lsb_ua, i_fs_ma, r_mp_ohm and r_mn_ohm. An input fails on a missing column, a
short, ragged or repeated record, a NaN, currents of the wrong sign, or sides that fall with the
code.

**Extracted netlist (scripts/core_netlist.py).** `make extract` turns Magic's extraction into the
netlist that signoff simulates, in two steps.

- Heads: Magic extracts each res_generic_po with its body's w and l and no head, and the kit's model
  has none either. Every res_generic_po gets the r= of the schematic's resistor with the same w and
  l.
- Fingers: Magic gives every finger its own device. The unit sources (gate vbp) keep theirs, so
  each draws its own mismatch. The fingers of every other device that share all four nets and L are
  merged into one device of their summed width, junction areas and perimeters, with nf the finger
  count, as LVS merges them. Dummies, whose four terminals are one net, are dropped. A dc run of
  the core then takes about 9 s instead of 23 s (dc bench, tt), with every wiring capacitor kept.

A resistor with no schematic match, a schematic resistor without r=, a count that differs, or a
device line it cannot read stops it with a non-zero exit.

**Stimuli (scripts/patterns.py).** dac_top takes two 6-bit words per clk_div cycle, da first. A
pair is captured by the logic on a clk_div rise, which follows an even pin edge E_m. Word A is
retimed at E_(m+2) and word B at E_(m+3). The bench changes its data half a word period after the
pin edge before that capture edge, so the words are valid from about 0.3 ns after clk_div rises and
hold until the next rise, inside the logic's input budget. The pin clock's rising crossing is
E_n = (n + 0.5) periods, rst_n rises at 2.2 periods, and the first counted pair is captured after
edge 8, so its word A is retimed at edge 10 (in the step bench at tt the ramp's code k reads at
edge 10 + k). For each bench the script writes `benches/NAME_words.inc` (sources and .tran line)
and `benches/NAME_words.txt` (timing and expected codes). `python3 scripts/patterns.py --check`
fails when a committed file differs from what it writes.

**Plots.** `scripts/step_png.py` draws both full-scale steps of a step run, from their retiming
edges, with the 0.5 LSB band, using the step measurement above. `scripts/network_png.py` reads C_x
and C_o from a cx run's log, adds the bench's 0.5 pF to C_o, and computes the network's step
responses from its transfer functions with numpy (two real poles and, for the output-node cells,
the zero at R_x C_x). It prints b1, b2, both time constants, the 50 % time and the settling into
1/126 of the step for each case.
