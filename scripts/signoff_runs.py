import argparse
import math
import re
import sys
from pathlib import Path

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
RUN_LOGS = ("run.log", "command.log")
FIGURE_FILES = ("run.log", "post.log", "command.log")


class Invalid(Exception):
    pass


def run_folders(spec):
    if not spec.is_dir():
        raise Invalid(f"{spec} is not a folder")
    folders = sorted(run for bench in spec.iterdir() if bench.is_dir() for run in bench.iterdir() if run.is_dir())
    if not folders:
        raise Invalid(f"{spec} holds no bench runs")
    return folders


# a run lasts from its command file to its log; a post script's own interval is left out, because
# it includes the wait for a free worker (up to 20 s seen under -j 1, 0.1 s when a worker is free)
def seconds(run):
    starts = [name for name in RUN_LOGS if (run / f"{name}.cmd").is_file()]
    if len(starts) != 1:
        raise Invalid(f"{run}: {len(starts)} of {', '.join(f'{name}.cmd' for name in RUN_LOGS)}, not one")
    log = run / starts[0]
    if not log.is_file():
        raise Invalid(f"{run}: {log.name} is missing, so the run did not finish")
    return log.stat().st_mtime - (run / f"{log.name}.cmd").stat().st_mtime


def costs(spec):
    benches = {}
    for run in run_folders(spec):
        benches.setdefault(run.parent.name, []).append((seconds(run), run.name))
    rows = ["| bench | runs | one run, mean (s) | one run, longest (s) | longest at | all runs (s) |", "|---|---|---|---|---|---|"]
    for bench, runs in sorted(benches.items()):
        longest = max(runs)
        total = sum(time for time, _ in runs)
        rows.append(f"| {bench} | {len(runs)} | {total / len(runs):.1f} | {longest[0]:.1f} | {longest[1]} | {total:.0f} |")
    return rows


def figures(run):
    found = {}
    for name in FIGURE_FILES:
        path = run / name
        if not path.is_file():
            continue
        for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
            match = FIGURE_LINE.match(line)
            if not match:
                continue
            if not NUMBER.fullmatch(match[2]) or not math.isfinite(float(match[2])):
                raise Invalid(f"{path}:{number}: {match[1]} = {match[2]} is not a finite number")
            found.setdefault(f"{name}:{match[1]}", []).append(float(match[2]))
    if not found:
        raise Invalid(f"{run}: no figure printed")
    return found


def difference_pct(before, after):
    larger = max(abs(before), abs(after))
    return 0.0 if larger == 0 else 100 * abs(after - before) / larger


def compare(spec_before, spec_after):
    before = {run.relative_to(spec_before): run for run in run_folders(spec_before)}
    after = {run.relative_to(spec_after): run for run in run_folders(spec_after)}
    if before.keys() != after.keys():
        missing = sorted(str(key) for key in before.keys() ^ after.keys())
        raise Invalid(f"the runs differ: {', '.join(missing[:5])} in one folder only")

    worst = {}
    for key in sorted(before):
        old, new = figures(before[key]), figures(after[key])
        if old.keys() != new.keys():
            raise Invalid(f"{key}: figures {sorted(old.keys() ^ new.keys())} printed on one side only")
        for name in old:
            if len(old[name]) != len(new[name]):
                raise Invalid(f"{key}: {name} printed {len(old[name])} times before and {len(new[name])} after")
            for at, (value_before, value_after) in enumerate(zip(old[name], new[name]), 1):
                pct = difference_pct(value_before, value_after)
                bench_figure = (key.parts[0], name)
                if bench_figure not in worst or pct > worst[bench_figure][0]:
                    worst[bench_figure] = (pct, value_before, value_after, f"{key.parts[1]} #{at}")
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="signoff_runs.py")
    commands = parser.add_subparsers(dest="command", required=True)
    costs_parser = commands.add_parser("costs", help="time of each bench's runs in a signoff spec folder")
    costs_parser.add_argument("spec", type=Path)
    compare_parser = commands.add_parser("compare", help="every figure of two signoff spec folders, run by run")
    compare_parser.add_argument("before", type=Path)
    compare_parser.add_argument("after", type=Path)
    compare_parser.add_argument("--tolerance-pct", type=float, default=0.5)
    args = parser.parse_args(argv)

    try:
        if args.command == "costs":
            print("\n".join(costs(args.spec)))
            return 0

        worst = compare(args.before, args.after)
        print("| bench | figure | greatest difference (%) | before | after | at |\n|---|---|---|---|---|---|")
        for (bench, name), (pct, value_before, value_after, where) in sorted(worst.items()):
            print(f"| {bench} | {name.split(':', 1)[1]} | {pct:.3g} | {value_before:.6g} | {value_after:.6g} | {where} |")
        over = sorted(f"{bench} {name}" for (bench, name), (pct, *_) in worst.items() if pct > args.tolerance_pct)
        if over:
            print(f"signoff_runs: over {args.tolerance_pct} %: {', '.join(over)}", file=sys.stderr)
            return 1
        return 0
    except (Invalid, OSError) as error:
        print(f"signoff_runs: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
