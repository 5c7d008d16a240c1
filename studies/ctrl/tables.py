import json
import math
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ac_post  # noqa: E402
import runs  # noqa: E402
from katis import refine, spec  # noqa: E402
from katis.files import read_toml  # noqa: E402

SIZING = ROOT / "design" / "vga_ctrl.sizing.md"
BUDGET_HEADING = "## The reference's error budget"
CLAMP_WITHIN = 0.01
PORTS = ("iexp1_ua", "iexp2_ua")
VCE_NAMES = ("vce_q1_v", "vce_q2_v", "vce_qs_v", "vce_qb_v")
WINDOW_FIGURES = ("tail_net_lo_pct", "gain_min_db")
NOT_CONVERGED = ("DC solution failed", "simulation(s) aborted", "Timestep too small", "Transient op failed")


class Invalid(Exception):
    pass


def read_values(path):
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise Invalid(f"can't read {path}: {error.strerror}") from None
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0].isidentifier():
            try:
                values[words[0]] = ac_post.number(words[2], f"{words[0]} in {path}")
            except ac_post.Invalid as error:
                raise Invalid(str(error)) from None
    return values


class Run:
    def __init__(self, *paths):
        self.path = " and ".join(map(str, paths))
        self.values = {}
        for path in paths:
            self.values.update(read_values(path))

    def __call__(self, name, point=None):
        key = name if point is None else f"{name}_{point}"
        if key not in self.values:
            raise Invalid(f"{self.path} prints no {key}; the run did not finish, see the log")
        return self.values[key]


def read_text(path):
    return path.read_text(errors="replace") if path.is_file() else ""


def trouble(folder, deck):
    stem = deck.removesuffix(".sp")
    if (folder / "not_run").is_file():
        return "not run, " + read_text(folder / "not_run").strip()
    if not (folder / f"{stem}.rc").is_file():
        return f"{deck} was not run"
    log = read_text(folder / f"{stem}.log")
    if any(mark in log + read_text(folder / f"{stem}.err") for mark in NOT_CONVERGED):
        parts = re.split(r"^point = (\d+)$", log, flags=re.M)
        points = [point for point, chunk in zip(parts[1::2], parts[2::2]) if "DC solution failed" in chunk]
        return f"{deck} did not converge" + (f" at point {', '.join(points)}" if points else "")
    status = read_text(folder / f"{stem}.rc").strip()
    return None if status == "0" else f"ngspice exit {status} on {deck}"


def troubles(folder, decks):
    return [f"{folder.parent.name} {folder.name}: {found}" for found in (trouble(folder, deck) for deck in decks) if found]


def failures_line(failures):
    print("runs that failed or did not converge: " + ("; ".join(failures) if failures else "none"))
    return failures


def conditions(out):
    core = runs.conditions(runs.sizes_path(out, "vga_core"), runs.CORE_CONDITIONS)
    ctrl = runs.conditions(runs.sizes_path(out, "vga_ctrl"), runs.CTRL_CONDITIONS)
    return core, ctrl


def notes(out):
    core, ctrl = conditions(out)
    if core["ibias_ua"] != ctrl["ibias_ua"]:
        print(f"note: vga_ctrl's sizes are for ibias {ctrl['ibias_ua']:g} uA, vga_core's for {core['ibias_ua']:g} uA; "
              "each cell runs at its own")
    for note in runs.stale_cells(out):
        print(f"note: {note}; the study ran the netlist as it is")


def drive_core_run(out, name):
    folders = [out / "drive_core" / f"{name}_{half}" for half in ("lower", "upper")]
    found = [entry for folder in folders for entry in troubles(folder, ["drive_core.sp"])]
    return (None if found else Run(*(folder / "drive_core.log" for folder in folders))), found, folders


def limits():
    rows = {row["name"]: row for row in read_toml(runs.LIMITS, Invalid)["spec"]}

    def missed(name, value):
        row = rows[name]
        return ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])
    return rows, missed


def marked(value, digits, miss=False):
    return f"{value:.{digits}f}" + ("*" if miss else "")


def table(head, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(head, *rows)]
    lines = ["  ".join(str(cell).rjust(width) for cell, width in zip(line, widths)) for line in [head, *rows]]
    lines.insert(1, "  ".join("-" * width for width in widths))
    return "\n".join(lines)


def span_db(run, bottom, top, ports=PORTS):
    return min(20 * math.log10(run(port, top) / run(port, bottom)) for port in ports)


def overdrive_pct(run, top, supply, ports=PORTS):
    return 100 * max(run(port, supply) / run(port, top) - 1 for port in ports)


def bottom_share_pct(run, tail_ratio, i_b_ua):
    return 100 * tail_ratio * (run(PORTS[0], 1) + run(PORTS[1], 1)) / i_b_ua


def gain_steps(run, corner):
    n = corner["vctrl_n"]
    steps = [ac_post.Step(run("vctrl_v", k), run("gain_db", k), run("gain_re", k), math.nan) for k in range(1, n + 1)]
    ac_post.check_grid(steps, corner["vctrl_lo"], corner["vctrl_hi"])
    return steps


def drive_core_rows(run, folders, corner, core, ports, missed):
    n = corner["vctrl_n"]
    steps = gain_steps(run, corner)
    c1 = span_db(run, 1, n, ports=PORTS[:1])
    c4 = overdrive_pct(run, n, n + 1)
    line_db = ac_post.line_error_db([step.vctrl for step in steps], [step.gain_db for step in steps])
    row = [marked(c1, 2, missed("ctrl_span", c1)), marked(c4, 2, missed("ctrl_overdrive", c4)),
           marked(line_db, 2, missed("lin_db_err", line_db)),
           marked(steps[0].gain_db, 2, missed("gain_min", steps[0].gain_db)),
           marked(steps[-1].gain_db, 2, missed("gain_max", steps[-1].gain_db)),
           f"{min(run(port, 1) for port in PORTS):.3f}", f"{bottom_share_pct(run, core['tail_ratio'], core['i_b_ua']):.2f}",
           f"{run('ctrl_idd_ua', n):.1f}"]

    drains = ("iexp1_drain_ua", "iexp2_drain_ua")
    residue, at = max((abs(run(source, k) - run(drain, k)), k) for source, drain in zip(PORTS, drains) for k in range(1, n + 2))
    moved = [max(abs(run(f"port{port}_v", k) - ports[k][port]) for k in range(1, n + 1)) for port in (1, 2)]
    fallbacks = sum(read_text(folder / "drive_core.err").count("Transient op started") for folder in folders)
    gain_re = [step.gain_re for step in steps]
    rising = min(gain_re) > 0 and all(b > a for a, b in zip(gain_re, gain_re[1:]))
    reading = [f"{residue:.4f}", "VDD" if at > n else f"{at}", f"{fallbacks}", f"{1e3 * moved[0]:.1f}",
               f"{1e3 * moved[1]:.1f}", "yes" if rising else "no"]
    return row, reading


def drive_core(out):
    rows_by_name, missed = limits()
    core, ctrl = conditions(out)
    locked = runs.corners()
    ports = runs.read_ports(runs.PORTS, locked)
    rows, readings, failures = [], [], []
    for name, corner in locked.items():
        run, found, folders = drive_core_run(out, name)
        if run is not None:
            try:
                row, reading = drive_core_rows(run, folders, corner, core, ports[name], missed)
            except (Invalid, ac_post.Invalid) as error:
                found = [f"drive_core {name}: {error}"]
        if found:
            failures += found
            row, reading = ["-"] * 8, ["-"] * 6
        rows.append([name, *row])
        readings.append([name, *reading])
    print("vga_ctrl driving vga_core: the core is the schematic cells/vga_core.spice with no wiring capacitance,")
    print(f"ibias {core['ibias_ua']:g} uA to the core and {ctrl['ibias_ua']:g} uA to the generator from vdd (the sizes "
          "files'), gain at 1 MHz from voutp - voutn,")
    print("I_EXP read through 0 V sources in series with the ports")
    notes(out)
    tail_ratio, i_b_ua = core["tail_ratio"], core["i_b_ua"]
    print(table(["corner", "c1 (dB)", "c4 (%)", "lin_db_err (dB)", "gain lo (dB)", "gain hi (dB)", "least I_EXP lo (uA)",
                 f"{tail_ratio:g} (I_EXP1 + I_EXP2) lo / I_B (%)", "ctrl idd top (uA)"], rows))
    print(f"c1 from I_EXP1 alone; c4 the greater of the two ports; I_B = {i_b_ua:g} uA; the column before last is the")
    print("tail_match lower bound of case 1 (the bottom gain keeps its sign while the net tail difference stays above")
    print("minus this figure); ctrl idd is the generator's vdd pin plus its own ibias, I_EXP1 included")
    limits_line(rows_by_name, ("ctrl_span", "ctrl_overdrive", "lin_db_err", "gain_min", "gain_max"))
    print()
    print("readings: the 0 V sources against MP1C's and MN2C's drain currents (they part where ngspice fell back on a")
    print("transient operating point, counted over the op and ac runs), the core's port voltages against")
    print("benches/ctrl_ports.csv, and the sign of the gain")
    print(table(["corner", "0 V source less drain, greatest (uA)", "at step", "operating points by transient",
                 "port 1 less csv, greatest (mV)", "port 2 less csv, greatest (mV)", "signed gain positive and rising"],
                readings))
    return failures_line(failures)


def window_figures(data, names, where):
    block = data.get("refine") if isinstance(data, dict) else None
    figures = block.get("figures") if isinstance(block, dict) else None
    if not isinstance(figures, dict):
        raise Invalid(f"{where} has no refine.figures")
    found = {}
    for name in names:
        entry = figures.get(name)
        if not isinstance(entry, dict):
            raise Invalid(f"{where}: refine.figures has no corner {name}")
        for key in WINDOW_FIGURES:
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise Invalid(f"{where}: refine.figures.{name}.{key} is {value!r}, not a finite number")
        found[name] = {key: float(entry[key]) for key in WINDOW_FIGURES}
    return found


def windows(figures, limit_db):
    try:
        return refine.bottom_window(figures, limit_db)
    except refine.RefineError as error:
        raise Invalid(str(error)) from None


def placed(share_pct, window):
    if not math.isfinite(share_pct):
        raise Invalid(f"the bottom share is {share_pct}, not a finite number")
    if share_pct < window["floor_pct"]:
        return "below"
    if share_pct > window["ceiling_pct"]:
        return "above"
    return "inside"


def bottom_window(out):
    rows_by_name, missed = limits()
    limit_db = spec.bound(spec.locked(runs.LIMITS, Invalid), "gain_min", "max", Invalid)
    core, _ = conditions(out)
    where = runs.sizes_path(out, "vga_core")
    try:
        data = json.loads(where.read_text())
    except (OSError, ValueError) as error:
        raise Invalid(f"can't read {where}: {error}") from None
    locked = runs.corners()
    found = windows(window_figures(data, locked, where), limit_db)
    rows, failures, misses = [], [], []
    for name, corner in locked.items():
        window = found[name]
        run, trouble_found, _ = drive_core_run(out, name)
        if run is not None:
            try:
                share = bottom_share_pct(run, core["tail_ratio"], core["i_b_ua"])
                steps = gain_steps(run, corner)
                verdict = placed(share, window)
            except (Invalid, ac_post.Invalid) as error:
                trouble_found = [f"drive_core {name}: {error}"]
        if trouble_found:
            failures += trouble_found
            rows.append([name, "-", f"{window['floor_pct']:.2f}", f"{window['ceiling_pct']:.2f}", "no run", "-", "-"])
            continue
        if verdict != "inside":
            misses.append(f"{name} {verdict} ({share:.2f} %)")
        low, high = steps[0].gain_db, steps[-1].gain_db
        rows.append([name, f"{share:.2f}", f"{window['floor_pct']:.2f}", f"{window['ceiling_pct']:.2f}", verdict,
                     marked(low, 2, missed("gain_min", low)), marked(high, 2, missed("gain_max", high))])
    sigma = refine.TAIL_SIGMA_PCT
    print(f"vga_ctrl driving vga_core at vctrl_lo: the share N (I_EXP1 + I_EXP2) / I_B with N = {core['tail_ratio']:g} and "
          f"I_B = {core['i_b_ua']:g} uA,")
    print(f"against katis.refine.bottom_window on refine.figures of {where.relative_to(out)} (the bench stand-in's "
          "tail_net_lo_pct and gain_min_db):")
    print(f"the floor is 3 sigma of the tails' mismatch (sigma {sigma:g} % of I_B), the ceiling the share at which gain_min "
          f"would reach {limit_db:g} dB, less 3 sigma")
    notes(out)
    print(table(["corner", "share (% of I_B)", "floor (% of I_B)", "ceiling (% of I_B)", "in window",
                 "gain_min (dB)", "gain_max (dB)"], rows))
    limits_line(rows_by_name, ("gain_min", "gain_max"))
    print("outside the window: " + ("; ".join(misses) if misses else "none"))
    return failures_line(failures)


def limits_line(rows, names):
    parts = []
    for name in names:
        row = rows[name]
        bound = f">= {row['min']:g}" if "min" in row else f"<= {row['max']:g}"
        parts.append(f"{row['figure'].split('.')[-1]} {bound} {row.get('unit', '')}".rstrip())
    print("* marks a miss of " + ", ".join(parts))


def v0_volts(run, n):
    below, above = run("vctrl_v", n + 3), run("vctrl_v", n + 4)
    base_below, base_above = run("base_mv", n + 3), run("base_mv", n + 4)
    return below - base_below * (above - below) / (base_above - base_below)


def clamp_step(run, n):
    supply = run("iexp1_ua", n + 2)
    return next((f"{k}" for k in range(1, n + 1) if abs(run("iexp1_ua", k) / supply - 1) < CLAMP_WITHIN), f"none above step {n}")


def budget():
    text = SIZING.read_text()
    if BUDGET_HEADING not in text:
        raise Invalid(f"{SIZING} has no section {BUDGET_HEADING!r}")
    section = text.split(BUDGET_HEADING, 1)[1].split("\n## ", 1)[0]
    rows = [[cell.strip() for cell in line.strip().strip("|").split("|")]
            for line in section.splitlines() if line.startswith("|")]
    prose = " ".join(line.strip() for line in section.splitlines() if line.strip() and not line.startswith("|"))
    return prose, [row for row in rows if not set("".join(row)) <= set("-: ")]


def clamp_finding(out):
    rows, v0s, failures = [], {}, []
    for name, corner in runs.corners().items():
        folder = out / "clamp_finding" / name
        found = troubles(folder, ["ctrl_alone.sp"])
        if not found:
            try:
                run = Run(folder / "ctrl_alone.log")
                n = corner["vctrl_n"]
                v0 = v0_volts(run, n)
                row = [f"{run('iexp1_ua', n):.2f}", f"{run('free_ua', n):.2f}", f"{run('clamp_ua', n):.2f}",
                       f"{run('clamp_ua', n + 2):.2f}", f"{run('free_ua', n) / run('clamp_ua', n + 2):.3f}",
                       f"{overdrive_pct(run, n, n + 2):.2f}", f"{span_db(run, 1, n):.2f}", clamp_step(run, n),
                       f"{v0:.4f}", f"{1e3 * (v0 - corner['vctrl_hi']):+.2f}"]
                v0s[name] = v0
            except (Invalid, ac_post.Invalid) as error:
                found = [f"clamp_finding {name}: {error}"]
        if found:
            failures += found
            row = ["-"] * 10
        rows.append([name, *row])
    print("vga_ctrl alone, ports held at the core's voltages of benches/ctrl_ports.csv (V_ctrl = 0 at step 1's, VDD at step 9's)")
    print(table(["corner", "I_EXP1 hi (uA)", "MKB hi, free (uA)", "4 MC hi (uA)", "4 MC at VDD, clamp (uA)", "free / clamp",
                 "c4 (%)", "c1 (dB)", "clamp step", "V0 (V)", "V0 - vctrl_hi (mV)"], rows))
    print("MC carries MKA's copy until the clamp engages, so 4 MC at vctrl_hi equals the free top below the clamp; the clamp")
    print(f"step is the first whose I_EXP1 is within {100 * CLAMP_WITHIN:g} % of its value at VDD; c1 the lesser of the two ports;")
    print("V0 where v(b1) = v(b2), linear between V_ctrl = vctrl_hi - 0.1 V and + 0.1 V")
    if v0s:
        spread = max(v0s.values()) - min(v0s.values())
        print(f"V0 over the {len(v0s)} corners here: greatest {max(v0s.values()):.4f} V ({max(v0s, key=v0s.get)}), least "
              f"{min(v0s.values()):.4f} V ({min(v0s, key=v0s.get)}), greatest less least {1e3 * spread:.2f} mV")
    prose, quoted = budget()
    print(f"the reference's error budget, quoted from {SIZING.relative_to(ROOT)}:")
    print("  " + prose)
    print("\n".join("  " + line for line in table(quoted[0], quoted[1:]).splitlines()))
    return failures_line(failures)


def crossings(out):
    rows_by_name, missed = limits()
    rows, misses, failures = [], [], []
    for name, corner in runs.crossings(runs.corners()).items():
        folder = out / "crossings" / name
        found = troubles(folder, ["ctrl_alone.sp"])
        if not found:
            try:
                run = Run(folder / "ctrl_alone.log")
                n = corner["vctrl_n"]
                figures = {
                    "ctrl_span": span_db(run, 1, n),
                    "ctrl_match": 100 * max(abs(run("iexp2_ua", k) / run("iexp1_ua", k) - 1) for k in range(1, n + 1)),
                    "ctrl_overdrive": overdrive_pct(run, n, n + 2),
                    "ctrl_vce": max(run(vce, k) for vce in VCE_NAMES for k in range(1, n + 3)),
                }
            except Invalid as error:
                found = [f"crossings {name}: {error}"]
        if found:
            failures += found
            rows.append([name, f"{corner['vdd']:g}", f"{corner['temp']:g}", corner["ports_from"], *["-"] * 4])
            continue
        failed = [row for row, value in figures.items() if missed(row, value)]
        misses += [f"{name}: {rows_by_name[row]['figure'].split('.')[-1]} = {figures[row]:.3f}" for row in failed]
        rows.append([name, f"{corner['vdd']:g}", f"{corner['temp']:g}", corner["ports_from"],
                     *(marked(figures[row], digits, row in failed)
                       for row, digits in (("ctrl_span", 2), ("ctrl_match", 2), ("ctrl_overdrive", 2), ("ctrl_vce", 3)))])
    print("vga_ctrl alone at the crossings beyond the ten corners (cap follows res); ports held at the voltages of the")
    print("locked corner named, the nearest in process, then temperature, then supply")
    print(table(["crossing", "vdd (V)", "temp (C)", "ports from", "c1 span (dB)", "c2 match (%)", "c4 overdrive (%)",
                 "c5 vce_max (V)"], rows))
    limits_line(rows_by_name, ("ctrl_span", "ctrl_match", "ctrl_overdrive", "ctrl_vce"))
    print("misses: " + ("; ".join(misses) if misses else "none"))
    return failures_line(failures)


def ctrl_step(out):
    locked = runs.corners()
    up, back, failures = [], [], []
    for name in runs.STEP_CORNERS:
        folder = out / "ctrl_step" / name
        found = troubles(folder, ["ctrl_step.sp", "ctrl_step_back.sp"]) + troubles(out / "clamp_finding" / name, ["ctrl_alone.sp"])
        if not found:
            try:
                rows = step_rows(folder, out / "clamp_finding" / name, locked[name]["vctrl_n"])
            except Invalid as error:
                found = [f"ctrl_step {name}: {error}"]
        if found:
            failures += found
            rows = ["-"] * 8, ["-"] * 8
        up.append([name, *rows[0]])
        back.append([name, *rows[1]])
    print("vga_ctrl alone, transient: vdd from 0 in 1 us at V_ctrl = vctrl_hi, V_ctrl to VDD in 0.1 us at 20 us; ports held at")
    print("step 9's voltages of benches/ctrl_ports.csv")
    print(table(["corner", "I_EXP1 19 us (uA)", "against op (%)", "I_EXP1 39 us (uA)", "greatest 20-40 us (uA)",
                 "above 1.05 final (us)", "greatest 25-40 us (uA)", "least 25-40 us (uA)", "v(a) 19 us (V)"], up))
    print("against op: I_EXP1 at 19 us less the operating point at vctrl_hi of clamp_finding, in %")
    print()
    print("V_ctrl from vctrl_hi down to step 8 at 20 us and back at 40 us, 0.1 us edges")
    print(table(["corner", "I_EXP1 19 us (uA)", "39 us (uA)", "59 us (uA)", "least 20-40 us (uA)", "undershoot (% of step)",
                 "greatest 40-60 us (uA)", "overshoot (% of step)", "above 1.05 final (us)"], back))
    return failures_line(failures)


def step_rows(folder, held_folder, n):
    step, returned, held = Run(folder / "ctrl_step.log"), Run(folder / "ctrl_step_back.log"), Run(held_folder / "ctrl_alone.log")
    over = step("overshoot_us")
    up = [f"{step('iexp1_19us_ua'):.3f}", f"{100 * (step('iexp1_19us_ua') / held('iexp1_ua', n) - 1):+.3f}",
          f"{step('iexp1_39us_ua'):.3f}", f"{step('iexp1_max_20_40us_ua'):.2f}",
          f"{over:.3f}" if over > 0 else "never", f"{step('iexp1_max_25_40us_ua'):.4f}",
          f"{step('iexp1_min_25_40us_ua'):.4f}", f"{step('vbe_a_19us_v'):.4f}"]
    top, low, again = (returned(f"iexp1_{at}us_ua") for at in (19, 39, 59))
    over_back = returned("overshoot_us")
    back = [f"{top:.3f}", f"{low:.3f}", f"{again:.3f}", f"{returned('iexp1_min_20_40us_ua'):.3f}",
            f"{100 * (low - returned('iexp1_min_20_40us_ua')) / (top - low):.1f}",
            f"{returned('iexp1_max_40_60us_ua'):.3f}",
            f"{100 * (returned('iexp1_max_40_60us_ua') - again) / (again - low):.1f}",
            f"{over_back:.3f}" if over_back > 0 else "never"]
    return up, back


PARTS = {"drive_core": drive_core, "bottom_window": bottom_window, "clamp_finding": clamp_finding,
         "crossings": crossings, "ctrl_step": ctrl_step}

# exit 1 when some run failed or did not converge, 2 when there is no table at all
if __name__ == "__main__":
    try:
        if len(sys.argv) != 3 or sys.argv[1] not in PARTS:
            raise Invalid(f"usage: tables.py {{{','.join(PARTS)}}} OUT")
        failures = PARTS[sys.argv[1]](Path(sys.argv[2]))
    except (Invalid, ac_post.Invalid, runs.Invalid) as error:
        print(f"tables.py: {error}", file=sys.stderr)
        sys.exit(2)
    sys.exit(1 if failures else 0)
