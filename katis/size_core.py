import math
import multiprocessing
import os
from pathlib import Path

from . import gmid, spec
from .core_model import (I_BREF_PER_IBIAS, I_L_PER_IBIAS, IL_STEPS_OVER_LEAST, L1_CHOICES, R_B_DROP, ROOT, STAND_IN,
                         TAIL_RATIO, TAIL_RATIO_CHOICES, Corner,
                         SizeError, components, figures, headroom, least_il_ratio, reference_loop, vdsat_from_iip3)
from .core_sizes import first_pass_words, settle, write_sizes
from .report import read_measured, why_report

VDSAT_STEP = 0.02
GAIN_MARGIN_DB = 1.0
MARGIN = 0.10
HEADROOM_V = 0.05             # the tail's, at ss_lv_cold (architecture 3.1); M1 only has to stay saturated
# row 3 is held to half its limit, the first sizes' own reading: the end-step estimate read 10.0 %
# for the first sizes' quad and load (measured 8.8 % over nine steps) and 14.0 % for the procedure's
# first result at L1 = 0.35 um (measured 21.3 %), so past the first sizes' value it runs low
SPREAD_SHARE = 0.5
GM_ID9_CHOICES = tuple(range(5, 21))
REFERENCE_IBIAS = 20e-6
SCORE_TIE = 0.02


def limits(source=spec.LIMITS):
    """The binding rows that the procedure meets, and the stretch row of Eq. (9)."""
    locked = spec.locked(source, SizeError)
    wanted = {"gain_max": "min", "gain_min": "max", "bw_min": "min", "bw_spread": "max", "noise_in": "max",
              "supply_current": "max", "iip3_min_gain": "min"}
    found = {name: spec.bound(locked, name, side, SizeError) for name, side in wanted.items()}
    corners = {}
    for name, corner in locked.corners.items():
        try:
            corners[name] = float(corner["params"]["cl"])
        except (KeyError, TypeError, ValueError):
            raise SizeError(f"{locked.path}: corner {name!r} lacks params.cl") from None
    found["cl_f"] = corners
    return found


# demands

def greatest(demands):
    """The demand that sets a quantity: the greatest, with its name."""
    if not demands:
        raise SizeError("no demand to choose from")
    for name, value in demands.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
            raise SizeError(f"demand {name} is {value!r}, not a number")
    name = max(demands, key=lambda key: demands[key])
    return name, demands[name]


def targets(rows):
    """The rows with the procedure's margins: 1 dB on gains, 10 % of the limit otherwise."""
    return {
        "gain_max_db": rows["gain_max"] + GAIN_MARGIN_DB,
        "gain_min_db": rows["gain_min"] - GAIN_MARGIN_DB,
        "bw_min_mhz": rows["bw_min"] * (1 + MARGIN),
        "noise_nv": rows["noise_in"] * (1 - MARGIN),
        "supply_ma": rows["supply_current"] * (1 - MARGIN),
        "bw_spread_pct": rows["bw_spread"] * SPREAD_SHARE,
        "vdsat_eq9_v": vdsat_from_iip3(rows["iip3_min_gain"]),
    }


# the procedure

def design_for(ibias, l1_um, w1_per_ibias, w9_per_ibias, l9_um=0.5, tail_ratio=TAIL_RATIO, il_ratio=I_L_PER_IBIAS):
    return {"ibias": ibias, "w1_um": w1_per_ibias * ibias, "l1_um": l1_um, "w9_um": w9_per_ibias * ibias,
            "l9_um": l9_um, "r_b_ohm": R_B_DROP / ibias, "tail_ratio": tail_ratio, "il_ratio": il_ratio}


def _worst(per_corner, key, least):
    pick = min if least else max
    return pick(((f[key], name) for name, f in per_corner.items()), key=lambda pair: pair[0])


def _least_ibias(holds, low, high):
    """Least ibias in [low, high] at which a row that improves with current holds; None if it never does."""
    if not holds(high):
        return None
    if holds(low):
        return low
    for _ in range(40):
        middle = (low + high) / 2
        low, high = (low, middle) if holds(middle) else (middle, high)
    return high


class Candidate:
    def __init__(self, l1_um, vdsat_v, gm_id9, w1_per_ibias, w9_per_ibias, tail_ratio=TAIL_RATIO, il_ratio=I_L_PER_IBIAS):
        self.l1_um, self.vdsat_v, self.gm_id9 = l1_um, vdsat_v, gm_id9
        self.w1_per_ibias, self.w9_per_ibias = w1_per_ibias, w9_per_ibias
        self.tail_ratio, self.il_ratio = tail_ratio, il_ratio

    def design(self, ibias):
        return design_for(ibias, self.l1_um, self.w1_per_ibias, self.w9_per_ibias,
                          tail_ratio=self.tail_ratio, il_ratio=self.il_ratio)


def _sweep_density(table, gm_id, l_um, vds, vsb):
    try:
        return table.at_gm_id(gm_id, l_um, vds, vsb)["id_per_um"]
    except gmid.TableError:
        return None


def current_ratios(tail_ratios=TAIL_RATIO_CHOICES, il_steps=IL_STEPS_OVER_LEAST):
    """(N, I_L over ibias) pairs: each N with the least I_L that keeps the lever within its bound, and more."""
    return [(n, least_il_ratio(n) + step) for n in tail_ratios for step in il_steps]


def candidates(tt, goals, l1_choices=L1_CHOICES, gm_id9_choices=GM_ID9_CHOICES, ratios=None):
    """Quad and load shapes at each pair of current ratios, Eq. (9)'s V_DSAT first and lower ones after it, each
    at tt."""
    ratios = current_ratios() if ratios is None else ratios
    found = []
    for tail_ratio, il_ratio in ratios:
        i_b = tail_ratio * I_BREF_PER_IBIAS
        for l1 in l1_choices:
            vdsat = goals["vdsat_eq9_v"]
            while vdsat >= 0.08 - 1e-9:
                # V_DSAT = 2 I_D / g_m at minimum gain, where M1 carries I_B / 2 (Eq. (8a))
                density1 = _sweep_density(tt.n, 2 / vdsat, l1, 0.4, 0.45)
                if density1:
                    w1 = (i_b / 2) / density1
                    for gm_id9 in gm_id9_choices:
                        density9 = _sweep_density(tt.n, float(gm_id9), 0.5, 0.4, 0.0)
                        if density9:
                            found.append(Candidate(l1, round(vdsat, 4), gm_id9, w1, (il_ratio / 2) / density9,
                                                   tail_ratio, il_ratio))
                vdsat -= VDSAT_STEP
    return found


def assess(corners, cl_f, goals, candidate, wired=None):
    """The ibias that rows 2 and 4 demand of a candidate, and whether rows 1, 5 and the headroom allow it."""
    reference = candidate.design(REFERENCE_IBIAS)
    try:
        parts = {name: components(corner, reference) for name, corner in corners.items()}
    except gmid.TableError as err:
        return {"candidate": candidate, "shortfalls": [f"no operating point ({err})"], "score": -math.inf}
    per_ibias = max(part["supply_a"] / part["ibias"] for part in parts.values())
    ibias_cap = (goals["supply_ma"] * 1e-3 - STAND_IN["budget_a"]) / per_ibias

    def rows_at(ibias):
        return {name: figures(parts[name], ibias, cl_f[name], wired) for name in corners}

    def bandwidth_holds(ibias):
        return _worst(rows_at(ibias), "bw_min_mhz", True)[0] >= goals["bw_min_mhz"]

    def noise_holds(ibias):
        return _worst(rows_at(ibias), "noise_nv", False)[0] <= goals["noise_nv"]

    demands = {}
    for row, holds in (("row 2 (bw_min)", bandwidth_holds), ("row 4 (noise_in)", noise_holds)):
        least = _least_ibias(holds, 1e-6, 4 * ibias_cap)
        demands[row] = least if least is not None else math.inf
    setter, ibias = greatest(demands)

    chosen = min(ibias, ibias_cap)
    per_corner = rows_at(chosen)
    gain = _worst(per_corner, "gain_max_db", True)
    margins = {name: headroom(part["top"]["op"]) for name, part in parts.items()}
    tail = (margins["ss_lv_cold"]["tail_v"], "ss_lv_cold") if "ss_lv_cold" in margins else (math.inf, None)
    m1 = min(((m["m1_v"], name) for name, m in margins.items()))
    spread = _worst(per_corner, "bw_spread_pct", False)
    shortfalls = []
    if spread[0] > goals["bw_spread_pct"]:
        shortfalls.append(f"row 3 (bw_spread) {spread[0]:.1f} % between the end steps at {spread[1]}")
    if ibias > ibias_cap:
        shortfalls.append(f"row 5 (supply_current) caps ibias at {ibias_cap * 1e6:.2f} uA, below the {ibias * 1e6:.2f} uA that {setter} demands")
    if gain[0] < goals["gain_max_db"]:
        shortfalls.append(f"row 1 (gain_max) {gain[0]:.2f} dB at {gain[1]}")
    if tail[0] < HEADROOM_V:
        shortfalls.append(f"tail headroom {tail[0] * 1e3:.0f} mV at ss_lv_cold")
    if m1[0] < 0:
        shortfalls.append(f"M1 headroom {m1[0] * 1e3:.0f} mV at {m1[1]}")
    bw = _worst(per_corner, "bw_min_mhz", True)
    score = min(10 ** ((gain[0] - goals["gain_max_db"]) / 20), bw[0] / goals["bw_min_mhz"])
    return {"candidate": candidate, "ibias": chosen, "demands": demands, "setter": setter, "ibias_cap": ibias_cap,
            "per_corner": per_corner, "gain": gain, "bw": bw, "noise": _worst(per_corner, "noise_nv", False),
            "tail_headroom": tail, "m1_headroom": m1, "spread": spread, "supply": _worst(per_corner, "supply_ma", False),
            "shortfalls": shortfalls, "score": score}


def choose(assessed):
    """Binding rows first: the largest V_DSAT (Eq. (9)) that meets every binding row, then the least
    supply current at its worst corner. Where none meets them all, the candidates within 2 % of the best shared margin of rows 1
    and 2 are taken as equal, and among them the largest V_DSAT, then the smallest quad. Headroom is
    never traded."""
    # headroom and row 3, which the first sizes met, are never traded: a candidate short of either is out
    usable = [entry for entry in assessed if math.isfinite(entry["score"])
              and not any("headroom" in shortfall or shortfall.startswith("row 3") for shortfall in entry["shortfalls"])]
    if not usable:
        raise SizeError("no candidate has an operating point, headroom and row 3 at every corner")
    feasible = [entry for entry in usable if not entry["shortfalls"]]
    if feasible:
        best_vdsat = max(entry["candidate"].vdsat_v for entry in feasible)
        return min((entry for entry in feasible if entry["candidate"].vdsat_v == best_vdsat),
                   key=lambda entry: entry["supply"][0]), True
    best = max(entry["score"] for entry in usable)
    near = [entry for entry in usable if entry["score"] >= (1 - SCORE_TIE) * best]
    return max(near, key=lambda entry: (entry["candidate"].vdsat_v, -entry["candidate"].w1_per_ibias)), False


_SHARED = None


def _assess_shared(candidate):
    corners, cl_f, goals = _SHARED
    return assess(corners, cl_f, goals, candidate)


def first_pass(limits_path=spec.LIMITS, tables=gmid.TABLES, progress=print, jobs=None):
    """The procedure's choice, written nowhere: the design, its assessment and whether it meets every row."""
    jobs = len(os.sched_getaffinity(0)) if jobs is None else jobs
    if not isinstance(jobs, int) or jobs < 1:
        raise SizeError(f"jobs {jobs!r} must be a whole number of at least 1")
    locked = spec.locked(limits_path, gmid.TableError)
    if locked.kit != gmid.KIT:
        raise SizeError(f"kit {locked.kit!r}: the procedure knows the devices of {gmid.KIT} only")
    rows = limits(locked)
    goals = targets(rows)
    corners = {name: Corner(name, tables, locked) for name in locked.corners}

    found = candidates(corners["tt"], goals)
    if not found:
        raise SizeError("no quad or load shape reaches its gm/ID in the tables at tt")
    progress(f"katis size: {len(found)} candidates at {len(corners)} corners, {jobs} at once")
    assessed = []
    global _SHARED
    _SHARED = (corners, rows["cl_f"], goals)
    try:
        # fork: the workers share the tables that the corners have read; each assessment is the same as in one process
        with multiprocessing.get_context("fork").Pool(jobs) as pool:
            for entry in pool.imap(_assess_shared, found, chunksize=16):
                assessed.append(entry)
                if len(assessed) % 480 == 0 or len(assessed) == len(found):
                    progress(f"katis size: {len(assessed)} of {len(found)} assessed")
    finally:
        _SHARED = None
    entry, feasible = choose(assessed)
    design = settle(entry)
    design["loop"] = reference_loop(corners, design)
    return design, entry, feasible, goals, rows, corners


def run(limits_path=spec.LIMITS, tables=gmid.TABLES, core_path=ROOT / "design" / "vga_core.sizes.json",
        quad_path=ROOT / "design" / "vga_quad.sizes.json", report_path=ROOT / "design" / "vga_core.sizing.md",
        measured=(ROOT / "design" / "measured" / "first_sizes.csv", ROOT / "design" / "measured" / "procedure.csv"),
        progress=print, jobs=None):
    if not Path(quad_path).is_file():
        raise SizeError(f"{quad_path}: no quad sizes file to update")
    measured_figures = tuple(read_measured(path) for path in measured)
    design, entry, feasible, goals, rows, corners = first_pass(limits_path, tables, progress, jobs)
    write_sizes(design, first_pass_words(design, entry, goals), core_path, quad_path)
    text = why_report(design, entry, goals, rows, corners, rows["cl_f"], measured_figures)
    tmp = Path(str(report_path) + ".tmp")
    tmp.write_text(text)
    tmp.replace(report_path)
    return design, entry, feasible
