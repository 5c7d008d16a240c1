import concurrent.futures
import importlib.util
import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from . import emit, gmid, parasitics, spec
from .size_ctrl import library_lines

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "refine.sp"
AC_POST = ROOT / "benches" / "ac_post.py"
# a singular matrix during gmin stepping is only a warning: source stepping then finds the point, and a point
# that is never found leaves its figures unprinted, which reduce() refuses
NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|no convergence|doAnalyses:", re.I)
RUN_LIMIT_S = 300
HEADROOM_WORDS = ["idd_ma", "cascode_mv", "tail_mv", "t1_ua", "t2_ua", "load_mv"]
TOP_FIGURES = ("eta_top", "il_top_ua", "lever_top", "vn_in_nv")


# the passives crossed against the transistors where the loads peak most: ff, 1.32 V, 0 C with res and cap wcs
# peaked 1.45 dB after extraction against 0.62 dB at ff_hv_cold (studies/gain_margin/crossings.py), so refine's
# bench takes it as well, for the peaking only
CROSSED = {"ff_hv_cold_rc_wcs": ("ff_hv_cold", {"res": "wcs", "cap": "wcs"})}


class BenchError(Exception):
    pass


def _ac_post():
    found = importlib.util.spec_from_file_location("ac_post", AC_POST)
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


AC = _ac_post()


def corners(limits=spec.LIMITS):
    locked = spec.locked(limits, BenchError)
    if locked.kit != gmid.KIT:
        raise BenchError(f"kit {locked.kit!r}: the bench knows the devices of {gmid.KIT} only")
    found = {}
    for name, corner in locked.corners.items():
        params = corner["params"]
        try:
            found[name] = {**corner, "name": name, **{key: float(params[key]) for key in
                                                      ("cl", "vctrl_lo", "vctrl_hi", "vctrl_n", *AC.LIMIT_NAMES)}}
        except (KeyError, TypeError, ValueError):
            raise BenchError(f"{locked.path}: corner {name} lacks one of cl, vctrl_lo, vctrl_hi, vctrl_n and the row limits") from None
    return found


def header(corner, ibias_ua, wired):
    models = gmid.models_folder(gmid.KIT) / "models"
    return "\n".join(library_lines(models, corner) + [
        f".temp {corner['temp']:g}",
        f".param vdd = {corner['vdd']:g} cl = {corner['cl']:g} vctrl_lo = {corner['vctrl_lo']:g} "
        f"vctrl_hi = {corner['vctrl_hi']:g} vctrl_n = {int(corner['vctrl_n'])}",
        f".param ibias = {ibias_ua:g}u c_fold_wiring = {wired['fold']:.6g} c_out_wiring = {wired['out']:.6g} "
        f"c_load_gate_wiring = {wired['load_gate']:.6g}",
    ]) + "\n"


def deck_text(netlists):
    try:
        lines = DECK.read_text().splitlines()
    except OSError as err:
        raise BenchError(f"can't read {DECK}: {err.strerror}") from None
    includes = ['.include "header.inc"'] + [f'.include "{path}"' for path in netlists]
    return "\n".join(lines[:1] + includes + lines[1:]) + "\n"


def emit_cells(core_sizes, quad_sizes, folder):
    """vga_quad and vga_core netlists of a pair of sizes files, written into folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return [emit.write("vga_quad", quad_sizes, folder / "vga_quad.spice"),
            emit.write("vga_core", core_sizes, folder / "vga_core.spice")]


def run_corner(corner, netlists, ibias_ua, il_target_ua, tail_ratio, wired, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.inc").write_text(header(corner, ibias_ua, wired))
    (folder / "refine.sp").write_text(deck_text([Path(path).resolve() for path in netlists]))
    shutil.copy(gmid.models_folder(gmid.KIT) / ".spiceinit", folder / ".spiceinit")
    env = dict(os.environ, PDK=gmid.KIT, OMP_NUM_THREADS="1")
    log = folder / "refine.log"
    try:
        done = subprocess.run(["ngspice", "-b", "refine.sp"], cwd=folder, capture_output=True, text=True, env=env,
                              timeout=RUN_LIMIT_S)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran past {RUN_LIMIT_S} s at {corner['name']} in {folder}, a hung run") from None
    log.write_text(done.stdout + done.stderr)
    errors = [line.strip() for line in (done.stdout + done.stderr).splitlines() if NGSPICE_ERROR.search(line)]
    if errors or done.returncode != 0:
        raise BenchError(f"ngspice failed at {corner['name']} (exit {done.returncode}): {(errors or ['no error line'])[0]}; see {log}")
    return reduce(done.stdout, corner, il_target_ua, tail_ratio * 2 * ibias_ua, f"{log}")


def _number(word, what):
    try:
        value = float(word)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise BenchError(f"{what} is {word!r}, not a finite number")
    return value


def reduce(text, corner, il_target_ua, i_b_ua, where):
    """One corner's rows 1 to 5, I_L against its target, eta, the lever and the headroom, from the deck's lines."""
    n = int(corner["vctrl_n"])
    limits = {name: corner[name] for name in AC.LIMIT_NAMES}
    steps_text = "\n".join(line for line in text.splitlines() if line.startswith("step ")) + "\n"
    try:
        steps, _ = AC.parse(steps_text + "chip first 0\nchip last 0\n", n)
        AC.check_grid(steps, corner["vctrl_lo"], corner["vctrl_hi"])
        rows = AC.figures(steps, limits, (0.0, 0.0))
    except AC.Invalid as err:
        raise BenchError(f"{where}: {err}") from None

    try:
        peaks = AC.peaks(text, n)
    except AC.Invalid as err:
        raise BenchError(f"{where}: {err}") from None
    headroom = {}
    shares = {}
    single = {}
    for line in text.splitlines():
        words = line.split()
        if line.startswith("headroom "):
            if len(words) != 2 + 2 * len(HEADROOM_WORDS) or words[2::2] != HEADROOM_WORDS:
                raise BenchError(f"{where}: unparsed headroom line {line.strip()!r}")
            headroom[int(_number(words[1], "a headroom step"))] = {key: _number(word, f"{key} in {where}")
                                                                  for key, word in zip(words[2::2], words[3::2])}
        elif line.startswith("load share "):
            if len(words) != 7 or words[3::2] != ["il_p_ua", "il_n_ua"]:
                raise BenchError(f"{where}: unparsed load line {line.strip()!r}")
            shares[words[2]] = (_number(words[4], f"il_p_ua in {where}"), _number(words[6], f"il_n_ua in {where}"))
        else:
            match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
            if match and match[1] in TOP_FIGURES:
                if match[1] in single:
                    raise BenchError(f"{where}: {match[1]} printed twice")
                single[match[1]] = _number(match[2], f"{match[1]} in {where}")
    if sorted(headroom) != list(range(1, n + 1)):
        raise BenchError(f"{where}: headroom lines for steps {sorted(headroom)}, not 1 to {n}")
    if sorted(shares) != ["0.98", "1.02"]:
        raise BenchError(f"{where}: load lines for shares {sorted(shares)}, not 0.98 and 1.02")
    missing = [name for name in TOP_FIGURES if name not in single]
    if missing:
        raise BenchError(f"{where}: no {', '.join(missing)}")

    loads = [value for pair in shares.values() for value in pair]
    first = headroom[1]
    return {
        "gain_max_db": rows["gain_max_db"], "gain_min_db": rows["gain_min_db"], "bw_min_mhz": rows["bw_min_mhz"],
        "bw_spread_pct": rows["bw_spread_pct"], "gain_polarity": rows["gain_polarity"],
        "noise_nv": single["vn_in_nv"], "supply_ma": max(step["idd_ma"] for step in headroom.values()),
        "cascode_mv": min(step["cascode_mv"] for step in headroom.values()),
        "tail_mv": min(step["tail_mv"] for step in headroom.values()),
        "load_mv": min(step["load_mv"] for step in headroom.values()),
        "peaking_db": max(peaks),
        "il_low_pct": 100 * (min(loads) / il_target_ua - 1), "il_high_pct": 100 * (max(loads) / il_target_ua - 1),
        "eta_top": single["eta_top"], "il_top_ua": single["il_top_ua"], "lever_top": single["lever_top"],
        "tail_net_lo_pct": 100 * (first["t1_ua"] - first["t2_ua"]) / i_b_ua,
    }


def conditions(core_sizes):
    try:
        data = json.loads(Path(core_sizes).read_text())
        found = data["conditions"]
        return float(found["ibias_ua"]), float(found["i_l_ua"]), int(found["tail_ratio"])
    except OSError as err:
        raise BenchError(f"can't read {core_sizes}: {err.strerror}") from None
    except (ValueError, KeyError, TypeError) as err:
        raise BenchError(f"{core_sizes}: no conditions ibias_ua, i_l_ua and tail_ratio ({err})") from None


def wiring(path=parasitics.PARASITICS):
    try:
        found = parasitics.wiring(path)
    except parasitics.InputError as err:
        raise BenchError(str(err)) from None
    return {"fold": found["fold"], "out": found["out"], "load_gate": found["load_gate"]}


def evaluate(core_sizes, quad_sizes, folder, limits=spec.LIMITS, jobs=2, wired=None):
    """Every corner of the specification on the schematic of a pair of sizes files, one ngspice run a corner."""
    folder = Path(folder)
    found = corners(limits)
    for name, (base, passives) in CROSSED.items():
        if base not in found:
            raise BenchError(f"the crossing {name} is taken from corner {base}, which the specification lacks")
        found[name] = {**found[base], **passives, "name": name}
    wired = wired or wiring()
    ibias_ua, il_ua, tail_ratio = conditions(core_sizes)
    netlists = emit_cells(core_sizes, quad_sizes, folder / "cells")
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {name: pool.submit(run_corner, corner, netlists, ibias_ua, il_ua, tail_ratio, wired, folder / name)
                   for name, corner in found.items()}
        return {name: future.result() for name, future in futures.items()}
