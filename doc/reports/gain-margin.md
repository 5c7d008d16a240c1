# Gain margin at 1.08 V

With each load's gate on its own drain, the refined core met row 1 after extraction by 0.03 dB
at ff_lv_hot (18.03 dB, signoff run of 2026-12-24 07:37 UTC). The diode's V_GS takes the headroom
that a larger I_L would give the cascode, since VDD = V_SD5 + V_SD7 + V_GS9. Each load now takes
its gate from a level shift: a PMOS source MLSk at vbp1, a copy of M11's density, feeds an rppd
RLSk from the load's gate g9 (g10) to its output, so that V(out) = V_GS9 - I_LS R_LS. The shift's
current flows on through the load, so the load carries I_L + I_LS and I_L is read from the
cascode M7 (M8) in every bench.

## Study of the two ways

`studies/gain_margin/study.py` runs refine's bench (`benches/refine.sp`, the schematic with the
extraction's wiring and the stand-in for `vga_ctrl`) at all ten corners on 241 cases. Every case
starts from the diode-load sizes of commit cc20dbc, moves I_L and M9's width as its name says and
draws its load with the kit's devices: the diode; the resistive share, an rppd of 1 um width from
each output to vss (`share_il<I_L>_w9<um per uA>_l<length>`); or the level shift as the emitter
writes it (`shift_il<I_L>_w9<um per uA>_sq<squares of R_LS>_k<I_LS over ibias>`). The wiring is
that of the 16:56 UTC extraction of the level-shifted layout, 286 fF on each fold node, 61 fF on
each output and 47 fF on each load gate (`design/vga_core.parasitics.json` of that run). The run
ended at 17:08 UTC and took 10.6 minutes on two workers.

A case holds every guard when the cascode keeps 90 mV of V_DS - V_DSAT (50 mV and 40 mV for
mismatch and extraction), the loads 50 mV, the peaking at most 0.8 dB (1 dB less the 0.2 dB that
extraction adds) and tail_match's derived bound at least the 7.77 % of the review of the gain
margin. "rows 1 to 5" is the least relative margin of rows 1 to 5 against the specification's
limits at their worst corners; all figures are the worst over the ten corners and the nine steps,
so both end steps are in them.

| way | cases | holding every guard | best case holding every guard | rows 1 to 5 | gain_max | bw_min | supply | cascode | load | peaking | tail_match bound |
|---|---|---|---|---|---|---|---|---|---|---|---|
| diode | 1 | 0 | (diode, cascode 82 mV) | -0.004 | 17.96 dB | 115.1 MHz | 2.684 mA | 82 mV | 198 mV | 0.00 dB | 9.41 % |
| share | 51 | 25 | share_il5_w90.23_l45 | +0.089 | 18.96 dB | 109.2 MHz | 2.734 mA | 99 mV | 193 mV | 0.00 dB | 7.95 % |
| shift | 189 | 12 | shift_il4_w90.17_sq35_k0.8 | +0.092 | 18.91 dB | 160.9 MHz | 2.725 mA | 130 mV | 53 mV | 0.54 dB | 8.25 % |

Row 5 sets the least margin of both ways' best cases, so the difference between them is small.
The shift holds the larger least margin over rows 1 to 5 and is drawn. It also leaves 61 % of
row 2's limit against 9 % for the share, whose bandwidth falls with the res corners' sheet
resistance (109.2 MHz at ss_lv_hot_rc_best). Without the gate wiring, in an earlier run of the
same grid, the shift's long R_LS (50 to 96 squares at 0.25 to 0.45 ibias) held every guard at up
to 19.6 dB; the extraction's 47 fF on each gate makes such a load peak by 1.4 to 4 dB, and only the
short R_LS at 0.8 to 1.1 ibias keeps the peaking under 1 dB. This is finding g4 of the review.

The tables below repeat `studies/gain_margin/study.py --tables` of that run: each way's best
cases, then every corner of each way's best case that holds every guard.

#### diode: 1 cases, 0 holding every guard

| case | rows 1 to 5 | gain_max dB | bw_min MHz | supply mA | cascode mV | load mV | peaking dB | tail_match % | guards |
|---|---|---|---|---|---|---|---|---|---|
| diode | -0.004 | 17.96 | 115.1 | 2.684 | 82 | 198 | 0.00 | 9.41 | missed |

#### share: 51 cases, 25 holding every guard

| case | rows 1 to 5 | gain_max dB | bw_min MHz | supply mA | cascode mV | load mV | peaking dB | tail_match % | guards |
|---|---|---|---|---|---|---|---|---|---|
| share_il5_w90.23_l45 | +0.089 | 18.96 | 109.2 | 2.734 | 99 | 193 | 0.00 | 7.95 | held |
| share_il5_w90.24_l40 | +0.089 | 18.88 | 109.5 | 2.734 | 114 | 187 | 0.00 | 7.94 | held |
| share_il5_w90.25_l35 | +0.089 | 18.82 | 109.4 | 2.734 | 131 | 181 | 0.00 | 7.87 | held |
| share_il5.5_w90.2_l50 | +0.080 | 19.25 | 109.3 | 2.759 | 50 | 211 | 0.00 | 7.89 | missed |
| share_il5.5_w90.2_l40 | +0.076 | 19.38 | 107.6 | 2.759 | 68 | 205 | 0.00 | 7.61 | missed |

#### shift: 189 cases, 12 holding every guard

| case | rows 1 to 5 | gain_max dB | bw_min MHz | supply mA | cascode mV | load mV | peaking dB | tail_match % | guards |
|---|---|---|---|---|---|---|---|---|---|
| shift_il4_w90.17_sq35_k0.8 | +0.092 | 18.91 | 160.9 | 2.725 | 130 | 53 | 0.54 | 8.25 | held |
| shift_il4.5_w90.17_sq35_k0.8 | +0.083 | 18.94 | 168.5 | 2.750 | 109 | 60 | 0.66 | 8.27 | held |
| shift_il4.5_w90.17_sq25_k1.1 | +0.078 | 18.70 | 152.5 | 2.765 | 94 | 69 | 0.01 | 8.50 | held |
| shift_il4_w90.16_sq50_k0.3 | +0.100 | 19.57 | 163.0 | 2.700 | 70 | 132 | 1.39 | 7.67 | missed |
| shift_il4_w90.17_sq50_k0.3 | +0.100 | 19.32 | 169.0 | 2.700 | 84 | 127 | 1.58 | 7.90 | missed |

#### share_il5_w90.23_l45 at every corner

| corner | gain_max dB | gain_min dB | bw_min MHz | bw_spread % | noise nV/rtHz | supply mA | cascode mV | load mV | peaking dB | I_L uA |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 20.22 | -10.72 | 134.6 | 1.04 | 2.93 | 2.608 | 298 | 279 | 0.00 | 120.2 |
| ss_lv_cold | 21.25 | -9.80 | 134.3 | 1.33 | 2.55 | 2.468 | 156 | 342 | 0.00 | 113.5 |
| ss_lv_hot | 20.38 | -10.73 | 112.8 | 1.40 | 3.27 | 2.493 | 99 | 286 | 0.00 | 114.5 |
| ff_hv_cold | 19.79 | -11.06 | 150.4 | 0.82 | 2.84 | 2.734 | 477 | 252 | 0.00 | 126.5 |
| ff_hv_hot | 19.31 | -11.78 | 124.5 | 0.98 | 3.57 | 2.723 | 424 | 196 | 0.00 | 125.6 |
| sf_lv_hot | 19.89 | -11.12 | 115.6 | 1.23 | 3.38 | 2.554 | 131 | 261 | 0.00 | 117.3 |
| fs_lv_cold | 20.28 | -10.71 | 142.6 | 1.18 | 2.60 | 2.529 | 228 | 272 | 0.00 | 116.7 |
| ff_lv_hot | 18.96 | -12.13 | 122.4 | 1.14 | 3.43 | 2.609 | 204 | 193 | 0.00 | 120.5 |
| ss_lv_hot_rc_best | 20.27 | -10.80 | 109.2 | 1.30 | 3.32 | 2.507 | 137 | 279 | 0.00 | 114.4 |
| ff_lv_hot_rc_worst | 19.03 | -12.08 | 125.9 | 1.10 | 3.40 | 2.595 | 168 | 198 | 0.00 | 120.4 |

#### shift_il4_w90.17_sq35_k0.8 at every corner

| corner | gain_max dB | gain_min dB | bw_min MHz | bw_spread % | noise nV/rtHz | supply mA | cascode mV | load mV | peaking dB | I_L uA |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 20.05 | -11.14 | 217.6 | 1.41 | 3.87 | 2.599 | 351 | 150 | 0.24 | 96.3 |
| ss_lv_cold | 20.98 | -10.11 | 225.4 | 1.44 | 3.47 | 2.459 | 217 | 210 | 0.54 | 91.0 |
| ss_lv_hot | 20.28 | -10.89 | 175.6 | 1.75 | 4.25 | 2.484 | 137 | 159 | 0.06 | 91.8 |
| ff_hv_cold | 19.67 | -11.22 | 243.4 | 0.99 | 3.71 | 2.725 | 533 | 125 | 0.26 | 101.4 |
| ff_hv_hot | 19.37 | -11.77 | 182.7 | 1.36 | 4.42 | 2.714 | 453 | 78 | 0.00 | 100.7 |
| sf_lv_hot | 19.74 | -11.34 | 175.9 | 1.68 | 4.32 | 2.545 | 157 | 145 | 0.00 | 93.9 |
| fs_lv_cold | 20.07 | -10.97 | 234.8 | 1.41 | 3.56 | 2.520 | 286 | 145 | 0.42 | 93.6 |
| ff_lv_hot | 18.91 | -12.24 | 179.2 | 1.61 | 4.38 | 2.600 | 225 | 84 | 0.00 | 96.6 |
| ss_lv_hot_rc_best | 19.84 | -11.29 | 160.9 | 2.00 | 4.11 | 2.498 | 130 | 189 | 0.00 | 91.5 |
| ff_lv_hot_rc_worst | 19.15 | -12.02 | 193.0 | 1.31 | 4.60 | 2.586 | 232 | 53 | 0.20 | 96.7 |


## The drawn shift

`katis refine vga_core` sizes the shift with the rest (two variables, I_LS over ibias and R_LS's
squares), and `design/vga_core.sizing.md` names what set them. The committed point is refine's
attempt 19 (`doc/reports/refine.md`, section "Attempts with the level shift").

| part | size | why |
|---|---|---|
| MLS1, MLS2 | 2 fingers of 6.69 um by 1.95 um each, at vbp1 | M11's density at I_LS = 0.76 ibias, 16.7 uA |
| RLS1, RLS2 | rppd 0.5 um by 17 um, 34 squares, 8.84 kohm | V_LS = 148 mV, the cascode's headroom at ss_lv_hot_rc_best against the peaking |
| M9, M10 | 2 fingers of 1.935 um by 0.7 um | row 2 with the load at I_L + I_LS |
| MT1, MT2, MTD1, MTD2 | fingers of 8.8 um by 4 um | tail_match (see below) |

With ibias 22 uA, N = 20 and I_L = 4.5 ibias (99 uA), the core draws 2.630 mA at ff_hv_cold with
the stand-in's 0.329 mA. The shift costs 33 uA of it.

The shift makes the load inductive: the gate follows the output through R_LS and the gate's
capacitance, 47 fF of it wiring. Refine's bench therefore carries the extraction's wiring on g9 and
g10, holds the peaking 0.2 dB under its row for what the extraction adds beyond that (1.06 dB
extracted against 0.90 dB on the bench at ss_lv_cold, attempt 13's layout), and also simulates
ff at 1.32 V and 0 C with the passives at wcs, where the crossings below found the most peaking.
In the layout the load, RLS1, RLS2 and the shift's sources sit side by side, which took the gate
wiring from 63 fF to 47 fF.

Raising the gain lifted the bottom gain with it, and tail_match's bound, the net tail difference at
which gain_min reaches -6 dB, fell under the extracted core's mean + 3 sigma (8.46 % and then
9.00 % against bounds of 7.8 %, signoff runs of 16:25 and 17:10 UTC). Twice the tails' width alone
moved that sigma little (1.12 to 1.06 % of I_B on the schematic), because the references' gm/ID
rose as their density fell. Twice the width and the length, at the same density, took it from
1.10 to 0.64 %, and the gm/ID tables now reach 4 um for the tails' model.

## Refine's guards

The guards that stand for a binding row are never set aside: row 5 at 3 mA, gain_polarity,
tail_match, the cascode's, the tails' and the loads' saturation, and the peaking. A point that
misses one is never taken, and where no evaluated point holds them all refine stops and names
them. Only I_L's window and the lever may be set aside, and the why-report prints their best
figures (I_L's window: 17.0 % at ff_hv_cold). tail_match's upper figure is the extracted core's
mean + 3 sigma, its sigma scaled as one over the root of ibias. `tests/test_refine.py` holds a
point just past each guard, two guards missed in both orders and missing figures.

## After extraction

`signoff run signoff/vga.toml` on the present layout, which has p+ ties between the tail's rows
and across the quad's centre for the kit's latch-up rule LU.b, ended at 00:56 UTC on 2026-12-26
(about 4.5 minutes on eight cores, beside other runs) with SIGNOFF OPEN, every row of `vga_core`
met and only `vga_ctrl`'s rows open for its layout. Every figure below is the worst over the nine
steps. The run of 18:35 UTC on 2026-12-24, on the layout without those ties, differs from it in
the first table by at most 0.03 dB in gain and peaking, 0.2 MHz in bandwidth, 0.01 % in spread,
0.01 nV/rtHz in noise, and not at all in supply current and load margin, as printed.

| corner | gain_max dB | gain_min dB | bw_min MHz | bw_spread % | noise nV/rtHz | supply mA | peaking dB | peaking, passives crossed, dB | load margin mV |
|---|---|---|---|---|---|---|---|---|---|
| tt | 20.89 | -9.99 | 205.2 | 1.14 | 3.52 | 2.510 | 0.25 | 0.54 | 169 |
| ss_lv_cold | 21.75 | -9.31 | 212.5 | 1.29 | 3.16 | 2.373 | 0.54 | 0.04 | 230 |
| ss_lv_hot | 20.87 | -10.17 | 165.9 | 1.66 | 3.97 | 2.398 | 0.07 | 0.00 | 180 |
| ff_hv_cold | 20.66 | -10.12 | 228.7 | 0.86 | 3.33 | 2.630 | 0.24 | 0.95 | 143 |
| ff_hv_hot | 20.14 | -10.67 | 172.7 | 1.20 | 4.11 | 2.622 | 0.00 | 0.26 | 97 |
| sf_lv_hot | 20.37 | -10.56 | 166.6 | 1.50 | 4.03 | 2.458 | 0.01 | 0.13 | 164 |
| fs_lv_cold | 20.99 | -9.94 | 220.8 | 1.19 | 3.22 | 2.431 | 0.41 | 0.75 | 163 |
| ff_lv_hot | 19.23 | -11.53 | 172.7 | 0.71 | 4.17 | 2.510 | 0.00 | 0.28 | 102 |
| ss_lv_hot_rc_best | 20.49 | -10.52 | 151.2 | 1.96 | 3.85 | 2.412 | 0.00 | 0.07 | 206 |
| ff_lv_hot_rc_worst | 18.81 | -11.87 | 190.0 | 0.14 | 4.55 | 2.497 | 0.28 | 0.00 | 75 |

| row | worst | limit |
|---|---|---|
| gain_max | 18.81 dB at ff_lv_hot_rc_worst | at least 18 dB (18.5 dB asked of this issue) |
| mc_yield | 40 of 40 at ss_lv_cold and ss_lv_hot | at least 36 of 40 |
| tail_match | 2.97 to 7.13 %, mean +- 3 sigma at ss_lv_cold (3.34 to 7.02 % on the layout without the ties) | 0 to 7.5 % |
| cascode_headroom_mc, top | 72.7 mV, 68.1 mV at ss_lv_hot | at least 50 mV |
| load_saturation, load_saturation_mc | 74.5 mV at ff_lv_hot_rc_worst, 170.9 mV at ss_lv_hot | at least 50 mV |
| peaking, peaking_crossed | 0.54 dB at ss_lv_cold, 0.95 dB at ff_hv_cold with the passives at wcs | at most 1 dB |
| faults | open_cascode_gate and guard_ring_gap caught, 102 s | |

The output common mode falls by V_LS, 148 mV at the typical sheet resistance; it was not printed in these runs, and the datasheet (issue 34) is to print it.

## Crossings

Outside CI, `studies/gain_margin/crossings.py --jobs 6` ran the `ac` and `idd` benches on the
extracted present layout at nine crossings of the specification's ranges, ending at 01:11 UTC on
2026-12-26 (9 min).
Both crossings at ff, 1.08 V, 85 C ran their 40 mismatch samples.

| crossing | gain_max dB | gain_min dB | bw_min MHz | bw_spread % | peaking dB | supply mA |
|---|---|---|---|---|---|---|
| ss, 1.32 V, 0 C, rc wcs | 21.75 | -9.15 | 221.7 | 0.80 | 0.68 | 2.515 |
| ss, 1.08 V, 0 C, rc bcs | 21.40 | -9.62 | 198.7 | 1.54 | 0.04 | 2.388 |
| ff, 1.08 V, 0 C, rc bcs | 20.51 | -10.36 | 220.9 | 1.15 | 0.18 | 2.498 |
| ff, 1.08 V, 0 C, rc wcs | 20.79 | -10.09 | 233.0 | 0.98 | 0.85 | 2.483 |
| ss, 1.32 V, 85 C, rc wcs | 21.08 | -9.84 | 172.6 | 1.20 | 0.13 | 2.522 |
| ff, 1.32 V, 85 C, rc wcs | 20.44 | -10.39 | 186.2 | 1.02 | 0.25 | 2.611 |
| ff, 1.32 V, 0 C, rc wcs | 20.92 | -9.88 | 240.1 | 0.77 | 0.95 | 2.616 |
| ff, 1.08 V, 85 C, res wcs, cap bcs, 40 samples | 18.23 to 19.17 | | 186.0 to 193.9 | | | 2.497 |
| ff, 1.08 V, 85 C, res bcs, cap wcs, 40 samples | 18.90 to 19.52 | | 168.8 to 176.5 | | | 2.510 |

Every sample at both 40-sample crossings meets rows 1 to 3; none reads gain_max under 18 dB,
against 11 of 40 at res bcs with the diode loads. In the first crossing run, on attempt 16's
sizes, the peaking reached 1.45 dB at ff, 1.32 V, 0 C, rc wcs, 1.32 dB at ff, 1.08 V, 0 C, rc wcs
and 1.14 dB at ss, 1.32 V, 0 C, rc wcs. That case is kept as the row `peaking_crossed` and as a
corner of refine's bench. Noise was not run at the crossings.

## The control's bottom step

`make study-ctrl` on the committed sizes (18:44 UTC, 132 s, every run converged) drives the core's
schematic from `vga_ctrl`'s, both at ibias 22 uA from the sizes files. At vctrl_lo the share
N (I_EXP1 + I_EXP2) / I_B lies inside the window that `design/vga_core.sizing.md` states at four
corners of ten. The floor is 3 sigma of the tails' mismatch (2.22 % of I_B), the ceiling the net
difference at which gain_min reaches -6 dB less the same 3 sigma.

| corner | share % | ceiling % | | gain_min dB | gain_max dB |
|---|---|---|---|---|---|
| tt | 2.33 | 6.16 | inside | -17.13 | 20.63 |
| ss_lv_cold | 1.15 | 5.35 | below the floor | -22.39 | 21.23 |
| ss_lv_hot | 5.65 | 6.19 | inside | -9.46 | 20.69 |
| ff_hv_cold | 1.48 | 6.09 | below the floor | -20.98 | 20.43 |
| ff_hv_hot | 8.35 | 6.63 | above | -6.48 | 20.15 |
| sf_lv_hot | 6.04 | 6.69 | inside | -9.38 | 20.27 |
| fs_lv_cold | 1.23 | 6.21 | below the floor | -22.71 | 20.60 |
| ff_lv_hot | 7.90 | 7.52 | above | -7.79 | 19.22 |
| ss_lv_hot_rc_best | 5.59 | 6.53 | inside | -9.89 | 20.31 |
| ff_lv_hot_rc_worst | 7.92 | 7.82 | above | -8.03 | 18.87 |

The PTAT drive's share at the bottom falls with temperature, so cold samples would turn over and
hot ones lose gain_min's margin; `signoff/pending` keeps it as `katis:row:ctrl_polarity_bound`
for the next issue.
