# drumroll-dac

A 6-bit, 1 GS/s two-stage current-steering transmit DAC on SKY130 (sky130A, 1.8 V devices):
hard IP for the baseband of an ultra-wideband radio. A 1 GHz differential clock and two 6-bit
words per 500 MHz cycle go in; 4 mA of full-scale current, steered into an on-chip 100 ohm per
side and the bench's 100 ohm || 0.5 pF, gives 0.4 V peak-to-peak differential. The two
thermometer MSB cells t1, t2 sit on an internal node X behind the interstage resistor R_x; the
rest of the cells sit on the output (the two-stage topology of *Design of a 6-bit
5.4-Gsamples/s CMOS D/A Converter for DS-CDMA UWB transceivers*, Wang, Ha, Choi, section II).
Every block is transistors on the kit's models; nothing is trimmed. A static pin rz selects
return-to-zero output: each word then drives the output for the first half of its period, and
every cell returns to both switches on for the second.

```
 clkp/clkn 1 GHz ─► dac_retime: clock receiver ─► ck/ckb ─► 7 lanes: B latch · 2:1 mux · TG-FF · NOR(q, z) drivers
 rst_n ──────────►  two-flop sync on ck ─► ÷2 ─► clk_div 500 MHz ─► pin clk_div, logic clock, mux select
 rz ─────────────►  z gate: two flops on ck, latch, replica of the TG-FF's clock-to-q ─► z to the 14 NORs
 da[5:0], db[5:0] ─► dac_logic (sky130_fd_sc_hd): decode t0 t1 t2, b3..b0; registers lanes A and B
                                                      │ 14 lanes                 │ 14 gate lines
 iref ◄─ 507.9 uA ─ dac_bias ─ vbp, vbc ─► dac_array1: t1, t2 (2 x 16 units) ──► xp, xn ─┐
                                        └► dac_array2: t0 (16), b3..b0 (8,4,2,1) ─► outp, outn
                    dac_resnet: xp ─ R_x 10 ohm ─ outp ─ R_m 100 ohm ─ vss   (and the n side)
                    dac_core = dac_array1 + dac_array2 + dac_resnet: drawn, 101.75 x 87.03 um
```

The core is drawn by one klayout.db script (layout/dac_core.py): the 63 unit sources as separate
devices in a 9 x 7 common-centroid array with a ring of dummies under an avdd mesh, and below it
the row of cascodes and switch pairs beside the X and output rails, with R_x and R_m in
res_generic_po. Its picture is doc/layout_dac_core.png. Every row of the whole DAC simulates the
core's extracted netlist.

## Results

From the clean-clone CI of commit 97422bb on eight cores (`bash .ci/run` with an empty HOME and
../shared beside it): signoff/core.toml and signoff/dac.toml SIGNOFF PASS, every row met and
measured, the stretch row too, every fault caught. `signoff/pending` lists three items that no
signoff row holds (Status, below). *Extracted* means the drawn core's
extracted netlist (Magic, capacitance only, with the poly contact heads; scripts/core_netlist.py)
with every other block as transistors. Worst over the row's corners (tt; ss_cold: ss, 1.71 V,
-40 C, res and cap high; ff_hot: ff, 1.89 V, 85 C, res and cap low) and, where the row has them,
both temperature ends and 16 fixed-seed mismatch samples. doc/datasheet.md gives every corner.

| row | limit | worst | where | source |
|---|---|---|---|---|
| function_tt, function: step pattern, words read wrong | 0 | 0 | tt, ss_cold, ff_hot | extracted |
| sfdr: 31/128 fs at 1 GS/s | >= 36 dB | 46.03 dB | ss_cold | extracted |
| error_spur (own row): output less the fitted ideal record | <= -50 dBc | -60.2 dBc | ff_hot | extracted |
| inl | <= 0.5 LSB | 0.129 LSB | ff_hot, -40 C, sample 6 | extracted |
| dnl | <= 0.3 LSB | 0.170 LSB | ff_hot, -40 C, sample 16 | extracted |
| core_dnl (signoff/core.toml) | <= 0.3 LSB | 0.170 LSB | tt, -40 C, sample 16 | extracted |
| core_dnl_systematic (own row, signoff/core.toml): mismatch off | <= 0.03 LSB | 0.0004 LSB | ff_hot | extracted |
| settling to 0.5 LSB from the retiming edge | <= 600 ps | 388.5 ps | ss_cold | extracted |
| full_scale error | <= 3 % | 1.53 % | ss_cold, -40 C, sample 15 | extracted |
| power at 1 GS/s | <= 30 mW | 11.63 mW | tt | extracted |
| sfdr_1g25 (stretch): 31/128 fs at 1.25 GS/s | >= 40 dB | 46.04 dB | tt | extracted |
| rz_function (own row): RZ words within 0.5 LSB_rz | 0 | 0 | tt, ss_cold, ff_hot | extracted |
| rz_sfdr (own row): the tone in RZ | >= 36 dB | 46.12 dB | ss_cold | extracted |
| rz_error_spur (own row): against the ideal RZ record | <= -50 dBc | -60.4 dBc | ff_hot | extracted |
| rz_z_margin (own row): z against the lanes' flip-flops | >= 20 ps | 154.2 ps | ff_hot | extracted |
| rz_width_skew (own row): data-phase widths against t1's | <= 2 ps | 1.08 ps | ss_cold | extracted |
| rz_power (own row): power in RZ | <= 30 mW | 14.72 mW | tt | extracted |
| dac_core DRC (Magic full rules, KLayout deck), LVS | 0 errors, match | 0, match | | drawn |
| model_agreement: SFDR of the model against the transistors, same record | <= 2 dB | 0.07 dB | tt | model; extracted |
| error_spur_gap (own row): error spur of the model against the transistors | <= 3 dB | 1.45 dB | tt | model; extracted |
| model_dnl (own row): DNL of the model's cell currents | <= 0.3 LSB | 0.001 LSB | tt | model |
| rz_model_gap (own row): RZ error spur of the model against the transistors | <= 3 dB | 1.56 dB | tt | model; extracted |
| logic_bench, logic_reset: failed checks, unknown outputs after reset | 0 | 0, 0 | | RTL and model |
| logic_routed: routing and antenna violations | 0 | 0 | | routed (flow) |
| logic_setup, logic_hold: slow and fast corners, 5 % derate | >= 0 ns | +0.039, +0.029 ns | | routed (flow) |

**Power.** On the tone at tt the DAC draws 11.63 mW in NRZ (avdd 8.35, dvdd 3.28 mW) and 14.72 mW
in RZ (avdd 8.35, dvdd 6.37 mW). avdd does not move with the mode. dvdd rises in RZ because every
lane's drivers switch twice a period; in NRZ the RZ hardware adds 0.37 mW of dvdd, and the
datasheet splits it by cause.

**Crossings.** At the twelve crossings of the specification's ranges (doc/crossings.md: the lane
benches and both tones on commit 97422bb, this CI run's circuit) the error spur reads at worst
-57.1 dBc in NRZ (fs_hot_rchigh) and -54.8 dBc in RZ (ss_hot_low), against the rows' -50 dBc.

**CI time.** `bash .ci/run` took 1206 s on eight cores (commit 97422bb: the tests 252 s,
signoff/core.toml 60 s of rows and 39 s of faults, signoff/dac.toml 669 s of rows and 162 s of
faults) and 2602 s pinned to two cores (commit c071287, whose benches are the same but for
core.toml's systematic row and a shorter lane_rz run, with the replica's ideal 100 fF load: the
tests 173 s, signoff/core.toml 141 s of rows and 376 s of faults, signoff/dac.toml 1670 s of rows
and 228 s of faults).

The held quantised record alone reads 46.06 dB, so the tone's SFDR is at the quantisation limit,
and the error spur is the figure that shows the circuit's own linearity. The model (doc/model.md),
the design (doc/design.md), every review finding with its run (doc/design_review.rst) and the
failures met on the way (doc/failures.md) have documents of their own.

## Two commands

On a fresh machine with the tools below, from a clone of this repository:

    make tone     # the main job: 1 GS/s tone at typical on transistors with the extracted core;
                  # prints sfdr_db, error_spur_dbc and power_mw, writes build/tone_spectrum_tt.png
                  # (about 4 minutes)
    make check    # the tests: unit tests, then `signoff run` on every configuration in signoff/

Both install the Python packages the project imports (requirements.txt), build the logic
netlist and draw and extract the core (`make extract`) from source first. CI runs `bash .ci/run`, which checks the tools, installs what the
project uses, builds, runs `make check` and prints `signoff/pending`.

## Tools

The project needs, where the machine has them: `signoff` (the sign-off command; its last line is
the verdict, and only `SIGNOFF PASS` is signed off: `SIGNOFF OPEN` means every failure is on
`signoff/pending`), ngspice, Magic and Netgen (signoff's DRC, LVS and extraction), Yosys with
read_slang, OpenROAD (write_cdl) and OpenROAD-flow-scripts (its flow folder at `$FLOW_HOME`),
Icarus Verilog, Python 3 with numpy, matplotlib, pytest and klayout, and the sky130A kit under
`$PDK_ROOT`.

## What is here

| path | what |
|---|---|
| `ip/` | the blocks, one subcircuit a file: `dac_bias`, `dac_cell` (one current cell), `dac_array1`, `dac_array2`, `dac_resnet`, `dac_core`, `dac_retime` and its parts `rt_*`, `dac_top` (wiring) |
| `layout/` | `dac_core.py` (the drawn core, its avdd drop rules and resistor check; `make layout`), `extract.toml` (for `make extract`), `png.py` (`make layout-png`) |
| `model/` | `dac_model.sv`, the real-number SystemVerilog model, and `tone_tb.sv`, its testbench for a words file (doc/model.md) |
| `flow/` | the logic through the kit's stock OpenROAD flow: `run.sh` (the `flow` bench), `config.mk`, `constraint.sdc`, the flow's step hooks, `sta.tcl` (OpenSTA at one corner on the routed block), `png.py` (`make flow-png`) |
| `rtl/` | `dac_logic.sv` and its synthesis: `synth.tcl` (Yosys, sky130_fd_sc_hd), `cdl.tcl` (OpenROAD write_cdl), `netlist.py` (the SPICE netlist benches simulate) |
| `benches/` | ngspice decks: `tone`, `tone_fast`, `tone_rz`, `step`, `dc`, `lane_rz` (the sign-off benches), `lane`, `mismatch`, `unit`, `margins`, `startup`, `cx`, `avdd_drop`, `logic_tr` (characterisation, `benches/char.toml`, with the crossing corners), `switching` (the model's lane delays and glitches); `lane_circuit.inc` is the circuit of both lane decks; `*_words.inc/.txt` are generated by `scripts/patterns.py`; `logic_bench.sv`, the logic's self-checking testbench in Icarus around the model |
| `scripts/` | `sfdr.py` (SFDR and error spur), `inl.py`, `step.py` (measurements; `wavefile.py` reads their files), `patterns.py` (stimuli), `core_netlist.py` (the extracted core's netlist), `spectrum_png.py`, `step_png.py`, `network_png.py` (the datasheet's plots), `model_bench.py` (the `model` bench, and with `--static` the `model_static` bench), `model_figures.py` (the model's spectra and INL histograms), `logic_bench.py` (the `logic` bench), `flow_report.py` (the `flow` bench's figures) |
| `signoff/` | `dac.toml` (the whole DAC, with the model, logic and RZ faults), `core.toml` (the drawn core, kind analog, with the circuit and layout faults), the locked limits' copies, `pending` |
| `tests/` | unit tests of the measurements, the stimuli, the layout script's checks, the model, the logic bench and the flow's report; `cases/` holds their inputs, `faults/` the planted faults |
| `doc/` | `datasheet.md` (the datasheet), `design.md` (the design guide: every block's sizes, the benches and the measurements), `design_review.rst` (every review finding), `crossings.md`, `failures.md`, plots |

Characterisation runs (results in doc/crossings.md, doc/design_review.rst and doc/design.md):
`make mismatch` (A_VT, A_beta of pfet_01v8), `make unit` (a unit cell's R_out),
`make margins` (every stack's saturation margin), `make lane` (the retime lanes on the extracted
core's gate lines: delays, skew and crossing in NRZ, the RZ figures in RZ), `make cx` (C_x and C_o), `make startup`
(bias start-up from an avdd ramp), `make crossings` (all of these at the crossing corners),
`make logic-tr` (the synthesised logic as transistors; `CORNER=ff_hot` etc.). `make plots` reruns the
step and cx benches at tt and redraws the datasheet's doc/step_tt.png and doc/network_tt.png.
The model's longer records: `make spectra` (1024-sample NRZ and RZ spectra at tt, ss_cold and
ff_hot) and
`make inl-histogram` (INL and DNL over 2000 mismatch draws), results in doc/model.md.

## Logic

The logic (rtl/dac_logic.sv) has two benches of its own in signoff/dac.toml.

`make logic-bench` runs benches/logic_bench.sv in Icarus with the RTL and the model
(model/dac_model.sv). The testbench plays every code in both word slots, 10,000 random word pairs
from a fixed seed and a reset in mid-run, and reads each word at vout 0.9 ns after its retiming
edge, where it must lie within a quarter LSB of its code (the model's nominal 6.35 mV LSB). Then
it raises rz and plays every code in both slots again with 1,000 random pairs and a reset in
mid-run with rz high, reading each RZ word in its data phase (0.655 ns) against its code and in
its zero phase (0.975 ns) against 0 V, and at last raises and lowers rz 15 times between clock
edges, checking every word after each change in the mode that the rz pin's two-flip-flop latency
gives it. Its reset test holds rst_n low with the clock stopped and then running, and counts the
outputs left unknown (a, b, clk_div, and vout as NaN). The bench prints `bench_failures` and
`reset_unknowns`. The model's output network steps at 25 ps in NRZ and 10 ps in RZ (its own 0.5
ps would take 45 minutes for the NRZ part alone), and a whole run takes about 3 minutes. A run
stops after 1000 failures and counts the reset checks it did not reach as unknown outputs. The
tests (tests/test_logic_bench.py) run it short with `--random-pairs`.

`make flow` runs flow/run.sh, which takes the RTL through the kit's stock OpenROAD flow (sky130hd)
in build/flow and then times the routed block with OpenSTA, one corner at a time. It prints
`route_violations`, `setup_slack_ns` and `hold_slack_ns`, the worst of both corners.
`make flow-png` draws doc/flow_dac_logic.png. The constraints are these:

| port | constraint | because |
|---|---|---|
| clk | 2.0 ns, 0.1 ns edge, propagated, no tree | dac_retime's clk_div stage drives the 16 flip-flops |
| da, db | input delay 1.0 ns max, 0.0 ns min | valid 1.0 ns after clk_div at the pin, and may change as it rises |
| a, b | output delay 1.05 ns max, 0.0 ns min, 5 fF | due at the mux 1.2 ns after E0, while clk_div rises up to 0.25 ns after E0 |
| rst_n | recovery within one period, no removal check | it rises while the divider holds clk_div low |

Every cell delay and net delay is derated by 5 % (early 0.95, late 1.05), in the flow's repairs
too. The ports have no buffers and clk no tree, because either one costs more than the 0.95 ns
that a lane has from clk_div at the slow corner (doc/failures.md). The flow's own KLayout deck
(its `drc` target) found no violation on the routed GDS of commit 045f45b, whose logic and flow
are unchanged since but for comments. That check was run once and is not part of the bench.

## Status

Built: every block as transistors, the drawn and extracted core (DRC and LVS clean), the logic
with its self-checking bench, reset test and OpenROAD flow, the real-number model with its
agreement bench, spectra and mismatch histograms, the sign-off benches, the measurement scripts
with tests, the return-to-zero mode in the circuit (NOR drivers, the z gate, the rz pin, its
benches and rows), in the model, the logic bench and the datasheet, the planted faults (two in
circuits, one of them caught again through the model, one in the layout, one in the logic, one in
the RZ timing), CI, the design guide
(doc/design.md) and the datasheet (doc/datasheet.md). `signoff/pending` holds what is not done
yet: the model's lane delays from a block bench with free outputs and its spur gaps at the same
bins (design review W1, W2), and the retime's highest node, 184 mV over dvdd at ff_hot against
the review's 100 mV (W3).
