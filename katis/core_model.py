import math
from pathlib import Path

from . import gmid, parasitics, sizes, spec

ROOT = Path(__file__).resolve().parent.parent
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"

# fingers at N = 20 (I_B = 40 ibias) and I_L = I_Bref = 2 ibias; the first pass and refine choose the tail ratio N
# and I_L over ibias, and fingers_for() gives the arrays that follow them
FINGERS = {
    "MB0": 2, "MNB": 2, "MNL": 1, "M11": 2, "M12": 4, "M11L": 1, "M12L": 2, "M5B": 80, "M5L": 4,
    "M6B": 80, "M6L": 4, "M7": 8, "M8": 8, "M9": 2, "M10": 2, "MPT1": 4, "MPT1C": 8, "MPT2": 4,
    "MPT2C": 8, "MTD1": 2, "MTD2": 2, "MT1": 40, "MT2": 40,
    "MAT1": 1, "MAS1": 2, "MAR1": 2, "MAD1": 2, "MAO1": 2, "MAT2": 1, "MAS2": 2, "MAR2": 2, "MAD2": 2, "MAO2": 2,
    "MLS1": 2, "MLS2": 2,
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
    "shift": ("MLS1", "MLS2"),
}
# per finger at ibias = 20 uA: width and length, and current in units of ibias
FAMILY_DENSITY = {
    "nmirror": {"w_um": 3.0, "l_um": 2.0, "per_finger": 0.5,
                "reason": "3.3 uA/um at L = 2 um, in strong inversion: at the first sizes' 2.5 uA/um and L = 1 um, DIBL let MNB's drain voltage raise I_PB by 13 % at ff_hv_hot; 3 um is the narrowest finger that holds the array's four tracks"},
    "psource": {"w_um": 8.0, "l_um": 1.0, "per_finger": 0.5,
                "reason": "the first sizes' 1.25 uA/um at L = 1 um, whose V_SD headroom under I_PB R_B was checked at ss_lv_cold"},
    "pcascode": {"w_um": 8.0, "l_um": 0.5, "per_finger": 0.25,
                 "reason": "the first sizes' 0.625 uA/um at L = 0.5 um: gm7 near its most for I_L, and M12, M7 and MPT1C at one density"},
    "tail": {"w_um": 8.0, "l_um": 4.0, "per_finger": 1.0,
             "reason": "2.5 uA/um at L = 4 um, the first sizes' W/L at four times their area: the references' mismatch "
                       "sets tail_match, and in row 6's 40 samples at ss_lv_cold on the schematic twice the width alone "
                       "took its sigma from 1.12 to 1.06 % of I_B, twice the width and length from 1.10 to 0.64 %"},
}
FIRST_IBIAS = 20e-6
TAIL_RATIO = 20               # I_B over I_Bref
I_B_PER_IBIAS = 40
I_L_PER_IBIAS = 2
I_BREF_PER_IBIAS = 2
LEVER_MAX = 12.0              # (I_B + I_L) / I_L, the tails' error times this reaches I_L (issue 20)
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
# each load's gate sits V_LS = I_LS R_LS above its drain: a copy of M11 at SHIFT_RATIO ibias feeds an rppd of
# SHIFT_SQUARES squares, so that V(out) = V_GS9 - V_LS gives the cascode its headroom back at 1.08 V; the first
# pass starts at the gain-margin study's best case with the loads' gate wiring (doc/reports/gain-margin.md) and
# refine sizes both
SHIFT_RATIO = 0.8
SHIFT_SQUARES = 35.0

L1_CHOICES = (0.35, 0.5, 0.7)
# the tail ratio N, each with the least I_L that the lever allows and one ibias more (architecture section 4)
TAIL_RATIO_CHOICES = (12, 16, 20, 24)
IL_STEPS_OVER_LEAST = (0.0, 1.0)
L9_FIRST = 0.5


def fingers_for(tail_ratio=TAIL_RATIO, il_ratio=I_L_PER_IBIAS):
    """Fingers of every device at tail ratio N and I_L = il_ratio ibias, with I_Bref = 2 ibias: the tails are N
    copies of their references, the fold sources carry I_B and I_L at 0.5 ibias a finger, the cascodes I_L at 0.25."""
    if tail_ratio != int(tail_ratio) or tail_ratio < 2:
        raise SizeError(f"tail ratio {tail_ratio} is not a whole number of at least 2")
    if round(2 * il_ratio) != 2 * il_ratio or il_ratio <= 0:
        raise SizeError(f"I_L of {il_ratio} ibias is not a positive multiple of 0.5 ibias, one fold-source finger")
    found = dict(FINGERS)
    tail = int(tail_ratio) * FINGERS["MTD1"]
    source = round(I_BREF_PER_IBIAS * tail_ratio / FAMILY_DENSITY["psource"]["per_finger"])
    leg = round(il_ratio / FAMILY_DENSITY["psource"]["per_finger"])
    cascode = round(il_ratio / FAMILY_DENSITY["pcascode"]["per_finger"])
    found.update({"MT1": tail, "MT2": tail, "M5B": source, "M6B": source, "M5L": leg, "M6L": leg, "M7": cascode, "M8": cascode})
    return found


def least_il_ratio(tail_ratio):
    """The least I_L, in steps of 0.5 ibias (one fold-source finger), that keeps the lever (I_B + I_L) / I_L within
    LEVER_MAX at tail ratio N, where I_B = N I_Bref."""
    i_b = tail_ratio * I_BREF_PER_IBIAS
    return math.ceil(2 * i_b / (LEVER_MAX - 1) - 1e-9) / 2


def fingers(design):
    return fingers_for(design.get("tail_ratio", TAIL_RATIO), design.get("il_ratio", I_L_PER_IBIAS))


def shift_ratio(design):
    return design.get("shift_ratio", SHIFT_RATIO)


def shift_squares(design):
    return design.get("shift_squares", SHIFT_SQUARES)


def shift_finger(design):
    """MLSk's finger: M11's density at I_LS = shift_ratio ibias over the family's fingers."""
    per_device = shift_ratio(design) / FAMILY_DENSITY["psource"]["per_finger"]
    return on_grid(family_widths(design["ibias"])["psource"] * per_device / FINGERS["MLS1"])


def source_length(design):
    return design.get("lp_um", FAMILY_DENSITY["psource"]["l_um"])


def rb_drop(design):
    return design.get("rb_drop_v", R_B_DROP)


class SizeError(Exception):
    pass


def wiring():
    """The fold nodes', outputs' and load gates' wiring, back-annotated from the last extraction (design/vga_core.parasitics.json)."""
    try:
        found = parasitics.wiring()
    except parasitics.InputError as err:
        raise SizeError(str(err)) from None
    return {"fold": found["fold"], "out": found["out"], "load_gate": found["load_gate"]}


# the paper's equations

def vdsat_from_iip3(iip3_dbm, source_ohm=50.0):
    """Eq. (9): V_DSAT = IIP3_rms / 3.3, IIP3 taken re the source resistance."""
    return math.sqrt(1e-3 * 10 ** (iip3_dbm / 10) * source_ohm) / 3.3


def iip3_from_vdsat(vdsat, source_ohm=50.0):
    return 10 * math.log10((3.3 * vdsat) ** 2 / source_ohm / 1e-3)


def gm_for_noise(vn_nv, temp_c):
    """Eq. (10): V_inN^2 = 32 kT / g_m1,2 at maximum gain."""
    return 32 * gmid.BOLTZMANN * (temp_c + 273.15) / (vn_nv * 1e-9) ** 2


# operating point from the tables

class Corner:
    def __init__(self, name, root=gmid.TABLES, limits=spec.LIMITS):
        locked = spec.locked(limits, SizeError)
        if name not in locked.corners:
            raise SizeError(f"unknown corner {name!r}")
        corner = locked.corners[name]
        self.name = name
        self.vdd = corner["vdd"]
        self.temp_c = corner["temp"]
        self.res = corner["res"]
        self.rppd_ohm_per_sq = rppd_sheet(self.res)
        try:
            self.n = gmid.load(name, NMOS, root, locked)
            self.p = gmid.load(name, PMOS, root, locked)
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


def on_grid(value_um):
    return round(value_um / sizes.GRID_UM) * sizes.GRID_UM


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


def _currents(corner, design, step):
    """Branch currents and node voltages at one step, with every mirror at its own drain voltage
    (the tables' gds is what turns a small ratio error into a large change of I_L, finding 1)."""
    n, p = corner.n, corner.p
    ibias, w1_um, l1_um = design["ibias"], design["w1_um"], design["l1_um"]
    count = fingers(design)
    widths = family_widths(ibias)
    fam = FAMILY_DENSITY
    wn, ln = widths["nmirror"], fam["nmirror"]["l_um"]
    wp, lp = widths["psource"], source_length(design)
    wc, lc = widths["pcascode"], fam["pcascode"]["l_um"]
    # R_B is drawn for its drop at the typical sheet resistance and follows the corner's
    drop = rb_drop(design)
    r_b = drop / ibias * corner.rppd_ohm_per_sq / RPPD_OHM_PER_SQ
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
    i_pb, i_pl, vsd11, vsd11l = ibias, ibias / 2, drop, drop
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
    ratio = count["MT1"] / count["MTD1"]
    i_l, v_fold, i_bref = design.get("il_ratio", I_L_PER_IBIAS) * ibias, vdd - drop, I_BREF_PER_IBIAS * ibias
    v_tails, tails, refs = [0.45, 0.45], [0.0, 0.0], [0.0, 0.0]
    for _ in range(4):
        v_fold = vbp2 + vgs(p, max(i_l, 1e-9) / count["M7"], wc, lc, v_fold - 0.4, vdd - v_fold)
        v_xt = vbp2 + vgs(p, i_bref / count["MPT1C"], wc, lc, v_fold - 0.5, vdd - v_fold)
        i_bref = count["MPT1"] * current(p, vsg11, wp, lp, vdd - v_xt)
        for index, i_ref in enumerate((i_bref + i_exp_port, i_bref - i_exp_port)):
            refs[index] = i_ref
            tails[index] = ratio * i_ref
            v_tails[index] = VCM - vgs(n, tails[index] / 2, w1_um, l1_um, v_fold - v_tails[index], v_tails[index])
        i_5 = (count["M5B"] * current(p, vsg11, wp, lp, vdd - v_fold)
               + count["M5L"] * current(p, vsg11l, wp, lp, vdd - v_fold))
        i_l = i_5 - (tails[0] + tails[1]) / 2
    i_amp = AMP_TAIL_PER_IBIAS * ibias
    i_shift = shift_ratio(design) * ibias
    supply = (ibias + i_pb + i_pl + 2 * i_bref + 2 * i_5 + 2 * i_amp + 2 * i_shift
              + (i_exp_port if step == "top" else 0.0))
    return {"i_pb": i_pb, "i_pl": i_pl, "i_bref": i_bref, "i_5": i_5, "i_l": i_l, "tails": tuple(tails),
            "refs": tuple(refs), "i_amp": i_amp, "v_fold": v_fold, "vsd5": vdd - v_fold,
            "v_tails": tuple(v_tails), "vsg11": vsg11, "supply_a": supply}


def _output(corner, design, i_l, v_fold):
    """The load at I_L and the shift's current, its gate V_LS above its drain, and the cascode M7 above it."""
    if i_l <= 0:
        raise gmid.TableError(f"the load current is {i_l * 1e6:.1f} uA: the tails take all of M5's current")
    count = fingers(design)
    i_shift = shift_ratio(design) * design["ibias"]
    v_shift = i_shift * shift_squares(design) * corner.rppd_ohm_per_sq
    v_out = 0.5
    for _ in range(4):
        m9 = _device(corner.n, (i_l + i_shift) / count["M9"], design["w9_um"] / count["M9"], design["l9_um"],
                     max(v_out, 0.05), 0.0)
        v_out = m9["vgs_v"] - v_shift
    vsd5 = corner.vdd - v_fold
    m7 = _device(corner.p, i_l / count["M7"], family_widths(design["ibias"])["pcascode"], FAMILY_DENSITY["pcascode"]["l_um"],
                 v_fold - v_out, vsd5)
    found = {"v_out": v_out, "v_shift": v_shift, "r_shift": shift_squares(design) * corner.rppd_ohm_per_sq,
             "m9": _scaled(m9, count["M9"]), "m7": _scaled(m7, count["M7"]), "mls": None}
    if i_shift > 0:
        mls = _device(corner.p, i_shift / count["MLS1"], shift_finger(design), source_length(design),
                      corner.vdd - v_out - v_shift, 0.0)
        found["mls"] = _scaled(mls, count["MLS1"])
    return found


def _quad(corner, design, flow):
    """M1, M3, the fold sources and tail 1 at the currents that the mirrors give."""
    ibias, w1_um, l1_um = design["ibias"], design["w1_um"], design["l1_um"]
    count = fingers(design)
    v_fold = flow["v_fold"]
    devices = {}
    for name, index in (("m1", 0), ("m3", 1)):
        v_tail = flow["v_tails"][index]
        devices[name] = {**_device(corner.n, flow["tails"][index] / 2, w1_um, l1_um, v_fold - v_tail, v_tail),
                         "v_tail": v_tail}
    widths = family_widths(ibias)
    sources = count["M5B"] + count["M5L"]
    m5 = _device(corner.p, flow["i_5"] / sources, widths["psource"], source_length(design), flow["vsd5"], 0.0)
    devices["m5"] = _scaled(m5, sources)
    tail = FAMILY_DENSITY["tail"]
    devices["mt1"] = _device(corner.n, flow["tails"][0] / count["MT1"], widths["tail"], tail["l_um"],
                             devices["m1"]["v_tail"], 0.0)
    return devices


def operating_point(corner, design, step):
    """Currents, voltages and small-signal figures of one half of the core at one gain step."""
    shared = (design["ibias"], design["w1_um"], design["l1_um"], design.get("tail_ratio"), design.get("il_ratio"),
              design.get("lp_um"), design.get("rb_drop_v"), shift_ratio(design), step)
    flow = _cached(corner, ("flow",) + shared, lambda: _currents(corner, design, step))
    quad = _cached(corner, ("quad",) + shared, lambda: _quad(corner, design, flow))
    output = _cached(corner, ("output", design["w9_um"], design["l9_um"], shift_ratio(design), shift_squares(design)) + shared,
                     lambda: _output(corner, design, flow["i_l"], flow["v_fold"]))
    return {"flow": flow, "i_l": flow["i_l"], "vsd5": flow["vsd5"], "v_fold": flow["v_fold"], "v_out": output["v_out"],
            "m1": quad["m1"], "m3": quad["m3"], "m5": quad["m5"], "m7": output["m7"], "m9": output["m9"],
            "mls": output["mls"], "r_shift": output["r_shift"], "mt1": quad["mt1"]}


def headroom(op):
    """Tail and M1 saturation margins at the top step, against the model's own saturation voltage."""
    return {"tail_v": op["mt1"]["vds_v"] - op["mt1"]["vdss"], "m1_v": op["m1"]["vds_v"] - op["m1"]["vdss"]}


def shifted_load_bandwidth(g_m, g_ds, c_out, tau_gate, f_fold, scan=(1e6, 1e11, 4000)):
    """-3 dB frequency of 1 / Y(s) times the fold pole, with the level-shifted load Y = g_m / (1 + s tau) + g_ds + s C:
    the gate follows the output through R_LS and the load's gate capacitance, so the load turns inductive."""
    low, high, count = scan

    def magnitude(f):
        s = 2j * math.pi * f
        return abs(1 / ((g_m / (1 + s * tau_gate) + g_ds + s * c_out) * (1 + 1j * f / f_fold)))

    edge = magnitude(low) / math.sqrt(2)
    ratio = (high / low) ** (1 / count)
    f = low
    for _ in range(count):
        if magnitude(f * ratio) < edge:
            a, b = f, f * ratio
            for _ in range(60):
                middle = math.sqrt(a * b)
                a, b = (middle, b) if magnitude(middle) >= edge else (a, middle)
            return math.sqrt(a * b)
        f *= ratio
    raise gmid.TableError(f"the gain stays within 3 dB up to {high:g} Hz")


def two_pole_bandwidth(first, second):
    """-3 dB frequency of two real poles: (1 + (f/p1)^2)(1 + (f/p2)^2) = 2."""
    total = first ** 2 + second ** 2
    return math.sqrt((math.sqrt(total ** 2 + 4 * first ** 2 * second ** 2) - total) / 2)


def components(corner, design):
    """Conductances and device capacitances of one corner at both steps; they scale with ibias."""
    parts = {}
    for step in ("top", "bottom"):
        op = operating_point(corner, design, step)
        m1, m3, m5, m7, m9, mls = op["m1"], op["m3"], op["m5"], op["m7"], op["m9"], op["mls"]
        g_fold = m1["gds"] + m3["gds"] + m5["gds"]
        g_cascode = m7["gm"] + m7["gmb"]
        # the shift source's noise and R_LS's, gm9 times its thermal voltage, reach the output as load current
        kt = gmid.BOLTZMANN * (corner.temp_c + 273.15)
        s_shift = (mls["sid"] + m9["gm"] ** 2 * 4 * kt * op["r_shift"]) if mls else 0.0
        parts[step] = {
            "op": op, "g_fold": g_fold, "g_cascode": g_cascode, "eta": g_cascode / (g_cascode + g_fold),
            "gm_eff": m1["gm"] - m3["gm"], "g_out": m9["gm"] + m9["gds"], "gm9": m9["gm"], "gds9": m9["gds"],
            "tau_gate": op["r_shift"] * (m9["cgg"] - m9["cgd"]) if mls else 0.0, "r_shift": op["r_shift"] if mls else 0.0,
            "c_out_devices": (m9["cdd"] + m7["cdd"]) if mls else m9["cgg"] + m9["cdd"] - 2 * m9["cgd"] + m7["cdd"],
            "c_fold_devices": m1["cdd"] + m3["cdd"] + m5["cdd"] + m7["cgs"] + (m7["cdd"] - m7["cgd"]),
            "s_fold": m1["sid"] + m3["sid"] + m5["sid"], "s_out": m9["sid"] + s_shift, "s_cascode": m7["sid"],
        }
    parts["ibias"] = design["ibias"]
    parts["supply_a"] = operating_point(corner, design, "top")["flow"]["supply_a"]
    return parts


def figures(parts, ibias, cl_f, wired=None):
    """Rows 1, 2, 4 and 5 at one corner for a design scaled to another ibias at the same densities."""
    wired = wired or wiring()
    scale = ibias / parts["ibias"]
    result = {}
    for step in ("top", "bottom"):
        part = parts[step]
        gain = part["eta"] * part["gm_eff"] / part["g_out"]
        c_out = cl_f + wired["out"] + part["c_out_devices"] * scale
        c_fold = wired["fold"] + part["c_fold_devices"] * scale
        f_out = part["g_out"] * scale / (2 * math.pi * c_out)
        f_fold = (part["g_cascode"] + part["g_fold"]) * scale / (2 * math.pi * c_fold)
        if part["tau_gate"] > 0:
            tau = part["tau_gate"] * scale + part["r_shift"] * wired["load_gate"]
            bw = shifted_load_bandwidth(part["gm9"] * scale, part["gds9"] * scale, c_out, tau, f_fold)
        else:
            bw = two_pole_bandwidth(f_out, f_fold)
        result[step] = {"gain": gain, "f_out": f_out, "f_fold": f_fold, "bw_hz": bw,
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


def predict(corner, design, cl_f, wired=None):
    return figures(components(corner, design), design["ibias"], cl_f, wired)


# the committed sizes

def design_from_sizes(core_path=ROOT / "design" / "vga_core.sizes.json", quad_path=ROOT / "design" / "vga_quad.sizes.json"):
    """The model's view of committed sizes: ibias, the ratios, the quad, the load, the sources' length and R_B."""
    core, quad = sizes.load_core(core_path), sizes.load(quad_path)
    conditions = core["conditions"]
    ibias = conditions["ibias_ua"] * 1e-6
    r_b = core["resistors"]["RB"]["l_um"] / core["resistors"]["RB"]["w_um"] * RPPD_OHM_PER_SQ
    shift = {"shift_ratio": 0.0, "shift_squares": 0.0}
    if "MLS1" in core["devices"] and "RLS1" in core["resistors"]:
        finger = family_widths(ibias)["psource"] / FAMILY_DENSITY["psource"]["per_finger"]
        shift = {"shift_ratio": round(core["devices"]["MLS1"]["w_um"] / finger, 4),
                 "shift_squares": round(core["resistors"]["RLS1"]["l_um"] / core["resistors"]["RLS1"]["w_um"], 3)}
    return {**shift, "ibias": ibias, "w1_um": quad["devices"]["M1"]["w_um"], "l1_um": quad["devices"]["M1"]["l_um"],
            "w9_um": core["devices"]["M9"]["w_um"], "l9_um": core["devices"]["M9"]["l_um"], "r_b_ohm": r_b,
            "tail_ratio": conditions["tail_ratio"], "il_ratio": round(conditions["i_l_ua"] / conditions["ibias_ua"] * 2) / 2,
            "lp_um": core["devices"]["M5B"]["l_um"], "rb_drop_v": r_b * ibias}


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
    count = fingers(design)
    ratio = count["MT1"] / count["MTD1"]
    mtd = _scaled(_device(n, i_ref / count["MTD1"], wt, lt, v_port, 0.0), count["MTD1"])
    mt = _scaled(_device(n, ratio * i_ref / count["MT1"], wt, lt, v_port, 0.0), count["MT1"])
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
    tail = _device(p, flow["i_amp"], amp_tail_finger(design["ibias"]), source_length(design),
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
