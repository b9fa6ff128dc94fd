# drumroll-dac datasheet

drumroll-dac is a 6-bit, 1 GS/s current-steering transmit DAC on SKY130 (sky130A, 1.8 V devices),
delivered as hard IP for the baseband of an ultra-wideband radio. It uses the two-stage topology of
*Design of a 6-bit 5.4-Gsamples/s CMOS D/A Converter for DS-CDMA UWB transceivers* (Wang, Ha, Choi,
section II). The two 16-unit thermometer MSB cells drain onto an internal node X on each side, and
an interstage resistor R_x of 10 ohm carries their current to the output, where the third
thermometer cell and the binary cells of 8, 4, 2 and 1 units drain directly. Each output has an
on-chip 100 ohm matching resistor to vss. A full-scale current of 4 mA into that resistor and your
100 ohm in parallel with 0.5 pF gives 0.4 V peak-to-peak differential.

You supply a 1 GHz differential clock, a reference current and two 6-bit words per 500 MHz cycle,
and the IP returns a 500 MHz clock (clk_div) on which you launch the words. A full-rate retiming
stage sets every cell's switches from the pin clock, so the output changes once a clock period.
Nothing is trimmed. The design guide (doc/design.md) explains the circuit and its benches.

Every figure below is labelled by what was simulated.

| label | what was simulated |
|---|---|
| extracted | the drawn core's extracted netlist (Magic, capacitance only, with the resistors' contact heads), with every other block as transistors |
| schematic | every block as transistors with no layout |
| drawn | the layout itself (DRC, LVS, area) |
| model | the real-number model (model/dac_model.sv) with its parameters measured on the extracted core at that corner (doc/model.md) |

## Pins

| pin | direction | domain | level and conditions |
|---|---|---|---|
| avdd | supply | analog | 1.71 to 1.89 V, feeds the bias block and both arrays |
| dvdd | supply | digital | 1.71 to 1.89 V, feeds the retiming block and the logic |
| vss | ground | both | 0 V, the return of the matching resistors and of both supplies |
| clkp, clkn | input | dvdd | 1 GHz differential clock, rail to rail (0 to dvdd). A clock edge E is clkp rising through clkn. See the clock input below. |
| rst_n | input | dvdd | asynchronous reset, active low, rail to rail |
| rz | input | dvdd | return-to-zero mode, static, rail to rail: 0 is NRZ, 1 is RZ. See the return-to-zero mode below. |
| da[5:0] | input | dvdd | first word of each pair, offset binary (code 0 to 63), rail to rail |
| db[5:0] | input | dvdd | second word of each pair, offset binary, rail to rail |
| clk_div | output | dvdd | 500 MHz clock for your word register, rail to rail, low in reset. The benches load it with 20 fF. |
| iref | input, current | avdd | reference current of 507.9 uA (8 unit currents) to be drawn out of the pin. See the reference input below. |
| outp, outn | output, current | avdd | steered current, 0 to 4 mA a side, into the on-chip 100 ohm and your load |

Code k steers k units (63.49 uA each) to outp and 63 - k units to outn, so
v(outp) - v(outn) = (2k - 63) I_u R_L with R_L = 50 ohm a side, from -0.2 V at code 0 to +0.2 V at
code 63.

**Clock input.** Drive clkp and clkn rail to rail with edges of 50 ps (0 to 100 %) through 50 ohm a
side or less, as every bench does. The receiver is one inverter a side with an input of about
20 fF. Slower edges cost settling. In the review of the first circuit (design review T5, schematic,
one run at ss_cold), 300 ps clock edges moved settle_ps from 376 ps to 453 ps.

**Reference input.** Draw 507.9 uA out of iref with a sink that holds its current with the pin as
low as 0.31 V. The unit bench reads the pin at 0.313 V at ss_cold, 0.494 V at tt and 0.668 V at
ff_hot (a datasheet run of `signoff sim benches/char.toml unit --corner tt,ss_cold,ff_hot`,
vref_v, with the bias block as its schematic). A cascoded NMOS sink needs more headroom than
0.31 V for 508 uA, and even the start-up bench's single NMOS mirror (200/1 um) loses current
there, so that its full-scale current reads 3.82 mA at ss_cold (doc/crossings.md). Every sign-off
bench draws the reference with a current source and 10 Mohm beside it.

## Operating conditions

| condition | value |
|---|---|
| avdd, dvdd | 1.71 to 1.89 V (1.8 V typical) |
| temperature | -40 to 85 C |
| clock | 1 GHz (1.25 GHz measured at tt only, as a stretch row) |
| reference | 507.9 uA drawn out of iref |
| load per side | 100 ohm in parallel with 0.5 pF to vss, beside the on-chip 100 ohm |
| signed-off corners | tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.71 V, -40 C, res and cap high), ff_hot (ff, 1.89 V, 85 C, res and cap low) |

The static rows (INL, DNL, full scale) also run each corner at both temperature ends with 16
fixed-seed mismatch samples. The crossings (slow transistors hot, fast transistors at the low
supply, the passives opposite the transistors, sf and fs) are in doc/crossings.md.

## Timing

| event | timing |
|---|---|
| clk_div rise | a delay d after every even clock edge E0, E2, ... (lane bench, clk_div_d_ps, table below) |
| word capture | the logic registers da and db on the clk_div rise |
| input window | da and db must be valid 1.0 ns after clk_div rises at the pin, and may change from 0 ns after it |
| latency | a pair captured after E0 plays da at E2 and db at E3 (da plays first) |
| output | each word is retimed on its clock edge and settles within the settling figure below |
| reset | rst_n low clears the logic and the lanes at once (code 0, all current on outn) and holds clk_div low |
| release | the retiming block frees the divider after two clock edges, and the logic releases its own registers after two clk_div rises, so the third clk_div rise after rst_n rises captures the first pair |

The benches raise rst_n at 2.2 ns, change the first counted pair at 7 ns and capture it on the
clk_div rise after edge 8 (8.5 ns), so its da plays at edge 10 (10.5 ns).

| corner | clk_div delay d | clock edge to gate crossing, worst lane | lane skew | gate crossing above vss | select move after the edge |
|---|---|---|---|---|---|
| tt | 149.0 ps | 137.5 ps | 1.21 ps | 0.150 V | 116.0 ps |
| ss_cold | 186.9 ps | 172.0 ps | 1.79 ps | 0.104 V | 140.5 ps |
| ff_hot | 124.6 ps | 116.4 ps | 1.57 ps | 0.197 V | 96.3 ps |

These are runs of the lane bench on the extracted core at commit c86f517 (`signoff sim
signoff/dac.toml lane`, which `make lane` now runs from benches/char.toml: clk_div_d_ps,
lane_delay_worst_ps, skew_ps, cross_v_worst, mux_hold_ps), and lane_errors was 0
and reset_lanes_zero 1 at every corner. doc/crossings.md gives the skew and the crossing at the
crossings.

## Results

From `signoff run signoff/dac.toml` and `signoff run signoff/core.toml` in a clean-clone CI of
commit c071287 (`bash .ci/run` pinned to two cores). The limits are the specification's, except
the error spur's, which is the project's own row. The return-to-zero mode's figures are in its own
section below.

| figure | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| words read wrong, step pattern | 0 | 0 | 0 | 0 | extracted |
| SFDR, 31/128 fs at 1 GS/s | >= 36 dB | 46.11 dB | 46.03 dB | 46.03 dB | extracted |
| error spur, output less the fitted ideal record | <= -50 dBc | -62.1 dBc | -63.5 dBc | -60.2 dBc | extracted |
| INL, worst of 16 samples at -40 and 85 C | <= 0.5 LSB | 0.128 LSB | 0.127 LSB | 0.129 LSB | extracted |
| DNL, worst of 16 samples at -40 and 85 C | <= 0.3 LSB | 0.170 LSB | 0.168 LSB | 0.170 LSB | extracted |
| full-scale error, worst of 16 samples at -40 and 85 C | <= 3 % | 1.31 % | 1.53 % | 1.29 % | extracted |
| settling to 0.5 LSB from the retiming edge | <= 600 ps | 332.3 ps | 388.5 ps | 293.0 ps | extracted |
| power at 1 GS/s | <= 30 mW | 11.63 mW | | | extracted |
| SFDR at 1.25 GS/s (stretch) | >= 40 dB | 46.04 dB | | | extracted |
| model agreement, SFDR of model and transistors, same record | <= 2 dB | 0.07 dB (model 46.04, transistors 46.11 dB) | | | model, extracted |
| error spur of model and transistors, same record (own row) | <= 3 dB | 1.45 dB (model -60.7, transistors -62.1 dBc) | | | model, extracted |
| model DNL from its cell currents (own row) | <= 0.3 LSB | 0.001 LSB | | | model |
| logic bench failures, reset unknowns | 0 | 0, 0 | | | RTL and model |
| logic routed: violations, setup and hold slack | 0, >= 0 ns | 0, 0.039 ns, 0.029 ns | | | OpenROAD flow |

The model's lane delays are trimmed on a pseudo-random transistor record with the tone's load
(doc/model.md), and its error spur reads 1.4 dB above the transistors' at tt, on the
pessimistic side.

The same benches on the schematic (`signoff sim ... --schematic`, commit 1c5e44a, with the
inverter drivers that came before the NOR drivers) read:

| figure | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|
| SFDR | 46.05 dB | 45.97 dB | 46.04 dB | schematic |
| error spur | -60.2 dBc | -58.7 dBc | -58.4 dBc | schematic |
| settling | 311.1 ps | 360.5 ps | 275.4 ps | schematic |
| INL | 0.128 LSB | 0.127 LSB | 0.129 LSB | schematic |
| DNL | 0.126 LSB | 0.129 LSB | 0.127 LSB | schematic |
| full-scale error | 1.55 % | 1.48 % | 1.64 % | schematic |

The drawing adds 16-21 fF to C_x and 20-26 fF to C_o, which costs about 31 ps of settling. The held
quantised record alone reads 46.06 dB, so the tone's SFDR sits at the quantisation limit, and the
error spur is the figure that shows the circuit's own linearity.

### Power by supply

| supply | tt, 1 GS/s tone | source |
|---|---|---|
| avdd | 8.35 mW | extracted |
| dvdd | 3.28 mW | extracted |
| total | 11.63 mW | extracted |

From the CI run's tone at tt (power_avdd_mw 8.348, power_dvdd_mw 3.277, power_mw 11.625),
averaged over the record's 128 words. With rz low nothing in the z gate toggles after its two
flip-flops and its replica's clock gates. The return-to-zero hardware still adds 0.37 mW of dvdd
in NRZ against the drivers of before it (2.91 mW): 0.08 mW for the z gate's clocked parts,
0.22 mW for the NOR drivers and the lanes re-sized for them, 0.07 mW for the wider clock
receiver (tone runs at tt on copies with each part taken back, doc/design_review.rst V3).

With every lane toggling on every clock edge, the retiming block alone draws more from dvdd than
the tone's whole dvdd: 4.52 mW at tt, 3.99 mW at ss_cold and 5.23 mW at ff_hot (lane bench,
dvdd_power_mw, commit c86f517, without the logic).

### Core

| figure | value | source |
|---|---|---|
| dac_core size | 101.75 x 87.03 um | drawn |
| dac_core area | 8855 um^2 | drawn |
| wiring capacitance | 1766 fF | drawn |
| DRC (Magic full rules, KLayout deck) | 0 errors | drawn |
| LVS | match | drawn |
| C_x, C_o of the core at tt | 85.9 fF, 89.3 fF | extracted |
| systematic DNL, mismatch off (core_dnl_systematic, limit 0.03 LSB) | 0.0002 / 0.0002 / 0.0004 LSB at tt / ss_cold / ff_hot | extracted |

The size is the bounding box of build/layout/dac_core.gds as `make extract` draws it. The
capacitances are from the datasheet run `signoff sim benches/char.toml cx --corner tt`, and the
systematic DNL from `signoff sim signoff/core.toml dc --corner tt,ss_cold,ff_hot` (commit
b974830). The retiming
block, the bias block and the logic are not drawn yet and have no area.

## Return-to-zero mode

With rz high, each word drives the output for the first half of its period after its retiming
edge, and the output returns to differential zero for the second half. In the zero state both
switches of every cell are on, so each side takes half of each cell's current, v(outp) - v(outn)
is zero for every code, and the common mode and the avdd current stay as in NRZ. Every cell leaves
and re-enters zero in every period, whatever the codes, so the transition error depends little
on the previous word. The low-frequency signal is halved and the envelope becomes sinc(f T/2),
with its first null at 2 fs, so the images above fs/2 are stronger than in NRZ. An ultra-wideband
transmitter can use those images. The data path is the same in both modes, because z enters
each lane's driver as the second input of its NOR. With rz low nothing in the z gate toggles but
its two flip-flops and the replica's clock gates.

**Changing rz.** rz is taken into the clock domain by two flip-flops on the clock's rising edges,
then enables the z gate only while z is low, so a change never cuts a zero phase short. If rz
rises half a period before clock edge j, word j + 1 is the first word with a zero phase (it
starts as an NRZ word and returns to zero in its second half), and every word from j + 2 on is
RZ. If rz falls half a period before edge j, word j is the last RZ word and word j + 1 is NRZ. A
reset clears the two flip-flops, so the first words after rst_n rises are NRZ until rz has passed
them again. rz can change at any time, and no word is lost or played twice.

**Full scale in RZ.** A word's output is its area over the period, not a level. LSB_rz is the area
of one code step, from the step bench's RZ holds of 63 and 0 in the same run, and RZ full scale
is 63 LSB_rz. Against the NRZ step's area (LSB_run over one period), the RZ gain is the data
phase's share of the period. It is set by the clock's high time and the drivers' enter and leave
times, and it sets the gain, not the linearity.

| figure | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|
| LSB_rz, area of one code step | 3172 fV s | 3333 fV s | 3112 fV s | extracted |
| LSB_run x 1 ns, NRZ | 6349 fV s | 6498 fV s | 6214 fV s | extracted |
| RZ gain, LSB_rz / (LSB_run x 1 ns) | 0.500 | 0.513 | 0.501 | extracted |
| RZ full scale, 63 LSB_rz | 199.9 pV s | 210.0 pV s | 196.0 pV s | extracted |
| t1's data-phase width (lane_rz bench) | 520.1 ps | 537.7 ps | 517.9 ps | extracted |
| z margin over the latest flip-flop | 175.1 ps | 206.1 ps | 154.2 ps | extracted |
| worst lane's width against t1's, times units/16 | 1.02 ps | 1.08 ps | 1.03 ps | extracted |

The step bench gives the areas (rz_lsb_area_fvs, lsb_run_mv) and the lane_rz bench the widths,
the margin and the skew (rz_width_t1_ps, z_margin_ps, rz_width_skew_ps), in the clean-clone CI of
commit 97422bb on eight cores, as every figure of this section. The
lane_rz bench's widths are taken between the 50 % points of each cell's current transfer, so they
are longer than the share of the period that the areas give.

### RZ results

| figure | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| RZ words read wrong, step pattern (rz_function) | 0 | 0 | 0 | 0 | extracted |
| SFDR in RZ, 31/128 fs at 1 GS/s (rz_sfdr) | >= 36 dB | 46.15 dB | 46.12 dB | 46.21 dB | extracted |
| error spur against the ideal RZ record (rz_error_spur) | <= -50 dBc | -66.1 dBc | -62.0 dBc | -60.4 dBc | extracted |
| z margin (rz_z_margin) | >= 20 ps | 175.1 ps | 206.1 ps | 154.2 ps | extracted |
| width skew (rz_width_skew) | <= 2 ps | 1.02 ps | 1.08 ps | 1.03 ps | extracted |
| power in RZ (rz_power) | <= 30 mW | 14.72 mW | | | extracted |
| error spur of the model against the transistors in RZ (rz_model_gap) | <= 3 dB | 1.56 dB (model -64.6 dBc at bin 62, transistors -66.1 dBc at bin 45) | | | model, extracted |

All rows are the project's own. The ideal RZ record reads 46.29 dB, so the RZ SFDR is at the
quantisation limit as in NRZ, and the error spur shows the circuit's own errors.

### Power in both modes

| supply | NRZ tt | RZ tt | NRZ ss_cold | RZ ss_cold | NRZ ff_hot | RZ ff_hot |
|---|---|---|---|---|---|---|
| avdd | 8.35 mW | 8.35 mW | 7.90 mW | 7.91 mW | 8.79 mW | 8.79 mW |
| dvdd | 3.28 mW | 6.37 mW | 2.87 mW | 5.53 mW | 3.81 mW | 7.39 mW |
| total | 11.63 mW | 14.72 mW | 10.78 mW | 13.44 mW | 12.60 mW | 16.18 mW |

From the tone and the RZ tone of the CI of 97422bb (power_avdd_mw, power_dvdd_mw, power_mw,
averaged over the record's 128 words). avdd does not move with the mode, because the zero state
keeps each cell's current. dvdd rises in RZ because every lane's driver switches twice a period.

## Curves

### Full-scale step

![Full-scale steps at tt, extracted core](step_tt.png)

v(outp) - v(outn) around the 63 to 0 and the 0 to 63 step of the step bench, from the retiming
edge (red), with the 0.5 LSB band below (extracted core, tt, `signoff sim signoff/dac.toml step
--corner tt`, a datasheet run: settle_fall_ps 315.2, settle_rise_ps 342.4, LSB_run 6.349 mV).
Just before the output moves, as the switch gates move, it kicks about 4.5 LSB the wrong way on
the fall (3.9 LSB on the rise), 130 ps after the retiming edge. The settling figure includes that
kick. `make step-png` redraws the plot.

### Two-stage network against the single stage

![Output network, two-stage against single-stage](network_tt.png)

The output's response to a current step, for the X cells and the output-node cells with
R_x = 10 ohm and for the single stage R_x = 0. The curves are computed with numpy from the
network's transfer functions, not simulated. C_x = 85.86 fF and the core's C_o = 89.28 fF come from
the cx bench on the extracted core at tt (a datasheet run), the bench's 0.5 pF is added to C_o, and
R_L = 50 ohm (R_m = 100 ohm in parallel with the 100 ohm load). Note that the bench's 0.5 pF keeps
the dominant pole at R_L (C_x + C_o), so the split buys isolation of the MSB switching nodes rather
than a shorter pole sum. `make network-png` redraws the plot.

| case | b1 | b2 | tau1 | tau2 | to 50 % | into 0.5 LSB of full scale |
|---|---|---|---|---|---|---|
| X cells, R_x = 10 ohm | 34.62 ps | 25.30 ps^2 | 33.87 ps | 0.747 ps | 24.23 ps | 164.6 ps |
| output-node cells, R_x = 10 ohm | 34.62 ps | 25.30 ps^2 | 33.87 ps | 0.747 ps | 23.36 ps | 163.7 ps |
| single stage, R_x = 0 | 33.76 ps | 0 | 33.76 ps | none | 23.40 ps | 163.3 ps |

The poles' frequencies are 1/(2 pi tau): 4.70 GHz and 213 GHz with R_x = 10 ohm, 4.71 GHz for the
single stage. The X cells trail the output-node cells by 0.87 ps at the 50 % point, which is
about R_x C_x (0.86 ps).

### Spectrum

![Spectrum of the 1 GS/s tone at tt, extracted core](tone_spectrum_tt.png)

The 31/128 fs tone at 1 GS/s at tt on the extracted core (the tt record of
`signoff run signoff/dac.toml`, commit 1c5e44a). `make tone` redraws it from a fresh run.

### NRZ and RZ spectra to 2 fs

![NRZ and RZ spectra from 0 to 2 fs at tt, extracted core](spectra_nrz_rz_tt.png)

The tone's NRZ and RZ records at tt on the extracted core (the tt records of the clean-clone CI
of commit 3bae432), each resampled at 32
points a period, with their envelopes sinc(f T) and sinc(f T/2)/2 drawn through the NRZ tone's
level by scripts/rz_spectra_png.py. The NRZ envelope has its null at fs, the RZ envelope at 2 fs.
The RZ tone reads -5.20 dB against the NRZ tone (-5.38 dB for the ideal records). The first
image, at fs - f0, reads -9.95 dBc in NRZ and -7.30 dBc in RZ, and the image at fs + f0 -14.50
and -12.13 dBc, so RZ gives up 5.2 dB at f0 and gains 2.4 to 2.7 dB in the first images. Above
fs both fall a little under their envelopes, by the output network's poles. `make rz-spectra-png`
redraws the plot from a fresh run of both tones.

### The model

![1024-sample NRZ and RZ spectra of the model at tt, ss_cold and ff_hot](model_spectra.png)

The model's 1024-sample spectra (a record of 251 cycles) in NRZ (left) and RZ (right), with its
parameters measured on the extracted core at each corner (`make spectra`, commit 3bae432). In NRZ
the SFDR reads 51.69 dB at every corner and the error spur -61.1, -58.7 and -59.1 dBc at tt,
ss_cold and ff_hot. In RZ the SFDR reads 51.96, 51.96 and 51.88 dB and the error spur -62.1,
-64.1 and -65.1 dBc. The ideal records read 51.71 dB (NRZ) and 51.92 dB (RZ), so the SFDR is at
the quantisation limit in both modes.

![INL and DNL of the model over mismatch, with the transistor samples](model_inl_histogram.png)

The worst INL and DNL of 2000 mismatch draws of the model's cell currents at tt, with a unit
sigma of 1.06 % (the mismatch bench's figure), and the 16 samples of the dc bench on the extracted
core at tt and 27 C as lines (`make inl-histogram`, commit 1eb4db0). INL reads a median of
0.067 LSB and at most 0.189 LSB, DNL a median of 0.074 LSB and at most 0.226 LSB, and no draw
passes either limit. The transistor samples read at most 0.113 LSB of INL and 0.150 LSB of DNL.

### The logic

![The routed logic](flow_dac_logic.png)

dac_logic routed by the kit's stock OpenROAD flow (sky130hd) in `signoff sim signoff/dac.toml
flow`, commit d2a9866. With the 5 % derate, OpenSTA reads a setup slack of 0.039 ns and a hold
slack of 0.086 ns at the slow corner (ss_n40C_1v60), and 0.671 ns and 0.029 ns at the fast corner
(ff_n40C_1v95). The constraints are in flow/constraint.sdc and the README.
