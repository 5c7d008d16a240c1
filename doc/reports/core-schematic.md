# vga_core on the schematic: rows 1 to 6 at every corner

The core's schematic (`cells/vga_core.spice`, emitted from `design/vga_core.sizes.json`) was
measured by the benches `ac`, `noise`, `idd` and `mc` at all ten corners of the specification,
and row 6 and the project rows at 40 mismatch samples at ss_lv_cold and ss_lv_hot. The equations
behind the sizes are in `doc/reports/first-sizes.md`. The tail references were resized with the
layout; `doc/reports/core-extracted.md` gives the present sizes' figures, before and after
extraction.

Run: `signoff run signoff/vga.toml` on the netlist and benches of commit 5f63317, 2026-12-22,
ngspice-45, IHP SG13G2 models, schematic only (vga_core has no layout yet). The figures below
come from `build/signoff/vga/spec/values.csv` of that run and from the per-sample logs under
`build/signoff/vga/spec/mc` and `.../ac`.

## Test conditions

| condition | value |
|---|---|
| load | 0.5 pF per side (`cl`) |
| input common mode | 0.9 V at every corner (`vcm` in each bench) |
| input | differential, 1 V ac (0.5 V on each side) |
| bias reference | 20 uA from vdd into `ibias` |
| control | nine steps, vctrl 0.2 V to 0.8 V |
| `vga_ctrl` | stand-in in the benches only, see below |

`vga_ctrl` is not built yet. Each bench drives `iexp1` (from vdd) and `iexp2` (to ground) with
ideal current sources that follow the generator's intended law, the small side of an ideal pair:
I_EXP = I_T / (1 + exp(-(vctrl - v0) / vx)) with 0.3 of I_T at vctrl_hi (36 uA, 0.9 I_Bref),
30 dB lower at vctrl_lo (1.14 uA), and a clamp at 1.05 of the top. The stand-in is the same at
every corner, as the bandgap-referenced drive of the plan is meant to be, and it draws the
generator's budgeted 0.7 mA from vdd on top of I_EXP1, so that row 5 counts it. Its sources are
noiseless and carry no mismatch.

## Rows at every corner

| corner | gain_max (dB) | gain_min (dB) | bw_min (MHz) | bw_spread (%) | noise_in (nV/rtHz) | supply_current (mA) | lin_db_err (dB) |
|---|---|---|---|---|---|---|---|
| tt | 16.78 | -14.86 | 117.2 | 4.9 | 4.78 | 2.617 | 0.18 |
| ss_lv_cold | 18.13 | -14.22 | 125.8 | 3.5 | 3.71 | 2.409 | 0.32 |
| ss_lv_hot | 17.32 | -15.07 | 98.9 | 8.5 | 5.15 | 2.466 | 0.29 |
| ff_hv_cold | 16.34 | -14.68 | 121.1 | 1.9 | 4.83 | 2.798 | 0.36 |
| ff_hv_hot | 16.10 | -14.98 | 93.7 | 1.5 | 6.37 | 2.816 | 0.32 |
| sf_lv_hot | 16.43 | -15.56 | 100.5 | 7.8 | 5.58 | 2.558 | 0.17 |
| fs_lv_cold | 17.15 | -14.55 | 119.3 | 5.2 | 4.02 | 2.503 | 0.17 |
| ff_lv_hot | 15.26 | -16.09 | 91.9 | 6.4 | 5.99 | 2.650 | 0.24 |
| ss_lv_hot_rc_best | 16.99 | -15.27 | 97.5 | 9.7 | 5.32 | 2.503 | 0.22 |
| ff_lv_hot_rc_worst | 14.49 | -16.94 | 91.7 | 9.0 | 5.98 | 2.611 | 0.23 |

## Worst corner and margin of each row

| row | limit | worst corner | figure | margin | met |
|---|---|---|---|---|---|
| 1 gain_max | >= 18 dB | ff_lv_hot_rc_worst | 14.49 dB | -3.51 dB | no, 9 of 10 corners |
| 1 gain_min | <= -6 dB | ss_lv_cold | -14.22 dB | +8.22 dB | yes |
| 2 bw_min | >= 100 MHz | ff_lv_hot_rc_worst | 91.7 MHz | -8.3 MHz | no, 5 of 10 corners |
| 3 bw_spread | <= 20 % | ss_lv_hot_rc_best | 9.7 % | +10.3 % | yes |
| 4 noise_in | <= 10 nV/rtHz | ff_hv_hot | 6.37 nV/rtHz | +3.63 nV/rtHz | yes |
| 5 supply_current | <= 3 mA | ff_hv_hot | 2.816 mA | +0.184 mA | yes |
| 6 mc_yield | >= 0.9 | ss_lv_hot | 0 of 40 | -36 samples | no (14 of 40 at ss_lv_cold) |
| 7 lin_db_err (stretch) | <= 1.5 dB | ff_hv_cold | 0.36 dB | +1.14 dB | yes |

## Mismatch, 40 samples

| figure | ss_lv_cold | ss_lv_hot |
|---|---|---|
| row 6, share of samples meeting rows 1 to 3 | 0.35 | 0 |
| gain_max over the samples | 15.84 to 20.52 dB | 15.60 to 18.61 dB |
| gain_min over the samples | -35.95 to -8.54 dB | -28.29 to -10.30 dB |
| bw_min over the samples | 83.9 to 152.1 MHz | 69.5 to 121.1 MHz |
| I_L at vctrl_lo, mean and sigma | 34.9 uA, 7.5 uA | 35.4 uA, 6.2 uA |
| net tail difference at vctrl_lo (`tail_match`), mean and sigma | 6.05 %, 2.79 % of I_B | 5.95 %, 2.27 % of I_B |
| `tail_match`, mean - 3 sigma and mean + 3 sigma (bound 0 to 14 %) | -2.34 %, 14.43 % | -0.88 %, 12.77 % |
| `gain_polarity` | 1 in every sample | 1 in every sample |
| `one_chip_per_sample`, bias change from first to last step | 0 uV in every sample | 0 uV in every sample |

The net tail difference is I_B1 - I_B2 + 20 (I_EXP1 + I_EXP2) at vctrl_lo, as a share of
I_B = 800 uA. Its nominal value, 5.7 % from the stand-in, sits 2 sigma from zero, so 3 sigma
crosses it: the 4 um by 1 um tail references are too small for their 1:20 mirrors. No sample
inverted, since the gain stayed positive and rising at every step in all 80.

## What is short, and why

Rows 1 (gain_max) and 2 are short together: the gain-bandwidth product eta gm_eff / (2 pi C_L)
is about 490 MHz at ff_lv_hot_rc_worst against 800 MHz. eta is 0.36 to 0.55 over the corners,
because the fold-node conductance is about equal to gm7 (sizing, section Gain). The sizes were
set by the equations and not tuned to typical, and the refinement step (plan, item 6) takes the
gain-bandwidth product up through eta. Row 6 follows from rows 1 and 2 at nominal and from the
mismatch of I_L (sigma 21 %, the lever of 21 times about 1 % of mirror mismatch) and of the tails.

## Figures against a hand calculation at tt

`tests/test_core_hand.py` runs the `ac`, `noise` and `idd` benches at tt in plain ngspice, and an
operating point of the top step (`tests/cases/core_op_tt.sp`), and compares one figure of each
kind with a calculation from that operating point. Values from its run on 2026-12-22:

| figure | bench | hand | ratio | test bound |
|---|---|---|---|---|
| gain, top step | 16.78 dB, real part positive | 16.82 dB: eta (gm1 - gm3) / (gm9 + gds9), eta = 0.549 | -0.04 dB | 1.5 dB, and the sign |
| bandwidth, top step | 117.2 MHz | 132.3 MHz: gm9 / (2 pi (C_L + 61.2 fF)), one pole | 0.886 | 30 % |
| input noise at 10 MHz | 4.778 nV/rtHz | 4.474 nV/rtHz: thermal noise of M1 to M6 and the loads, with the kit's noise factor and flicker at 10 MHz | 1.068 | factor 1.5 in power |
| supply current, top step | 2.6172 mA | 2.6172 mA: KCL of the sources on vdd | 1.000 | 2 % |
| I_L, top step | 31.87 uA (M10) | 31.87 uA: KCL at fn | 1.000 | 1 % |

The one-pole bandwidth is above the simulated one, as it must be: the fold-node pole pulls the
-3 dB point down. I_L at tt is 31.9 uA against the 40 uA meant (-20 %): M5B and M6B deliver
827 uA against 800 uA, and tail 2 carries 122 uA against 80 uA at the top step, where the
replicas of tail 2's reference leave saturation.

## Not done here

The benches ran on the schematic only. The crossings of the ranges (slow and cold, fast and hot
at low supply, passives against transistors) are the specification's own corners, so no run
outside them was made. The `mc` bench reads device currents by name, which an extracted netlist
does not keep, so it must change before the layout (plan, item 3).
