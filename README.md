# Katis

Kit-Aware Transconductance and IIP3 Sizer: sizes analog blocks on IHP SG13G2 from
equations, proves the sizes in ngspice over corners and mismatch, emits the netlists, draws
the layouts in KLayout Python over the kit's PCells, and records why every device has its
size. The first release is the constant-bandwidth VGA of "A Novel CMOS Constant-Bandwidth
Variable-Gain Amplifier for WiMAX Receivers" (ELECO 2017), core and HBT control generator,
signed off to the locked specification in `signoff/vga.limits.toml`.

## Status

| cell | what | schematic | layout | signed off |
|---|---|---|---|---|
| `vga_quad` | input quad M1 to M4, common centroid, end dummies, p+ guard ring, and a p+ tie across the row's centre with a dummy on each side | `cells/vga_quad.spice` (emitted) | `layout/vga_quad.py` | DRC, LVS, extraction pass; no row of the specification bears on it alone |
| `vga_core` | the VGA paper's Fig. 1 core, each diode load's gate lifted by a level shift (a PMOS source at vbp1 into an rppd to the output), with `vga_quad` as a subcell and a bench-only stand-in for `vga_ctrl` | `cells/vga_core.spice` (emitted, sized by `katis refine vga_core`) | `layout/vga_core.py` | DRC and LVS clean; rows after extraction in `doc/reports/gain-margin.md`; tail references held by one amplifier a tail (`doc/reports/tail-reference.md`, `doc/reports/refine.md`) |
| `vga_ctrl` | HBT control generator: npn13G2 pair on a bandgap-referenced drive, current clamp, cascoded ports (`doc/vga_ctrl.md`) | `cells/vga_ctrl.spice` (emitted, sized by `katis size vga_ctrl`) | not yet | rows c1 to c5 met on the schematic; layout pending |

Everything not met or not built stands in `signoff/pending`, with its reason.

## Two commands on a fresh machine

    make          # builds .venv, every netlist and layout from source, then runs `signoff run signoff/vga.toml`
    make test     # the project's tests (builds .venv, the gm/ID tables, netlists and layouts first)

Both build `.venv` from `pyproject.toml` with `python3.11` when it is missing or older than
`pyproject.toml` (`make PYTHON_311=/path/to/python3.11` names another interpreter); the
`python3` on PATH is never used. `.ci/run` runs `make test` on a clean clone, after installing
the apt packages, then the layout check and the sign-off.

## What the project needs

- `signoff`, the machine's sign-off command (`signoff help`). It is the project's sign-off:
  only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all
  that failed is listed in `signoff/pending`.
- The IHP SG13G2 kit under `$PDK_ROOT` (`ihp-sg13g2`), KLayout with the kit's SG13_dev
  PCells, ngspice 45, Magic and Netgen (through `signoff`).
- Python 3.11 (`python3.11`, with its venv module). `make venv` installs numpy, scipy,
  Jinja2, pytest and the klayout module into `.venv` from PyPI.

## Layout of the repository

| path | what |
|---|---|
| `design/*.sizes.json` | committed sizes, each with its reason |
| `design/vga_ctrl.sizing.md` | the why-report of `katis size vga_ctrl`: its calibration runs, the clamp and the reference's error budget (generated) |
| `design/vga_core.sizing.md` | the why-report of `katis refine vga_core`: the variables, every bound at its worst corner, eta, I_L and the lever predicted and simulated, and what set every size (generated) |
| `design/measured/` | signoff's values of the binding rows on the schematic, first sizes and the procedure's, for the why-report |
| `doc/reports/first-sizes.md` | the hand equations behind the first sizes, which the procedure replaced |
| `katis/` | the `katis` command: `katis tables` builds the gm/ID tables, `katis paper` runs the VGA paper's procedure in square-law mode on `tests/cases/paper_inputs.toml` (gates nothing), `katis size vga_core` sizes the core by the procedure on the tables (`katis/size_core.py`) and writes both sizes files and the why-report, `katis emit CELL` writes `cells/CELL.spice` from the sizes (Jinja2 path); `katis size vga_ctrl` sizes the control generator, calibrating V0, its drive ratio and the bandgap in ngspice; `katis backannotate vga_core` writes `design/vga_core.parasitics.json` (generated) from signoff's extraction, which the procedure reads for the wiring; `katis refine vga_core` refines the first pass (with `--start sizes`, the committed sizes, for a pass after a back-annotation) with COBYLA against the worst corner, one ngspice run a corner on the schematic with that wiring (`benches/refine.sp`, `katis/core_bench.py`), and writes both sizes files, the figures it measured and the why-report; `katis check vga_core` simulates the committed sizes again and compares them with those figures (in CI). The core's procedure is `katis/spec.py` (one reading of the locked specification), `core_model.py`, `core_sizes.py`, `report.py` and `size_core.py`, and its refinement `core_bench.py`, `refine.py` and `refine_report.py` |
| `katis/gmid.py`, `katis/templates/gmid.spice.j2` | the gm/ID tables of `sg13_lv_nmos` and `sg13_lv_pmos` at every locked corner (`make tables`, into `build/gmid/CORNER/`) and their lookup; `doc/reports/tables.md` |
| `scripts/bench_tables.sh` | the tables' benchmark (`make bench-tables`), not part of CI |
| `make bench-refine` | COBYLA against seeded differential evolution on refine's bench, from the same start, writing no sizes (`doc/reports/refine.md`); not part of CI |
| `scripts/bench_ac.sh` | the `ac` deck's benchmark (`make bench-ac`): the deck of a7e5dd9 (alterparam and reset), the deck as it stands (node sets, default solver) and the same under KLU, side by side on one core on the extracted core; not part of CI |
| `scripts/signoff_runs.py` | `costs` times each bench's runs in a signoff spec folder, `compare` checks every figure of two runs against each other (0.5 % by default); behind `doc/reports/ci-time.md`, not part of CI |
| `cells/*.spice` | emitted schematic netlists, committed; `[[rebuilt]]` compares them with fresh ones |
| `layout/vga_quad.py`, `layout/vga_core.py` | KLayout Python that draws each cell from its sizes file (the core also reads its committed netlist for the connections); `layout/draw.py` holds what both draw with |
| `layout/net_caps.py` | wiring capacitance of named nets in an extracted netlist, for reports |
| `layout/check_layout.py` | `make check-layout` on both cells: common centroid within 5 nm in every matched array, a dummy at each row end, every transistor inside a closed p+ or n+ ring of its kind, finger counts against the sizes files, and the kit's latch-up rules LU.a and LU.b on every part of an Activ (signoff's DRC runs the kit's LU.b, which passes a whole Activ shape once any part of it is within 20 um of a tie) |
| `benches/` | ngspice decks `ac`, `idd`, `noise`, `mc` of the core, the `ac` post script `ac_post.py`, `mc_probe.py`, which runs the `mc` deck with the tail and load fingers found by their nets (so that it also runs on the extracted netlist), and `tailref_probe.py`, which runs the `tailref` decks (the tail references' error, headroom, loop gain and step), and `ctrl_probe.py`, which runs the `ctrl` deck on `vga_ctrl` with the ports held at the core's voltages and reduces rows c1 to c5; the core's decks drive the core from a stand-in whose top is `vga_ctrl`'s clamp and whose budget is its supply current; `benches/probes/` holds the probes behind first sizes |
| `doc/reports/` | short reports, each naming the run that made its figures |
| `signoff/` | `vga.toml` (configuration), `vga.limits.toml` (locked specification, unchanged copy), `pending` |
| `tests/` | pytest; `tests/faults/` holds the deliberate test bugs that signoff plants |
| `doc/design_review.rst` | the review record: every finding of the plan's reviews, its fix and what covers it, and the studies of the second reading |
| `studies/ctrl/` | `vga_ctrl` driving the core's schematic, the clamp over the corners, 24 crossings and transients (`make study-ctrl`, about 3.5 minutes); not part of CI |
| `scripts/ctrl_ports.py` | writes `benches/ctrl_ports.csv`, the core's iexp port voltages per corner and step, from signoff's `tailref` runs |
| `studies/gain_margin/` | `study.py`, the level shift against the resistive share of the loads on refine's bench, and `crossings.py`, the extracted core at the crossings of the specification's ranges (`doc/reports/gain-margin.md`); not part of CI |
| `studies/review2/` | the short simulations behind those cases (`make study-review2`); not part of the product or of CI |
