import json
import math
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from . import emit, gmid, spec
from . import core_model
from .core_model import RPPD_W_UM, rppd_sheet

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design" / "vga_ctrl.sizes.json"
REPORT = ROOT / "design" / "vga_ctrl.sizing.md"
CORE_SIZES = ROOT / "design" / "vga_core.sizes.json"
NMOS, PMOS, HBT = "sg13_lv_nmos", "sg13_lv_pmos", "npn13G2"

BOLTZMANN_OVER_Q = 8.617333e-5
HBT_AREA_SIGMA = 0.1          # the kit's npn13G2 mismatch: agauss(1, 0.1) on each device's area
HBT_NF = 1.018                # forward emission coefficient of the kit's npn13G2 model
BANDGAP_RATIO = 8             # Q2's devices over Q1's
BANDGAP_UNIT = 2              # Q1's devices
PAIR_RATIO = 2                # large side's devices over the small side's: the pair balances where V_ctrl = V0
PAIR_UNIT = 2                 # the small side's devices
OUTPUT_GAIN = 4               # MKB over MKA, and MGB over MGA
BIAS_FINGERS = 32             # MB0: a finger carries ibias / 32
TAIL_FINGERS = 44             # MT: I_T = 1.375 ibias
CLAMP_UNITS_PER_IBIAS = 8     # the clamp in steps of ibias / 8: one MC finger each, times OUTPUT_GAIN
CLAMP_TARGET = 0.82           # of I_Bref: the ceiling less room for tail 2's 1 uA in the worst sample
SPAN_MARGIN_DB = 2.0
SPAN_TOLERANCE_DB = 0.3
PASSES = 4
CALIBRATION_CLAMP = 13      # steps of ibias / 8 while calibrating; the clamp does not bear on V0, k or the free top
CLAMP_OVER_LEAST_TOP = 1.05   # architecture 3.2
CLAMP_CEILING = 0.85          # of I_Bref: the core's feeder less the tail mismatch's 3 sigma
CALIBRATIONS = 4
V0_TOLERANCE_V = 1e-3
DRIVE_TOLERANCE = 2e-3
TC_TOLERANCE_V = 1e-3

# first cut of the resistors, in um of rppd at 0.5 um; calibration replaces them
FIRST_R0_UM = 40.0
FIRST_R1_UM = 254.0


class SizeError(Exception):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def share(drive_ratio, vctrl, v0, temp_c, pair_ratio=PAIR_RATIO):
    """Small side's share of the pair's tail: one device against pair_ratio devices, balanced at V0."""
    return 1.0 / (1.0 + pair_ratio * math.exp(-drive_ratio * (vctrl - v0) / thermal_voltage(temp_c)))


def span_db(drive_ratio, vctrl_lo, vctrl_hi, temp_c, top_over_clamp=1.0, pair_ratio=PAIR_RATIO):
    """c1 with the pivot V0 at vctrl_hi: the top, held at the clamp, over the pair's share at vctrl_lo."""
    top = share(drive_ratio, vctrl_hi, vctrl_hi, temp_c, pair_ratio) / top_over_clamp
    return 20 * math.log10(top / share(drive_ratio, vctrl_lo, vctrl_hi, temp_c, pair_ratio))


def drive_ratio_for(span_target_db, vctrl_lo, vctrl_hi, temp_c, top_over_clamp=1.0):
    """The divider ratio k = V_d / (V_ctrl - V0) whose span at temp_c is span_target_db (bisection)."""
    low, high = 1e-3, 1.0
    if span_db(high, vctrl_lo, vctrl_hi, temp_c, top_over_clamp) < span_target_db:
        raise SizeError(f"no divider ratio up to {high} gives a span of {span_target_db:.2f} dB at {temp_c:g} C")
    if span_db(low, vctrl_lo, vctrl_hi, temp_c, top_over_clamp) >= span_target_db:
        return low
    for _ in range(80):
        mid = 0.5 * (low + high)
        if span_db(mid, vctrl_lo, vctrl_hi, temp_c, top_over_clamp) < span_target_db:
            low = mid
        else:
            high = mid
    return high


def next_drive_ratio(k, span, target, swing_v, temp_c):
    """Newton on the least span: the bottom of an exponential moves 20 log10(e) swing / V_T dB per unit of k."""
    sensitivity = 20 * math.log10(math.e) * swing_v / thermal_voltage(temp_c)
    return k + (target - span) / sensitivity


def zero_tc_ratio(vbe_slope_v_per_k, ratio=BANDGAP_RATIO, nf=HBT_NF):
    """R1 / R0 of the current-mode bandgap whose I R is flat: V_BE / R1 cancels the PTAT (nf k / q) ln(n) / R0."""
    if vbe_slope_v_per_k >= 0:
        raise SizeError(f"V_BE rises with temperature ({vbe_slope_v_per_k * 1e3:.3f} mV/K): no zero-TC ratio")
    return -vbe_slope_v_per_k / (nf * BOLTZMANN_OVER_Q * math.log(ratio))


def clamp_units(least_top_ua, ibias_ua, ibref_ua):
    """The clamp in steps of ibias / 8: at most 1.05 times the least top and CLAMP_TARGET I_Bref, under 0.85 I_Bref."""
    if least_top_ua <= 0 or ibias_ua <= 0:
        raise SizeError(f"least top {least_top_ua} uA and ibias {ibias_ua} uA must be positive")
    unit = ibias_ua / CLAMP_UNITS_PER_IBIAS
    fingers = math.floor(min(CLAMP_OVER_LEAST_TOP * least_top_ua, CLAMP_TARGET * ibref_ua) / unit + 1e-9)
    if fingers < 1:
        raise SizeError(f"1.05 times the least top, {CLAMP_OVER_LEAST_TOP * least_top_ua:.2f} uA, is under one finger ({unit:.3f} uA)")
    if fingers * unit > CLAMP_CEILING * ibref_ua:
        raise SizeError(f"the clamp, {fingers * unit:.2f} uA, would pass {CLAMP_CEILING} I_Bref = {CLAMP_CEILING * ibref_ua:.2f} uA: "
                        "lower the tail or the output gain")
    return fingers


def least(values):
    """(name, value) of the least value of a dict; ties go to the first name in sorted order."""
    if not values:
        raise SizeError("nothing to choose the least from")
    name = min(sorted(values), key=lambda key: values[key])
    return name, values[name]


# sizes

def on_grid(value_um):
    return round(core_model.on_grid(value_um), 3)


def mos(model, finger_w_um, l_um, fingers, reason):
    return {"model": model, "w_um": on_grid(finger_w_um * fingers), "l_um": l_um, "ng": fingers, "reason": reason}


def devices(ibias_ua, clamp):
    unit = ibias_ua / BIAS_FINGERS
    bias = (f"fingers of 4 um by 4 um at ibias / {BIAS_FINGERS} = {unit:.3f} uA each, in weak inversion so that the tail "
            "keeps its current with 0.14 V across it at ss_lv_cold")
    cascode = "fingers of 2 um by 1 um, ibias / 8 each: the stacked diode and the clamp's cascode run at one density"
    return {
        "MB0C": mos(NMOS, 2.0, 1.0, 8, f"8 {cascode}, so MC's drain sits at MB0's drain voltage: "
                                                  "the kit's halo devices, 4 um long, still moved 12 % with 0.2 V of drain "
                                                  "voltage at ff_hv_hot"),
        "MB0": mos(NMOS, 4.0, 4.0, BIAS_FINGERS, f"{BIAS_FINGERS} {bias}"),
        "MT": mos(NMOS, 4.0, 4.0, TAIL_FINGERS, f"{TAIL_FINGERS} {bias}: I_T = {TAIL_FINGERS / BIAS_FINGERS:g} ibias, so that "
                                                  f"{OUTPUT_GAIN} I_T / (1 + {PAIR_RATIO}) at the pivot lies above the clamp"),
        "MC": mos(NMOS, 4.0, 4.0, clamp, f"{clamp} {bias}: the clamp over {OUTPUT_GAIN}, compared with MKA's copy of the small "
                                          f"side, so that the clamp moves in steps of ibias / {CLAMP_UNITS_PER_IBIAS}"),
        "MCC": mos(NMOS, clamp / 2, 1.0, 1, "MB0C's density at MC's current; its gate is the stacked diode's top"),
        "MBA": mos(NMOS, 4.0, 4.0, 8, f"8 {bias}: the bandgap amplifier's tail"),
        "MNBI": mos(NMOS, 4.0, 4.0, 8, f"8 {bias}: the PMOS bias pbp"),
        "MPBD": mos(PMOS, 4.0, 2.0, 1, "the PMOS bias diode at ibias / 4"),
        "MPBN": mos(PMOS, 4.0, 2.0, 1, "ibias / 4 into the NMOS cascode bias"),
        "MNBC": mos(NMOS, 1.0, 2.0, 1, "the NMOS cascode bias nbc, 0.50 V at tt: MN2 and MNP keep 0.25 V at the top step, and port 2 "
                                       "keeps 0.08 V (ss_lv_cold) to 0.12 V (tt) over its cascode's source at the bottom step, "
                                       "where the cascode runs in weak inversion"),
        "MNPB": mos(NMOS, 4.0, 4.0, 8, f"8 {bias}: the port-1 cascode bias pbc"),
        "MPBC": mos(PMOS, 1.0, 3.0, 1, "pbc about 0.93 V under vdd: MP1's drain near MPO's at the top, port 1 in saturation down to 0.41 V"),
        "MNPK": mos(NMOS, 4.0, 4.0, 8, f"8 {bias}: the clamp's cascode bias pbk"),
        "MPKD": mos(PMOS, 2.0, 3.0, 1, "pbk: MKA's and MKB's drains high enough (0.75 V at ss_lv_hot) that MGA and MGB can divert "
                                        "with their gate above ground at the slow corners"),
        "MG1": mos(PMOS, 10.0, 4.0, 4, "bandgap leg at 7 to 8 uA, 4 fingers of 10 um by 4 um: wide, so that pbg sits high enough "
                                         "for the amplifier's inputs to stay saturated at fs_lv_cold and ss_lv_cold"),
        "MG2": mos(PMOS, 10.0, 4.0, 4, "as MG1"),
        "MG3": mos(PMOS, 10.0, 4.0, 4, "as MG1: the third leg is V0's current"),
        "MA1": mos(NMOS, 8.0, 4.0, 1, "amplifier input at ibias / 8 per side, 32 um^2 for a 0.98 mV offset sigma"),
        "MA2": mos(NMOS, 8.0, 4.0, 1, "as MA1"),
        "ML1": mos(PMOS, 7.0, 4.0, 2, "amplifier load at the bandgap legs' current density, so that pbg sits at the load "
                                       "diode's voltage and the systematic offset vanishes"),
        "ML2": mos(PMOS, 7.0, 4.0, 2, "as ML1"),
        "MSP": mos(PMOS, 0.5, 10.0, 1, "start-up pull-up, a fraction of a uA"),
        "MSN": mos(NMOS, 2.0, 1.0, 1, "start-up sense: holds su low once V_BE is up"),
        "MSU": mos(NMOS, 1.0, 1.0, 1, "start-up pull-down of pbg while the bandgap is off"),
        "MNS0C": mos(NMOS, 8.0, 2.0, 1, "stacked diode over MNS0, so that MNS1 copies at MNS0's drain voltage"),
        "MNS0": mos(NMOS, 8.0, 4.0, 4, "V0's current, 4 fingers of 8 um by 4 um"),
        "MNS1": mos(NMOS, 8.0, 4.0, 4, "as MNS0: I_S1 sunk at the driven base, V0 = I_S1 R_B1"),
        "MNS1C": mos(NMOS, 8.0, 2.0, 1, "as MNS0C"),
        "MPX": mos(PMOS, 16.0, 2.0, 1, "small side's collector load, 16 um by 2 um: QS's base-collector junction stays under 0.48 V "
                                         "forward at V_ctrl = VDD (ss_lv_cold)"),
        "MPY": mos(PMOS, 16.0, 2.0, 2, "large side's load, keeping its V_CE near QS's"),
        "MKA": mos(PMOS, 16.0, 2.0, 1, "the small side's copy that the clamp compares with MC"),
        "MKAC": mos(PMOS, 16.0, 0.5, 1, "MKA's cascode: MKA and MKB see one drain voltage, so the clamp's split is exact"),
        "MKB": mos(PMOS, 16.0, 2.0, OUTPUT_GAIN, f"{OUTPUT_GAIN} units of MKA: the output copy"),
        "MKBC": mos(PMOS, 16.0, 0.5, OUTPUT_GAIN, f"{OUTPUT_GAIN} units of MKAC"),
        "MGA": mos(PMOS, 32.0, 0.5, 1, "diverts the excess over the clamp from MKA's drain; 32 um, so that MKA's 13.3 uA of excess "
                                        "at V_ctrl = VDD leaves with vg at 0.11 V at ss_lv_hot"),
        "MGB": mos(PMOS, 32.0, 0.5, OUTPUT_GAIN, f"{OUTPUT_GAIN} units of MGA: the same split of MKB's current"),
        "MCS": mos(NMOS, 10.0, 1.0, 1, "the clamp loop's second stage, in weak inversion so that s stays under pa less MKAC's "
                                        "saturation voltage"),
        "MCL": mos(PMOS, 4.0, 2.0, 2, "its load, ibias / 2"),
        "MNO": mos(NMOS, 40.0, 10.0, 2, "output diode, 800 um^2, so that c3's 40 samples keep mean +- 3 sigma within 4 % "
                                         "at the bottom step, where the mirrors run in weak inversion"),
        "MN2": mos(NMOS, 40.0, 10.0, 2, "as MNO: port 2's copy"),
        "MN2C": mos(NMOS, 40.0, 1.0, 1, "port 2's cascode, 40 um by 1 um"),
        "MNP": mos(NMOS, 40.0, 10.0, 2, "as MN2: port 1's NMOS copy, at MN2's drain voltage through MNPC"),
        "MNPC": mos(NMOS, 40.0, 1.0, 1, "as MN2C"),
        "MPO": mos(PMOS, 25.0, 2.5, 10, "port 1's diode, 625 um^2, 10 fingers of 25 um by 2.5 um: near weak inversion at the top, "
                                         "so that MP1 stays saturated with 0.33 V across it at ss_lv_cold"),
        "MP1": mos(PMOS, 25.0, 2.5, 10, "as MPO: port 1's copy"),
        "MP1C": mos(PMOS, 25.0, 0.5, 4, "port 1's cascode"),
    }


def hbts():
    # the kit draws each npn13G2's area with a 10 % sigma whatever its Nx, so matched sides are several devices
    spread = "the kit's npn13G2 area has a 10 % sigma per device whatever Nx, so each side averages several devices"
    return {
        **{f"Q1{unit}": {"model": HBT, "nx": 1, "reason": f"one of the bandgap's {BANDGAP_UNIT} diodes on a; {spread}"}
           for unit in "AB"},
        **{f"Q2{unit}": {"model": HBT, "nx": 1, "reason": f"one of {BANDGAP_RATIO * BANDGAP_UNIT} diodes on c: "
                                                          f"Delta V_BE = (nf k T / q) ln {BANDGAP_RATIO}"}
           for unit in emit.Q2_UNITS},
        **{f"QS{unit}": {"model": HBT, "nx": 10, "reason": f"the pair's small side, {PAIR_UNIT} devices ({spread}); 10 emitters "
                                                            "lower V_BE by 24 mV against 4, which the tail's 0.14 V at ss_lv_cold needs"}
           for unit in emit.QS_UNITS},
        **{f"QB{unit}": {"model": HBT, "nx": 10, "reason": f"one of the pair's {PAIR_RATIO * PAIR_UNIT} large-side devices: "
                                                            "the pair balances where V_ctrl = V0"}
           for unit in emit.QB_UNITS},
    }


def resistors(r_um):
    reason = {
        "R0": f"Delta V_BE over R0 is the bandgap's PTAT part",
        "R1A": f"V_BE over R1 is its CTAT part; R1 / R0 = {r_um['R1'] / r_um['R0']:.3f} nulls V0's drift over the corners' "
               "temperatures (calibrated)",
        "R1B": "as R1A",
        "RT1": f"R_T / (R_T + R_B) = k, the pair's drive over V_ctrl - V0 (calibrated)",
        "RB1": f"V0 = I_S1 R_B1 (calibrated to the pivot)",
        "RT2": "as RT1, the reference base's divider",
        "RB2": "as RB1, to ground",
    }
    lengths = {"R0": r_um["R0"], "R1A": r_um["R1"], "R1B": r_um["R1"], "RT1": r_um["RT"], "RB1": r_um["RB"],
               "RT2": r_um["RT"], "RB2": r_um["RB"]}
    return {name: {"model": "rppd", "w_um": RPPD_W_UM, "l_um": on_grid(lengths[name]), "reason": reason[name]} for name in lengths}


def capacitors():
    return {
        "CG": {"model": "cap_cmim", "w_um": 20.0, "l_um": 20.0, "reason": "the bandgap loop's dominant pole at pbg"},
        "CM": {"model": "cap_cmim", "w_um": 36.0, "l_um": 36.0,
               "reason": "the clamp loop's Miller capacitor, 36 um square: after a power-up and a step of V_ctrl to VDD the "
                         "loop holds the clamp without ringing at ss_lv_cold and ff_hv_hot, after a spike of up to 2.2 times "
                         "the clamp for 0.2 us (studies/ctrl/ctrl_step.sp)"},
    }


def assemble(interface, calibrated, clamp, conditions_reason):
    ibias_ua, ibref_ua = interface
    return {
        "cell": "vga_ctrl",
        "about": "Sizes of the HBT control generator, written by `katis size vga_ctrl`; design/vga_ctrl.sizing.md is the "
                 "why-report. Do not edit: run the procedure again.",
        "conditions": {"ibias_ua": ibias_ua, "ibref_ua": ibref_ua, "drive_ratio": round(calibrated["k"], 4),
                       "v0_v": round(calibrated["v0"], 4), "clamp_ua": round(clamp * ibias_ua / CLAMP_UNITS_PER_IBIAS, 4),
                       "reason": conditions_reason},
        "devices": devices(ibias_ua, clamp),
        "hbts": hbts(),
        "resistors": resistors(calibrated["r_um"]),
        "capacitors": capacitors(),
    }


# simulation

def corners(limits=spec.LIMITS):
    locked = spec.locked(limits, SizeError)
    found = {}
    for name, corner in locked.corners.items():
        try:
            vctrl = {"vctrl_lo": float(corner["params"]["vctrl_lo"]), "vctrl_hi": float(corner["params"]["vctrl_hi"]),
                     "vctrl_n": int(corner["params"]["vctrl_n"])}
        except (KeyError, TypeError, ValueError):
            raise SizeError(f"{locked.path}: corner {name!r} lacks a process, vdd, temp or vctrl range") from None
        found[name] = {**{key: value for key, value in corner.items() if key != "params"}, **vctrl}
    if "tt" not in found:
        raise SizeError(f"{locked.path}: no tt corner")
    return found


def span_limit(limits=spec.LIMITS):
    return spec.bound(spec.locked(limits, SizeError), "ctrl_span", "min", SizeError)


def interface(core_sizes=CORE_SIZES):
    try:
        conditions = json.loads(Path(core_sizes).read_text())["conditions"]
        return float(conditions["ibias_ua"]), float(conditions["ibref_ua"])
    except (OSError, ValueError, KeyError, TypeError) as err:
        raise SizeError(f"{core_sizes}: no ibias_ua and ibref_ua under conditions ({err})") from None


def library_lines(models, corner):
    """The kit's corner libraries of one corner: transistors, HBTs, resistors and capacitors."""
    return [f".lib {models}/cornerMOSlv.lib mos_{corner['process']}", f".lib {models}/cornerHBT.lib hbt_{corner['hbt']}",
            f".lib {models}/cornerRES.lib res_{corner['res']}", f".lib {models}/cornerCAP.lib cap_{corner['cap']}"]


DECK = """vga_ctrl calibration at {name}
{libraries}
.include {netlist}
.temp {temp}
Vdd vdd 0 {vdd}
Ibias vdd ibias {ibias}u
Vctrl vctrl 0 {vctrl_hi}
Vp1 iexp1 0 0.5
Vp2 iexp2 0 0.5
X1 vdd 0 vctrl ibias iexp1 iexp2 vga_ctrl
.control
alter vctrl dc = {below}
op
let below = v(x1.b1) - v(x1.b2)
set below = "$&below"
alter vctrl dc = {above}
op
let above = v(x1.b1) - v(x1.b2)
set above = "$&above"
alter vctrl dc = {vctrl_lo}
op
let lo = i(vp1) * 1e6
set lo = "$&lo"
alter vctrl dc = {vctrl_hi}
op
let hi = i(vp1) * 1e6
let free = @n.x1.xmkb.nsg13_lv_pmos[ids] * 1e6
let tail = @n.x1.xmt.nsg13_lv_nmos[ids] * 1e6
echo "calibration below $below above $above lo_ua $lo hi_ua $&hi free_top_ua $&free tail_ua $&tail vbe_v $&v(x1.a)"
.endc
.end
"""


def simulate(sizes, name, corner, ibias_ua, workdir):
    folder = Path(workdir) / name
    folder.mkdir(parents=True, exist_ok=True)
    sizes_path = folder / "vga_ctrl.sizes.json"
    sizes_path.write_text(json.dumps(sizes))
    netlist = emit.write("vga_ctrl", sizes_path, folder / "vga_ctrl.spice")
    kit_folder = gmid.models_folder(gmid.KIT)
    swing = 0.1
    deck = DECK.format(name=name, libraries="\n".join(library_lines(kit_folder / "models", corner)), netlist=netlist, ibias=ibias_ua,
                       below=corner["vctrl_hi"] - swing, above=corner["vctrl_hi"] + swing, **corner)
    (folder / "run.sp").write_text(deck)
    shutil.copy(kit_folder / ".spiceinit", folder / ".spiceinit")
    env = dict(os.environ, PDK=gmid.KIT, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, env=env)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    return read_calibration(result.stdout, corner["vctrl_hi"], swing, f"{folder / 'run.log'}", result.returncode)


def read_calibration(text, vctrl_hi, swing, where, returncode=0):
    lines = [line.split() for line in text.splitlines() if line.startswith("calibration ")]
    if returncode != 0 or len(lines) != 1:
        raise SizeError(f"ngspice printed {len(lines)} calibration lines (exit {returncode}), see {where}")
    fields = lines[0][1:]
    try:
        values = {key: float(value) for key, value in zip(fields[::2], fields[1::2])}
    except ValueError:
        raise SizeError(f"unparsed calibration line {' '.join(lines[0])!r} in {where}") from None
    wanted = ("below", "above", "lo_ua", "hi_ua", "free_top_ua", "tail_ua", "vbe_v")
    missing = [key for key in wanted if key not in values or not math.isfinite(values[key])]
    if missing:
        raise SizeError(f"calibration line lacks {missing} in {where}")
    slope = (values["above"] - values["below"]) / (2 * swing)
    if slope <= 0:
        raise SizeError(f"the driven base does not rise with V_ctrl (slope {slope:g}) in {where}")
    values["k"] = slope
    if values["lo_ua"] <= 0 or values["hi_ua"] <= 0:
        raise SizeError(f"port 1 carries {values['lo_ua']:g} uA at vctrl_lo and {values['hi_ua']:g} uA at vctrl_hi in {where}")
    values["span_db"] = 20 * math.log10(values["hi_ua"] / values["lo_ua"])
    values["v0"] = vctrl_hi - swing - values["below"] / slope
    return values


def first_resistors(v0_target, k_target, sheet_ohm, vbe_guess_v=0.69, temp_c=27.0):
    """R_B and R_T from V0 = I_leg R_B, with I_leg = nf V_T ln(n) / R0 + V_BE / R1 at the first R0 and R1."""
    ohm = lambda length_um: sheet_ohm * length_um / RPPD_W_UM
    leg = HBT_NF * thermal_voltage(temp_c) * math.log(BANDGAP_RATIO) / ohm(FIRST_R0_UM) + vbe_guess_v / ohm(FIRST_R1_UM)
    rb_um = v0_target / leg / sheet_ohm * RPPD_W_UM
    return {"R0": FIRST_R0_UM, "R1": FIRST_R1_UM, "RB": rb_um, "RT": rb_um * k_target / (1 - k_target)}


def next_r1(history, vbe_v, temp_c):
    """R1 that nulls V0's drift: a secant over the last two runs, or the bandgap's equation after the first."""
    if len(history) >= 2 and history[-1]["drift_v"] != history[-2]["drift_v"]:
        (r_a, d_a), (r_b, d_b) = ((h["r_um"]["R1"], h["drift_v"]) for h in history[-2:])
        return r_b - d_b * (r_b - r_a) / (d_b - d_a)
    last = history[-1]
    r0, r1 = last["r_um"]["R0"], last["r_um"]["R1"]
    ptat = HBT_NF * BOLTZMANN_OVER_Q * math.log(BANDGAP_RATIO)

    def drift(r1_um):
        rate = ptat / r0 + last["vbe_slope"] / r1_um
        level = ptat * (temp_c + 273.15) / r0 + vbe_v / r1_um
        return last["span_k"] * last["v0"] * rate / level

    target = drift(r1) - last["drift_v"]
    low, high = 0.2 * r1, 5.0 * r1
    for _ in range(80):
        mid = 0.5 * (low + high)
        # drift falls as R1 falls (more CTAT)
        if drift(mid) > target:
            high = mid
        else:
            low = mid
    return 0.5 * (low + high)


def calibrate(interface, found, k_target, v0_target, sheet_ohm, workdir, progress, start=None):
    """Rescale R_B and R_T to the pivot and the divider ratio at tt, and R1 to a flat V0 from the coldest corner to the hottest."""
    tt = found["tt"]
    cold, hot = (extreme(corner["temp"] for corner in found.values()) for extreme in (min, max))
    temps = (cold, tt["temp"], hot)
    if start is None:
        r_um = first_resistors(v0_target, k_target, sheet_ohm, temp_c=tt["temp"])
    else:
        r_um, k_before = start
        r_um = dict(r_um, RT=r_um["RT"] * (k_target / (1 - k_target)) / (k_before / (1 - k_before)))
    history = []
    for attempt in range(1, CALIBRATIONS + 1):
        sizes = assemble(interface, {"k": k_target, "v0": v0_target, "r_um": r_um}, CALIBRATION_CLAMP, "calibration")
        runs = {temp: simulate(sizes, f"cal{attempt}_{temp:g}c", dict(tt, temp=temp), interface[0], workdir) for temp in temps}
        middle = runs[tt["temp"]]
        drift = runs[hot]["v0"] - runs[cold]["v0"]
        history.append({"attempt": attempt, "r_um": dict(r_um), "v0": middle["v0"], "k": middle["k"], "drift_v": drift,
                        "span_k": hot - cold, "vbe_slope": (runs[hot]["vbe_v"] - runs[cold]["vbe_v"]) / (hot - cold)})
        progress(f"katis size vga_ctrl: calibration {attempt}: V0 {middle['v0']:.4f} V, k {middle['k']:.4f}, "
                 f"V0 from {cold:g} to {hot:g} C {drift * 1e3:+.2f} mV")
        if (abs(middle["v0"] - v0_target) < V0_TOLERANCE_V and abs(middle["k"] - k_target) < DRIVE_TOLERANCE
                and abs(drift) < TC_TOLERANCE_V):
            return {"k": middle["k"], "v0": middle["v0"], "r_um": r_um, "history": history, "runs": runs}
        r_um = dict(r_um)
        r_um["R1"] = next_r1(history, middle["vbe_v"], tt["temp"])
        r_um["RB"] = r_um["RB"] * v0_target / middle["v0"]
        ratio = (k_target / (1 - k_target)) / (middle["k"] / (1 - middle["k"]))
        r_um["RT"] = r_um["RT"] * (r_um["RB"] / history[-1]["r_um"]["RB"]) * ratio
    raise SizeError(f"calibration did not settle in {CALIBRATIONS} runs: " +
                    "; ".join(f"V0 {h['v0']:.4f} V, k {h['k']:.4f}, drift {h['drift_v'] * 1e3:+.2f} mV" for h in history))


def run(limits=spec.LIMITS, core_sizes=CORE_SIZES, sizes_path=SIZES, report_path=REPORT, progress=print):
    ibias_ua, ibref_ua = interface(core_sizes)
    locked = spec.read(limits, SizeError)
    found = corners(locked)
    c1 = span_limit(locked)
    tt = found["tt"]
    hottest = max(corner["temp"] for corner in found.values())
    sheet = rppd_sheet("typ")
    target = c1 + SPAN_MARGIN_DB
    with tempfile.TemporaryDirectory(prefix="katis-ctrl-") as workdir:
        # the first k is the ideal pair's; the mirrors' errors at the bottom step are measured and k moves by Newton
        k_target = drive_ratio_for(target, tt["vctrl_lo"], tt["vctrl_hi"], hottest)
        passes = []
        start = None
        for outer in range(1, PASSES + 1):
            progress(f"katis size vga_ctrl: pass {outer}: k = {k_target:.4f}")
            calibrated = calibrate((ibias_ua, ibref_ua), found, k_target, tt["vctrl_hi"], sheet, workdir, progress, start)
            sizes = assemble((ibias_ua, ibref_ua), calibrated, CALIBRATION_CLAMP, "calibration")
            measured = {name: simulate(sizes, f"pass{outer}_{name}", corner, ibias_ua, workdir)
                        for name, corner in found.items()}
            worst_name, worst_span = least({name: m["span_db"] for name, m in measured.items()})
            passes.append({"pass": outer, "k": calibrated["k"], "worst": worst_name, "span_db": worst_span})
            progress(f"katis size vga_ctrl: pass {outer}: least span {worst_span:.2f} dB at {worst_name}")
            if abs(worst_span - target) < SPAN_TOLERANCE_DB:
                break
            if len(passes) >= 2 and passes[-1]["span_db"] != passes[-2]["span_db"]:
                (k_a, s_a), (k_b, s_b) = ((p["k"], p["span_db"]) for p in passes[-2:])
                k_target = k_b + (target - s_b) * (k_b - k_a) / (s_b - s_a)
            else:
                k_target = next_drive_ratio(k_target, worst_span, target, tt["vctrl_hi"] - tt["vctrl_lo"],
                                            found[worst_name]["temp"])
            start = (calibrated["r_um"], calibrated["k"])
        else:
            raise SizeError(f"the least span did not reach {target:g} dB in {PASSES} passes: " +
                            "; ".join(f"k {p['k']:.4f}, {p['span_db']:.2f} dB at {p['worst']}" for p in passes))
        least_name, least_top = least({name: m["free_top_ua"] for name, m in measured.items()})
        spread = max(m["free_top_ua"] for m in measured.values()) / least_top
        clamp = clamp_units(least_top, ibias_ua, ibref_ua)
        reason = (f"ibias = {ibias_ua:g} uA and I_Bref = {ibref_ua:g} uA from design/vga_core.sizes.json (the interface that refinement "
                  f"keeps). k = {calibrated['k']:.4f} gives c1 {c1:g} dB plus {SPAN_MARGIN_DB:g} dB at the worst corner, "
                  f"{passes[-1]['worst']} ({passes[-1]['span_db']:.2f} dB, pass {passes[-1]['pass']}); the free top spreads "
                  f"{spread:.3f} times over the corners. V0 = vctrl_hi, where the pair balances, so the top's "
                  f"share, 1 / (1 + {PAIR_RATIO}), does not move with temperature. The clamp is {clamp} steps of ibias / "
                  f"{CLAMP_UNITS_PER_IBIAS}, {clamp * ibias_ua / CLAMP_UNITS_PER_IBIAS:.2f} uA, the lesser of {CLAMP_OVER_LEAST_TOP} times the least free top "
                  f"({least_top:.2f} uA at {least_name}) and {CLAMP_TARGET} I_Bref, in even steps, under {CLAMP_CEILING} I_Bref.")
        final = assemble((ibias_ua, ibref_ua), calibrated, clamp, reason)
        write_json(sizes_path, final)
        write_text(report_path, why_report(final, calibrated, measured, found, least_name, least_top, spread, c1, passes))
    return final, calibrated, measured


def write_json(path, data):
    write_text(path, json.dumps(data, indent=2) + "\n")


def write_text(path, text):
    path = Path(path)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text)
    tmp.replace(path)


def reference_budget(sizes):
    """Sigma of V0 from the amplifier's offset and the legs' mismatch, by the kit's mismatch coefficients."""
    devices = sizes["devices"]
    r_um = {name: sizes["resistors"][name]["l_um"] for name in ("R0", "RB1")}
    a_vt_n, a_vt_p = 3.9e-3, 2.2e-3        # sg13_lv delvto mismatch, V um
    area = lambda name: devices[name]["w_um"] * devices[name]["l_um"]
    offset = math.sqrt(2) * a_vt_n / math.sqrt(area("MA1"))
    v0 = sizes["conditions"]["v0_v"]
    amplifier = offset * r_um["RB1"] / r_um["R0"]
    # a leg's mismatch moves I_S1 by gm / I times its threshold's difference; 15 /V near moderate inversion
    legs = v0 * 15.0 * math.sqrt(2) * a_vt_p / math.sqrt(area("MG3"))
    sink = v0 * 15.0 * math.sqrt(2) * a_vt_n / math.sqrt(area("MNS1"))
    # Delta V_BE from the kit's 10 % area sigma per device, averaged over each side's devices
    q1 = sum(1 for name in sizes["hbts"] if name.startswith("Q1"))
    q2 = sum(1 for name in sizes["hbts"] if name.startswith("Q2"))
    diodes = thermal_voltage(27.0) * HBT_AREA_SIGMA * math.sqrt(1 / q1 + 1 / q2) * r_um["RB1"] / r_um["R0"]
    return {"amplifier_offset_v": offset, "v0_from_offset_v": amplifier, "v0_from_legs_v": legs, "v0_from_sink_v": sink,
            "v0_from_diodes_v": diodes, "v0_sigma_v": math.sqrt(amplifier ** 2 + legs ** 2 + sink ** 2 + diodes ** 2)}


def why_report(sizes, calibrated, measured, found, least_name, least_top, spread, c1, passes):
    conditions = sizes["conditions"]
    budget = reference_budget(sizes)
    k, v0 = conditions["drive_ratio"], conditions["v0_v"]
    top_per_mv = 100 * (1 - 1 / (1 + PAIR_RATIO)) * k / thermal_voltage(27.0) * 1e-3
    lines = [
        "# Sizing of vga_ctrl",
        "",
        "Generated by `katis size vga_ctrl` (katis/size_ctrl.py); do not edit. The sizes are in design/vga_ctrl.sizes.json.",
        "",
        "The small side QS of an npn13G2 pair (two devices against four) carries the exponential. Its base is driven from a divider "
        "between vdd and V_ctrl, the other base from an equal divider to ground, and a current I_S1 from the bandgap is sunk at "
        f"the driven base, so that the pair sees k (V_ctrl - V0) with k = R_T / (R_T + R_B) = {k:.4f} and V0 = I_S1 R_B = {v0:.4f} V. "
        "Both are ratios of rppd: the res corners move neither. V_s = V_T / k is PTAT by that ratio. The current-mode bandgap "
        "(two Q1 against sixteen Q2, R0, R1) sets I_S1, its amplifier holding a and b equal.",
        "",
        "MKA copies the small side into the clamp's node s, where MC sinks the clamp over four. Above the clamp, MCS pulls vg "
        "down and MGA diverts MKA's excess; MGB, four times MGA at MKB's drain, diverts the same share of MKB's current, so that "
        "the output diode MNO receives the lesser of four times the small side and the clamp. MNO feeds port 2 (MN2) and, "
        "through MNP and MPO, port 1 (MP1), each cascoded.",
        "",
        "## Conditions",
        "",
        conditions["reason"],
        "",
        "## Calibration at tt",
        "",
        "| run | R0 (um) | R1 (um) | R_B (um) | R_T (um) | V0 (V) | k | V0 hottest less coldest (mV) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for entry in calibrated["history"]:
        r = entry["r_um"]
        lines.append(f"| {entry['attempt']} | {r['R0']:.2f} | {r['R1']:.2f} | {r['RB']:.2f} | {r['RT']:.2f} | {entry['v0']:.4f} | "
                     f"{entry['k']:.4f} | {entry['drift_v'] * 1e3:+.2f} |")
    lines += ["", "## Passes on k", "", "| pass | k | least span (dB) | at |", "|---|---|---|---|"]
    lines += [f"| {p['pass']} | {p['k']:.4f} | {p['span_db']:.2f} | {p['worst']} |" for p in passes]
    lines += ["", f"## Every corner (last pass, ports held at 0.5 V, clamp at {CALIBRATION_CLAMP} steps)", "",
              "| corner | V0 (V) | k | free top (uA) | I_EXP1 at vctrl_lo (uA) | at vctrl_hi (uA) | span (dB) | I_T (uA) |",
              "|---|---|---|---|---|---|---|---|"]
    for name in found:
        m = measured[name]
        lines.append(f"| {name} | {m['v0']:.4f} | {m['k']:.4f} | {m['free_top_ua']:.2f} | {m['lo_ua']:.3f} | {m['hi_ua']:.2f} | "
                     f"{m['span_db']:.2f} | {m['tail_ua']:.2f} |")
    v0s = [m["v0"] for m in measured.values()]
    lines += ["",
              f"The least free top is {least_top:.2f} uA at {least_name}; the clamp is {conditions['clamp_ua']:g} uA, and the free "
              f"top spreads {spread:.3f} times over the corners. c1's limit is {c1:g} dB. The output mirror's diode MNO runs "
              "under 3 V_T of drain voltage at the bottom step at the hot corners, so the ports there carry more than four "
              "times the small side and the span is less than the ideal pair's; k is therefore set on the measured span.",
              "", "## The reference's error budget", "",
              f"V0 moves the top by (1 - s) k / V_T, {top_per_mv:.2f} %/mV at 27 C with s = 1 / (1 + {PAIR_RATIO}), "
              "and the bottom by k / V_T. Its budget:", "",
              "| source | V0 (mV) |", "|---|---|",
              f"| systematic over the ten corners (this run, greatest less least) | {(max(v0s) - min(v0s)) * 1e3:.2f} |",
              f"| amplifier offset, sigma {budget['amplifier_offset_v'] * 1e3:.2f} mV times R_B / R0 | {budget['v0_from_offset_v'] * 1e3:.2f} (sigma) |",
              f"| MG3 against MG1, sigma | {budget['v0_from_legs_v'] * 1e3:.2f} (sigma) |",
              f"| MNS1 against MNS0, sigma | {budget['v0_from_sink_v'] * 1e3:.2f} (sigma) |",
              f"| Q1 against Q2, 10 % area sigma a device, times R_B / R0 | {budget['v0_from_diodes_v'] * 1e3:.2f} (sigma) |",
              f"| all mismatch, sigma | {budget['v0_sigma_v'] * 1e3:.2f} |",
              "", "## Devices", "", "| device | model | W (um) | L (um) | fingers | reason |", "|---|---|---|---|---|---|"]
    for name, dev in sizes["devices"].items():
        lines.append(f"| {name} | {dev['model']} | {dev['w_um']:g} | {dev['l_um']:g} | {dev['ng']} | {dev['reason']} |")
    lines += ["", "| device | emitters (Nx) | reason |", "|---|---|---|"]
    for name, hbt in sizes["hbts"].items():
        lines.append(f"| {name} | {hbt['nx']} | {hbt['reason']} |")
    lines += ["", "| device | model | W (um) | L (um) | reason |", "|---|---|---|---|---|"]
    for group in ("resistors", "capacitors"):
        for name, part in sizes[group].items():
            lines.append(f"| {name} | {part['model']} | {part['w_um']:g} | {part['l_um']:g} | {part['reason']} |")
    return "\n".join(lines) + "\n"
