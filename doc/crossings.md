# Corners at their crossings

The sign-off corners pair slow transistors with the cold end, the low supply and high-value passives
(ss_cold), and fast transistors with the hot end, the high supply and low-value passives (ff_hot).
The crossings pair them the other way: slow transistors hot, fast transistors at the low supply or
cold, the passives at the corner opposite the transistors, and the skewed processes sf and fs. Each
block's shortest bench was run once at every crossing, outside CI, on the circuit of commit 1c5e44a.
The unit bench reads device names, so it ran on the schematic; the margins bench ran on the
schematic then and reads the extracted core's devices by name now; the lane, dc, step and startup
benches ran with the drawn core's extracted netlist, which benches/char.toml names. The rebuilt z
gate's runs, both tones included, are in their own section (Both modes at the crossings).

## Corners

The crossings are [[corner]] entries in benches/char.toml. The ss and ff crossings take res and cap
at the corner opposite the transistors; sf and fs keep them typical, except fs_hot_rchigh, which
puts the passives high where the X cells' switches have the least headroom.

| Name | Process | avdd | Temperature | res, cap |
|---|---|---|---|---|
| ss_hot_low | ss | 1.71 V | 85 C | low |
| ff_hot_low | ff | 1.71 V | 85 C | high |
| ff_cold_high | ff | 1.89 V | -40 C | high |
| ss_cold_rclow | ss | 1.71 V | -40 C | low |
| ff_hot_rchigh | ff | 1.89 V | 85 C | high |
| fs_hot_rchigh | fs | 1.71 V | 85 C | high |
| sf_typ, fs_typ | sf, fs | 1.8 V | 27 C | typical |
| sf_cold, fs_cold | sf, fs | 1.71 V | -40 C | typical |
| sf_hot, fs_hot | sf, fs | 1.71 V | 85 C | typical |

`make crossings` repeats the whole set, the two tones included, in about an hour on 8 cores. To run
one bench at one crossing, use `signoff sim benches/char.toml BENCH --corner NAME`. The dc bench
needs `--at temp=` with the crossing's own temperature, because the locked dc rows run every corner
at -40 and 85 C and would replace it.

## Results

Each row is one corner, and each figure comes from the command of its column in the table after this
one, run at that row's corner. The first three rows are the sign-off corners, for comparison.

| Corner | Conditions | Least stack margin, mV | Reference, mV | vbc sink, mV | R_out, Mohm | Lane delay, ps | Skew, ps | Crossing, V | Mux hold, ps | INL, LSB | DNL, LSB | Full scale, % | Settling, ps | Start-up, ns |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt, 1.8 V, 27 C | 128 src | 128 | 157 | 46.3 | 144.2 | 2.54 | 0.104 | 122 | 0.128 | 0.170 | 1.31 | 342.4 | 1035 |
| ss_cold | ss, 1.71 V, -40 C, RC high | 106 src | 104 | 16 | 37.0 | 180.1 | 4.50 | 0.091 | 148 | 0.127 | 0.168 | 1.53 | 393.2 | 1045 |
| ff_hot | ff, 1.89 V, 85 C, RC low | 114 sw | 129 | 327 | 36.1 | 122.7 | 1.09 | 0.151 | 102 | 0.129 | 0.170 | 1.29 | 308.4 | 1017 |
| ss_hot_low | ss, 1.71 V, 85 C, RC low | 107 src | 103 | 99 | 28.6 | 182.4 | 3.53 | 0.088 | 151 | 0.101 | 0.104 | 0.77 | 414.7 | 1046 |
| ff_hot_low | ff, 1.71 V, 85 C, RC high | 72 sw | 150 | 118 | 32.8 | 141.4 | 2.10 | 0.134 | 116 | 0.105 | 0.106 | 0.82 | 358.7 | 1052 |
| ff_cold_high | ff, 1.89 V, -40 C, RC high | 146 src | 151 | 217 | 61.9 | 112.8 | 5.66 | 0.109 | 96 | 0.131 | 0.133 | 1.02 | 294.1 | 1024 |
| ss_cold_rclow | ss, 1.71 V, -40 C, RC low | 78 src | 76 | 49 | 29.3 | 180.1 | 4.53 | 0.091 | 148 | 0.125 | 0.129 | 0.97 | 382.1 | 1042 |
| ff_hot_rchigh | ff, 1.89 V, 85 C, RC high | 92 sw | 179 | 267 | 45.6 | 122.8 | 1.11 | 0.151 | 102 | 0.105 | 0.107 | 0.85 | 323.4 | 1034 |
| sf_typ | sf, 1.8 V, 27 C | 117 src | 117 | 104 | 42.9 | 147.0 | 3.38 | 0.093 | 124 | 0.113 | 0.116 | 1.40 | 356.4 | 1047 |
| fs_typ | fs, 1.8 V, 27 C | 137 src | 136 | 210 | 40.9 | 143.5 | 2.08 | 0.130 | 118 | 0.113 | 0.115 | 1.44 | 336.1 | 1023 |
| sf_cold | sf, 1.71 V, -40 C | 72 src | 73 | 21 | 27.7 | 162.9 | 4.80 | 0.095 | 133 | 0.127 | 0.131 | 1.59 | 367.0 | 1043 |
| fs_cold | fs, 1.71 V, -40 C | 110 src | 110 | 108 | 39.9 | 151.4 | 3.29 | 0.099 | 128 | 0.128 | 0.130 | 1.61 | 340.7 | 1032 |
| sf_hot | sf, 1.71 V, 85 C | 108 cas | 111 | 61 | 29.6 | 160.2 | 2.55 | 0.091 | 136 | 0.103 | 0.106 | 1.27 | 394.3 | 1058 |
| fs_hot | fs, 1.71 V, 85 C | 32 sw | 136 | 160 | 27.6 | 160.0 | 2.35 | 0.137 | 128 | 0.104 | 0.105 | 1.32 | 375.6 | 1036 |
| fs_hot_rchigh | fs, 1.71 V, 85 C, RC high | 20.5 sw | 162 | 128 | 31.0 | 152.3 | 1.45 | 0.185 | 122 | 0.104 | 0.105 | 1.32 | 370.3 | 1049 |

| Column | Bench figure | Command |
|---|---|---|
| Least stack margin | least V_SD - V_dsat of any cell's source, cascode or on switch at codes 0 and 63 (sat_margin_mv), and which device | `signoff sim benches/char.toml margins --schematic --corner NAME` |
| Reference | sat_ref_mv, the reference source and cascode | the same run |
| vbc sink | sat_sink_mv, the NMOS that sinks the cascode-bias current | the same run |
| R_out | r_out_mohm, one unit at its worst drain level | `signoff sim benches/char.toml unit --corner NAME` |
| Lane delay, skew, crossing, mux hold | lane_delay_worst_ps, skew_ps, cross_v_worst, mux_hold_ps; lane_errors was 0 and reset_lanes_zero 1 at every corner | `signoff sim benches/char.toml lane --corner NAME` |
| INL, DNL, full scale | inl_lsb, dnl_lsb, fs_error_pct, worst of 8 samples | `signoff sim benches/char.toml dc --corner NAME --samples 8 --at temp=T` |
| Settling | settle_ps; code_errors was 0 at every corner | `signoff sim benches/char.toml step --corner NAME` |
| Start-up | the latest of t_vbp_ns, t_vbc_ns, t_ifs_ns | `signoff sim benches/char.toml startup --corner NAME` |

The fs_hot_rchigh row was run later, on commit 438d915, whose lanes have the NOR drivers (its
margins, unit, dc and start-up figures do not involve the lanes). The dc figures of tt, ss_cold
and ff_hot are the sign-off runs instead: signoff/dac.toml with the
extracted core, 16 samples, worst of -40 and 85 C (`signoff run signoff/dac.toml`, commit 1c5e44a).
The step bench was run at every corner, although the crossings called for it only at the worst one.

## What the crossings show

Every row that these benches judge holds at every crossing. INL is at most 0.131 LSB (limit 0.5),
DNL at most 0.170 LSB (0.3), the full-scale error at most 1.61 % (3 %) and settling at most
414.7 ps (600 ps), with no code error. Every saturation margin is positive. The mux select moves at
least 96 ps after the retiming edge (target 40 ps), and the gates cross at most 0.151 V above vss
(target 0.2 V).

The tightest cases are these:

- Settling is slowest at ss_hot_low (414.7 ps), 22 ps behind ss_cold although its passives are the
  low ones.
- The X cells' on switch has the least margin at fs_hot, 32 mV, and 22 mV as the worst of 8 mismatch
  samples, and at fs_hot_rchigh, 20.5 mV (10.3 mV over 8 samples). The low-V_T switch's V_SG, and
  with it the common node, is lowest there. The bias block cannot move it, because the switch's
  gate sits at vss. Why this is safe is explained in its own section below.
- The sources have the least margin at sf_cold (72 mV, 60 mV over 8 samples) and ss_cold_rclow
  (78 mV, 64 mV). At these corners vbc is pinned at 0.10-0.13 V by the cascodes' large V_SG, and the
  NMOS that sinks the bias current from vbc needs about 4 kT/q, so the sources' V_SD cannot rise
  further without that sink leaving saturation (21 mV left at sf_cold).
- With the inverter drivers of commit 1c5e44a, lane skew is 2.54 ps at tt, inside its 3 ps target,
  and grows to 4.5-5.7 ps at the cold corners (ss_cold, ss_cold_rclow, sf_cold, ff_cold_high). The
  NOR drivers' figures are in their own section below (1.19 ps at tt, 4.61 ps at ff_cold_high). The tone at the three most skewed crossings
  still reads an error spur of -60.2 dBc (ff_cold_high), -59.5 (sf_cold) and -58.9 (ss_hot_low),
  with SFDR 46.03-46.04 dB (`signoff sim` of signoff/dac.toml's tone with these corners added).

Two blocks were mended for these corners. With the previous bias block the NMOS that sets vbc was in
triode at 11 of the 14 corners above, and the sources' margin fell to 65 mV at sf_cold. The
redesigned cascode-bias branch (ip/dac_bias.sp) keeps that NMOS saturated at every corner and raises
the least source margin to 72 mV. At ss, 1.71 V, 85 C with res and cap high (the ss_cold corner's
hot end in the dc rows) the cascodes keep 86 mV and the reference cascode 100 mV. The lanes were
resized on the extracted core's gate lines (ip/dac_retime.sp), where the first sizes gave 7.6 ps of
skew at tt.

## The X cells' switch margin at fs_hot_rchigh

At fs, 1.71 V, 85 C with res and cap high, the X cells' on switch keeps 20.5 mV of saturation
margin (10.3 mV as the worst of 8 samples) against the 0.1 V that the stack's budget plans, with
250 mV on the cascode below it. The margin was left as it is, because it is safe and no size
can move it:

- In strong inversion the switch's V_dsat is about 0.87 of its overdrive at L 0.35 um, so its
  margin is V_T,sw - V(X) plus about an eighth of the overdrive. Neither W nor L moves it by more
  than a few mV. fs gives the lvt switch its lowest V_T (0.18 V, against 0.46 V at tt) while the
  passives high put X at its highest (0.24 V).
- A raised switch-gate low level (vgl above vss) would take the same voltage from every cascode,
  which keeps only 108 mV at sf_hot.
- The switch stands on a cascode that keeps 250 mV, so the cell's output resistance does not
  depend on it. The unit bench reads R_out 31.0 Mohm (budget 1 Mohm), and the dc bench over 8
  samples at 85 C reads INL 0.104 LSB, DNL 0.105 LSB and a full-scale error of 1.32 %.
- The step reads settle_ps 370.3 with no code error, and the tone an error spur of -56.98 dBc
  (SFDR 46.03 dB), the least of any corner run but 7 dB inside the -50 dBc of the error_spur row.
  In RZ the tone reads -63.04 dBc there.

Commands: `signoff sim benches/char.toml margins --schematic --corner fs_hot_rchigh --samples 8`,
`unit`, `dc --samples 8 --at temp=85` and `step` at fs_hot_rchigh, and the tone with the deck and
script of signoff/dac.toml's tone bench (circuit of commit 438d915).

## NOR drivers, before and after

Each lane's drivers became NORs of q and z for the return-to-zero mode. With rz low, z is held
low and the NOR acts as the inverter it replaced, but its series pull-up and the z nfet's drain
move every edge, so the lanes were re-sized on the extracted gate lines (doc/failures.md has the
attempts). The table gives the lane bench's NRZ figures (rz low until 29.5 ns in that bench)
with the inverters (commit a7264f5), the first NOR sizes (461026c, sign-off corners only) and
the sizes of commit 438d915, at the sign-off corners and the cold crossings.

| Corner | Skew, ps | Worst lane delay, ps | Crossing, V | Mux hold, ps | Common node, mV |
|---|---|---|---|---|---|
| tt | 2.54 / 2.08 / 1.19 | 144.2 / 137.2 / 137.8 | 0.104 / 0.124 / 0.145 | 122.4 / 117.3 / 117.2 | 54.4 / 45.2 / 45.4 |
| ss_cold | 4.50 / 2.94 / 1.71 | 180.2 / 171.6 / 172.4 | 0.091 / 0.098 / 0.100 | 148.0 / 140.6 / 140.4 | 47.0 / 44.5 / 44.7 |
| ff_hot | 1.09 / 2.57 / 1.61 | 122.7 / 117.3 / 116.7 | 0.151 / 0.170 / 0.192 | 101.6 / 97.5 / 97.4 | 52.3 / 38.3 / 38.5 |
| ff_cold_high | 5.66 / - / 4.61 | 112.8 / - / 106.6 | 0.109 / - / 0.142 | 96.3 / - / 91.5 | 51.7 / - / 46.1 |
| ss_cold_rclow | 4.53 / - / 1.75 | 180.1 / - / 172.4 | 0.091 / - / 0.100 | 148.0 / - / 140.4 | 46.6 / - / 44.2 |
| sf_cold | 4.80 / - / 2.40 | 162.9 / - / 155.9 | 0.095 / - / 0.097 | 132.6 / - / 126.0 | 42.6 / - / 44.3 |
| fs_cold | 3.29 / - / 2.11 | 151.4 / - / 145.2 | 0.099 / - / 0.132 | 128.2 / - / 122.6 | 53.1 / - / 47.9 |

The step and tone benches of signoff/dac.toml at the sign-off corners read:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| settle_ps, inverters / first NOR / now | 342.4 / 339.0 / 333.6 | 393.2 / 395.6 / 390.0 | 308.4 / 300.2 / 294.2 |
| cn_excursion_mv | 69.0 / 72.0 / 50.2 | 73.8 / 76.6 / 57.2 | 78.2 / 75.9 / 51.8 |
| error_spur_dbc | -59.10 / -58.85 / -62.16 | -60.50 / -57.87 / -63.22 | -56.63 / -57.31 / -60.11 |

The inverters' settle_ps are CI's on commit 907afee, whose circuits are those of a7264f5. Every
other figure is a `signoff sim signoff/dac.toml` run of the commit named, with the extracted
core. The first NOR sizes kept the skew, but cost 2.6 dB of error spur at ss_cold and 3 mV of
common-node excursion. The binary lanes' stronger pull-ups win back both and more, and raise their
crossing, which stays under 0.2 V at every corner (0.192 V at ff_hot, 0.185 V at fs_hot).

## Both modes at the crossings

The z gate was rebuilt so that nothing after its replica toggles with rz low and no node sits
between two series pfets (doc/design.md), and the lane bench was split into lane (NRZ) and
lane_rz (RZ from reset). The margins bench ran at every crossing on commit c071287 (the X
switch margin column). Once the replica's load had become a kit MIM capacitor, both lane benches
and both tones ran at every crossing on commit 97422bb, extracted core, with the decks and
scripts of signoff/dac.toml's benches (`signoff sim benches/char.toml lane lane_rz tone tone_rz
--corner NAME`). With rz low the replica is still, and the NRZ columns read as on c071287 within
0.01 dB. The sign-off corners' rows are the tones and the lane_rz bench of the clean-clone CI of
97422bb, and the lane bench at those corners on c071287.

| Corner | NRZ error spur, dBc (bin) | RZ error spur, dBc (bin) | NRZ SFDR, dB | RZ SFDR, dB | Skew, ps | Crossing, V | z margin, ps | Width skew, ps | X switch margin, mV |
|---|---|---|---|---|---|---|---|---|---|
| tt | -62.13 (62) | -66.12 (45) | 46.11 | 46.15 | 1.21 | 0.150 | 175.1 | 1.02 | 300.6 |
| ss_cold | -63.49 (35) | -61.95 (33) | 46.03 | 46.12 | 1.79 | 0.104 | 206.1 | 1.08 | 503.1 |
| ff_hot | -60.25 (62) | -60.44 (33) | 46.03 | 46.21 | 1.57 | 0.197 | 154.2 | 1.03 | 114.2 |
| ss_hot_low | -62.26 (35) | -54.79 (33) | 46.03 | 46.26 | 1.52 | 0.139 | 225.6 | 1.18 | 284.0 |
| ff_hot_low | -60.44 (35) | -66.20 (35) | 46.02 | 46.30 | 2.76 | 0.174 | 174.3 | 1.18 | 71.8 |
| ff_hot_rchigh | -59.51 (35) | -60.13 (62) | 46.03 | 45.98 | 1.61 | 0.197 | 154.1 | 1.02 | 91.9 |
| sf_hot | -61.62 (35) | -54.87 (33) | 46.03 | 46.37 | 1.53 | 0.131 | 195.1 | 1.12 | 321.1 |
| fs_hot | -57.70 (35) | -57.41 (33) | 46.02 | 46.13 | 1.32 | 0.189 | 199.3 | 1.26 | 30.9 |
| fs_hot_rchigh | -57.06 (35) | -56.68 (33) | 46.01 | 46.37 | 1.36 | 0.189 | 199.1 | 1.27 | 19.2 |
| ff_cold_high | -60.70 (62) | -60.11 (33) | 46.05 | 45.85 | 4.66 | 0.146 | 131.1 | 0.77 | 328.9 |
| ss_cold_rclow | -63.48 (62) | -57.38 (35) | 46.04 | 46.18 | 1.82 | 0.104 | 206.4 | 1.02 | 525.4 |
| sf_cold | -62.27 (35) | -55.58 (33) | 45.98 | 46.29 | 2.37 | 0.101 | 177.6 | 0.99 | 562.2 |
| fs_cold | -62.34 (62) | -56.54 (33) | 46.05 | 46.29 | 2.14 | 0.137 | 179.0 | 1.05 | 269.8 |
| sf_typ | -62.22 (62) | -62.94 (33) | 46.03 | 46.24 | 1.28 | 0.123 | 174.4 | 1.00 | 443.7 |
| fs_typ | -61.79 (62) | -64.04 (33) | 46.10 | 46.38 | 1.14 | 0.179 | 176.8 | 1.03 | 151.5 |

The error spurs are tone.error_spur_dbc and tone_rz.error_spur_dbc (scripts/sfdr.py, with
--rz for RZ), skew and crossing the lane bench's skew_ps and cross_v_worst, z margin and width
skew the lane_rz bench's z_margin_ps and rz_width_skew_ps, and the X switch margin the margins
bench's sat_sw_x_mv (the X cells' on switch at codes 0 and 63). lane_errors and rz_lane_errors
were 0 and reset_lanes_zero 1 at every corner.

Every crossing holds the error spur rows (-50 dBc) in both modes, the z margin (20 ps) and the
widths (2 ps). The worst NRZ error spur is -57.06 dBc at fs_hot_rchigh, where the X switches keep
19.2 mV on the extracted core (20.5 mV on the schematic, see above). The worst RZ error spur is
-54.89 dBc at sf_hot, at bin 33 (fs/2 - f0), which is the A/B alternation of the RZ gain: RZ is
worse than NRZ at seven of the twelve crossings, at bin 33 in all of them but ss_cold_rclow (bin
29). The z margin is least at ff_cold_high (131.2 ps), where the skew is largest (4.66 ps, against
its 3 ps target at tt). The crossing is highest at ff_hot_rchigh, 0.197 V against the 0.2 V rule.
The retime's highest node was not read at the crossings (scripts/rails.py came in later); at ff_hot
it stands 184 mV over dvdd (design review W3).

## Start-up

The startup bench ramps avdd from 0 V to its corner value in 1 us and draws the reference out of
iref through a kit NMOS mirror fed from an ideal current source, with dac_bias and the core held at
code 63. It prints the time from the start of the ramp at which vbp, vbc and the full-scale current
enter, and stay within, 1 % of their final values. The latest of the three is 1045 ns at ss_cold and
1017 ns at ff_hot (extracted core), so the bias settles within 60 ns of the end of the ramp at every
corner above. The final full-scale current at ss_cold is 3.82 mA, because the bench's NMOS mirror loses
current at the iref pin's 0.32 V; the DAC's own full-scale error is the dc bench's figure.
