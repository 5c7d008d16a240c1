import math
from pathlib import Path

from .files import read_toml
from .gmid import BOLTZMANN

ROOT = Path(__file__).resolve().parent.parent
INPUTS = ROOT / "tests" / "cases" / "paper_inputs.toml"
NEEDED = ("iip3_dbm", "nf_db", "temp_c", "vdd_v", "gain_span_db", "source_ohm", "un_cox_ua_per_v2")
PAPER = ("i_b_ma", "w_over_l", "table1_w_um", "table1_l_um")


class PaperError(Exception):
    pass


def read_inputs(path=INPUTS):
    path = Path(path)
    data = read_toml(path, PaperError)
    values = {}
    for group, names in (("inputs", NEEDED), ("paper", PAPER)):
        entries = data.get(group)
        if not isinstance(entries, dict):
            raise PaperError(f"{path}: no [{group}] table")
        unknown = set(entries) - set(names)
        if unknown:
            raise PaperError(f"{path}: unknown {group} {', '.join(sorted(unknown))}")
        for name in names:
            entry = entries.get(name)
            if not isinstance(entry, dict):
                raise PaperError(f"{path}: {group}.{name} is missing")
            value = entry.get("value")
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise PaperError(f"{path}: {group}.{name} has no numeric value")
            sourced = isinstance(entry.get("source"), str) and isinstance(entry.get("quote"), str)
            assumed = isinstance(entry.get("assumed"), str) and entry["assumed"].strip()
            if sourced == bool(assumed):
                raise PaperError(f"{path}: {group}.{name} must give either a source with its quote or the reason it is assumed")
            values[name] = float(value)
    for name in ("nf_db", "source_ohm", "un_cox_ua_per_v2", "gain_span_db", "i_b_ma", "w_over_l", "table1_w_um", "table1_l_um"):
        if values[name] <= 0:
            raise PaperError(f"{path}: {name} must be positive, not {values[name]:g}")
    if values["temp_c"] <= -273.15:
        raise PaperError(f"{path}: temp_c {values['temp_c']:g} is below absolute zero")
    return values


def square_law(values):
    """The VGA paper's Section 3 procedure on its own inputs."""
    kt = BOLTZMANN * (values["temp_c"] + 273.15)
    source = values["source_ohm"]

    # Eq. (9): IIP3 at minimum gain as an rms voltage across the source
    iip3_vrms = math.sqrt(1e-3 * 10 ** (values["iip3_dbm"] / 10) * source)
    vdsat = iip3_vrms / 3.3

    # Eq. (10), with the input noise that the noise figure allows at maximum gain
    vn2 = (10 ** (values["nf_db"] / 10) - 1) * 4 * kt * source
    gm12 = 32 * kt / vn2

    # Eq. (8a) at minimum gain gives beta = I_B / (2 V_DSAT^2); Eq. (5) with Eq. (8b) at maximum
    # gain gives g_m1,2 = sqrt(2 beta I_B) = I_B / V_DSAT
    i_b = gm12 * vdsat
    beta = i_b / (2 * vdsat ** 2)
    w_over_l = 2 * beta / (values["un_cox_ua_per_v2"] * 1e-6)

    # Eq. (7) with I_EXPmax = I_B: K_max / K_min = I_B / I_EXPmin
    i_expmin = i_b / 10 ** (values["gain_span_db"] / 20)

    table1 = values["table1_w_um"] / values["table1_l_um"]
    return {
        "iip3_vrms_v": iip3_vrms,
        "vdsat_v": vdsat,
        "vn_in_nv": math.sqrt(vn2) * 1e9,
        "gm12_ms": gm12 * 1e3,
        "i_b_ma": i_b * 1e3,
        "i_b_paper_ma": values["i_b_ma"],
        "i_b_ratio": i_b * 1e3 / values["i_b_ma"],
        "w_over_l": w_over_l,
        "w_over_l_paper": values["w_over_l"],
        "w_over_l_ratio": w_over_l / values["w_over_l"],
        "table1_w_over_l": table1,
        "table1_over_text_ratio": table1 / values["w_over_l"],
        "i_expmin_ua": i_expmin * 1e6,
    }


def report(values, figures):
    return "\n".join([
        f"katis paper: square law on the VGA paper's inputs, IIP3 {values['iip3_dbm']:g} dBm and NF {values['nf_db']:g} dB "
        f"re {values['source_ohm']:g} ohm at {values['temp_c']:g} C; gates nothing",
        f"iip3_vrms_v = {figures['iip3_vrms_v']:.4f}",
        f"vdsat_v = {figures['vdsat_v']:.4f}",
        f"vn_in_nv = {figures['vn_in_nv']:.3f}",
        f"gm12_ms = {figures['gm12_ms']:.3f}",
        f"i_b_ma = {figures['i_b_ma']:.3f}",
        f"i_b_paper_ma = {figures['i_b_paper_ma']:g}",
        f"i_b_ratio = {figures['i_b_ratio']:.3f}",
        f"w_over_l = {figures['w_over_l']:.1f}",
        f"w_over_l_paper = {figures['w_over_l_paper']:g}",
        f"w_over_l_ratio = {figures['w_over_l_ratio']:.3f}",
        f"table1_w_over_l = {figures['table1_w_over_l']:.2f}",
        f"table1_over_text_ratio = {figures['table1_over_text_ratio']:.3f}",
        f"i_expmin_ua = {figures['i_expmin_ua']:.2f}",
    ])
