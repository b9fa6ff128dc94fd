# The real-number model

`model/dac_model.sv` is a real-number SystemVerilog model of drumroll-dac for Icarus Verilog
(`iverilog -g2012`). It carries the retiming of dac_retime (reset synchroniser, divider, the
two-word serializer and the return-to-zero gate) and the analog path: the seven cells' currents
into each side, each lane's delay from its retiming edge to its gate crossing, each cell's
switching glitch, each lane's entry into and exit from the zero state, and the two-pole output
network of R_x, C_x, C_o and the load. Its parameters are measured on the
transistors with the extracted core at the corner in question by `scripts/model_bench.py`. With
no parameter file it runs on nominal design values, so that a logic testbench can use it alone.

## Ports

| port | direction | meaning |
|---|---|---|
| `clk` | in | pin clock, 1 GHz; each rising edge is a pin edge E |
| `rst_n` | in | asynchronous reset, active low |
| `rz` | in | return-to-zero mode, static, taken in on `clk` |
| `a[6:0]` | in | lane word played first, from `rtl/dac_logic.sv` |
| `b[6:0]` | in | lane word played second |
| `clk_div` | out | 500 MHz, clocks `rtl/dac_logic.sv` |
| `vout` | out, real | v(outp) - v(outn) in volts, with the bench's load |

Lanes are numbered as in the architecture: 0 = t0, 1 = t1, 2 = t2 (16 units each, t1 and t2 on
X), 3..6 = b3..b0 (8, 4, 2, 1 units). A lane bit of 1 steers the cell's current to p.

## Timing

The reset synchroniser is two flip-flops on `clk`, cleared by `rst_n`. The divider toggles on
every pin edge once the synchroniser has set, and `clk_div` follows it after `clk_div_delay`, so
it rises that long after each even edge E0. The logic launches a pair on that rise. Lane B is
held by a latch that is open while `clk_div` is low. The retiming flip-flops take A at E2 and
the latched B at E3. In reset every lane is 0 (code 0, all current on n) and `clk_div` is low.

`rz` passes two flip-flops on `clk`, cleared by `rst_n`. At every fall of `clk` at which the
second holds 1, every lane enters the zero state, and it leaves it into its next word after the
next rise. A change of `rz` half a period before edge j makes word j + 1 the first word with a
zero phase (it starts as an NRZ word), and a fall half a period before edge j makes word j the
last one, as in the circuit. A zero phase is never cut short.

## Equations

Lane k switches at its gate crossing, `t_rise` or `t_fall` after its retiming edge. Each side's
current is the sum of its cells' currents, every current averaged over the model's 0.5 ps step
(`+model_step_ps=` sets another, as the logic bench does with 25 ps) so that a crossing inside a
step is placed exactly:

    i_p = sum_k b_k i_p,k + glitches      i_n = sum_k (1 - b_k) i_n,k + glitches

t1 and t2 feed node X, the other cells feed the output. A transition of lane k adds a glitch
of charge q into each side, decaying exponentially over `t_glitch` from the crossing, with

    q = q_rise_p,k + dq_rise_p,k (v_p - v_n)      (p side, bit 0 -> 1; likewise n and falls)

where v_p - v_n is the cell's drain difference (X for t1, t2) at the crossing. Each side is the
two-pole network

    C_x dv_x/dt = i_x - (v_x - v_o)/R_x
    (C_o + 0.5 pF) dv_o/dt = i_o + (v_x - v_o)/R_x - v_o (1/R_m + 1/100 ohm)

integrated by backward Euler. C_x and C_o move between their values with every switch on that
node off and on, in proportion to the units with a switch on there. `vout` is v_op - v_on.

In the zero state both switches of a cell are on, and its current splits between the sides:

    i_p = i_p,k (z_share_p,k + dz_share_p,k (v_p - v_n))      (likewise n)

A lane leaves zero into bit 1 at

    t_leave_p,k + dt_leave_p,k v_settled

after the rise of `clk`, where v_settled is the cell's drain difference with every lane settled
at its new word, because the output reaches the new word during the slow leave transfer. It
enters zero from bit 1 at

    t_enter_p,k + dt_enter_p,k (v_p - v_n) +- t_ab,k / 2

after the fall of `clk`, with the drain difference of the settled word and the sign of t_ab
negative on a word A and positive on a word B (likewise `_n` from bit 0). Every RZ transfer is
an ideal step at the time that carries the transistors' charge, with no glitch of its own. A
lane's RZ gain is therefore its data-phase width, T/2 + t_enter - t_leave.

## Parameters

A parameter file holds one `name value` line for each parameter, in SI units; `#` starts a
comment line. An unknown name, a missing name, a name given twice or a line that is not one
name and one number stops the simulation with `$fatal`. The nominal values and the names are
kept in one place, the task `nominal` of the model.

| name (k = 0..6) | meaning | measured by | nominal |
|---|---|---|---|
| `i_pk`, `i_nk` | cell current into p (bit 1) and into n (bit 0) | dc bench, least squares over 64 codes | units x 4 mA/63 |
| `t_risek`, `t_fallk` | pin edge to gate crossing, bit 0 -> 1 and 1 -> 0 | switching bench | 190 ps |
| `q_rise_pk`, `q_rise_nk`, `q_fall_pk`, `q_fall_nk` | glitch charge into each side, at v_p = v_n | switching bench | 0 |
| `dq_rise_pk`, ... `dq_fall_nk` | glitch charge per volt of v_p - v_n | switching bench at two differences | 0 |
| `t_glitchk` | glitch decay time | switching bench | 20 ps |
| `clk_div_delay` | even pin edge to the clk_div rise | switching bench | 150 ps |
| `r_x` | interstage resistor | switching bench at time 0 | 10 ohm |
| `r_mp`, `r_mn` | matching resistors | dc bench | 100 ohm |
| `c_x_on`, `c_x_off`, `c_o_on`, `c_o_off` | X and output capacitance of the core with every switch on that node on or off (the bench's 0.5 pF apart) | cx bench | 86, 46, 89, 52 fF |
| `t_leave_pk`, `t_leave_nk` | rise of `clk` to the step out of zero into bit 1 and bit 0 | switching bench, rz high | 190 ps |
| `t_enter_pk`, `t_enter_nk` | fall of `clk` to the step into zero from bit 1 and bit 0 | switching bench, rz high | 190 ps |
| `dt_leave_pk`, ... `dt_enter_nk` | those delays per volt of v_p - v_n | switching bench at two differences | 0 |
| `z_share_pk`, `z_share_nk` | zero state's current into p and n, as shares of `i_pk` and `i_nk` | switching bench, rz high | 0.5 |
| `dz_share_pk`, `dz_share_nk` | those shares per volt of v_p - v_n | switching bench at two differences | 0 |
| `t_abk` | data phase of a word B less that of a word A | switching bench, rz high | 0 |

The glitch charge is measured against an ideal step at the gate crossing, so it also holds the
time the current takes to follow the gates (about 20 ps for a 16-unit cell at tt).

### Lane trims

The switching bench holds the outputs and switches one lane at a time. Against the whole DAC
with the bench's load, its delays are short on the falls: lane by lane, the model's steps
against the transistors' steps of the same single-lane words with the tone's load (a run
outside CI, tt) match within 0.11 ps on the rises of lanes t0 to b2, while the transistors' falls
come 0.5 to 2.2 ps later than the model's, and b1 and b0 run 4 to 9 ps late both ways (the
transistors' b0 fall leaves a tail of about 0.15 mV over most of the slot). The model's error spur is set by each lane's rise
against its fall: with the two made equal in each lane the tt record reads -67.2 dBc on the
model, against -58.0 dBc as measured.

So the bench trims each lane's delays on a second transistor record: `benches/tone.sp` playing
`benches/lanefit_words.inc`, 128 pseudo-random codes (scripts/patterns.py, a fixed-seed LCG,
every lane rising and falling 22 to 35 times in every mix with the others), with the same load,
never the tone. The model plays the same record with the parameters above, and each word slot's
charge (the integral of vout over the slot, from its retiming edge) of the transistors less the
model's is fitted by least squares:

    dQ_j = c + sum_k [ a_k b_k,j + (b_k,j - b_k,j-1) u_k + |b_k,j - b_k,j-1| w_k ]

with b_k,j lane k's bit in slot j. A rise late by d takes S_k d from its slot and a late fall
gives it back, S_k being the lane's step in vout (its currents through R_m || 100 ohm on each
side), so the trims are

    trim_rise_k = -(u_k + w_k) / S_k        trim_fall_k = (w_k - u_k) / S_k

and they are added to `t_risek` and `t_fallk`. The a_k take up any static difference. The bench
stops if the words do not tell every lane's rise, fall and level apart, or if a trim passes 50
ps. It prints each trim (`lane_trim_rise0_ps` ...) and `lane_trim_left`, the share of the
difference's RMS that the fit leaves. The trims then hold the effects of several lanes switching
together, averaged over the record, as well as the load.

### RZ transfers

The switching bench ends its words with rz raised: after the enter_rz word, 16 RZ words hold
every lane at 1 and at 0 on a word A and on a word B, each after a 1 and after a 0. Every lane
enters and leaves zero every period, so the side currents cannot tell the lanes apart. The bench
reads each lane's two switch currents instead (the extracted core's merged switches, `Xsw_g0p`
... `Xsw_g6n`). For each RZ word the difference d = i_p - i_n of a lane gives three levels: zero
early in the slot (0.12 to 0.2 periods after the rise of `clk`, after the edge's own kick and
before the leave transfer begins), the data level late in the data phase (0.6 to 0.75 periods),
and zero again early in the next slot. The leave delay is the time of the ideal step from zero to
the data level that carries d's charge from 0.12 to 0.75 periods, and the enter delay that of
the step back to zero from 0.75 periods to 0.12 periods into the next slot, from the fall of
`clk`. The two windows meet, so the steps carry the whole period's charge of each lane.

In the model bench of the CI of 3bae432 (tt), the leave steps fall 336 to 350 ps after the rise
and the enter steps 353 to 357 ps after the fall: the z gate ends each zero phase after its margin
over the flip-flops, and the switch that turns off does so late in its gate's rise. The data
phases are 504 to 520 ps at the two held differences. A step's charge moves with the drains'
difference: the width of a lane at 1 shrinks by 10.4 to 11.1 ps per volt of v_p - v_n, and the
width at 0 grows by 10.4 to 10.6 ps per volt, which compresses the output at full scale. The zero
state's split moves by 0.126 to 0.128 per volt.

The same records read a word B's data phase 0.2 ps longer than a word A's at 1 and 0.8 to 1.0 ps
shorter at 0. The mean of the two (-0.31 to -0.37 ps) alternates each lane's gain with the word
slot and is kept as `t_abk`. The part that changes sign with the bit would alternate the offset
of every lane with the slot. With it the model read -56.7 dBc at fs/2 (bin 64), where the
transistors' RZ tone reads -72.6 dBc, so it is left out. That comparison was made outside CI at
tt, on switching records run with ngspice outside signoff, whose delays differ from the model
bench's by up to 2 ps.

## Running the model

To use the model in a testbench, compile it with the logic and your own top level:

    iverilog -g2012 -o tb.vvp model/dac_model.sv rtl/dac_logic.sv tb.sv
    vvp -n tb.vvp +model_params=build/sim-model/spec/model/tt/model_params.txt

`model/tone_tb.sv` is the testbench that plays a words file of `scripts/patterns.py` with the
transistor benches' timing and writes `vout` as a two-column record for `scripts/sfdr.py`.

The `model` bench of `signoff/dac.toml` measures the parameters, trims the lane delays and
compares the model with the transistors:

    signoff sim signoff/dac.toml model --corner tt --out build/sim-model

It runs the dc, cx and switching benches (`benches/dc.sp`, `benches/cx.sp`,
`benches/switching.sp`) on the signoff header and netlist and writes `untrimmed_params.txt`;
plays the lanefit record on the transistors and the model and writes `model_params.txt` with the
lane trims; plays the tone record of `benches/tone.sp` and the RZ tone of `benches/tone_rz.sp`
(rz high from reset) on the model and on the transistors (the whole dac_top); and prints
`sfdr_gap_db`, `error_spur_gap_db`, `rz_sfdr_gap_db`, `rz_error_spur_gap_db` and `dnl_lsb`, the
figures of all four tones and every parameter. The switching bench holds the four output nodes
with sources that read the cells' currents, steps each lane alone up and down on words A and B,
then raises rz for its RZ words, and runs at v(outp) - v(outn) = -0.2 and 0.2 V.

Two make targets run the model on longer records. They are outside CI.

    make spectra          # parameters at tt, ss_cold, ff_hot; 1024-sample NRZ and RZ spectra; doc/model_spectra.png
    make inl-histogram    # INL and DNL over 2000 mismatch draws with the dc bench's 16 samples; doc/model_inl_histogram.png

The spectra use a 1024-word record of 251 cycles, played as the tone bench plays its record, in
NRZ and with rz high from reset, the six records side by side.
The histogram draws each cell's current with a sigma of `UNIT_SIGMA_PCT`/sqrt(units) (1.06 %
a unit, from `make mismatch`) on the model's static transfer, which `tests/test_model.py`
checks against the model's own output, and reads the 16 transistor samples of the dc bench at
tt, 27 C with `scripts/inl.py`.

## Results

Every figure below is from the model (its parameters from the extracted core's benches) or,
where it says so, from the transistors with the extracted core.

| figure | value | command | commit |
|---|---|---|---|
| `error_spur_gap_db` after the NOR drivers (failure) | 4.12 dB: model -58.03 dBc, transistors -62.15 dBc | `signoff sim signoff/dac.toml model --corner tt` | 438d915 |
| `error_spur_gap_db` with the lane trims | 1.43 dB: model -60.73 dBc, transistors -62.15 dBc; `sfdr_gap_db` 0.03 dB | the model bench in CI | f9ed0de |
| lane trims at tt, t0 t1 t2 b3 b2 b1 b0 | rise 4.28 4.19 4.11 3.93 2.96 3.89 1.05 ps; fall 4.92 4.91 4.76 4.89 6.37 6.87 8.47 ps; the fit leaves 6.3 % of the difference | same run | f9ed0de |
| run time of the model bench with the lanefit record | 310 s alone on eight cores (switching 218 s, lanefit and tone 260 s, each model record 46 s); 615 s in `.ci/run` pinned to two cores | `signoff sim signoff/dac.toml model --corner tt`; `.ci/run` | f96a9ff |
| `sfdr_gap_db`, `error_spur_gap_db`, `rz_error_spur_gap_db`, `dnl_lsb` (limits 2, 3, 3 dB, 0.3 LSB) | 0.07 dB (model 46.04, transistors 46.11 dB); 1.45 dB (model -60.68 dBc at bin 35, transistors -62.13 dBc at bin 62); 2.09 dB (model -64.56 dBc at bin 62, transistors -66.65 dBc at bin 45); 0.001 LSB (now from the model_static bench) | the model bench in CI | 383839b |
| the spur gaps at the same bins, from those CI records (recomputed outside CI) | NRZ 2.56 dB (the model reads -61.41 dBc at the transistors' bin 62, the transistors -63.24 dBc at the model's bin 35); RZ 3.62 dB (the model -70.26 dBc at bin 45) | scripts/model_bench.py's tone figures on the CI's records | 383839b |
| the same figures with the replica's MIM load | 0.07 dB; 1.45 dB (as above); 1.56 dB (model -64.56 dBc at bin 62, transistors -66.12 dBc at bin 45); 0.001 LSB | the model bench in CI | 97422bb |
| the spur gaps at the same bins, from those CI records (recomputed outside CI) | NRZ 2.56 dB (as above); RZ 4.15 dB (the model -70.26 dBc at the transistors' bin 45). The RZ figure turns on which of the transistors' RZ spurs at bins 29, 33 and 45 is largest (doc/failures.md) | a script outside the repository that takes them as on 383839b's records | 97422bb |
| `rz_error_spur_gap_db` (limit 3 dB) | 1.65 dB: model -61.86 dBc at bin 62, transistors -60.22 dBc at bin 33 (their bin 62 -61.5 dBc); `rz_sfdr_gap_db` 0.06 dB (model 46.25, transistors 46.31 dB) | the model bench in CI | 3bae432 |
| NRZ figures with the RZ runs beside them | `error_spur_gap_db` 1.43 dB, `sfdr_gap_db` 0.03 dB, `dnl_lsb` 0.001 LSB, the lane trims as above | same run | 3bae432 |
| first RZ model (failure) | `rz_error_spur_gap_db` 9.16 dB: model -69.38 dBc, transistors -60.22 dBc | `signoff sim signoff/dac.toml model --corner tt`, before the fix (doc/failures.md) | the tree before 3bae432 |
| run time of the model bench with the RZ runs | 460 s in `.ci/run` on eight cores; 558 s alone on eight cores beside the test suite | the model bench in CI; `signoff sim signoff/dac.toml model --corner tt` | 3bae432 |
| 1024-sample tone, tt, NRZ and RZ | NRZ SFDR 51.69 dB, error spur -61.1 dBc; RZ SFDR 51.96 dB, error spur -62.1 dBc | `make spectra` | 3bae432 |
| 1024-sample tone, ss_cold, NRZ and RZ | NRZ SFDR 51.69 dB, error spur -58.7 dBc; RZ SFDR 51.96 dB, error spur -64.1 dBc | `make spectra` | 3bae432 |
| 1024-sample tone, ff_hot, NRZ and RZ | NRZ SFDR 51.69 dB, error spur -59.1 dBc; RZ SFDR 51.88 dB, error spur -65.1 dBc | `make spectra` | 3bae432 |
| run time of `make spectra` | parameters 812 s for tt and ss_cold side by side and 575 s for ff_hot (`-j 2`), then the six 1024-sample records side by side in about 9 minutes, on eight cores beside the test suite and a CI run | `make spectra` | 3bae432 |
| worst INL over 2000 draws, tt | median 0.067, 99 % 0.134, largest 0.189 LSB; none over 0.5 | `make inl-histogram` | 1eb4db0 |
| worst DNL over 2000 draws, tt | median 0.074, 99 % 0.171, largest 0.226 LSB; none over 0.3 | `make inl-histogram` | 1eb4db0 |
| dc bench, 16 transistor samples, tt, 27 C | INL median 0.074, largest 0.113 LSB; DNL median 0.092, largest 0.150 LSB | `make inl-histogram` | 1eb4db0 |

The ideal held 1024-sample record reads 51.71 dB and the ideal RZ record 51.92 dB, so the model's
SFDR is at the quantisation limit at every corner in both modes, and the error spur again shows
the switching errors. The RZ error spur lies 1.0 to 6.0 dB under the NRZ one. The spectra of
3bae432, NRZ on the left and RZ on the right, are in doc/model_spectra.png. The histograms
(1eb4db0), with the transistor samples as lines, are in doc/model_inl_histogram.png: they take
the dc bench's static currents alone, which the drivers made since do not touch.

![1024-sample NRZ and RZ spectra of the model](model_spectra.png)

![INL and DNL of the model over mismatch, with the transistor samples](model_inl_histogram.png)

## What the model leaves out

The model has no noise, no clock jitter and no supply or bias ripple of its own (the ripple a
transition puts on vbp and vbc is inside that transition's measured charge). The cells' output
resistance and the X drop enter only through the dc fit, whose residual is 39 nA at tt. A
transition's charge is measured with one lane switching; the effects of several lanes switching
together, such as a later clock edge, enter only through the lane trims, as one average delay a
lane and direction over the pseudo-random record. With every lane switching at once, the lane
bench's crossings (`signoff sim benches/char.toml lane --corner tt`) differ from the switching
bench's by -0.1 to 0.6 ps.

In RZ, each transfer is an ideal step with no glitch of its own, and the steps' slopes with the
drains' difference come from the held outputs: the leave step takes the word's settled drain
difference, though the output is still moving during that transfer. The model's largest RZ error
spur at tt is bin 62 (-61.9 dBc, the transistors' bin 62 -61.5 dBc), but the transistors' largest
is bin 33 (fs/2 - f0, -60.2 dBc), a gain that alternates between words A and B by 0.13 %; the
model carries 0.08 % from the switching bench's A/B difference and reads bin 33 6.4 dB lower. Its
bin 35 (-63.5 dBc) stands 8 dB above the transistors'.
