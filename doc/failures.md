# Design failures

Each failure met while building drumroll-dac: what was seen, its cause, and the fix. Newest
blocks last within a section. Each figure is from a run of the bench named beside it with
`signoff sim` at the corner named. Entries from before the core was drawn come from schematic
runs. Later ones (the layout, the model, the planted faults, the NOR drivers and the RZ mode)
simulate the core's extracted netlist.

## Bias, cells and arrays

- **Reference stack could not conduct.** With the reference sources' gates (vbp) tied to the
  reference cascode's drain, that node sits near avdd - V_SG,src (about 0.5 V at ss) while the
  replica on-switch below it, gated at vss, needs about 1 V at its source. Cause: a low-voltage
  cascode diode taken above the switch. Fix: vbp is taken from the replica switch's drain, the
  iref node (ip/dac_bias.sp).
- **False operating point at ss_cold, iref at about -1 kV.** The bench's ideal current source and
  the loop through the vbc branch held a state with the reference stack off. Cause: nothing bounds
  iref from below before the stack conducts. Fix: an n+/p-well diode from iref to vss, reverse
  biased in operation (iref at 0.3-0.7 V), which only holds iref above about -0.7 V.
- **Unit sources in triode at tt (V_SD 0.22 V, margin -81 mV).** Cause: the weak PMOS diode that
  sets vbc was too wide (W = 3 um), so its V_SG, and with it the sources' V_SD, was too small.
  Fix: W = 0.9 um at L = 0.25 um (V_SD,src 0.33-0.48 V over corners).
- **Low-V_T switches fall into triode at ff_hot, with the body on the common node.**
  pfet_01v8_lvt has |V_T| about 0.11 V at ff, 85 C without body effect, so the on switch's drain
  (up to 0.25 V) is above V_G + |V_T|. First fix: pfet_01v8 switches, each pair in its own n-well
  tied to the common node (superseded, next entry).
- **Full-scale step settled in 719 ps (limit 600) and the common node swung 307 mV** (step bench,
  tt, first whole-circuit run). The output undershot by 7.8 LSB and crept back over 400 ps. Cause:
  with each switch pair in a well tied to its common node c, the off switch's gate couples to c
  through the well (about 85 fF a 16-unit line). The low-crossing drivers turn the new switch on
  first and the old one off later and slowly, so c is pulled down by one gate and pushed up by
  the other some 150-300 ps apart, and its charge flows through the on switch into the output
  during the whole slow turn-off edge. A one-cell transient (16 units, the same gate edges)
  showed 385 ps to settle and 266 mV on c. Fix: pfet_01v8_lvt switches, W 3 um, L 0.35 um, in the
  cell's avdd well: the body effect (V_SB about 0.9 V) keeps them saturated at ff_hot (least
  margin 86 mV), V_C falls to 1.06 V at ss_cold, and the off gate couples to the well, not to c.
  After the fix: one-cell transient 143-155 ps and 42-58 mV over corners; step bench at tt
  324 ps and 55 mV. The dc bench's least saturation margin is now 80 mV (ss_cold, -40 C, 16
  samples; CI run of 57a19ff); this note said 103 mV before that run was read.
- **Side currents from load-current ratios alone were wrong by up to 31.5 x the R_m mismatch.**
  Cause: R_m,p and R_m,n differ (mismatch and corners), so scaling one side's load current by a
  nominal ratio bends the transfer. Fix: scripts/inl.py solves both R_m conductances by least
  squares over the 64 codes and checks I_p + I_n against the core's avdd current.
- **ngspice control mechanics in the dc bench.** Vectors made after an `op` vanish with the next
  plot (made before the first `op`); `$cell.` inside an `@m` name needs `{$cell}`; `echo` keeps
  six digits (the record is written with `print ... > dc.dat`).
- **vbc's NMOS sink in triode at every corner but ff** (design review T3; benches/margins.sp,
  sat_sink_mv -11 to -152 mV). Cause: vbc is pinned by the cells at avdd - V_SD,src - V_SG,cas,
  0.10-0.45 V over corners, and a 4/1 NMOS in strong inversion needs 0.23-0.29 V. Fix: XMN1 and
  XMN2 at 100/2, in weak inversion, which saturates above about 4 kT/q (least margin 16 mV at
  ss_cold). Their current still runs 4-12 % below the diode's, most where vbc is lowest.
- **Self-cascode replica (source replica gated by vbc) moved V_SD,src by 0.12 V from -40 to 85 C**
  (margins, ss: 0.38 to 0.50 V; cascode margin 45-48 mV at ss and sf, 1.71 V, 85 C). Cause: a
  triode device's drop scales with 1/mobility, faster than V_dsat. Fix: the replica source takes
  the units' gate voltage (its drop is a fixed fraction of V_ov) and a 3.3 kohm poly resistor adds
  the margin.
- **The old weak PMOS diode with a saturated sink left 35-38 mV of cascode margin at ss and sf,
  85 C.** Cause: with the full current the diode's V_SG, and so V_SD,src, rose by 0.05-0.1 V and
  kept its large temperature coefficient. Fix: the replica stack above.
- **Reference cascode margin 63 mV at ss, 1.71 V, 85 C, res high** (margins, sat_ref_mv), 23 mV
  below the units' cascodes. Cause: the replica on-switch's drain sits at vbp, 0.3-0.5 V above a
  unit switch's, and at that V_DS it needs more V_SG (drain-induced barrier lowering), which lifts
  the reference's common node. Fix: the replica is 8.75 units wide (100 mV).

## Layout and extraction

- **Via cuts on top of each other in the straps' channel** (KLayout via.1a_b and via.2, 21 in
  all, the first assembly of the core). Cause: t2's stub from the array and its stub from the
  cell row overlapped by 0.75 um, and each got its own via array onto a met1 jog. Fix: stubs that
  overlap are joined by one met2 box and no jog.
- **The step bench found no vector `v(xdut.xcore.xa1.xt1.c)` on the extracted core**, which voided
  every step run (signoff sim signoff/dac.toml step, tt). Cause: the extracted core is flat and its
  nets are named xa1_xt1_c; signoff renames a deck's probes only where the cell is instanced in
  the deck itself, while the step deck reaches the core through dac_top and builds the names from
  a loop variable. Fix: the step deck probes the extracted names (xdut.xcore.xa1_xt1_c).
- **Lane skew of 7.6 ps at tt on the extracted core** (lane bench with the extracted core: lane 6
  7 ps late, lane 0 3 ps late, against 2.1 ps on the schematic). Cause: the lanes were sized on
  estimated gate-line loads; the drawn lane 0 reaches t0 over two met3 tracks (17.7 fF against
  11.5 fF for lane 1), and the small lanes' drawn lines weigh more than their estimates. Fix:
  lanes 0, 4, 5 and 6 resized on the extracted lines, with a larger wp/wn in lanes 5 and 6, whose
  falling crossing at a few mV had slid 9 ps late at ss_cold (2.55 ps at tt, 4.53 ss_cold, 1.08
  ff_hot).
- **A dc run on the extracted core took 23 s, 10 times the schematic's** (dc bench, tt, one
  sample; 96 runs a configuration would have taken CI well past its 30 minutes). Cause: Magic
  gives every finger its own device (454 against 28), and each of the 64 operating points starts
  from scratch with gmin stepping. A DC sweep of the code, each point starting from the last, ran
  in 5 s by hand but not under signoff, whose HSPICE-compatible mode (ngbehavior hsa) restarts
  every sweep point with gmin stepping; a transient with stepped codes left the bias nodes
  0.03-0.12 LSB from their operating points. Fix: scripts/core_netlist.py merges the fingers of
  each cascode and switch (LVS merges them too) and drops the shorted dummies, while every unit
  source keeps a device a finger: 9 s a run, every wiring capacitor kept.

## Logic

- **Yosys `check -assert`: "used but has no driver" on every lane.** Cause: kit cells read as
  black boxes with unknown pin directions. Fix: `read_liberty -lib` before synthesis.
- **abc mapped an OR gate to `lpflow_inputiso1p_1`,** a power-domain isolation cell. Fix: the
  same dont_use list as the stock sky130hd flow (`lpflow_*`, `probe*`).
- **`splitnets -ports` after mapping cut the port drivers.** Fix: dropped; rtl/netlist.py renames
  the bus bits to scalar names instead.
- **The `netlist` key includes a file as it is: the kit cells were missing** ("unknown subckt
  ... sky130_fd_sc_hd__or2_0"). Fix: `make logic` appends the kit subcircuits the netlist uses,
  copied from the kit's SPICE with junction areas estimated (the kit's cell SPICE has none).
- **Merged flip-flops left a port undriven.** With a decode that makes two lanes equal, Yosys
  merged their flip-flops and `write_cdl` left one output port unconnected; rtl/netlist.py
  stopped the build. Fix: `insbuf` on every output, so each port has its own driver.
- **`>` inside `let`/`if` in an ngspice control block is output redirection,** and silently gave
  wrong counts (and stray files named after the expression). Fix: `gt`/`lt`.
- **A 5 ps `.tran` step forced 5 ps steps** (minutes under load). Fix: tmax 20 ps in the logic
  bench (clock-to-Q moved by 0.7 ps, power by 0.2 %).
- **The stock OpenROAD flow missed the lanes' output budget by 0.69 ns** (flow/run.sh with the
  flow's own clock tree and port buffers, OpenSTA at ss_n40C_1v60: setup -0.69 ns at a[1], and
  hold -0.12 ns at da[2], which the flow's repair left alone). Cause: the tree (a clkbuf_8 root
  and two clkbuf_8 leaves) put the flip-flops' clock 0.56 ns behind clk_div at the pin, and each
  output's port buffer added 0.27 ns, while a lane is due 0.95 ns after clk_div. Fix: no tree on
  clk (`set_cts_config -skip_nets`), because dac_retime's clk_div stage was sized to drive the 16
  flip-flops itself and every transistor bench simulates it so, and no port buffers
  (DONT_BUFFER_PORTS). Setup then reads +0.039 ns (da to t0 at the slow corner) and hold
  +0.029 ns (da/db at the fast corner).
- **The flow's SDC between its steps has no derate.** ORFS writes the SDC of each step with
  write_sdc, which leaves out set_timing_derate (seen in 6_final.sdc), so its repairs timed
  without the 5 %. Fix: the steps that repair re-read flow/constraint.sdc (PRE_FLOORPLAN_TCL,
  POST_CTS_TCL with the CTS repair moved there, PRE_GLOBAL_ROUTE_TCL), and the figures come from
  OpenSTA with flow/constraint.sdc at each corner (flow/sta.tcl).
- **The flow's hold repair inserts no buffer on da/db** (RSZ-0064 at CTS and global routing: ten
  inputs at 0.03 to 0.05 ns, under the 0.05 ns HOLD_SLACK_MARGIN; with the repair's debug trace,
  each candidate driver is the port itself and none is buffered). Not fixed: the slack stays
  positive, +0.029 ns at the fast corner against `set_input_delay -min 0.0`.

## Retime block

- **Flip-flop clock-to-Q of 139 ps at tt** (budget 70 ps). Cause: output inverters after the
  slave, whose small gates drove an inverter into a ~25 fF driver input. Fix: the slave's
  transmission gates drive the drivers directly, with larger master inverters (52.5 ps).
- **Lane 0's qp and qn 12 ps apart.** Cause: one master inverter was driven from the other, so
  its droop when the slave opened reached both outputs. Fix: each master inverter has its own
  predriver.
- **Divider delay d = 300 ps at tt** (window 80-250 ps). Cause: a NAND/NOR flip-flop with
  two-inverter buffers. Fix: a lane-type flip-flop with d = nor(q, runb) and one inverter per
  output (155 ps at tt).
- **Master not settled at the clock edge at ss_cold.** Cause: a 0.5/1.5 um predriver carrying the
  master's 12.5 um. Fix: predrivers 1/3 um, master input gate 1 um.
- **A very weak driver pfet (wp/wn 0.16) gave a 0.01 V crossing, but the gate took 120 ps after
  the crossing to turn its switch off.** Fix: wp/wn about 0.4.
- **Lanes tuned on the kit's discrete model libraries were 9 ps slower and 3.6 ps skewed on the
  combined models that the sign-off runs use.** Fix: tuned on the combined models only.
- **ckb fell 6 ps before ck rose.** Cause: ckb carries about 2.5 times ck's load. Fix: receiver
  sides sized 5/18 um (ck) and 9/23 um (ckb).
- **Lane skew 7.4 ps on the real cells, then 6.7 ps after the switch change.** Cause: the lanes
  were sized for a 150 fF stand-in line, then for the heavier normal-V_T lines; the small lanes'
  fixed 10 fF of route weighs more in them. Fix: lanes 4-6 scaled by 1.01, 1.095, 1.15 (lane
  bench, tt: skew 1.4 ps; 1.5 ps ss_cold, 3.2 ps ff_hot).
- **A deck that included ip/dac_core.sp defined dac_cell twice** (both arrays included it), a
  fatal ngspice error because of the `.param` inside. Fix: ip/dac_core.sp includes dac_cell
  once; benches take listed cells by name.

- **The NOR drivers cost 2.6 dB of NRZ error spur at ss_cold.** With the drivers first made
  NORs, the tone read -57.87 dBc at ss_cold against -60.50 with the inverters (tt -58.85 against
  -59.10, ff_hot -57.31 against -56.63), and the common node's excursion rose by 3 mV. With z
  held at vss at every NOR input the tone read -58.49 dBc, so 0.6 dB came from the z gate
  toggling while rz is low and the rest from the binary lanes' drivers. Tried at ss_cold
  (`signoff sim signoff/dac.toml tone` on copies with the sizes changed): the binary lanes'
  flip-flops 0.92 times (-54.28 dBc) and 1.08 times (-61.41, but 4.54 ps of skew at tt), t1
  and t2's flip-flops 1.08 times (-54.96) and 0.92 times (-56.52), t0's 1.08 times (-57.77),
  every q pfet 1.11 times (-58.68), the binary lanes' pull-ups 1.25 times (-63.75) and 1.5
  times (-60.18). Cause: the binary lanes' series pull-ups turn their switches off slowly, and
  their gates crossed at 0.05 to 0.08 V against 0.09 to 0.12 V on the thermometer lanes. Fix:
  the binary lanes' pull-ups 1.25 times (lane 3 1.125), with lanes 4 to 6's flip-flops trimmed
  to keep the crossings together. The stronger z pfet then widened the binary lanes' RZ data
  phase by 8 ps (rz_width_skew 4.4 to 5.0 ps) and put lane 3's crossing at 0.208 V at ff_hot.
  Narrowing the z pfet again met the widths but gave back the error spur (-57.0 and -58.2 dBc
  at ss_cold). Fix: the binary lanes' z nfets 1.2 times (lane 3 1.1), which ends their zero
  phase sooner. Result (lane and tone benches, tt / ss_cold / ff_hot): error spur -62.16 /
  -63.22 / -60.11 dBc, skew 1.19 / 1.71 / 1.61 ps, crossing at most 0.192 V, rz_width_skew
  1.04 / 1.05 / 1.03 ps.
- **The z gate cost 0.72 mW of dvdd in NRZ, and its series node rose above the supply.** With rz
  low its replica, margin stage and latch clock still toggled at 1 GHz, and the node ze between
  the NOR's two 80 um series pfets floated while zcb kicked it (design review V3, V4). First
  fix: an enable pfet in series with the replica's precharge pfet, at dvdd. The NRZ tone's dvdd
  fell from 3.99 to 3.28 mW at tt, but the node between the two pfets now rose to 2.02 V when
  enlb turned the enable pfet off at the end of an RZ spell (step bench, tt, 112 ns; the z gate
  alone in an own deck read the same). Cause: a series pfet pair whose inner node floats high
  while a gate edge couples into it. Fix: the precharge pfet takes pc = nand(ckb, ena) at its
  gate, and z is one inverter from zg = nand(r, ena), so no node of the z gate sits between two
  pfets (ip/rt_zgate.sp). pc itself then reached 1.923 V in NRZ, kicked by ckb through the NAND's
  nfet while only its 1 um enable pfet held it. Fix: the ena nfet sits at pc and the ckb nfet at
  vss, and the enable pfet is 4 um. The latch's own clock inverters (0.5/1 um, a few fF of load)
  were kicked up to 140 mV over dvdd at ss_cold by the fast edge of r. Fix: the latch is clocked
  by z and zg themselves, the z gate's strongest nodes. The z gate's highest node, from the RZ
  spell to the end of the step run, then reads 84.6 / 87.0 / 75.6 mV over dvdd at tt / ss_cold
  / ff_hot (step bench, zgate_over_dvdd_mv, two-core CI of c071287): Miller bumps of driven nodes
  at the start of a falling edge, under 100 ps long. No node is left floating.

- **Retime nodes over dvdd at ff_hot** (design review W3). The lane benches' scan of every node
  (scripts/rails.py, lane_rz at ff_hot) read the drivers' series nodes pz 157 to 170 mV over the
  1.89 V supply in RZ (207 to 211 mV at tt), the divider's flip-flop output qp 184 mV and its NOR's
  d 163 mV, every lane's q 129 to 138 mV, the mux outputs 110 mV and the synchronisers' q1b 105
  mV; the kit's own sky130_fd_sc_hd__dfrtp_1, the launching flip-flops of the same run, read
  148 mV and 358 mV over their supply on two inner nodes. Attempts, each with lane_rz and lane at
  ff_hot and tt (`signoff sim ... --corner ff_hot,tt` on the working tree):
  1. A keeper pfet on pz gated by the lane's other q. pz fell to 82 mV at ff_hot and 99 mV at tt
     with a keeper of a tenth of wzp (a fifth moved the skew from 1.57 to 2.50 ps at ff_hot),
     with lane 6's q pfet 4 % narrower for its crossing (0.204 to 0.196 V at ff_hot). Every lane
     and tone row held at every corner and crossing, but the RZ model no longer followed: the
     clean-clone CI of 69b141f read rz_model_gap 3.11 dB against its 3 dB (SIGNOFF FAIL). Taken
     out again until the model's lane transfers come from a block bench (design review W1).
  2. The slave keeper a third of wt at L 0.15 um in place of the minimum one at L 0.3 um: the
     lanes' q fell only to 110 to 129 mV and the skew rose to 6.3 ps at ff_hot and 10.1 ps at
     ss_cold. Dropped.
  3. Half-size dummy pfets on qp and qn, gated by ck, against the slave pfets' charge as ck
     falls: the q overshoot through the hold went (divider qp 85 mV), but the dummies' 56 um of
     gate on ck made every lane 13 to 21 ps later, the skew 3.44 ps at ss_cold and NRZ dvdd
     0.24 mW higher, and the divider's d (156 mV), the mux outputs (109 mV) and q1b (104 mV)
     stayed over. Dropped.
  4. A wider master input gate, a smaller q1b inverter and a stronger divider NOR: d 160 to
     166 mV, q1b 109 mV, no gain. Dropped.
  Beside pz, what stays over are driven nodes with small loads, kicked by the clock through
  transmission gates and by their inputs' fast edges, as in the kit's own flip-flop. The highest
  is the divider's qp at 184 mV over dvdd at ff_hot (2.074 V, lane_rz; 186 mV in the lane bench),
  with pz at 157 to 170 mV; the figure stays on signoff/pending.
- **The z gate's replica drove an ideal 100 fF capacitor.** The copy of lane 0's driver in the
  replica (output rd) was loaded by `Crd rd vss 100f`, a designed load standing for the switch
  gates of lane 0's line, which a drawn retime could not build. tests/test_ip_netlists.py fails
  on any ideal R or C in ip/ that is not a marked wire-load estimate, and failed on it. A
  gate-charge deck at tt (outside the benches, not kept) reads over rd's 0 to 1.8 V rise: t0's
  16-unit switch with its source at the common node (0.94 V) 42 fF, the same device with source
  and drain at vss 29 fF, with source, drain and well at dvdd 108 fF. The attempts, each with
  `signoff sim signoff/dac.toml` at the corner named and the model bench at tt:
  1. A dummy of t0's switch (pfet_01v8_lvt 48/0.35 um, nf 16) with source and drain at vss, off
     as t0's switch is over most of the rise, and 10 fF of route. The lighter load lets rd fall
     faster as r is precharged, and the driver's Miller charge holds r back: at ss_cold r rose
     3.6 ps and z 7.0 ps later, t1's width read 544.2 ps (539.1) and the RZ error spur -50.28 dBc
     at bin 33 (-57.22). At tt the transistors' RZ error spur moved to bin 2 (-64.93 dBc), where
     the model reads -84.59, so the same-bin RZ spur gap (model-spur-gap-bins) read 19.66 dB.
     A precharge pfet of 7 or 8 um in place of 6 brought ss_cold's spur to -55.97 and -60.65 dBc
     but moved the z margin to 212.78 and 217.97 ps and t1's width to 521.9 and 504.9 ps.
     Dropped.
  2. The same dummy with source, drain and well at dvdd, on while rd is low, and 10 fF of route:
     z margin 174.8 / 205.9 / 153.9 ps, t1's width within 1.2 ps of before, RZ error spur -63.77 /
     -59.10 / -62.05 dBc at tt / ss_cold / ff_hot, the highest retime node unchanged (183.9 mV
     over dvdd at ff_hot). But at tt the transistors' largest RZ error spur sits at bin 29
     (-63.77 dBc) where the model reads -88.44, and the same-bin RZ gap read 24.67 dB against
     3.62; with 5 to 15 fF of route it stays at 23.97 to 24.70 dB. Left out as a worsening of a
     listed miss.
  The same-bin RZ gap of the old circuit is itself unsettled. With the model record of the old
  circuit and its transistor tone at tt, the ideal load at 99.97, 100.03, 99, 101, 95 and 105 fF
  reads 4.14, 4.99, 22.51, 5.08, 5.85 and 24.00 dB: the transistors' RZ error holds spurs of -64
  to -68 dBc at bins 29, 33 and 45, and which one is largest turns on 0.03 fF. Fix: a kit MIM
  capacitor, sky130_fd_pr__cap_mim_m3_1 6.92 um square, 99.97 fF at typical, 114.5 fF with cap
  high and 86.6 fF with cap low. At tt it reads as the ideal load of 99.97 fF (same-bin RZ gap
  4.15 dB against 4.14, rz_model_gap 1.56 dB); z margin 175.07 / 206.13 / 154.23 ps, RZ error
  spur -66.12 / -61.95 / -60.44 dBc at tt / ss_cold / ff_hot, the fault rz_z_nfet_from_ck still
  3.53 ps at ff_hot, and the highest retime node 183.9 mV over dvdd at ff_hot as before.

## Benches and tools

- **The step bench's `meas` on `v(a)-v(b)` and on `$cell.` names gave no vector.** Fix: the
  difference is made with `let` first, and the loop variable is written `{$cell}`.
- **First step run read every code one word late** (step.py: LSB_run negative). Cause: the pair
  captured after pin edge 8 was assumed to be captured after edge 9. Fix: the stimuli's timing
  constant (scripts/patterns.py), from the ramp read in that run.
- **`signoff sim` with more than one corner stopped at once: "dac_logic has no schematic"**, when
  dac_logic was given with the `netlist` key; one corner at a time ran. The check of a deck's
  fixed supplies asks every cell for its schematic's ports. Fix: dac_logic is given with the
  `schematic` key, naming the same synthesised netlist (build/logic/dac_logic.sp); its kit cells,
  appended with estimated junction areas, are the ones simulated (signoff takes a subcircuit
  from the kit only where the file has none).
- **CI on the 2-core CI machine failed: the step bench at tt timed out at its 9 minutes**
  (signoff: a time-out fails the row; 944 s into the run). Its `minutes` came from runs on an
  8-core machine, where one step run took 5.3 min; on two cores, with the other corners and the
  tones queued behind it, one run took over 9. Cause: a 5 ps cap on the time step in every
  transient bench (the edges already set the step where anything moves), and ngspice's default
  dense solver. Fix: KLU for every sign-off run (`[spice] options`), caps of 20 ps for the tones
  and 10 ps for the step (doc/design.md gives the figures each change moved: sfdr_db 46.03
  to 45.98 at tt, settle_ps 323.5 to 323.3), and `minutes` from a run of `.ci/run` pinned to two
  cores.
- **`make tone` titled its spectrum "schematic" while the run simulates the extracted core.** Cause:
  the title was written before the core was drawn, and dac.toml has named the extracted netlist
  since. Fix: the title says extracted core (Makefile). doc/tone_spectrum_tt.png, drawn from the
  sign-off run, was already labelled right.
- **README gave the drawn core as 102.3 x 87.0 um.** The GDS that `make extract` draws measures
  101.75 x 87.03 um (8855 um^2, the area row's figure). Fix: README and the datasheet use the
  GDS's bounding box.

- **The logic bench ran out of its 5 minutes in a six-core CI run** (commit f96a9ff, pinned to
  six cores beside a two-core run): it had played 9000 of its 10,064 pairs, logic_bench and
  logic_reset went unmeasured, and the logic fault could catch nothing (SIGNOFF FAIL). Cause:
  signoff starts as many runs as the machine has cores, and the model bench, now with its
  lanefit record, runs six ngspice processes of its own, so each run has more beside it than in
  the two-core run the minutes came from (logic 118 s there, 288 s on six cores; the flow 83 and
  237 s, the RZ tone 266 and 511 s). Fix: every bench's minutes cover twice its slowest run in
  either run (f9ed0de); the eight-core CI of f9ed0de measured every row.

- **The lane bench's z margin fell over near zero.** With the new RZ fault (Planted faults) z
  crossed its threshold within a picosecond before the latest q, and `meas ... fall=LAST from=
  to=` failed ("out of interval") instead of reading a small negative margin, which voids the run
  and counts as a crash, not a catch. Reading the first fall from a whole period before q then
  caught the previous period's fall and read -999 ps. Fix: benches/lane_rz.sp reads the first
  fall in the 0.75 ns before q (the zero phase starts in mid-period), and a z that stayed low
  through that window reads -0.75 ns.

## Model

- **The model's first tone read the right error spur level for the wrong reason.** With the
  glitch charges measured at one held output level (v(outp) = v(outn) = 0.1 V), the model's
  largest error spur was bin 62 (second harmonic) at -60.2 dBc, 1.1 dB from the transistors'
  -59.1 dBc, but the transistors' largest is bin 35 (third harmonic), which the model put at
  -64.6 dBc (model bench at tt, commit dba8864). Cause: the charge of a cell's transfer moves
  with the drains' difference v(p) - v(n). Held at -0.2 and 0.2 V, a 16-unit cell's turn-on side
  moves 21 fC/V and its turn-off side 2 fC/V, so each transition errs in proportion to the
  output level at that moment, a third-order error. Fix: the switching bench runs at both held
  differences, and the model takes each glitch charge as q + dq (v(p) - v(n)) at the crossing:
  bin 35 at -57.6 dBc, bin 62 at -60.4 (transistors -59.1, -62.1).
- **The model's error spur stood 4 dB above the transistors' after the NOR drivers were
  re-sized** (error_spur_gap 4.12 dB against its 3 dB: model -58.03, transistors -62.15 dBc,
  model bench at tt, commit 438d915). The binary lanes' stronger pull-ups had moved the
  transistors' error spur by 3 dB and the model's by 0.4 dB. Cause, from runs outside CI on that
  run's parameters: the model's spur is set by each lane's rise against its fall (with the two
  made equal in every lane it reads -67.2 dBc; without the charges' slopes on the drains'
  difference it still reads -57.9), and the switching bench, with its outputs held and one lane
  switching, makes the falls too early. Against the transistors' steps of the same single-lane
  words with the tone's load, the model's rises of t0 to b2 match within 0.11 ps, the
  transistors' falls come 0.5 to 2.2 ps later, and b1 and b0 run 4 to 9 ps late both ways;
  moving the model's delays by those figures read -59.7 dBc. Fix (first attempt): the model bench
  trims each lane's delays on a 128-word pseudo-random transistor record with the tone's load,
  never on the tone (doc/model.md, Lane trims): gap 1.43 dB, model -60.73 dBc (model bench at tt,
  commit f9ed0de). A 256-word record of another seed, fitted outside the project, gave
  -60.34 dBc, and its first 128 words alone -60.23.
- **Every lane switched the wrong way in the first model tone** (error spur -19 dBc). Cause: the
  share of a step after a crossing was written `bit_old + (bit_new - bit_old) * share` with
  1-bit operands, and `bit_new - bit_old` wraps to 1 where it should be -1. Fix: the share is
  weighted on each bit separately, `(1 - share) * bit_old + share * bit_new`.
- **Icarus 13 refused three constructs of the first model:** a generate block labelled `cell`
  (a Verilog configuration keyword), an unpacked array as a localparam, and `exp` (it takes
  `$exp`). Fix: the block is `crossing`, the units come from a function, and `$exp` is used.
- **Icarus Verilog 13 would not compile the first logic bench**: "Unpacked structs not
  supported", and no `exists` or `delete` on an associative array with an int index. Fix: two
  int arrays indexed by pin edge, sized at run time with `new[]`, and a marker for no word.
- **The logic bench ran past the script's 10-minute limit with the model** (logic_bench.py, the
  model of commit d857144): about 8 ns of simulated time a second, 44.7 min for the 20 us of a
  whole run (20,182 words read, 0 failures). Cause: the model's output network advances at a
  fixed 0.5 ps step whatever the lanes do. Fix: the step is a plusarg of the model
  (`+model_step_ps`, at most 50 ps), and the logic bench takes 25 ps, because it reads only
  settled codes 0.9 ns after each edge and backward Euler holds any step. A whole run then took
  81 s with 0 failures (`signoff sim signoff/dac.toml logic`, commit d2a9866), and `minutes` is 4.
  The first try read 19,876 failures: the network still took the fixed 0.5 ps as its dt while the
  loop advanced 25 ps, so the output never settled. tests/test_logic_bench.py still runs the
  sweep with at most 10 random pairs.
- **The first RZ model read 9 dB under the transistors** (rz_error_spur_gap_db 9.16: model
  -69.38 dBc, transistors -60.22 dBc; a run of the model bench at tt before the fix, outside CI).
  Causes: the switching record's zero level was read over the last 0.15 period
  before the next rise of the clock, where the enter transfer is still settling, because the RZ
  steps come 335 to 357 ps after the clock's edges and not the 190 ps the windows assumed; each
  lane's width then moved by 30 ps with its previous bit. And the delays' change with the drains'
  difference was averaged out of the two held runs, though a lane's width at 1 shrinks 10 to 11 ps
  per volt. Fix: the zero level is read 0.12 to 0.2 periods after the rise and the data level at
  0.6 to 0.75 periods, the two transfers' windows meet, and the model carries each delay's slope
  per volt (doc/model.md, RZ transfers): gap 1.65 dB, model -61.86 dBc.
- **The A/B difference put a spur at fs/2 into the RZ model.** The switching bench reads a word
  B's data phase 0.2 ps longer than a word A's at 1 and 0.8 to 1.0 ps shorter at 0 (model bench
  in the CI of 3bae432, tt). With both carried, the model read -56.7 dBc at bin 64 (fs/2), where
  the transistors' RZ tone reads -72.6 dBc (runs outside CI at tt, on switching records run with
  ngspice outside signoff). Cause: the part that changes sign with the bit alternates every
  lane's offset with the word slot, which the tone does not show. Fix: the model keeps the mean
  of the two bits (`t_abk`, -0.31 to -0.37 ps at tt).
- **The model bench's window integrals lost up to a time step at each end.** A test of the RZ
  measurement on a synthetic record read enter delays 1 ps off. Cause: the integral and the mean
  over a window took only the record's points inside it. Fix: both ends are interpolated onto
  the window's edges. The NRZ figures did not move (error_spur_gap_db 1.4287 dB before and
  after, model bench at tt).

## Planted faults

- **The first b2 fault stopped its own build.** b2 was made 3 units by leaving one unit's drain
  off its strap, with xb2 n=3 in the schematic. `make extract` then failed LVS (a floating unit
  in the layout, and a cascode and switch pair drawn for 4 units against 3 in the schematic), and
  a fault whose build fails is no catch. Drawing the row for 3 units moved the cells after b2 and
  broke the straps' channel. Fix: the patch takes one unit from b2's source in the schematic
  (a parameter nd of dac_cell, 0 in the product), puts that unit in as a dummy with its drain on
  avdd, and ties the drawn unit's drain to its source strips, so that LVS matches and the dnl
  row reads 0.99 to 1.18 LSB at tt (`signoff run signoff/dac.toml --only faults`, commit a5422d0).
- **signoff could not size `nfs={ns > 0 ? 2*ns : 2*n}`** in the first form of that parameter: LVS
  takes plain arithmetic on parameters only. Fix: `nfs={2*(n-nd)}`.
- **The two circuit faults take 192 dc runs.** Each reruns its row at every corner, both
  temperature ends and 16 samples, 96 runs apiece: 2404 s for both at `-j 2` on a machine that
  three other jobs shared, with a clean run of the whole spec check beside them
  (`--only faults`). The rows are the specification's, so the faults were later aimed elsewhere (below).
- **The first RZ fault inverted z's clock instead of opening the race.** It fed the margin stage
  from ck, which moved the zero phase into the first half period, and z_margin_ps read about
  -400 ps only through the lane bench's branch for a z that is already low. Feeding z's gating
  clock from ckb instead (the replica bypassed) still read +82.8 ps at ff_hot and passed. Both
  figures are from the RZ circuit's review (V1 in doc/design_review.rst). Fix:
  tests/faults/rz_nor_from_ck.patch drives z's NOR straight from ck, bypassing the replica and the
  margin stage, and keeps z's phase: z_margin_ps +7.26 ps at ff_hot against the row's 20 ps
  (`signoff sim signoff/dac.toml lane --corner ff_hot` on a patched copy of commit 438d915).
- **The RZ fault stopped catching once the z gate was rebuilt.** With z one inverter from the
  margin stage (zg = nand(r, ena)), the slip that takes ckb in place of r at the margin stage
  still left z_margin_ps at 61.2 ps at ff_hot (up to 75.3 ps at the other corners) and passed:
  the margin stage and the inverter alone hold z that long after the lanes' q. Fix:
  tests/faults/rz_z_nfet_from_ck.patch gives z's wide nfet ck at its gate, so that the edge that
  ends each zero phase comes one gate after ck while z keeps its phase and its enable:
  z_margin_ps +3.53 / -1.31 / -4.45 ps at ff_hot / tt / ss_cold (`signoff sim signoff/dac.toml
  lane_rz` on a patched copy, ff_hot first).
- **The faults took 1102 to 2745 s of CI on eight cores.** The two circuit faults reran
  dac.toml's inl and dnl rows, 96 dc runs each beside the other benches; the model fault reran
  the whole model bench (seven transistor runs, two of them tones); the logic fault ran the
  logic bench to its end although it failed in its first sweep; the RZ fault reran the lane
  bench, whose NRZ part it does not touch. Fix: the circuit faults are aimed at core.toml's
  core_dnl (cascode_to_vbp reads 1.06 to 2.10 LSB there, every corner and sample), the model
  fault at model_dnl from the model_static bench (the dc run alone), the logic bench stops after
  1000 failures and counts the reset checks it never reached as unknown outputs, and the RZ rows
  come from benches/lane_rz.sp, the lanes in RZ from reset, 18 ns against the old bench's 38. The
  eight-core CI of b974830 then still took 380 s of faults: each fault reruns its row two runs
  at a time, so the circuit faults took 142 and 203 s on core_dnl's 32 dc runs, and the RZ fault
  176 s on lane_rz's three corners. Fix: the circuit faults are aimed at core.toml's own row
  core_dnl_systematic (the error budget's systematic DNL, mismatch off, three dc runs: b2 reads
  1.02 LSB there and cascode_to_vbp 1.03 to 2.05 LSB), and lane_rz releases reset four edges
  sooner and reads three edges fewer (12 ns, the same figures).
