import json
import os
import shutil
import subprocess

import pytest

from conftest import ROOT

KIT_KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
SIZES = ROOT / "design" / "vga_core.sizes.json"
NETLIST = ROOT / "cells" / "vga_core.spice"
QUAD_SIZES = ROOT / "design" / "vga_quad.sizes.json"


def draw(tmp_path, sizes=SIZES, netlist=NETLIST, quad_sizes=QUAD_SIZES):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    out = tmp_path / "vga_core.gds"
    res = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "vga_core.py"),
                          "-rd", f"sizes={sizes}", "-rd", f"netlist={netlist}",
                          "-rd", f"quad_sizes={quad_sizes}", "-rd", f"out={out}"],
                         capture_output=True, text=True, env={**os.environ, "KLAYOUT_PATH": KIT_KLAYOUT})
    return res, out


def edited_sizes(tmp_path, edit):
    data = json.loads(SIZES.read_text())
    edit(data)
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(data))
    return path


def test_committed_sizes_draw(tmp_path):
    res, out = draw(tmp_path)
    assert res.returncode == 0, res.stderr
    assert out.is_file() and not (tmp_path / "vga_core.gds.part.gds").exists()
    assert "16 blocks, 28 trunks" in res.stdout


@pytest.mark.parametrize("edit, says", [
    (lambda d: d["devices"]["MT1"].update(ng=38, w_um=152.0),
     "array tail: MT1 has 40 units of 1 fingers, the sizes file says ng = 38"),
    (lambda d: d["devices"]["M7"].update(l_um=1.0),
     "array m78: units differ in finger width or length"),
    (lambda d: d["devices"].pop("MNL"),
     "name different devices: ['MNL']"),
    (lambda d: d["devices"]["M9"].pop("l_um"), "(lacking: M9.l_um)"),
    (lambda d: d.pop("resistors"), "(lacking: resistors)"),
    (lambda d: d["capacitors"]["CC2"].pop("w_um"), "(lacking: CC2.w_um)"),
    (lambda d: d["devices"]["MAS1"].update(ng=4, w_um=16.0),
     "array amp_pair: MAS1 has 2 units of 1 fingers, the sizes file says ng = 4"),
    (lambda d: d["capacitors"]["CC1"].update(model="cap_rfcmim"),
     "capacitor CC1 is cap_rfcmim, only cap_cmim is drawn"),
])
def test_sizes_that_the_arrays_cannot_hold_fail(tmp_path, edit, says):
    res, out = draw(tmp_path, sizes=edited_sizes(tmp_path, edit))
    assert res.returncode == 2, res.stdout + res.stderr
    assert says in res.stderr
    assert not out.exists()


def test_missing_sizes_file_fails(tmp_path):
    res, out = draw(tmp_path, sizes=tmp_path / "absent.json")
    assert res.returncode == 2
    assert "cannot read sizes file" in res.stderr
    assert not out.exists()


@pytest.mark.parametrize("old, new, says", [
    ("XM9 voutn voutn vss vss sg13_lv_nmos", "XM9 voutn", "cannot read 'XM9 voutn"),
    ("XM7 voutn vbp2 fp vdd", "XM7 voutn vbp2 fp fp",
     "array m78: M7 is sg13_lv_pmos with bulk fp, the array is sg13_lv_pmos with bulk vdd"),
    ("XCC2 zc2 gt2 cap_cmim", "* XCC2 zc2 gt2 cap_cmim",
     "has resistors and capacitors ['CC1', 'RB', 'RZ1', 'RZ2'], "),
], ids=["garbled line", "pmos bulk off the well", "capacitor missing"])
def test_netlists_that_cannot_be_drawn_fail(tmp_path, old, new, says):
    bad = tmp_path / "bad.spice"
    bad.write_text(NETLIST.read_text().replace(old, new))
    res, out = draw(tmp_path, netlist=bad)
    assert res.returncode == 2
    assert says in res.stderr
    assert not out.exists()


def test_missing_netlist_fails(tmp_path):
    res, out = draw(tmp_path, netlist=tmp_path / "absent.spice")
    assert res.returncode == 2
    assert "cannot read netlist" in res.stderr
    assert not out.exists()
