import json
import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ac_post  # noqa: E402
import runs  # noqa: E402
from katis.files import read_toml  # noqa: E402

CORE_SIZES = ROOT / "design" / "vga_core.sizes.json"
SIZING = ROOT / "design" / "vga_ctrl.sizing.md"
BUDGET_HEADING = "## The reference's error budget"
CLAMP_WITHIN = 0.01
PORTS = ("iexp1_ua", "iexp2_ua")
VCE_NAMES = ("vce_q1_v", "vce_q2_v", "vce_qs_v", "vce_qb_v")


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
            values[words[0]] = ac_post.number(words[2], f"{words[0]} in {path}")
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


def drive_core(out):
    rows_by_name, missed = limits()
    conditions = json.loads(CORE_SIZES.read_text())["conditions"]
    tail_ratio, i_b_ua = conditions["tail_ratio"], conditions["i_b_ua"]
    locked = runs.corners()
    ports = runs.read_ports(runs.PORTS, locked)
    drains = ("iexp1_drain_ua", "iexp2_drain_ua")
    rows, readings = [], []
    for name, corner in locked.items():
        folders = [out / "drive_core" / f"{name}_{half}" for half in ("lower", "upper")]
        run = Run(*(folder / "drive_core.log" for folder in folders))
        n = corner["vctrl_n"]
        steps = [ac_post.Step(run("vctrl_v", k), run("gain_db", k), run("gain_re", k), math.nan) for k in range(1, n + 1)]
        ac_post.check_grid(steps, corner["vctrl_lo"], corner["vctrl_hi"])
        c1 = span_db(run, 1, n, ports=PORTS[:1])
        c4 = overdrive_pct(run, n, n + 1)
        line_db = ac_post.line_error_db([step.vctrl for step in steps], [step.gain_db for step in steps])
        bottom_sum = run(PORTS[0], 1) + run(PORTS[1], 1)
        rows.append([name, marked(c1, 2, missed("ctrl_span", c1)), marked(c4, 2, missed("ctrl_overdrive", c4)),
                     marked(line_db, 2, missed("lin_db_err", line_db)),
                     marked(steps[0].gain_db, 2, missed("gain_min", steps[0].gain_db)),
                     marked(steps[-1].gain_db, 2, missed("gain_max", steps[-1].gain_db)),
                     f"{min(run(port, 1) for port in PORTS):.3f}", f"{100 * tail_ratio * bottom_sum / i_b_ua:.2f}",
                     f"{run('ctrl_idd_ua', n):.1f}"])

        residue, at = max((abs(run(source, k) - run(drain, k)), k) for source, drain in zip(PORTS, drains) for k in range(1, n + 2))
        moved = [max(abs(run(f"port{port}_v", k) - ports[name][k][port]) for k in range(1, n + 1)) for port in (1, 2)]
        fallbacks = sum((folder / "drive_core.err").read_text(errors="replace").count("Transient op started") for folder in folders)
        gain_re = [step.gain_re for step in steps]
        rising = min(gain_re) > 0 and all(b > a for a, b in zip(gain_re, gain_re[1:]))
        readings.append([name, f"{residue:.4f}", "VDD" if at > n else f"{at}", f"{fallbacks}", f"{1e3 * moved[0]:.1f}",
                         f"{1e3 * moved[1]:.1f}", "yes" if rising else "no"])
    print("vga_ctrl driving vga_core: the core is the schematic cells/vga_core.spice with no wiring capacitance,")
    print("both ibias 20.3 uA from vdd, gain at 1 MHz from voutp - voutn, I_EXP read through 0 V sources in series with the ports")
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
    rows, v0s = [], {}
    for name, corner in runs.corners().items():
        run = Run(out / "clamp_finding" / name / "ctrl_alone.log")
        n = corner["vctrl_n"]
        v0s[name] = v0_volts(run, n)
        rows.append([name, f"{run('iexp1_ua', n):.2f}", f"{run('free_ua', n):.2f}", f"{run('clamp_ua', n):.2f}",
                     f"{run('clamp_ua', n + 2):.2f}", f"{run('free_ua', n) / run('clamp_ua', n + 2):.3f}",
                     f"{overdrive_pct(run, n, n + 2):.2f}", f"{span_db(run, 1, n):.2f}", clamp_step(run, n),
                     f"{v0s[name]:.4f}", f"{1e3 * (v0s[name] - corner['vctrl_hi']):+.2f}"])
    print("vga_ctrl alone, ports held at the core's voltages of benches/ctrl_ports.csv (V_ctrl = 0 at step 1's, VDD at step 9's)")
    print(table(["corner", "I_EXP1 hi (uA)", "MKB hi, free (uA)", "4 MC hi (uA)", "4 MC at VDD, clamp (uA)", "free / clamp",
                 "c4 (%)", "c1 (dB)", "clamp step", "V0 (V)", "V0 - vctrl_hi (mV)"], rows))
    print("MC carries MKA's copy until the clamp engages, so 4 MC at vctrl_hi equals the free top below the clamp; the clamp")
    print(f"step is the first whose I_EXP1 is within {100 * CLAMP_WITHIN:g} % of its value at VDD; c1 the lesser of the two ports;")
    print("V0 where v(b1) = v(b2), linear between V_ctrl = vctrl_hi - 0.1 V and + 0.1 V")
    spread = max(v0s.values()) - min(v0s.values())
    print(f"V0 over the ten corners here: greatest {max(v0s.values()):.4f} V ({max(v0s, key=v0s.get)}), least "
          f"{min(v0s.values()):.4f} V ({min(v0s, key=v0s.get)}), greatest less least {1e3 * spread:.2f} mV")
    prose, quoted = budget()
    print(f"the reference's error budget, quoted from {SIZING.relative_to(ROOT)}:")
    print("  " + prose)
    print("\n".join("  " + line for line in table(quoted[0], quoted[1:]).splitlines()))


def crossings(out):
    rows_by_name, missed = limits()
    rows, misses = [], []
    for name, corner in runs.crossings(runs.corners()).items():
        run = Run(out / "crossings" / name / "ctrl_alone.log")
        n = corner["vctrl_n"]
        figures = {
            "ctrl_span": span_db(run, 1, n),
            "ctrl_match": 100 * max(abs(run("iexp2_ua", k) / run("iexp1_ua", k) - 1) for k in range(1, n + 1)),
            "ctrl_overdrive": overdrive_pct(run, n, n + 2),
            "ctrl_vce": max(run(vce, k) for vce in VCE_NAMES for k in range(1, n + 3)),
        }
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


def ctrl_step(out):
    locked = runs.corners()
    up, back = [], []
    for name in runs.STEP_CORNERS:
        folder = out / "ctrl_step" / name
        step, returned, held = Run(folder / "ctrl_step.log"), Run(folder / "ctrl_step_back.log"), Run(
            out / "clamp_finding" / name / "ctrl_alone.log")
        n = locked[name]["vctrl_n"]
        over = step("overshoot_us")
        up.append([name, f"{step('iexp1_19us_ua'):.3f}", f"{100 * (step('iexp1_19us_ua') / held('iexp1_ua', n) - 1):+.3f}",
                   f"{step('iexp1_39us_ua'):.3f}", f"{step('iexp1_max_20_40us_ua'):.2f}",
                   f"{over:.3f}" if over > 0 else "never", f"{step('iexp1_max_25_40us_ua'):.4f}",
                   f"{step('iexp1_min_25_40us_ua'):.4f}", f"{step('vbe_a_19us_v'):.4f}"])
        top, low, again = (returned(f"iexp1_{at}us_ua") for at in (19, 39, 59))
        over_back = returned("overshoot_us")
        back.append([name, f"{top:.3f}", f"{low:.3f}", f"{again:.3f}", f"{returned('iexp1_min_20_40us_ua'):.3f}",
                     f"{100 * (low - returned('iexp1_min_20_40us_ua')) / (top - low):.1f}",
                     f"{returned('iexp1_max_40_60us_ua'):.3f}",
                     f"{100 * (returned('iexp1_max_40_60us_ua') - again) / (again - low):.1f}",
                     f"{over_back:.3f}" if over_back > 0 else "never"])
    print("vga_ctrl alone, transient: vdd from 0 in 1 us at V_ctrl = vctrl_hi, V_ctrl to VDD in 0.1 us at 20 us; ports held at")
    print("step 9's voltages of benches/ctrl_ports.csv")
    print(table(["corner", "I_EXP1 19 us (uA)", "against op (%)", "I_EXP1 39 us (uA)", "greatest 20-40 us (uA)",
                 "above 1.05 final (us)", "greatest 25-40 us (uA)", "least 25-40 us (uA)", "v(a) 19 us (V)"], up))
    print("against op: I_EXP1 at 19 us less the operating point at vctrl_hi of clamp_finding, in %")
    print()
    print("V_ctrl from vctrl_hi down to step 8 at 20 us and back at 40 us, 0.1 us edges")
    print(table(["corner", "I_EXP1 19 us (uA)", "39 us (uA)", "59 us (uA)", "least 20-40 us (uA)", "undershoot (% of step)",
                 "greatest 40-60 us (uA)", "overshoot (% of step)", "above 1.05 final (us)"], back))


PARTS = {"drive_core": drive_core, "clamp_finding": clamp_finding, "crossings": crossings, "ctrl_step": ctrl_step}

if __name__ == "__main__":
    try:
        if len(sys.argv) != 3 or sys.argv[1] not in PARTS:
            raise Invalid(f"usage: tables.py {{{','.join(PARTS)}}} OUT")
        PARTS[sys.argv[1]](Path(sys.argv[2]))
    except (Invalid, ac_post.Invalid, runs.Invalid) as error:
        print(f"tables.py: {error}", file=sys.stderr)
        sys.exit(2)
