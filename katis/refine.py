import json
import math
import shutil
from pathlib import Path

import numpy as np
from scipy import optimize

from . import core_bench, gmid, size_core, spec
from .core_model import (FAMILY_DENSITY, I_BREF_PER_IBIAS, I_L_PER_IBIAS, LEVER_MAX, QUAD_FINGERS, R_B_DROP, SHIFT_RATIO,
                         SHIFT_SQUARES, TAIL_RATIO, Corner, SizeError, design_from_sizes, on_grid, reference_loop)
from .core_sizes import write_sizes

ROOT = Path(__file__).resolve().parent.parent
CORE_SIZES = ROOT / "design" / "vga_core.sizes.json"
QUAD_SIZES = ROOT / "design" / "vga_quad.sizes.json"
REPORT = ROOT / "design" / "vga_core.sizing.md"
RUNS = ROOT / "build" / "refine"
GAIN_MARGIN_DB = 1.0
MARGIN = 0.10
IL_WINDOW_PCT = 15.0
HEADROOM_MV = 50.0
LOAD_MARGIN_MV = 50.0
PEAKING_DB = 1.0
# the extracted core peaked 0.16 dB more than refine's bench at ss_lv_cold (1.06 against 0.90 dB, signoff sim
# of the ac bench at 2026-12-24 16:47 UTC, attempt 13's layout), from wiring on the loads' gates that the bench leaves out
PEAKING_EXTRACTION_DB = 0.2
# mismatch as a margin, from row 6's 40 samples of the extracted core with the level shift (signoff run of
# 2026-12-24 16:25 UTC, ibias 21.1 uA): M7's V_DS less V_DSAT at ss_lv_hot had a sigma of 8.6 mV and a mean
# 13.6 mV under the schematic's, so the schematic holds 3 sigma and that shift over the mc rows' 50 mV.
# The net tail difference at vctrl_lo read a sigma of 1.27 % of I_B at ss_lv_cold with the tails at 2 um (signoff
# run of 17:10 UTC, ibias 22 uA). The tails at 4 um and twice the width took the schematic's sigma from 1.10 to
# 0.64 %, so the extracted one is taken as 0.74 % and tail_match's derived bound must clear the mean of 5.2 %
# plus 3 sigma. Sigma is scaled as one over the root of ibias, which the tails' widths follow; signoff's
# tail_match row measures it again on every run
TAIL_IBIAS_UA = 22.0
CASCODE_MISMATCH_MV = 40.0
TAIL_NET_UPPER_PCT = 7.42
TAIL_SIGMA_PCT = 0.74
TAIL_CORNER = "ss_lv_cold"
TAIL_MATCH_CORNERS = ("ss_lv_cold", "ss_lv_hot")
MAX_EVALS = 200
TOLERANCE = {"gain_max_db": 0.02, "gain_min_db": 0.02, "bw_min_mhz": 0.2, "bw_spread_pct": 0.1, "noise_nv": 0.02,
             "supply_ma": 0.002, "cascode_mv": 1.0, "tail_mv": 1.0, "il_low_pct": 0.2, "il_high_pct": 0.2,
             "load_mv": 1.0, "peaking_db": 0.02}

# the variables of architecture section 4: name, least, greatest, grid. The sources' length stops at the
# tables' longest L (2 um), so that the model can still predict the point. A run with L1 from 0.18 um, the
# sources to 3 um and R_B's drop from 0.10 V ended at a smaller least margin (-0.135 against -0.088)
VARIABLES = (
    ("ibias_ua", 15.0, 32.0, 0.1),
    ("tail_ratio", 12.0, 24.0, 2.0),
    ("il_share", 2 / 11, 0.35, 0.0),
    ("l1_um", 0.25, 0.7, 0.01),
    ("vdsat_v", 0.08, 0.28, 0.001),
    ("w9_um_per_ua", 0.08, 0.6, 0.001),
    ("l9_um", 0.3, 1.0, 0.01),
    ("lp_um", 0.5, 2.0, 0.05),
    ("rb_drop_v", 0.15, 0.40, 0.005),
    ("shift_ratio", 0.1, 1.5, 0.01),
    ("shift_squares", 10.0, 120.0, 1.0),
)


class RefineError(Exception):
    pass


def targets(limits=spec.LIMITS):
    """Rows 1 to 5 with refine's margins: 1 dB on the gains, 10 % of the limit otherwise."""
    locked = spec.locked(limits, RefineError)
    bound = lambda name, side: spec.bound(locked, name, side, RefineError)  # noqa: E731
    return {
        "gain_max_db": bound("gain_max", "min") + GAIN_MARGIN_DB,
        "gain_min_db": bound("gain_min", "max") - GAIN_MARGIN_DB,
        "bw_min_mhz": bound("bw_min", "min") * (1 + MARGIN),
        "bw_spread_pct": bound("bw_spread", "max") * (1 - MARGIN),
        "noise_nv": bound("noise_in", "max") * (1 - MARGIN),
        "supply_ma": bound("supply_current", "max") * (1 - MARGIN),
        "gain_min_limit_db": bound("gain_min", "max"),
        "supply_limit_ma": bound("supply_current", "max"),
    }


# the point and its sizes

def snap(values):
    """A point of the variables on the grids that can be drawn. I_L is searched as a share of N ibias, so that the
    lever is a bound of the cube, and drawn in steps of 0.5 ibias, taken up so that the lever stays within it."""
    found = {}
    for name, low, high, grid in VARIABLES:
        value = min(max(float(values[name]), low), high)
        found[name] = round(round(value / grid) * grid, 6) if grid else value
    found["il_ratio"] = math.ceil(found["il_share"] * found["tail_ratio"] * 2 - 1e-9) / 2
    found["il_share"] = round(found["il_ratio"] / found["tail_ratio"], 6)
    return found


def vdsat_of(tt, w1_um, l1_um, i_b):
    """V_DSAT = 2 I_D / g_m of M1 at I_B / 2 and tt, the inverse of width_of."""
    density = i_b / 2 / w1_um
    low, high = 2 / 40.0, 2 / 3.0
    for _ in range(50):
        middle = (low + high) / 2
        try:
            larger = tt.n.at_gm_id(2 / middle, l1_um, 0.4, 0.45)["id_per_um"] > density
        except gmid.TableError:
            larger = False
        low, high = (low, middle) if larger else (middle, high)
    return (low + high) / 2


def width_of(tt, vdsat_v, l1_um, i_b):
    try:
        density = tt.n.at_gm_id(2 / vdsat_v, l1_um, 0.4, 0.45)["id_per_um"]
    except gmid.TableError as err:
        raise RefineError(f"V_DSAT {vdsat_v:.3f} V at L = {l1_um:g} um is outside the tables at tt ({err})") from None
    return i_b / 2 / density


def design_of(point, tt):
    """The model's design of a snapped point: currents, the quad's width at its V_DSAT and the drawn widths."""
    ibias = point["ibias_ua"] * 1e-6
    tail_ratio = int(point["tail_ratio"])
    i_b = tail_ratio * I_BREF_PER_IBIAS * ibias
    w1_finger = on_grid(width_of(tt, point["vdsat_v"], point["l1_um"], i_b) / QUAD_FINGERS)
    w9_finger = on_grid(point["w9_um_per_ua"] * point["ibias_ua"] / 2)
    return {"ibias": ibias, "w1_um": w1_finger * QUAD_FINGERS, "l1_um": point["l1_um"], "w9_um": w9_finger * 2,
            "l9_um": point["l9_um"], "tail_ratio": tail_ratio, "il_ratio": point["il_ratio"], "lp_um": point["lp_um"],
            "rb_drop_v": point["rb_drop_v"], "r_b_ohm": point["rb_drop_v"] / ibias,
            "shift_ratio": point["shift_ratio"], "shift_squares": point["shift_squares"]}


def first_pass_point(limits, tables, progress, jobs=2):
    """Where refine starts: the first pass's choice (katis size vga_core), computed afresh and written nowhere."""
    try:
        design, entry, _, _, _, corners = size_core.first_pass(limits, tables, progress, jobs)
    except (SizeError, gmid.TableError) as err:
        raise RefineError(f"the first pass failed: {err}") from None
    return point_of(design, corners["tt"])


def sizes_point(tt, core=CORE_SIZES, quad=QUAD_SIZES):
    """A pair of sizes files as a point: where refine starts again after the wiring was back-annotated."""
    try:
        design = design_from_sizes(core, quad)
    except (OSError, ValueError, KeyError, TypeError, SizeError) as err:
        raise RefineError(f"can't read the sizes {core} and {quad} as a start: {err}") from None
    return point_of(design, tt)


def point_of(design, tt):
    design = {"tail_ratio": TAIL_RATIO, "il_ratio": I_L_PER_IBIAS, "lp_um": FAMILY_DENSITY["psource"]["l_um"],
              "rb_drop_v": R_B_DROP, **design}
    # a diode load, as the sizes before the level shift hold, starts the shift at the first pass's values
    if not design.get("shift_ratio") or not design.get("shift_squares"):
        design.update(shift_ratio=SHIFT_RATIO, shift_squares=SHIFT_SQUARES)
    i_b = design["tail_ratio"] * I_BREF_PER_IBIAS * design["ibias"]
    return snap({"ibias_ua": design["ibias"] * 1e6, "tail_ratio": design["tail_ratio"],
                 "il_share": design["il_ratio"] / design["tail_ratio"],
                 "l1_um": design["l1_um"], "vdsat_v": vdsat_of(tt, design["w1_um"], design["l1_um"], i_b),
                 "w9_um_per_ua": design["w9_um"] / (design["ibias"] * 1e6), "l9_um": design["l9_um"], "lp_um": design["lp_um"],
                 "rb_drop_v": design["rb_drop_v"], "shift_ratio": design["shift_ratio"],
                 "shift_squares": design["shift_squares"]})


def figure_at(worst, key, unit, form=".0f"):
    value, corner = worst.get(key, (math.nan, ""))
    return f"{value:{form}} {unit} at {corner}" if math.isfinite(value) else "not yet simulated"


def words(point, result):
    worst = result["worst"]
    return {
        "current": f"ibias = {point['ibias_ua']:g} uA, set by katis refine",
        "load": (f"W and L of M9 chosen by katis refine with ibias, N and I_L against rows 1 and 2 at their worst corners "
                 f"(gain_max {worst['gain_max_db'][0]:.2f} dB at {worst['gain_max_db'][1]}, bw_min "
                 f"{worst['bw_min_mhz'][0]:.1f} MHz at {worst['bw_min_mhz'][1]}, on the schematic with the extraction's wiring)"),
        "psource": (f"L = {point['lp_um']:g} um chosen by katis refine: a longer source raises the fold node's resistance and eta "
                    "and asks more V_SD of M5 for the same current"),
        "conditions": (f"set by katis refine against the worst of the corners, with N = {int(point['tail_ratio'])} and "
                       f"I_L = {point['il_ratio']:g} ibias ({result['evaluations']} evaluations, design/vga_core.sizing.md)"),
        "quad_w": (f"V_DSAT = {point['vdsat_v']:.3f} V (2 I_D / g_m at I_B / 2, tt), chosen by katis refine; Eq. (9)'s larger "
                   "V_DSAT for row 8 leaves rows 1 and 2 short"),
        "quad_l": f"chosen by katis refine from {VARIABLES[3][1]:g} to {VARIABLES[3][2]:g} um",
        "rb": f"chosen by katis refine: the fold node sits about this far under vdd, which M5's and M7's headroom share",
        "shift": (f"I_LS and R_LS chosen by katis refine: V_LS takes the load's output down so that the cascode keeps "
                  f"its headroom (least {figure_at(worst, 'cascode_headroom', 'mV')}) while the load keeps its own saturation "
                  f"(least {figure_at(worst, 'load_saturation', 'mV')}) and peaking stays at most {PEAKING_DB:g} dB "
                  f"(greatest {figure_at(worst, 'peaking', 'dB', '.2f')})"),
    }


def write_point(point, result, tt, corners, core_path=CORE_SIZES, quad_path=QUAD_SIZES, generator="katis refine vga_core"):
    design = design_of(point, tt)
    design["loop"] = reference_loop(corners, design)
    design["tail_match_max_pct"] = result["tail_match_max_pct"]
    core, quad = write_sizes(design, words(point, result), core_path, quad_path, generator)
    core["refine"] = {"evaluations": result["evaluations"], "feasible": result["feasible"], "point": point,
                      "reason": "figures of katis refine's bench (benches/refine.sp) on the schematic with the extraction's "
                                "wiring, a corner each; katis check simulates them again",
                      "figures": result["figures"]}
    text = json.dumps(core, indent=2) + "\n"
    tmp = Path(str(core_path) + ".tmp")
    tmp.write_text(text)
    tmp.replace(core_path)
    return design


# margins

# the bench's figures that margins() reads at every corner
MARGIN_FIGURES = ("gain_max_db", "gain_min_db", "bw_min_mhz", "bw_spread_pct", "noise_nv", "supply_ma", "il_low_pct",
                  "il_high_pct", "gain_polarity", "load_mv", "peaking_db", "cascode_mv", "tail_mv", "tail_net_lo_pct")


def checked_figures(figures, names=MARGIN_FIGURES):
    if not figures:
        raise RefineError("no corner's figures")
    for corner, entry in figures.items():
        missing = [name for name in names if name not in entry]
        if missing:
            raise RefineError(f"the figures at {corner} have no {', '.join(missing)}")
        for name in names:
            value = entry[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise RefineError(f"the figures at {corner} give {name} as {value!r}, not a number")
    return figures


def margins(figures, goals, point):
    """Relative margin of every bound at its worst corner: positive where it holds. The crossings of the passives
    count for the peaking only."""
    every = checked_figures(figures)
    figures = {name: entry for name, entry in figures.items() if name not in core_bench.CROSSED}
    if not figures:
        raise RefineError("no corner of the specification among the figures")

    def worst(key, least):
        pick = min if least else max
        return pick(((entry[key], name) for name, entry in figures.items()), key=lambda pair: pair[0])

    found = {}
    gain_max, gain_min = worst("gain_max_db", True), worst("gain_min_db", False)
    found["gain_max"] = (10 ** ((gain_max[0] - goals["gain_max_db"]) / 20) - 1, gain_max)
    found["gain_min"] = (10 ** ((goals["gain_min_db"] - gain_min[0]) / 20) - 1, gain_min)
    bw = worst("bw_min_mhz", True)
    found["bw_min"] = (bw[0] / goals["bw_min_mhz"] - 1, bw)
    spread = worst("bw_spread_pct", False)
    found["bw_spread"] = (1 - spread[0] / goals["bw_spread_pct"], spread)
    noise = worst("noise_nv", False)
    found["noise_in"] = (1 - noise[0] / goals["noise_nv"], noise)
    supply = worst("supply_ma", False)
    found["supply_current"] = (1 - supply[0] / goals["supply_ma"], supply)
    found["supply_limit"] = (1 - supply[0] / goals["supply_limit_ma"], supply)
    low, high = worst("il_low_pct", True), worst("il_high_pct", False)
    il = max((-low[0], low[1]), (high[0], high[1]), key=lambda pair: pair[0])
    found["il_window"] = (1 - il[0] / IL_WINDOW_PCT, il)
    lever = (2 * point["tail_ratio"] + point["il_ratio"]) / point["il_ratio"]
    found["lever"] = (1 - lever / LEVER_MAX, (lever, "all"))
    polarity = worst("gain_polarity", True)
    found["gain_polarity"] = (polarity[0] - 1, polarity)
    load = worst("load_mv", True)
    found["load_saturation"] = (load[0] / LOAD_MARGIN_MV - 1, load)
    peak = max(((entry["peaking_db"], name) for name, entry in every.items()), key=lambda pair: pair[0])
    found["peaking"] = (1 - peak[0] / (PEAKING_DB - PEAKING_EXTRACTION_DB), peak)
    cascode = worst("cascode_mv", True)
    found["cascode_headroom"] = (cascode[0] / (HEADROOM_MV + CASCODE_MISMATCH_MV) - 1, cascode)
    if TAIL_CORNER in figures:
        tail = (figures[TAIL_CORNER]["tail_mv"], TAIL_CORNER)
        found["tail_headroom"] = (tail[0] / HEADROOM_MV - 1, tail)
    if all(name in figures for name in TAIL_MATCH_CORNERS):
        bound = tail_match_bound(figures, goals["gain_min_limit_db"], floor=False)
        found["tail_match"] = (bound[0] / tail_net_upper(point["ibias_ua"]) - 1, bound)
    return found


def tail_match_bound(figures, limit_db, where=TAIL_MATCH_CORNERS, floor=True):
    """The net tail difference at vctrl_lo, in % of I_B, at which gain_min reaches its limit: the bottom gain is
    proportional to it, so the nominal difference is scaled by the gain still left; least over row 6's corners."""
    bounds = []
    for name in where:
        if name not in figures:
            raise RefineError(f"no figures at {name}, where tail_match is taken")
        entry = figures[name]
        if entry["tail_net_lo_pct"] <= 0:
            raise RefineError(f"the nominal net tail difference at {name} is {entry['tail_net_lo_pct']:.2f} %, not positive")
        bounds.append((entry["tail_net_lo_pct"] * 10 ** ((limit_db - entry["gain_min_db"]) / 20), name))
    value, name = min(bounds)
    return (math.floor(value * 10) / 10 if floor else value), name


def tail_net_upper(ibias_ua):
    """The net tail difference's mean + 3 sigma at ss_lv_cold, with sigma scaled from the measured ibias."""
    return TAIL_NET_UPPER_PCT + 3 * TAIL_SIGMA_PCT * (math.sqrt(TAIL_IBIAS_UA / ibias_ua) - 1)


def bottom_window(figures, limit_db, sigma_pct=TAIL_SIGMA_PCT):
    """Per corner, the window on N (I_EXP1 + I_EXP2) / I_B at vctrl_lo, in % of I_B: the floor keeps the net tail
    difference positive at 3 sigma of the tails' mismatch, the ceiling keeps gain_min under its limit at 3 sigma.
    The bottom gain is proportional to the net difference, so the limit's difference is the nominal one scaled by
    the gain still left."""
    if not (isinstance(sigma_pct, (int, float)) and sigma_pct > 0 and math.isfinite(sigma_pct)):
        raise RefineError(f"the tails' mismatch sigma is {sigma_pct!r} % of I_B, not a positive number")
    checked_figures(figures, ("tail_net_lo_pct", "gain_min_db"))
    found = {}
    for name, entry in figures.items():
        if name in core_bench.CROSSED:
            continue
        nominal = entry["tail_net_lo_pct"]
        if nominal <= 0:
            raise RefineError(f"the nominal net tail difference at {name} is {nominal:.2f} %, not positive")
        at_limit = nominal * 10 ** ((limit_db - entry["gain_min_db"]) / 20)
        found[name] = {"share_pct": nominal, "floor_pct": 3 * sigma_pct, "ceiling_pct": at_limit - 3 * sigma_pct}
    return found


# the search

class Search:
    def __init__(self, goals, tt, corners, limits, folder, jobs, max_evals, wired, progress):
        self.goals, self.tt, self.corners, self.limits = goals, tt, corners, limits
        self.folder, self.jobs, self.max_evals, self.wired, self.progress = Path(folder), jobs, max_evals, wired, progress
        self.history = []
        self.cache = {}
        self.quad_sizes = QUAD_SIZES

    def unit(self, point):
        return np.array([(point[name] - low) / (high - low) for name, low, high, _ in VARIABLES])

    def point(self, x):
        return snap({name: low + float(value) * (high - low) for (name, low, high, _), value in zip(VARIABLES, x)})

    def evaluate(self, point):
        key = tuple(point[name] for name, *_ in VARIABLES)
        if key in self.cache:
            return self.cache[key]
        if len(self.history) >= self.max_evals:
            raise Exhausted()
        index = len(self.history) + 1
        where = self.folder / f"eval_{index:03d}"
        if where.exists():
            shutil.rmtree(where)
        entry = {"index": index, "point": point}
        try:
            design = design_of(point, self.tt)
            design["loop"] = reference_loop(self.corners, design)
            where.mkdir(parents=True)
            shutil.copy(self.quad_sizes, where / "vga_quad.sizes.json")
            write_sizes(design, words(point, {"worst": {key: (math.nan, "") for key in ("gain_max_db", "bw_min_mhz")},
                                             "evaluations": index}),
                        where / "vga_core.sizes.json", where / "vga_quad.sizes.json", "katis refine vga_core")
            figures = core_bench.evaluate(where / "vga_core.sizes.json", where / "vga_quad.sizes.json", where,
                                          self.limits, self.jobs, self.wired)
            entry["figures"] = figures
            entry["margins"] = margins(figures, self.goals, point)
            (where / "figures.json").write_text(json.dumps({"point": point, "figures": figures, "margins": entry["margins"]}, indent=1))
        except (core_bench.BenchError, RefineError, SizeError, gmid.TableError) as err:
            entry["failed"] = str(err)
            self.progress(f"katis refine: evaluation {index} failed: {err}")
        self.history.append(entry)
        self.cache[key] = entry
        if "margins" in entry:
            least = min(entry["margins"].items(), key=lambda item: item[1][0])
            self.progress(f"katis refine: evaluation {index}: rows 1 to 5 {least_margin(entry):+.3f}, least of all "
                          f"{least[1][0]:+.3f} ({least[0]}), supply {entry['margins']['supply_current'][1][0]:.3f} mA")
        return entry


class Exhausted(Exception):
    pass


FAILED = -1.0
ROWS = ("gain_max", "gain_min", "bw_min", "bw_spread", "noise_in")
# rows 1 to 5 with their margins: the least of these is what phase 1 raises
ROWS_WITH_SUPPLY = ROWS + ("supply_current",)
# guards that stand for a binding row: a point that misses one is never chosen
BINDING_GUARDS = ("supply_limit", "gain_polarity", "tail_match", "cascode_headroom", "tail_headroom",
                  "load_saturation", "peaking")
# bounds that stand for no row, left out of the choice when no evaluated point holds them
SOFT_GUARDS = ("il_window", "lever")
GUARDS = BINDING_GUARDS + SOFT_GUARDS
RESTARTS_WITHOUT_GAIN = 2
RHO_STARTS = (0.1, 0.05)


def named_margins(entry, names):
    missing = [name for name in names if name not in entry["margins"]]
    if missing:
        raise RefineError(f"evaluation {entry.get('index')}: no margin for {', '.join(missing)}")
    return [entry["margins"][name][0] for name in names]


def least_margin(entry, names=ROWS_WITH_SUPPLY):
    """The least relative margin of rows 1 to 5, or of the bounds named."""
    if "margins" not in entry:
        return FAILED
    return min(named_margins(entry, names))


def supply_margin(entry):
    return entry["margins"]["supply_current"][0] if "margins" in entry else FAILED


def feasible(entry):
    return "margins" in entry and all(value >= 0 for value, _ in entry["margins"].values())


def holdable(done, names=GUARDS):
    """The guards that at least one evaluated point holds."""
    return tuple(name for name in names if any(named_margins(entry, (name,))[0] >= 0 for entry in done))


def binding_held(entry):
    return least_margin(entry, BINDING_GUARDS) >= 0


def best(history, strict=True):
    """A feasible point of least supply; else, of the points that hold every binding guard and every soft guard
    that some such point holds, the one with the greatest least margin of rows 1 to 5. A point that misses a
    binding guard is never taken: where no evaluated point holds them all, refine stops and names them. The search
    itself restarts from the point of least phase-one score while no point holds them (strict False)."""
    done = [entry for entry in history if "margins" in entry]
    if not done:
        raise RefineError("every evaluation failed")
    # a missing margin fails here, before feasible() could pass it over
    for entry in done:
        named_margins(entry, ROWS_WITH_SUPPLY + GUARDS)

    meeting = [entry for entry in done if feasible(entry)]
    if meeting:
        return min(meeting, key=lambda entry: (entry["margins"]["supply_current"][1][0], entry["index"]))
    guarded = [entry for entry in done if binding_held(entry)]
    if not guarded and not strict:
        return min(done, key=lambda entry: (phase_one_score(entry), entry["index"]))
    if not guarded:
        never = [name for name in BINDING_GUARDS if name not in holdable(done, BINDING_GUARDS)]
        counts = {name: sum(1 for entry in done if entry["margins"][name][0] < 0) for name in BINDING_GUARDS}
        closest = max(done, key=lambda entry: (least_margin(entry, BINDING_GUARDS), -entry["index"]))
        missed = [f"{name} {closest['margins'][name][0]:+.3f} at {closest['margins'][name][1][1]}"
                  for name in BINDING_GUARDS if closest["margins"][name][0] < 0]
        raise RefineError(
            f"no evaluated point holds every binding guard ({len(done)} evaluated); "
            + (f"none holds {', '.join(never)}; " if never else "each is held by some point but never together; ")
            + ", ".join(f"{count} miss {name}" for name, count in counts.items() if count)
            + f"; the closest, evaluation {closest['index']}, misses {'; '.join(missed)}")

    # take the soft guards in turn and set one aside where no point still in the running holds it. Where il_window
    # and lever are each held but never together, il_window stays, as the first of SOFT_GUARDS
    held = guarded
    for name in SOFT_GUARDS:
        holding = [entry for entry in held if entry["margins"][name][0] >= 0]
        held = holding or held
    return max(held, key=lambda entry: (least_margin(entry), -entry["index"]))


PENALTY = 10.0


def shortfall(entry, names):
    return sum(max(0.0, -value) for value in named_margins(entry, names))


def phase_one_score(entry):
    """Minus the least margin of rows 1 to 5, plus PENALTY times every guard's shortfall."""
    if "margins" not in entry:
        return PENALTY
    return -least_margin(entry) + PENALTY * shortfall(entry, GUARDS)


def phase_two_score(entry, goals):
    """Supply current over row 5's target, plus PENALTY times every bound's shortfall."""
    if "margins" not in entry:
        return PENALTY
    return entry["margins"]["supply_current"][1][0] / goals["supply_ma"] + PENALTY * shortfall(entry, ROWS_WITH_SUPPLY + GUARDS)


def choice(entry, history):
    """Whether the point taken meets every bound, and the soft guards set aside at it: those that no guarded point
    held, and one that best() gave up for another held by different points."""
    if "margins" not in entry or not binding_held(entry):
        raise RefineError(f"evaluation {entry.get('index')} misses a binding guard and can't be taken")
    guarded = [item for item in history if "margins" in item and binding_held(item)]
    reachable = holdable(guarded, SOFT_GUARDS)
    set_aside = tuple(name for name in SOFT_GUARDS if name not in reachable or entry["margins"][name][0] < 0)
    return ("feasible" if feasible(entry) else "guarded"), set_aside


def cobyla(search, start):
    """Phase 1 raises the least relative margin of rows 1 to 4, with row 5, I_L's window, the lever and the
    headroom held by an exact penalty; once every bound holds, phase 2 takes the least supply current with every
    bound held the same way. COBYLA's own constraints keep it in the unit cube of the variables' ranges: with the
    grids' flat steps its linear models of the guards steered it far outside them, so the guards are in the score.
    A run ends early on the flat steps, so each phase starts again from its best point until two starts in a row
    find nothing better."""
    cube = [{"type": "ineq", "fun": lambda x, i=i: x[i]} for i in range(len(VARIABLES))]
    cube += [{"type": "ineq", "fun": lambda x, i=i: 1 - x[i]} for i in range(len(VARIABLES))]

    class Reached(Exception):
        pass

    def restarts(score):
        quiet, turn = 0, 0
        while quiet < RESTARTS_WITHOUT_GAIN and len(search.history) < search.max_evals:
            before = best(search.history, strict=False)
            try:
                optimize.minimize(lambda x: score(search.evaluate(search.point(x))), search.unit(before["point"]),
                                  method="COBYLA", constraints=cube,
                                  options={"rhobeg": RHO_STARTS[turn % len(RHO_STARTS)], "maxiter": search.max_evals,
                                           "tol": 5e-3})
            except (Exhausted, Reached):
                return
            turn += 1
            quiet = quiet + 1 if best(search.history, strict=False)["index"] == before["index"] else 0

    def first(entry):
        if feasible(entry):
            raise Reached()
        return phase_one_score(entry)

    search.evaluate(start)
    restarts(first)
    if not feasible(best(search.history, strict=False)):
        return best(search.history)
    restarts(lambda entry: phase_two_score(entry, search.goals))
    return best(search.history)


def differential_evolution(search, seed=1):
    """The baseline: seeded differential evolution on the same bench, bounds and phase-one score as COBYLA; it stops
    at the first point that meets every bound."""
    class Reached(Exception):
        pass

    def score(x):
        entry = search.evaluate(search.point(x))
        if feasible(entry):
            raise Reached()
        return phase_one_score(entry)

    try:
        optimize.differential_evolution(score, [(0.0, 1.0)] * len(VARIABLES), seed=seed, maxiter=10 ** 6, popsize=6,
                                        polish=False, tol=0)
    except (Reached, Exhausted):
        pass
    return best(search.history)


def first_feasible(history):
    for entry in history:
        if feasible(entry):
            return entry["index"]
    return None


def prepare(limits, tables, progress):
    locked = spec.read(limits, RefineError)
    if locked.kit != gmid.KIT:
        raise RefineError(f"kit {locked.kit!r}: refine knows the devices of {gmid.KIT} only")
    try:
        corners = {name: Corner(name, tables, locked) for name in locked.corners}
    except SizeError as err:
        raise RefineError(str(err)) from None
    if "tt" not in corners:
        raise RefineError(f"{locked.path}: no corner tt, at which the quad's V_DSAT is read")
    return locked, corners


STARTS = ("first-pass", "sizes")


def run(limits=spec.LIMITS, tables=gmid.TABLES, max_evals=MAX_EVALS, jobs=2, folder=RUNS, core_path=CORE_SIZES,
        quad_path=QUAD_SIZES, progress=print, start_at="first-pass"):
    """COBYLA from start_at: the first pass computed afresh, or the sizes files at core_path and quad_path (after a
    back-annotation), which it then overwrites."""
    if max_evals < len(VARIABLES) + 2:
        raise RefineError(f"--max-evals {max_evals} is under the {len(VARIABLES) + 2} evaluations of COBYLA's first simplex")
    if start_at not in STARTS:
        raise RefineError(f"--start {start_at!r}: known starts are {', '.join(STARTS)}")
    locked, corners = prepare(limits, tables, progress)
    goals = targets(locked)
    wired = core_bench.wiring()
    if start_at == "sizes":
        start = sizes_point(corners["tt"], core_path, quad_path)
    else:
        start = first_pass_point(locked, tables, progress, jobs)
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    search = Search(goals, corners["tt"], corners, locked, folder, jobs, max_evals, wired, progress)
    progress(f"katis refine: {len(VARIABLES)} variables, {len(corners)} corners, at most {max_evals} evaluations")
    chosen = cobyla(search, start)
    result = summary(search, chosen, goals, start)
    result["start_at"] = start_at
    write_point(chosen["point"], result, corners["tt"], corners, core_path, quad_path)
    return result, goals, corners, search.history


def summary(search, chosen, goals, start):
    limit_db = goals["gain_min_limit_db"]
    bound, corner = tail_match_bound(chosen["figures"], limit_db)
    worst = {key: value[1] for key, value in chosen["margins"].items()}
    worst.update({"gain_max_db": chosen["margins"]["gain_max"][1], "bw_min_mhz": chosen["margins"]["bw_min"][1]})
    return {"point": chosen["point"], "start": start, "evaluations": len(search.history), "feasible": feasible(chosen),
            "figures": {name: {key: round(value, 4) for key, value in entry.items()} for name, entry in chosen["figures"].items()},
            "margins": chosen["margins"], "worst": worst, "tail_match_max_pct": bound, "tail_match_corner": corner,
            "first_feasible": first_feasible(search.history), "index": chosen["index"], "choice": choice(chosen, search.history)[0],
            "out_of_reach": choice(chosen, search.history)[1],
            "failed": sum(1 for entry in search.history if "failed" in entry)}


# katis check

def check(core_path=CORE_SIZES, quad_path=QUAD_SIZES, limits=spec.LIMITS, folder=ROOT / "build" / "check", jobs=2, progress=print):
    """Simulate the committed sizes once a corner and compare with the figures that refine recorded."""
    recorded = recorded_figures(core_path)
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    try:
        measured = core_bench.evaluate(core_path, quad_path, folder, limits, jobs)
    except core_bench.BenchError as err:
        raise RefineError(str(err)) from None
    return compare(recorded, measured)


def recorded_figures(core_path):
    try:
        data = json.loads(Path(core_path).read_text())
    except OSError as err:
        raise RefineError(f"can't read {core_path}: {err.strerror}") from None
    except ValueError as err:
        raise RefineError(f"{core_path} is not JSON ({err})") from None
    figures = data.get("refine", {}).get("figures") if isinstance(data, dict) else None
    if not isinstance(figures, dict) or not figures:
        raise RefineError(f"{core_path} records no refine.figures to check against: run katis refine vga_core")
    for name, entry in figures.items():
        if not isinstance(entry, dict):
            raise RefineError(f"{core_path}: refine.figures.{name} is not an object")
        for key in TOLERANCE:
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise RefineError(f"{core_path}: refine.figures.{name}.{key} is {value!r}, not a number")
    return figures


def compare(recorded, measured):
    """Every figure of every corner against its record; the greatest miss of each figure over the corners, with its corner."""
    if set(recorded) != set(measured):
        raise RefineError(f"the record has corners {sorted(recorded)}, the bench ran {sorted(measured)}")
    lines, misses = [], []
    for key, tolerance in TOLERANCE.items():
        worst = max(((abs(measured[name][key] - recorded[name][key]), name) for name in recorded), key=lambda pair: pair[0])
        lines.append(f"{key}_off = {worst[0]:.6g} at {worst[1]} (tolerance {tolerance:g})")
        if worst[0] > tolerance:
            misses.append(f"{key} at {worst[1]}: recorded {recorded[worst[1]][key]:.6g}, simulated {measured[worst[1]][key]:.6g}")
    return lines, misses


def at_limits(limits=spec.LIMITS):
    """Rows 1 to 5 at the specification's own limits, with no margin."""
    locked = spec.locked(limits, RefineError)
    bound = lambda name, side: spec.bound(locked, name, side, RefineError)  # noqa: E731
    return {"gain_max_db": bound("gain_max", "min"), "gain_min_db": bound("gain_min", "max"),
            "bw_min_mhz": bound("bw_min", "min"), "bw_spread_pct": bound("bw_spread", "max"),
            "noise_nv": bound("noise_in", "max"), "supply_ma": bound("supply_current", "max"),
            "gain_min_limit_db": bound("gain_min", "max"), "supply_limit_ma": bound("supply_current", "max")}


def first_meeting(history, limits, names):
    """The first evaluation whose rows 1 to 5 meet the specification's limits and whose guards named hold."""
    for entry in history:
        if "figures" not in entry:
            continue
        found = margins(entry["figures"], limits, entry["point"])
        if all(found[name][0] >= 0 for name in ROWS + ("supply_current",)) and all(
                entry["margins"][name][0] >= 0 for name in names if name in entry["margins"]):
            return entry["index"]
    return None


def baseline(limits=spec.LIMITS, tables=gmid.TABLES, max_evals=MAX_EVALS, jobs=2, folder=RUNS / "baseline", seed=1,
             progress=print):
    """COBYLA and seeded differential evolution from the same start on the same bench, bounds and score, each with
    max_evals: the evaluations each took to the first point that met every bound, to the first that met rows 1 to 5
    at the specification's limits with every guard held that some point of either run held, and to its best score.
    Writes no sizes."""
    locked, corners = prepare(limits, tables, progress)
    goals = targets(locked)
    plain = at_limits(locked)
    wired = core_bench.wiring()
    start = first_pass_point(locked, tables, progress, jobs)
    searches = {}
    for name in ("cobyla", "de"):
        where = Path(folder) / name
        if where.exists():
            shutil.rmtree(where)
        search = Search(goals, corners["tt"], corners, locked, where, jobs, max_evals, wired, progress)
        if name == "cobyla":
            cobyla(search, start)
        else:
            search.evaluate(start)
            differential_evolution(search, seed)
        searches[name] = search
    done = [entry for search in searches.values() for entry in search.history if "margins" in entry]
    held = tuple(name for name in holdable(done) if name != "supply_current")
    found = {"guards_held": " ".join(held) or "none"}
    for name, search in searches.items():
        history = search.history
        scored = [(phase_one_score(entry), entry["index"]) for entry in history]
        top = min(scored)
        found[f"{name}_evaluations"] = len(history)
        found[f"{name}_first_every_bound"] = first_feasible(history) or "none"
        found[f"{name}_first_rows_at_limits"] = first_meeting(history, plain, held) or "none"
        found[f"{name}_best_score"] = f"{top[0]:+.4f}"
        found[f"{name}_best_at"] = top[1]
    for key in ("first_every_bound", "first_rows_at_limits"):
        cobyla_first, de_first = found[f"cobyla_{key}"], found[f"de_{key}"]
        if isinstance(cobyla_first, int) and isinstance(de_first, int):
            found[f"de_over_cobyla_{key}"] = f"{de_first / cobyla_first:.2f}"
    return found
