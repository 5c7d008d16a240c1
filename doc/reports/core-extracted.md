# vga_core after layout and RC extraction: rows 1 to 6 at every corner

The core is drawn whole by `layout/vga_core.py` from `design/vga_core.sizes.json` and the
committed netlist, with `vga_quad` as a subcell. It is clean in the kit's KLayout DRC deck and
in LVS, and every bench of the schematic report (`doc/reports/core-schematic.md`) runs on its
RC-extracted netlist at all ten corners. The bench conditions and the stand-in for `vga_ctrl`
are those of the schematic report.

Runs, both on commit fe9705f, started 2026-12-23 at 00:00 UTC, ngspice-45, IHP SG13G2 models:

- after extraction: `signoff run signoff/vga.toml` (parasitics "rc"), 10 min 7 s on eight cores
  that it shared with the next run;
- schematic of the same sizes: `signoff run build/scratch/vga_sch.toml --only spec`, a copy of
  `signoff/vga.toml` with `layout = ""` for vga_core and no faults, named `vga_sch`, run
  alongside. The copy is not committed.

The figures below are from `build/signoff/vga/spec/values.csv` and
`build/signoff/vga_sch/spec/values.csv` of these runs. CI on a clean clone of commit 663bc73,
whose quad differs only in where each unit's gate riser sits, printed the same worst figures
(bw_min 85.3499 MHz against 85.3497 MHz) in 38 min on two cores.

## The refined sizes, redrawn (issue 21)

The sections from "The procedure's sizes" on describe earlier sizes and layouts. The present
core carries the sizes of `katis refine vga_core` (doc/reports/refine.md). Its rows after
extraction, at every corner and in row 6's samples, are in doc/reports/refine.md, section "After
extraction" (`signoff run` of 2026-12-24 07:37 UTC): every row of vga_core is met, row 1's
gain_max by 0.03 dB at ff_lv_hot.

| layout | run | cell (signoff's area) | fp, fn | voutp, voutn | t1, t2 | gain_max at ff_lv_hot |
|---|---|---|---|---|---|---|
| first draw of the refined sizes (959595a) | clean-clone CI of c4e36fc, 07:16 UTC | 165.2 um by 347.6 um, 57,427 um2 | 212.9 fF, 218.4 fF | 53.2 fF, 48.2 fF | 229.8 fF, 224.3 fF | 17.80 dB |
| redrawn: wide fold and tail wiring | `signoff run`, 07:37 UTC | 173.2 um by 347.6 um, 60,208 um2 | 263.5 fF, 271.9 fF | 58.7 fF, 53.0 fF | 263.2 fF, 263.0 fF | 18.03 dB |

The capacitances are each net's wiring to everything else, as `katis backannotate vga_core` sums
them. The redraw adds 51 fF to 53 fF on each fold node (+24 %), 5 fF on each output and 2.8 %
to the area, and costs no row: bw_min rose from 111.3 MHz to 111.5 MHz at ss_lv_hot_rc_best,
because the same resistance that cost gain also slowed the fold nodes.

## Wiring resistance

In the first draw of the refined sizes, row 1's gain_max lost 0.16 dB at ff_lv_hot between
refine's bench (the schematic with the wiring capacitance) and signoff's extraction. Scratch runs
located the loss; they are not committed. Each is the `ac` deck of the CI run of 07:16 UTC at
ff_lv_hot, top step, with the extracted netlist edited as named (2026-12-24, 07:20 to 07:35 UTC):

| extracted netlist | gain_max (dB) | bw at the top step (MHz) |
|---|---|---|
| as extracted | 17.80 | 120.7 |
| every wiring capacitor removed | 17.80 | 134.3 |
| every wire resistor set to 1 mOhm | 17.96 | 126.7 |
| the fold nodes' resistors at 1 mOhm | 18.04 | 123.8 |
| the tails' resistors at 1 mOhm | 17.88 | 120.6 |
| the outputs' resistors at 1 mOhm | 17.77 | 121.0 |
| the rails' resistors at 1 mOhm | 17.66 | 121.5 |

The gain's loss is the fold nodes' and the tails' resistance; the capacitance costs bandwidth
only. At the top step, at one terminal of each, a fold source's drain sat 8.7 mV above a cascode's
source and a quad drain 5.1 mV below it, where the fold node is one voltage with the resistors
shorted. On the schematic, 5 mV and 10 mV in series with the fold
sources' drains cost 0.05 dB and 0.11 dB of gain there (1.7 uA less in M5B and M5L, which the
lever of 11 makes 1.9 % of I_L). The cascodes' source resistance lowers eta, and the tails'
resistance carries the pairs' difference current between M1's and M2's fingers, so it
degenerates the quad.

The redraw, step by step, at the same corner (scratch runs of `signoff run --only lvs,pex` and
the same deck, 07:25 to 07:35 UTC):

| change | gain_max (dB) |
|---|---|
| first draw | 17.80 |
| the cascode array moved next to the quad | 17.77, not kept |
| fold tracks of 2 um in the fold sources' rows (`"wide"` in `layout/vga_core.py`), fold trunks 2.4 um | 17.92 |
| and fold tracks of 2 um in the cascodes' row | 17.96 |
| and the quad's tracks as high as its 23.7 um fingers allow, at most 5 um (`layout/vga_quad.py`) | 18.01 |
| and fold trunks of 4 um, tail trunks of 2.4 um (committed) | 18.03 |

## Crossings of the redrawn core

Once, outside CI, on the extracted netlist of the redrawn layout: `signoff sim` of the `ac` and
`idd` benches on a copy of `signoff/vga.toml` with nine crossings added as corners (hbt as res),
2026-12-24 07:40 to 08:05 UTC, commit a24ca7a's layout. The copy is not committed. The `ac` bench
also ran its 40 mismatch samples at each crossing.

| crossing | gain_max (dB) | gain_min (dB) | bw_min (MHz) | bw_spread (%) | supply (mA) | samples meeting rows 1 to 3 |
|---|---|---|---|---|---|---|
| ss, 1.32 V, 0 C, rc wcs | 20.05 | -10.91 | 142.5 | 1.10 | 2.541 | 40 of 40 |
| ss, 1.08 V, 0 C, rc bcs | 19.69 | -11.38 | 134.9 | 1.66 | 2.415 | 40 of 40 |
| ff, 1.08 V, 0 C, rc bcs | 18.74 | -12.14 | 146.4 | 1.47 | 2.525 | 40 of 40 |
| ff, 1.08 V, 0 C, rc wcs | 19.02 | -11.88 | 149.9 | 1.47 | 2.509 | 40 of 40 |
| ss, 1.32 V, 85 C, rc wcs | 19.60 | -11.40 | 116.7 | 1.31 | 2.549 | 40 of 40 |
| ff, 1.32 V, 85 C, rc wcs | 18.87 | -11.96 | 124.9 | 1.19 | 2.638 | 40 of 40 |
| ff, 1.32 V, 0 C, rc wcs | 19.17 | -11.63 | 153.1 | 1.08 | 2.642 | 40 of 40 |
| ff, 1.08 V, 85 C, res wcs, cap bcs | 18.23 | -12.67 | 124.4 | 1.33 | 2.525 | 38 of 40 |
| ff, 1.08 V, 85 C, res bcs, cap wcs | 18.03 | -12.84 | 121.0 | 1.42 | 2.538 | 29 of 40 |

The core works at every crossing and meets rows 1 to 5 there at nominal; no crossing is worse
than the specification's worst corner of a row. The passives move the gain, not the
capacitance: res bcs (the lower R_B) sets ff_lv_hot's 18.03 dB whatever the cap corner. With
mismatch, the fast, hot, low-supply corner is where gain_max is thin: 11 of 40 samples at res
bcs and 2 of 40 at res wcs fall under 18 dB. Row 6 counts samples at ss_lv_cold and ss_lv_hot
only, so no row of the specification fails; signoff/pending lists it
(`katis:row:gain_max_mc_ff_lv_hot`). Noise was not run at the crossings.

## The procedure's sizes

Since the gm/ID procedure (`katis size vga_core`, why-report `design/vga_core.sizing.md`) the core
carries new sizes: ibias 20.3 uA, the quad 69.36 um by 0.35 um, M9 and M10 7.65 um by 0.5 um, and
the NMOS input mirror at 3.045 um by 2 um a finger. The layout is drawn by the same script from
them, is DRC and LVS clean, and was extracted and simulated by `signoff run signoff/vga.toml` on
the working tree of the commit that added this section (2026-12-23, 10 min 0 s on eight cores).
The schematic figures are from the same copy of the configuration as below, run on the same tree.

| corner | gain_max (dB) | gain_min (dB) | bw_min (MHz) | bw_spread (%) | noise_in (nV/rtHz) | supply_current (mA) |
|---|---|---|---|---|---|---|
| tt | 17.95 | -13.64 | 102.1 | 2.9 | 4.23 | 2.563 |
| ss_lv_cold | 18.77 | -13.39 | 111.8 | 2.9 | 3.54 | 2.435 |
| ss_lv_hot | 18.04 | -14.20 | 90.8 | 5.0 | 4.66 | 2.466 |
| ff_hv_cold | 17.88 | -13.07 | 100.0 | 7.1 | 4.15 | 2.670 |
| ff_hv_hot | 17.55 | -13.51 | 78.8 | 8.3 | 5.31 | 2.673 |
| sf_lv_hot | 17.40 | -14.52 | 91.3 | 4.1 | 4.91 | 2.525 |
| fs_lv_cold | 18.05 | -13.60 | 105.3 | 6.8 | 3.69 | 2.492 |
| ff_lv_hot | 16.48 | -15.02 | 80.0 | 12.2 | 5.13 | 2.577 |
| ss_lv_hot_rc_best | 17.79 | -14.32 | 90.0 | 5.4 | 4.78 | 2.492 |
| ff_lv_hot_rc_worst | 15.86 | -15.87 | 80.2 | 14.6 | 5.15 | 2.555 |

| row | limit | first sizes, worst | procedure's sizes, worst | met |
|---|---|---|---|---|
| 1 gain_max | >= 18 dB | 14.25 dB, 9 of 10 short | 15.86 dB (ff_lv_hot_rc_worst), 7 of 10 short | no |
| 1 gain_min | <= -6 dB | -14.19 dB | -13.07 dB (ff_hv_cold) | yes |
| 2 bw_min | >= 100 MHz | 85.35 MHz, 6 of 10 short | 78.83 MHz (ff_hv_hot), 6 of 10 short | no |
| 3 bw_spread | <= 20 % | 9.92 % | 14.61 % (ff_lv_hot_rc_worst) | yes |
| 4 noise_in | <= 10 nV/rtHz | 6.45 nV/rtHz | 5.31 nV/rtHz (ff_hv_hot) | yes |
| 5 supply_current | <= 3 mA | 2.789 mA | 2.673 mA (ff_hv_hot) | yes |
| 6 mc_yield | >= 0.9 | 0 at ss_lv_hot, 0.425 at ss_lv_cold | 0 at ss_lv_hot, 0.775 at ss_lv_cold | no |

The procedure trades bandwidth for gain where row 5 caps the current. Its own prediction, with the
first layout's wiring, was 16.12 dB and 78.8 MHz at the worst corners, against 15.86 dB and
78.83 MHz measured. tail_match, gain_polarity and one_chip_per_sample still hold. The sections
below describe the first sizes' layout and run, which the later one repeats with the new widths.

## Layout

Every block is an array of unit cells drawn over the kit's SG13_dev PCells, with one dummy at
each row end, in its own guard ring: p+ (ptap1) around NMOS, n+ (ntap1) in NWell around PMOS.
Each array's source and drain nets run as Metal2 tracks over the active, the rail as the wide
bottom track and the signals as 400 nm tracks spread apart; gate nets run as Metal2 buses above
the gate straps. All tracks leave the array on the right into a channel of Metal3 trunks, one a
net. Port pins are on the trunks, and the rails' pins sit at the arrays that draw most of their
current (vdd at M5B, vss at the tails).

| array (bottom to top) | devices | unit | pattern |
|---|---|---|---|
| tail | MT1, MT2, MTD1, MTD2 | 1 finger, 4 um by 2 um | 4 rows of 21, point-symmetric, MTD1 and MTD2 on the centre column |
| repl | MRA1, MRB1, MRA2, MRB2 | 1 finger, 3.2 um by 0.5 um | one row, not matched |
| vga_quad | M1 to M4 | as `layout/vga_quad.py` | as the quad's own layout |
| load | M9, M10 | 1 finger, 4 um by 0.5 um | ABBA |
| nbias | MB0, MNB, MNL | 1 finger, 4 um by 1 um | ABCBA |
| R_B | rppd, 0.5 um by 25 um | | |
| m78 | M7, M8 | 2 fingers, 8 um by 0.5 um | ABABBABA |
| m56 | M5B, M6B, MPT1, MPT2 | 2 fingers, 8 um by 1 um | rows M5B, M6B, M6B, M5B; MPT1, MPT2 on the centre column |
| pleg | M11, M11L, M5L, M6L | 1 finger, 8 um by 1 um | M11 at both ends, M11L at the centre |
| mptc | MPT1C, MPT2C | 2 fingers, 8 um by 0.5 um | ABABBABA |
| pbias | M12, M12L | 1 finger, 8 um by 0.5 um | ABAABA |

The cell is 125.8 um by 229.7 um (28,905 um2 as signoff measures it). The four-row m56 array
also has an n+ tie between its rows, because the kit's latch-up rule LU.a allows no p+ Activ
in NWell more than 20 um from a tie. `make check-layout` finds every array's centroid
0.0 nm from its devices' and every transistor inside a closed ring of its kind.

The tail references were resized for this layout. A single finger of 4 um by 1 um cannot share
a centroid with its mirror, and its mismatch failed `tail_match` on the schematic. MTD1, MTD2
are now two fingers of 4 um by 2 um and MT1, MT2 forty (W/L and every current density as
before). On the schematic this moved `tail_match` from -2.34 % to +1.76 %, the worst bw_min
from 91.7 MHz to 95.2 MHz and the worst gain_max from 14.49 dB to 14.54 dB (commit 5f63317
against fe9705f; the `ac` sweep also changed between them).

## Rows before and after extraction

Margin is the distance to the limit, positive where the row is met.

| row | limit | schematic: worst corner, figure, margin | extracted: worst corner, figure, margin |
|---|---|---|---|
| 1 gain_max | >= 18 dB | ff_lv_hot_rc_worst, 14.54 dB, -3.46 dB | ff_lv_hot_rc_worst, 14.25 dB, -3.75 dB |
| 1 gain_min | <= -6 dB | ss_lv_cold, -14.28 dB, +8.28 dB | ss_lv_cold, -14.19 dB, +8.19 dB |
| 2 bw_min | >= 100 MHz | ff_lv_hot_rc_worst, 95.15 MHz, -4.85 MHz | ff_lv_hot, 85.35 MHz, -14.65 MHz |
| 3 bw_spread | <= 20 % | ff_lv_hot_rc_worst, 8.79 %, +11.21 % | ff_lv_hot_rc_worst, 9.92 %, +10.08 % |
| 4 noise_in | <= 10 nV/rtHz | ff_hv_hot, 6.34, +3.66 | ff_hv_hot, 6.45, +3.55 |
| 5 supply_current | <= 3 mA | ff_hv_hot, 2.814 mA, +0.186 mA | ff_hv_hot, 2.789 mA, +0.211 mA |
| 6 mc_yield | >= 0.9 | ss_lv_hot, 0 (0.5 at ss_lv_cold) | ss_lv_hot, 0 (0.425 at ss_lv_cold) |
| tail_match (project) | 0 to 14 % | ss_lv_cold, +1.76 %, +1.76 % | ss_lv_cold, +1.55 %, +1.55 % |
| gain_polarity (project) | 1 | 1 in all 80 samples | 1 in all 80 samples |
| one_chip_per_sample (project) | <= 1 uV | 0 uV in all 80 samples | 0 uV in all 80 samples |
| 7 lin_db_err (stretch) | <= 1.5 dB | ff_hv_cold, 0.39 dB | ss_lv_cold, 0.36 dB |

Row 1's gain_max stays short at 9 of 10 corners and row 2 at 6 of 10 (4 on the schematic), so
row 6 fails at nominal at ss_lv_hot. Row 5 is met on the stand-in's 0.7 mA budget, not on
`vga_ctrl`.

| corner | bw_min schematic (MHz) | bw_min extracted (MHz) | gain_max schematic (dB) | gain_max extracted (dB) |
|---|---|---|---|---|
| tt | 119.7 | 105.9 | 16.65 | 16.63 |
| ss_lv_cold | 126.6 | 111.7 | 18.05 | 18.11 |
| ss_lv_hot | 100.3 | 91.1 | 17.27 | 17.20 |
| ff_hv_cold | 123.5 | 108.6 | 16.20 | 16.19 |
| ff_hv_hot | 98.3 | 87.2 | 15.90 | 15.86 |
| sf_lv_hot | 102.8 | 93.0 | 16.35 | 16.28 |
| fs_lv_cold | 120.8 | 106.8 | 17.08 | 17.09 |
| ff_lv_hot | 95.3 | 85.3 | 15.20 | 15.06 |
| ss_lv_hot_rc_best | 99.0 | 89.6 | 16.93 | 16.83 |
| ff_lv_hot_rc_worst | 95.2 | 86.1 | 14.54 | 14.25 |

## Wiring capacitance

Extraction keeps the gain within 0.3 dB and takes 9 % to 12 % off the bandwidth at every corner.
Because the gain holds, I_L and gm9 hold too, so the loss is capacitance. The wiring
capacitance of each net to everything else, from `layout/net_caps.py` on the extracted netlist
of the run above:

| net | wiring capacitance | against |
|---|---|---|
| voutp, voutn | 33.7 fF, 32.8 fF | C_L = 500 fF a side |
| fp, fn (fold nodes) | 156.6 fF, 158.3 fF | of which 64 fF and 60 fF to vdd, 21 fF between them |
| t1, t2 (tail nodes) | 195.1 fF, 197.7 fF | common-mode nodes of the quad's pairs |
| all wiring | 1719.1 fF | signoff's `vga_core.wiring_fF` of the same run: 1719.1 fF |

The output's 7 % more load accounts for at most 6 % of the bandwidth, and the fold nodes'
157 fF lower the fold-node pole gm7 / C_fold for the rest. The per-net figures were checked against
signoff. The sum over every capacitor equals signoff's own wiring total, and
`tests/test_net_caps.py` checks the per-net sums on a small netlist whose sums are written out in the test.

## What the first draw showed

The first complete draw (working tree before commit 270c34d, `signoff run`, 2026-12-22 23:04)
was DRC and LVS clean but lost more. Its M5B and M6B units alternated in every row, and the
tracks of each array were of equal height (1.32 um in the PMOS arrays). The pins sat at the
trunks' tops, on 1.2 um trunks.

- The fold nodes carried 343 fF and 354 fF of wiring, with 115 fF between fp and fn, because
  both tracks ran side by side through all four rows of the M5/M6 array. The outputs carried 56 fF.
- At tt, top step, the sources of M5B sat 11.6 mV below the vdd pin and those of M11L 3.7 mV
  below it. I_L at vctrl_lo fell from 34.0 uA on the schematic to 30.9 uA (`mc` bench, tt, no
  mismatch), because I_L = I_D5 - I_B multiplies a source-voltage difference by the lever of 21.
  At ss_lv_cold the top step's gain rose to 21.1 dB and its bandwidth fell to 60.2 MHz, the mark
  of a smaller I_L, so bw_spread rose to 39.9 %.
- The ac bench's chip check read 3 uV, because the rails' IR drop moves with the steps.

The drawn fixes were these:

- M5B and M6B now fill whole rows, which still shares one centroid. Each fold track then runs
  through two rows only, 400 nm high and 1 um from its neighbours.
- M11L, M5L, M6L and M11 now share one array, so the I_L leg's reference and copies see one
  vdd.
- The vdd and vss trunks are 4 um wide, and the rails' pins sit at the arrays that draw most.
- The chip check now repeats the first step after the last and compares the two (`benches/ac.sp`).

## Fault `open_cascode_gate`

The patch `tests/faults/open_cascode_gate.patch` moves the gates of M7 and M8 to a net of their
own in `katis/emit.py` and in `cells/vga_core.spice`, so the layout drawn from the netlist
carries the same cut and LVS passes. In the run above, bw_min on the faulted design was 1.52 MHz
(ss_lv_cold) to 46.1 MHz (ff_hv_hot), with 9.21 MHz at tt. The clean design measured 85.3 MHz to
111.7 MHz. The design review measured 1.4 to 22 MHz. `signoff run` cannot count it as caught
while row 2 fails on the clean design too, so the fault stays pending as
`vga:faults:open_cascode_gate`.

## Not run or not covered

- Antenna and density rules: signoff runs neither on this cell (density only on finished
  tiles).
- For the first sizes, six crossings beyond the ten corners were run once on the extracted netlist, outside CI, with
  the `ac` and `idd` benches (`signoff sim` on a copy of `signoff/vga.toml` with the corners added,
  commit 663bc73, no mismatch). The core works at each of them, and no row is worse there than at
  the table's worst corner. Rows 1 (gain_max) and 2 stay short as elsewhere, so the corners are
  not closed.

| crossing | gain_max (dB) | bw_min (MHz) | bw_spread (%) | supply current (mA) |
|---|---|---|---|---|
| ss, 1.32 V, 0 C, rc wcs | 17.23 | 113.7 | 4.2 | 2.581 |
| ss, 1.08 V, 0 C, rc bcs | 17.62 | 111.8 | 3.0 | 2.426 |
| ff, 1.08 V, 0 C, rc bcs | 16.38 | 103.6 | 8.7 | 2.581 |
| ff, 1.08 V, 0 C, rc wcs | 16.62 | 102.7 | 10.7 | 2.541 |
| ss, 1.32 V, 85 C, rc wcs | 17.09 | 87.4 | 10.8 | 2.619 |
| ff, 1.32 V, 85 C, rc wcs | 16.07 | 86.4 | 3.8 | 2.754 |
- On the extracted netlist each finger carries its own mismatch draw, and on the schematic each
  device carries one. The mismatch rows therefore agree with the schematic's only statistically.
- The `mc` bench finds the tail and load fingers by the names of their nets, so a layout that
  loses a net's name fails the bench instead of measuring it.
- One `ac` run at tt takes 28 s on one core on the extracted netlist, against 1.6 s on the
  schematic, mostly in the ten operating points and nine sweeps. The decks
  used KLU for that reason. Since the tail references (doc/reports/tail-reference.md) they start
  from node sets on the default solver instead.
