import json
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from katis import core_model, core_sizes, sizes

ROOT = Path(__file__).resolve().parent.parent
CORE_SIZES = ROOT / "design" / "vga_core.sizes.json"


# the committed sizes are the procedure's, and the benches feed them

def test_committed_families_follow_their_densities():
    core, design = json.loads(CORE_SIZES.read_text()), core_model.design_from_sizes()
    widths = core_model.family_widths(design["ibias"])
    for family, devices in core_model.FAMILIES.items():
        if family not in core_model.FAMILY_DENSITY:
            continue
        for name in devices:
            device = core["devices"][name]
            assert device["w_um"] == pytest.approx(widths[family] * device["ng"], abs=1e-6), name
            length = core_model.source_length(design) if family == "psource" else core_model.FAMILY_DENSITY[family]["l_um"]
            assert device["l_um"] == length, name
    # the tails, fold sources and cascodes follow N and I_L over ibias
    for name, count in core_model.fingers(design).items():
        assert core["devices"][name]["ng"] == count, name


@pytest.mark.parametrize("bench", ["benches/ac.sp", "benches/idd.sp", "benches/noise.sp", "benches/mc.sp", "benches/tailref.sp",
                                   "benches/tailref_loop.sp", "benches/tailref_step.sp", "tests/cases/core_op_tt.sp"])
def test_benches_feed_the_committed_ibias(bench):
    core = json.loads(CORE_SIZES.read_text())
    text = (ROOT / bench).read_text()
    match = re.search(r"^\.param ibias = ([0-9.]+)u$", text, re.M)
    assert match, f"{bench} sets no .param ibias"
    assert float(match.group(1)) == pytest.approx(core["conditions"]["ibias_ua"], abs=1e-9)
    top = re.search(r"^\.param iexp_top = \{([0-9.]+) \* ibias\}$", text, re.M)
    assert top, f"{bench} sets no .param iexp_top as a multiple of ibias"
    assert float(top[1]) == pytest.approx(core_model.STAND_IN["share_top"] * core_model.I_BREF_PER_IBIAS)


def test_tailref_takes_the_load_target_from_the_sizes():
    text = (ROOT / "benches" / "tailref.sp").read_text()
    assert re.search(r"^\.param il_target = \{i_l\}$", text, re.M)
    assert len(re.findall(r"^\* tail conditions$", text, re.M)) == 1


def test_settle_takes_ibias_down_and_the_widths_onto_the_grid():
    candidate = SimpleNamespace(l1_um=0.35, w1_per_ibias=1.234567e6, w9_per_ibias=0.4321e6, tail_ratio=16, il_ratio=3.5)
    design = core_sizes.settle({"candidate": candidate, "ibias": 20.39e-6})
    assert design["ibias"] == pytest.approx(20.3e-6, rel=1e-12)
    assert (design["tail_ratio"], design["il_ratio"]) == (16, 3.5)
    for finger in ("w1_finger_um", "w9_finger_um"):
        steps = design[finger] / sizes.GRID_UM
        assert steps == pytest.approx(round(steps), abs=1e-9)
    assert design["w1_um"] == pytest.approx(core_model.QUAD_FINGERS * design["w1_finger_um"])
    assert design["w9_um"] == pytest.approx(core_model.FINGERS["M9"] * design["w9_finger_um"])
