Design review
=============

This table holds every finding of the design reviews: the plan's first review (R1-R14), its
second review (S1-S3), the review of the first whole circuit (T1-T5), the review of the drawn
design and of the return-to-zero plan (U1-U2, P1-P5), the review of the return-to-zero circuit
(V1-V7), the findings read off the clean-clone CI of 461026c (C1-C3), the review of the RZ
model, the re-sized drivers and the documents (W1-W5), the review of the drawn-macro plan
(M1-M5) and a finding on the z gate's replica (Z1). For each you get the case that fails, how
serious it is, what was done, and the test or run that shows it handled. Findings still open say so in the fix column.
Severity is *high* where a binding row would fail or a run would be void, *medium* where a budget
or margin is eaten but no row fails, and *low* where a figure is only reported wrongly or a
condition is left unstated.

Sign-off figures are from ``signoff run signoff/dac.toml`` and ``signoff run signoff/core.toml``
on commit 1c5e44a (the drawn core, extracted). Characterisation figures are from the make targets
named, and the crossings from ``doc/crossings.md``.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 35 30

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Shown by
   * - R1
     - Switch headroom counted bottom-up: at ss_cold, codes 0 and 63, the common node sits at
       V_SG,sw of about 1 V and source and cascode fall out of saturation.
     - high
     - Top-down stack: the on switch's gate at vgl = vss, pfet_01v8_lvt switches in the cell's
       avdd well, source L 0.8 um, a short wide cascode, and a cascode bias that sets the
       sources' V_SD (ip/dac_cell.sp, ip/dac_bias.sp).
     - ``make margins`` (schematic): least margin 106 mV (source, ss_cold), 114 mV (on switch,
       ff_hot); crossings: 32 mV at fs 1.71 V 85 C (X cells' on switch, 22 mV over 8 samples).
   * - R2
     - A gate crossing at mid-swing turns both switches off and dumps the common node's charge.
     - high
     - One-stage drivers skewed towards their nfet, so the gates cross near vss (ip/rt_drv.sp).
     - ``make lane`` on the extracted core: crossing 0.10 V (tt), 0.09 (ss_cold), 0.15
       (ff_hot); step bench ``cn_excursion_mv`` 69 / 74 / 78 mV (tt / ss_cold / ff_hot).
   * - R3
     - R_x raises the X cells' drains: systematic DNL 512 R_x / R_out,u at the major carries.
     - medium
     - Unit R_out of 27.6 Mohm or more; R_x = 10 ohm, so the term is 1.9e-4 LSB.
     - ``make unit`` and the crossings (least R_out 27.6 Mohm, fs 1.71 V 85 C); dc bench
       ``dnl_lsb``.
   * - R4
     - Reset stopped the clock that had to reset the logic.
     - high
     - Asynchronous clear in the logic, released through two flip-flops on clk_div; rst_n
       synchronised to ck in dac_retime; every lane 0 in reset.
     - Step bench ``code_errors`` 0 at every corner from the first word after reset; logic bench
       ``reset_unknowns`` (rst_n low with the clock stopped, then running, and in mid-run) and
       its reset words; tests/test_logic_bench.py (a lane register left uncleared fails).
   * - R5
     - A fixed 6.35 mV LSB collides with the resistor corners (R_m 91-111 ohm).
     - high
     - LSB_run from the run's own holds; INL, DNL and full scale from currents.
     - tests/test_step.py and tests/test_inl.py (a +5 % gain passes, a missing unit fails).
   * - R6
     - Two of the planned faults could not be caught (t1/t2 swap; a unit off its centroid).
     - medium
     - Faults chosen that the short benches see; the layout fault (one t1 drain strip off xp) is
       built.
     - signoff/core.toml ``[[fault]]``: LVS fails on the layout fault, b2 of 3 units and
       array1's cascodes on vbp fail core_dnl. signoff/dac.toml ``[[fault]]``: b2 of 3 units
       fails model_dnl, t0 = d5&d4 fails logic_bench (tests/faults/).
   * - R7
     - The settling budget ignored the capacitances the switch sizes bring.
     - high
     - lvt switches 3 um a unit, one driver stage, R_x = 10 ohm; C_x 86 fF and C_o 89 fF plus
       0.5 pF on the extracted core (``make cx``, tt).
     - Step bench on the extracted core: settle_ps 342.4 (tt), 393.2 (ss_cold), 308.4
       (ff_hot); 414.7 ps at the worst crossing, ss 1.71 V 85 C with res and cap low.
   * - R8
     - The SFDR budget did not close once every term was summed at one bin.
     - medium
     - Allocation summed in amplitude (architecture, section 5); the tone's own error is held
       by the error spur row (T4).
     - Tone bench on the extracted core: sfdr_db 46.05 / 46.05 / 46.04, error_spur_dbc -59.1 /
       -60.5 / -56.6 (tt / ss_cold / ff_hot).
   * - R9
     - A model of currents and two poles alone reads about 46 dB while transistors read less.
     - medium
     - The model carries per-lane delays and per-cell-size glitches whose charge moves with the
       drains' difference, both measured by the switching bench at the corner.
     - ``model`` bench at tt (commit d2a9866): sfdr_gap_db 0.03, error_spur_gap_db 1.52 (model
       -57.6, transistors -59.1 dBc, both at bin 35); doc/model.md.
   * - R10
     - avdd drop across the array is invisible to a capacitance-only extraction.
     - high
     - avdd on a met3/met4 mesh; layout/dac_core.py computes every unit's drop from its own
       stripe widths and lengths and fails past the two rules of S2 and S3.
     - ``make layout``: worst unit drop 0.164 mV at full scale, cell means 0.116-0.127 mV;
       tests/test_layout.py.
   * - R11
     - About 12 long transients would take CI to an hour.
     - medium
     - Short step record, KLU, time-step caps, and the extracted core's fingers merged where LVS
       merges them (scripts/core_netlist.py): a dc run on the extracted core in 9 s, not 23 s.
     - README: the bench minutes and the time of the CI run.
   * - R12
     - full_scale could not see the reference's mismatch.
     - high
     - Reference of 8 unit sources at unit density; 16 samples a corner.
     - dc bench ``fs_error_pct`` on the extracted core: worst 1.53 % (ss_cold, -40 C).
   * - R13
     - ss was never judged hot, where V_dsat is largest.
     - high
     - The dc rows run every corner at -40 and 85 C; the crossings add ss 1.71 V 85 C.
     - dc bench at both temperature ends; crossings table (ss_hot_low).
   * - R14
     - DNL statistics taken per carry, while the row judges the worst of 3 carries x 16 samples.
     - high
     - sigma_u 1.03-1.09 % (W 16 um, L 0.8 um; A_VT measured 5.7-6.0 mV um).
     - ``make mismatch``; dc bench ``dnl_lsb`` on the extracted core: worst 0.170 LSB.
   * - S1
     - da/db may change 0.1 ns after clk_div rises, before the logic's own clock tree; a plain
       set_input_delay 1.0 hides the hold.
     - medium
     - flow/constraint.sdc: ``set_input_delay -max 1.0 -min 0.0`` on da/db against clk_div at
       the pin, propagated clock; the logic's clock has no tree (dac_retime's clk_div stage
       drives the flip-flops, as the transistor benches simulate it).
     - ``flow`` bench ``hold_slack_ns`` +0.029 ns at the fast corner with the 5 % derate (commit
       045f45b); ``logic_tr --at tdata=0``: 0 errors at tt and ff_hot.
   * - S2
     - avdd difference between dac_bias and the arrays moves full scale by -0.62 % a mV.
     - high
     - dac_bias takes avdd from the core's mesh at the bias tap; the layout script fails when
       the tap's drop differs from the unit sources' mean by more than 0.4 mV.
     - ``make layout``: 0.118 mV; tests/test_layout.py (both signs fail past the rule).
   * - S3
     - avdd spread between the cells that change at a major carry appears whole as DNL
       (0.097 LSB a mV).
     - medium
     - Common-centroid placement under the mesh; the layout script fails when a carry's drop
       difference exceeds its 0.05 LSB share.
     - ``make layout``: 0.0002 LSB at 15 to 16, under 0.0001 at 31 to 32 and 47 to 48.
   * - T1
     - The dc bench read margins through ``@m`` device names, which the extracted core renumbers:
       every dc run on it would be void.
     - high
     - Margins moved to benches/margins.sp (``make margins``, run with ``--schematic``); the dc
       deck reads nets and zero-volt sources only; the step deck probes the extracted net names
       (xa1_xt1_c).
     - dc and step benches on the extracted core at every corner (the sign-off run above).
   * - T2
     - Poly contact heads (152 ohm a licon in Magic's table) are in neither the model nor the
       extraction: R_m would read about 128 ohm, and the X cells' on switch lost margin at ff,
       85 C, res high.
     - high
     - R_m and R_x bodies shortened so body plus heads is 100 ohm and 10 ohm; the heads go in
       through r= (ip/dac_resnet.sp), checked against the drawn licon count by
       layout/dac_core.py; scripts/core_netlist.py writes the same r= into the netlist that
       signoff simulates. R_x stays 10 ohm from the extracted C_x and C_o (R_x C_x 0.8-1.1 ps).
     - ``make layout`` (resistor check); tests/test_core_netlist.py; margins bench at ff, 85 C,
       res and cap high: X cells' on switch 81.6-91.7 mV over 16 samples.
   * - T3
     - The NMOS that set vbc was in triode at 11 of 14 corners; vbc hung on a weak, badly
       matched PMOS diode, and the stack margin fell to 25-32 mV at fs, 85 C.
     - medium
     - A replica stack sets vbc: a unit-like source in triode at the units' gate voltage, a
       3.3 kohm poly resistor and one unit cascode as diode, over a weak-inversion NMOS sink
       that stays saturated at every corner. The clamp diode stays: without it sf, -40 C still
       finds a false operating point.
     - ``make margins`` at tt, ss_cold, ff_hot, sf and fs (doc/crossings.md): the sink 16 mV or
       more; the fs 85 C margin is the X cells' on switch, which the bias cannot move.
       ``make startup``: vbp, vbc and full scale within 1 % by 1045 ns (ss_cold) and 1022 ns
       (ff_hot) after the start of a 1 us avdd ramp.
   * - T4
     - The tone's SFDR sits at the quantisation limit (46.06 dB), so it cannot see what the
       layout costs the circuit's own linearity.
     - medium
     - The tone's post also prints ``error_spur_dbc`` (output less the ideal held record, fitted
       for offset, gain and 8 taps); the project's own row ``error_spur`` holds it at -50 dBc or
       less at every corner. The model's error spur is held within 3 dB of the transistors' by
       the own row ``error_spur_gap``.
     - tests/test_error_spur.py; tone bench, schematic against extracted, in the README.
   * - T5
     - Input conditions were shown only with ideal bench edges and an ideal reference sink:
       300 ps clock edges at ss_cold moved settle_ps from 376 to 453 ps (one run, schematic),
       and iref sits at 0.31 V at ss_cold.
     - low
     - The datasheet states the clock's swing and edge rate and iref's compliance, each with
       its run.
     - doc/datasheet.md, pin table: unit bench ``vref_v`` 0.313 / 0.494 / 0.668 V (ss_cold /
       tt / ff_hot); the start-up bench's NMOS mirror reads 3.82 mA full scale at ss_cold.
   * - U1
     - The X cells' on switch keeps 20.5 mV of saturation margin at fs, 1.71 V, 85 C with res
       and cap high (10.3 mV over 8 samples), against the 0.1 V the stack's budget plans.
     - medium
     - No change to the stack; the margin is recorded as safe. The on switch's margin is about
       V_T,sw - V(X) plus an eighth of its overdrive (V_dsat is 0.87 of V_ov at L 0.35 um), so
       neither its width nor its length can move it, and a raised vgl takes the same voltage
       from the cascodes, which keep 108 mV at sf, 85 C. The switch stands on a cascode with
       250 mV of margin there, which sets the unit's output resistance, and every static figure
       holds: R_out 31.0 Mohm (budget 1 Mohm), INL 0.104 LSB, DNL 0.105 LSB, full scale 1.32 %
       over 8 samples at 85 C. The reason is written in doc/crossings.md.
     - New crossing fs_hot_rchigh in benches/char.toml: margins (``--schematic``, 8 samples),
       unit, dc (8 samples, 85 C), step and tone there (doc/crossings.md).
   * - U2
     - The error fit aligned the record by the free peak of a circular cross-correlation: for
       the 31/128 record the two largest peaks differ by about 1e-5, so a linear DAC with one
       pole read -40 dBc (31 words off) for some pole values.
     - medium
     - scripts/sfdr.py aligns by the bench's known latency, searching one period after the
       retiming edges, then fits offset, gain and the short linear response.
     - tests/test_error_spur.py: records of a linear DAC with single poles of 20 to 100 ps on the
       tone bench's time base each read below -65 dBc, aligned at the true word.
   * - P1
     - The planned RZ fault could pass every row, and the tone rows cannot see the race between
       z and the lanes' flip-flops (the old word adds only linear ISI, which the fit absorbs).
     - high
     - The lane_rz bench prints ``z_margin_ps``, held to 20 ps at every corner by the own row
       rz_z_margin; the step pattern has RZ full-scale steps; the fits are aligned by latency
       (U2). The planted fault closes the margin and keeps z's phase (V1 has today's).
     - lane_rz bench: z_margin_ps 175.1 / 206.3 / 154.1 ps (tt / ss_cold / ff_hot, two-core
       CI of c071287); the fault is caught on rz_z_margin in ``signoff run``.
   * - P2
     - rz_function had no RZ scale, and its windows were bound to the edge: a 1.6 % error in the
       data phase's length put codes 0 and 63 past 0.5 LSB, and the first RZ word began as an
       NRZ transition.
     - medium
     - scripts/step.py reads each RZ word's area over a window from the measured data-phase
       start, in LSB_rz from the RZ holds of 63 and 0 of the same run, and reports the word at
       the change into RZ apart (rz_enter_word_error_lsb).
     - tests/test_step.py: +5 % RZ gain passes, a missing unit fails, a data phase starting
       0.4 ns late passes, a truncated record fails. Step bench: rz_code_errors 0 at tt,
       ss_cold and ff_hot.
   * - P3
     - RZ linearity is set by each lane's data-phase width, which the NOR's fast fall and slow
       rise make differ by lane; a common z delay keeps the widths.
     - high
     - Each lane's width (50 % points of its cell current's transfer) against t1's, times its
       units over 16, is held to 2 ps at every corner by the own row rz_width_skew. The NOR's
       z devices are sized apart from its q devices (doc/design.md). The lane_rz bench prints
       each lane's enter and leave delays. The model carries each lane's enter and leave delays
       into and out of each bit, their slopes with the drains' difference, the zero state's split
       and its slope, and the mean A/B difference of its width, all from the switching bench
       with rz raised (doc/model.md, RZ transfers); the model bench plays the RZ tone on the
       model and the transistors, held by the own row rz_model_gap (3 dB at tt). The model's
       largest RZ error spur is bin 62, as large as the transistors' bin 62; the transistors'
       largest is bin 33 (fs/2 - f0), a gain alternation between words A and B of 0.13 %, which
       the model carries at 0.08 % and reads 6.4 dB lower.
     - lane_rz bench: rz_width_skew_ps 1.02 / 1.07 / 1.01 ps (tt / ss_cold / ff_hot, two-core
       CI of c071287), and at the crossings in doc/crossings.md. tests/test_model.py and tests/test_error_spur.py: t0's
       data phase 5 ps short reads -56.2 dBc on the model (equal widths -74.1 dBc) and
       -57.3 dBc through ``sfdr.py --rz`` on a single-pole record, 10 ps short 5.4 dB more.
       Model bench at tt (the row rz_model_gap in the CI of 3bae432, and the same figures from
       ``signoff sim signoff/dac.toml model --corner tt``): rz_error_spur_gap_db 1.65 dB, model
       -61.86 dBc (bin 62), transistors -60.22 dBc (bin 33, bin 62 -61.5 dBc).
   * - P4
     - NOR drivers void the NRZ lane sizing: the series pull-up and the z nfet's drain move
       every lane's edges and crossing.
     - high
     - The pull-up is two series pfets (wzp at dvdd, 2 wp at the output), wm, wt, wn and wp were
       re-sized on the extracted gate lines, and the binary lanes' pull-ups and z nfets were
       sized for the error spur and the RZ widths (doc/failures.md). The new drivers' late
       falls left the model 4.12 dB from the transistors' error spur (commit 438d915), so the
       model bench trims each lane's rise and fall delay on a pseudo-random transistor record
       (doc/model.md, Lane trims).
     - With rz low, lane bench at every corner and the cold crossings, step and tone, before
       and after, in doc/crossings.md: skew 1.19 ps at tt (before 2.54), crossing at most
       0.192 V, error spur -62.16 / -63.22 / -60.11 dBc (before -59.10 / -60.50 / -56.63).
       Model bench at tt: error_spur_gap_db 1.43 (commit f9ed0de); tests/test_model.py
       reads known lane delays back through the model.
   * - P5
     - CI time: the RZ mode as first planned added 1000-1400 s of runs.
     - medium
     - rz_function runs inside the step bench's own run, the RZ fault aims at the lane bench,
       and the model bench runs its simulations side by side.
     - CI times on eight and two cores in the README.
   * - V1
     - The first planted RZ fault inverted z's clock (the margin stage fed from ck), so
       z_margin_ps read about -400 ps only through the bench's fallback branch, and the slip
       first planned (z's gating clock from ckb) still read +82.8 ps at ff_hot and passed.
     - high
     - The z gate is now one inverter from its margin stage, so the planted slip gives z's wide
       nfet, which ends each zero phase, ck at its gate (tests/faults/rz_z_nfet_from_ck.patch):
       z keeps its phase and its enable, and the edge that ends the zero phase comes one gate
       after ck. The margin is the least of z3 (the spine's driven end), z0 and z6. The slip of
       the margin stage taking ckb in place of r still reads 61.2 ps and is not the fault.
     - ``signoff sim signoff/dac.toml lane_rz`` on a patched copy: z_margin_ps +3.53 / -1.31 /
       -4.45 ps (ff_hot / tt / ss_cold), checked at ff_hot first (doc/failures.md); the fault
       caught on rz_z_margin in CI.
   * - V2
     - tone_fast ran past its minutes in CI, so sfdr_1g25 printed "not measured (stretch)" under
       SIGNOFF PASS.
     - high
     - Every bench's minutes are at least twice its slowest run in a ``.ci/run`` pinned to two
       cores (signoff/dac.toml gives the run).
     - CI of 383839b and of a1a658f on eight cores: no row 'not measured', sfdr_1g25 46.04 dB
       (README).
   * - V3
     - With rz low the z gate's replica and margin stage toggle at 1 GHz: NRZ dvdd 3.99 mW
       against 2.91 mW before the RZ mode (total 12.34 against 11.26 mW, tt).
     - medium
     - The replica's precharge pfet takes pc = nand(ckb, ena), so with rz low r stays low and
       nothing after it toggles (ip/rt_zgate.sp). NRZ dvdd is 3.28 mW at tt. Of the 0.37 mW
       above 2.91 mW, tone runs at tt on copies give 0.08 mW to the z gate's clocked parts (its
       two flip-flops and the replica's clock gates; 3.20 mW with the z gate taken out), 0.22 mW
       to the NOR drivers and the lanes re-sized for them (2.98 mW with the inverter drivers and
       their sizes), and 0.07 mW to the clock receiver widened for the z gate (2.91 mW with the
       receiver of before too).
     - Tone bench at tt: power_dvdd_mw 3.28 (README), and the copies' runs in doc/failures.md.
   * - V4
     - After an RZ spell the floating node between the z gate's two series pfets is pumped to
       2.006 V at a 1.8 V supply (tt), over the device's rating.
     - high
     - The node is gone: z is one inverter (36 um nfet, 40 um pfet) from zg = nand(r, ena), and
       the precharge is one pfet gated by a NAND. A first fix with an enable pfet in series put
       a new floating node at 2.02 V (doc/failures.md). No node of the z gate sits between two
       series pfets.
     - Step bench (rz raised at 87 ns and lowered at 110 ns): zgate_over_dvdd_mv, the z gate's
       highest node from the RZ segment to the end, 84.6 / 87.0 / 75.6 mV at tt / ss_cold /
       ff_hot (two-core CI of c071287), the Miller bumps of driven nodes at the start of a
       falling edge, under 100 ps long.
   * - V5
     - At each enter-zero edge the falling gate's Miller charge drives the 0-side q node to about
       -0.4 V (tt), held only by the TG-FF's keeper.
     - medium
     - Shown to move no crossing and no width, so the flip-flop was not changed. With rz low z
       does not move and q stays within 42 to 45 mV of vss, so the NRZ crossings are untouched.
       In RZ the undershoot comes every period on each lane's 0-side q whatever the data, and
       has not recovered when ck next rises (q_rest_mv 96 / 140 / 75 mV), so the next 0 to 1
       starts a little late. z then ends the zero phase at least 154 ps after the latest q
       crossing, and that margin is read with the undershoot in place, so each data phase
       starts and ends on z's edges. The widths, read in the same steady RZ, hold to
       rz_width_skew. The q node then stands up to 0.49 V below vss at ff_hot, against the q
       pfet's source; that node's own overshoot is W3 of the next review.
     - lane_rz bench: laneK_q_min_v (lanes 0 to 2 at -0.41 / -0.31 / -0.49 V, lane 6 at -0.15 /
       -0.10 / -0.18 V at tt / ss_cold / ff_hot), q_rest_mv, z_margin_ps and
       rz_width_skew_ps; lane bench q_min_nrz_v -0.042 / -0.039 / -0.045 V.
   * - V6
     - step.py's rz_enter_word_error_lsb reads the NRZ word before the enter word (16.6 LSB at
       tt) although the enter word comes out as designed.
     - low
     - The enter word's window opens a quarter period into its own data phase, clear of the word
       before it, and its scale comes from the RZ holds read over the same window
       (scripts/step.py).
     - tests/test_step.py: a clean mode change reads within 0.5 LSB_rz, and an enter word that
       plays 61 or 0 reads -2 or -63. Step bench: 0.029 / 0.234 / 0.017 LSB (tt / ss_cold /
       ff_hot, two-core CI of c071287).
   * - V7
     - RZ was not better than NRZ in the CI of 461026c, and an area-only fit put the RZ error in
       the pulses' timing and shape; the binary lanes left zero 7 to 11 ps after the thermometer
       lanes at tt.
     - low
     - Not a fault: every row is met, and matching each lane's leave and enter delays stays a
       goal. The lane_rz bench's per-lane delays at tt: the lanes leave zero 317.3 (lane 3) to
       322.5 ps (lane 6) after the pin edge and enter it 337.7 (lane 3) to 342.5 ps (lane 6)
       after the falling crossing, so b1 and b0 are the last on both edges, 3 to 5 ps behind
       the thermometer lanes, and their widths hold within 1.02 ps of t1's (weighted by units).
       At the crossings RZ reads worse than NRZ at seven of twelve, mostly at bin 33 (fs/2 - f0,
       the A/B alternation of the RZ gain), worst -54.9 dBc at sf_hot.
     - lane_rz bench laneK_leave_ps and laneK_enter_ps; both tones at every corner and every
       crossing (doc/crossings.md).
   * - C1
     - The error spur in each mode was read at the sign-off corners alone; at fs_hot_rchigh, where
       the X switches keep 20.5 mV, runs outside the project read the NRZ tone at -54.44 dBc.
     - medium
     - The tone and tone_rz benches are in benches/char.toml and ``make crossings``, and both
       run at every crossing.
     - doc/crossings.md, both tones at the twelve crossings.
   * - C2
     - The margins bench named schematic devices (xa1.xt1.xms), so it stopped on the extracted
       core and ran only with ``--schematic``.
     - low
     - scripts/core_netlist.py names each cell's cascode (Xcas_xa1_xt1) and unit sources
       (Xsrc_xa1_xt1_0) after the cell, as it names the switches after their gate lines, and the
       margins bench reads those names. The renaming keeps the mismatch draws (the dc bench's
       figures with two samples at tt are unchanged).
     - ``make margins`` on the extracted core (doc/design.md), tests/test_core_netlist.py.
   * - C3
     - The planted faults took 1102 to 2745 s of CI on eight cores: two circuit faults reran 96
       dc runs each beside the rest, the model fault the whole model bench, the logic fault the
       logic bench to its end, the RZ fault the whole lane bench.
     - medium
     - The circuit faults fail core.toml's own row core_dnl_systematic (the budget's systematic
       DNL, 0.03 LSB, mismatch off, three dc runs), the model fault the model_static bench's
       model_dnl (the dc run alone), the logic bench stops after 1000 failures, and the RZ rows
       come from the lane_rz bench, 12 ns of RZ from reset.
     - CI of a1a658f on eight cores: faults 30 s (core.toml) and 122 s (dac.toml), every one
       caught (README).
   * - W1
     - The lane trims absorb any error of the block benches, so error_spur_gap is a fit, not a
       check: 10 ps added to t0's measured delays left the gap at 1.43 dB after the trim.
     - high
     - Open: the model's lane delays still come from the switching bench, trimmed on the
       lanefit record. A block bench with free outputs and one lane moving at a time, the A/B
       alternation taken whole and a model fault of 10 ps on one lane's measured delay are not
       built yet (signoff/pending).
     - Not run yet.
   * - W2
     - rz_model_gap compares the two records' largest error spurs wherever they fall (model bin
       62 against transistors bin 33).
     - medium
     - Open: a gap at the same bins (the larger difference at the transistors' worst bin and at
       the model's) was written and tested, but not put in, because on the records of the CI of
       383839b it reads 2.56 dB in NRZ and 3.62 dB in RZ (the model -70.26 dBc at the
       transistors' worst bin 45, against -66.65 dBc), so rz_model_gap would miss until W1's
       delays are in.
     - The gaps recomputed from the CI's records (doc/model.md); signoff/pending.
   * - W3
     - Nodes of the retime rise above dvdd: every driver's series node pz (2.05 V at ff_hot),
       the divider's qp (2.080 V) and its NOR's d (2.056 V).
     - medium
     - Open. The lane benches print the highest node with its name (scripts/rails.py). A
       keeper on pz held it to 82 mV at ff_hot and met every lane and tone row, but moved
       rz_model_gap to 3.11 dB in CI, so it waits for W1; three more attempts on the other nodes
       are recorded in doc/failures.md. What stays over beside pz are driven nodes with small
       loads kicked through transmission gates, as in the kit's own flip-flop in the same run
       (148 mV). The highest is the divider's qp, 184 mV over dvdd at ff_hot (2.074 V), on
       signoff/pending.
     - lane and lane_rz benches: node_max_v, node_over_supply_mv; tests/test_rails.py.
   * - W4
     - Documents carry figures that CI contradicts or that name no run (the model's SFDR gap as
       0.01 dB, the z gate's 0.72 mW, doc/model.md's results of the inverter drivers).
     - low
     - The README and the datasheet give the CI's figures with the run named (model 46.04 dB,
       gap 0.07 dB, CI of 383839b); the 0.72 mW stands only as the RZ review's own figure (V3,
       doc/failures.md); doc/model.md's rows and section made with the inverter drivers are
       removed, but for the histograms of the static currents.
     - README, doc/datasheet.md, doc/model.md.
   * - W5
     - The README reads as a log of CI timings rather than a user guide.
     - low
     - The README gives the IP, its diagram, its results from one named CI run, the power and the
       crossings in a sentence each, CI's time on eight and two cores in one paragraph, the two
       commands, the tools and the folders; the runs' history is in doc/failures.md.
     - README.
   * - M1
     - Identical lane tiles cannot meet the core's gate ports with straight lines (pitches 2.7 to
       33.9 um, gp-gn offsets 1.3 to 6.1 um).
     - high
     - Open: dac_retime is not drawn yet; the plan (architecture section 11) routes a channel
       inside dac_retime or redraws the core's port row.
     - Not run yet.
   * - M2
     - The retime's own configuration would time the lanes against the schematic core, whose
       lines have no wiring (b0 about 38 ps early).
     - high
     - Open: dac_retime is not drawn yet; its configuration is to list dac_core's extracted
       netlist.
     - Not run yet.
   * - M3
     - No signed netlist would hold the assembly's wires, and a C-only extraction cannot see a
       spine's delay.
     - high
     - Open: the macro is not assembled yet; every signal wire is to live in a leaf and the
       spines' RC is to be computed from their drawn widths.
     - Not run yet.
   * - M4
     - The macro's flat extraction and the drawn bias would lose the poly contact heads (flat
       R_m 72.35 ohm, LSB_run -16 %).
     - high
     - Open: the bias and the macro are not drawn yet. The core's heads are carried by
       scripts/core_netlist.py today.
     - tests/test_core_netlist.py for the core's heads.
   * - M5
     - The RZ fault patches ip/ only, so once the retime is drawn it would no longer reach what
       is simulated.
     - high
     - Open until dac_retime is drawn: today the lane bench simulates the retime's schematic,
       which the patch reaches.
     - CI of 3bae432: rz_nor_from_ck caught on rz_z_margin.
   * - Z1
     - rt_zgate's replica driver was loaded by an ideal 100 fF capacitor.
     - low
     - A kit MIM capacitor, 100 fF at typical; two switch dummies tried (doc/failures.md).
     - tests/test_ip_netlists.py; CI of 97422bb; lane_rz and tone_rz at the crossings.
