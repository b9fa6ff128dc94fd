# drumroll-dac

A 6-bit, 1 GS/s two-stage current-steering transmit DAC on SKY130 (sky130A, 1.8 V devices):
hard IP for the baseband of an ultra-wideband radio. A 1 GHz differential clock and two 6-bit
words per 500 MHz cycle go in; 4 mA of full-scale current, steered into an on-chip 100 ohm per
side and the bench's 100 ohm || 0.5 pF, gives 0.4 V peak-to-peak differential. The two
thermometer MSB cells t1, t2 sit on an internal node X behind the interstage resistor R_x; the
rest of the cells sit on the output (the two-stage topology of *Design of a 6-bit
5.4-Gsamples/s CMOS D/A Converter for DS-CDMA UWB transceivers*, Wang, Ha, Choi, section II).
Every block is transistors on the kit's models; nothing is trimmed.

```
 clkp/clkn 1 GHz ─► dac_retime: clock receiver ─► ck/ckb ─► 7 lanes: B latch · 2:1 mux · TG-FF · drivers
 rst_n ──────────►  two-flop sync on ck ─► ÷2 ─► clk_div 500 MHz ─► pin clk_div, logic clock, mux select
 da[5:0], db[5:0] ─► dac_logic (sky130_fd_sc_hd): decode t0 t1 t2, b3..b0; registers lanes A and B
                                                      │ 14 lanes                 │ 14 gate lines
 iref ◄─ 507.9 uA ─ dac_bias ─ vbp, vbc ─► dac_array1: t1, t2 (2 x 16 units) ──► xp, xn ─┐
                                        └► dac_array2: t0 (16), b3..b0 (8,4,2,1) ─► outp, outn
                    dac_resnet: xp ─ R_x 10 ohm ─ outp ─ R_m 100 ohm ─ vss   (and the n side)
                    dac_core = dac_array1 + dac_array2 + dac_resnet (the part to be drawn)
```

## Results

From the CI run of 2026-12-21 on commit 57a19ff (`bash .ci/run` on a clean clone, pinned to two
cores with taskset: `signoff run signoff/dac.toml`, verdict SIGNOFF OPEN, every failure on
`signoff/pending`). Every figure is
**schematic**: all blocks as transistors on the kit's combined models, with junction areas and
estimated wire loads; no block is drawn or extracted yet, and there is no model yet. Worst over
the row's corners (tt; ss_cold: ss, 1.71 V, -40 C; ff_hot: ff, 1.89 V, 85 C) and, where the row has
them, both temperature ends and 16 fixed-seed mismatch samples.

| row | limit | worst | where | source |
|---|---|---|---|---|
| function_tt: step pattern, words read wrong | 0 | 0 | tt | schematic |
| function: the same at every corner | 0 | 0 | tt, ss_cold, ff_hot | schematic |
| sfdr: 31/128 fs at 1 GS/s (binding on the extracted core) | >= 36 dB | 45.98 dB | tt (ss_cold 46.12, ff_hot 46.05) | schematic |
| inl (binding on the extracted core) | <= 0.5 LSB | 0.119 LSB | ff_hot, -40 C, sample 1 | schematic |
| dnl (binding on the extracted core) | <= 0.3 LSB | 0.148 LSB | ff_hot, -40 C, sample 5 | schematic |
| settling to 0.5 LSB from the retiming edge (binding on the extracted core) | <= 600 ps | 376.4 ps | ss_cold (tt 323.3, ff_hot 282.2) | schematic |
| full_scale error | <= 3 % | 1.46 % | ff_hot, -40 C, sample 15 | schematic |
| power at 1 GS/s | <= 30 mW | 11.17 mW | tt | schematic |
| sfdr_1g25 (stretch): 31/128 fs at 1.25 GS/s | >= 40 dB | 45.99 dB | tt | schematic |
| model_agreement | <= 2 dB | not measured | | no model yet |
| logic_bench, logic_reset | 0 | not measured | | not built yet |
| logic_routed, logic_setup, logic_hold | 0, >= 0 ns | not measured | | no flow yet |

The held quantised record alone reads 46.06 dB (tests/test_sfdr.py), so the tone's SFDR is at
the quantisation limit; its spectrum at tt is doc/tone_spectrum_tt.png (drawn by
scripts/spectrum_png.py from that run's tt record; `make tone` draws the same). Run times in that
CI run (2 cores, two runs at a time), with each bench's `minutes` as signoff/dac.toml now sets
them from it: tone 3 runs of 108-200 s (7 min), tone_fast 1 of 77 s (3), step 3 of 209-224 s (8),
dc 96 of 2-3 s (2). Whole CI: 754 s.

## Two commands

On a fresh machine with the tools below, from a clone of this repository:

    make tone     # the main job: 1 GS/s tone at typical on transistors; prints sfdr_db and
                  # power_mw, writes build/tone_spectrum_tt.png (about 4 minutes)
    make check    # the tests: unit tests, then `signoff run` on every configuration in signoff/

Both install the Python packages the project imports (requirements.txt) and build the logic
netlist from source first. CI runs `bash .ci/run`, which checks the tools, installs what the
project uses, builds, runs `make check` and prints `signoff/pending`.

## Tools

The project needs, where the machine has them: `signoff` (the sign-off command; its last line is
the verdict, and only `SIGNOFF PASS` is signed off: `SIGNOFF OPEN` means every failure is on
`signoff/pending`), ngspice, Yosys with read_slang, OpenROAD (write_cdl), Icarus Verilog, Python 3
with numpy, matplotlib and pytest, and the sky130A kit under `$PDK_ROOT`.

## What is here

| path | what |
|---|---|
| `ip/` | the blocks, one subcircuit a file: `dac_bias`, `dac_cell` (one current cell), `dac_array1`, `dac_array2`, `dac_resnet`, `dac_core`, `dac_retime` and its parts `rt_*`, `dac_top` (wiring) |
| `rtl/` | `dac_logic.sv` and its synthesis: `synth.tcl` (Yosys, sky130_fd_sc_hd), `cdl.tcl` (OpenROAD write_cdl), `netlist.py` (the SPICE netlist benches simulate) |
| `benches/` | ngspice decks: `tone`, `tone_fast`, `step`, `dc` (the sign-off benches), `mismatch`, `unit`, `lane`, `logic_tr` (characterisation, `benches/char.toml`); `*_words.inc/.txt` are generated by `scripts/patterns.py` |
| `scripts/` | `sfdr.py`, `inl.py`, `step.py` (measurements; `wavefile.py` reads their wrdata files), `patterns.py` (stimuli), `spectrum_png.py` |
| `signoff/` | `dac.toml` (the configuration), `dac.limits.toml` (copy of the locked limits), `pending` |
| `tests/` | unit tests of the measurements, the stimuli and the RTL; `cases/` holds their inputs |
| `doc/` | `failures.md`, `review.md` (R1-R14), `design_review.rst` (S1-S3), plots |

Characterisation runs (results in doc/review.md and the blocks' comments):
`make mismatch` (A_VT, A_beta of pfet_01v8), `make unit` (a unit cell's R_out and margins at three
corners), `make lane` (the retime lanes on their real cells: delays, skew, crossing),
`make logic-tr` (the synthesised logic as transistors; `CORNER=ff_hot` etc.).

## Status

Built: every block as first-cut transistors at schematic level, the logic that runs them, the
sign-off benches, the measurement scripts with tests, CI. Not built yet (all on
`signoff/pending`): the drawn and extracted core, the real-number model, the logic's
self-checking bench and OpenROAD flow, the planted faults, the datasheet.
