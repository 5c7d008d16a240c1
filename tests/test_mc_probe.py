import json
import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from conftest import ROOT

SCRIPT = ROOT / "benches" / "mc_probe.py"
loader = importlib.util.spec_from_file_location("mc_probe", SCRIPT)
mc_probe = importlib.util.module_from_spec(loader)
loader.loader.exec_module(mc_probe)

FLAT = ROOT / "tests" / "cases" / "vga_core_flat.spice"
CORE = ROOT / "cells" / "vga_core.spice"
QUAD = ROOT / "cells" / "vga_quad.spice"
FIGURE = re.compile(r"(?m)^(\w+) = (\S+)$")
HEADER = [".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ", ".temp 27",
          ".param vdd=1.2 cl=0.5e-12 vctrl_lo=0.2 vctrl_hi=0.8 vctrl_n=9"]


# the core as it was before the level shift, with M9 and M10 diode-connected
def diode_loaded(text):
    assert "XM9 voutn g9 vss vss " in text and "XM10 voutp g10 vss vss " in text
    return text.replace("XM9 voutn g9 ", "XM9 voutn voutn ").replace("XM10 voutp g10 ", "XM10 voutp voutp ")


def loads(text):
    found = mc_probe.devices(text)
    return {load: [device.name for device in mc_probe.fingers(found, *nets)] for load, nets in mc_probe.LOADS.items()}


def chosen(text):
    found = mc_probe.devices(text)
    return {current: [device.name for device in mc_probe.fingers(found, *nets)] for current, nets in mc_probe.PROBED.items()}


def without_line(text, start):
    return "".join(line for line in text.splitlines(True) if not line.startswith(start))


# finder
def test_flat_netlist_fingers():
    fingers = chosen(FLAT.read_text())
    assert [len(fingers[current]) for current in ("i_t1", "i_t2", "i_l")] == [40, 40, 3]
    assert "x5" in fingers["i_t1"], "the finger written over three lines is missed"
    assert "x0" in fingers["i_t2"], "the finger written in upper case is missed"
    assert "x3" in fingers["i_t2"], "the finger with drain and source swapped is missed"
    assert fingers["i_l"] == ["x15", "x16", "x115"], "M8's fingers are not all read"


def test_flat_netlist_dummies_excluded():
    found = mc_probe.devices(FLAT.read_text())
    dummies = {device.name for device in found if len({mc_probe.base(net) for net in (device.drain, device.gate, device.source)}) == 1}
    assert dummies == {"x2", "x38", "x50", "x81"}
    assert not dummies & {name for names in chosen(FLAT.read_text()).values() for name in names}


def test_schematic_netlist():
    assert chosen(CORE.read_text()) == {"i_t1": ["xmt1"], "i_t2": ["xmt2"], "i_l": ["xm8"]}
    lines = mc_probe.probes(CORE.read_text())
    assert "let i_t1 = i_t1 + @n.x1.xmt1.nsg13_lv_nmos[ids]" in lines
    assert "let i_l = i_l + @n.x1.xm8.nsg13_lv_pmos[ids]" in lines
    assert mc_probe.probes(CORE.read_text(), probed=mc_probe.REFERENCE) == [
        "let i_r2 = 0", "let i_r2 = i_r2 + @n.x1.xmtd2.nsg13_lv_nmos[ids]"]


def test_loads_found_on_g9_and_g10():
    assert loads(CORE.read_text()) == {"m9": ["xm9"], "m10": ["xm10"]}
    assert loads(FLAT.read_text()) == {"m9": ["x76"], "m10": ["x73", "x113"]}


def test_load_margin_leaves_out_a_dummy_on_the_output():
    text = CORE.read_text().replace(".ends vga_core", "XDUMMY voutp vss vss vss sg13_lv_nmos w=1u l=1u ng=1\n.ends vga_core")
    assert loads(text) == {"m9": ["xm9"], "m10": ["xm10"]}
    assert not any(".xdummy." in line for line in mc_probe.load_lines(text))


def test_missing_reference_fails():
    with pytest.raises(mc_probe.Invalid, match="i_r2 has no fingers"):
        mc_probe.probes(without_line(CORE.read_text(), "XMTD2 "), probed=mc_probe.REFERENCE)


def test_missing_device_fails():
    with pytest.raises(mc_probe.Invalid, match="i_l has no fingers"):
        mc_probe.probes(without_line(CORE.read_text(), "XM8 "))


@pytest.mark.parametrize("garble, says", [
    (lambda text: text.replace("XMT1 t1 gt1 vss vss", "XMT1 t1 gt1 vss"), "not d g s b"),
    (lambda text: "+ w=1u\n" + text, "continues nothing"),
    (lambda text: without_line(text, ".ends"), "has no .ends"),
    (lambda text: text.replace(".subckt vga_core", ".subckt vga_core_old"), "0 definitions"),
    (lambda text: text + text, "2 definitions"),
    (lambda text: text.replace("XMB0 ", ".subckt inner a b\n.ends inner\nXMB0 "), "opens inside"),
], ids=["three nodes", "lone continuation", "no ends", "no subckt", "twice", "nested"])
def test_garbled_netlist_fails(garble, says):
    with pytest.raises(mc_probe.Invalid, match=says):
        mc_probe.probes(garble(CORE.read_text()))


# script with ngspice at tt, no mismatch
def run_folder(tmp_path, core_text, header=HEADER):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    tmp_path.mkdir(exist_ok=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", tmp_path)
    (tmp_path / "header.spice").write_text("\n".join(header) + "\n")
    (tmp_path / "cells.spice").write_text(QUAD.read_text() + core_text)
    return tmp_path


def run_script(folder, script=SCRIPT, **change):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_") and key != "SPICE_USERINIT_DIR"}
    env.update(PDK="ihp-sg13g2", SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
               SIGNOFF_NETLIST=str(folder / "cells.spice"))
    env.update(change)
    env = {key: value for key, value in env.items() if value is not None}
    return subprocess.run([sys.executable, str(script)], cwd=ROOT, env=env, capture_output=True, text=True, timeout=600)


def figures(res):
    assert res.returncode == 0, res.stderr
    values = {name: float(value) for name, value in FIGURE.findall(res.stdout)}
    assert sorted(values) == sorted(mc_probe.PRINTED) and all(map(math.isfinite, values.values())), res.stdout
    return values


def assert_fails(res, says):
    assert res.returncode == 2, res.stdout + res.stderr
    assert res.stdout == ""
    assert says in res.stderr


def split_into_fingers(text, name):
    line = re.search(rf"(?m)^{name} (\S+) (\S+) (\S+) (\S+) (\S+) (.*)$", text)
    params = dict(word.split("=") for word in line[6].split())
    count = int(params.pop("ng"))
    width_um = float(params.pop("w").removesuffix("u")) / count
    rest = " ".join(f"{key}={value}" for key, value in params.items())
    drain, gate, source, bulk, model = line.group(1, 2, 3, 4, 5)
    fingers = []
    for k in range(count):
        ends = (source, drain) if k % 2 else (drain, source)
        fingers.append(f"{name}F{k} {ends[0]} {gate} {ends[1]} {bulk} {model} w={width_um:g}u {rest} ng=1")
    return text.replace(line[0], "\n".join(fingers)), count


def test_fingers_sum_to_whole_device(tmp_path):
    whole = figures(run_script(run_folder(tmp_path / "whole", CORE.read_text())))
    split_text, count = split_into_fingers(CORE.read_text(), "XMT1")
    assert chosen(split_text)["i_t1"] == [f"xmt1f{k}" for k in range(count)]
    split = figures(run_script(run_folder(tmp_path / "split", split_text)))
    assert count > 1
    assert split["tail_net_pct"] == pytest.approx(whole["tail_net_pct"], rel=1e-4)
    assert abs(whole["tail_net_pct"]) > 0.1, "the figure is too small to tell a lost finger"


def test_flat_netlist_simulates(tmp_path):
    figures(run_script(run_folder(tmp_path, FLAT.read_text())))
    deck = (tmp_path / "mc.sp").read_text()
    assert deck.count("@n.x1.") == 98 and "@n.x1.x115.nsg13_lv_pmos[ids]" in deck and "@n.x1.x113.nsg13_lv_nmos[vsat]" in deck


def test_ngspice_error_fails(tmp_path):
    folder = run_folder(tmp_path, CORE.read_text(), header=[".lib nokit.lib mos_tt", *HEADER[1:]])
    assert_fails(run_script(folder), "ngspice failed")


# ngspice prints the error, leaves the vector at 0 and still exits 0
def test_absent_device_fails(tmp_path, monkeypatch):
    folder = run_folder(tmp_path, CORE.read_text())
    probe_lines = ["let i_t1 = 0", "let i_t1 = i_t1 + @n.x1.xnone.nsg13_lv_nmos[ids]", "let i_t2 = 0", "let i_l = 0"]
    replace = {mc_probe.PLACEHOLDER: probe_lines, mc_probe.REFERENCE_PLACEHOLDER: ["let i_r2 = 0"],
               mc_probe.CASCODE_PLACEHOLDER: ["let cascode_margin = 0"], mc_probe.LOAD_PLACEHOLDER: ["let load_margin = 0"],
               mc_probe.CONDITIONS_PLACEHOLDER: mc_probe.condition_lines()}
    text = mc_probe.deck(mc_probe.DECK.read_text(), folder / "header.spice", folder / "cells.spice", replace)
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    with pytest.raises(mc_probe.Invalid, match="no such device"):
        mc_probe.simulate(text, folder)


def test_script_fails_on_garbled_netlist(tmp_path):
    folder = run_folder(tmp_path, without_line(CORE.read_text(), ".ends"))
    assert_fails(run_script(folder), "has no .ends")
    assert not (folder / "mc.sp").exists()


def test_script_fails_without_netlist(tmp_path):
    assert_fails(run_script(run_folder(tmp_path, CORE.read_text()), SIGNOFF_NETLIST=None), "SIGNOFF_NETLIST is not set")


@pytest.mark.parametrize("mark", list(mc_probe.MARKS))
def test_deck_without_placeholder_fails(mark):
    template = mc_probe.DECK.read_text().replace(mark + "\n", "", 1)
    with pytest.raises(mc_probe.Invalid, match=f"lines {re.escape(repr(mark))} in mc.sp, not {mc_probe.MARKS[mark]}"):
        mc_probe.deck(template, "header.spice", "cells.spice", {})


# tail 2 at V_ctrl = VDD
def row_min(name):
    config = tomllib.loads((ROOT / "signoff" / "vga.toml").read_text())
    return next(row["min"] for row in config["spec"] if row["name"] == name)


def printed(**change):
    values = {"tail_net_pct": "4.81", "tail_mismatch_pct": "-0.004", "il_ua": "43.4", "cascode_lo_mv": "120", "tail2_vdd_ua": "10.2",
              "port2_vdd_v": "0.568", "cascode_vdd_mv": "140", "load_lo_mv": "150", "load_vdd_mv": "160"}
    values.update(change)
    return "".join(f"{name} = {value}\n" for name, value in values.items() if value is not None)


@pytest.mark.parametrize("tail2, port2, missed", [("0.99", "0.568", "tail2_alive_mc"), ("10.2", "0.349", "port2_compliance_mc"),
                                                  ("1.01", "0.351", None)], ids=["tail2 off", "port2 low", "both inside"])
def test_vdd_figures_just_past_and_inside_the_rows(tail2, port2, missed):
    values = mc_probe.figures(printed(tail2_vdd_ua=tail2, port2_vdd_v=port2))
    assert (values["tail2_vdd_ua"], values["port2_vdd_v"]) == (tail2, port2)
    misses = {name for name, figure in (("tail2_alive_mc", "tail2_vdd_ua"), ("port2_compliance_mc", "port2_vdd_v"))
              if float(values[figure]) < row_min(name)}
    assert misses == ({missed} if missed else set())


@pytest.mark.parametrize("figure", ["tail2_vdd_ua", "port2_vdd_v"])
def test_missing_vdd_line_fails(figure):
    with pytest.raises(mc_probe.Invalid, match=f"printed {figure} 0 times"):
        mc_probe.figures(printed(**{figure: None}))


def test_deck_without_vdd_point_fails(tmp_path, monkeypatch):
    folder = run_folder(tmp_path, CORE.read_text())
    template = mc_probe.DECK.read_text()
    template = (template[:template.index("* tail 2 at V_ctrl = VDD")] + mc_probe.REFERENCE_PLACEHOLDER + "\n"
                + mc_probe.CASCODE_PLACEHOLDER + "\n" + mc_probe.LOAD_PLACEHOLDER + "\n.endc\n.end\n")
    replace = {mc_probe.PLACEHOLDER: mc_probe.probes(CORE.read_text()),
               mc_probe.REFERENCE_PLACEHOLDER: mc_probe.probes(CORE.read_text(), probed=mc_probe.REFERENCE),
               mc_probe.CASCODE_PLACEHOLDER: mc_probe.cascode_lines(CORE.read_text()),
               mc_probe.LOAD_PLACEHOLDER: mc_probe.load_lines(CORE.read_text()),
               mc_probe.CONDITIONS_PLACEHOLDER: mc_probe.condition_lines()}
    text = mc_probe.deck(template, folder / "header.spice", folder / "cells.spice", replace)
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    with pytest.raises(mc_probe.Invalid, match="printed tail2_vdd_ua 0 times"):
        mc_probe.figures(mc_probe.simulate(text, folder))


def test_schematic_keeps_tail2_alive_at_vdd(tmp_path):
    values = figures(run_script(run_folder(tmp_path, CORE.read_text())))
    assert values["tail2_vdd_ua"] >= row_min("tail2_alive_mc") and values["port2_vdd_v"] >= row_min("port2_compliance_mc")


# tail conditions and the cascode's margin
def test_conditions_come_from_the_sizes_file(tmp_path):
    sizes = json.loads(mc_probe.SIZES.read_text())
    assert mc_probe.condition_lines() == [f".param i_b = {sizes['conditions']['i_b_ua']:g}u",
                                          f".param i_l = {sizes['conditions']['i_l_ua']:g}u",
                                          f".param tail_ratio = {sizes['conditions']['tail_ratio']}"]
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps({"conditions": {"i_b_ua": 640.5, "i_l_ua": 60.3, "tail_ratio": 16}}))
    assert mc_probe.condition_lines(path) == [".param i_b = 640.5u", ".param i_l = 60.3u", ".param tail_ratio = 16"]


@pytest.mark.parametrize("text, says", [
    (None, "can't read"),
    ("{ conditions", "no conditions.i_b_ua"),
    ('{"conditions": {"tail_ratio": 20, "i_l_ua": 40.6}}', "no conditions.i_b_ua"),
    ('{"conditions": {"i_b_ua": 812, "tail_ratio": 20}}', "no conditions.i_b_ua"),
    ('{"conditions": {"i_b_ua": -812, "i_l_ua": 40.6, "tail_ratio": 20}}', "must be positive"),
    ('{"conditions": {"i_b_ua": 812, "i_l_ua": 40.6, "tail_ratio": 20.5}}', "not a whole number"),
], ids=["missing", "garbled", "no i_b", "no i_l", "negative", "fractional ratio"])
def test_bad_conditions_fail(tmp_path, text, says):
    path = tmp_path / "sizes.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(mc_probe.Invalid, match=says):
        mc_probe.condition_lines(path)


def test_cascode_lines_take_the_least_over_m7_and_m8():
    lines = mc_probe.cascode_lines(CORE.read_text())
    assert lines[0] == "let cascode_margin = 10"
    assert sum(line.startswith("let margin = ") for line in lines) == 2
    assert any(".xm7." in line for line in lines) and any(".xm8." in line for line in lines)
    with pytest.raises(mc_probe.Invalid, match="so the cascode has no fingers"):
        mc_probe.cascode_lines(without_line(CORE.read_text(), "XM8 "))


# the deck's running least, checked in ngspice's own arithmetic, in both orders
@pytest.mark.parametrize("first, second", [(0.12, 0.05), (0.05, 0.12)])
def test_least_margin_in_both_orders(tmp_path, first, second):
    deck = tmp_path / "least.sp"
    deck.write_text(f"least\n.control\nlet cascode_margin = 10\nlet margin = {first}\n"
                    "let cascode_margin = cascode_margin * (cascode_margin le margin) + margin * (cascode_margin gt margin)\n"
                    f"let margin = {second}\n"
                    "let cascode_margin = cascode_margin * (cascode_margin le margin) + margin * (cascode_margin gt margin)\n"
                    'echo "least = $&cascode_margin"\n.endc\n.end\n')
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    assert "least = 0.05" in done.stdout


# the load's margin, over M9's and M10's fingers and both operating points
def test_load_lines_take_the_least_over_m9_and_m10():
    lines = mc_probe.load_lines(CORE.read_text())
    assert lines[0] == "let load_margin = 10"
    assert [line for line in lines if line.startswith("let margin = ")] == [
        "let margin = @n.x1.xm9.nsg13_lv_nmos[vsat]", "let margin = @n.x1.xm10.nsg13_lv_nmos[vsat]"]
    assert sum(line.startswith("let margin = ") for line in mc_probe.load_lines(FLAT.read_text())) == 3


@pytest.mark.parametrize("garble, says", [
    (lambda text: without_line(text, "XM9 "), "voutn, g9, vss"),
    (lambda text: without_line(text, "XM10 "), "voutp, g10, vss"),
    (diode_loaded, "voutn, g9, vss"),
], ids=["no m9", "no m10", "diode loads"])
def test_missing_load_fails(garble, says):
    with pytest.raises(mc_probe.Invalid, match=f"{says}, so the load has no fingers"):
        mc_probe.load_lines(garble(CORE.read_text()))


@pytest.mark.parametrize("lo, vdd", [("49.9", "120"), ("120", "49.9")], ids=["least at vctrl_lo", "least at VDD"])
def test_load_sat_takes_the_lesser_point_just_past_the_row(lo, vdd):
    values = mc_probe.figures(printed(load_lo_mv=lo, load_vdd_mv=vdd))
    assert values["load_sat_mv"] == "49.9"
    assert float(values["load_sat_mv"]) < row_min("load_saturation_mc")
    assert float(mc_probe.figures(printed(load_lo_mv="50.1"))["load_sat_mv"]) >= row_min("load_saturation_mc")


@pytest.mark.parametrize("change, says", [
    (dict(load_vdd_mv=None), "printed load_vdd_mv 0 times"),
    (dict(load_lo_mv="nan"), "load_lo_mv = nan, not a finite number"),
    (dict(load_lo_mv="-"), "load_lo_mv = -, not a finite number"),
], ids=["missing", "nan", "garbled"])
def test_missing_or_garbled_load_margin_fails(change, says):
    with pytest.raises(mc_probe.Invalid, match=re.escape(says)):
        mc_probe.figures(printed(**change))


def test_level_shifted_load_simulates(tmp_path):
    values = figures(run_script(run_folder(tmp_path, CORE.read_text())))
    deck = (tmp_path / "mc.sp").read_text()
    assert deck.count("@n.x1.xm9.nsg13_lv_nmos[vsat]") == 2 and "@n.x1.xm8.nsg13_lv_pmos[ids]" in deck
    assert "@n.x1.xm10.nsg13_lv_nmos[ids]" not in deck
    assert values["load_sat_mv"] == min(values["load_lo_mv"], values["load_vdd_mv"])
