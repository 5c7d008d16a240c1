import argparse
import os
import sys

from . import core_bench, core_model, emit, gmid, paper, parasitics, refine, refine_report, size_core, size_ctrl, sizes, spec


def main(argv=None):
    parser = argparse.ArgumentParser(prog="katis", description="Kit-Aware Transconductance and IIP3 Sizer")
    sub = parser.add_subparsers(dest="step", required=True)
    p_emit = sub.add_parser("emit", help="write a cell's schematic netlist from its sizes file")
    p_emit.add_argument("cell")
    p_emit.add_argument("--sizes", help="sizes file (default design/CELL.sizes.json)")
    p_emit.add_argument("--out", help="netlist to write (default cells/CELL.spice)")
    p_tables = sub.add_parser("tables", help="build the gm/ID tables of sg13_lv_nmos and sg13_lv_pmos in ngspice")
    p_tables.add_argument("--corner", action="append", help="a locked corner (repeat for more; default all)")
    p_tables.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="corners built at once")
    p_tables.add_argument("--limits", default=str(spec.LIMITS), help="specification that locks the corners")
    p_tables.add_argument("--out", default=str(gmid.TABLES), help="folder of the tables (default build/gmid)")
    p_tables.add_argument("--split", action="store_true",
                          help="one ngspice process per (L, VSB) point instead of one per corner (benchmark)")
    p_paper = sub.add_parser("paper", help="the VGA paper's procedure in square-law mode on its own inputs")
    p_paper.add_argument("--inputs", default=str(paper.INPUTS), help="the paper's inputs (TOML)")
    p_back = sub.add_parser("backannotate", help="write design/CELL.parasitics.json from the last extraction's wiring")
    p_back.add_argument("cell")
    p_back.add_argument("--netlist", default=str(parasitics.EXTRACTED), help="extracted netlist (default: signoff's)")
    p_back.add_argument("--run", default="", help="the run that made the extraction, written into the file")
    p_size = sub.add_parser("size", help="size a cell by the VGA paper's procedure on the gm/ID tables")
    p_size.add_argument("cell")
    p_size.add_argument("--tables", default=str(gmid.TABLES), help="folder of the gm/ID tables (default build/gmid)")
    p_size.add_argument("--limits", default=str(spec.LIMITS), help="the locked specification")
    p_size.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="candidates assessed at once (vga_core; default %(default)s)")
    p_refine = sub.add_parser("refine", help="refine a cell's sizes against the worst corner in ngspice (COBYLA)")
    p_refine.add_argument("cell")
    p_refine.add_argument("--max-evals", type=int, default=refine.MAX_EVALS, help="evaluations at most (default %(default)s)")
    p_refine.add_argument("--jobs", type=int, default=2, help="corners simulated at once (default %(default)s)")
    p_refine.add_argument("--tables", default=str(gmid.TABLES), help="folder of the gm/ID tables (default build/gmid)")
    p_refine.add_argument("--limits", default=str(spec.LIMITS), help="the locked specification")
    p_refine.add_argument("--start", choices=refine.STARTS, default="first-pass",
                          help="start at the first pass (default) or at the committed sizes, after a back-annotation")
    p_refine.add_argument("--baseline", action="store_true",
                          help="benchmark: COBYLA and seeded differential evolution from the same start, writing no sizes")
    p_check = sub.add_parser("check", help="simulate the committed core sizes once a corner and compare with refine's record")
    p_check.add_argument("cell")
    p_check.add_argument("--jobs", type=int, default=2, help="corners simulated at once (default %(default)s)")
    p_check.add_argument("--sizes", default=str(refine.CORE_SIZES), help="core sizes file (default %(default)s)")
    p_check.add_argument("--quad", default=str(refine.QUAD_SIZES), help="quad sizes file (default %(default)s)")
    args = parser.parse_args(argv)
    if args.step in ("refine", "check") and args.cell != "vga_core":
        print(f"katis {args.step}: no bench for cell {args.cell!r}; known: vga_core", file=sys.stderr)
        return 2
    if args.step in ("refine", "check", "size") and args.jobs < 1:
        print(f"katis {args.step}: --jobs {args.jobs} must be at least 1", file=sys.stderr)
        return 2
    if args.step == "refine":
        try:
            if args.baseline:
                for name, value in refine.baseline(args.limits, args.tables, args.max_evals, args.jobs,
                                                   progress=lambda line: print(line, flush=True)).items():
                    print(f"{name} = {value}")
                return 0
            result, goals, corners, history = refine.run(args.limits, args.tables, args.max_evals, args.jobs,
                                                         progress=lambda line: print(line, flush=True),
                                                         start_at=args.start)
            refine_report.write(result, goals, corners, history)
        except (refine.RefineError, core_model.SizeError, core_bench.BenchError, gmid.TableError, sizes.SizesError,
                emit.EmitError) as err:
            print(f"katis refine: {err}", file=sys.stderr)
            return 2
        print("katis refine: wrote design/vga_core.sizes.json, design/vga_quad.sizes.json and design/vga_core.sizing.md")
        print(f"evaluations = {result['evaluations']}")
        print(f"rows_met = {1 if result['feasible'] else 0}")
        for name, value in result["point"].items():
            print(f"{name} = {value:g}")
        return 0
    if args.step == "check":
        try:
            lines, misses = refine.check(args.sizes, args.quad, jobs=args.jobs, progress=lambda line: print(line, flush=True))
        except (refine.RefineError, core_bench.BenchError, sizes.SizesError, emit.EmitError) as err:
            print(f"katis check: {err}", file=sys.stderr)
            return 2
        for line in lines:
            print(line)
        for miss in misses:
            print(f"katis check: MISS {miss}", file=sys.stderr)
        print(f"katis check: {'FAIL' if misses else 'PASS'}, {len(lines) - len(misses)} of {len(lines)} figures as recorded")
        return 1 if misses else 0
    if args.step == "size" and args.cell == "vga_ctrl":
        try:
            final, calibrated, _ = size_ctrl.run(args.limits, progress=lambda line: print(line, flush=True))
        except (size_ctrl.SizeError, core_model.SizeError, gmid.TableError, sizes.SizesError, emit.EmitError) as err:
            print(f"katis size: {err}", file=sys.stderr)
            return 2
        print("katis size: wrote design/vga_ctrl.sizes.json and design/vga_ctrl.sizing.md")
        print(f"drive_ratio = {final['conditions']['drive_ratio']:g}")
        print(f"v0_v = {final['conditions']['v0_v']:g}")
        print(f"clamp_ua = {final['conditions']['clamp_ua']:g}")
        return 0
    if args.step == "size":
        if args.cell != "vga_core":
            print(f"katis size: no procedure for cell {args.cell!r}; known: vga_core, vga_ctrl", file=sys.stderr)
            return 2
        try:
            design, entry, feasible = size_core.run(args.limits, args.tables,
                                                    progress=lambda line: print(line, flush=True), jobs=args.jobs)
        except (core_model.SizeError, gmid.TableError) as err:
            print(f"katis size: {err}", file=sys.stderr)
            return 2
        print(f"katis size: wrote design/vga_core.sizes.json, design/vga_quad.sizes.json and design/vga_core.sizing.md")
        print(f"ibias_ua = {design['ibias'] * 1e6:.1f}")
        print(f"w1_um = {design['w1_um']:g}")
        print(f"l1_um = {design['l1_um']:g}")
        print(f"w9_um = {design['w9_um']:g}")
        print(f"tail_ratio = {design['tail_ratio']:g}")
        print(f"il_ratio = {design['il_ratio']:g}")
        print(f"rows_met = {1 if feasible else 0}")
        return 0
    if args.step == "backannotate":
        if args.cell != "vga_core":
            print(f"katis backannotate: no nets named for cell {args.cell!r}; known: vga_core", file=sys.stderr)
            return 2
        try:
            data = parasitics.backannotate(args.netlist, parasitics.PARASITICS, run=args.run)
        except parasitics.InputError as err:
            print(f"katis backannotate: {err}", file=sys.stderr)
            return 2
        print(f"katis backannotate: wrote {parasitics.display(parasitics.PARASITICS)}")
        for group, value in data["groups_ff"].items():
            print(f"wiring_{group}_ff = {value:g}")
        return 0
    if args.step == "paper":
        try:
            values = paper.read_inputs(args.inputs)
        except paper.PaperError as err:
            print(f"katis paper: {err}", file=sys.stderr)
            return 2
        print(paper.report(values, paper.square_law(values)))
        return 0
    if args.step == "tables":
        try:
            seconds = gmid.build(args.corner, limits=args.limits, out_root=args.out, jobs=args.jobs,
                                 split=args.split, progress=lambda line: print(line, flush=True))
        except gmid.TableError as err:
            print(f"katis tables: {err}", file=sys.stderr)
            return 2
        print(f"tables_total_s = {sum(seconds.values()):.2f}")
        return 0
    if args.step == "emit":
        sizes_path = args.sizes or f"design/{args.cell}.sizes.json"
        out = args.out or f"cells/{args.cell}.spice"
        try:
            path = emit.write(args.cell, sizes_path, out)
        except (sizes.SizesError, emit.EmitError) as err:
            print(f"katis emit: {err}", file=sys.stderr)
            return 2
        print(f"katis emit: wrote {path} (Jinja2 path)")
        return 0
    return 2


if __name__ == "__main__":
    sys.exit(main())
