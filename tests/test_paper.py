import math
import subprocess
import sys
from pathlib import Path

import pytest

from katis import paper

ROOT = Path(__file__).resolve().parent.parent
INPUTS = ROOT / "tests" / "cases" / "paper_inputs.toml"


def test_square_law_against_the_equations_worked_out():
    values = paper.read_inputs(INPUTS)
    figures = paper.square_law(values)
    # 15 dBm re 50 ohm is 1.2574 V rms; NF 10 dB leaves (F - 1) = 9, so g_m = 32 / (4 * 9 * 50)
    assert figures["vdsat_v"] == pytest.approx(math.sqrt(10 ** 1.5 * 1e-3 * 50) / 3.3, rel=1e-12)
    assert figures["gm12_ms"] == pytest.approx(8 / (9 * 50) * 1e3, rel=1e-12)
    assert figures["i_b_ma"] == pytest.approx(17.7778 * 0.38103, rel=1e-4)
    assert figures["w_over_l"] == pytest.approx(6.7738e-3 / (300e-6 * 0.38103 ** 2), rel=1e-4)
    assert figures["i_b_ratio"] == pytest.approx(figures["i_b_ma"] / 5.7, rel=1e-12)
    assert figures["table1_w_over_l"] == pytest.approx(60 / 0.72, rel=1e-12)
    assert figures["i_expmin_ua"] == pytest.approx(figures["i_b_ma"] * 1e3 / 10 ** (48 / 20), rel=1e-12)


def test_katis_paper_prints_both_comparisons():
    result = subprocess.run([sys.executable, "-m", "katis.cli", "paper"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines() if " = " in line]
    for name in ("i_b_ma", "i_b_paper_ma", "i_b_ratio", "w_over_l", "w_over_l_paper", "w_over_l_ratio",
                 "table1_w_over_l", "table1_over_text_ratio"):
        assert name in names


def edited(tmp_path, old, new):
    text = INPUTS.read_text()
    assert old in text
    path = tmp_path / "inputs.toml"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("[inputs.nf_db]\nvalue = 10", "[inputs.nf_db]\nvalue = \"ten\"", "no numeric value"),
    ("[inputs.nf_db]\nvalue = 10", "[inputs.nf_db]\nvalue = -1", "must be positive"),
    ("[inputs.source_ohm]", "[inputs.source_resistance]", "unknown inputs source_resistance"),
    ("unit = \"ohm\"\nassumed", "unit = \"ohm\"\nsource = \"Section 3\"\nquote = \"none\"\nassumed", "either a source"),
    ("source = \"Section 4\"\n", "", "either a source"),
    ("[paper.i_b_ma]", "[paper.i_b_amps]", "unknown paper i_b_amps"),
    ("[inputs.iip3_dbm]\nvalue = 15", "[inputs.iip3_dbm]\nvalue = 15\nvalue = 12", "not TOML"),
])
def test_bad_inputs_are_refused(tmp_path, old, new, message):
    with pytest.raises(paper.PaperError, match=message):
        paper.read_inputs(edited(tmp_path, old, new))


def test_missing_inputs_file_is_refused(tmp_path):
    result = subprocess.run([sys.executable, "-m", "katis.cli", "paper", "--inputs", str(tmp_path / "absent.toml")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "cannot read" in result.stderr
