import importlib.util
import math
import re
import sys

import pytest

from katis import emit

from conftest import ROOT
from test_mc_probe import HEADER as MC_HEADER, run_folder, run_script as mc_run_script

sys.path.insert(0, str(ROOT / "benches"))
SCRIPT = ROOT / "benches" / "ctrl_probe.py"
loader = importlib.util.spec_from_file_location("ctrl_probe", SCRIPT)
ctrl = importlib.util.module_from_spec(loader)
loader.loader.exec_module(ctrl)

CELL = ROOT / "cells" / "vga_ctrl.spice"
HEADER = [*MC_HEADER, ".lib cornerHBT.lib hbt_typ"]
FIGURE = re.compile(r"(?m)^(\w+) = (\S+)$")
NAMES = ("xq1", "xqs", "xqb1")

# a clean run: no figure near its limit, the clamp holding from step 9 to VDD
VCTRL = {**{step: round(0.2 + 0.075 * (step - 1), 6) for step in range(1, 10)}, 10: 0, 11: 1.2, 12: 0.2}
CURRENT_UA = {1: 1.0, 2: 1.6, 3: 2.6, 4: 4.2, 5: 6.8, 6: 11.0, 7: 17.8, 8: 25.0, 9: 30.0, 10: 0.5, 11: 30.15, 12: 1.0}


def printed(points=None, vce=None, drop=()):
    lines = []
    for index in range(1, 13):
        row = {"vctrl": VCTRL[index], "iexp1_ua": CURRENT_UA[index], "iexp2_ua": CURRENT_UA[index], "idd_ua": 250.0}
        row.update((points or {}).get(index, {}))
        voltages = {name: 0.7 for name in NAMES}
        voltages.update((vce or {}).get(index, {}))
        lines.append(f"point {index} " + " ".join(f"{key} {value}" for key, value in row.items()))
        lines.append(f"vce {index} " + " ".join(f"{name} {value}" for name, value in voltages.items()))
    return "\n".join(line for line in lines if not line.startswith(drop)) + "\n"


FOUND = [ctrl.Transistor(name, "c", "b", "e") for name in NAMES]


def reduced(points=None, vce=None):
    text = printed(points, vce)
    return ctrl.reduce(ctrl.read_points(text), ctrl.read_voltages(text, FOUND))


def test_clean_run():
    values = reduced()
    assert values["span_db"] == pytest.approx(20 * math.log10(30))
    assert values["match_pct"] == 0 and values["overdrive_pct"] == pytest.approx(0.5)
    assert values["clamp_step"] == 9 and values["chip_redraw_na"] == 0 and values["vce_max_v"] == 0.7


# span
@pytest.mark.parametrize("port", ["iexp1_ua", "iexp2_ua"])
def test_span_just_under_24_db_either_port(port):
    low = 30 / 10 ** (23.99 / 20)
    values = reduced({1: {port: low}})
    assert values["span_db"] == pytest.approx(23.99) and values["span_db"] < 24


# match
@pytest.mark.parametrize("at, sign", [({3: 1.0201, 7: 0.985}, 1), ({3: 0.985, 7: 1.0201}, 1),
                                      ({3: 0.9799, 7: 1.015}, -1), ({3: 1.015, 7: 0.9799}, -1)],
                         ids=["worse first, high", "worse second, high", "worse first, low", "worse second, low"])
def test_match_takes_the_worst_step_with_its_sign(at, sign):
    values = reduced({step: {"iexp2_ua": CURRENT_UA[step] * ratio} for step, ratio in at.items()})
    assert values["match_pct"] == pytest.approx(2.01) and values["match_pct"] > 2
    assert values["match_signed_pct"] == pytest.approx(sign * 2.01)


def test_match_leaves_out_the_points_off_the_steps():
    assert reduced({10: {"iexp2_ua": 0.6}, 11: {"iexp2_ua": 31.0}, 12: {"iexp2_ua": 1.1}})["match_pct"] == 0


# overdrive
@pytest.mark.parametrize("worse, other", [("iexp1_ua", "iexp2_ua"), ("iexp2_ua", "iexp1_ua")])
def test_overdrive_just_past_five_percent_either_port(worse, other):
    values = reduced({11: {worse: 30 * 1.0501, other: 30 * 1.02}})
    assert values["overdrive_pct"] == pytest.approx(5.01) and values["overdrive_pct"] > 5


# V_CE
@pytest.mark.parametrize("vce", [{10: {"xq1": 1.001}, 11: {"xqb1": 0.95}}, {10: {"xq1": 0.95}, 11: {"xqb1": 1.001}},
                                 {5: {"xqs": 1.001}}], ids=["at 0", "at VDD", "on a step"])
def test_vce_just_past_one_volt_anywhere(vce):
    assert reduced(vce=vce)["vce_max_v"] == pytest.approx(1.001)


def test_vce_of_the_repeated_point_is_not_counted_again():
    assert reduced(vce={12: {"xqs": 1.2}})["vce_max_v"] == 0.7


# supply current
@pytest.mark.parametrize("idd", [{2: 410.0, 11: 405.0}, {2: 405.0, 11: 410.0}, {10: 410.0}])
def test_idd_takes_the_greatest_point(idd):
    assert reduced({index: {"idd_ua": value} for index, value in idd.items()})["idd_ua"] == 410.0


# clamp
@pytest.mark.parametrize("step9, supply, step", [(25.0 * 1.0099, 25.0 * 1.0099, 8), (25.0 * 1.0101, 25.0 * 1.0101 * 1.0099, 9),
                                                 (30.0, 30.0 * 1.0101, 10), (24.0, 24.5, 8)],
                         ids=["holds at 8", "holds at 9", "never", "falls at 8"])
def test_clamp_step(step9, supply, step):
    assert reduced({9: {"iexp1_ua": step9, "iexp2_ua": step9}, 11: {"iexp1_ua": supply, "iexp2_ua": supply}})["clamp_step"] == step


def test_clamp_step_follows_port_1():
    assert reduced({11: {"iexp2_ua": 31.0}})["clamp_step"] == 9
    assert reduced({11: {"iexp1_ua": 31.0}})["clamp_step"] == 10


# port currents at the ends
@pytest.mark.parametrize("first, second", [(0.9, 1.0), (1.0, 0.9)])
def test_end_currents_take_the_lesser_port(first, second):
    values = reduced({1: {"iexp1_ua": first, "iexp2_ua": second}, 12: {"iexp1_ua": first, "iexp2_ua": second},
                      9: {"iexp1_ua": 30 * first, "iexp2_ua": 30 * second}, 11: {"iexp1_ua": 30.1 * first, "iexp2_ua": 30.1 * second}})
    assert values["iexp_lo_ua"] == 0.9
    assert values["iexp_hi_ua"] == pytest.approx(27)
    assert values["iexp_vdd_ua"] == pytest.approx(27.09)


# one chip per sample
@pytest.mark.parametrize("again", [1.0012, 0.9988])
def test_redraw_either_way(again):
    assert reduced({12: {"iexp2_ua": again}})["chip_redraw_na"] == pytest.approx(1.2)


def test_redraw_reads_port_2():
    assert reduced({12: {"iexp1_ua": 1.5}})["chip_redraw_na"] == 0


# currents that allow no ratio
@pytest.mark.parametrize("index, port, value", [(1, "iexp1_ua", 0), (5, "iexp2_ua", -0.1), (9, "iexp2_ua", 0), (11, "iexp1_ua", -1e-3)])
def test_no_current_where_a_ratio_is_taken_fails(index, port, value):
    with pytest.raises(ctrl.Invalid, match=f"{port} is .* at {ctrl.label(index)}, not above zero"):
        reduced({index: {port: value}})


def test_no_current_at_zero_is_a_figure():
    assert reduced({10: {"iexp1_ua": 0, "iexp2_ua": -1e-6}})["span_db"] > 24


# printed lines
@pytest.mark.parametrize("text, says", [
    (printed(drop=("point 4 ",)), "points [1, 2, 3, 5, 6, 7, 8, 9, 10, 11, 12] printed, not 1 to 12"),
    (printed().replace("point 4 vctrl 0.425 iexp1_ua 4.2", "point 4 vctrl 0.425 iexp1_ua 4.2.1"), "iexp1_ua at step 4 is '4.2.1'"),
    (printed().replace("point 6 vctrl 0.575 iexp1_ua 11.0", "point 6 vctrl 0.575 iexp1_ua nan"), "iexp1_ua at step 6 is 'nan'"),
    (printed().replace("iexp2_ua 25.0 ", ""), "does not parse as a point"),
    (printed().replace("point 12 ", "point 1 "), "point 1 repeats"),
    (printed().replace("point 12 ", "point 13 "), "not a whole number from 1 to 12"),
    (printed(drop=("vce 11 ",)), "V_CE printed at points"),
    (printed().replace("vce 3 xq1 0.7 ", "vce 3 "), "does not parse as the V_CE of xq1, xqs, xqb1"),
    (printed().replace("vce 7 xq1 0.7 xqs 0.7", "vce 7 xq1 0.7 xqs inf"), "V_CE of xqs at step 7 is 'inf'"),
], ids=["missing step", "unparsed number", "nan", "missing port", "repeat", "extra point", "missing vce", "missing device", "inf"])
def test_garbled_lines_fail(text, says):
    with pytest.raises(ctrl.Invalid, match=re.escape(says)):
        ctrl.reduce(ctrl.read_points(text), ctrl.read_voltages(text, FOUND))


# port table
PORT_ROWS = "".join(f"tt,{step},{VCTRL[step]},0.5,0.51\n" for step in range(1, 10))
PORT_TABLE = "# generated\ncorner,step,vctrl_v,port1_v,port2_v\n" + PORT_ROWS


def test_port_lines_put_steps_1_and_9_at_the_rails():
    text = PORT_TABLE.replace("tt,1,0.2,0.5,", "tt,1,0.2,0.44,").replace("tt,9,0.8,0.5,0.51", "tt,9,0.8,0.41,0.57")
    port1, port2 = ctrl.port_lines(ctrl.read_ports(text, "tt"))
    assert port1 == "compose port1_v values 0.44 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.41 0.44 0.41 0.44"
    assert port2.split()[-3:] == ["0.51", "0.57", "0.51"]


@pytest.mark.parametrize("text, says", [
    (PORT_TABLE.replace("tt,", "ss_lv_cold,"), "corner tt is not in ctrl_ports.csv"),
    (PORT_TABLE.replace("tt,5,0.5,0.5,0.51\n", ""), "steps [1, 2, 3, 4, 6, 7, 8, 9] at tt, not 1 to 9"),
    (PORT_TABLE.replace("tt,5,0.5,0.5,0.51", "tt,5,0.5,0.5,O.51"), "port2_v of step 5 at tt in ctrl_ports.csv is 'O.51'"),
    (PORT_TABLE.replace("tt,5,0.5,0.5,0.51", "tt,5,0.5,nan,0.51"), "port1_v of step 5 at tt in ctrl_ports.csv is 'nan'"),
    (PORT_TABLE.replace("tt,5,0.5,0.5,0.51", "tt,5,0.5,0.5"), "has 4 cells, not 5"),
    (PORT_TABLE.replace("tt,5,", "tt,4,"), "step 4 at tt twice"),
    (PORT_TABLE.replace("port2_v", "port_v"), "does not start with the columns"),
], ids=["missing corner", "missing step", "unparsed number", "nan", "missing port", "repeat", "columns"])
def test_garbled_port_table_fails(text, says):
    with pytest.raises(ctrl.Invalid, match=re.escape(says)):
        ctrl.read_ports(text, "tt")


def test_committed_port_table_has_every_corner():
    text = ctrl.PORTS.read_text()
    assert text.startswith("# generated by scripts/ctrl_ports.py")
    for corner in ("tt", "ss_lv_cold", "ss_lv_hot", "ff_hv_cold", "ff_hv_hot", "sf_lv_hot", "fs_lv_cold", "ff_lv_hot",
                   "ss_lv_hot_rc_best", "ff_lv_hot_rc_worst"):
        steps = ctrl.read_ports(text, corner)
        assert [steps[step]["vctrl_v"] for step in range(1, 10)] == [VCTRL[step] for step in range(1, 10)]


def test_steps_off_the_table_fail():
    steps = ctrl.read_ports(PORT_TABLE.replace("tt,3,0.35,", "tt,3,0.36,"), "tt")
    with pytest.raises(ctrl.Invalid, match="step 3 ran at V_ctrl = 0.35 V, but ctrl_ports.csv holds the ports of V_ctrl = 0.36 V"):
        ctrl.check_steps(ctrl.read_points(printed()), steps, "tt")


# netlist
def test_cell_transistors():
    found = ctrl.transistors(CELL.read_text())
    names = [f"x{name.lower()}" for name in emit.CTRL_HBTS]
    assert [device.name for device in found] == names
    lines = ctrl.voltage_lines(found)
    assert "  let vce1 = v(xctrl.a) - 0" in lines
    small = names.index("xqsa") + 1
    assert f"  let vce{small} = v(xctrl.cx) - v(xctrl.e)" in lines
    assert lines[-1].startswith('  echo "vce $k xq1a $&vce1 xq1b $&vce2 ') and lines[-1].endswith(f' xqbd $&vce{len(names)}"')


def test_port_nets_are_the_bench_nets():
    text = ".subckt vga_ctrl vdd vss vctrl ibias iexp1 iexp2\nxq iexp2 ibias vss vss npn13G2 Nx=2\nxr n1 vdd__2 rppd\n.ends\n"
    assert ctrl.voltage_lines(ctrl.transistors(text))[0] == "  let vce1 = v(iexp2) - 0"


@pytest.mark.parametrize("garble, says", [
    (lambda text: text.replace(".subckt vga_ctrl vdd vss vctrl", ".subckt vga_ctrl vss vdd vctrl"), "as the deck wires them"),
    (lambda text: text.replace("XQSA cx b1 e vss npn13G2", "XQSA cx b1 e npn13G2"), "xqsa has 3 nodes, not c b e bn"),
    (lambda text: re.sub(r"(?m)^XQ.*\n", "", text), "no npn13G2 in vga_ctrl"),
    (lambda text: text.replace(".ends", ""), "has no .ends"),
], ids=["port order", "three nodes", "no hbt", "no ends"])
def test_garbled_netlist_fails(garble, says):
    with pytest.raises(ctrl.Invalid, match=says):
        ctrl.transistors(garble(CELL.read_text()))


# script
def run_script(folder, **change):
    return mc_run_script(folder, script=SCRIPT, **{"SIGNOFF_CORNER": "tt", **change})


def assert_fails(res, says):
    assert res.returncode == 2, res.stdout + res.stderr
    assert res.stdout == "" and says in res.stderr, res.stderr


def test_script_at_tt(tmp_path):
    res = run_script(run_folder(tmp_path, CELL.read_text(), header=HEADER))
    assert res.returncode == 0, res.stderr
    values = dict(FIGURE.findall(res.stdout))
    assert list(values) == list(ctrl.FIGURES), res.stdout
    assert all(math.isfinite(float(value)) for value in values.values()), res.stdout
    deck = (tmp_path / "ctrl.sp").read_text()
    tt_step1 = next(line for line in ctrl.PORTS.read_text().splitlines() if line.startswith("tt,1,"))
    assert deck.count("  let vce") == len(emit.CTRL_HBTS) and f"compose port1_v values {tt_step1.split(',')[3]} " in deck
    assert float(values["chip_redraw_na"]) == 0 and float(values["clamp_step"]) > 8


@pytest.mark.parametrize("change, says", [
    ({"SIGNOFF_CORNER": None}, "SIGNOFF_CORNER is not set"),
    ({"SIGNOFF_NETLIST": None}, "SIGNOFF_NETLIST is not set"),
    ({"SIGNOFF_CORNER": "tt_lv_warm"}, "corner tt_lv_warm is not in ctrl_ports.csv"),
])
def test_script_fails_before_simulating(tmp_path, change, says):
    assert_fails(run_script(run_folder(tmp_path, CELL.read_text(), header=HEADER), **change), says)
    assert not (tmp_path / "ctrl.sp").exists()


def test_script_fails_when_ngspice_fails(tmp_path):
    assert_fails(run_script(run_folder(tmp_path, CELL.read_text(), header=MC_HEADER)), "ngspice failed on ctrl.sp")


@pytest.mark.parametrize("text, says", [
    (printed(drop=("point 4 ",)), "not 1 to 12"),
    (printed().replace("iexp1_ua 6.8", "iexp1_ua nan"), "is 'nan'"),
    (printed().replace("iexp2_ua 25.0 ", ""), "does not parse as a point"),
], ids=["missing step", "nan", "missing port"])
def test_script_fails_on_garbled_output(tmp_path, monkeypatch, capsys, text, says):
    folder = run_folder(tmp_path, CELL.read_text(), header=HEADER)
    for name, value in {"SIGNOFF_DIR": folder, "SIGNOFF_HEADER": folder / "header.spice",
                        "SIGNOFF_NETLIST": folder / "cells.spice", "SIGNOFF_CORNER": "tt"}.items():
        monkeypatch.setenv(name, str(value))
    names = " ".join(f"{device.name} 0.7" for device in ctrl.transistors(CELL.read_text()))
    output = re.sub(r"(?m)^vce (\d+) .*$", rf"vce \1 {names}", text)
    monkeypatch.setattr(ctrl, "run", lambda name, deck, folder: output)
    assert ctrl.main() == 2
    out, err = capsys.readouterr()
    assert out == "" and err.startswith("ctrl_probe: ") and says in err
