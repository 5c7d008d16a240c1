import math
import subprocess
import sys
from pathlib import Path

import pytest

from katis import core_model, size_core

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "gmid"


@pytest.fixture(scope="module")
def built():
    for corner in ("tt", "ss_lv_hot", "ss_lv_cold"):
        for name in ("nmos", "pmos"):
            if not (TABLES / corner / f"{name}.npz").is_file():
                pytest.fail(f"{TABLES / corner / name}.npz is missing: run `make tables` (or `make test`)")
    return TABLES


@pytest.fixture(scope="module")
def rows():
    return size_core.limits()


@pytest.fixture(scope="module")
def goals(rows):
    return size_core.targets(rows)


@pytest.fixture(scope="module")
def two_corners(built):
    return {name: core_model.Corner(name, built) for name in ("tt", "ss_lv_hot")}


# the greater demand sets the current

@pytest.mark.parametrize("bandwidth, noise, setter", [(30e-6, 20e-6, "row 2"), (20e-6, 30e-6, "row 4")])
def test_greater_demand_sets_ibias_in_both_orders(bandwidth, noise, setter):
    name, value = size_core.greatest({"row 2": bandwidth, "row 4": noise})
    assert name == setter
    assert value == 30e-6


def test_a_demand_no_current_meets_sets_ibias():
    assert size_core.greatest({"row 2": math.inf, "row 4": 5e-6}) == ("row 2", math.inf)


@pytest.mark.parametrize("demands", [{}, {"row 2": float("nan")}, {"row 2": "20u"}, {"row 2": True}])
def test_greatest_refuses_no_or_garbled_demands(demands):
    with pytest.raises(size_core.SizeError):
        size_core.greatest(demands)


def entry(vdsat, ibias, score, shortfalls=(), w1=3.0, supply_ma=None):
    candidate = size_core.Candidate(0.5, vdsat, 10, w1 * 1e6, 0.4e6)
    supply = (ibias * 1e5 if supply_ma is None else supply_ma, "tt")
    return {"candidate": candidate, "ibias": ibias, "score": score, "shortfalls": list(shortfalls), "supply": supply}


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_choose_takes_the_largest_vdsat_then_the_least_current(first, second):
    pool = [entry(0.2, 18e-6, 1.1), entry(0.2, 17e-6, 1.0), entry(0.15, 15e-6, 1.2)]
    pool = [pool[first], pool[second], pool[2]]
    chosen, feasible = size_core.choose(pool)
    assert feasible
    assert chosen["candidate"].vdsat_v == 0.2 and chosen["ibias"] == 17e-6


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_choose_takes_the_least_supply_not_the_least_ibias(first, second):
    # other current ratios: the lower ibias can draw more in all
    pool = [entry(0.2, 18e-6, 1.1, supply_ma=2.50), entry(0.2, 17e-6, 1.0, supply_ma=2.51)]
    chosen, _ = size_core.choose([pool[first], pool[second]])
    assert chosen["ibias"] == 18e-6


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_choose_shares_the_shortfall_and_never_trades_headroom(order):
    short = ["row 1 (gain_max) 16 dB at tt"]
    pool = [entry(0.10, 20e-6, 0.800, short), entry(0.14, 20e-6, 0.790, short, w1=2.0),
            entry(0.20, 20e-6, 0.900, short + ["tail headroom 40 mV at ss_lv_cold"])]
    chosen, feasible = size_core.choose([pool[index] for index in order])
    assert not feasible
    assert chosen["candidate"].vdsat_v == 0.14
    beyond = [entry(0.10, 20e-6, 0.800, short), entry(0.14, 20e-6, 0.780, short)]
    assert size_core.choose(beyond)[0]["candidate"].vdsat_v == 0.10


def test_choose_refuses_when_nothing_has_headroom():
    with pytest.raises(size_core.SizeError, match="headroom"):
        size_core.choose([entry(0.2, 20e-6, 1.0, ["M1 headroom 10 mV at ff_lv_hot"])])


# each demand just inside and just past its limit, on the tables

def chosen_shape(tt, goals):
    """The quad and load shape near the committed sizes: L1 0.35 um, V_DSAT 0.13 V, gm/ID9 17 S/A."""
    shapes = size_core.candidates(tt, goals, l1_choices=(0.35,), gm_id9_choices=(17,))
    return min(shapes, key=lambda shape: abs(shape.vdsat_v - 0.13))

@pytest.fixture(scope="module")
def assessed(two_corners, rows, goals):
    candidate = chosen_shape(two_corners["tt"], goals)
    return candidate, size_core.assess(two_corners, rows["cl_f"], goals, candidate)


def test_gain_just_inside_and_just_past(two_corners, rows, goals, assessed):
    candidate, result = assessed
    gain = result["gain"][0]
    inside = size_core.assess(two_corners, rows["cl_f"], dict(goals, gain_max_db=gain - 0.01), candidate)
    past = size_core.assess(two_corners, rows["cl_f"], dict(goals, gain_max_db=gain + 0.01), candidate)
    assert not any(s.startswith("row 1") for s in inside["shortfalls"])
    assert any(s.startswith("row 1") for s in past["shortfalls"])


def test_supply_cap_just_inside_and_just_past(two_corners, rows, goals, assessed):
    candidate, result = assessed
    demand = max(result["demands"].values())
    per_ibias = (goals["supply_ma"] * 1e-3 - core_model.STAND_IN["budget_a"]) / result["ibias_cap"]
    for factor, capped in ((1.01, False), (0.99, True)):
        supply = (demand * factor * per_ibias + core_model.STAND_IN["budget_a"]) * 1e3
        check = size_core.assess(two_corners, rows["cl_f"], dict(goals, supply_ma=supply), candidate)
        assert any(s.startswith("row 5") for s in check["shortfalls"]) == capped


def test_bandwidth_and_noise_demands_are_the_least_currents(two_corners, rows, goals, assessed):
    candidate, result = assessed
    parts = {name: core_model.components(corner, candidate.design(size_core.REFERENCE_IBIAS))
             for name, corner in two_corners.items()}
    for row, key, holds in (("row 2 (bw_min)", "bw_min_mhz", lambda v: v >= goals["bw_min_mhz"]),
                            ("row 4 (noise_in)", "noise_nv", lambda v: v <= goals["noise_nv"])):
        demand = result["demands"][row]
        at = lambda ibias: [core_model.figures(parts[name], ibias, rows["cl_f"][name])[key] for name in parts]
        worst = (min if key == "bw_min_mhz" else max)
        assert holds(worst(at(demand * 1.001)))
        assert not holds(worst(at(demand * 0.99)))


def test_headroom_just_inside_and_just_past(two_corners, rows, goals, monkeypatch):
    corners = {"ss_lv_cold": core_model.Corner("ss_lv_cold"), **two_corners}
    candidate = chosen_shape(corners["tt"], goals)
    op = core_model.operating_point(corners["ss_lv_cold"], candidate.design(size_core.REFERENCE_IBIAS), "top")
    margin = core_model.headroom(op)["tail_v"]
    monkeypatch.setattr(size_core, "HEADROOM_V", margin - 0.001)
    assert not any("tail headroom" in s for s in size_core.assess(corners, rows["cl_f"], goals, candidate)["shortfalls"])
    monkeypatch.setattr(size_core, "HEADROOM_V", margin + 0.001)
    assert any("tail headroom" in s for s in size_core.assess(corners, rows["cl_f"], goals, candidate)["shortfalls"])


# bad input

def test_garbled_specification_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("kind = [unclosed")
    with pytest.raises(size_core.SizeError, match="not TOML"):
        size_core.limits(path)
    with pytest.raises(size_core.SizeError, match="cannot read"):
        size_core.limits(tmp_path / "absent.toml")


def test_made_up_kit_fails(tmp_path):
    limits = tmp_path / "nokit.limits.toml"
    limits.write_text((ROOT / "signoff" / "vga.limits.toml").read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    result = subprocess.run([sys.executable, "-m", "katis.cli", "size", "vga_core", "--limits", str(limits)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "kit 'nokit'" in result.stderr


def test_unknown_cell_fails():
    result = subprocess.run([sys.executable, "-m", "katis.cli", "size", "vga_quad"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "no procedure for cell 'vga_quad'; known: vga_core, vga_ctrl" in result.stderr


# the current ratios the first pass tries

@pytest.mark.parametrize("tail_ratio, least", [(12, 2.5), (16, 3.0), (20, 4.0), (24, 4.5)])
def test_least_il_keeps_the_lever_within_its_bound(tail_ratio, least):
    lever = lambda il: (tail_ratio * core_model.I_BREF_PER_IBIAS + il) / il
    assert core_model.least_il_ratio(tail_ratio) == least
    assert lever(least) <= core_model.LEVER_MAX < lever(least - 0.5)


def test_candidates_carry_their_ratios_into_the_widths(built, goals):
    tt = core_model.Corner("tt", built)
    pairs = [(16, 3.0), (24, 5.5)]
    shapes = size_core.candidates(tt, goals, l1_choices=(0.35,), gm_id9_choices=(10,), ratios=pairs)
    assert {(shape.tail_ratio, shape.il_ratio) for shape in shapes} == set(pairs)
    low = next(shape for shape in shapes if shape.tail_ratio == 16)
    high = next(shape for shape in shapes if shape.tail_ratio == 24 and shape.vdsat_v == low.vdsat_v)
    # the quad carries I_B / 2 and M9 I_L / 2 at the same densities
    assert high.w1_per_ibias / low.w1_per_ibias == pytest.approx(24 / 16)
    assert high.w9_per_ibias / low.w9_per_ibias == pytest.approx(5.5 / 3.0)
    design = high.design(20e-6)
    assert (design["tail_ratio"], design["il_ratio"]) == (24, 5.5)


@pytest.mark.parametrize("jobs", [0, -1, 1.5, "2"])
def test_first_pass_refuses_a_bad_job_count(jobs):
    with pytest.raises(size_core.SizeError, match="jobs"):
        size_core.first_pass(jobs=jobs)
