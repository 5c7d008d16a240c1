# gm/ID tables

Katis sizes from its own tables of `sg13_lv_nmos` and `sg13_lv_pmos`, built in ngspice from the
kit's models at every locked corner of the specification. `katis tables` (or `make tables`)
writes them to `build/gmid/CORNER/nmos.npz` and `pmos.npz`, and they are never committed. CI
builds all ten corners inside `make test`.

## How a table is built

One ngspice process a corner loads `cornerMOSlv.lib` once and runs the deck that
`katis/templates/gmid.spice.j2` renders. Its control script loops over L with `alter` on the
model instance and over VSB with `alter` on the bulk source, and for each pair runs one nested
`dc` sweep of VGS inside VDS. Both devices sit in the same circuit. The PMOS gate, drain and bulk
follow the NMOS biases through unity-gain inverting sources, so one sweep serves both. Each sweep
is written as a binary raw file, read back by `katis/spiceraw.py`, and removed once the corner's
tables are written. A table file is written under a temporary name and renamed, so a failed run
leaves the previous table as it was.

Corners run in parallel (`--jobs`, default the cores that the process may use), each in its own
run folder `build/gmid/CORNER/run/` with one ngspice thread. A line is printed as each corner
finishes.

| axis | values |
|---|---|
| L | 0.13, 0.15, 0.18, 0.25, 0.35, 0.5, 0.7, 1, 1.4 and 2 um |
| VSB | 0 to 0.6 V in 0.1 V steps (the quad's sources sit about 0.45 V above the substrate) |
| VDS | 0 to the corner's VDD in 40 mV steps |
| VGS | 0 to the corner's VDD in 10 mV steps |

Voltages are magnitudes, so the PMOS table reads as the NMOS one does. Every device has one
finger of 5 um, and every quantity but the two voltages is divided by that width.

| quantity | unit | what |
|---|---|---|
| `id` | A/um | drain current |
| `gm`, `gds`, `gmb` | S/um | small-signal conductances |
| `cgg`, `cgs`, `cgd` | F/um | gate capacitances, intrinsic plus overlap |
| `cdd` | F/um | drain capacitance, intrinsic plus gate overlap plus drain junction |
| `vth` | V | threshold voltage |
| `vdss` | V | the model's drain saturation voltage, for headroom checks |
| `sid` | A^2/Hz/um | white drain-current noise density |

The PSP 103 operating-point values `cgg`, `cgs`, `cgd` and `cdd` hold only the intrinsic charge.
The overlap terms (`cgsol`, `cgdol`) and the drain junction (`cjd`) are separate, so the tables
add them. At tt, L = 0.5 um, VGS = VDS = 0.6 V, the intrinsic `cgg` of the reference device is
17.3 fF, while the gate capacitance that an ac run measures is 23.4 fF (ngspice, 2026-12-23).

## Lookup

`katis.gmid.load(corner, device)` returns a table. `Table.value(quantity, l_um, vgs_v, vds_v, vsb_v)`
interpolates linearly in VGS, VDS and VSB and with a cubic spline in log L, because the L grid is
coarse and short devices bend (halo implants). `Table.at_gm_id(gm_id, l_um, vds_v, vsb_v)` finds
VGS on the falling side of the gm/ID peak and returns every quantity there, with the current
density, the V_DSAT-equivalent 2 I_D / g_m, f_T = g_m / (2 pi C_gg), the intrinsic gain
g_m / g_ds and gamma = S_id / (4 k T g_m). `Table.at_current_density` does the same for a given
I_D / W.

An unknown corner or device, a point outside the grid, a gm/ID or density that the table does
not reach, and a missing, garbled or stale table file each raise `TableError` with the reason.
`katis tables` checks the corners, the kit and the jobs before it runs anything, so bad input
writes nothing.

Values at tt, L = 0.5 um, VDS = 0.6 V, VSB = 0 (Python on the tables of `make tables`,
2026-12-23):

| device | gm/ID (S/A) | I_D / W (uA/um) | 2 I_D / g_m (V) | f_T (GHz) | g_m / g_ds | gamma |
|---|---|---|---|---|---|---|
| `sg13_lv_nmos` | 8 | 17.24 | 0.250 | 4.96 | 26.0 | 0.81 |
| `sg13_lv_nmos` | 12 | 6.15 | 0.167 | 2.97 | 26.4 | 0.81 |
| `sg13_lv_nmos` | 16 | 2.67 | 0.125 | 1.98 | 26.5 | 0.79 |
| `sg13_lv_pmos` | 8 | 4.34 | 0.250 | 1.21 | 70.4 | 1.46 |
| `sg13_lv_pmos` | 12 | 1.66 | 0.167 | 0.75 | 96.7 | 1.40 |
| `sg13_lv_pmos` | 16 | 0.77 | 0.125 | 0.51 | 126.0 | 1.34 |

The PMOS gamma above 1 is what the kit's model gives. A `.noise` run at 100 MHz agrees with it
(see below).

## Accuracy

`tests/test_gmid.py` compares the tables with a second simulation of a single 5 um device by
`tests/cases/gmid_direct.sp`. That deck measures I_D at the operating point, g_m, g_ds, g_mb
and the capacitances from ac runs at 1 MHz, and the white noise from a `.noise` run at 100 MHz
less the flicker term. The figures below come from one run of the same comparisons, with the
misses printed, on the tables of `make tables` in the change that added this report
(2026-12-23).

| point (L um, VGS, VDS, VSB V) | tolerance | worst miss, NMOS | worst miss, PMOS |
|---|---|---|---|
| 0.5, 0.6, 0.6, 0.2 (on the grid), noise from the operating point | 1 % | -0.33 % (`cdd`) | -0.05 % (`cgg`) |
| 0.5, 0.6, 0.6, 0.2, noise from `.noise` | 2 % | -0.60 % (`sid`) | -0.05 % (`cgg`) |
| 0.6, 0.555, 0.62, 0.15 (off the grid) | 2 % | -0.34 % (`sid`) | +0.42 % (`id`) |
| 0.3, 0.455, 0.3, 0.05 (off the grid) | 2 % | +0.90 % (`gds`) | +1.45 % (`gds`) |
| 1.2, 0.705, 0.9, 0.35 (off the grid) | 2 % | -0.15 % (`sid`) | -0.26 % (`sid`) |

The `.noise` run holds the gate resistance's thermal noise as well, which is the 0.6 % on the
NMOS. Above about 1 GHz the `.noise` output of a long device rises above `sid`, so the
comparison is made at 100 MHz. Interpolating across L with a monotone cubic (PCHIP) in place of
the spline missed g_m by 1.9 % at L = 0.3 um, VGS = 0.45 V, VDS = 0.28 V.

The tables agree with the quad's probe (`make probe-quad`, a 64 um device of eight 8 um
fingers at 650 uA and VDS = 0.4 V). At the same 10.2 uA/um the tables give gm/ID 9.90 S/A at tt
and 8.38 S/A at ss_lv_hot against the probe's 9.97 and 8.43 S/A, but a VGS 11 mV higher. The
reference finger is 5 um, so a sizer that uses other finger widths carries an error of this
order.

At equal current density the slow, hot corner gives less g_m, as it must. At L = 0.5 um and
VDS = 0.6 V, gm/ID falls from 9.99 to 8.46 S/A for the NMOS at 10 uA/um and from 9.41 to
8.41 S/A for the PMOS at 3 uA/um between tt and ss_lv_hot.

## Build time

`scripts/bench_tables.sh` (`make bench-tables`) builds all ten corners twice in one run, first as
the product does and then with one ngspice process per (L, VSB) point (`katis tables --split`).
Both use the same deck and workers, and the script checks that both give the same tables. Run
on 2026-12-23 at 05:25 UTC with `taskset -c 0,1 env JOBS=2 make bench-tables`, ngspice-45, 2 jobs
on 2 cores, on the grid above (seven VSB values). An earlier run on the grid with five VSB values
gave 43.7 s against 74.0 s, a ratio of 1.69.

| corner | one process a corner (s) | one process a point (s) | ratio |
|---|---|---|---|
| tt | 11.6 | 19.0 | 1.64 |
| ss_lv_cold | 9.6 | 17.9 | 1.86 |
| ss_lv_hot | 9.3 | 16.7 | 1.80 |
| ff_hv_cold | 13.2 | 22.1 | 1.67 |
| ff_hv_hot | 12.8 | 21.4 | 1.67 |
| sf_lv_hot | 9.1 | 20.5 | 2.25 |
| fs_lv_cold | 11.0 | 19.0 | 1.73 |
| ff_lv_hot | 10.1 | 22.3 | 2.21 |
| ss_lv_hot_rc_best | 9.2 | 20.1 | 2.18 |
| ff_lv_hot_rc_worst | 9.8 | 19.4 | 1.98 |
| all ten, wall clock | 54.5 | 104.2 | 1.91 |

The tables of both builds differ by at most 3.0e-5 of each quantity's full scale. The difference
is zero at the first length and comes from the Newton iterations that start from another
solution, well inside ngspice's default `reltol` of 1e-3.

The goal of a build at least 10 times faster than one process per point is not met, and it is
out of reach on this machine. The ratio cannot exceed 1 + t_load / t_sweep, where t_load is an
ngspice start with the kit's four OSDI libraries and the model cards and t_sweep is one
(L, VSB) sweep of both devices. Here t_load is 0.10 to 0.16 s and t_sweep is 0.08 to 0.2 s,
because one evaluation of PSP 103 through OSDI with its operating-point values takes about 20 us
and one sweep holds 3,900 to 9,000 of them. A ratio of 10 needs t_sweep below t_load / 9, under
2.5 us an evaluation. Three attempts, each on tt and run on one core (`taskset -c 2`):

| attempt | one process a corner (s) | one process a point (s) | ratio |
|---|---|---|---|
| binary raw files in place of `wrdata` text, 20 sweeps of one device | 1.81 | not run | no change: the text write took 1.85 s |
| VDS in 80 mV steps in place of 40 mV, ngspice alone | 3.90 | 8.71 | 2.23 |
| 80 mV steps and only I_D saved, ngspice alone | 2.78 | 7.88 | 2.83 |

The first is kept in the product. The other two give up VDS resolution or the table's own
quantities and still stay near a ratio of 3, so neither is kept. The goal stays open in
`signoff/pending` as `katis:bench:tables_speedup`, with the measured 1.91.
