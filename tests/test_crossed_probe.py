import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import crossed_probe  # noqa: E402

MODELS = "/kit/models"


def header(res, cap, suffix=""):
    return "\n".join([
        "* a corner",
        f".lib {MODELS}/cornerMOSlv.lib mos_ff{suffix}",
        f".lib {MODELS}/cornerRES.lib res_{res}{suffix}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}{suffix}",
        f".lib {MODELS}/cornerHBT.lib hbt_{res}{suffix}",
        ".temp 0",
    ]) + "\n"


@pytest.mark.parametrize("corner, want", [("bcs", "wcs"), ("wcs", "bcs"), ("typ", "wcs")])
def test_passives_take_the_opposite_case(corner, want):
    text, found = crossed_probe.crossed(header(corner, corner))
    assert f"cornerRES.lib res_{want}\n" in text and f"cornerCAP.lib cap_{want}\n" in text
    assert found == {"RES": corner, "CAP": corner}
    # transistors and HBTs keep the corner's case
    assert "mos_ff\n" in text and f"hbt_{corner}\n" in text


def test_unequal_cases_cross_each_on_its_own():
    text, _ = crossed_probe.crossed(header("bcs", "wcs"))
    assert "res_wcs\n" in text and "cap_bcs\n" in text
    text, _ = crossed_probe.crossed(header("wcs", "bcs"))
    assert "res_bcs\n" in text and "cap_wcs\n" in text


def test_mismatch_suffix_stays():
    text, _ = crossed_probe.crossed(header("wcs", "wcs", "_mismatch"))
    assert "res_bcs_mismatch\n" in text and "cap_bcs_mismatch\n" in text


@pytest.mark.parametrize("drop", ["cornerRES", "cornerCAP"])
def test_a_header_without_a_passive_case_fails(drop):
    text = "\n".join(line for line in header("bcs", "bcs").splitlines() if drop not in line)
    with pytest.raises(crossed_probe.Invalid, match="not one each"):
        crossed_probe.crossed(text)


def test_a_garbled_case_fails():
    with pytest.raises(crossed_probe.Invalid):
        crossed_probe.crossed(header("bcs", "bcs").replace("res_bcs", "res_xyz"))


def test_the_deck_holds_the_bench_after_its_includes():
    text = crossed_probe.deck("title\nline one\n.end\n", "/h.spice", "/n.spice")
    assert text.splitlines() == ["title", '.include "/h.spice"', '.include "/n.spice"', "line one", ".end"]


def test_the_command_fails_without_its_settings(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "crossed_probe.py")], cwd=tmp_path,
                          capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert done.returncode == 2 and "SIGNOFF_DIR is not set" in done.stderr
