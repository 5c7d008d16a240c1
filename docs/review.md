# Review table

One row per finding of "Design review of the Katis plan", naming the test or run that covers it
now, or the item of the architecture's order of work (Katis: architecture, section 10) that will.
Cases of the second review of the plan are in doc/design_review.rst. "Covered" means the named
test or run exists and passed in the CI run of this change; "item N" means not built yet, and
the open part stands in signoff/pending.

| # | finding | covered now by | still open, and where |
|---|---|---|---|
| 1 | I_L is a 5 % remainder of two mirrored currents | nothing yet: vga_core is not built | item 2 (I_L set by construction, lever and I_L reported per corner), item 6 (refine holds I_L within 15 %); pending `vga:spec:bw_min`, `vga:spec:gain_max` |
| 2 | gain equations leave out the current lost at the fold node (eta) | the quad's length, L = 0.5 um for M1 to M4, is taken from this finding (`design/vga_quad.sizes.json`, reason `l_um`); LVS in `signoff run` holds the layout to it | eta in every gain equation: item 4 (procedure); fold-node conductance under gm7 / 3: item 2 |
| 3 | Eq. (9) driven by stretch row 8 spends binding rows; no input common mode stated | the quad's width is set from row 1's gm at the top-step current, not from row 8 (`design/vga_quad.sizes.json`, reason `w_um`; run `make probe-quad`: gm/ID 9.97 S/A at tt 27 C, 8.43 S/A at ss 85 C) | stated input common mode and the ss_lv_cold headroom constraint: item 2; Eq. (9) capped by binding rows: item 4 |
| 4 | vga_ctrl delivering I_B +- I_EXP makes c2, c3 unmeasurable | nothing yet | item 5 (separate cascoded I_EXP ports, `ctrl` bench); pending `vga:spec:ctrl_*` |
| 5 | simple tail mirrors drift with the gain step | nothing yet | item 2 (cascoded tails or tail reference held at the tail node, tail-sum drift a sizing constraint at ss_lv_cold and ss_lv_hot) |
| 6 | refinement cost unbounded with Monte Carlo in every evaluation | nothing yet | item 6 (corners only, mismatch as a margin, bounded by count, outside CI); pending `katis:tool:check` |
| 7 | refine reads an uncommitted extraction, so CI cannot rebuild | emit and layout read only committed files: `make` builds `build/cells/vga_quad.spice` and `build/gds/vga_quad.gds` from `design/vga_quad.sizes.json` on a clean clone (`.ci/run`), and `[[rebuilt]]` in `signoff run` compares the committed `cells/vga_quad.spice` with the rebuilt one | `design/*.parasitics.json` and `katis backannotate`: item 6 |
| 8 | the first work item bundled days of work | this change is item 1 alone: the quad, its check and its fault, DRC, LVS and extraction in CI | items 2 to 10 |
| 9 | nothing bounds I_B1 - I_B2 | `layout/check_layout.py` finds arrays by cell name (`<array>_<device>_unit`), so the tail mirrors can be checked for common centroid the same way; its tests (`tests/test_check_layout.py`) | project row `tail_match`: item 2 (pending `katis:row:tail_match`); tails in common centroid: item 3; the lower bound of `tail_match` from the second review, case 1 (doc/design_review.rst) |
| 10 | Hdl21 and Jinja2 write different text | the committed netlist is the Jinja2 path's and says so in its header | Hdl21 path, `.venv-hdl21` and the device-by-device comparison: item 6 (pending `katis:emit:hdl21`) |
| 11 | the corner set missed the lowest-gain corner and never crossed the passives | the ten corners stand in the locked `signoff/vga.limits.toml`; the `lock` check of `signoff run` passes in CI, so the project's copy equals the locked one | benches at every corner: item 2 |

## Checks made in this change, and what they do not cover

| check | what it covers | what it does not |
|---|---|---|
| `signoff run` drc | the kit's KLayout deck on `vga_quad` | density rules (cell not a finished tile), antenna rules |
| `signoff run` lvs | devices, nets, ports and their order, W and L of M1 to M4 | the finger count (only `m` multiplies there); `make check-layout --sizes` counts fingers instead |
| `make check-layout` | centroid of each device within 5 nm of the array's, a dummy at each row end, a closed p+ tap ring around every unit, finger counts against the sizes file | that a dummy is tied off (LVS drops only shorted dummies, so an untied one fails LVS) |
| `[[fault]] guard_ring_gap` | `make check-layout` fails and says "guard ring open" when the ring's left segment is not drawn | |
