import functools
import json
import math
import re

import pytest

from conftest import ROOT, run_deck

TT = {"vdd": 1.2, "cl": 0.5e-12, "vctrl_lo": 0.2, "vctrl_hi": 0.8, "vctrl_n": 9}
HEADER = [".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ", ".temp 27",
          ".options num_threads=1", ".param " + " ".join(f"{k}={v}" for k, v in TT.items()),
          f".include {ROOT / 'cells' / 'vga_quad.spice'}", f".include {ROOT / 'cells' / 'vga_core.spice'}"]
OP_DECK = ROOT / "tests" / "cases" / "core_op_tt.sp"
FOUR_KT = 4 * 1.380649e-23 * 300.15
GAMMA = 2 / 3
GAIN_TOLERANCE = 1 - 10 ** (-1.5 / 20)
NOISE_TOLERANCE = 1 - 1 / 1.5


# difference as a fraction of the larger magnitude: symmetric in its arguments, and a factor F apart
# fails exactly when tolerance < 1 - 1/F; a swapped sign never passes
def close(measured, predicted, tolerance):
    return measured * predicted > 0 and abs(measured - predicted) <= tolerance * max(abs(measured), abs(predicted))


def run_tt(deck, folder):
    return run_deck(deck.read_text(), HEADER, folder)


def rows(pattern, text):
    return [{k: float(v) for k, v in m.groupdict().items()} for m in re.finditer(pattern, text, re.M)]


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("core_hand")


# runs inside the first test that asks, so a missing ngspice or kit fails every test instead of erroring
@functools.cache
def simulate(folder):
    op = {m[1]: float(m[2]) for m in re.finditer(r"^(\w+) = (\S+)$", run_tt(OP_DECK, folder / "op"), re.M)}
    ac = rows(r"^step (?P<step>\d+) vctrl (?P<vctrl>\S+) gain_db (?P<gain_db>\S+) gain_re (?P<gain_re>\S+)"
              r" bw_mhz (?P<bw_mhz>\S+)$", run_tt(ROOT / "benches" / "ac.sp", folder / "ac"))
    noise = re.search(r"^vn_in_nv = (\S+)$", run_tt(ROOT / "benches" / "noise.sp", folder / "noise"), re.M)
    idd_text = run_tt(ROOT / "benches" / "idd.sp", folder / "idd")
    idd = rows(r"^step (?P<step>\d+) vctrl (?P<vctrl>\S+) idd_ma_step (?P<idd_ma>\S+)$", idd_text)
    idd_max = re.search(r"^idd_ma = (\S+)$", idd_text, re.M)
    assert len(ac) == len(idd) == TT["vctrl_n"] and noise and idd_max, "a bench printed no figures"
    assert ac[-1]["vctrl"] == idd[-1]["vctrl"] == pytest.approx(TT["vctrl_hi"]), "the last step is not at vctrl_hi"
    assert "gm_m9_us" in op, "core_op_tt printed no figures"
    return op, ac, float(noise[1]), idd, float(idd_max[1])


def fold(op):
    # differential half circuit: the tails sit at ac ground, so gds1 and gds3 load fp in full
    g_cascode = op["gm_m7_us"] + op["gmb_m7_us"] + op["gds_m7_us"]
    g_fold = op["gds_m1_us"] + op["gds_m3_us"] + op["gds_m5b_us"] + op["gds_m5l_us"]
    eta = g_cascode / (g_cascode + g_fold)
    return eta, op["gm_m1_us"] - op["gm_m3_us"], op["gm_m9_us"] + op["gds_m9_us"]


def test_gain_top_step(folder):
    op, ac, *_ = simulate(folder)
    eta, g_diff_us, g_load_us = fold(op)
    hand = eta * g_diff_us / g_load_us
    top = ac[-1]
    measured = math.copysign(10 ** (top["gain_db"] / 20), top["gain_re"])
    print(f"gain: ac {top['gain_db']:.2f} dB, hand {20 * math.log10(abs(hand)):.2f} dB (eta {eta:.3f}),"
          f" ratio {measured / hand:.3f}")
    assert top["gain_re"] > 0, f"top-step gain_re {top['gain_re']} is not positive"
    assert close(measured, hand, GAIN_TOLERANCE), \
        f"top-step gain {measured:.3f} (ac, tt) against {hand:.3f} by hand, more than 1.5 dB apart"


def test_bandwidth_top_step(folder):
    op, ac, *_ = simulate(folder)
    _, _, g_load_us = fold(op)
    # voutn: M9 gate with its source overlap, M9 and M7 drain junctions, M7 gate-drain overlap
    c_out_ff = op["cgg_m9_ff"] + op["cgsol_m9_ff"] + op["cjd_m9_ff"] + op["cjd_m7_ff"] + op["cgdol_m7_ff"]
    hand_mhz = g_load_us * 1e-6 / (2 * math.pi * (TT["cl"] + c_out_ff * 1e-15)) / 1e6
    measured = ac[-1]["bw_mhz"]
    # the fold-node pole can only pull the measured figure below this one-pole estimate
    print(f"bandwidth: ac {measured:.1f} MHz, hand {hand_mhz:.1f} MHz (C_out {c_out_ff:.1f} fF),"
          f" ratio {measured / hand_mhz:.3f}")
    assert close(measured, hand_mhz, 0.30), \
        f"top-step bandwidth {measured:.1f} MHz (ac, tt) against {hand_mhz:.1f} MHz by hand"


def test_noise_vctrl_hi(folder):
    op, _, vn_nv, *_ = simulate(folder)
    eta, g_diff_us, _ = fold(op)

    # drain noise density at 10 MHz, A^2/Hz. The long-channel gamma is scaled by the card's own thermal
    # noise factor (1.85 on the PMOS card), and flicker is kept because M1's corner sits near 4 MHz.
    def density(device, kind):
        thermal = FOUR_KT * GAMMA * op[f"fnt_{kind}"] * op[f"gm_{device}_us"] * 1e-6
        return thermal + op[f"flicker_{device}_pa2hz"] * 1e-24

    # fold sources reach the differential output in full, the loads through 1/eta, the cascodes through (1 - eta)/eta
    fold_nodes = sum(density(d, "nmos") for d in ("m1", "m2", "m3", "m4")) + \
        sum(density(d, "pmos") for d in ("m5b", "m5l", "m6b", "m6l"))
    # each level shift's source and R_LS reach the output as load current, R_LS's noise voltage times gm9
    # (uS squared times kohm is 1e-9 S)
    shifts = density("mls1", "pmos") + density("mls2", "pmos") + FOUR_KT * 1e-9 * (
        op["gm_m9_us"] ** 2 * op["v_ls1_mv"] / op["ids_mls1_ua"] + op["gm_m10_us"] ** 2 * op["v_ls2_mv"] / op["ids_mls2_ua"])
    loads = (density("m9", "nmos") + density("m10", "nmos") + shifts) / eta ** 2
    cascodes = (density("m7", "pmos") + density("m8", "pmos")) * ((1 - eta) / eta) ** 2
    hand_nv = math.sqrt(fold_nodes + loads + cascodes) / (g_diff_us * 1e-6) * 1e9
    print(f"noise: bench {vn_nv:.3f} nV/rtHz, hand {hand_nv:.3f} nV/rtHz, ratio {vn_nv / hand_nv:.3f}")
    # power within a factor 1.5, so a factor of 2 in power (a single or differential slip) fails
    assert close(vn_nv ** 2, hand_nv ** 2, NOISE_TOLERANCE), \
        f"input noise {vn_nv:.3f} nV/rtHz (noise, tt) against {hand_nv:.3f} nV/rtHz by hand"


def test_supply_current_top_step(folder):
    op, _, _, idd, idd_max = simulate(folder)
    pmos = ("m11", "m11l", "m5b", "m5l", "m6b", "m6l", "mpt1", "mpt2", "mat1", "mat2")
    hand_ma = (op["ibias_ua"] + op["ctrl_ua"] + op["iexp1_ua"] + sum(op[f"ids_{d}_ua"] for d in pmos)) / 1e3
    greatest = max(idd, key=lambda row: row["idd_ma"])
    measured = idd[-1]["idd_ma"]
    print(f"supply: idd top step {measured:.4f} mA (idd_ma {idd_max:.4f} mA at step {greatest['step']:.0f}),"
          f" hand {hand_ma:.4f} mA, ratio {measured / hand_ma:.4f}")
    assert close(measured, hand_ma, 0.02), \
        f"top-step supply current {measured:.4f} mA (idd, tt) against {hand_ma:.4f} mA by KCL"


def test_load_current(folder):
    op, *_ = simulate(folder)
    kcl_ua = op["ids_m6b_ua"] + op["ids_m6l_ua"] - op["ids_m2_ua"] - op["ids_m4_ua"]
    design_ua = json.loads((ROOT / "design" / "vga_core.sizes.json").read_text())["conditions"]["i_l_ua"]
    measured = op["ids_m8_ua"]
    print(f"I_L: M8 {measured:.2f} uA, KCL at fn {kcl_ua:.2f} uA, design {design_ua:.1f} uA,"
          f" ratio to design {measured / design_ua:.3f}")
    assert close(measured, kcl_ua, 0.01), f"M8 carries {measured:.2f} uA, KCL at fn gives {kcl_ua:.2f} uA"
    # the load takes I_L and the level shift's current
    assert close(op["ids_m10_ua"], measured + op["ids_mls2_ua"], 0.01), \
        f"M10 carries {op['ids_m10_ua']:.2f} uA, M8 and MLS2 {measured + op['ids_mls2_ua']:.2f} uA"
    assert close(measured, design_ua, 0.25), f"I_L {measured:.2f} uA (op, tt) against {design_ua:.1f} uA designed"


def test_close_rejects_factor_two_and_sign():
    assert close(1.0, 0.71, 0.30) and close(0.71, 1.0, 0.30)
    assert not close(1.0, 0.69, 0.30) and not close(0.69, 1.0, 0.30)
    assert not close(2.0, 1.0, 0.30) and not close(1.0, 2.0, 0.30)
    assert not close(-1.0, 1.0, 0.30) and not close(1.0, -1.0, 0.30)

    assert close(10 ** (1.4 / 20), 1.0, GAIN_TOLERANCE) and close(1.0, 10 ** (1.4 / 20), GAIN_TOLERANCE)
    assert not close(10 ** (1.6 / 20), 1.0, GAIN_TOLERANCE) and not close(1.0, 10 ** (1.6 / 20), GAIN_TOLERANCE)
    assert not close(-6.9, 6.9, GAIN_TOLERANCE)

    # noise compares power, so sqrt(2) in density fails
    assert close(1.45, 1.0, NOISE_TOLERANCE) and close(1.0, 1.45, NOISE_TOLERANCE)
    assert not close(2.0, 1.0, NOISE_TOLERANCE) and not close(1.0, 2.0, NOISE_TOLERANCE)

    assert close(1.0, 0.991, 0.01) and close(0.991, 1.0, 0.01)
    assert not close(1.0, 0.989, 0.01) and not close(0.989, 1.0, 0.01)
