import json
import re

import pytest

from conftest import ROOT
from katis import core_model

KNOWN = ["benches/ac.sp", "benches/idd.sp", "benches/noise.sp", "benches/mc.sp", "benches/tailref.sp",
         "benches/tailref_loop.sp", "benches/tailref_step.sp", "tests/cases/core_op_tt.sp"]
LEFT_OUT = {"build", ".venv", ".git"}
MARKS = ("Bexp1", "iexp_top", "ctrl_budget")
PARAMETERS = ("iexp_top", "share_top", "span_db", "ctrl_budget")
CURVE = "iexp_top / share_top / (1 + exp(-(v(vctrl) - v0) / vx))"
SUFFIXES = {"m": 1e-3, "u": 1e-6, "n": 1e-9}


def decks_with_standin():
    found = []
    for folder in sorted(ROOT.iterdir()):
        if folder.is_dir() and folder.name not in LEFT_OUT:
            found += [path for path in folder.rglob("*.sp") if any(mark in path.read_text() for mark in MARKS)]
    return sorted(str(path.relative_to(ROOT)) for path in found)


DECKS = decks_with_standin()


def standin(path):
    lines = path.read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(".param iexp_top"))
    end = next(i for i, line in enumerate(lines) if line.startswith("Ictrl "))
    return lines[start:end + 1]


def parameters(path):
    """The stand-in's parameters as written, and the clamp of each port's source."""
    text = path.read_text()
    values = {}
    for name in PARAMETERS:
        found = re.findall(rf"(?m)^\.param {name} = (.+)$", text)
        if len(found) != 1:
            raise ValueError(f"{path.name}: .param {name} is set {len(found)} times, not once")
        values[name] = found[0].strip()
    for port in ("Bexp1", "Bexp2"):
        found = re.findall(rf"(?m)^{port} \S+ \S+ I = min\((.+), ([^,\n]+)\)$", text)
        if len(found) != 1 or found[0][0] != CURVE:
            raise ValueError(f"{path.name}: {port} is not min({CURVE}, clamp) on one line")
        values[f"{port}_clamp"] = found[0][1]
    return values


def spice_number(word):
    scale = SUFFIXES.get(word[-1], 1)
    return float(word[:-1] if scale != 1 else word) * scale


def generator():
    return json.loads((ROOT / "design" / "vga_ctrl.sizes.json").read_text())["conditions"]


def test_every_known_deck_is_found():
    assert set(KNOWN) <= set(DECKS), f"decks with the stand-in not found: {sorted(set(KNOWN) - set(DECKS))}"


# the stand-in is repeated in every deck because signoff runs each deck in a folder of its own
@pytest.mark.parametrize("deck", DECKS[1:], ids=lambda name: name)
def test_standin_equal_in_every_deck(deck):
    assert standin(ROOT / deck) == standin(ROOT / DECKS[0]), f"{deck}: the vga_ctrl stand-in differs from {DECKS[0]}"


@pytest.mark.parametrize("deck", DECKS, ids=lambda name: name)
def test_standin_follows_the_generator(deck):
    values = parameters(ROOT / deck)
    top = re.fullmatch(r"\{([0-9.]+) \* ibias\}", values["iexp_top"])
    assert top, f"{deck}: iexp_top is {values['iexp_top']}, not a multiple of ibias"
    # refine's deck takes ibias from the point it evaluates, the committed sizes' when katis check runs it
    typed = re.search(r"(?m)^\.param ibias = ([0-9.]+)u$", (ROOT / deck).read_text())
    ibias_ua = float(typed[1]) if typed else json.loads((ROOT / "design" / "vga_core.sizes.json").read_text())["conditions"]["ibias_ua"]
    assert typed or deck == "benches/refine.sp", f"{deck} sets no .param ibias"
    assert float(top[1]) * ibias_ua == pytest.approx(generator()["clamp_ua"], abs=1e-6)
    assert values["Bexp1_clamp"] == values["Bexp2_clamp"] == "iexp_top"
    assert float(values["share_top"]) == 0.3
    assert float(values["span_db"]) == core_model.STAND_IN["span_db"]
    assert spice_number(values["ctrl_budget"]) == pytest.approx(core_model.STAND_IN["budget_a"], rel=1e-9)


def test_procedure_takes_the_same_top():
    conditions = generator()
    top_ua = core_model.STAND_IN["share_top"] * core_model.I_BREF_PER_IBIAS * conditions["ibias_ua"]
    assert top_ua == pytest.approx(conditions["clamp_ua"], abs=1e-6)


def test_standin_edit_is_seen(tmp_path):
    edited = tmp_path / "ac.sp"
    edited.write_text((ROOT / "benches" / "ac.sp").read_text().replace(".param span_db = 30", ".param span_db = 29"))
    assert standin(edited) != standin(ROOT / "benches" / "ac.sp")


def test_missing_parameter_fails(tmp_path):
    edited = tmp_path / "ac.sp"
    edited.write_text((ROOT / "benches" / "ac.sp").read_text().replace(".param ctrl_budget = 0.329m\n", ""))
    with pytest.raises(ValueError, match="ctrl_budget is set 0 times"):
        parameters(edited)


def test_old_clamp_is_seen(tmp_path):
    edited = tmp_path / "ac.sp"
    text = (ROOT / "benches" / "ac.sp").read_text()
    edited.write_text(text.replace(f"min({CURVE}, iexp_top)", f"min({CURVE}, 1.05 * iexp_top)", 1))
    assert parameters(edited)["Bexp1_clamp"] == "1.05 * iexp_top"
    assert parameters(edited)["Bexp2_clamp"] == "iexp_top"
