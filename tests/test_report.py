import json
import re
from pathlib import Path

import pytest

from katis import core_model, report, spec

ROOT = Path(__file__).resolve().parent.parent
CORE_SIZES = ROOT / "design" / "vga_core.sizes.json"


def test_garbled_measured_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\ngain_max,tt,high\n")
    with pytest.raises(core_model.SizeError, match="not a signoff values table"):
        report.read_measured(path)
    assert report.read_measured(tmp_path / "absent.csv") is None


def test_measured_values_hold_every_binding_row_at_every_corner():
    figures = report.read_measured(ROOT / "design" / "measured" / "procedure.csv")
    corners = list(spec.read().corners)
    for name, *_ in report.BINDING:
        where = {corner for row, corner in figures if row == name}
        assert where == ({"ss_lv_cold", "ss_lv_hot"} if name == "mc_yield" else set(corners)), name


def test_refine_report_names_what_set_the_sizes():
    text = (ROOT / "design" / "vga_core.sizing.md").read_text()
    core = json.loads(CORE_SIZES.read_text())
    assert text.startswith("# vga_core: sizes from katis refine")
    assert f"{core['refine']['evaluations']} evaluations" in core["conditions"]["reason"]
    for name in core["devices"]:
        assert re.search(rf"^\| {name} \| ", text, re.M), name
    for corner in core["refine"]["figures"]:
        assert re.search(rf"^\| {corner} \| ", text, re.M), corner
