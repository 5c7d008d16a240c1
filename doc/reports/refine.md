# Refinement of vga_core

`katis refine vga_core` takes the first pass of `katis size vga_core` and moves the core's free
variables against the worst of the ten corners, one ngspice run a corner on the schematic with
the last extraction's wiring on the fold nodes and the outputs. It writes both sizes files, the
figures it measured at every corner and the why-report `design/vga_core.sizing.md`. `katis check
vga_core` simulates the committed sizes once a corner in CI and compares the figures with that
record. The committed layout is drawn from the refined sizes, and `signoff run` judges it after
RC extraction.

## Bench

`benches/refine.sp` holds the `ac` bench's stand-in for `vga_ctrl` and drives the core
differentially, as the `noise` bench does. `katis/core_bench.py` puts each corner's model
libraries, temperature, supply, load, steps, ibias and wiring (272 fF on each fold node and 59 fF
on each output since attempt 9, `design/vga_core.parasitics.json`) ahead of the deck, emits the candidate's
netlists and reduces the printed lines. One run takes about 0.4 s; ten corners on two workers
take about 3 s.

| figure | how the deck takes it |
|---|---|
| gain_max, gain_min, bw_min, bw_spread | `ac` at each of the nine steps, reduced by `benches/ac_post.py` |
| noise_in | `noise` at 10 MHz, top step |
| supply | `op` at each step, greatest |
| cascode headroom | V_DS less V_DSAT of M7 and M8 (psp103's `vsat`), least over the steps |
| tail headroom | the same of MT1 and MT2 |
| I_L's window | M9's and M10's current with I_EXP2 at 0.98 and 1.02 of I_EXP1, top step, against I_L's target |
| eta, I_L, lever | the fold node fp at the top step: (gm7 + gmb7) / (gm7 + gmb7 + gds1 + gds3 + gds5B + gds5L) |
| tail difference | (I_T1 - I_T2) / I_B at the bottom step, for tail_match's bound |

## Search

The variables are those of architecture section 4: ibias, the tail ratio N, I_L as a share of
N ibias, the quad's L and V_DSAT (its width read from the gm/ID tables at tt), the load's width
per uA of ibias and its length, the PMOS sources' length and R_B's drop. Every evaluation is
snapped to what the layout can draw (N even, I_L in steps of 0.5 ibias taken up so that the
lever stays at or under 12, widths on the 5 nm grid), and the arrays follow the finger counts.

Refine starts at the first pass, `katis size vga_core`, which takes the same current ratios: it
tries N = 12, 16, 20 and 24, each with the least I_L (in steps of 0.5 ibias) that keeps the lever
within 12 and with 1 ibias more, and for each pair the quad's L and V_DSAT, the load's gm/ID and
ibias, 3840 candidates assessed on the gm/ID tables at every corner. Among the candidates that
meet rows 1 to 5 in the model it takes the largest V_DSAT and then the least supply current at
the worst corner (the least ibias is not the least current once the ratios differ); where none
meets them, as now, the candidate with the best shared margin of rows 1 and 2. The sources'
length and R_B's drop stay at 1 um and 0.26 V in the first pass, and refine frees them. After a
back-annotation, `katis refine vga_core --start sizes` starts at the committed sizes instead.

COBYLA works in the unit cube of the variables' ranges. Phase 1 raises the least relative margin
of rows 1 to 4 (1 dB on the gains, 10 % of the limit otherwise), with row 5, I_L's window, the
lever, both headrooms and tail_match's bound held by an exact penalty of ten times each
shortfall. Once every bound holds, phase 2 takes the least supply current with every bound held
the same way. The grids make flat steps on which a COBYLA run ends early, so each phase starts
again from its best point, with a step of 0.1 and then 0.05 of the cube, until two starts in a
row find nothing better. A guard that no evaluated point holds is set aside when the point is
chosen, and the rows decide among the points that hold the others.

The cascode's headroom and tail_match's bound carry margins for mismatch, as architecture
section 4 asks (corners only, mismatch as a margin). In row 6's 40 samples of the fourth attempt
below, M7's V_DS less V_DSAT at ss_lv_hot had a sigma of 7.6 mV and a mean 9.0 mV under the
schematic's, so the schematic holds 50 + 32 mV. The net tail difference reached 9.4 % of I_B at
mean + 3 sigma at ss_lv_cold, so the bound that refine derives for tail_match (the difference at
which gain_min reaches -6 dB, from the bottom gain it measures at ss_lv_cold and ss_lv_hot) must
clear 9.4 %.

## Result on the schematic

Run: `katis refine vga_core` of 2026-12-24 that ended at 05:10 UTC, 178 evaluations, none failed.
No point held I_L's window. Of the points that held every other guard, the one taken has the
greatest least margin of rows 1 to 4.

| bound | target | refined sizes | at |
|---|---|---|---|
| gain_max | >= 19 dB | 17.96 dB | ff_lv_hot |
| gain_min | <= -7 dB | -11.26 dB | ss_lv_cold |
| bw_min | >= 110 MHz | 119.9 MHz | ss_lv_hot_rc_best |
| bw_spread | <= 18 % | 1.71 % | ss_lv_hot |
| noise_in | <= 9 nV/rtHz | 3.59 nV/rtHz | ff_hv_hot |
| supply_current | <= 2.7 mA | 2.684 mA | ff_hv_cold |
| I_L's window | within 15 % | +17.9 % | ff_hv_cold |
| lever | <= 12 | 11 | |
| cascode headroom | >= 82 mV | 82.1 mV | ss_lv_hot |
| tail headroom | >= 50 mV at ss_lv_cold | 175 mV | ss_lv_cold |
| tail_match's bound | >= 9.4 % | 9.40 % | ss_lv_cold |

Attempt 9 simulated the same sizes with the redrawn layout's wiring (section "Back-annotation"):
bw_min 115.6 MHz at ss_lv_hot_rc_best and bw_spread 1.78 % at ss_lv_hot, every other bound as in
the table. Its figures are the ones that the sizes file records and `katis check` compares.

Every row of the specification but row 1's gain_max (17.96 dB at ff_lv_hot) holds on the
schematic with the wiring. Refine's own targets are further off: gain_max misses its 1 dB margin
by 1.04 dB, and I_L's window misses 15 % by 2.9 %. The taken point is ibias 22.8 uA, N = 20, I_L = 4 ibias, the
quad 0.25 um long at V_DSAT 0.107 V, M9 5.9 um by 0.71 um, the sources 1.7 um long and R_B's
drop 0.15 V (`design/vga_core.sizing.md` gives every device and eta, I_L and the lever at each
corner, predicted and simulated).

`signoff run` on a copy of `signoff/vga.toml` with no layout for vga_core (2026-12-24 05:24 UTC,
`--only spec`) measured the same sizes with the project's own `ac`, `noise` and `idd` benches, a
second simulation of refine's figures. Each cell below is signoff's figure over refine's. The
gains, noise and supply agree to the last digit printed. Signoff's schematic has no wiring, so its
bandwidth is 8 to 9 % higher and the spread a little lower.

| corner | gain_max (dB) | gain_min (dB) | bw_min (MHz) | bw_spread (%) | noise_in (nV/rtHz) | supply (mA) |
|---|---|---|---|---|---|---|
| tt | 19.09 / 19.09 | -11.91 / -11.91 | 158.6 / 146.2 | 1.24 / 1.31 | 2.95 / 2.95 | 2.560 / 2.560 |
| ss_lv_cold | 19.92 / 19.92 | -11.26 / -11.26 | 161.9 / 149.0 | 1.50 / 1.59 | 2.57 / 2.57 | 2.422 / 2.422 |
| ss_lv_hot | 19.23 / 19.23 | -11.95 / -11.95 | 132.5 / 122.4 | 1.62 / 1.71 | 3.30 / 3.30 | 2.447 / 2.447 |
| ff_hv_cold | 18.75 / 18.75 | -12.14 / -12.14 | 175.9 / 162.0 | 0.98 / 1.03 | 2.85 / 2.85 | 2.684 / 2.684 |
| ff_hv_hot | 18.46 / 18.46 | -12.68 / -12.68 | 142.0 / 131.2 | 1.12 / 1.17 | 3.59 / 3.59 | 2.673 / 2.673 |
| sf_lv_hot | 18.73 / 18.73 | -12.34 / -12.34 | 135.1 / 125.0 | 1.45 / 1.52 | 3.41 / 3.41 | 2.507 / 2.507 |
| fs_lv_cold | 19.10 / 19.10 | -11.94 / -11.94 | 168.7 / 155.4 | 1.40 / 1.47 | 2.62 / 2.62 | 2.482 / 2.482 |
| ff_lv_hot | 17.96 / 17.96 | -13.18 / -13.18 | 140.2 / 129.8 | 1.28 / 1.34 | 3.47 / 3.47 | 2.561 / 2.561 |
| ss_lv_hot_rc_best | 18.85 / 18.85 | -12.28 / -12.28 | 129.5 / 119.9 | 1.63 / 1.69 | 3.36 / 3.36 | 2.461 / 2.461 |
| ff_lv_hot_rc_worst | 18.18 / 18.18 | -12.99 / -12.99 | 143.7 / 132.8 | 1.18 / 1.26 | 3.43 / 3.43 | 2.547 / 2.547 |

In the same run row 6 held in all 40 samples at both corners, and tail_match read 2.34 to 8.07 %
(bound 9.4 %). Row 1's gain_max is short on the schematic at ff_lv_hot only, by 0.04 dB.

## After extraction

Run: `signoff run signoff/vga.toml` of 2026-12-24 07:37 UTC (RC extraction, the stand-in for
`vga_ctrl`) on the committed sizes and the layout redrawn with wide fold and tail wiring
(section "Back-annotation"), with the run of 05:12 UTC on the first layout of the refined sizes
beside it. The clean-clone CI run of c4e36fc (07:16 UTC) repeated the 05:12 figures.

| row | limit | worst | at | run of 05:12 UTC |
|---|---|---|---|---|
| 1 gain_max | >= 18 dB | 18.03 dB | ff_lv_hot | 17.80 dB (1 of 10 corners under 18) |
| 1 gain_min | <= -6 dB | -11.07 dB | ss_lv_cold | -11.24 dB |
| 2 bw_min | >= 100 MHz | 111.5 MHz | ss_lv_hot_rc_best | 111.3 MHz |
| 3 bw_spread | <= 20 % | 1.83 % | ss_lv_hot | 1.76 % |
| 4 noise_in | <= 10 nV/rtHz | 3.74 nV/rtHz | ff_hv_hot | 3.77 nV/rtHz |
| 5 supply_current | <= 3 mA | 2.656 mA | ff_hv_cold | 2.656 mA |
| 6 mc_yield | >= 0.9 | 1.0 at both corners | | 1.0 at both corners |
| tail_match | 0 to 9.4 % | 2.39 to 7.77 % | ss_lv_cold | 2.38 to 7.77 % |
| cascode_headroom_mc | >= 50 mV | 57.5 mV | ss_lv_hot, sample 31 | 60.7 mV |
| tailref_step | <= 10 % | 4.90 % | ff_hv_cold | 4.85 % |

| corner | gain_max (dB) | gain_min (dB) | bw_min (MHz) | bw_spread (%) | noise_in (nV/rtHz) | supply (mA) |
|---|---|---|---|---|---|---|
| tt | 19.21 | -11.71 | 135.6 | 1.40 | 3.09 | 2.536 |
| ss_lv_cold | 20.04 | -11.07 | 138.2 | 1.68 | 2.71 | 2.400 |
| ss_lv_hot | 19.32 | -11.80 | 114.2 | 1.83 | 3.44 | 2.427 |
| ff_hv_cold | 18.89 | -11.88 | 149.7 | 1.10 | 2.98 | 2.656 |
| ff_hv_hot | 18.55 | -12.26 | 122.0 | 1.20 | 3.74 | 2.649 |
| sf_lv_hot | 18.83 | -12.17 | 116.7 | 1.59 | 3.55 | 2.486 |
| fs_lv_cold | 19.23 | -11.75 | 143.9 | 1.59 | 2.76 | 2.458 |
| ff_lv_hot | 18.03 | -12.84 | 121.0 | 1.42 | 3.62 | 2.538 |
| ss_lv_hot_rc_best | 18.94 | -12.13 | 111.5 | 1.81 | 3.50 | 2.441 |
| ff_lv_hot_rc_worst | 18.23 | -12.67 | 124.4 | 1.33 | 3.59 | 2.525 |

Every row of vga_core holds after extraction at every corner, row 6 in all 40 samples at both
corners; row 1's gain_max by 0.03 dB at ff_lv_hot. The fault `open_cascode_gate` is caught,
because row 2 holds on the clean design. Row 5 counts the stand-in's budget, not `vga_ctrl`'s
own current (signoff/pending, `vga_core:stand_in:supply_current`).

## Back-annotation

The first layout of the refined sizes (959595a) had more wiring than refine had assumed from the
layout before it: `katis backannotate vga_core` on the extraction of the clean-clone CI run of
c4e36fc read 218 fF on the fold nodes and 53 fF on the outputs, against the 160 fF and 42 fF of
`design/vga_core.parasitics.json` (+37 % and +26 %). That run's 0.16 dB between refine's
gain_max at ff_lv_hot (17.96 dB, schematic with wiring capacitance) and signoff's (17.80 dB) came
from the wiring's resistance, which refine's bench leaves out, not from its capacitance. The
layout was redrawn for it (doc/reports/core-extracted.md, section "Wiring resistance").

| pass | what ran | fold nodes (fF) | outputs (fF) | wiring refine assumed (fF) | gain_max at ff_lv_hot after extraction |
|---|---|---|---|---|---|
| layout of 959595a | CI run of c4e36fc, 07:16 UTC | 218.4 | 53.2 | 160.0 and 42.1 | 17.80 dB |
| redrawn layout, same sizes | `signoff run`, 07:37 UTC | 271.9 | 58.7 | 160.0 and 42.1 | 18.03 dB |
| attempt 9: `katis backannotate vga_core` from the 07:37 run, then `katis refine vga_core --start sizes` | refine run of 07:38 to 07:39 UTC, 42 evaluations | | | 271.9 and 58.7 | |

Attempt 9 started at the committed sizes with the new wiring and kept them: no evaluation in its
two restarts did better on refine's score. On the schematic with the new wiring its bw_min fell
from 119.9 MHz to 115.6 MHz at ss_lv_hot_rc_best, and the gains, noise and supply stayed as they
were (`design/vga_core.sizing.md`). The sizes, and so the layout drawn from them and its wiring,
are those of the 07:37 run: the wiring that refine now assumes and the layout's differ by 0 % on
the fold nodes and the outputs, and back-annotation is closed. `katis check vga_core` compares
the committed sizes with attempt 9's record.

## Why the short bounds are out of reach

Nine runs of refine were recorded, each of 200 evaluations at most, on the schematic with the
same wiring (160 fF and 42 fF) but the ninth, which took the redrawn layout's (272 fF and 59 fF). The figures are each run's chosen point.

| attempt | what changed | gain_max | bw_min | I_L's window | cascode at ss_lv_hot |
|---|---|---|---|---|---|
| 1 (ended 03:18 UTC) | maximin of every bound, guards as COBYLA constraints; ended after 49 evaluations on a flat step | 16.00 dB | 101.1 MHz | 20.3 % | 32.8 mV |
| 2 (stopped 03:26) | I_L as a share of N; COBYLA's linear guards steered it to 3.8 mA, stopped after 107 evaluations | none | | | |
| 3 (ended 03:37) | exact penalty and restarts; V_DSAT from 0.12 V | 17.38 dB | 116.2 MHz | 17.6 % | 42.7 mV |
| 4 (ended 03:52) | V_DSAT from 0.08 V, the load as a density, start at a fresh first pass | 18.29 dB | 122.1 MHz | 16.3 % | 57.7 mV |
| 5 (ended 04:05) | L1 from 0.18 um, sources to 3 um, drop from 0.10 V | 18.42 dB | 101.6 MHz | 16.9 % | 43.3 mV |
| 6 (ended 04:50) | margins for mismatch on the cascode and tail_match | 17.60 dB | 111.1 MHz | 17.7 % | 81.4 mV |
| 7 (ended 05:10) | a guard that no point holds is set aside in the choice (committed) | 17.96 dB | 119.9 MHz | 17.9 % | 82.1 mV |
| 8 (ended 06:25) | start at the first pass that chooses N and I_L (N = 24, I_L = 4.5 ibias, ibias 19.6 uA); 146 evaluations | 17.81 dB | 124.1 MHz | 19.2 % | 99.0 mV |
| 9 (ended 07:39) | start at the committed sizes (attempt 7's), with the redrawn layout's wiring; 42 evaluations, kept the start | 17.96 dB | 115.6 MHz | 17.9 % | 82.1 mV |

Attempt 8's point (ibias 17.5 uA, N = 24, I_L = 4.5 ibias, the quad 0.3 um long at V_DSAT 0.103 V)
draws 2.458 mA at ff_hv_cold, 0.23 mA under attempt 7, and holds 99 mV of cascode headroom, but
its gain_max is 0.15 dB lower, and row 1's gain_max is the row still short; tail_match's bound
sat at its limit there as in attempt 7 (9.42 % against 9.4 %). The committed sizes are therefore
attempt 7's, whose start was the first pass as it then was, with N = 20 and I_L = 2 ibias held
(refine took I_L up to 4 ibias for the lever). `katis refine vga_core` run now starts at the
present first pass and writes attempt 8's sizes, not the committed ones; signoff/pending lists it.

Attempt 4 reached 18.29 dB, but its layout missed two project rows that the previous sizes met:
tail_match (9.40 % against a bound of 8.3 %) and cascode_headroom_mc (33.6 mV at ss_lv_hot,
sample 37), in the signoff run of 04:22 UTC. That run set the margins of attempt 6.

**gain_max.** At ff_lv_hot, the gain-worst corner, gain = eta (gm1 - gm3) / gm9, with eta 0.50 (0.51 at
ff_lv_hot_rc_worst, `design/vga_core.sizing.md`). Row 2 sets gm9 against the load, so the gain can rise only
through eta or gm_eff. Three bounds hold both back. A lower gm9 / I_L raises M9's V_GS and takes
the cascode's headroom at ss_lv_hot, which must now hold 82 mV. A lower V_DSAT of the quad raises
gm_eff but lifts the bottom gain towards -6 dB, and tail_match's bound needs gain_min under
-11.24 dB. A larger I_L raises gm7 but costs row 5, and the point taken sits 16 uA under 2.7 mA.
Over the 578 evaluations of attempts 4, 6 and 7, recomputed against the final bounds, the greatest
gain_max of a point that holds every guard but I_L's window was 17.97 dB; without the guards
(row 5 only) it was 19.68 dB. The 1 dB margin over row 1 is out of reach within these bounds.

**I_L's window.** No evaluation of any attempt held 15 % (least 15.8 %, attempt 4). At ff_hv_cold
the load current sits 11 % over its target before the ports move (the model and the bench agree
to 1 uA, `design/vga_core.sizing.md`), because the tails' feeders and the fold sources work at
different drain voltages and the lever of 11 multiplies their error. The ports' 2 % then add
about 7 %.

## Attempts with the level shift

Issue 29 gave each load a level shift (`doc/reports/gain-margin.md`) and refine two more variables,
I_LS over ibias and R_LS's squares. Each attempt below started at the committed sizes of the one
before (`katis refine vga_core --start sizes`), on the wiring of the latest extraction; the
figures are each run's chosen point on refine's bench, worst over the ten corners (peaking also
over the crossing that attempt 17 added). The 2026-12-24 times are when each run ended.

| attempt | what changed | gain_max | bw_min | supply | cascode | peaking | tail_match bound |
|---|---|---|---|---|---|---|---|
| 10 (15:57 UTC) | shift at I_LS 0.3 ibias and 70 squares, start at the study's best point; I_L read from the cascode | 19.39 dB | 137.9 MHz | 2.580 mA | 82.6 mV | 0.00 dB | 7.9 % |
| 11 (16:14) | wiring of the shifted layout | 19.51 dB | 134.9 MHz | 2.540 mA | 83.2 mV | 0.00 dB | 7.8 % |
| 12 (16:36) | the loads' gate wiring (47 fF), cascode margin 40 mV, tail_match's figure 8.46 % from the extracted samples | 18.10 dB | 111.4 MHz | 1.690 mA | 101.1 mV | 0.33 dB | 9.1 % |
| 13 (16:44) | start with I_LS 0.6 ibias and 37 squares | 18.87 dB | 161.9 MHz | 2.667 mA | 95.4 mV | 0.90 dB | 8.4 % |
| 14 (16:51) | peaking held 0.2 dB under its row for the extraction | 18.85 dB | 159.6 MHz | 2.634 mA | 95.2 mV | 0.76 dB | 8.4 % |
| 15 (17:00) | wiring of attempt 14's layout | 18.89 dB | 159.4 MHz | 2.655 mA | 93.1 mV | 0.71 dB | 8.3 % |
| 16 (17:14) | tails at 4 um and twice the width, tail_match's figure 7.42 % | 19.22 dB | 156.3 MHz | 2.633 mA | 90.6 mV | 0.75 dB | 7.9 % |
| 17 (17:56) | peaking also at ff, 1.32 V, 0 C with res and cap wcs | 18.64 dB | 153.3 MHz | 2.655 mA | 90.5 mV | 0.78 dB | 8.0 % |
| 18 (18:15) | wiring of attempt 17's layout | 18.75 dB | 153.1 MHz | 2.655 mA | 90.5 mV | 0.76 dB | 7.7 % |
| 19 (18:29) | wiring of attempt 18's layout (committed) | 18.89 dB | 153.6 MHz | 2.655 mA | 90.5 mV | 0.76 dB | 7.5 % |

Attempt 12 shows what the guards cost when none of them is set aside: started from attempt 11's
point, which peaked by 3.5 dB with the gate wiring and missed tail_match's new figure, COBYLA
left for a low current and stopped at 18.10 dB. Attempt 13 started from a shorter R_LS at more
current instead. Attempts 17 to 19 each moved the quad (L from 0.47 to 0.42 um, V_DSAT from
0.107 to 0.100 V), which widens it and adds 1.5 to 2.6 % of fold wiring at the next extraction,
so the back-annotation did not close within this issue (signoff/pending,
`katis:step:backannotation`). I_L's window stays out of reach at 17.0 % (ff_hv_cold), as before.

## Against differential evolution

Run: `katis refine vga_core --baseline --max-evals 200 --jobs 5` (the command of `make
bench-refine`, with five workers), 2026-12-24 from 06:57 to 07:22 UTC, on the code of c4e36fc.
Both searches start at the first pass (N = 24, I_L = 4.5 ibias, ibias 19.6 uA), on the same
bench, bounds and phase-1 score; differential evolution is scipy's, seed 1, population 6 per
variable, and stops at the first point that meets every bound.

| figure | COBYLA | differential evolution |
|---|---|---|
| evaluations run | 146 (two restarts in a row found nothing better) | 200 (the bound) |
| first point meeting every bound | none | none |
| first point meeting rows 1 to 5 at the limits, with every guard that some point held | none | none |
| best phase-1 score (lower is better) | +1.854 (evaluation 67) | +0.476 (evaluation 160) |

Neither search reached a point that meets every bound, so there is no ratio of evaluations to
give. The scores rank the two best points differently from a designer. COBYLA's best holds every
guard but I_L's window (17.45 % against 15 %) and reaches 16.83 dB of gain_max at ff_lv_hot at
2.348 mA; its score carries ten times the window's shortfall. Differential evolution's best holds
the window to 15.006 % and every other guard, but its gain_max is 13.46 dB, 5 dB under the
target. In that run 13 points, all of differential evolution's, reached 15.08 % or less, every
one at a lever between 6.3 and 6.8 (I_L between 5 and 8.5 ibias), and the greatest gain_max among
them was 15.86 dB. In this run and in refine's attempts, the window held only at a short lever,
and gain_max came within 1 dB of its limit only at a long one (COBYLA's best: 9.8; the committed
sizes: 11).
