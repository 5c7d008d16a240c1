import copy
import json

import pytest

from conftest import ROOT
from katis import cli, emit, sizes

CORE_SIZES = ROOT / "design" / "vga_core.sizes.json"


def write(tmp_path, data):
    path = tmp_path / "core.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


@pytest.fixture
def core():
    return json.loads(CORE_SIZES.read_text())


def test_emit_equals_committed_core_netlist(tmp_path):
    out = tmp_path / "core.spice"
    assert cli.main(["emit", "vga_core", "--out", str(out)]) == 0
    assert out.read_text() == (ROOT / "cells" / "vga_core.spice").read_text()


def test_core_rows_carry_emit_nets():
    text = emit.render("vga_core", CORE_SIZES)
    rows = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}
    assert rows["XQ"] == ["XQ", "vinp", "vinn", "fp", "fn", "t1", "t2", "vss", "vga_quad"]
    assert rows["XM8"][:6] == ["XM8", "voutp", "vbp2", "fn", "vdd", "sg13_lv_pmos"]
    data = json.loads(CORE_SIZES.read_text())
    m5b, rb = data["devices"]["M5B"], data["resistors"]["RB"]
    assert rows["XM5B"][6:] == [f"w={m5b['w_um']:g}u", f"l={m5b['l_um']:g}u", f"ng={m5b['ng']}"]
    assert rows["XRB"] == ["XRB", "vbp1", "vbp2", "vss", "rppd", f"w={rb['w_um']:g}u", f"l={rb['l_um']:g}u", "b=0"]
    cc = data["capacitors"]["CC1"]
    assert rows["XCC1"] == ["XCC1", "zc1", "gt1", "cap_cmim", f"w={cc['w_um']:g}u", f"l={cc['l_um']:g}u"]
    assert len(rows) == (len(emit.CORE_NETS) + len(emit.CORE_RESISTORS) + len(emit.CORE_CAPACITORS)
                         + len(emit.CORE_SUBCELLS))


# mirror ratios by finger count: I_B = 20 x I_Bref, M5B carries I_B, M5L carries I_L
def test_core_ratios_match_conditions(core):
    dev, cond = core["devices"], core["conditions"]
    finger_current = cond["ibref_ua"] / dev["MPT1"]["ng"]
    assert dev["MT1"]["ng"] / dev["MTD1"]["ng"] == cond["tail_ratio"]
    assert dev["M5B"]["ng"] * finger_current == pytest.approx(cond["i_b_ua"])
    assert cond["tail_ratio"] * cond["ibref_ua"] == pytest.approx(cond["i_b_ua"])
    leg_l_ua = cond["ibias_ua"] * dev["MNL"]["ng"] / dev["MB0"]["ng"]
    assert dev["M5L"]["ng"] / dev["M11L"]["ng"] * leg_l_ua == pytest.approx(cond["i_l_ua"])


@pytest.mark.parametrize("edit, says", [
    (lambda d: d.pop("resistors"), "missing key 'resistors'"),
    (lambda d: d["devices"]["M7"].pop("reason"), "devices.M7.reason is missing"),
    (lambda d: d["devices"]["M9"].update(ng=0), "devices.M9.ng must be a positive int"),
    (lambda d: d["devices"]["MT1"].update(w_um=80.003), "off the 0.005 um grid"),
    (lambda d: d["devices"]["MB0"].update(model="nokit_nmos"), "model 'nokit_nmos' is not one of"),
    (lambda d: d["resistors"]["RB"].update(model="rhigh"), "resistors.RB.model 'rhigh' is not one of"),
    (lambda d: d["conditions"].pop("vcm_v"), "conditions.vcm_v must be a positive number"),
    (lambda d: d["conditions"].update(tail_ratio=20.0), "conditions.tail_ratio must be a positive int"),
    (lambda d: d["subcells"]["XQ"].pop("cell"), "subcells.XQ must name its cell"),
])
def test_bad_core_sizes_fail_with_a_named_field(tmp_path, core, edit, says):
    data = copy.deepcopy(core)
    edit(data)
    with pytest.raises(sizes.SizesError) as err:
        sizes.load_core(write(tmp_path, data))
    assert says in str(err.value)


@pytest.mark.parametrize("edit, says", [
    (lambda d: d["devices"].pop("M12L"), "missing ['M12L']"),
    (lambda d: d["devices"].update(M99=dict(d["devices"]["M9"])), "unknown ['M99']"),
    (lambda d: d["subcells"]["XQ"].update(cell="nokit_quad"), "not 'vga_quad'"),
    (lambda d: d.update(cell="vga_quad"), "sizes are for 'vga_quad'"),
])
def test_core_circuit_mismatch_fails(tmp_path, core, edit, says):
    data = copy.deepcopy(core)
    edit(data)
    with pytest.raises(emit.EmitError) as err:
        emit.render("vga_core", write(tmp_path, data))
    assert says in str(err.value)


def test_garbled_core_sizes_fail_and_leave_the_netlist(tmp_path):
    out = tmp_path / "core.spice"
    out.write_text("old\n")
    bad = write(tmp_path, '{"cell": "vga_core", "devices": ')
    assert cli.main(["emit", "vga_core", "--sizes", str(bad), "--out", str(out)]) == 2
    assert out.read_text() == "old\n"
    assert cli.main(["emit", "vga_core", "--sizes", str(tmp_path / "absent.json"), "--out", str(out)]) == 2
    assert out.read_text() == "old\n"
