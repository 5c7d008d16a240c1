# vga_core: tail references held at the tail nodes

Each tail MTk mirrors its reference MTDk twenty times, and I_L is the small difference between the
fold sources and the two tails, so a tail error of 0.1 % moves I_L by about 2 %. The first core held
each reference's drain at its tail node with a replica of the quad (MRA, MRB). At the top step tail 2's
reference carries about 4 uA, its diode's gate sits 0.20 to 0.31 V above ground, and the replica ran in
triode with a few mV of V_DS, so tail 2 ran 17 to 25 % above twenty times its reference (review
finding r7). A fixed level shift does not fit under 1.08 V (r8).

## Circuit

The reference and its tail now share a gate gtk that an amplifier drives, and the reference's drain is
the iexp port itself. The amplifier compares the port with the tail node and holds them equal, so MTDk
and MTk see the same V_DS at every step.

| device | kind | connection (d, g, s) | role |
|---|---|---|---|
| MTDk | NMOS | iexpk, gtk, vss | reference, 2 fingers of the tail array |
| MTk | NMOS | tk, gtk, vss | tail, 40 fingers |
| MATk | PMOS | sak, vbp1, vdd | amplifier tail, a copy of M11's finger at 0.025 ibias (0.51 uA) |
| MASk | PMOS | nak, iexpk, sak | pair input at the port |
| MARk | PMOS | gtk, tk, sak | pair input at the tail node, output to gt |
| MADk, MAOk | NMOS | nak / gtk, nak, vss | mirror load |
| CCk | cap_cmim | zck to gtk | compensation |
| RZk | rppd | zck to iexpk | zero at infinity, R_z = 1 / gm_d |

The pair is PMOS because the port and the tail node run from about 0.4 V to 0.67 V. The sums
I_Bref +- I_EXP are still made at the references, so the ports keep their meaning for `vga_ctrl`.
`katis size vga_core` sizes every new part and gives its reason in design/vga_core.sizing.md, section
"Tail references". Its model now takes each tail as an exact copy of its reference, and with that model
it chose a wider quad (107.16 um against 69.36 um) and a narrower load (6.26 um against 7.65 um).

The loop runs from gt through MTD to the port and back through MAS. A second path, from gt through MT to
the tail node and back through MAR, is a positive loop of gain well above one on its own; the negative
path outweighs it by the reference's intrinsic gain. For that reason the tailref bench opens both
amplifier inputs together and reads the loop gain across them, port less tail node. Opened at MAS alone,
the measured return was positive, because the inner positive loop was still closed.

C_c = POLE_SPLIT gm_a C_g / gm_d at the least reference current. With a split of 5 (1.33 pF) the
schematic loop kept 69 degrees at ss_lv_cold's top step but the extracted one only 47 degrees
(`signoff sim signoff/vga.toml tailref`, 2026-12-23, before the change), because the gate network's
resistance and the ports' wiring add phase that two poles leave out. The split is 10.

## Operating points

The benches start every operating point from node sets near the solution (`.nodeset`, taken between the
solutions at ss_lv_cold and ff_hv_cold). From zero, gmin and source stepping fail on these loops, and
ngspice falls back to a transient operating point. On the extracted core that fallback took minutes a
step, and at some steps it settled in a wrong state. The node sets are an initial guess only, and every
figure below is a converged operating point. Within the tailref bench I_L at I_EXP2 x0.98 and x1.02 is
swept from I_EXP2's own value, because the point at 1.02 alone starves tail 2's reference at the slow
corners.

The step response is simulated with the extraction's wire resistors shorted and its capacitances kept.
With them the timestep fell to a few ps, and 4 us took over five minutes a corner.

## Figures

All figures below are from `signoff run signoff/vga.toml` on 2026-12-23 at 23:27 UTC (commit d03d680), on the extracted
netlist at every corner, with the benches' stand-in for `vga_ctrl`. That run ended SIGNOFF OPEN: every
failure is in signoff/pending. The tail error is each tail against 20 times its reference, and the fold
error is (dT1 + dT2) / 2 on each fold node, as a share of I_L's target of 2 ibias.

### Tails and I_L

| corner | fold error, worst (% of 40.6 uA) | tail 1 over 20 I_R1, worst (%) | tail 2 over 20 I_R2, worst (%) | I_L over the steps (uA) | I_L at I_EXP2 x0.98 / x1.02, top step (uA) |
|---|---|---|---|---|---|
| tt | -1.41 | -0.080 | +0.126 | 42.4 to 42.7 | 36.7 / 48.8 |
| ss_lv_cold | -1.49 | -0.084 | +0.231 | 40.0 to 40.4 | 34.4 / 46.8 |
| ss_lv_hot | -2.55 | -0.142 | +0.173 | 40.7 to 41.4 | 35.3 / 47.5 |
| ff_hv_cold | -1.03 | -0.061 | +0.111 | 44.4 to 44.6 | 38.7 / 50.6 |
| ff_hv_hot | -1.71 | -0.094 | +0.083 | 44.3 to 44.6 | 38.8 / 50.6 |
| sf_lv_hot | -2.23 | -0.124 | +0.132 | 41.6 to 42.1 | 36.2 / 48.2 |
| fs_lv_cold | -1.19 | -0.068 | +0.155 | 41.1 to 41.5 | 35.5 / 47.5 |
| ff_lv_hot | -1.78 | -0.099 | +0.102 | 42.6 to 43.1 | 37.3 / 49.1 |
| ss_lv_hot_rc_best | -2.55 | -0.142 | +0.146 | 40.5 to 41.1 | 35.4 / 46.8 |
| ff_lv_hot_rc_worst | -1.79 | -0.100 | +0.112 | 42.8 to 43.6 | 37.4 / 49.9 |

### I_L's budget by source, fn side (uA)

The fold sources M6B and M6L, less 20 / 2 times the feeders MPT1C and MPT2C, the ports (I_EXP1 - I_EXP2) and the tails' own error. Their sum is compared with M10's current.

| corner | step | sources | feeders | ports | tails | sum | I_L (M10) |
|---|---|---|---|---|---|---|---|
| tt | bottom | 845.43 | -803.69 | -0.00 | 0.260 | 42.00 | 42.40 |
| tt | top | 845.37 | -803.59 | -0.00 | 0.572 | 42.35 | 42.71 |
| ss_lv_cold | bottom | 786.25 | -747.11 | -0.00 | 0.235 | 39.38 | 40.03 |
| ss_lv_cold | top | 786.17 | -746.68 | -0.00 | 0.607 | 40.09 | 40.43 |
| ss_lv_hot | bottom | 800.32 | -760.28 | -0.00 | 0.402 | 40.45 | 40.70 |
| ss_lv_hot | top | 800.04 | -760.02 | -0.00 | 1.035 | 41.06 | 41.37 |
| ff_hv_cold | bottom | 894.41 | -850.62 | -0.00 | 0.158 | 43.95 | 44.36 |
| ff_hv_cold | top | 894.36 | -850.57 | -0.00 | 0.417 | 44.21 | 44.61 |
| ff_hv_hot | bottom | 895.34 | -852.07 | -0.00 | 0.342 | 43.61 | 44.32 |
| ff_hv_hot | top | 895.27 | -851.67 | -0.00 | 0.695 | 44.29 | 44.65 |
| sf_lv_hot | bottom | 827.64 | -786.84 | -0.00 | 0.349 | 41.15 | 41.55 |
| sf_lv_hot | top | 827.51 | -786.55 | -0.00 | 0.904 | 41.87 | 42.14 |
| fs_lv_cold | bottom | 812.15 | -772.49 | -0.00 | 0.211 | 39.88 | 41.10 |
| fs_lv_cold | top | 811.98 | -771.34 | -0.00 | 0.482 | 41.13 | 41.50 |
| ff_lv_hot | bottom | 850.76 | -808.88 | -0.00 | 0.375 | 42.25 | 42.62 |
| ff_lv_hot | top | 850.62 | -808.56 | -0.00 | 0.723 | 42.78 | 43.15 |
| ss_lv_hot_rc_best | bottom | 811.94 | -772.12 | -0.00 | 0.406 | 40.23 | 40.50 |
| ss_lv_hot_rc_best | top | 811.70 | -771.96 | -0.00 | 1.035 | 40.78 | 41.10 |
| ff_lv_hot_rc_worst | bottom | 840.88 | -798.81 | -0.00 | 0.376 | 42.45 | 42.83 |
| ff_lv_hot_rc_worst | top | 840.73 | -798.22 | -0.00 | 0.726 | 43.24 | 43.61 |

### Ports and headroom (margin = V_DS less the saturation voltage, least over the steps)

| corner | port 1 (V) | port 2 (V) | MAT1, MAT2 (mV) | MPT1C, MPT2C (mV) | MT1, MT2 (mV) |
|---|---|---|---|---|---|
| tt | 0.463 to 0.503 | 0.506 to 0.602 | 34 | 162 | 160 |
| ss_lv_cold | 0.407 to 0.445 | 0.448 to 0.574 | -73 | 85 | 127 |
| ss_lv_hot | 0.437 to 0.482 | 0.486 to 0.621 | -95 | -12 | 79 |
| ff_hv_cold | 0.499 to 0.536 | 0.538 to 0.616 | 150 | 289 | 220 |
| ff_hv_hot | 0.532 to 0.576 | 0.579 to 0.673 | 117 | 187 | 176 |
| sf_lv_hot | 0.458 to 0.503 | 0.506 to 0.622 | -50 | -0 | 100 |
| fs_lv_cold | 0.471 to 0.509 | 0.511 to 0.615 | -90 | 55 | 195 |
| ff_lv_hot | 0.522 to 0.566 | 0.569 to 0.674 | -78 | -36 | 170 |
| ss_lv_hot_rc_best | 0.438 to 0.484 | 0.487 to 0.612 | -90 | 32 | 79 |
| ff_lv_hot_rc_worst | 0.520 to 0.564 | 0.567 to 0.674 | -76 | -73 | 169 |

### Loops

| corner | loop gain at 1 Hz, least (dB) | unity gain (MHz) | phase margin, least (deg) | step peak (% of the step) |
|---|---|---|---|---|
| tt | 55.8 | 0.43 to 0.45 | 83.0 | 8.9 |
| ss_lv_cold | 55.1 | 0.33 to 0.39 | 60.5 | 9.3 |
| ss_lv_hot | 53.7 | 0.24 to 0.30 | 73.4 | 6.0 |
| ff_hv_cold | 56.0 | 0.61 to 0.63 | 85.9 | 8.9 |
| ff_hv_hot | 55.8 | 0.47 to 0.49 | 83.4 | 7.2 |
| sf_lv_hot | 53.8 | 0.35 to 0.39 | 78.3 | 6.5 |
| fs_lv_cold | 56.0 | 0.35 to 0.45 | 78.7 | 9.0 |
| ff_lv_hot | 55.6 | 0.39 to 0.45 | 79.7 | 7.0 |
| ss_lv_hot_rc_best | 53.7 | 0.31 to 0.37 | 74.7 | 3.6 |
| ff_lv_hot_rc_worst | 55.6 | 0.30 to 0.37 | 81.6 | 10.9 |

Greatest gap between the budget's sum and I_L over the steps and corners: 1.222 uA.

### Before and after

Before is the landed core with replicas: the probes behind finding r7 of the plan's review ("Design
review of the Katis plan", section "Review of the tail reference") and the signoff run of
doc/reports/core-extracted.md. After is the run above.

| figure | before | after |
|---|---|---|
| tail 2 over 20 I_R2, worst | +17 % (tt) to +25 % (ff_lv_hot_rc_worst), top step | -0.01 to +0.23 % |
| tail 1 over 20 I_R1, worst | not given there | -0.06 to -0.14 % |
| fold error, worst | about 10 uA of I_L (r7) | -1.0 to -2.6 % of 40.6 uA |
| row 1, gain_max (worst corner) | 15.86 dB, ff_lv_hot_rc_worst | 16.88 dB, ff_lv_hot_rc_worst |
| row 2, bw_min (worst corner) | 78.83 MHz, ff_hv_hot | 97.45 MHz, ss_lv_hot_rc_best |
| row 6, mc_yield | 0 / 31 of 40 (ss_lv_hot / ss_lv_cold) | 0.25 / 0.95 |
| vga_core area | 29,032 um2 | 45,482 um2 |

I_L at every corner before was not recorded per corner after extraction (doc/reports/core-extracted.md
gives rows, not I_L), so no before column is given for it.

## Hand calculations

`tests/test_tailref_probe.py` runs the bench on the schematic at tt and compares three kinds of figure
with hand calculations from the operating point (`tests/cases/core_op_tt.sp`), in CI.

- I_L over I_EXP2's share from 0.98 to 1.02 is 20 dI_EXP2 / 2 times the fold node's share of a common
  tail change, g_cascode / (g_cascode + g_ds5). The bench read 12.16 uA, the hand calculation 12.19 uA
  (eta 0.834). Without eta the lever alone gives 14.62 uA.
- The loop's unity gain is gm_MAS / (2 pi C_c). The bench read 0.438 MHz, the hand calculation
  0.472 MHz.
- I_L's budget by source, added up, against M10's current: 0.05 uA apart at worst over the nine steps
  on the schematic. On the extracted netlist at tt (table above) the sum is 42.00 uA against 42.40 uA at
  the bottom step and 42.35 uA against 42.71 uA at the top; the gap, 0.3 to 1.2 uA over the corners, is
  the extracted fold nodes' own imbalance, which the budget, taken on the fn side, leaves out.

## Open

- MAT1, MAT2 and the feeder cascode MPT2C leave saturation at the top step at the low-supply corners,
  because port 2 follows tail 2's node up to about 0.6 V and the pair needs its V_SG above it. The loops
  still hold the tails there. Pending `katis:row:tailref_headroom`.
- `amp_tail` (MAT1, MAT2) has one finger each and cannot be common centroid, so `make check-layout`
  checks only its ring.
- The amplifiers' offset under mismatch moves each tail's drain voltage. It is left to the `mc` bench's
  `tail_match` row and to `katis:row:il_per_corner`.
