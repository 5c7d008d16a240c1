# Measured values for the why-report

Copies of `spec/values.csv` that `signoff run` left for a copy of `signoff/vga.toml` with no layout
for vga_core, so that every row is judged on the schematic at every corner. `katis size vga_core`
reads the binding rows from them for the before-and-after table of `design/vga_core.sizing.md`.

| file | sizes | run |
|---|---|---|
| `first_sizes.csv` | the hand-set first sizes (`doc/reports/first-sizes.md`) | schematic of commit fe9705f, 2026-12-23 |
| `procedure.csv` | the sizes of `katis size vga_core` | schematic of the commit that added this file, 2026-12-23 (`signoff run` of the copy, 56 s on six cores) |
| `procedure_l035.csv` | the procedure's first result (quad 107.68 um by 0.35 um), before it held row 3 | schematic, 2026-12-23; it measured bw_spread 21.3 % at ff_lv_hot_rc_worst |
