import re
import subprocess
from pathlib import Path

import pytest

from katis import core_model, spec

ROOT = Path(__file__).resolve().parent.parent
CORNER = "ss_lv_hot"
SCHEMATIC = {"fold": 0.0, "out": 0.0, "load_gate": 0.0}


def simulated(bench, *extra):
    result = subprocess.run(["signoff", "sim", "signoff/vga.toml", bench, "--corner", CORNER, "--schematic", *extra],
                            cwd=ROOT, capture_output=True, text=True)
    line = next((line for line in result.stdout.splitlines() if line.startswith(f"{bench} {CORNER}: ")), None)
    assert line, f"signoff sim {bench} printed no figures:\n{result.stdout}\n{result.stderr}"
    return {name: float(value) for name, value in re.findall(r"(\w+)=(-?\d+(?:\.\d+)?(?:e[-+]?\d+)?)(?:,|$)", line)}


@pytest.fixture(scope="module")
def predicted():
    for corner in (CORNER,):
        for name in ("nmos", "pmos"):
            if not (ROOT / "build" / "gmid" / corner / f"{name}.npz").is_file():
                pytest.fail("the gm/ID tables are missing: run `make tables` (or `make test`)")
    design = core_model.design_from_sizes()
    cl = float(spec.read().corners[CORNER]["params"]["cl"])
    return core_model.predict(core_model.Corner(CORNER), design, cl, SCHEMATIC)


@pytest.fixture(scope="module")
def ac():
    return simulated("ac", "--samples", "0")


def test_gain_at_the_top_step(predicted, ac):
    assert predicted["gain_max_db"] == pytest.approx(ac["gain_max_db"], abs=1.5)


def test_gain_at_the_bottom_step(predicted, ac):
    assert predicted["gain_min_sign"] == 1
    assert predicted["gain_min_db"] == pytest.approx(ac["gain_min_db"], abs=1.5)


def test_bandwidth(predicted, ac):
    assert predicted["bw_min_mhz"] == pytest.approx(ac["bw_min_mhz"], rel=0.2)


def test_input_noise_at_10_mhz(predicted):
    assert predicted["noise_nv"] == pytest.approx(simulated("noise")["vn_in_nv"], rel=0.2)


def test_supply_current(predicted):
    assert predicted["supply_ma"] == pytest.approx(simulated("idd")["idd_ma"], rel=0.1)
