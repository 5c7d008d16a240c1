import json
import re
import sys

import pytest

from conftest import ROOT
import layout_edits as edits

sys.path.insert(0, str(ROOT / "layout"))
import check_layout  # noqa: E402

SIZES = str(ROOT / "design" / "vga_quad.sizes.json")
CORE_SIZES = str(ROOT / "design" / "vga_core.sizes.json")
BOTH = ["--sizes", CORE_SIZES, "--sizes", SIZES]


def run(capsys, gds, *extra):
    rc = check_layout.main([str(gds), *extra])
    out = capsys.readouterr()
    return rc, out.out + out.err


def test_built_quad_passes(capsys, quad_gds):
    rc, out = run(capsys, quad_gds, "--sizes", SIZES)
    assert rc == 0, out
    assert "check_layout: PASS vga_quad" in out
    assert "guard ring closed around 20 units" in out
    assert "latch-up LU.b: every part of n+ Activ outside NWell lies within 20.0 um of a p+ substrate tie" in out
    assert "latch-up LU.a: no p+ Activ in NWell in the layout, nothing to judge" in out


# Moving one M1 unit by +d and one M2 unit by -d keeps the array's centroid and moves M1 and M2 by d / 4,
# because each device has 4 units. So d = 24 nm gives 6 nm and 16 nm gives 4 nm, either side of the 5 nm limit.
@pytest.mark.parametrize("d_nm, offset_nm, rc_want", [(24, 6.0, 1), (16, 4.0, 0)])
def test_centroid_just_past_and_inside_limit(capsys, quad_gds, tmp_path, d_nm, offset_nm, rc_want):
    gds = edits.move_units(quad_gds, tmp_path / "moved.gds",
                           [("vga_quad_m1_unit", 0, d_nm, 0), ("vga_quad_m2_unit", 0, -d_nm, 0)])
    rc, out = run(capsys, gds)
    assert rc == rc_want, out
    assert f"worst centroid M1 at {offset_nm:.1f} nm" in out
    if rc_want:
        assert f"centroid of M1 is {offset_nm:.1f} nm off the array's (limit 5 nm)" in out


@pytest.mark.parametrize("m1_d, m3_d, worst, worst_nm, other, other_nm", [
    (80, -40, "M1", 17.5, "M3", 12.5),
    (-40, 80, "M3", 17.5, "M1", 12.5),
])
def test_unequal_offsets_report_the_worse_in_both_orders(capsys, quad_gds, tmp_path,
                                                         m1_d, m3_d, worst, worst_nm, other, other_nm):
    # Each device moves by its d / 4 and the array by (m1_d + m3_d) / 16 = 2.5 nm, which leaves 17.5 nm and 12.5 nm.
    gds = edits.move_units(quad_gds, tmp_path / "moved.gds",
                           [("vga_quad_m1_unit", 1, m1_d, 0), ("vga_quad_m3_unit", 2, m3_d, 0)])
    rc, out = run(capsys, gds)
    assert rc == 1, out
    assert f"worst centroid {worst} at {worst_nm:.1f} nm" in out
    assert f"{other} centroid {other_nm:.1f} nm from the array's" in out
    assert f"centroid of {worst} is {worst_nm:.1f} nm off" in out


@pytest.mark.parametrize("k, end", [(0, "left"), (-1, "right")])
def test_missing_dummy_fails(capsys, quad_gds, tmp_path, k, end):
    gds = edits.delete_unit(quad_gds, tmp_path / "nodummy.gds", "vga_quad_dummy_unit", k)
    rc, out = run(capsys, gds)
    assert rc == 1, out
    assert f"lacks a dummy at its {end} end" in out


@pytest.mark.parametrize("side", ["left", "right", "top", "bottom"])
def test_ring_with_a_segment_removed_fails(capsys, quad_gds, tmp_path, side):
    gds = edits.delete_ring_segment(quad_gds, tmp_path / "gap.gds", side)
    rc, out = run(capsys, gds)
    assert rc == 1, out
    assert "guard ring open" in out


def test_finger_count_against_sizes(capsys, quad_gds, tmp_path):
    sizes = json.loads(open(SIZES).read())
    sizes["devices"]["M3"]["ng"] = 6
    bad = tmp_path / "sizes.json"
    bad.write_text(json.dumps(sizes))
    rc, out = run(capsys, quad_gds, "--sizes", str(bad))
    assert rc == 1, out
    assert "M3 has 8 gate fingers in the layout, the sizes file says 6" in out


def test_missing_gds_fails(capsys, tmp_path):
    rc, out = run(capsys, tmp_path / "absent.gds")
    assert rc == 2
    assert "cannot read GDS" in out


def test_garbled_gds_fails(capsys, tmp_path):
    bad = tmp_path / "garbled.gds"
    bad.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    rc, out = run(capsys, bad)
    assert rc == 2
    assert "cannot read GDS" in out


def test_truncated_gds_fails(capsys, quad_gds, tmp_path):
    data = quad_gds.read_bytes()
    bad = tmp_path / "truncated.gds"
    bad.write_bytes(data[: len(data) // 2])
    rc, out = run(capsys, bad)
    assert rc == 2
    assert "cannot read GDS" in out


def test_gds_without_units_fails(capsys, tmp_path):
    import klayout.db as db
    ly = db.Layout()
    top = ly.create_cell("empty_top")
    top.shapes(ly.layer(1, 0)).insert(db.Box(0, 0, 1000, 1000))
    top.shapes(ly.layer(5, 0)).insert(db.Box(400, -200, 600, 1200))
    path = tmp_path / "empty.gds"
    ly.write(str(path))
    rc, out = run(capsys, path)
    assert rc == 2
    assert "no unit cells" in out


def test_garbled_sizes_fails(capsys, quad_gds, tmp_path):
    bad = tmp_path / "sizes.json"
    bad.write_text("{ not json")
    rc, out = run(capsys, quad_gds, "--sizes", str(bad))
    assert rc == 2
    assert "cannot read sizes file" in out


def test_built_core_passes(capsys, core_gds):
    rc, out = run(capsys, core_gds, *BOTH)
    assert rc == 0, out
    assert "check_layout: PASS vga_core" in out
    assert "vga_core_tail: worst centroid" in out
    assert "vga_core_tail: guard ring closed around 92 units, p+ ring" in out
    assert "vga_core_m56: guard ring closed around 92 units, n+ ring" in out
    assert "vga_core_amp_pair: worst centroid" in out
    assert "vga_core_amp_load: worst centroid" in out
    assert "vga_core_amp_tail: not matched (_part cells)" in out
    assert "vga_core_amp_pair: guard ring closed around 10 units, n+ ring" in out
    assert "vga_core_amp_load: guard ring closed around 10 units, p+ ring" in out
    assert "vga_core_amp_tail: guard ring closed around 4 units, n+ ring" in out
    assert "vga_core_amp_pair: MAS1 has 2 gate fingers, as the sizes file says" in out
    assert "vga_core_amp_tail: MAT2 has 1 gate finger, as the sizes file says" in out
    assert "vga_core_tail: MT1 has 40 gate fingers, as the sizes file says" in out
    assert "vga_quad: M1 has 8 gate fingers, as the sizes file says" in out
    assert "latch-up LU.b: every part of n+ Activ outside NWell lies within 20.0 um of a p+ substrate tie" in out
    assert "latch-up LU.a: every part of p+ Activ in NWell lies within 20.0 um of an n+ NWell tie" in out


# The tail holds 84 device units of one size, 2 of them MTD1. Moving one MTD1 unit by d moves MTD1 by d / 2
# and the array by d / 84, which leaves 41 d / 84: 5.37 nm at d = 11 nm and 4.88 nm at d = 10 nm.
@pytest.mark.parametrize("d_nm, offset_nm, rc_want", [(11, 5.4, 1), (10, 4.9, 0)])
def test_tail_centroid_just_past_and_inside_limit(capsys, core_gds, tmp_path, d_nm, offset_nm, rc_want):
    gds = edits.move_units(core_gds, tmp_path / "moved.gds", [("vga_core_tail_mtd1_unit", 0, d_nm, 0)])
    rc, out = run(capsys, gds, *BOTH)
    assert rc == rc_want, out
    assert f"vga_core_tail: worst centroid MTD1 at {offset_nm:.1f} nm" in out
    if rc_want:
        assert f"vga_core_tail: centroid of MTD1 is {offset_nm:.1f} nm off the array's (limit 5 nm)" in out


# The amplifiers' pair holds 8 device units of one size, 2 of them MAS1. Moving one MAS1 unit by d moves MAS1
# by d / 2 and the array by d / 8, which leaves 3 d / 8: 6.0 nm at d = 16 nm and 4.5 nm at d = 12 nm.
@pytest.mark.parametrize("d_nm, offset_nm, rc_want", [(16, 6.0, 1), (12, 4.5, 0)])
def test_amp_pair_centroid_just_past_and_inside_limit(capsys, core_gds, tmp_path, d_nm, offset_nm, rc_want):
    gds = edits.move_units(core_gds, tmp_path / "moved.gds", [("vga_core_amp_pair_mas1_unit", 0, d_nm, 0)])
    rc, out = run(capsys, gds, *BOTH)
    assert rc == rc_want, out
    assert f"vga_core_amp_pair: worst centroid MAS1 at {offset_nm:.1f} nm" in out


@pytest.mark.parametrize("mtd1_d, mtd2_d, worst, other", [(84, -42, "MTD1", "MTD2"), (-42, 84, "MTD2", "MTD1")])
def test_tail_unequal_offsets_report_the_worse_in_both_orders(capsys, core_gds, tmp_path,
                                                              mtd1_d, mtd2_d, worst, other):
    # Each device moves by its d / 2 and the array by 42 / 84 = 0.5 nm, which leaves 41.5 nm and 21.5 nm.
    gds = edits.move_units(core_gds, tmp_path / "moved.gds",
                           [("vga_core_tail_mtd1_unit", 0, mtd1_d, 0), ("vga_core_tail_mtd2_unit", 1, mtd2_d, 0)])
    rc, out = run(capsys, gds, *BOTH)
    assert rc == 1, out
    assert f"vga_core_tail: worst centroid {worst} at 41.5 nm" in out
    assert f"vga_core_tail: {other} centroid 21.5 nm from the array's" in out
    assert f"vga_core_tail: centroid of {worst} is 41.5 nm off" in out


@pytest.mark.parametrize("k, end, row", [(0, "left", 1), (-1, "right", 4)])
def test_tail_missing_dummy_fails(capsys, core_gds, tmp_path, k, end, row):
    gds = edits.delete_unit(core_gds, tmp_path / "nodummy.gds", "vga_core_tail_dummy_unit", k)
    rc, out = run(capsys, gds, *BOTH)
    assert rc == 1, out
    assert f"vga_core_tail: row {row} " in out and f"lacks a dummy at its {end} end" in out


@pytest.mark.parametrize("holder, tap, side, message", [
    ("vga_core_tail", "ptap1", "left", "vga_core_tail: guard ring open: 92 of 92 NMOS units lie in no closed p+ ring"),
    ("vga_core_m56", "ntap1", "bottom", "vga_core_m56: guard ring open: 92 of 92 PMOS units lie in no closed n+ ring"),
])
def test_core_ring_with_a_side_removed_fails(capsys, core_gds, tmp_path, holder, tap, side, message):
    gds = edits.delete_ring_segment(core_gds, tmp_path / "gap.gds", side, holder=holder, tap=tap)
    rc, out = run(capsys, gds, *BOTH)
    assert rc == 1, out
    assert message in out


def test_pmos_unit_outside_every_n_ring_fails(capsys, core_gds, tmp_path):
    # 30 um to the left of the m78 array is empty, and the pmos PCell brings its own NWell along.
    gds = edits.move_units(core_gds, tmp_path / "out.gds", [("vga_core_m78_dummy_unit", 0, -30000, 0)])
    rc, out = run(capsys, gds, *BOTH)
    assert rc == 1, out
    fails = [line for line in out.splitlines() if line.startswith("check_layout: FAIL")]
    assert len(fails) == 1, out
    assert re.search(r"vga_core_m78: guard ring open: 1 of \d+ PMOS units lie in no closed n\+ ring", fails[0])
    assert "dummy at (" in fails[0]


def test_core_finger_count_against_sizes(capsys, core_gds, tmp_path):
    sizes = json.loads(open(CORE_SIZES).read())
    sizes["devices"]["MT1"]["ng"] = 38
    bad = tmp_path / "sizes.json"
    bad.write_text(json.dumps(sizes))
    rc, out = run(capsys, core_gds, "--sizes", str(bad), "--sizes", SIZES)
    assert rc == 1, out
    assert "vga_core_tail: MT1 has 40 gate fingers in the layout, the sizes file says 38" in out


def test_device_in_no_sizes_file_fails(capsys, core_gds):
    rc, out = run(capsys, core_gds, "--sizes", CORE_SIZES)
    assert rc == 1, out
    assert "vga_quad: M1 is drawn (8 gate fingers) but is in no sizes file given" in out


def test_sizes_device_not_drawn_fails(capsys, quad_gds):
    rc, out = run(capsys, quad_gds, "--sizes", SIZES, "--sizes", CORE_SIZES)
    assert rc == 1, out
    assert f"MT1 is in {CORE_SIZES} but not drawn" in out


def test_device_in_two_sizes_files_fails(capsys, quad_gds):
    rc, out = run(capsys, quad_gds, "--sizes", SIZES, "--sizes", SIZES)
    assert rc == 2
    assert f"M1 is in both {SIZES} and {SIZES}" in out


def test_transistor_outside_every_unit_fails(capsys, core_gds, tmp_path):
    # left of the quad, clear of every array
    gds = edits.place_cell(core_gds, tmp_path / "loose.gds", "nmos", 5000, 150000)
    rc, out = run(capsys, gds, *BOTH)
    assert rc == 1, out
    assert "transistor gates outside every unit and part cell: 1," in out


# The kit's latch-up rules LU.a and LU.b, on the built cells with their inner ties deleted and on small drawn cases.

def test_quad_without_its_centre_tie_fails_lu_b(capsys, quad_gds, tmp_path):
    gds, deleted = edits.delete_inner_ties(quad_gds, tmp_path / "notie.gds", "vga_quad")
    assert deleted == 1
    rc, out = run(capsys, gds)
    assert rc == 1, out
    fails = [line for line in out.splitlines() if line.startswith("check_layout: FAIL")]
    assert len(fails) == 1, out
    assert re.search(r"latch-up LU\.b: \d+ parts of n\+ Activ outside NWell lie more than 20\.0 um from a p\+ "
                     r"substrate tie", fails[0])


@pytest.mark.parametrize("holder, tap, rule", [
    ("vga_core_tail", "ptap1", "LU.b: "),
    ("vga_core_m56", "ntap1", "LU.a: "),
])
def test_core_array_without_its_row_ties_fails(capsys, core_gds, tmp_path, holder, tap, rule):
    gds, deleted = edits.delete_inner_ties(core_gds, tmp_path / "notie.gds", holder, tap)
    assert deleted == 3
    rc, out = run(capsys, gds, *BOTH)
    assert rc == 1, out
    fails = [line for line in out.splitlines() if line.startswith("check_layout: FAIL")]
    assert len(fails) == 1 and f"latch-up {rule}" in fails[0], out


def drawn_case(shapes):
    """A layout of boxes (layer, x0, y0, x1, y1) in um on one top cell, for check_latchup."""
    import klayout.db as db
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("case")
    for layer, *xy in shapes:
        top.shapes(ly.layer(*layer)).insert(db.DBox(*xy))
    return check_layout.check_latchup(ly, top, 1.0)


ACT, PSD, NWELL, CONT = check_layout.ACTIV, check_layout.PSD, check_layout.NWELL, check_layout.CONT
PTAP = [(ACT, 0, 0, 1, 1), (PSD, -0.1, -0.1, 1.1, 1.1), (CONT, 0.42, 0.42, 0.58, 0.58)]


# Every part of the Activ counts, so each case's Activ runs from 1 um past the tie out to d um from it:
# n+ Activ to the right of a p+ tie, and p+ Activ in NWell to the right of an n+ tie.
def activ_past_a_tie(rule, d_um):
    if rule == "LU.b":
        return PTAP + [(ACT, 2, 0, 1 + d_um, 1)]
    return [(NWELL, -2, -2, 30, 3), (ACT, 0, 0, 1, 1), (CONT, 0.42, 0.42, 0.58, 0.58),
            (ACT, 2, 0, 1 + d_um, 1), (PSD, 1.9, -0.1, 1.1 + d_um, 1.1)]


@pytest.mark.parametrize("rule, what, other", [("LU.b", "n+ Activ outside NWell", "LU.a: no p+ Activ in NWell"),
                                               ("LU.a", "p+ Activ in NWell", "LU.b: no n+ Activ outside NWell")])
@pytest.mark.parametrize("d_um, faulty", [(19.9, False), (20.1, True)])
def test_just_inside_and_just_past_the_limit(rule, what, other, d_um, faulty):
    lines, faults = drawn_case(activ_past_a_tie(rule, d_um))
    assert bool(faults) == faulty, (lines, faults)
    assert f"latch-up {other} in the layout, nothing to judge" in lines
    if faulty:
        assert faults[0].startswith(f"latch-up {rule}: 1 parts of {what} lie more than 20.0 um")
        assert "0.10 um2 in all, around (21.050, 0.500)" in faults[0]


# Corner to corner at 45 degrees: 14.0 um each way is 19.80 um, 14.2 um is 20.08 um. A tie's reach grown as a
# square would take both; the rule's distance is a straight line.
@pytest.mark.parametrize("d_um, faulty", [(14.0, False), (14.2, True)])
def test_lu_b_measures_straight_line_distance(d_um, faulty):
    _, faults = drawn_case(PTAP + [(ACT, 2, 2, 1 + d_um, 1 + d_um)])
    assert bool(faults) == faulty, faults


def test_a_ring_reaches_only_20_um_into_its_hole():
    # a closed p+ ring 60 um across, 1 um wide, with contacts; n+ Activ 5 um from its inner edge and at its centre
    sides = [(0, 0, 60, 1), (0, 59, 60, 60), (0, 0, 1, 60), (59, 0, 60, 60)]
    ring = [(ACT, *side) for side in sides] + [(PSD, *side) for side in sides] + [(CONT, 0.42, 0.42, 0.58, 0.58)]
    lines, faults = drawn_case(ring + [(ACT, 6, 29, 8, 31)])
    assert not faults, faults
    _, faults = drawn_case(ring + [(ACT, 6, 29, 8, 31), (ACT, 29, 29, 31, 31)])
    assert len(faults) == 1 and faults[0].startswith("latch-up LU.b: 1 parts of n+ Activ") \
        and "around (30.000, 30.000)" in faults[0], faults


def test_a_tie_without_a_contact_is_no_tie():
    _, faults = drawn_case(PTAP[:2] + [(ACT, 6, 0, 8, 1)])
    assert len(faults) == 1 and faults[0].startswith("latch-up LU.b: 1 parts"), faults


def test_a_layout_without_activ_cannot_be_judged():
    lines, faults = drawn_case([(PSD, 0, 0, 1, 1)])
    assert faults == ["latch-up: the layout has no Activ (1/0), so LU.a and LU.b cannot be judged"]
