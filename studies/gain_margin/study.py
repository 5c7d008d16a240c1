import argparse
import concurrent.futures
import json
import math
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from katis import core_bench, core_model, gmid, refine, spec  # noqa: E402
from katis.core_sizes import write_sizes  # noqa: E402

OUT = ROOT / "build" / "studies" / "gain_margin"
# the diode-load core that every case starts from
START_COMMIT = "cc20dbc"
# tail_match's upper figure of the review of the gain margin: the extracted diode-load core's mean + 3 sigma
TAIL_UPPER_PCT = 7.77
SHARE_W_UM = 1.0
LOAD_MARGIN_MV = 50.0
PEAKING_DB = 1.0

# way, I_L over ibias, M9 in um per uA of ibias, the element: share (rppd length in um at 1 um width),
# shift (rppd squares at 0.5 um width, its current over ibias). The first grid spans the plan's probes,
# the second is finer around each way's best point of the first.
CASES = [("diode", 4.0, None, None)]
CASES += [("share", il, w9, {"l_um": l}) for il in (4.5, 5.0, 5.5) for w9 in (0.20, 0.24, 0.28) for l in (30, 40, 50)]
CASES += [("shift", il, w9, {"squares": sq, "i_per_ibias": k}) for il in (4.5, 5.0, 6.0) for w9 in (0.14, 0.17, 0.20)
          for sq in (60, 96) for k in (0.25, 0.342, 0.45)]
FINE = [("share", il, w9, {"l_um": l}) for il in (4.5, 5.0) for w9 in (0.22, 0.23, 0.25, 0.26) for l in (35, 40, 45)]
FINE += [("shift", il, w9, {"squares": sq, "i_per_ibias": k}) for il in (4.0, 4.5) for w9 in (0.16, 0.17, 0.18)
         for sq in (50, 70, 80) for k in (0.3, 0.342, 0.4)]
# with the loads' gate wiring of the extraction, a long R_LS peaks: short ones at more current
FINE += [("shift", il, w9, {"squares": sq, "i_per_ibias": k}) for il in (4.0, 4.5, 5.0) for w9 in (0.14, 0.17, 0.2)
         for sq in (15, 25, 35) for k in (0.5, 0.8, 1.1)]
CASES += [case for case in FINE if case not in CASES]


def case_name(way, il, w9, element):
    if way == "diode":
        return "diode"
    if way == "share":
        return f"share_il{il:g}_w9{w9:g}_l{element['l_um']:g}"
    return f"shift_il{il:g}_w9{w9:g}_sq{element['squares']:g}_k{element['i_per_ibias']:g}"


def share_lines(element):
    return [f"XRS{side} {out} vss vss rppd w={SHARE_W_UM:g}u l={element['l_um']:g}u b=0"
            for side, out in ((1, "voutn"), (2, "voutp"))]


def with_load(netlist, way, element):
    """The emitted netlist holds the level shift; the diode and the share take it out again."""
    if way == "shift":
        return
    lines = Path(netlist).read_text().splitlines()
    kept = [line for line in lines if not line.startswith(("XMLS", "XRLS"))]
    if len(lines) - len(kept) != 4:
        raise SystemExit(f"study: {netlist} has {len(lines) - len(kept)} level-shift lines, not 4")
    text = "\n".join(kept) + "\n"
    for device, out, gate in (("XM9", "voutn", "g9"), ("XM10", "voutp", "g10")):
        old = f"{device} {out} {gate} vss vss "
        if old not in text:
            raise SystemExit(f"study: {netlist} has no line starting {old!r}")
        text = text.replace(old, f"{device} {out} {out} vss vss ")
    if way == "share":
        text = text.replace(".ends vga_core", "\n".join(share_lines(element)) + "\n.ends vga_core")
    Path(netlist).write_text(text)


def start_sizes(folder, commit=START_COMMIT):
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name in ("vga_core.sizes.json", "vga_quad.sizes.json"):
        done = subprocess.run(["git", "show", f"{commit}:design/{name}"], cwd=ROOT, capture_output=True, text=True)
        if done.returncode != 0:
            raise SystemExit(f"study: git show {commit}:design/{name} failed: {done.stderr.strip()}")
        (folder / name).write_text(done.stdout)
        paths.append(folder / name)
    return paths


def run_case(case, start, quad_sizes, tt, corners, bench_corners, wired, folder):
    way, il, w9, element = case
    point = dict(start)
    if way != "diode":
        point["il_share"] = il / point["tail_ratio"]
        point["w9_um_per_ua"] = w9
    if way == "shift":
        point["shift_ratio"] = element["i_per_ibias"]
        point["shift_squares"] = element["squares"]
    point = refine.snap(point)
    design = refine.design_of(point, tt)
    design["loop"] = core_model.reference_loop(corners, design)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "vga_quad.sizes.json").write_text(quad_sizes.read_text())
    words = refine.words(point, {"worst": {key: (math.nan, "") for key in ("gain_max_db", "bw_min_mhz")}, "evaluations": 0})
    write_sizes(design, words, folder / "vga_core.sizes.json", folder / "vga_quad.sizes.json", "studies/gain_margin/study.py")
    netlists = core_bench.emit_cells(folder / "vga_core.sizes.json", folder / "vga_quad.sizes.json", folder / "cells")
    with_load(netlists[1], way, element)
    ibias_ua, il_ua, tail_ratio = core_bench.conditions(folder / "vga_core.sizes.json")
    figures = {}
    for name, corner in bench_corners.items():
        figures[name] = core_bench.run_corner(corner, netlists, ibias_ua, il_ua, tail_ratio, wired, folder / name)
    return point, figures


def judge(point, figures, limits):
    found = refine.margins(figures, limits, point)
    load = min(((entry["load_mv"], name) for name, entry in figures.items()))
    peak = max(((entry["peaking_db"], name) for name, entry in figures.items()))
    found["load_saturation"] = (load[0] / LOAD_MARGIN_MV - 1, load)
    found["peaking"] = (1 - peak[0] / PEAKING_DB, peak)
    rows = min(found[name][0] for name in refine.ROWS + ("supply_current",))
    guards = [name for name in ("cascode_headroom", "tail_headroom", "load_saturation", "peaking", "tail_match")
              if found[name][0] < 0]
    return found, rows, guards


def held(result):
    found = result["margins"]
    return all(found[name][0] >= 0 for name in ("cascode_headroom", "tail_headroom", "load_saturation", "peaking")) \
        and found["tail_match"][1][0] >= TAIL_UPPER_PCT


COLUMNS = (("gain_max_db", "gain_max dB", ".2f"), ("gain_min_db", "gain_min dB", ".2f"), ("bw_min_mhz", "bw_min MHz", ".1f"),
           ("bw_spread_pct", "bw_spread %", ".2f"), ("noise_nv", "noise nV/rtHz", ".2f"), ("supply_ma", "supply mA", ".3f"),
           ("cascode_mv", "cascode mV", ".0f"), ("load_mv", "load mV", ".0f"), ("peaking_db", "peaking dB", ".2f"),
           ("il_top_ua", "I_L uA", ".1f"))


def tables(results):
    """Markdown: each way's best cases, then every corner of each way's best case that holds every guard."""
    lines = []
    ranked = sorted(((entry["rows_margin"], name) for name, entry in results.items() if "failed" not in entry), reverse=True)
    failed = sorted(name for name, entry in results.items() if "failed" in entry)
    chosen = {}
    for way in ("diode", "share", "shift"):
        cases = [name for _, name in ranked if name.startswith(way)]
        holding = [name for name in cases if held(results[name])]
        lines += [f"### {way}: {len(cases)} cases, {len(holding)} holding every guard", "",
                  "| case | rows 1 to 5 | gain_max dB | bw_min MHz | supply mA | cascode mV | load mV | peaking dB | tail_match % | guards |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
        for name in (holding[:3] + [n for n in cases if n not in holding][:2]):
            entry = results[name]
            found = entry["margins"]
            lines.append(f"| {name} | {entry['rows_margin']:+.3f} | {found['gain_max'][1][0]:.2f} | {found['bw_min'][1][0]:.1f} | "
                         f"{found['supply_current'][1][0]:.3f} | {found['cascode_headroom'][1][0]:.0f} | "
                         f"{found['load_saturation'][1][0]:.0f} | {found['peaking'][1][0]:.2f} | {found['tail_match'][1][0]:.2f} | "
                         f"{'held' if held(entry) else 'missed'} |")
        lines.append("")
        if holding:
            chosen[way] = holding[0]
    for way, name in chosen.items():
        figures = results[name]["figures"]
        lines += [f"### {name} at every corner", "", "| corner | " + " | ".join(title for _, title, _ in COLUMNS) + " |",
                  "|---" * (len(COLUMNS) + 1) + "|"]
        for corner, entry in figures.items():
            lines.append(f"| {corner} | " + " | ".join(f"{entry[key]:{form}}" for key, _, form in COLUMNS) + " |")
        lines.append("")
    if failed:
        lines += [f"Cases that failed to simulate: {', '.join(failed)}", ""]
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description="the gain-margin study on refine's bench")
    ap.add_argument("--out", type=Path, default=OUT)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--only", help="run the cases whose names start with this")
    ap.add_argument("--tables", action="store_true", help="print the tables of the last run's results and stop")
    args = ap.parse_args(argv)
    if args.tables:
        print(tables(json.loads((args.out / "results.json").read_text())))
        return 0
    locked, corners = refine.prepare(spec.LIMITS, gmid.TABLES, print)
    limits = refine.at_limits(locked)
    bench_corners = core_bench.corners(locked)
    wired = core_bench.wiring()
    core_start, quad_start = start_sizes(args.out / "start")
    start = refine.sizes_point(corners["tt"], core_start, quad_start)
    cases = [case for case in CASES if not args.only or case_name(*case).startswith(args.only)]
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = {case_name(*case): pool.submit(run_case, case, start, quad_start, corners["tt"], corners, bench_corners, wired,
                                                 args.out / case_name(*case)) for case in cases}
        for name, future in futures.items():
            try:
                point, figures = future.result()
            except core_bench.BenchError as err:
                print(f"{name}: failed: {err}", flush=True)
                results[name] = {"failed": str(err)}
                continue
            found, rows, guards = judge(point, figures, limits)
            results[name] = {"point": point, "figures": figures,
                             "margins": {key: [value, list(where)] for key, (value, where) in found.items()},
                             "rows_margin": rows, "guards_missed": guards}
            print(f"{name}: rows 1 to 5 {rows:+.3f}, missed {' '.join(guards) or 'none'}", flush=True)
    args.out.mkdir(parents=True, exist_ok=True)
    saved = args.out / "results.json"
    earlier = json.loads(saved.read_text()) if args.only and saved.is_file() else {}
    saved.write_text(json.dumps({**earlier, **results}, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
