import sys

import pytest

from conftest import ROOT
import layout_edits as edits

sys.path.insert(0, str(ROOT / "layout"))
import check_layout  # noqa: E402

SIZES = str(ROOT / "design" / "vga_quad.sizes.json")


def run(capsys, gds, *extra):
    rc = check_layout.main([str(gds), *extra])
    out = capsys.readouterr()
    return rc, out.out + out.err


def test_built_quad_passes(capsys, quad_gds):
    rc, out = run(capsys, quad_gds, "--sizes", SIZES)
    assert rc == 0, out
    assert "check_layout: PASS vga_quad" in out
    assert "guard ring closed around 18 units" in out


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
    import json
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
