import functools
import importlib.util
import json
import math
import re
import sys

import pytest

from conftest import ROOT, run_deck
from test_core_hand import HEADER as HAND_HEADER, OP_DECK, close, fold
from test_mc_probe import diode_loaded, row_min, run_folder, run_script as mc_run_script, without_line

sys.path.insert(0, str(ROOT / "benches"))
SCRIPT = ROOT / "benches" / "tailref_probe.py"
loader = importlib.util.spec_from_file_location("tailref_probe", SCRIPT)
tailref = importlib.util.module_from_spec(loader)
loader.loader.exec_module(tailref)

CORE = ROOT / "cells" / "vga_core.spice"
FLAT = ROOT / "tests" / "cases" / "vga_core_flat.spice"
FIGURE = re.compile(r"(?m)^(\w+) = (\S+)$")


def step_line(index, **change):
    values = {key: 0.5 for key in tailref.STEP_KEYS}
    values.update(vctrl=0.2 + 0.075 * (index - 1), il_ua=40.0, fold_share_pct=-1.0)
    values.update(change)
    return f"step {index} " + " ".join(f"{key} {values[key]:g}" for key in tailref.STEP_KEYS)


def steps_text(at=None):
    return "\n".join(step_line(index, **(at or {}).get(index, {})) for index in range(1, 10)) + "\n"


LOOPS = "".join(f"loop {end} tail {tail} dc_db 66 dc_re 2000 unity_mhz 0.9 phase_deg -90\n"
                for end in ("bottom", "top") for tail in (1, 2))
TRAN = "tran tail 1 before 1e-3 after 1.5e-3 least 1e-3 most 1.5e-3\ntran tail 2 before 3e-4 after 1e-4 least 1e-4 most 3e-4\n"


def budget_text(il_ua=70.5):
    return "".join(f"budget {k} sources_ua 900 feeders_ua -820 ports_ua -10 tails_ua 0.5 il_ua {il_ua}\n" for k in range(1, 10))


VDD = "vdd tail2_ua 10.2 port2_v 0.568\n"


def reduced(steps=None, loops=LOOPS, tran=TRAN, shares="top iexp2_ua 36.54\nshare 0.98 il_ua 37\nshare 1.02 il_ua 49\n",
            budget=None, vdd=VDD):
    text = (steps or steps_text()) + shares + vdd
    return tailref.reduce(tailref.read_steps(text), *tailref.read_shares(text), tailref.read_loops(loops),
                          tailref.read_tran(tran), tailref.read_budget(budget or budget_text()), tailref.read_vdd(text), 20)


# reductions
def test_fold_share_takes_the_greatest_magnitude_either_way():
    assert reduced(steps_text({3: {"fold_share_pct": -5.01}, 7: {"fold_share_pct": 4.0}}))["tail_fold_share_pct"] == 5.01
    assert reduced(steps_text({3: {"fold_share_pct": 4.0}, 7: {"fold_share_pct": -5.01}}))["tail_fold_signed_pct"] == -5.01
    assert reduced(steps_text({2: {"fold_share_pct": 5.01}, 8: {"fold_share_pct": -4.0}}))["tail_fold_signed_pct"] == 5.01


def test_headroom_takes_the_least_margin_either_tail():
    low1 = reduced(steps_text({9: {"mat1_sat_v": -0.089, "mat2_sat_v": 0.01}}))
    low2 = reduced(steps_text({9: {"mat1_sat_v": 0.01, "mat2_sat_v": -0.089}}))
    assert low1["mat_sat_min_mv"] == low2["mat_sat_min_mv"] == pytest.approx(-89)


@pytest.mark.parametrize("at, least", [
    ({2: {"m9_sat_v": 0.0499}, 8: {"m10_sat_v": 0.0501}}, 49.9),
    ({2: {"m10_sat_v": 0.0501}, 8: {"m9_sat_v": 0.0499}}, 49.9),
    ({2: {"m10_sat_v": 0.0499}, 8: {"m9_sat_v": 0.0501}}, 49.9),
    ({2: {"m9_sat_v": 0.0501}, 8: {"m10_sat_v": 0.0499}}, 49.9),
    ({5: {"m9_sat_v": 0.0501, "m10_sat_v": 0.0501}}, 50.1),
], ids=["m9 early", "m9 late", "m10 early", "m10 late", "just inside"])
def test_load_saturation_takes_the_least_over_steps_and_loads(at, least):
    values = reduced(steps_text(at))
    assert values["load_sat_min_mv"] == pytest.approx(least)
    assert (values["load_sat_min_mv"] >= row_min("load_saturation")) == (least > 50)


def test_phase_margin_takes_the_least_loop_either_order():
    first = LOOPS.replace("loop bottom tail 1 dc_db 66 dc_re 2000 unity_mhz 0.9 phase_deg -90",
                          "loop bottom tail 1 dc_db 66 dc_re 2000 unity_mhz 0.9 phase_deg -120.1")
    last = LOOPS.replace("loop top tail 2 dc_db 66 dc_re 2000 unity_mhz 0.9 phase_deg -90",
                         "loop top tail 2 dc_db 66 dc_re 2000 unity_mhz 0.9 phase_deg -120.1")
    assert reduced(loops=first)["tailref_phase_margin_deg"] == pytest.approx(59.9)
    assert reduced(loops=last)["tailref_phase_margin_deg"] == pytest.approx(59.9)


def test_overshoot_either_direction_just_past_ten_percent():
    rising = TRAN.replace("most 1.5e-3", "most 1.5505e-3")
    falling = TRAN.replace("after 1e-4 least 1e-4", "after 1e-4 least 0.798e-4")
    assert reduced(tran=rising)["tailref_step_pct"] == pytest.approx(10.1)
    assert reduced(tran=falling)["tailref_step_pct"] == pytest.approx(10.1)
    assert reduced()["tailref_step_pct"] == 0


@pytest.mark.parametrize("tail2, port2, missed", [(0.99, 0.568, "tail2_alive"), (10.2, 0.349, "port2_compliance"),
                                                  (1.01, 0.351, None)], ids=["tail2 off", "port2 low", "both inside"])
def test_vdd_figures_just_past_and_inside_the_rows(tail2, port2, missed):
    values = reduced(vdd=f"vdd tail2_ua {tail2} port2_v {port2}\n")
    assert f"{values['tail2_vdd_ua']:.6g} {values['port2_vdd_v']:.6g}" == f"{tail2} {port2}"
    misses = {name for name, figure in (("tail2_alive", "tail2_vdd_ua"), ("port2_compliance", "port2_vdd_v"))
              if values[figure] < row_min(name)}
    assert misses == ({missed} if missed else set())


@pytest.mark.parametrize("vdd", ["", VDD + VDD, "vdd tail2_ua 10.2\n", "vdd tail2_ua 10.2 port1_v 0.568\n"],
                         ids=["missing", "twice", "no port", "wrong port"])
def test_garbled_vdd_line_fails(vdd):
    with pytest.raises(tailref.Invalid, match="V_ctrl = VDD is not printed once"):
        reduced(vdd=vdd)


def test_vdd_line_not_a_number_fails():
    with pytest.raises(tailref.Invalid, match="tail2_ua at VDD"):
        reduced(vdd="vdd tail2_ua nan port2_v 0.568\n")


def test_positive_feedback_fails():
    loops = LOOPS.replace("loop top tail 2 dc_db 66 dc_re 2000", "loop top tail 2 dc_db 36 dc_re -65")
    with pytest.raises(tailref.Invalid, match="not above 1 with negative feedback"):
        reduced(loops=loops)


@pytest.mark.parametrize("text, says", [
    (steps_text().replace("step 9 ", "step 4 "), "step 4 repeats"),
    ("".join(steps_text().splitlines(True)[:8]), "not 1 to 9"),
    (steps_text().replace("step 5 vctrl 0.5 il_ua 40", "step 5 vctrl 0.5 il_ua nan"), "il_ua of step 5"),
    (steps_text().replace("fold_share_pct -1 tail1_err_pct", "fold_share_pct tail1_err_pct", 1), "does not parse as a step"),
    (steps_text().replace("step 10", "step 10").replace("step 9 ", "step 10 "), "not a whole number from 1 to 9"),
    (steps_text({4: {"m10_sat_v": math.nan}}), "m10_sat_v of step 4 is 'nan'"),
    (steps_text().replace("m10_sat_v 0.5\n", "m10_sat_v 0.5V\n", 1), "m10_sat_v of step 1 is '0.5V'"),
    (steps_text().replace(" m10_sat_v 0.5\n", "\n", 1), "does not parse as a step"),
])
def test_garbled_steps_fail(text, says):
    with pytest.raises(tailref.Invalid, match=says):
        tailref.read_steps(text)


@pytest.mark.parametrize("loops, tran, shares, says", [
    (LOOPS.replace("loop top tail 2", "loop top tail 1"), TRAN, None, "repeats"),
    ("".join(LOOPS.splitlines(True)[:3]), TRAN, None, "not both tails"),
    (LOOPS.replace("unity_mhz 0.9 phase_deg -90\n", "unity_mhz  phase_deg \n", 1), TRAN, None, "does not parse as a loop"),
    (LOOPS, TRAN.splitlines(True)[0], None, "not 1 and 2"),
    (LOOPS, TRAN.replace("after 1.5e-3 least 1e-3 most 1.5e-3", "after 1e-3 least 1e-3 most 1e-3"), None, "does not move"),
    (LOOPS, TRAN, "top iexp2_ua 36.54\nshare 0.98 il_ua 37\n", "not ['0.98', '1.02']"),
    (LOOPS, TRAN, "share 0.98 il_ua 37\nshare 1.02 il_ua 49\n", "not printed once"),
])
def test_garbled_runs_fail(loops, tran, shares, says):
    with pytest.raises(tailref.Invalid, match=re.escape(says)):
        reduced(loops=loops, tran=tran, **({"shares": shares} if shares else {}))


# netlist
def test_breaks_move_the_amplifier_inputs_only():
    found = tailref.mc_probe.devices(CORE.read_text())
    text = tailref.opened(CORE.read_text(), found)
    assert ".subckt vga_core vdd vss vinp vinn voutp voutn ibias iexp1 iexp2 brks1 brks2\n" in text
    assert "xmas1 na1 brks1 sa1 vdd" in text and "xmar2 gt2 t2 sa2 vdd" in text
    assert "xmtd1 iexp1 gt1 vss vss" in text and "xrz1 zc1 iexp1 vss" in text


def test_flat_netlist_fingers():
    found = tailref.mc_probe.devices(FLAT.read_text())
    lines = tailref.probe_lines(found)
    assert sum("let i_t1 = i_t1 +" in line for line in lines) == 40
    assert sum("let i_r2 = i_r2 +" in line for line in lines) == 1
    assert "let mat2_sat = @n.x1.xmat2.nsg13_lv_pmos[vsat]" in lines
    assert sum("let i_l = i_l +" in line for line in lines) == 3
    assert sum(line == "let m9_sat = m9_sat * (m9_sat le margin) + margin * (m9_sat gt margin)" for line in lines) == 1
    assert sum(line == "let m10_sat = m10_sat * (m10_sat le margin) + margin * (m10_sat gt margin)" for line in lines) == 2


def test_reference_probe_sums_mtd2():
    found = tailref.mc_probe.devices(CORE.read_text())
    assert tailref.reference_lines(found) == ["let i_r2 = 0", "let i_r2 = i_r2 + @n.x1.xmtd2.nsg13_lv_nmos[ids]"]
    text = "".join(line for line in CORE.read_text().splitlines(True) if not line.startswith("XMTD2 "))
    with pytest.raises(tailref.Invalid, match="i_r2 has no fingers"):
        tailref.reference_lines(tailref.mc_probe.devices(text))


def test_deck_without_reference_probes_fails():
    template = tailref.DECKS["tailref"].read_text().replace(tailref.REFERENCE_PROBES + "\n", "")
    with pytest.raises(tailref.Invalid, match="0 lines '\\* reference probes' in tailref.sp, not 1"):
        tailref.marks(template, "tailref", {tailref.REFERENCE_PROBES: 1})


def test_load_probes_read_m8_and_the_loads_on_g9_and_g10():
    found = tailref.mc_probe.devices(CORE.read_text())
    lines = tailref.probe_lines(found)
    assert [line for line in lines if line.startswith("let i_l = i_l +")] == ["let i_l = i_l + @n.x1.xm8.nsg13_lv_pmos[ids]"]
    assert lines[lines.index("let m9_sat = 10") + 1] == "let margin = @n.x1.xm9.nsg13_lv_nmos[vsat]"
    assert lines[lines.index("let m10_sat = 10") + 1] == "let margin = @n.x1.xm10.nsg13_lv_nmos[vsat]"
    assert tailref.load_lines(found) == (["save @n.x1.xm8.nsg13_lv_pmos[ids]"],
                                         ["let i_l = 0", "let i_l = i_l + @n.x1.xm8.nsg13_lv_pmos[ids]"])


@pytest.mark.parametrize("garble, says", [
    (lambda text: without_line(text, "XM8 "), "i_l has no fingers"),
    (lambda text: without_line(text, "XM9 "), "voutn, g9, vss, so m9_sat has no fingers"),
    (lambda text: without_line(text, "XM10 "), "voutp, g10, vss, so m10_sat has no fingers"),
    (diode_loaded, "so m9_sat has no fingers"),
], ids=["no m8", "no m9", "no m10", "diode loads"])
def test_missing_load_fails(garble, says):
    with pytest.raises(tailref.Invalid, match=says):
        tailref.probe_lines(tailref.mc_probe.devices(garble(CORE.read_text())))


def test_missing_amplifier_fails():
    text = "".join(line for line in CORE.read_text().splitlines(True) if not line.startswith("XMAT2 "))
    with pytest.raises(tailref.Invalid, match="mat2_sat has no fingers"):
        tailref.probe_lines(tailref.mc_probe.devices(text))


# script with ngspice at tt, no mismatch
def run_script(folder, **change):
    return mc_run_script(folder, script=SCRIPT, **change)


@functools.cache
def schematic_tt(folder):
    res = run_script(run_folder(folder / "tailref", CORE.read_text()))
    assert res.returncode == 0, res.stderr
    values = {name: float(value) for name, value in FIGURE.findall(res.stdout)}
    assert sorted(values) == sorted(tailref.FIGURES), res.stdout
    op = {m[1]: float(m[2]) for m in re.finditer(r"^(\w+) = (\S+)$", run_deck(OP_DECK.read_text(), HAND_HEADER, folder / "op"), re.M)}
    return values, op


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("tailref")


def test_schematic_meets_the_rows(folder):
    values, _ = schematic_tt(folder)
    assert values["tail_fold_share_pct"] < 5 and values["tailref_phase_margin_deg"] > 60 and values["tailref_step_pct"] < 10
    assert values["tail2_vdd_ua"] >= row_min("tail2_alive") and values["port2_vdd_v"] >= row_min("port2_compliance")


# at V_ctrl = VDD the clamp holds I_EXP2, as at the top step, and MTD2 carries what is left of the
# feeder's current; the feeder MPT2 is taken from the operating point at the top step, because at
# I_Bref - clamp = 8.6 uA a 1.5 % error of the feeder against I_Bref is 8 % of the difference
def test_tail2_at_vdd_by_hand(folder):
    values, op = schematic_tt(folder)
    conditions = json.loads((ROOT / "design" / "vga_ctrl.sizes.json").read_text())["conditions"]
    hand = op["ids_mpt2_ua"] - conditions["clamp_ua"]
    print(f"tail 2's reference at VDD: tailref {values['tail2_vdd_ua']:.3f} uA, hand {hand:.3f} uA")
    assert close(values["tail2_vdd_ua"], hand, 0.05)


# I_EXP2's share moves tail 2 by N dI / 2 at each fold node; the cascode takes eta of it, where the
# tails' own drains, fed from a current, do not load the fold node
def test_load_current_against_exp2_share_by_hand(folder):
    values, op = schematic_tt(folder)
    g_cascode = op["gm_m7_us"] + op["gmb_m7_us"] + op["gds_m7_us"]
    eta_cm = g_cascode / (g_cascode + op["gds_m5b_us"] + op["gds_m5l_us"])
    hand = eta_cm * values["il_exp2_hand_ua"]
    print(f"I_L over exp2_share 0.98 to 1.02: tailref {values['il_exp2_sens_ua']:.2f} uA, hand {hand:.2f} uA (eta {eta_cm:.3f})")
    assert close(values["il_exp2_sens_ua"], hand, 0.10)
    assert fold(op)[0] < eta_cm


# the loop's unity gain is gm of the pair over C_c, once C_c has split the poles
def test_unity_gain_by_hand(folder):
    values, op = schematic_tt(folder)
    cc = json.loads((ROOT / "design" / "vga_core.sizes.json").read_text())["capacitors"]["CC2"]
    c_c = cc["w_um"] * cc["l_um"] * 1.5e-15
    hand_mhz = op["gm_mas2_us"] * 1e-6 / (2 * math.pi * c_c) / 1e6
    measured = values["tailref_unity_min_mhz"]
    print(f"unity gain: tailref {measured:.3f} MHz, hand {hand_mhz:.3f} MHz")
    assert close(measured, hand_mhz, 0.25)


def test_script_fails_without_netlist(tmp_path):
    res = run_script(run_folder(tmp_path, CORE.read_text()), SIGNOFF_NETLIST=None)
    assert res.returncode == 2 and res.stdout == "" and "SIGNOFF_NETLIST is not set" in res.stderr


def test_script_fails_on_a_netlist_without_amplifiers(tmp_path):
    text = "".join(line for line in CORE.read_text().splitlines(True) if not line.startswith("XMAS1 "))
    res = run_script(run_folder(tmp_path, text))
    assert res.returncode == 2 and res.stdout == "" and "brks1 has no fingers" in res.stderr
    assert not (tmp_path / "tailref.sp").exists()


def test_shorted_joins_wire_pieces_and_keeps_ports():
    text = """.subckt vga_core a b
r1 a a__1 0.5
r2 a__1 net_7 2
c1 net_7 b 1f
c2 a__1 a 1f
x1 net_7 b b b sg13_lv_nmos w=1u l=1u
.ends vga_core
"""
    out = tailref.shorted(text)
    assert "x1 a b b b sg13_lv_nmos w=1u l=1u" in out and "c1 a b 1f" in out
    assert not any(line.startswith(("r", "c2")) for line in out.splitlines())
    with pytest.raises(tailref.Invalid, match="not two nodes and a value"):
        tailref.shorted(text.replace("r2 a__1 net_7 2", "r2 a__1 2"))


def test_budget_error_either_sign():
    assert reduced(budget=budget_text(69.4))["il_budget_err_ua"] == pytest.approx(1.1)
    assert reduced(budget=budget_text(71.6))["il_budget_err_ua"] == pytest.approx(1.1)
    assert reduced()["il_budget_err_ua"] == pytest.approx(0)


@pytest.mark.parametrize("text, says", [
    (budget_text().replace("budget 9 ", "budget 3 "), "budget 3 repeats"),
    ("".join(budget_text().splitlines(True)[:8]), "not 1 to 9"),
    (budget_text().replace("ports_ua -10 tails_ua", "ports_ua tails_ua", 1), "does not parse as a budget"),
])
def test_garbled_budget_fails(text, says):
    with pytest.raises(tailref.Invalid, match=says):
        tailref.read_budget(text)


# the budget's terms, added up, give the load's current: KCL at fn with the tails split evenly
def test_budget_adds_up_on_the_schematic(folder):
    values, _ = schematic_tt(folder)
    print(f"I_L budget: greatest gap {values['il_budget_err_ua']:.4f} uA over the nine steps")
    assert values["il_budget_err_ua"] < 1
