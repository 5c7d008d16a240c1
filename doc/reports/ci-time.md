# CI run time

CI (`.ci/run`) installs the apt packages and `.venv`, runs `make test` (netlists, the gm/ID
tables of ten corners, both layouts and pytest), runs `make check-layout`, prints
`signoff/pending` and runs `signoff run signoff/vga.toml` whole. Nearly all of the time is spent
in signoff's spec group, which runs every bench on the RC-extracted core: the `ac` deck at ten
corners and in 40 mismatch samples at each of ss_lv_cold and ss_lv_hot (90 runs), `idd` and
`noise` at ten corners, and the `mc` command in the same 80 samples. The faults group then runs the
`open_cascode_gate` fault's `ac` deck at ten corners on its own extracted netlist, one run at a
time (signoff passes `-j 1`).

The budget is 60 minutes on two cores, and the targets are 20 minutes with `vga_core` alone and
30 with both cells.

## Runs

Both runs are `.ci/run` on a clean clone, with a copy of `../shared` beside it, an empty HOME,
`CI=true` and `taskset -c 0,1`, on 2026-12-23 on the eight-core development machine. The other
cores ran one single-core simulation job during the before run and little during the after run. Stage times come from time stamps on each line of the output.
Run times come from `scripts/signoff_runs.py costs`, which takes each run from its command file
to its log in `build/signoff/vga/spec/` (and in the fault's run folder), so each time is one run
on one core.

| run | commit | decks | duration |
|---|---|---|---|
| before | a7e5dd9 | steps by `alterparam` and `reset`, a second `op` at every step | 1598 s |
| after | ade0ffb | steps by `alter` on a source, `noopiter`, KLU in `idd` | 615 s |

The issue that asked for this quoted 1797 s and 2336 s for earlier CI runs of a7e5dd9. The
before run here took 1598 s.

## Stages

| stage | before (s) | after (s) |
|---|---|---|
| apt packages and tool checks | 3 | 2 |
| `make venv` | 15 | 13 |
| `make test`: netlists and gm/ID tables | 49 | 46 |
| `make test`: layouts | 5 | 5 |
| `make test`: pytest | 45 | 41 |
| `make check-layout` and pending list | 1 | 1 |
| signoff: lock, rebuilt, lvs, pex, drc | 14 | 14 |
| signoff: spec | 1273 | 432 |
| signoff: faults | 206 | 75 |
| whole (`ci: duration`) | 1598 | 615 |

The spec and faults rows are signoff's own figures for its groups. These groups start while the
layout checks are still running, so the rows add up to a little more than the whole. pytest ran
258 tests before and 279 after.

## Bench runs

| bench | runs | one run before, mean (s) | longest before (s) | one run after, mean (s) | longest after (s) | all runs before (s) | all runs after (s) |
|---|---|---|---|---|---|---|---|
| ac | 90 | 23.4 | 26.8 | 7.3 | 8.5 | 2104 | 658 |
| idd | 10 | 23.2 | 27.7 | 3.7 | 5.3 | 232 | 37 |
| noise | 10 | 2.7 | 3.5 | 1.6 | 2.0 | 27 | 16 |
| mc | 80 | 1.7 | 2.1 | 1.4 | 1.7 | 137 | 111 |
| fault `open_cascode_gate`, ac | 10 | 25.1 | 42.6 | 10.4 | 14.8 | 251 | 104 |

The rest of the faults group is small. It includes the clean check (0.6 s), `guard_ring_gap`'s
rebuild (4.5 s) and check (0.5 s), and `open_cascode_gate`'s rebuild of the netlists and layouts
(4.4 s).

## What changed

The `ac` and `idd` decks now step V_ctrl with `alter` on a voltage source `Vctrl`. The stand-in
for `vga_ctrl` reads that node through two behavioural sources, `Bexp1` and `Bexp2`, and has the
same curve and clamp as before. No step resets the circuit, so the extracted netlist is read and set
up once, and the mismatch draw of a sample cannot change inside the run. The `ac` deck no
longer solves a separate operating point at each step, because `ac` solves its own. Only step 1
and the repeated first step after the last keep an `op`, because the one-chip check reads
v(ibias) there. The step count and range are read from the sources with `@vlo[dc]`, so no `op`
runs before the loop. The `noise` and `mc` decks, which do not step, hold `Vctrl` at vctrl_hi and
vctrl_lo. `mc` reads the port current from `@bexp1[i]`.

Every deck now sets `noopiter`. In the before run, plain Newton from zero failed on the core's
operating point in nearly every solve, and ngspice then went on to gmin stepping after spending
ITL1 iterations. In the before run's `ac` logs, 57 of 90 runs started gmin stepping 20 times,
once for each of their 20 solves, and the others 9 to 18 times. `noopiter` goes to gmin stepping at
once. All 90 runs of the after run used it for their 11 solves. The `idd` deck also uses KLU, as `ac` and
`mc` already did.

`make bench-ac` (`scripts/bench_ac.sh`) runs the three decks side by side on one core. The
decks are the one of a7e5dd9, the present one without `noopiter` and the present one. They run on
the extracted core and header that one `signoff sim ... --corner tt` wrote. Run on 2026-12-23 at
12:20 UTC on cpu 3, best of two each:

| deck | one run at tt (s) | ratio to a7e5dd9 | greatest figure difference (%) |
|---|---|---|---|
| a7e5dd9: `alterparam`, `reset`, two `op` a step | 16.98 | 1 | |
| `alter`, one `op` at step 1 | 7.48 | 2.27 | 0 |
| `alter` and `noopiter` | 5.05 | 3.36 | 0 |

Other settings were tried on the same tt deck, one run each on one core. They were slower than
`noopiter` alone: `gminsteps=10` and `gminsteps=3` (10.1 s each), `itl1=20` (8.0 s), and `noopiter
gminsteps=10` (8.3 s). A sweep of 10 points a decade in place of 25 took 4.6 s against 5.4 s in
the same session. The sweep was kept, because the operating points dominate and fewer points move
the bandwidth.

## Figures before and after

`scripts/signoff_runs.py compare` read every `name = number` line that the decks, the post script
and the `mc` command printed in all 190 runs of the two spec folders. It compared the lines run by
run. The greatest difference of any figure is 0.065 % (bw_spread_pct, 1.17443 % against
1.17368 % in ss_lv_cold sample 18). The next largest are lin_db_err_db at 0.0067 % and each step's
gain at 0.0019 %. The `mc`, `idd` and `noise` figures are the same to every printed digit. At tt
and at ff_lv_hot_rc_worst every figure of `ac`, `idd` and `noise` agrees to the printed digits,
except ff_lv_hot_rc_worst's bw_max_mhz (91.8969 against 91.897 MHz). The verdict is the same,
"SIGNOFF OPEN vga (not signed off): 5 passed; open: spec, faults; not applicable: lef, goals".
The worst figures are also the same: gain_max 15.8601 dB at ff_lv_hot_rc_worst, bw_min 78.8259
against 78.826 MHz at ff_hv_hot, and mc_yield 0.775 and 0.

The `open_cascode_gate` fault's figures moved by more than 0.5 %. Its bw_min moved by up to
0.45 %, and lin_db_err_db and bw_spread_pct moved by up to 14 %, since these are small
differences of bandwidths. With the fault, the M7 and M8 gates float. Their voltage is held only by
gmin, so the operating point depends on the path that the solver takes. The fault's bw_min still
reads 1.498 to 45.25 MHz against row 2's 100 MHz, as before.

`tests/test_ac_redraw.py` runs the `ac` deck in plain ngspice with the kit's mismatch models at
tt on the schematic. The draw is fixed by `setseed 1` and a `reset` ahead of the deck's control
script. As the deck stands, chip_redraw_uv is 0. A planted `reset` before the repeated first step
(`tests/cases/ac_redraw.patch`) makes ngspice draw anew, and the check then reads 600 uV against
the row's 1 uV.

## Budget

The last measured CI duration is 721 s, on a clean clone of 2e725d7 (same decks as ade0ffb) on two
cores, with the same verdict and every figure equal to ade0ffb's run. The ac runs averaged 9.0 s
there against 7.3 s in ade0ffb's run, so 615 s and 721 s show the spread between runs. The `ac` runs
take 658 of the 926 run-seconds left in the spec and faults groups. At tt on one core, the present
deck takes 5.4 s, of which 0.8 s is loading (the deck with an empty control script). The same deck
with each `ac` replaced by an `op` takes 5.5 s, so the operating points, not the sweep, set what
is left. These were single runs on 2026-12-23, outside CI.

The decks have changed since these runs. With the tail reference loops of issue 18, gmin stepping from
zero fails on the core, so every deck now starts its operating points from node sets, without
`noopiter` and without KLU (doc/reports/tail-reference.md, section "Operating points"). The
benchmark's variants changed with them, and it was not run again.

Later clean-clone runs on two cores: 774 s on c316904 (the tail references of issue 18) and 759 s
on 4047f19, which adds `vga_ctrl`'s netlist, the `ctrl` bench at ten corners and in c3's 40
samples, and the tail-2 rows at V_ctrl = VDD in the `tailref` and `mc` benches. The signoff run
took 485 s of the 759 in its spec group. 922 s on c4e36fc (refine's sizes, `katis check` and the core laid out
from the refined sizes), 2026-12-24 07:01 to 07:16 UTC, while `make bench-refine` ran on five
other cores of the machine: the tests took 164 s, `katis check` 3 s and the signoff run 730 s,
593 s of them in its spec group. 814 s on a24ca7a (the redrawn core layout, every row of vga_core met after
extraction), 2026-12-24 07:51 to 08:05 UTC, while `signoff sim` ran the crossings on other cores:
the tests took 137 s, `katis check` 3 s and the signoff run 654 s, 524 s of them in its spec group.
1035 s on 2c2222b (the level shift in the loads, the tails at 4 um, the rows load_saturation,
peaking and peaking_crossed with the `crossed` bench at ten corners, and the test of the peaking
against a second simulation), 2026-12-24 19:04 to 19:21 UTC, on a clean clone pinned to two cores
with an empty HOME: the tests took 214 s (760 passed), `katis check` 4 s and the signoff run
791 s, 672 s of them in its spec group and 119 s in its faults group.
1171 s on f62ef74 (the reread of 2c2222b: no change to any bench's figures), 2026-12-24 19:54 to
20:14 UTC, the same way; 760 tests passed and the verdict is the same.
