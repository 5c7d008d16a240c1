import math
from pathlib import Path

from . import emit, gmid, sizes
from .files import read_toml

ROOT = Path(__file__).resolve().parent.parent
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"

# the layout's arrays fix each device's fingers, so every current is a fixed multiple of ibias
# (I_B = 40 ibias, I_L = I_Bref = 2 ibias) and only finger widths and lengths are free
FINGERS = {
    "MB0": 2, "MNB": 2, "MNL": 1, "M11": 2, "M12": 4, "M11L": 1, "M12L": 2, "M5B": 80, "M5L": 4,
    "M6B": 80, "M6L": 4, "M7": 8, "M8": 8, "M9": 2, "M10": 2, "MPT1": 4, "MPT1C": 8, "MPT2": 4,
    "MPT2C": 8, "MTD1": 2, "MTD2": 2, "MT1": 40, "MT2": 40,
    "MAT1": 1, "MAS1": 2, "MAR1": 2, "MAD1": 2, "MAO1": 2, "MAT2": 1, "MAS2": 2, "MAR2": 2, "MAD2": 2, "MAO2": 2,
}
QUAD_FINGERS = 8
FAMILIES = {
    "nmirror": ("MB0", "MNB", "MNL"),
    "psource": ("M11", "M5B", "M6B", "MPT1", "MPT2", "M11L", "M5L", "M6L"),
    "pcascode": ("M12", "M12L", "M7", "M8", "MPT1C", "MPT2C"),
    "tail": ("MTD1", "MTD2", "MT1", "MT2"),
    "load": ("M9", "M10"),
    "amp_tail": ("MAT1", "MAT2"),
    "amp_pair": ("MAS1", "MAR1", "MAS2", "MAR2"),
    "amp_load": ("MAD1", "MAO1", "MAD2", "MAO2"),
}
# per finger at ibias = 20 uA: width and length, and current in units of ibias
FAMILY_DENSITY = {
    "nmirror": {"w_um": 3.0, "l_um": 2.0, "per_finger": 0.5,
                "reason": "3.3 uA/um at L = 2 um, in strong inversion: at the first sizes' 2.5 uA/um and L = 1 um, DIBL let MNB's drain voltage raise I_PB by 13 % at ff_hv_hot; 3 um is the narrowest finger that holds the array's four tracks"},
    "psource": {"w_um": 8.0, "l_um": 1.0, "per_finger": 0.5,
                "reason": "the first sizes' 1.25 uA/um at L = 1 um, whose V_SD headroom under I_PB R_B was checked at ss_lv_cold"},
    "pcascode": {"w_um": 8.0, "l_um": 0.5, "per_finger": 0.25,
                 "reason": "the first sizes' 0.625 uA/um at L = 0.5 um: gm7 near its most for I_L, and M12, M7 and MPT1C at one density"},
    "tail": {"w_um": 4.0, "l_um": 2.0, "per_finger": 1.0,
             "reason": "the first sizes' 5 uA/um at L = 2 um, whose area meets tail_match"},
}
FIRST_IBIAS = 20e-6
TAIL_RATIO = 20               # I_B over I_Bref
I_B_PER_IBIAS = 40
I_L_PER_IBIAS = 2
I_BREF_PER_IBIAS = 2
STAND_IN = {"share_top": 0.8125, "span_db": 30.0, "budget_a": 0.329e-3}   # I_EXP at vctrl_hi over I_Bref
# each tail reference's amplifier (issue 18): its tail is a copy of M11 at this share of ibias, its
# PMOS pair runs in weak inversion for the least V_SG under the port's highest voltage, and its
# NMOS mirror is long and narrow so that gt swings over the tails' whole gate range
AMP_TAIL_PER_IBIAS = 0.025
AMP_PAIR = {"w_um": 4.0, "l_um": 2.0}      # a finger
AMP_LOAD = {"w_um": 0.5, "l_um": 4.0}      # a finger
# the loop's compensation: C_c from the port to gt splits the poles so that the second pole, gm_d over
# the gate node's capacitance, lies POLE_SPLIT times the unity gain gm_a / C_c out; R_z = 1 / gm_d
# puts the zero that C_c makes across the reference at infinity. At 5 the extracted loop kept only
# 47 degrees at ss_lv_cold's top step (69 on the schematic), because the gate network's resistance
# and the ports' wiring add phase that the two poles leave out, so the split is doubled
POLE_SPLIT = 10.0
CMIM_MIN_SIDE_UM = 5.0
VCM = 0.9
R_B_DROP = 0.26               # I_PB R_B, the wide-swing source-drain allowance of M11 and M5
RPPD_OHM_PER_SQ = 260.0
RPPD_W_UM = 0.5

L1_CHOICES = (0.35, 0.5, 0.7)
VDSAT_STEP = 0.02
GAIN_MARGIN_DB = 1.0
MARGIN = 0.10
HEADROOM_V = 0.05             # the tail's, at ss_lv_cold (architecture 3.1); M1 only has to stay saturated
# row 3 is held to half its limit, the first sizes' own reading: the end-step estimate read 10.0 %
# for the first sizes' quad and load (measured 8.8 % over nine steps) and 14.0 % for the procedure's
# first result at L1 = 0.35 um (measured 21.3 %), so past the first sizes' value it runs low
SPREAD_SHARE = 0.5
# wiring of the first layout, from the report "vga_core after layout and RC extraction"
WIRING_F = {"fold": 157e-15, "out": 34e-15}


class SizeError(Exception):
    pass


def limits(path=gmid.LIMITS):
    """The binding rows that the procedure meets, and the stretch row of Eq. (9)."""
    spec = read_toml(path, SizeError)
    rows = {row.get("name"): row for row in spec.get("spec", [])}
    wanted = {"gain_max": "min", "gain_min": "max", "bw_min": "min", "bw_spread": "max", "noise_in": "max",
              "supply_current": "max", "iip3_min_gain": "min"}
    found = {}
    for name, bound in wanted.items():
        if name not in rows or not isinstance(rows[name].get(bound), (int, float)):
            raise SizeError(f"{path}: row {name} with a {bound} is missing")
        found[name] = float(rows[name][bound])
    corners = {}
    for corner in spec.get("corner", []):
        try:
            corners[corner["name"]] = float(corner["params"]["cl"])
        except (KeyError, TypeError, ValueError):
            raise SizeError(f"{path}: corner {corner.get('name')!r} lacks params.cl") from None
    found["cl_f"] = corners
    return found


# demands

def vdsat_from_iip3(iip3_dbm, source_ohm=50.0):
    """Eq. (9): V_DSAT = IIP3_rms / 3.3, IIP3 taken re the source resistance."""
    return math.sqrt(1e-3 * 10 ** (iip3_dbm / 10) * source_ohm) / 3.3


def iip3_from_vdsat(vdsat, source_ohm=50.0):
    return 10 * math.log10((3.3 * vdsat) ** 2 / source_ohm / 1e-3)


def gm_for_noise(vn_nv, temp_c):
    """Eq. (10): V_inN^2 = 32 kT / g_m1,2 at maximum gain."""
    return 32 * gmid.BOLTZMANN * (temp_c + 273.15) / (vn_nv * 1e-9) ** 2


def greatest(demands):
    """The demand that sets a quantity: the greatest, with its name."""
    if not demands:
        raise SizeError("no demand to choose from")
    for name, value in demands.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
            raise SizeError(f"demand {name} is {value!r}, not a number")
    name = max(demands, key=lambda key: demands[key])
    return name, demands[name]


# operating point from the tables

class Corner:
    def __init__(self, name, root=gmid.TABLES, limits_path=gmid.LIMITS):
        _, corners = gmid.locked_corners(limits_path)
        if name not in corners:
            raise SizeError(f"unknown corner {name!r}")
        self.name = name
        self.vdd = corners[name]["vdd"]
        self.temp_c = corners[name]["temp"]
        spec = {corner["name"]: corner for corner in read_toml(limits_path, SizeError).get("corner", [])}
        self.res = spec[name].get("res", "typ")
        self.rppd_ohm_per_sq = rppd_sheet(self.res)
        try:
            self.n = gmid.load(name, NMOS, root, limits_path)
            self.p = gmid.load(name, PMOS, root, limits_path)
        except gmid.TableError as err:
            raise SizeError(str(err)) from None


def kit_corner_param(library, section, name):
    """A .param of one section of a corner library of the kit's models (cornerRES.lib, cornerCAP.lib)."""
    folder = gmid.models_folder(gmid.KIT) / "models"
    text = (folder / library).read_text()
    marker = f".LIB {section}\n"
    start = text.find(marker)
    if start < 0:
        raise SizeError(f"{library} has no section {section}")
    for line in text[start + len(marker):text.find(".ENDL", start)].splitlines():
        parts = line.replace("=", " ").split()
        if parts[:2] == [".param", name]:
            return float(parts[2])
    raise SizeError(f"{library} section {section} sets no {name}")


def rppd_sheet(res):
    """Sheet resistance of rppd in the kit's resistor corner."""
    return kit_corner_param("cornerRES.lib", f"res_{res}", "rsh_rppd")


def _device(table, current, width_um, l_um, vds, vsb):
    # a device with no drain voltage carries no current, so the solve starts 10 mV into triode;
    # the early iterations of a node can overshoot the table, so they are held at its edges
    vds = min(max(vds, 0.01), table.axes["vds_v"][-1])
    vsb = min(max(vsb, 0.0), table.axes["vsb_v"][-1])
    point = table.at_current_density(current / width_um, l_um, vds, vsb)
    scaled = {key: point[key] * width_um for key in ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "sid")}
    return {**point, **scaled, "vds_v": vds, "vsb_v": vsb}


def family_widths(ibias):
    """Finger width of each fixed-density family at this ibias, on the 5 nm grid."""
    scale = ibias / FIRST_IBIAS
    return {family: on_grid(first["w_um"] * scale) for family, first in FAMILY_DENSITY.items()}


def _scaled(device, fingers):
    keys = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "sid")
    return {key: value * fingers if key in keys else value for key, value in device.items()}


def _cached(corner, key, work):
    cache = corner.__dict__.setdefault("cache", {})
    if key not in cache:
        cache[key] = work()
    return cache[key]


def _currents(corner, ibias, w1_um, l1_um, step):
    """Branch currents and node voltages at one step, with every mirror at its own drain voltage
    (the tables' gds is what turns a small ratio error into a large change of I_L, finding 1)."""
    n, p = corner.n, corner.p
    widths = family_widths(ibias)
    fam = FAMILY_DENSITY
    wn, ln = widths["nmirror"], fam["nmirror"]["l_um"]
    wp, lp = widths["psource"], fam["psource"]["l_um"]
    wc, lc = widths["pcascode"], fam["pcascode"]["l_um"]
    wt, lt = widths["tail"], fam["tail"]["l_um"]
    # R_B is drawn for R_B_DROP at the typical sheet resistance and follows the corner's
    r_b = R_B_DROP / ibias * corner.rppd_ohm_per_sq / RPPD_OHM_PER_SQ
    vdd = corner.vdd

    def vgs(table, current, width, length, vds, vsb=0.0):
        return _device(table, current, width, length, vds, vsb)["vgs_v"]

    def current(table, gate, width, length, vds, vsb=0.0):
        vds = min(max(vds, 0.0), table.axes["vds_v"][-1])
        vsb = min(max(vsb, 0.0), table.axes["vsb_v"][-1])
        return table.value("id", length, gate, vds, vsb) * width

    # input mirror and the two legs of the PMOS reference
    vgs_b0 = 0.5
    for _ in range(4):
        vgs_b0 = vgs(n, ibias / 2, wn, ln, vgs_b0)
    i_pb, i_pl, vsd11, vsd11l = ibias, ibias / 2, R_B_DROP, R_B_DROP
    for _ in range(8):
        vsg11 = vgs(p, i_pb / 2, wp, lp, vsd11)
        vbp2 = vdd - vsg11 - r_b * i_pb
        vsg12 = vgs(p, i_pb / 4, wc, lc, vsg11 - vsd11 + r_b * i_pb, vsd11)
        vsd11 = vdd - (vbp2 + vsg12)
        i_pb = 2 * current(n, vgs_b0, wn, ln, vbp2)
        vsg11l = vgs(p, i_pl, wp, lp, vsd11l)
        vsg12l = vgs(p, i_pl / 2, wc, lc, vsg11l - vsd11l, vsd11l)
        vsd11l = vdd - (vbp2 + vsg12l)
        i_pl = current(n, vgs_b0, wn, ln, vdd - vsg11l)

    # fold sources, tail feeders, tails and the quad
    share = STAND_IN["share_top"] * (1 if step == "top" else 10 ** (-STAND_IN["span_db"] / 20))
    i_exp_port = share * I_BREF_PER_IBIAS * ibias
    # each amplifier holds its reference's drain at the tail node, so the tails are exact copies
    ratio = FINGERS["MT1"] / FINGERS["MTD1"]
    i_l, v_fold, i_bref = I_L_PER_IBIAS * ibias, vdd - R_B_DROP, I_BREF_PER_IBIAS * ibias
    v_tails, tails, refs = [0.45, 0.45], [0.0, 0.0], [0.0, 0.0]
    for _ in range(4):
        v_fold = vbp2 + vgs(p, max(i_l, 1e-9) / FINGERS["M7"], wc, lc, v_fold - 0.4, vdd - v_fold)
        v_xt = vbp2 + vgs(p, i_bref / FINGERS["MPT1C"], wc, lc, v_fold - 0.5, vdd - v_fold)
        i_bref = FINGERS["MPT1"] * current(p, vsg11, wp, lp, vdd - v_xt)
        for index, i_ref in enumerate((i_bref + i_exp_port, i_bref - i_exp_port)):
            refs[index] = i_ref
            tails[index] = ratio * i_ref
            v_tails[index] = VCM - vgs(n, tails[index] / 2, w1_um, l1_um, v_fold - v_tails[index], v_tails[index])
        i_5 = (FINGERS["M5B"] * current(p, vsg11, wp, lp, vdd - v_fold)
               + FINGERS["M5L"] * current(p, vsg11l, wp, lp, vdd - v_fold))
        i_l = i_5 - (tails[0] + tails[1]) / 2
    i_amp = AMP_TAIL_PER_IBIAS * ibias
    supply = ibias + i_pb + i_pl + 2 * i_bref + 2 * i_5 + 2 * i_amp + (i_exp_port if step == "top" else 0.0)
    return {"i_pb": i_pb, "i_pl": i_pl, "i_bref": i_bref, "i_5": i_5, "i_l": i_l, "tails": tuple(tails),
            "refs": tuple(refs), "i_amp": i_amp, "v_fold": v_fold, "vsd5": vdd - v_fold,
            "v_tails": tuple(v_tails), "vsg11": vsg11, "supply_a": supply}


def _output(corner, ibias, i_l, w9_um, l9_um, v_fold):
    """The diode load at I_L and the cascode M7 above it."""
    if i_l <= 0:
        raise gmid.TableError(f"the load current is {i_l * 1e6:.1f} uA: the tails take all of M5's current")
    v_out = 0.5
    for _ in range(4):
        m9 = _device(corner.n, i_l / FINGERS["M9"], w9_um / FINGERS["M9"], l9_um, v_out, 0.0)
        v_out = m9["vgs_v"]
    vsd5 = corner.vdd - v_fold
    m7 = _device(corner.p, i_l / FINGERS["M7"], family_widths(ibias)["pcascode"], FAMILY_DENSITY["pcascode"]["l_um"],
                 v_fold - v_out, vsd5)
    return {"v_out": v_out, "m9": _scaled(m9, FINGERS["M9"]), "m7": _scaled(m7, FINGERS["M7"])}


def _quad(corner, ibias, w1_um, l1_um, flow):
    """M1, M3, the fold sources and tail 1 at the currents that the mirrors give."""
    v_fold = flow["v_fold"]
    devices = {}
    for name, index in (("m1", 0), ("m3", 1)):
        v_tail = flow["v_tails"][index]
        devices[name] = {**_device(corner.n, flow["tails"][index] / 2, w1_um, l1_um, v_fold - v_tail, v_tail),
                         "v_tail": v_tail}
    widths = family_widths(ibias)
    source = FAMILY_DENSITY["psource"]
    fingers = FINGERS["M5B"] + FINGERS["M5L"]
    m5 = _device(corner.p, flow["i_5"] / fingers, widths["psource"], source["l_um"], flow["vsd5"], 0.0)
    devices["m5"] = _scaled(m5, fingers)
    tail = FAMILY_DENSITY["tail"]
    devices["mt1"] = _device(corner.n, flow["tails"][0] / FINGERS["MT1"], widths["tail"], tail["l_um"],
                             devices["m1"]["v_tail"], 0.0)
    return devices


def operating_point(corner, design, step):
    """Currents, voltages and small-signal figures of one half of the core at one gain step."""
    ibias = design["ibias"]
    flow = _cached(corner, ("flow", ibias, design["w1_um"], design["l1_um"], step),
                   lambda: _currents(corner, ibias, design["w1_um"], design["l1_um"], step))
    quad = _cached(corner, ("quad", ibias, design["w1_um"], design["l1_um"], step),
                   lambda: _quad(corner, ibias, design["w1_um"], design["l1_um"], flow))
    output = _cached(corner, ("output", ibias, design["w9_um"], design["l9_um"], design["w1_um"], design["l1_um"], step),
                     lambda: _output(corner, ibias, flow["i_l"], design["w9_um"], design["l9_um"], flow["v_fold"]))
    return {"flow": flow, "i_l": flow["i_l"], "vsd5": flow["vsd5"], "v_fold": flow["v_fold"], "v_out": output["v_out"],
            "m1": quad["m1"], "m3": quad["m3"], "m5": quad["m5"], "m7": output["m7"], "m9": output["m9"],
            "mt1": quad["mt1"]}


def two_pole_bandwidth(first, second):
    """-3 dB frequency of two real poles: (1 + (f/p1)^2)(1 + (f/p2)^2) = 2."""
    total = first ** 2 + second ** 2
    return math.sqrt((math.sqrt(total ** 2 + 4 * first ** 2 * second ** 2) - total) / 2)


def components(corner, design):
    """Conductances and device capacitances of one corner at both steps; they scale with ibias."""
    parts = {}
    for step in ("top", "bottom"):
        op = operating_point(corner, design, step)
        m1, m3, m5, m7, m9 = op["m1"], op["m3"], op["m5"], op["m7"], op["m9"]
        g_fold = m1["gds"] + m3["gds"] + m5["gds"]
        g_cascode = m7["gm"] + m7["gmb"]
        parts[step] = {
            "op": op, "g_fold": g_fold, "g_cascode": g_cascode, "eta": g_cascode / (g_cascode + g_fold),
            "gm_eff": m1["gm"] - m3["gm"], "g_out": m9["gm"] + m9["gds"],
            "c_out_devices": m9["cgg"] + m9["cdd"] - 2 * m9["cgd"] + m7["cdd"],
            "c_fold_devices": m1["cdd"] + m3["cdd"] + m5["cdd"] + m7["cgs"] + (m7["cdd"] - m7["cgd"]),
            "s_fold": m1["sid"] + m3["sid"] + m5["sid"], "s_out": m9["sid"], "s_cascode": m7["sid"],
        }
    parts["ibias"] = design["ibias"]
    parts["supply_a"] = operating_point(corner, design, "top")["flow"]["supply_a"]
    return parts


def figures(parts, ibias, cl_f, wiring=WIRING_F):
    """Rows 1, 2, 4 and 5 at one corner for a design scaled to another ibias at the same densities."""
    scale = ibias / parts["ibias"]
    result = {}
    for step in ("top", "bottom"):
        part = parts[step]
        gain = part["eta"] * part["gm_eff"] / part["g_out"]
        c_out = cl_f + wiring["out"] + part["c_out_devices"] * scale
        c_fold = wiring["fold"] + part["c_fold_devices"] * scale
        f_out = part["g_out"] * scale / (2 * math.pi * c_out)
        f_fold = (part["g_cascode"] + part["g_fold"]) * scale / (2 * math.pi * c_fold)
        result[step] = {"gain": gain, "f_out": f_out, "f_fold": f_fold, "bw_hz": two_pole_bandwidth(f_out, f_fold),
                        "c_out": c_out, "c_fold": c_fold, "eta": part["eta"]}
    top = parts["top"]
    eta = top["eta"]
    s_total = top["s_fold"] + (top["s_out"] + top["s_cascode"] * (1 - eta) ** 2) / eta ** 2
    result["noise_nv"] = math.sqrt(2 * s_total * scale) / (top["gm_eff"] * scale) * 1e9
    result["gain_max_db"] = 20 * math.log10(abs(result["top"]["gain"]))
    result["gain_min_db"] = 20 * math.log10(abs(result["bottom"]["gain"]))
    result["gain_min_sign"] = 1 if result["bottom"]["gain"] > 0 else -1
    result["bw_min_mhz"] = min(result["top"]["bw_hz"], result["bottom"]["bw_hz"]) / 1e6
    top_bw, bottom_bw = result["top"]["bw_hz"], result["bottom"]["bw_hz"]
    # the gain steps are equal in dB, so most of them sit near the bottom one: the median is taken there
    result["bw_spread_pct"] = abs(top_bw - bottom_bw) / min(top_bw, bottom_bw) * 100
    result["supply_ma"] = (parts["supply_a"] * scale + STAND_IN["budget_a"]) * 1e3
    return result


def predict(corner, design, cl_f, wiring=WIRING_F):
    return figures(components(corner, design), design["ibias"], cl_f, wiring)


# the procedure

def design_from_sizes(core_path=ROOT / "design" / "vga_core.sizes.json", quad_path=ROOT / "design" / "vga_quad.sizes.json"):
    """The model's view of committed sizes: ibias, the quad and the load."""
    core, quad = sizes.load_core(core_path), sizes.load(quad_path)
    ibias = core["conditions"]["ibias_ua"] * 1e-6
    return {"ibias": ibias, "w1_um": quad["devices"]["M1"]["w_um"], "l1_um": quad["devices"]["M1"]["l_um"],
            "w9_um": core["devices"]["M9"]["w_um"], "l9_um": core["devices"]["M9"]["l_um"], "r_b_ohm": R_B_DROP / ibias}


def design_for(ibias, l1_um, w1_per_ibias, w9_per_ibias, l9_um=0.5):
    return {"ibias": ibias, "w1_um": w1_per_ibias * ibias, "l1_um": l1_um, "w9_um": w9_per_ibias * ibias,
            "l9_um": l9_um, "r_b_ohm": R_B_DROP / ibias}


GM_ID9_CHOICES = tuple(range(5, 21))
REFERENCE_IBIAS = 20e-6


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
    def __init__(self, l1_um, vdsat_v, gm_id9, w1_per_ibias, w9_per_ibias):
        self.l1_um, self.vdsat_v, self.gm_id9 = l1_um, vdsat_v, gm_id9
        self.w1_per_ibias, self.w9_per_ibias = w1_per_ibias, w9_per_ibias

    def design(self, ibias):
        return design_for(ibias, self.l1_um, self.w1_per_ibias, self.w9_per_ibias)


def _sweep_density(table, gm_id, l_um, vds, vsb):
    try:
        return table.at_gm_id(gm_id, l_um, vds, vsb)["id_per_um"]
    except gmid.TableError:
        return None


def candidates(tt, goals, l1_choices=L1_CHOICES, gm_id9_choices=GM_ID9_CHOICES):
    """Quad and load shapes, Eq. (9)'s V_DSAT first and lower ones after it, each at tt."""
    found = []
    for l1 in l1_choices:
        vdsat = goals["vdsat_eq9_v"]
        while vdsat >= 0.08 - 1e-9:
            # V_DSAT = 2 I_D / g_m at minimum gain, where M1 carries I_B / 2 (Eq. (8a))
            density1 = _sweep_density(tt.n, 2 / vdsat, l1, 0.4, 0.45)
            if density1:
                w1 = (I_B_PER_IBIAS / 2) / density1
                for gm_id9 in gm_id9_choices:
                    density9 = _sweep_density(tt.n, float(gm_id9), 0.5, 0.4, 0.0)
                    if density9:
                        found.append(Candidate(l1, round(vdsat, 4), gm_id9, w1, (I_L_PER_IBIAS / 2) / density9))
            vdsat -= VDSAT_STEP
    return found


def assess(corners, cl_f, goals, candidate, wiring=WIRING_F):
    """The ibias that rows 2 and 4 demand of a candidate, and whether rows 1, 5 and the headroom allow it."""
    reference = candidate.design(REFERENCE_IBIAS)
    try:
        parts = {name: components(corner, reference) for name, corner in corners.items()}
    except gmid.TableError as err:
        return {"candidate": candidate, "shortfalls": [f"no operating point ({err})"], "score": -math.inf}
    per_ibias = max(part["supply_a"] / part["ibias"] for part in parts.values())
    ibias_cap = (goals["supply_ma"] * 1e-3 - STAND_IN["budget_a"]) / per_ibias

    def rows_at(ibias):
        return {name: figures(parts[name], ibias, cl_f[name], wiring) for name in corners}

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
            "tail_headroom": tail, "m1_headroom": m1, "spread": spread, "shortfalls": shortfalls, "score": score}


def headroom(op):
    """Tail and M1 saturation margins at the top step, against the model's own saturation voltage."""
    return {"tail_v": op["mt1"]["vds_v"] - op["mt1"]["vdss"], "m1_v": op["m1"]["vds_v"] - op["m1"]["vdss"]}


SCORE_TIE = 0.02


# the tail references' amplifiers and their loops

def amp_tail_finger(ibias):
    """MATk: a copy of M11's finger at AMP_TAIL_PER_IBIAS of ibias, on the grid."""
    per_finger = FAMILY_DENSITY["psource"]["per_finger"]
    return on_grid(family_widths(ibias)["psource"] * AMP_TAIL_PER_IBIAS / per_finger)


def cmim_area_cap(case="typ"):
    """cmim's capacitance in F/um^2 in the kit's capacitor corner: cmim_core takes its sides in um."""
    return kit_corner_param("cornerCAP.lib", f"cap_{case}", "cap_carea")


def loop_parts(corner, design):
    """One corner's reference loop at the top step, where tail 2's reference carries its least current:
    the amplifier's gm, the reference's gm, the gate node's capacitance and the amplifier's headroom."""
    op = operating_point(corner, design, "top")
    flow = op["flow"]
    n, p = corner.n, corner.p
    wt, lt = family_widths(design["ibias"])["tail"], FAMILY_DENSITY["tail"]["l_um"]
    i_ref = min(flow["refs"])
    index = flow["refs"].index(i_ref)
    v_port = flow["v_tails"][index]
    ratio = FINGERS["MT1"] / FINGERS["MTD1"]
    mtd = _scaled(_device(n, i_ref / FINGERS["MTD1"], wt, lt, v_port, 0.0), FINGERS["MTD1"])
    mt = _scaled(_device(n, ratio * i_ref / FINGERS["MT1"], wt, lt, v_port, 0.0), FINGERS["MT1"])
    i_half = flow["i_amp"] / 2
    # the tables stop at L = 2 um: the load's V_GS is read there at the same W / L, which sets MAS's V_SD only
    l_table = min(AMP_LOAD["l_um"], max(n.axes["l_um"]))
    load = _device(n, i_half / FINGERS["MAD1"], AMP_LOAD["w_um"] * l_table / AMP_LOAD["l_um"], l_table, 0.3, 0.0)
    vsg, vsb = 0.4, 0.0
    for _ in range(4):
        pair = _device(p, i_half / FINGERS["MAS1"], AMP_PAIR["w_um"], AMP_PAIR["l_um"],
                       max(v_port + vsg - load["vgs_v"], 0.05), vsb)
        vsg = pair["vgs_v"]
        vsb = max(corner.vdd - v_port - vsg, 0.0)
    pair = _scaled(pair, FINGERS["MAS1"])
    tail = _device(p, flow["i_amp"], amp_tail_finger(design["ibias"]), FAMILY_DENSITY["psource"]["l_um"],
                   max(corner.vdd - v_port - vsg, 0.01), 0.0)
    return {"i_ref": i_ref, "v_port": v_port, "gm_a": pair["gm"], "gm_d": mtd["gm"], "c_g": mtd["cgg"] + mt["cgg"],
            "vsg_pair": vsg, "vsd_tail": corner.vdd - v_port - vsg, "vdsat_tail": tail["vdss"]}


def reference_loop(corners, design):
    """C_c and R_z of the reference loops: C_c = POLE_SPLIT gm_a C_g / gm_d at the corner that asks most,
    R_z = 1 / gm_d at the least gm_d; each corner's unity gain and second pole with them."""
    parts = {name: loop_parts(corner, design) for name, corner in corners.items()}
    c_c, c_corner = max((POLE_SPLIT * part["gm_a"] * part["c_g"] / part["gm_d"], name) for name, part in parts.items())
    gm_d, r_corner = min((part["gm_d"], name) for name, part in parts.items())
    area = cmim_area_cap()
    side = max(on_grid(math.sqrt(c_c / area)), CMIM_MIN_SIDE_UM)
    r_z = 1 / gm_d
    squares = r_z / RPPD_OHM_PER_SQ
    drawn_c = side ** 2 * area
    for part in parts.values():
        part["f_unity_hz"] = part["gm_a"] / (2 * math.pi * drawn_c)
        part["f_second_hz"] = part["gm_d"] / (2 * math.pi * part["c_g"])
        part["phase_margin_deg"] = 90 - math.degrees(math.atan(part["f_unity_hz"] / part["f_second_hz"]))
    return {"c_c_f": c_c, "c_corner": c_corner, "side_um": side, "drawn_c_f": drawn_c, "r_z_ohm": r_z,
            "r_corner": r_corner, "rz_l_um": on_grid(squares * RPPD_W_UM), "squares": squares, "parts": parts}


def choose(assessed):
    """Binding rows first: the largest V_DSAT (Eq. (9)) that meets every binding row, then the least
    current. Where none meets them all, the candidates within 2 % of the best shared margin of rows 1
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
                   key=lambda entry: entry["ibias"]), True
    best = max(entry["score"] for entry in usable)
    near = [entry for entry in usable if entry["score"] >= (1 - SCORE_TIE) * best]
    return max(near, key=lambda entry: (entry["candidate"].vdsat_v, -entry["candidate"].w1_per_ibias)), False


# what the procedure writes

CORE_ORDER = tuple(emit.CORE_NETS)
MODELS = {name: PMOS if nets[3] == "vdd" else NMOS for name, nets in emit.CORE_NETS.items()}


def on_grid(value_um):
    return round(value_um / sizes.GRID_UM) * sizes.GRID_UM


def ibias_uA(design):
    return design["ibias"] * 1e6


def settle(entry):
    """Round the chosen candidate onto the layout grid; ibias is taken down to 0.1 uA so that row 5 keeps its margin."""
    candidate = entry["candidate"]
    ibias = math.floor(entry["ibias"] * 1e7) / 1e7
    w1_finger = on_grid(candidate.w1_per_ibias * ibias / QUAD_FINGERS)
    w9_finger = on_grid(candidate.w9_per_ibias * ibias / FINGERS["M9"])
    return {"ibias": ibias, "w1_um": w1_finger * QUAD_FINGERS, "l1_um": candidate.l1_um,
            "w9_um": w9_finger * FINGERS["M9"], "l9_um": 0.5, "r_b_ohm": R_B_DROP / ibias,
            "w1_finger_um": w1_finger, "w9_finger_um": w9_finger}


def device_sizes(design, entry, goals):
    """Every device of vga_core with the equation, row and corner that set it."""
    candidate = entry["candidate"]
    widths = family_widths(design["ibias"])
    ibias_ua = design["ibias"] * 1e6
    setter = entry["setter"] if not any(s.startswith("row 5") for s in entry["shortfalls"]) else "row 5 (supply_current)"
    current = f"ibias = {ibias_ua:.1f} uA, set by {setter}"
    sizes = {}
    loop = design["loop"]
    least = loop["parts"][loop["c_corner"]]
    family_of = {device: family for family, devices in FAMILIES.items() for device in devices}
    for name in CORE_ORDER:
        family = family_of[name]
        fingers = FINGERS[name]
        if family in FAMILY_DENSITY:
            rule = FAMILY_DENSITY[family]
            w, l = widths[family] * fingers, rule["l_um"]
            reason = (f"{fingers} finger{'s' if fingers > 1 else ''} of {widths[family]:g} um by {l:g} um at "
                      f"{rule['per_finger']:g} ibias a finger ({current}); {rule['reason']}")
        elif family == "load":
            w, l = design["w9_um"], design["l9_um"]
            reason = (f"{fingers} fingers of {design['w9_finger_um']:g} um: gm/ID9 = {candidate.gm_id9} S/A at I_L, tt; "
                      f"row 2 sets gm9 with C_L and the output capacitance, and row 1 bounds it by eta gm_eff / gm9 "
                      f"(worst bandwidth {entry['bw'][0]:.1f} MHz at {entry['bw'][1]}, worst gain {entry['gain'][0]:.2f} dB at {entry['gain'][1]})")
        elif family == "amp_tail":
            w, l = amp_tail_finger(design["ibias"]), FAMILY_DENSITY["psource"]["l_um"]
            reason = (f"1 finger of {w:g} um by {l:g} um, a copy of M11's finger at {AMP_TAIL_PER_IBIAS:g} ibias "
                      f"({AMP_TAIL_PER_IBIAS * ibias_uA(design):.2f} uA): the reference loop's amplifier needs a unity gain of "
                      f"well under 1 MHz only, and its current counts in row 5; its V_SD is "
                      f"{least['vsd_tail'] * 1e3:.0f} mV against {least['vdsat_tail'] * 1e3:.0f} mV at {loop['c_corner']}'s top step")
        elif family == "amp_pair":
            w, l = AMP_PAIR["w_um"] * fingers, AMP_PAIR["l_um"]
            reason = (f"{fingers} fingers of {AMP_PAIR['w_um']:g} um by {l:g} um: PMOS, because the port and the tail node "
                      f"run from about 0.25 V to {max(part['v_port'] for part in loop['parts'].values()):.2f} V; weak inversion at "
                      f"half the amplifier's tail for the least V_SG ({least['vsg_pair'] * 1e3:.0f} mV at {loop['c_corner']}), "
                      f"and L = {l:g} um for a small offset")
        elif family == "amp_load":
            w, l = AMP_LOAD["w_um"] * fingers, AMP_LOAD["l_um"]
            reason = (f"{fingers} fingers of {AMP_LOAD['w_um']:g} um by {l:g} um: a long, narrow mirror in strong inversion "
                      "at half the amplifier's tail, so that its mismatch adds little offset and gt can swing over the "
                      "tails' whole gate range")
        else:
            raise SizeError(f"device {name} belongs to no family")
        sizes[name] = {"model": MODELS[name], "w_um": round(w, 3), "l_um": l, "ng": fingers, "reason": reason}
    return sizes


def write_sizes(design, entry, goals, core_path, quad_path, generator="katis size vga_core"):
    import json
    ibias = design["ibias"]
    loop = design["loop"]
    r_b = design["r_b_ohm"]
    squares = r_b / RPPD_OHM_PER_SQ
    core = {
        "cell": "vga_core",
        "about": f"Sizes of the VGA core (Fig. 1 of the constant-bandwidth VGA paper, adapted to 1.2 V), written by `{generator}` "
                 "from Katis's gm/ID tables; design/vga_core.sizing.md is the why-report. Do not edit: run the procedure again.",
        "conditions": {
            "vcm_v": VCM, "ibias_ua": round(ibias * 1e6, 3), "ibref_ua": round(I_BREF_PER_IBIAS * ibias * 1e6, 3),
            "tail_ratio": TAIL_RATIO, "i_b_ua": round(I_B_PER_IBIAS * ibias * 1e6, 3), "i_l_ua": round(I_L_PER_IBIAS * ibias * 1e6, 3),
            "reason": f"vcm 0.9 V at every corner (the first sizes' input common mode, kept). ibias is the one input reference, "
                      f"set by the procedure: {entry['setter']} demands {entry['demands'][entry['setter']] * 1e6:.2f} uA and row 5 "
                      f"allows {entry['ibias_cap'] * 1e6:.2f} uA with its 10 % margin. I_Bref = 2 ibias, I_B = 20 I_Bref, I_L = 2 ibias.",
        },
        "subcells": {"XQ": {"cell": "vga_quad", "reason": "M1 to M4, sized by the procedure in design/vga_quad.sizes.json"}},
        "devices": device_sizes(design, entry, goals),
        "resistors": {"RB": {"model": "rppd", "w_um": RPPD_W_UM, "l_um": round(on_grid(squares * RPPD_W_UM), 3),
                             "reason": f"R_B = {squares:.1f} squares, {r_b / 1e3:.2f} kohm at {RPPD_OHM_PER_SQ:g} ohm/sq: "
                                       f"I_PB R_B = {R_B_DROP:g} V sets the source-drain voltage of M11 and M5 (wide-swing cascode of Fig. 1)"},
                      **{name: {"model": "rppd", "w_um": RPPD_W_UM, "l_um": round(loop["rz_l_um"], 3),
                                "reason": f"R_z = 1 / gm_d = {loop['r_z_ohm'] / 1e3:.1f} kohm, {loop['squares']:.1f} squares at "
                                          f"{RPPD_OHM_PER_SQ:g} ohm/sq, with gm_d the reference's at its least current "
                                          f"({loop['parts'][loop['r_corner']]['i_ref'] * 1e6:.2f} uA, top step, {loop['r_corner']}): "
                                          "the zero that C_c makes across the reference moves to infinity"}
                         for name in ("RZ1", "RZ2")}},
        "capacitors": {name: {"model": "cap_cmim", "w_um": round(loop["side_um"], 3), "l_um": round(loop["side_um"], 3),
                              "reason": f"C_c = {POLE_SPLIT:g} gm_a C_g / gm_d = {loop['c_c_f'] * 1e12:.2f} pF at {loop['c_corner']}'s "
                                        f"top step (gm_a {loop['parts'][loop['c_corner']]['gm_a'] * 1e6:.2f} uS, C_g "
                                        f"{loop['parts'][loop['c_corner']]['c_g'] * 1e12:.2f} pF, gm_d "
                                        f"{loop['parts'][loop['c_corner']]['gm_d'] * 1e6:.1f} uS): the second pole gm_d / C_g "
                                        f"lies {POLE_SPLIT:g} times the unity gain gm_a / C_c out; a square of "
                                        f"{loop['side_um']:g} um, {loop['drawn_c_f'] * 1e12:.2f} pF at the typical "
                                        f"{cmim_area_cap() * 1e15:g} fF/um^2"}
                       for name in ("CC1", "CC2")},
    }
    quad = json.loads(Path(quad_path).read_text())
    candidate = entry["candidate"]
    for name in ("M1", "M2", "M3", "M4"):
        quad["devices"][name]["w_um"] = round(design["w1_um"], 3)
        quad["devices"][name]["l_um"] = design["l1_um"]
    quad["about"] = (f"Sizes of the input quad M1 to M4 (Fig. 1 of the constant-bandwidth VGA paper), written by `{generator}` "
                     "from Katis's gm/ID tables; design/vga_core.sizing.md is the why-report. Do not edit: run the procedure again.")
    quad["reasons"]["w_um"] = (f"{design['w1_um']:g} um: Eq. (9) asks V_DSAT = {goals['vdsat_eq9_v']:.3f} V at minimum gain for row 8; "
                               f"the procedure took {candidate.vdsat_v:.3f} V (2 I_D / g_m at I_B / 2, tt), because larger ones leave rows 1 and 2 shorter")
    quad["reasons"]["ng"] = (f"{QUAD_FINGERS} fingers of {design['w1_finger_um']:g} um in 4 units of 2 fingers: a unit is "
                             "source-drain-source, so its centroid is its drain, and 4 units per device fill one "
                             "common-centroid row.")
    quad["reasons"]["l_um"] = (f"{design['l1_um']:g} um: of {', '.join(f'{l:g}' for l in L1_CHOICES)} um, the length whose quad shares "
                               "the shortfall of rows 1 and 2 best at every corner")
    for path, data in ((core_path, core), (quad_path, quad)):
        text = json.dumps(data, indent=2) + "\n"
        tmp = Path(str(path) + ".tmp")
        tmp.write_text(text)
        tmp.replace(path)
    return core, quad


BINDING = (("gain_max", "ac.gain_max_db", "dB", ">= 18"), ("gain_min", "ac.gain_min_db", "dB", "<= -6"),
           ("bw_min", "ac.bw_min_mhz", "MHz", ">= 100"), ("bw_spread", "ac.bw_spread_pct", "%", "<= 20"),
           ("noise_in", "noise.vn_in_nv", "nV/rtHz", "<= 10"), ("supply_current", "idd.idd_ma", "mA", "<= 3"),
           ("mc_yield", "ac.rows123_pass", "", ">= 0.9"))


def read_measured(path):
    """Figures of the binding rows at every corner from a copy of signoff's spec/values.csv."""
    import csv
    path = Path(path)
    if not path.is_file():
        return None
    figures = {}
    try:
        with open(path, newline="") as handle:
            for row in csv.DictReader(handle):
                name, where = row["row"], row["where"]
                if name == "mc_yield" and where.endswith("mean of 40 samples"):
                    figures[(name, where.split(",")[0])] = float(row["value"])
                elif name in dict((binding, 0) for binding, *_ in BINDING) and " " not in where:
                    figures[(name, where)] = float(row["value"])
    except (KeyError, ValueError, csv.Error) as err:
        raise SizeError(f"{path}: not a signoff values table ({err})") from None
    return figures


def why_report(design, entry, goals, rows, corners, cl_f, measured, generator="katis size vga_core"):
    candidate = entry["candidate"]
    per_corner = {name: predict(corner, design, cl_f[name]) for name, corner in corners.items()}
    flows = {name: operating_point(corner, design, "top") for name, corner in corners.items()}
    lines = []
    add = lines.append
    add("# vga_core: sizes from the gm/ID procedure")
    add("")
    add(f"Generated by `{generator}` (katis/size_core.py) from the gm/ID tables of `make tables` and")
    add("the locked specification. Do not edit: change the procedure and run it again. The predicted")
    add("figures are the procedure's own, from the tables, and the measured ones name their run.")
    add("")
    add("The procedure is the VGA paper's Section 3 in gm/ID form, binding rows first (architecture, section 4).")
    add("Every current of the core is a fixed multiple of ibias, because the layout's arrays fix each device's")
    add("fingers (I_B = 40 ibias, I_L = I_Bref = 2 ibias). The procedure chooses L and V_DSAT of the quad, the")
    add("load M9 and ibias. The mirror, cascode and tail families keep a stated density, so their finger widths")
    add("scale with ibias. For each candidate the tables give the operating point at every corner, with each")
    add("mirror at its own drain voltage, and from it rows 1, 2, 4 and 5.")
    add("")
    add("## Targets")
    add("")
    add("| row | limit | target of the procedure |")
    add("|---|---|---|")
    add(f"| 1 gain_max | >= {rows['gain_max']:g} dB | >= {goals['gain_max_db']:g} dB |")
    add(f"| 1 gain_min | <= {rows['gain_min']:g} dB | <= {goals['gain_min_db']:g} dB |")
    add(f"| 2 bw_min | >= {rows['bw_min']:g} MHz | >= {goals['bw_min_mhz']:.0f} MHz |")
    add(f"| 3 bw_spread | <= {rows['bw_spread']:g} % | <= {goals['bw_spread_pct']:.0f} % between the end steps (see below) |")
    add(f"| 4 noise_in | <= {rows['noise_in']:g} nV/rtHz | <= {goals['noise_nv']:g} nV/rtHz |")
    add(f"| 5 supply_current | <= {rows['supply_current']:g} mA | <= {goals['supply_ma']:g} mA |")
    add(f"| 8 iip3_min_gain (stretch) | >= {rows['iip3_min_gain']:g} dBm | V_DSAT = {goals['vdsat_eq9_v']:.3f} V by Eq. (9), never at a binding row's cost |")
    add("")
    add("## Demands")
    add("")
    gm_noise = gm_for_noise(goals["noise_nv"], 85)
    share_lo = STAND_IN["share_top"] * 10 ** (-STAND_IN["span_db"] / 20)
    worst_min = max(f["gain_min_db"] for f in per_corner.values())
    i_exp_min = share_lo * 10 ** ((goals["gain_min_db"] - worst_min) / 20) * I_BREF_PER_IBIAS * design["ibias"]
    add("| demand | from | value |")
    add("|---|---|---|")
    add(f"| V_DSAT of M1 to M4 at minimum gain | Eq. (9), row 8's {rows['iip3_min_gain']:g} dBm | {goals['vdsat_eq9_v']:.3f} V asked, {candidate.vdsat_v:.3f} V taken |")
    add(f"| g_m1,2 at maximum gain, 85 C | Eq. (10), row 4 | {gm_noise * 1e3:.2f} mS |")
    for name, value in entry["demands"].items():
        add(f"| ibias, {name} | tables, every corner | {value * 1e6:.2f} uA |")
    add(f"| ibias, greatest allowed | row 5 with its margin, worst corner | {entry['ibias_cap'] * 1e6:.2f} uA |")
    add(f"| ibias taken | {'the greatest demand' if entry['ibias'] < entry['ibias_cap'] else 'row 5 caps the greatest demand'} | {design['ibias'] * 1e6:.1f} uA, I_B = {I_B_PER_IBIAS * design['ibias'] * 1e6:.0f} uA |")
    add(f"| I_EXP at vctrl_lo, port level | Eq. (7): at low gain the gain follows I_EXP; row 1's {goals['gain_min_db']:g} dB | at most {i_exp_min * 1e6:.2f} uA |")
    add("")
    if entry["shortfalls"]:
        add("No candidate meets every binding row. For the one taken:")
        add("")
        for shortfall in entry["shortfalls"]:
            add(f"- {shortfall}")
        add("")
        add("The procedure took the candidate whose gain and bandwidth fall short by the same share, and")
        add("among those within 2 % of the best, the largest V_DSAT and then the smallest quad.")
    else:
        add("Every binding row holds with its margin at every corner (predicted).")
    add("")
    add("## Devices")
    add("")
    add("| device | model | W (um) | L (um) | fingers | set by |")
    add("|---|---|---|---|---|---|")
    add(f"| M1 to M4 | sg13_lv_nmos | {design['w1_um']:g} | {design['l1_um']:g} | {QUAD_FINGERS} | Eq. (9) V_DSAT {candidate.vdsat_v:.3f} V at tt, capped by rows 1 and 2 |")
    sizes = device_sizes(design, entry, goals)
    for name, size in sizes.items():
        short = size["reason"].split(";")[0]
        add(f"| {name} | {size['model']} | {size['w_um']:g} | {size['l_um']:g} | {size['ng']} | {short} |")
    add(f"| RB | rppd | {RPPD_W_UM:g} | {on_grid(design['r_b_ohm'] / RPPD_OHM_PER_SQ * RPPD_W_UM):g} | | I_PB R_B = {R_B_DROP:g} V |")
    add("")
    add("## Predicted rows at every corner")
    add("")
    add("| corner | gain_max (dB) | gain_min (dB) | bw_min (MHz) | end steps apart (%) | noise_in (nV/rtHz) | supply (mA) | I_L (uA) | eta |")
    add("|---|---|---|---|---|---|---|---|---|")
    for name, f in per_corner.items():
        add(f"| {name} | {f['gain_max_db']:.2f} | {f['gain_min_db']:.2f} | {f['bw_min_mhz']:.1f} | {f['bw_spread_pct']:.1f} | "
            f"{f['noise_nv']:.2f} | {f['supply_ma']:.3f} | {flows[name]['i_l'] * 1e6:.1f} | {f['top']['eta']:.2f} |")
    add("")
    add("The wiring is the first layout's extraction, "
        f"{WIRING_F['fold'] * 1e15:.0f} fF on each fold node and {WIRING_F['out'] * 1e15:.0f} fF on each output,")
    add("and R_B follows each corner's rppd sheet resistance. Row 3 is read from the end steps only, over")
    add("the lower of the two, because the steps are equal in dB and most sit near the bottom one. That")
    add("estimate read 10.0 % for the first sizes' quad and load, which measured 8.8 % over the nine steps")
    add("at ff_lv_hot_rc_worst, and 14.0 % for the procedure's first result (L1 = 0.35 um), which measured")
    add("21.3 %. It is trusted only up to the first sizes' reading, so the procedure holds it to half the")
    add("limit.")
    add("")
    worst = max(per_corner, key=lambda name: per_corner[name]["supply_ma"])
    flow = flows[worst]["flow"]
    add(f"## Row 5, branch by branch (top step, {worst})")
    add("")
    add("| branch | current (uA) |")
    add("|---|---|")
    branches = (("ibias", design["ibias"]), ("leg B of the PMOS reference (I_PB)", flow["i_pb"]),
                ("leg L of the PMOS reference (I_PL)", flow["i_pl"]), ("tail feeders MPT1, MPT2", 2 * flow["i_bref"]),
                ("fold sources M5, M6 (B and L parts)", 2 * flow["i_5"]),
                ("tail reference amplifiers MAT1, MAT2", 2 * flow["i_amp"]),
                ("I_EXP1 of the stand-in", STAND_IN["share_top"] * I_BREF_PER_IBIAS * design["ibias"]),
                ("the stand-in's own budget", STAND_IN["budget_a"]))
    for name, value in branches:
        add(f"| {name} | {value * 1e6:.1f} |")
    add(f"| total | {sum(value for _, value in branches) * 1e6:.1f} |")
    add("")
    loop = design["loop"]
    add("## Tail references")
    add("")
    add("Each tail MTk and its reference MTDk share a gate gtk, which an amplifier drives so that the reference's")
    add("drain, the iexp port, sits at the tail node tk. The tails are then exact copies of their references in the")
    add(f"model, {FINGERS['MT1'] // FINGERS['MTD1']} times I_Bref +- I_EXP. The amplifier is a PMOS pair MASk (gate at the port) and MARk")
    add("(gate at tk) on the mirror MADk, MAOk, with its tail MATk from vbp1. The loop runs from gtk through MTDk")
    add("to the port and back through MASk; CCk in series with RZk from the port to gtk splits its poles.")
    add(f"C_c = {POLE_SPLIT:g} gm_a C_g / gm_d and R_z = 1 / gm_d, at the top step, where tail 2's reference carries its")
    add(f"least current. C_c is {loop['c_c_f'] * 1e12:.2f} pF ({loop['c_corner']} asks most), drawn as {loop['drawn_c_f'] * 1e12:.2f} pF; "
        f"R_z is {loop['r_z_ohm'] / 1e3:.1f} kohm ({loop['r_corner']}).")
    add("")
    add("| corner | least reference (uA) | port (V) | gm_a (uS) | gm_d (uS) | C_g (pF) | unity gain (MHz) | second pole (MHz) | phase margin, two poles (deg) | MAT V_SD (mV) | MAT V_DSAT (mV) |")
    add("|---|---|---|---|---|---|---|---|---|---|---|")
    for name, part in loop["parts"].items():
        add(f"| {name} | {part['i_ref'] * 1e6:.2f} | {part['v_port']:.3f} | {part['gm_a'] * 1e6:.2f} | {part['gm_d'] * 1e6:.1f} | "
            f"{part['c_g'] * 1e12:.2f} | {part['f_unity_hz'] / 1e6:.2f} | {part['f_second_hz'] / 1e6:.2f} | "
            f"{part['phase_margin_deg']:.1f} | {part['vsd_tail'] * 1e3:.0f} | {part['vdsat_tail'] * 1e3:.0f} |")
    add("")
    add("The phase margin here counts the two poles only; the tailref bench simulates the loop at every corner.")
    add("Where MAT's V_SD falls under its V_DSAT, the amplifier's tail leaves saturation at the top step: the")
    add("port's voltage, which follows tail 2's node up as its current falls, leaves the pair too little room.")
    add("")
    add("## Row 8 by Eq. (9)")
    add("")
    add(f"V_DSAT = {candidate.vdsat_v:.3f} V predicts IIP3 = {iip3_from_vdsat(candidate.vdsat_v):.1f} dBm re 50 ohm at minimum gain,")
    add(f"against row 8's {rows['iip3_min_gain']:g} dBm (stretch), which Eq. (9) meets at {goals['vdsat_eq9_v']:.3f} V.")
    add("")
    add("## Before and after, measured")
    add("")
    before, after = measured
    if before is None or after is None:
        add("Not measured yet: design/measured/ holds no signoff values for both sizes.")
    else:
        add("Schematic of vga_core at every corner, from `signoff run` of a copy of signoff/vga.toml with no layout")
        add("for vga_core (design/measured/README.md names the runs). Before: the first sizes; after: this procedure.")
        add("Row 6 is the share of 40 mismatch samples that meet rows 1 to 3, at its two corners.")
        add("")
        add("| row | limit | worst before | worst after | corners met before | corners met after |")
        add("|---|---|---|---|---|---|")
        for name, _, unit, limit in BINDING:
            least = limit.startswith(">=")
            bound = float(limit.split()[1])
            cells = []
            for figures_ in (before, after):
                values = {where: value for (row, where), value in figures_.items() if row == name}
                if not values:
                    cells.append(("not measured", ""))
                    continue
                where = min(values, key=values.get) if least else max(values, key=values.get)
                met = sum(1 for value in values.values() if (value >= bound if least else value <= bound))
                cells.append((f"{values[where]:g}{' ' + unit if unit else ''} ({where})", f"{met} of {len(values)}"))
            add(f"| {name} | {limit}{' ' + unit if unit else ''} | {cells[0][0]} | {cells[1][0]} | {cells[0][1]} | {cells[1][1]} |")
    add("")
    add("## What the procedure leaves out")
    add("")
    add("The fold-node pole is taken as a second real pole with the output pole, and the wiring is the first")
    add("layout's, not this one's. The noise is the tables' white drain noise, without flicker noise at 10 MHz.")
    add("Row 3 is read from the end steps, and row 6 is not predicted. The control generator is the")
    add(f"benches' stand-in, {STAND_IN['share_top']:g} I_Bref at vctrl_hi and {STAND_IN['span_db']:g} dB below it at vctrl_lo. The tail references' amplifiers")
    add("are taken as ideal in the tails' currents: their offset and finite gain are left to the tailref bench.")
    return "\n".join(lines) + "\n"


def run(limits_path=gmid.LIMITS, tables=gmid.TABLES, core_path=ROOT / "design" / "vga_core.sizes.json",
        quad_path=ROOT / "design" / "vga_quad.sizes.json", report_path=ROOT / "design" / "vga_core.sizing.md",
        measured=(ROOT / "design" / "measured" / "first_sizes.csv", ROOT / "design" / "measured" / "procedure.csv"),
        progress=print):
    kit, names = gmid.locked_corners(limits_path)
    if kit != gmid.KIT:
        raise SizeError(f"kit {kit!r}: the procedure knows the devices of {gmid.KIT} only")
    rows = limits(limits_path)
    goals = targets(rows)
    corners = {name: Corner(name, tables, limits_path) for name in names}
    if not Path(quad_path).is_file():
        raise SizeError(f"{quad_path}: no quad sizes file to update")
    measured_figures = tuple(read_measured(path) for path in measured)

    found = candidates(corners["tt"], goals)
    if not found:
        raise SizeError("no quad or load shape reaches its gm/ID in the tables at tt")
    progress(f"katis size: {len(found)} candidates at {len(corners)} corners")
    assessed = []
    for index, candidate in enumerate(found, 1):
        assessed.append(assess(corners, rows["cl_f"], goals, candidate))
        if index % 80 == 0 or index == len(found):
            progress(f"katis size: {index} of {len(found)} assessed")
    entry, feasible = choose(assessed)
    design = settle(entry)
    design["loop"] = reference_loop(corners, design)
    write_sizes(design, entry, goals, core_path, quad_path)
    text = why_report(design, entry, goals, rows, corners, rows["cl_f"], measured_figures)
    tmp = Path(str(report_path) + ".tmp")
    tmp.write_text(text)
    tmp.replace(report_path)
    return design, entry, feasible
