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


def test_report_and_sizes_name_the_demand_that_set_ibias():
    text = (ROOT / "design" / "vga_core.sizing.md").read_text()
    core = json.loads(CORE_SIZES.read_text())
    rows = re.findall(r"^\| ibias, (row \d \(\w+\)) \| tables, every corner \| ([0-9.]+) uA \|$", text, re.M)
    assert len(rows) == 2
    setter = max(rows, key=lambda row: float(row[1]))[0]
    assert f"{setter} demands" in core["conditions"]["reason"]
    assert re.search(r"^\| ibias taken \| (the greatest demand|row 5 caps the greatest demand) \|", text, re.M)
