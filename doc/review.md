# Answers to the design review

Each finding of the plan's design review (R1-R14), with the test or run that shows it handled,
or the part of the design that will. Figures name the run that made them; all are schematic (no
block is drawn yet). The sign-off benches' figures (dc, step, tone) are from the CI run of commit
57a19ff (`signoff run signoff/dac.toml`); the others from the make targets and `signoff sim`
lines named, run from the project's root.

## First review (R1-R14)

| # | finding | how it is handled | shown by |
|---|---|---|---|
| R1 | switch-stack headroom counted bottom-up | top-down stack: the on switch's gate at vgl = vss; pfet_01v8_lvt switches in the cell's avdd well (body effect keeps them saturated at ff_hot); source L 0.8 um; cascode short and wide for a low V_dsat; the cascode bias set by a weak diode so the sources sit 0.09-0.18 V above V_dsat (ip/dac_cell.sp, ip/dac_bias.sp). V_C = V_SG,sw is 0.84-1.06 V: at ss -40 C above the plan's 0.85 V guide, with every device still saturated | `make unit`: least margins source / cascode / switch at ss_cold 90 / 168 / 493 mV, at ff_hot 179 / 397 / 86 mV; dc bench `sat_margin_mv` (codes 0 and 63, 16 samples, both temperature ends): least 80 mV (ss_cold, -40 C, sample 7; V_SD - V_dsat of each source, cascode and on switch, so source and cascode together keep more than the plan's 0.1 V), 112 (ff_hot, 85 C), 124 (tt) |
| R2 | a mid-swing crossing turns both switches off | one-stage drivers skewed towards their nfet (ip/rt_drv.sp): gates cross at 0.11 V (tt), 0.10 (ss_cold), 0.15 (ff_hot); switches in the avdd well so the off gate does not couple to the common node | `make lane`: `cross_v_worst`; step bench `cn_excursion_mv` 55.0 (tt), 63.5 (ss_cold), 50.8 (ff_hot) and `cascode_vsd_min_mv` 428, 317, 568 during both full-scale steps |
| R3 | R_x raises the X cells' drain voltage | unit R_out 32-53 Mohm over corners; R_x = 10 ohm, so 512 R_x / R_out,u = 1.6e-4 LSB | `make unit`: `r_out_mohm` 52.7 (tt), 32.1 (ss_cold), 45.9 (ff_hot); dc bench `dnl_lsb` |
| R4 | reset froze the clock that must reset the logic | logic: asynchronous clear, release through two flip-flops on clk_div (rtl/dac_logic.sv); retime: rst_n synchronised to ck by two flip-flops that free the divider; lanes 0 in reset | step bench `code_errors` from the first word after reset; tests/test_logic_rtl.py (Icarus, clock stopped in reset, fails on X); `make logic-tr` `reset_errors = 0` |
| R5 | a fixed 6.35 mV LSB collides with the resistor corners | LSB_run = (V63 - V0)/63 from the step's own holds (scripts/step.py); INL, DNL and full scale from currents (scripts/inl.py) | tests/test_step.py (+5 % gain passes, one missing unit fails), tests/test_inl.py (the same) |
| R6 | two planted faults could not be caught | faults chosen in the plan (b2 of 3 units, array1 cascodes on vbp, one t1 drain off xp, t0 = d5&d4) | not built yet: faults are on signoff/pending |
| R7 | settling budget ignored the switch sizes | lvt switches 3 um a unit (C_x 30-101 fF, C_o 537-603 fF, tau 33.6 ps at tt, ip/dac_resnet.sp from `make cx`); one driver stage from the TG-FF | step bench `settle_ps` 323.3 (tt), 376.4 (ss_cold), 282.2 (ff_hot); `make lane` stage delays at tt: receiver 42.7, TG-FF clock to Q 52.7, driver 50.2 ps (budgets 60, 70, 60) |
| R8 | SFDR budget did not close | allocation summed in amplitude at the worst bin (architecture section 5) | tone bench `sfdr_db` 45.98 (tt), 46.12 (ss_cold), 46.05 (ff_hot), spur at bin 25 at tt: the held quantised record alone reads 46.06 dB (tests/test_sfdr.py) |
| R9 | a model of currents and two poles alone reads too high | the model will carry per-lane delays and per-cell-size glitches | not built yet (model on signoff/pending) |
| R10 | avdd drop across the array is invisible to a C-only extraction | metal-3/4 mesh; the layout script will print its worst drop | not built yet (core layout on signoff/pending) |
| R11 | CI time | step about 87 ns; `.save` only outputs and the probed nodes; KLU and time-step caps of 20 ps (tones) and 10 ps (step), scripts/patterns.py; bench minutes about twice the slowest run of a 2-core CI run (signoff/dac.toml) | README: run times and minutes of each bench; whole CI 754 s on two cores |
| R12 | full_scale could not see the reference's mismatch | reference = 8 unit sources at unit density; 16 samples a corner | dc bench `fs_error_pct`, 16 samples, three corners, both temperature ends: worst 1.46 % (ff_hot, -40 C) |
| R13 | ss never judged hot | dc rows run each corner at -40 and 85 C | dc bench at ss_cold with `--at temp=85` |
| R14 | DNL statistics per carry | sigma_u = 1.03-1.09 % (W 16 um, L 0.8 um; A_VT measured 5.7-6.0 mV um) | `make mismatch`; dc bench `dnl_lsb` worst 0.148 LSB, `inl_lsb` worst 0.119 LSB over 16 samples, three corners, both temperature ends |

## Second review (S1-S3)

The cases of the plan's second review, what was run for each, and the rule each left for a part
not built yet, are in doc/design_review.rst.
