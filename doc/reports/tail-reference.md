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

FIGURES

## Checks by hand

`tests/test_tailref_probe.py` runs the bench on the schematic at tt and compares two kinds of figure
with hand calculations from the operating point (`tests/cases/core_op_tt.sp`).

- I_L over I_EXP2's share from 0.98 to 1.02 is 20 dI_EXP2 / 2 times the fold node's share of a common
  tail change, g_cascode / (g_cascode + g_ds5). The bench read 12.16 uA, the hand calculation 12.19 uA
  (eta 0.834). Without eta the lever alone gives 14.62 uA.
- The loop's unity gain is gm_MAS / (2 pi C_c). The bench read 0.874 MHz, the hand calculation
  0.943 MHz, with the split of 5.

## Open

- MAT1, MAT2 and the feeder cascode MPT2C leave saturation at the top step at the low-supply corners,
  because port 2 follows tail 2's node up to about 0.6 V and the pair needs its V_SG above it. The loops
  still hold the tails there. Pending `katis:row:tailref_headroom`.
- `amp_tail` (MAT1, MAT2) has one finger each and cannot be common centroid, so `make check-layout`
  checks only its ring.
- The amplifiers' offset under mismatch moves each tail's drain voltage. It is left to the `mc` bench's
  `tail_match` row and to `katis:row:il_per_corner`.
