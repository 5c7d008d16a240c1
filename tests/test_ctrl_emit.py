import copy
import json

import pytest

from conftest import ROOT
from katis import cli, emit, sizes

CTRL_SIZES = ROOT / "design" / "vga_ctrl.sizes.json"


@pytest.fixture
def ctrl():
    return json.loads(CTRL_SIZES.read_text())


def write(tmp_path, data):
    path = tmp_path / "ctrl.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


def test_emit_equals_committed_ctrl_netlist(tmp_path):
    out = tmp_path / "ctrl.spice"
    assert cli.main(["emit", "vga_ctrl", "--out", str(out)]) == 0
    assert out.read_text() == (ROOT / "cells" / "vga_ctrl.spice").read_text()


def test_ctrl_rows_carry_emit_nets(ctrl):
    text = emit.render("vga_ctrl", CTRL_SIZES)
    rows = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}
    assert rows["XMN2C"][:6] == ["XMN2C", "iexp2", "nbc", "n2", "vss", "sg13_lv_nmos"]
    assert rows["XMP1C"][:6] == ["XMP1C", "iexp1", "pbc", "p1", "vdd", "sg13_lv_pmos"]
    assert rows["XQSA"] == ["XQSA", "cx", "b1", "e", "vss", "npn13G2", "Nx=10"]
    rb = ctrl["resistors"]["RB1"]
    assert rows["XRB1"] == ["XRB1", "b1", "vctrl", "vss", "rppd", f"w={rb['w_um']:g}u", f"l={rb['l_um']:g}u", "b=0"]
    assert rows["XCM"][:4] == ["XCM", "s", "vg", "cap_cmim"]
    assert len(rows) == len(emit.CTRL_NETS) + len(emit.CTRL_HBTS) + len(emit.CTRL_RESISTORS) + len(emit.CTRL_CAPACITORS)
    assert "m=" not in text


# the clamp's copies and the bandgap's area ratio by device count
def test_ctrl_ratios(ctrl):
    dev, hbt = ctrl["devices"], ctrl["hbts"]
    assert dev["MKB"]["ng"] == 4 * dev["MKA"]["ng"] and dev["MGB"]["ng"] == 4 * dev["MGA"]["ng"]
    assert dev["MKBC"]["ng"] == 4 * dev["MKAC"]["ng"]
    finger = ctrl["conditions"]["ibias_ua"] / dev["MB0"]["ng"]
    assert 4 * dev["MC"]["ng"] * finger == pytest.approx(ctrl["conditions"]["clamp_ua"], abs=1e-3)
    for name in ("MC", "MT", "MBA"):
        assert dev[name]["w_um"] / dev[name]["ng"] == dev["MB0"]["w_um"] / dev["MB0"]["ng"]
        assert dev[name]["l_um"] == dev["MB0"]["l_um"]
    assert ctrl["conditions"]["clamp_ua"] <= 0.85 * ctrl["conditions"]["ibref_ua"]
    assert sum(1 for name in hbt if name.startswith("Q2")) == 8 * sum(1 for name in hbt if name.startswith("Q1"))
    assert sum(1 for name in hbt if name.startswith("QB")) == 2 * sum(1 for name in hbt if name.startswith("QS"))
    for one, other in (("RT1", "RT2"), ("RB1", "RB2"), ("R1A", "R1B")):
        assert ctrl["resistors"][one]["l_um"] == ctrl["resistors"][other]["l_um"]


@pytest.mark.parametrize("edit, says", [
    (lambda d: d.pop("hbts"), "missing key 'hbts'"),
    (lambda d: d["hbts"]["QSA"].update(nx=11), "hbts.QSA.nx = 11 is outside"),
    (lambda d: d["hbts"]["QSB"].update(nx=2.0), "hbts.QSB.nx must be a positive int"),
    (lambda d: d["hbts"]["Q1A"].update(model="nokit_npn"), "hbts.Q1A.model 'nokit_npn' is not one of"),
    (lambda d: d["hbts"]["QBA"].pop("reason"), "hbts.QBA.reason is missing"),
    (lambda d: d["devices"]["MPO"].pop("reason"), "devices.MPO.reason is missing"),
    (lambda d: d["resistors"]["R0"].update(l_um=40.003), "off the 0.005 um grid"),
    (lambda d: d["conditions"].pop("clamp_ua"), "conditions.clamp_ua must be a positive number"),
    (lambda d: d["capacitors"]["CM"].update(model="nokit_cap"), "capacitors.CM.model 'nokit_cap' is not one of"),
])
def test_bad_ctrl_sizes_fail_with_a_named_field(tmp_path, ctrl, edit, says):
    data = copy.deepcopy(ctrl)
    edit(data)
    with pytest.raises(sizes.SizesError) as err:
        sizes.load_ctrl(write(tmp_path, data))
    assert says in str(err.value)


@pytest.mark.parametrize("edit, says", [
    (lambda d: d["hbts"].pop("Q2H2"), "hbts differ from vga_ctrl's circuit (missing ['Q2H2']"),
    (lambda d: d["devices"].update(MX=dict(d["devices"]["MPX"])), "unknown ['MX']"),
    (lambda d: d.update(cell="vga_core"), "sizes are for 'vga_core'"),
])
def test_ctrl_circuit_mismatch_fails(tmp_path, ctrl, edit, says):
    data = copy.deepcopy(ctrl)
    edit(data)
    with pytest.raises(emit.EmitError) as err:
        emit.render("vga_ctrl", write(tmp_path, data))
    assert says in str(err.value)


def test_garbled_ctrl_sizes_fail(tmp_path):
    with pytest.raises(sizes.SizesError, match="not valid JSON"):
        sizes.load_ctrl(write(tmp_path, "{ devices"))
    with pytest.raises(sizes.SizesError, match="cannot read"):
        sizes.load_ctrl(tmp_path / "absent.json")
