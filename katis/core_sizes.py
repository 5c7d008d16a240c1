import json
import math
from pathlib import Path

from . import emit
from .core_model import (AMP_LOAD, AMP_PAIR, AMP_TAIL_PER_IBIAS, FAMILIES, FAMILY_DENSITY, FINGERS, I_BREF_PER_IBIAS,
                         I_L_PER_IBIAS, L1_CHOICES, LEVER_MAX, NMOS, PMOS, POLE_SPLIT, QUAD_FINGERS, R_B_DROP, RPPD_OHM_PER_SQ,
                         RPPD_W_UM, VCM, SizeError, amp_tail_finger, cmim_area_cap, family_widths, fingers, on_grid,
                         shift_finger, shift_ratio, shift_squares, source_length)

CORE_ORDER = tuple(emit.CORE_NETS)
MODELS = {name: PMOS if nets[3] == "vdd" else NMOS for name, nets in emit.CORE_NETS.items()}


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
            "tail_ratio": candidate.tail_ratio, "il_ratio": candidate.il_ratio,
            "w1_finger_um": w1_finger, "w9_finger_um": w9_finger}


def first_pass_notes(design, entry):
    """The first pass's words for what set ibias and the load."""
    candidate = entry["candidate"]
    setter = entry["setter"] if not any(s.startswith("row 5") for s in entry["shortfalls"]) else "row 5 (supply_current)"
    return {"current": f"ibias = {design['ibias'] * 1e6:.1f} uA, set by {setter}",
            "load": (f"gm/ID9 = {candidate.gm_id9} S/A at I_L, tt; "
                     f"row 2 sets gm9 with C_L and the output capacitance, and row 1 bounds it by eta gm_eff / gm9 "
                     f"(worst bandwidth {entry['bw'][0]:.1f} MHz at {entry['bw'][1]}, worst gain {entry['gain'][0]:.2f} dB at {entry['gain'][1]})")}


def device_sizes(design, notes):
    """Every device of vga_core with the equation, row and corner that set it."""
    widths = family_widths(design["ibias"])
    ibias_ua = design["ibias"] * 1e6
    current = notes["current"]
    count = fingers(design)
    sizes = {}
    loop = design["loop"]
    least = loop["parts"][loop["c_corner"]]
    family_of = {device: family for family, devices in FAMILIES.items() for device in devices}
    for name in CORE_ORDER:
        family = family_of[name]
        number = count[name]
        if family in FAMILY_DENSITY:
            rule = FAMILY_DENSITY[family]
            w, l = widths[family] * number, source_length(design) if family == "psource" else rule["l_um"]
            reason = (f"{number} finger{'s' if number > 1 else ''} of {widths[family]:g} um by {l:g} um at "
                      f"{rule['per_finger']:g} ibias a finger ({current}); {notes.get(family, rule['reason'])}")
        elif family == "load":
            w, l = design["w9_um"], design["l9_um"]
            reason = f"{number} fingers of {design['w9_um'] / number:g} um: {notes['load']}"
        elif family == "shift":
            w, l = shift_finger(design) * number, source_length(design)
            reason = (f"{number} fingers of {shift_finger(design):g} um by {l:g} um at M11's density, "
                      f"I_LS = {shift_ratio(design):g} ibias ({shift_ratio(design) * ibias_uA(design):.2f} uA) into RLS: "
                      f"{notes.get('shift', 'the level shift that lifts the load gate above its output')}")
        elif family == "amp_tail":
            w, l = amp_tail_finger(design["ibias"]), source_length(design)
            reason = (f"1 finger of {w:g} um by {l:g} um, a copy of M11's finger at {AMP_TAIL_PER_IBIAS:g} ibias "
                      f"({AMP_TAIL_PER_IBIAS * ibias_uA(design):.2f} uA): the reference loop's amplifier needs a unity gain of "
                      f"well under 1 MHz only, and its current counts in row 5; its V_SD is "
                      f"{least['vsd_tail'] * 1e3:.0f} mV against {least['vdsat_tail'] * 1e3:.0f} mV at {loop['c_corner']}'s top step")
        elif family == "amp_pair":
            w, l = AMP_PAIR["w_um"] * number, AMP_PAIR["l_um"]
            reason = (f"{number} fingers of {AMP_PAIR['w_um']:g} um by {l:g} um: PMOS, because the port and the tail node "
                      f"run from about 0.25 V to {max(part['v_port'] for part in loop['parts'].values()):.2f} V; weak inversion at "
                      f"half the amplifier's tail for the least V_SG ({least['vsg_pair'] * 1e3:.0f} mV at {loop['c_corner']}), "
                      f"and L = {l:g} um for a small offset")
        elif family == "amp_load":
            w, l = AMP_LOAD["w_um"] * number, AMP_LOAD["l_um"]
            reason = (f"{number} fingers of {AMP_LOAD['w_um']:g} um by {l:g} um: a long, narrow mirror in strong inversion "
                      "at half the amplifier's tail, so that its mismatch adds little offset and gt can swing over the "
                      "tails' whole gate range")
        else:
            raise SizeError(f"device {name} belongs to no family")
        sizes[name] = {"model": MODELS[name], "w_um": round(w, 3), "l_um": l, "ng": number, "reason": reason}
    return sizes


def first_pass_words(design, entry, goals):
    """The first pass's reasons for ibias, the load and the quad."""
    candidate = entry["candidate"]
    return {
        **first_pass_notes(design, entry),
        "conditions": f"set by the procedure: {entry['setter']} demands {entry['demands'][entry['setter']] * 1e6:.2f} uA and row 5 "
                      f"allows {entry['ibias_cap'] * 1e6:.2f} uA with its 10 % margin; N = {candidate.tail_ratio} and "
                      f"I_L = {candidate.il_ratio:g} ibias are the pair of current ratios, among those whose lever (I_B + I_L) / I_L "
                      f"is at most {LEVER_MAX:g}, whose candidate the procedure chose",
        "quad_w": (f"Eq. (9) asks V_DSAT = {goals['vdsat_eq9_v']:.3f} V at minimum gain for row 8; "
                   f"the procedure took {candidate.vdsat_v:.3f} V (2 I_D / g_m at I_B / 2, tt), because larger ones leave rows 1 and 2 shorter"),
        "quad_l": (f"of {', '.join(f'{l:g}' for l in L1_CHOICES)} um, the length whose quad shares "
                   "the shortfall of rows 1 and 2 best at every corner"),
        "rb": "sets the source-drain voltage of M11 and M5 (wide-swing cascode of Fig. 1)",
    }


def write_sizes(design, words, core_path, quad_path, generator="katis size vga_core"):
    ibias = design["ibias"]
    loop = design["loop"]
    r_b = design["r_b_ohm"]
    squares = r_b / RPPD_OHM_PER_SQ
    count = fingers(design)
    tail_ratio = count["MT1"] // count["MTD1"]
    il_ratio = design.get("il_ratio", I_L_PER_IBIAS)
    core = {
        "cell": "vga_core",
        "about": f"Sizes of the VGA core (Fig. 1 of the constant-bandwidth VGA paper, adapted to 1.2 V), written by `{generator}` "
                 "from Katis's gm/ID tables; design/vga_core.sizing.md is the why-report. Do not edit: run the procedure again.",
        "conditions": {
            "vcm_v": VCM, "ibias_ua": round(ibias * 1e6, 3), "ibref_ua": round(I_BREF_PER_IBIAS * ibias * 1e6, 3),
            "tail_ratio": tail_ratio, "i_b_ua": round(tail_ratio * I_BREF_PER_IBIAS * ibias * 1e6, 3),
            "i_l_ua": round(il_ratio * ibias * 1e6, 3),
            "reason": f"vcm 0.9 V at every corner (the first sizes' input common mode, kept). ibias is the one input reference, "
                      f"{words['conditions']}. I_Bref = 2 ibias, I_B = {tail_ratio} I_Bref, I_L = {il_ratio:g} ibias.",
            **({"tail_match_max_pct": design["tail_match_max_pct"]} if "tail_match_max_pct" in design else {}),
        },
        "subcells": {"XQ": {"cell": "vga_quad", "reason": "M1 to M4, sized by the procedure in design/vga_quad.sizes.json"}},
        "devices": device_sizes(design, words),
        "resistors": {"RB": {"model": "rppd", "w_um": RPPD_W_UM, "l_um": round(on_grid(squares * RPPD_W_UM), 3),
                             "reason": f"R_B = {squares:.1f} squares, {r_b / 1e3:.2f} kohm at {RPPD_OHM_PER_SQ:g} ohm/sq: "
                                       f"I_PB R_B = {r_b * ibias:.3g} V {words['rb']}"},
                      **{name: {"model": "rppd", "w_um": RPPD_W_UM, "l_um": round(loop["rz_l_um"], 3),
                                "reason": f"R_z = 1 / gm_d = {loop['r_z_ohm'] / 1e3:.1f} kohm, {loop['squares']:.1f} squares at "
                                          f"{RPPD_OHM_PER_SQ:g} ohm/sq, with gm_d the reference's at its least current "
                                          f"({loop['parts'][loop['r_corner']]['i_ref'] * 1e6:.2f} uA, top step, {loop['r_corner']}): "
                                          "the zero that C_c makes across the reference moves to infinity"}
                         for name in ("RZ1", "RZ2")},
                      **{name: {"model": "rppd", "w_um": RPPD_W_UM, "l_um": round(on_grid(shift_squares(design) * RPPD_W_UM), 3),
                                "reason": f"R_LS = {shift_squares(design):g} squares, "
                                          f"{shift_squares(design) * RPPD_OHM_PER_SQ / 1e3:.2f} kohm at {RPPD_OHM_PER_SQ:g} ohm/sq: "
                                          f"V_LS = I_LS R_LS = {shift_ratio(design) * ibias * shift_squares(design) * RPPD_OHM_PER_SQ * 1e3:.0f} mV "
                                          f"between the load's gate and its output; {words.get('shift', 'the level shift')}"}
                         for name in ("RLS1", "RLS2")}},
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
    for name in ("M1", "M2", "M3", "M4"):
        quad["devices"][name]["w_um"] = round(design["w1_um"], 3)
        quad["devices"][name]["l_um"] = design["l1_um"]
    quad["about"] = (f"Sizes of the input quad M1 to M4 (Fig. 1 of the constant-bandwidth VGA paper), written by `{generator}` "
                     "from Katis's gm/ID tables; design/vga_core.sizing.md is the why-report. Do not edit: run the procedure again.")
    quad["reasons"]["w_um"] = f"{design['w1_um']:g} um: {words['quad_w']}"
    quad["reasons"]["ng"] = (f"{QUAD_FINGERS} fingers of {design['w1_um'] / QUAD_FINGERS:g} um in 4 units of 2 fingers: a unit is "
                             "source-drain-source, so its centroid is its drain, and 4 units per device fill one "
                             "common-centroid row.")
    quad["reasons"]["l_um"] = f"{design['l1_um']:g} um: {words['quad_l']}"
    for path, data in ((core_path, core), (quad_path, quad)):
        text = json.dumps(data, indent=2) + "\n"
        tmp = Path(str(path) + ".tmp")
        tmp.write_text(text)
        tmp.replace(path)
    return core, quad
