# Corners at their crossings

The sign-off corners pair slow transistors with the cold end, the low supply and high-value passives
(ss_cold), and fast transistors with the hot end, the high supply and low-value passives (ff_hot).
The crossings pair them the other way: slow transistors hot, fast transistors at the low supply or
cold, the passives at the corner opposite the transistors, and the skewed processes sf and fs. Each
block's shortest bench was run once at every crossing, outside CI, on the schematic of every block
(benches/char.toml lists no layout), with the bias block of this revision (ip/dac_bias.sp).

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

`make crossings` repeats the whole set in about 15 minutes on 8 cores. To run one bench at one
crossing, use `signoff sim benches/char.toml BENCH --corner NAME`. The dc bench needs `--at temp=`
with the crossing's own temperature, because the locked dc rows run every corner at -40 and 85 C and
would replace it. The margins bench reads device names, so it runs with `--schematic`.

## Results

Each row is one corner, and each figure comes from the command of its column in the table after this
one, run at that row's corner. The first three rows are the sign-off corners, for comparison.

| Corner | Conditions | Least stack margin, mV | Reference, mV | vbc sink, mV | R_out, Mohm | Lane delay, ps | Skew, ps | Crossing, V | Mux hold, ps | INL, LSB | DNL, LSB | Full scale, % | Settling, ps | Start-up, ns |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt, 1.8 V, 27 C | 128 src | 128 | 157 | 46.3 | 138.7 | 2.08 | 0.102 | 122 | 0.106 | 0.142 | 1.38 | 313.3 | 1036 |
| ss_cold | ss, 1.71 V, -40 C, RC high | 106 src | 104 | 16 | 37.0 | 173.7 | 1.83 | 0.093 | 147 | 0.105 | 0.141 | 1.60 | 363.6 | 1044 |
| ff_hot | ff, 1.89 V, 85 C, RC low | 114 sw | 129 | 327 | 36.1 | 118.8 | 3.71 | 0.137 | 101 | 0.106 | 0.143 | 1.21 | 276.3 | 1022 |
| ss_hot_low | ss, 1.71 V, 85 C, RC low | 107 src | 103 | 99 | 28.6 | 175.9 | 2.36 | 0.082 | 151 | 0.083 | 0.102 | 0.93 | 385.7 | 1046 |
| ff_hot_low | ff, 1.71 V, 85 C, RC high | 72 sw | 150 | 118 | 32.8 | 137.0 | 4.99 | 0.125 | 115 | 0.088 | 0.099 | 0.86 | 325.4 | 1053 |
| ff_cold_high | ff, 1.89 V, -40 C, RC high | 146 src | 151 | 217 | 61.9 | 106.6 | 3.04 | 0.105 | 96 | 0.109 | 0.124 | 1.07 | 268.2 | 1026 |
| ss_cold_rclow | ss, 1.71 V, -40 C, RC low | 78 src | 76 | 49 | 29.3 | 173.7 | 1.82 | 0.094 | 147 | 0.102 | 0.127 | 1.15 | 351.6 | 1041 |
| ff_hot_rchigh | ff, 1.89 V, 85 C, RC high | 92 sw | 179 | 267 | 45.6 | 118.9 | 3.75 | 0.137 | 101 | 0.088 | 0.100 | 0.89 | 292.7 | 1037 |
| sf_typ | sf, 1.8 V, 27 C | 117 src | 117 | 104 | 42.9 | 141.1 | 1.51 | 0.091 | 123 | 0.096 | 0.123 | 0.98 | 326.2 | 1047 |
| fs_typ | fs, 1.8 V, 27 C | 137 src | 136 | 210 | 40.9 | 138.3 | 2.48 | 0.116 | 118 | 0.099 | 0.098 | 0.99 | 307.5 | 1025 |
| sf_cold | sf, 1.71 V, -40 C | 72 src | 73 | 21 | 27.7 | 156.1 | 1.46 | 0.100 | 132 | 0.107 | 0.138 | 1.08 | 334.1 | 1043 |
| fs_cold | fs, 1.71 V, -40 C | 110 src | 110 | 108 | 39.9 | 145.1 | 2.36 | 0.096 | 128 | 0.112 | 0.111 | 1.10 | 313.1 | 1032 |
| sf_hot | sf, 1.71 V, 85 C | 108 cas | 111 | 61 | 29.6 | 154.7 | 2.45 | 0.086 | 135 | 0.087 | 0.112 | 0.88 | 363.1 | 1057 |
| fs_hot | fs, 1.71 V, 85 C | 32 sw | 136 | 160 | 27.6 | 154.6 | 3.60 | 0.116 | 127 | 0.091 | 0.090 | 0.91 | 343.5 | 1037 |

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
extracted core, 16 samples, worst of -40 and 85 C (`signoff sim signoff/dac.toml dc --corner tt
--samples 16`). The step bench was run at every corner, although the crossings called for it only at
the worst one.

## What the crossings show

Every row that these benches judge holds at every crossing. INL is at most 0.112 LSB (limit 0.5),
DNL at most 0.138 LSB (0.3), the full-scale error at most 1.15 % (3 %) and settling at most
385.7 ps (600 ps), with no code error. Every saturation margin is positive. The mux select moves at least
96 ps after the retiming edge (target 40 ps), and the gates cross at most 0.137 V above vss (target
0.2 V).

The tightest cases are these:

- Settling is slowest at ss_hot_low (385.7 ps), 22 ps behind ss_cold although its passives are the
  low ones. Its lanes account for 2 ps of that.
- The X cells' on switch has the least margin at fs_hot, 32 mV, and 22 mV as the worst of 8 mismatch
  samples. The low-V_T switch's V_SG, and with it the common node, is lowest there. The bias block
  cannot move it, because the switch's gate sits at vss.
- The sources have the least margin at sf_cold (72 mV, 60 mV over 8 samples) and ss_cold_rclow
  (78 mV, 64 mV). At these corners vbc is pinned at 0.10-0.13 V by the cascodes' large V_SG, and the
  NMOS that sinks the bias current from vbc needs about 4 kT/q, so the sources' V_SD cannot rise
  further without that sink leaving saturation (21 mV left at sf_cold).
- Lane skew exceeds 3 ps at ff_hot_low (4.99 ps), ff_hot_rchigh (3.75 ps) and fs_hot (3.60 ps), as
  it does at ff_hot (3.71 ps). The 3 ps target is set at tt, where it is 2.08 ps. The lanes were
  sized against the cells' estimated wire loads, which have been removed, so they are not re-tuned
  until the extracted core's loads are in the lane bench.

One block was mended for these corners. With the previous bias block the NMOS that sets vbc was in
triode at 11 of the 14 corners above, and the sources' margin fell to 65 mV at sf_cold. The
redesigned cascode-bias branch (ip/dac_bias.sp) keeps that NMOS saturated at every corner and raises
the least source margin to 72 mV. At ss, 1.71 V, 85 C with res and cap high (the ss_cold corner's
hot end in the dc rows) the cascodes keep 86 mV and the reference cascode 100 mV.

## Start-up

The startup bench ramps avdd from 0 V to its corner value in 1 us and draws the reference out of
iref through a kit NMOS mirror fed from an ideal current source, with dac_bias and the core held at
code 63. It prints the time from the start of the ramp at which vbp, vbc and the full-scale current
enter, and stay within, 1 % of their final values. At ss_cold these are 998, 1045 and 959 ns, and at
ff_hot 997, 1022 and 932 ns, so the bias settles within 60 ns of the end of the ramp at every corner
above. The final full-scale current at ss_cold is 3.82 mA, because the bench's NMOS mirror loses
current at the iref pin's 0.32 V; the DAC's own full-scale error is the dc bench's figure.
