import json
import os
import shutil
import subprocess
import sys
from fractions import Fraction

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))
import check_layout  # noqa: E402
import vga_core  # noqa: E402

KIT_KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
SIZES = ROOT / "design" / "vga_core.sizes.json"
NETLIST = ROOT / "cells" / "vga_core.spice"
QUAD_SIZES = ROOT / "design" / "vga_quad.sizes.json"


def klayout_env(tmp_path):
    """The kit's PCell library and a TMPDIR of the test's own, as make layout gives each run."""
    tmpdir = tmp_path / "klayout_tmp"
    tmpdir.mkdir(exist_ok=True)
    return dict(os.environ, KLAYOUT_PATH=KIT_KLAYOUT, TMPDIR=str(tmpdir))


def draw(tmp_path, sizes=SIZES, netlist=NETLIST, quad_sizes=QUAD_SIZES):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    out = tmp_path / "vga_core.gds"
    res = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "vga_core.py"),
                          "-rd", f"sizes={sizes}", "-rd", f"netlist={netlist}",
                          "-rd", f"quad_sizes={quad_sizes}", "-rd", f"out={out}"],
                         capture_output=True, text=True, env=klayout_env(tmp_path))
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
    assert "19 blocks, 30 trunks" in res.stdout


TODAY = {
    "tail": ["ABABABABABCBABABABABA", "BABABABABADABABABABAB", "BABABABABADABABABABAB", "ABABABABABCBABABABABA"],
    "m56": ["AAAAAAAAAApAAAAAAAAAA", "BBBBBBBBBBqBBBBBBBBBB", "BBBBBBBBBBqBBBBBBBBBB", "AAAAAAAAAApAAAAAAAAAA"],
    "pleg": ["DABABCBABAD"],
    "m78": ["ABABBABA"],
}
# finger counts of design/vga_core.sizes.json when the rows were last typed
TODAY_NG = {"MT1": 40, "MT2": 40, "MTD1": 2, "MTD2": 2, "M5B": 80, "M6B": 80, "MPT1": 4, "MPT2": 4,
            "M5L": 4, "M6L": 4, "M11L": 1, "M11": 2, "M7": 8, "M8": 8}
PATTERNS = {spec["name"]: spec for spec in vga_core.ARRAYS if "pattern" in spec}


def off_centre(rows, letters):
    # each letter's mean place less the grid's centre, in units and rows
    centre = (Fraction(len(rows[0]) - 1, 2), Fraction(len(rows) - 1, 2))
    places = {letter: [(x, y) for y, row in enumerate(rows) for x, c in enumerate(row) if c == letter]
              for letter in letters}
    return {letter: (Fraction(sum(x for x, _ in p), len(p)) - centre[0],
                     Fraction(sum(y for _, y in p), len(p)) - centre[1]) for letter, p in places.items()}


def test_present_counts_give_todays_rows():
    sizes = {name: {"ng": ng} for name, ng in TODAY_NG.items()}
    assert set(PATTERNS) == set(TODAY)
    for name, spec in PATTERNS.items():
        counts = vga_core.unit_counts(spec, sizes)
        assert vga_core.pattern_rows(name, spec["pattern"], spec["devices"], counts) == TODAY[name], name


@pytest.mark.parametrize("fill", [["AB", "BA"], ["BA", "AB"]])
@pytest.mark.parametrize("units", [24, 26, 32, 40, 56])
def test_tail_pattern_centred(fill, units):
    rows = vga_core.pattern_rows("tail", {"rows": 4, "fill": fill, "centre": "CD"},
                                 {"A": "MT1", "B": "MT2", "C": "MTD1", "D": "MTD2"},
                                 {"A": units, "B": units, "C": 2, "D": 2})
    assert len({len(row) for row in rows}) == 1
    assert set(off_centre(rows, "ABCD").values()) == {(0, 0)}


@pytest.mark.parametrize("units", [24, 32, 40, 56])
def test_m56_rows_hold_one_device(units):
    rows = vga_core.pattern_rows("m56", PATTERNS["m56"]["pattern"], PATTERNS["m56"]["devices"],
                                 {"A": units, "B": units, "p": 2, "q": 2})
    assert [set(row) for row in rows] == [{"A", "p"}, {"B", "q"}, {"B", "q"}, {"A", "p"}]
    assert set(off_centre(rows, "ABpq").values()) == {(0, 0)}


@pytest.mark.parametrize("pair", ["AB", "BA"])
@pytest.mark.parametrize("units", range(3, 13))
@pytest.mark.parametrize("centre, ends", [("C", "D"), ("", "")], ids=["pleg", "m78"])
def test_one_row_centred(pair, units, centre, ends):
    counts = {"A": units, "B": units, "C": 1, "D": 2}
    devices = {letter: letter for letter in "AB" + centre + ends}
    row, = vga_core.pattern_rows("x", {"rows": 1, "fill": [pair], "centre": centre, "ends": ends}, devices, counts)
    assert [row.count(letter) for letter in devices] == [counts[letter] for letter in devices]
    assert set(off_centre([row], devices).values()) == {(0, 0)}
    if units % 2:
        assert row[len(row) // 2] == (centre or vga_core.DUMMY)
    else:
        assert row == row[::-1]


@pytest.mark.parametrize("pattern, counts, says", [
    ({"rows": 1, "fill": ["AB"]}, {"A": 1, "B": 1}, "array x: A has 1 unit, one row can share the centroid"),
    ({"rows": 4, "fill": ["A", "B"]}, {"A": 42, "B": 40}, "array x: A has 42 units and B 40, interleaved"),
    ({"rows": 4, "fill": ["AB", "BA"]}, {"A": 41, "B": 41}, "array x: A has 41 units, a point-symmetric array"),
    ({"rows": 4, "fill": ["AB", "BA"], "centre": "CD"}, {"A": 40, "B": 40, "C": 2, "D": 4},
     "array x: D has 4 units, its place in the pattern holds 2"),
])
def test_counts_the_pattern_cannot_hold_fail(pattern, counts, says):
    with pytest.raises(vga_core.LayoutError, match=says):
        vga_core.pattern_rows("x", pattern, {letter: letter for letter in counts}, counts)


def test_changed_counts_draw_and_pass_check_layout(tmp_path, capsys):
    # tail ratio 16 and I_L = 2.5 ibias
    def edit(data):
        for name, ng in {"MT1": 32, "MT2": 32, "M5B": 64, "M6B": 64, "M5L": 5, "M6L": 5, "M7": 10, "M8": 10}.items():
            dev = data["devices"][name]
            dev.update(w_um=round(dev["w_um"] / dev["ng"] * ng, 4), ng=ng)
    sizes = edited_sizes(tmp_path, edit)
    res, out = draw(tmp_path, sizes=sizes)
    assert res.returncode == 0, res.stderr
    rc = check_layout.main([str(out), "--sizes", str(sizes), "--sizes", str(QUAD_SIZES)])
    text = capsys.readouterr().out
    assert rc == 0, text
    for name, devices, rows in [("tail", "MT1 MT2 MTD1 MTD2", 4), ("m56", "M5B M6B MPT1 MPT2", 4),
                                ("pleg", "M5L M6L M11L M11", 1), ("m78", "M7 M8", 1)]:
        assert f"vga_core_{name}: worst centroid" in text and f"vga_core_{name}: row {rows}: " in text
        for device in devices.split():
            assert f"vga_core_{name}: {device} centroid 0.0 nm from the array's" in text
            ng = json.loads(sizes.read_text())["devices"][device]["ng"]
            assert f"vga_core_{name}: {device} has {ng} gate finger" in text
    assert "lacks a dummy" not in text


@pytest.mark.parametrize("edit, says", [
    (lambda d: d["devices"]["MT1"].update(ng=38, w_um=154.28),
     "array tail: MT1 has 38 units and MT2 40, interleaved devices need equal counts"),
    (lambda d: d["devices"]["M5B"].update(ng=81, w_um=657.72),
     "array m56: M5B has ng = 81, not a whole number of 2-finger units"),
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
    ("XM9 voutn g9 vss vss sg13_lv_nmos", "XM9 voutn", "cannot read 'XM9 voutn"),
    ("XM7 voutn vbp2 fp vdd", "XM7 voutn vbp2 fp fp",
     "array m78: M7 is sg13_lv_pmos with bulk fp, the array is sg13_lv_pmos with bulk vdd"),
    ("XCC2 zc2 gt2 cap_cmim", "* XCC2 zc2 gt2 cap_cmim",
     "has resistors and capacitors ['CC1', 'RB', 'RLS1', 'RLS2', 'RZ1', 'RZ2'], "),
], ids=["garbled line", "pmos bulk off the well", "capacitor missing"])
def test_netlists_that_cannot_be_drawn_fail(tmp_path, old, new, says):
    bad = tmp_path / "bad.spice"
    bad.write_text(NETLIST.read_text().replace(old, new))
    res, out = draw(tmp_path, netlist=bad)
    assert res.returncode == 2
    assert says in res.stderr
    assert not out.exists()


def test_quad_pattern_whose_halves_differ_fails(tmp_path):
    # the centre tie splits the quad's row in two halves, which must hold each device alike
    data = json.loads(QUAD_SIZES.read_text())
    data["pattern"] = ["M1", "M1", "M1", "M2", "M3", "M4", "M4", "M3", "M2", "M2", "M1", "M3", "M4", "M4", "M3", "M2"]
    quad = tmp_path / "quad.json"
    quad.write_text(json.dumps(data))
    res, out = draw(tmp_path, quad_sizes=quad)
    assert res.returncode == 2, res.stdout + res.stderr
    assert "the pattern's halves hold unequal units of M1, M2, so the centre tie would move their centroids" \
        in res.stderr
    assert not out.exists()


def test_missing_netlist_fails(tmp_path):
    res, out = draw(tmp_path, netlist=tmp_path / "absent.spice")
    assert res.returncode == 2
    assert "cannot read netlist" in res.stderr
    assert not out.exists()


RING_CHECK = '''
import sys
sys.path.insert(0, {layout!r})
import draw
ly, lay = draw.new_layout()
# a 1 um ntap1 ring whose sides are 52.36 um long: the sides' end contacts sit 90 nm from the joint
tight = draw.clean_top(ly, lay, 0, 52360 + 2000, 1000, "ntap1")
low, high = draw._contact_insets(ly, lay, "ntap1", 1000, tight - 2000)
under, over = draw._contact_insets(ly, lay, "ntap1", 2000, 1000)
clean = draw.clean_top(ly, lay, 0, tight, 1000, "ntap1")
print("ring", tight, low + over, high + under, clean, len(list(ly.each_top_cell())))
'''


def test_ring_top_moves_up_until_the_corner_contacts_keep_their_space(tmp_path):
    script = tmp_path / "ring_check.py"
    script.write_text(RING_CHECK.format(layout=str(ROOT / "layout")))
    res = subprocess.run(["klayout", "-zz", "-r", str(script)], capture_output=True, text=True,
                         env=klayout_env(tmp_path))
    words = next(line.split() for line in res.stdout.splitlines() if line.startswith("ring "))
    tight, joint_low, joint_high, clean, top_cells = (int(word) for word in words[1:])
    assert 54360 < tight <= 54360 + 400
    assert min(joint_low, joint_high) >= 180
    # a height that is already clean stays, and the probes leave no cell behind
    assert clean == tight and top_cells == 0
