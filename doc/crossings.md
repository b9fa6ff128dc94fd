# Corners at their crossings

The sign-off corners pair slow transistors with the cold end, the low supply and high-value passives
(ss_cold), and fast transistors with the hot end, the high supply and low-value passives (ff_hot).
The crossings pair them the other way: slow transistors hot, fast transistors at the low supply or
cold, the passives at the corner opposite the transistors, and the skewed processes sf and fs. Each
block's shortest bench was run once at every crossing, outside CI, on the circuit of commit 1c5e44a.
The margins and unit benches read device names, so they ran on the schematic; the lane, dc, step
and startup benches ran with the drawn core's extracted netlist, which benches/char.toml names.

## Corners

The crossings are [[corner]] entries in benches/char.toml. The ss and ff crossings take res and cap
at the corner opposite the transistors; sf and fs keep them typical.

| Name | Process | avdd | Temperature | res, cap |
|---|---|---|---|---|
| ss_hot_low | ss | 1.71 V | 85 C | low |
| ff_hot_low | ff | 1.71 V | 85 C | high |
| ff_cold_high | ff | 1.89 V | -40 C | high |
| ss_cold_rclow | ss | 1.71 V | -40 C | low |
| ff_hot_rchigh | ff | 1.89 V | 85 C | high |
| sf_typ, fs_typ | sf, fs | 1.8 V | 27 C | typical |
| sf_cold, fs_cold | sf, fs | 1.71 V | -40 C | typical |
| sf_hot, fs_hot | sf, fs | 1.71 V | 85 C | typical |

`make crossings` repeats the whole set in about 30 minutes on 8 cores. To run one bench at one
crossing, use `signoff sim benches/char.toml BENCH --corner NAME`. The dc bench needs `--at temp=`
with the crossing's own temperature, because the locked dc rows run every corner at -40 and 85 C and
would replace it. The margins bench reads device names, so it runs with `--schematic`.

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

The dc figures of tt, ss_cold and ff_hot are the sign-off runs instead: signoff/dac.toml with the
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
  samples. The low-V_T switch's V_SG, and with it the common node, is lowest there. The bias block
  cannot move it, because the switch's gate sits at vss.
- The sources have the least margin at sf_cold (72 mV, 60 mV over 8 samples) and ss_cold_rclow
  (78 mV, 64 mV). At these corners vbc is pinned at 0.10-0.13 V by the cascodes' large V_SG, and the
  NMOS that sinks the bias current from vbc needs about 4 kT/q, so the sources' V_SD cannot rise
  further without that sink leaving saturation (21 mV left at sf_cold).
- Lane skew is 2.54 ps at tt, inside its 3 ps target, and grows to 4.5-5.7 ps at the cold corners
  (ss_cold, ss_cold_rclow, sf_cold, ff_cold_high). The tone at the three most skewed crossings
  still reads an error spur of -60.2 dBc (ff_cold_high), -59.5 (sf_cold) and -58.9 (ss_hot_low),
  with SFDR 46.03-46.04 dB (`signoff sim` of signoff/dac.toml's tone with these corners added).

Two blocks were mended for these corners. With the previous bias block the NMOS that sets vbc was in
triode at 11 of the 14 corners above, and the sources' margin fell to 65 mV at sf_cold. The
redesigned cascode-bias branch (ip/dac_bias.sp) keeps that NMOS saturated at every corner and raises
the least source margin to 72 mV. At ss, 1.71 V, 85 C with res and cap high (the ss_cold corner's
hot end in the dc rows) the cascodes keep 86 mV and the reference cascode 100 mV. The lanes were
resized on the extracted core's gate lines (ip/dac_retime.sp), where the first sizes gave 7.6 ps of
skew at tt.

## Start-up

The startup bench ramps avdd from 0 V to its corner value in 1 us and draws the reference out of
iref through a kit NMOS mirror fed from an ideal current source, with dac_bias and the core held at
code 63. It prints the time from the start of the ramp at which vbp, vbc and the full-scale current
enter, and stay within, 1 % of their final values. The latest of the three is 1045 ns at ss_cold and
1017 ns at ff_hot (extracted core), so the bias settles within 60 ns of the end of the ramp at every
corner above. The final full-scale current at ss_cold is 3.82 mA, because the bench's NMOS mirror loses
current at the iref pin's 0.32 V; the DAC's own full-scale error is the dc bench's figure.
