# vga_core: first sizes

These notes record the hand-set first sizes that the gm/ID procedure replaced (`katis size vga_core`,
whose why-report is `design/vga_core.sizing.md`). The measured figures of both are compared there.

The core is the folded Gilbert-cell VGA of Fig. 1 of the constant-bandwidth VGA paper, adapted
to 1.2 V with diode loads. Every size in `design/vga_core.sizes.json` carries a one-line reason;
this page gives the equations behind them and the corner that set each one. The sizes were set
by these equations and checked with the operating point of scratch runs (ngspice-45, one thread,
the kit's corner libraries), then measured by `signoff run signoff/vga.toml` on the emitted
netlist; the figures below name their run. They are first sizes: the refinement step (plan,
item 6) moves them, and the rows they leave short are listed at the end.

## Currents

| current | value | set by |
|---|---|---|
| ibias, the one input reference | 20 uA | bench source from vdd |
| I_PB, leg B of the PMOS reference | 20 uA | MNB, 1:1 copy of MB0 |
| I_PL, leg L of the PMOS reference | 10 uA | MNL, 1:2 copy of MB0 |
| I_Bref, each tail reference | 40 uA | MPT1, MPT2: 4 fingers of M11 (10 uA a finger) |
| I_B, each tail at balance | 800 uA | MT1, MT2: 20 times MTD1, MTD2 (40 fingers against 2) |
| I_D5 = I_B + I_L, each fold source | 840 uA | M5B (80 fingers of M11) and M5L (4 fingers of M11L) |
| I_L, each load | 40 uA | M5L alone, 4 x I_PL |
| I_EXP at vctrl_hi, port level | 36 uA | the stand-in, 0.9 I_Bref |

Tail 1 carries I_B + 20 I_EXP1 and tail 2 carries I_B - 20 I_EXP2. Each fold node sinks I_B
through the quad at every step, so the loads carry I_D5 - I_B = I_L at every step, which is
Eq. (4) of the VGA paper.

## Load current by construction

I_L is not left as the remainder of two unrelated currents (design review finding 1). M5B and
the tail feeders MPT1, MPT2 are fingers of one PMOS device family on one gate, and M5B has exactly
as many fingers as the tails' share (80 = 20 x 4), so the I_B parts cancel by count. I_L comes
from a leg of its own, M11L with M5L. The drain voltages that the lever would amplify are matched:

- M11, M5B and MPT1 see one drain voltage because their cascodes M12, M7 and MPT1C run at one
  density, 5 uA a finger of 8 um at L = 0.5 um. The source-drain voltage of M11 and M5 is
  I_PB R_B plus the difference of two equal gate voltages, 0.26 V with R_B = 13 kohm (rppd,
  50 squares).
- Each tail reference MTD1, MTD2 has its drain held at its tail node's voltage by two replicas
  of the input devices (MRA, MRB, 1/20 of M1's width, gates on vinp and vinn, so that the signal
  cancels). A replica runs at M1's current density, so its source sits at the tail node's voltage
  at every step (finding 5). The replicas need the reference's gate at least vcm - V_th above
  ground, so MTD1, MTD2 keep W/L = 4. The first sizes drew them as one finger of 4 um by 1 um,
  whose mismatch failed the project row `tail_match` (mean - 3 sigma -2.34 % of I_B). They are now
  two fingers of 4 um by 2 um, and MT1, MT2 forty fingers of the same, which keeps every current
  density and quarters the threshold variance; the layout places all four in one common-centroid
  array.

The lever (I_B + I_L) / I_L is 21. Over the ten corners the nominal I_L runs from 27.8 uA
(ff_lv_hot) to 33.9 uA (ss_lv_cold) at the top step (scratch operating points), against 40 uA
meant; under mismatch its sigma is 21 % of its mean (mc bench, 40 samples at ss_lv_cold).

## Input common mode and headroom

The input common mode is 0.9 V at every corner, a bench condition printed here and in the
benches (`vcm`). It is bounded from below at ss_lv_cold, where the tail must stay saturated at
the top step, and from above at ff_lv_hot, where M1 must stay saturated under a fold node that
sits I_PB R_B plus a saturation voltage below 1.08 V.

| constraint at the top step | ss_lv_cold | ff_lv_hot |
|---|---|---|
| MT1: V_DS - V_DSAT (plan: at least 50 mV at ss_lv_cold) | 90 mV | 106 mV |
| M1: V_DS - V_DSAT | 259 mV | 59 mV |
| M5B: V_DS - V_DSAT | 110 mV | 130 mV |
| MRA1: V_DS - V_DSAT | 74 mV | -117 mV |

These are scratch operating points of the schematic with the 4 um by 2 um tails (ngspice-45,
2026-12-22). At ss_lv_hot the tail keeps 21 mV. The replicas leave saturation at ff_lv_hot by
117 mV and at tt by 16 mV, so the references' drains sit a little off the tail nodes there.

## Gain

The differential gain is eta (gm1 - gm3) / gm9, with eta = gm7 / (gm7 + G_fold) and
G_fold = gds1 + gds3 + gds5B + gds5L (finding 2). The quad keeps its first size (64 um by
0.5 um, design/vga_quad.sizes.json). At tt, top step: gm1 = 7.20 mS, gm3 = 1.32 mS,
gm9 = 0.445 mS, gm7 = 0.581 mS and G_fold = 0.558 mS, so eta = 0.51 and the predicted gain is
16.6 dB (scratch operating point), against 16.8 dB simulated (`ac`, tt). The plan assumed eta
near 0.75. G_fold is as large as gm7 because M1 carries 0.95 I_B with a V_DS only 0.2 to 0.3 V
above its saturation voltage, and M7 carries only I_L.

## Bandwidth

The output pole is gm9 / (2 pi (C_L + C_out)) with C_L = 0.5 pF. gm9 at I_L = 32 uA is 0.445 mS
at tt, which puts the pole near 130 MHz; the fold-node pole gm7 / C_fold lowers the -3 dB
bandwidth to 117 MHz (`ac`, tt). M9 is 8 um by 0.5 um so that its own capacitance stays small
against C_L. The spread over the steps is small (1.5 % to 9.7 %) because I_L holds over the steps.

## Noise and supply current

Noise at vctrl_hi is dominated by the quad and the fold sources: 3.71 to 6.37 nV/rtHz over the
corners against 10. The supply current is 2(I_B + I_L) = 1.68 mA in the core, about 0.15 mA of
references, ibias, and the stand-in's 0.7 mA budget plus I_EXP1: 2.41 to 2.82 mA over the corners
against 3 mA.

## Figures on the schematic

Schematic of vga_core at commit fe9705f (tails of 4 um by 2 um), ten corners, from
`signoff run` of a copy of `signoff/vga.toml` with no layout for vga_core
(`doc/reports/core-extracted.md` gives the run and the figures after extraction):

| row | limit | worst corner | worst figure | met |
|---|---|---|---|---|
| 1 gain_max | >= 18 dB | ff_lv_hot_rc_worst | 14.54 dB | no, 9 of 10 corners short |
| 1 gain_min | <= -6 dB | ss_lv_cold | -14.28 dB | yes |
| 2 bw_min | >= 100 MHz | ff_lv_hot_rc_worst | 95.15 MHz | no, 4 of 10 corners short |
| 3 bw_spread | <= 20 % | ff_lv_hot_rc_worst | 8.79 % | yes |
| 4 noise_in | <= 10 nV/rtHz | ff_hv_hot | 6.34 nV/rtHz | yes |
| 5 supply_current | <= 3 mA | ff_hv_hot | 2.81 mA | yes |
| 6 mc_yield | >= 0.9 | ss_lv_hot | 0 | no (0.5 at ss_lv_cold) |

## What stays short

Rows 1 (gain_max) and 2 fail together, so the gain-bandwidth product is short, about
5.3 x 95 MHz = 500 MHz at ff_lv_hot_rc_worst on the schematic against 8 x 100 MHz, and
extraction takes another 9 % to 12 % of the bandwidth. It is set by eta gm_eff / C_L.
The fix is eta, and that is the refinement step's work: longer M1 to M4 and M5, or more V_DS
on M1, lower G_fold, and a wider M7 at the same I_L raises gm7. Row 6 also needs the mismatch of
I_L (sigma 21 % with the first sizes) reduced, through larger fold sources. The tails now meet
`tail_match` with their 4 um by 2 um fingers in common centroid (finding 9). The replica loop of the plan, section 3.1, is the
recorded alternative for I_L.
