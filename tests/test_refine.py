import datetime
import itertools
import json
import math
import shutil
import subprocess
import sys
import types

import pytest

from conftest import ROOT
from katis import core_bench, files, refine, refine_report

CORNER = {"name": "tt", "vctrl_n": 9.0, "vctrl_lo": 0.2, "vctrl_hi": 0.8, "lim_gain_max_db": 18.0,
          "lim_gain_min_db": -6.0, "lim_bw_min_mhz": 100.0, "lim_bw_spread_pct": 20.0}


def bench_text(gain_top=19.5, bw=(120.0,) * 9, idd=(2.2,) * 9, cascode=(300.0,) * 9, tail=(150.0,) * 9,
               load=(120.0,) * 9, peaking=(0.2,) * 9, shares=((40.0, 40.0), (48.0, 48.0)), top=None, drop=()):
    lines = []
    for k in range(1, 10):
        vc = 0.2 + (k - 1) * 0.075
        gain = -14.0 + (k - 1) * (gain_top + 14.0) / 8
        lines.append(f"headroom {k} idd_ma {idd[k - 1]} cascode_mv {cascode[k - 1]} tail_mv {tail[k - 1]} "
                     f"t1_ua {420 if k == 1 else 700} t2_ua {380 if k == 1 else 100} load_mv {load[k - 1]}")
        lines.append(f"step {k} vctrl {vc:.6g} gain_db {gain:.6g} gain_re {10 ** (gain / 20):.6g} bw_mhz {bw[k - 1]}")
        lines.append(f"peak {k} peaking_db {peaking[k - 1]}")
    figures = {"eta_top": 0.6, "il_top_ua": 44.0, "lever_top": 10.5, "vn_in_nv": 4.0, **(top or {})}
    lines += [f"{name} = {value}" for name, value in figures.items()]
    lines += [f"load share {share} il_p_ua {p} il_n_ua {n}" for share, (p, n) in zip(("0.98", "1.02"), shares)]
    return "\n".join(line for line in lines if not any(line.startswith(word) for word in drop)) + "\n"


def reduced(**kwargs):
    return core_bench.reduce(bench_text(**kwargs), CORNER, 44.0, 800.0, "test")


def reduce_text(text):
    return core_bench.reduce(text, CORNER, 44.0, 800.0, "test")


# the bench's reduction
def test_reduction_takes_the_worst_step_of_each_figure_either_way():
    assert reduced(idd=(2.2,) * 4 + (2.31,) + (2.3,) * 4)["supply_ma"] == 2.31
    assert reduced(idd=(2.31,) + (2.2,) * 8)["supply_ma"] == 2.31
    assert reduced(cascode=(300.0,) * 8 + (49.0,))["cascode_mv"] == 49.0
    assert reduced(cascode=(49.0,) + (300.0,) * 8)["cascode_mv"] == 49.0
    assert reduced(tail=(150.0,) * 3 + (12.0,) + (150.0,) * 5)["tail_mv"] == 12.0
    assert reduced(load=(120.0,) * 8 + (51.0,))["load_mv"] == 51.0
    assert reduced(load=(51.0,) + (120.0,) * 8)["load_mv"] == 51.0
    assert reduced(peaking=(0.2,) * 8 + (1.3,))["peaking_db"] == 1.3
    assert reduced(peaking=(1.3,) + (0.2,) * 8)["peaking_db"] == 1.3


def test_load_window_takes_the_least_and_greatest_side_either_way():
    found = reduced(shares=((37.0, 38.0), (50.0, 49.0)))
    assert found["il_low_pct"] == pytest.approx(100 * (37 / 44 - 1))
    assert found["il_high_pct"] == pytest.approx(100 * (50 / 44 - 1))
    found = reduced(shares=((50.0, 49.0), (37.0, 38.0)))
    assert found["il_low_pct"] == pytest.approx(100 * (37 / 44 - 1))


def test_rows_and_tail_difference_from_the_steps():
    found = reduced(gain_top=19.5, bw=(130.0,) * 8 + (110.0,))
    assert found["gain_max_db"] == pytest.approx(19.5)
    assert found["gain_min_db"] == pytest.approx(-14.0)
    assert found["bw_min_mhz"] == 110.0
    assert found["bw_spread_pct"] == pytest.approx(100 * 20 / 130)
    assert found["tail_net_lo_pct"] == pytest.approx(100 * 40 / 800)
    assert found["gain_polarity"] == 1


@pytest.mark.parametrize("drop, says", [
    (("headroom 5",), "headroom lines for steps"),
    (("peak 4",), "8 peak lines, SIGNOFF_VCTRL_N is 9"),
    (("load share 1.02",), "load lines for shares"),
    (("vn_in_nv",), "no vn_in_nv"),
    (("step 3",), "step lines"),
], ids=["headroom", "peak", "load", "noise", "step"])
def test_a_missing_line_fails(drop, says):
    with pytest.raises(core_bench.BenchError, match=says):
        reduced(drop=drop)


@pytest.mark.parametrize("old, new, says", [
    ("cascode_mv 300.0", "cascode_mv nan", "not a finite number"),
    ("tail_mv", "tails_mv", "unparsed headroom line"),
    (" load_mv 120.0\n", "\n", "unparsed headroom line"),
    ("load_mv 120.0", "load_mv", "unparsed headroom line"),
    ("load_mv 120.0", "load_mv high", "not a finite number"),
    ("peak 3 peaking_db 0.2", "peak 3 peaking_db x", "not a finite number"),
    ("peak 3 peaking_db 0.2", "peak 3 peaking 0.2", "does not parse as a peak"),
    ("peak 3 peaking_db 0.2", "peak 3 peaking_db 0.2 dB", "does not parse as a peak"),
    ("peak 3 peaking_db 0.2", "peak 2 peaking_db 0.2", "the peak of step 2 repeats"),
    ("peak 3 peaking_db 0.2", "peak three peaking_db 0.2", "not a finite number"),
], ids=["nan", "name", "no load_mv", "load_mv bare", "load_mv word", "peak word", "peak name", "peak extra",
        "peak twice", "peak step"])
def test_garbled_lines_fail(old, new, says):
    text = bench_text()
    assert old in text
    with pytest.raises(core_bench.BenchError, match=says):
        reduce_text(text.replace(old, new, 1))


def test_a_figure_printed_twice_fails():
    with pytest.raises(core_bench.BenchError, match="printed twice"):
        reduce_text(bench_text() + "eta_top = 0.7\n")


# refine's margins
GOALS = {"gain_max_db": 19.0, "gain_min_db": -7.0, "bw_min_mhz": 110.0, "bw_spread_pct": 18.0, "noise_nv": 9.0,
         "supply_ma": 2.7, "gain_min_limit_db": -6.0, "supply_limit_ma": 3.0}
POINT = {"ibias_ua": 20.0, "tail_ratio": 16, "il_ratio": 3.0}
CASCODE_TARGET_MV = refine.HEADROOM_MV + refine.CASCODE_MISMATCH_MV
PEAKING_TARGET_DB = refine.PEAKING_DB - refine.PEAKING_EXTRACTION_DB
# the upper figure at POINT's ibias, sigma taken from TAIL_IBIAS_UA as one over the root of ibias
TAIL_UPPER_PCT = refine.TAIL_NET_UPPER_PCT + 3 * refine.TAIL_SIGMA_PCT * (math.sqrt(refine.TAIL_IBIAS_UA / POINT["ibias_ua"]) - 1)
# gain_min at ss_lv_cold at which 5 % of I_B scaled by the gain left under -6 dB is exactly that figure
TAIL_CLEAR_DB = -(20 * math.log10(TAIL_UPPER_PCT / 5.0) + 6.0)


def entry(**changes):
    base = {"gain_max_db": 19.5, "gain_min_db": -12.0, "bw_min_mhz": 115.0, "bw_spread_pct": 2.0, "noise_nv": 5.0,
            "supply_ma": 2.5, "il_low_pct": -10.0, "il_high_pct": 10.0, "cascode_mv": 120.0, "tail_mv": 90.0,
            "tail_net_lo_pct": 5.0, "gain_polarity": 1, "load_mv": 120.0, "peaking_db": 0.2, "eta_top": 0.6,
            "il_top_ua": 60.0, "lever_top": 11.0}
    return {**base, **changes}


def scored(index, point=POINT, **changes):
    """An evaluated point whose ss_lv_cold takes the changes, with ss_lv_hot at the base figures."""
    figures = {"ss_lv_cold": entry(**changes), "ss_lv_hot": entry()}
    return {"index": index, "point": point, "figures": figures, "margins": refine.margins(figures, GOALS, point)}


# each binding guard just past its bound and just inside it, at ss_lv_cold
BINDING_EDGES = {
    "supply_limit": ({"supply_ma": 3.001}, {"supply_ma": 2.999}),
    "gain_polarity": ({"gain_polarity": 0}, {"gain_polarity": 1}),
    "tail_match": ({"gain_min_db": TAIL_CLEAR_DB + 0.01}, {"gain_min_db": TAIL_CLEAR_DB - 0.01}),
    "cascode_headroom": ({"cascode_mv": CASCODE_TARGET_MV - 0.1}, {"cascode_mv": CASCODE_TARGET_MV + 0.1}),
    "tail_headroom": ({"tail_mv": refine.HEADROOM_MV - 0.1}, {"tail_mv": refine.HEADROOM_MV + 0.1}),
    "load_saturation": ({"load_mv": refine.LOAD_MARGIN_MV - 0.1}, {"load_mv": refine.LOAD_MARGIN_MV + 0.1}),
    "peaking": ({"peaking_db": PEAKING_TARGET_DB + 0.01}, {"peaking_db": PEAKING_TARGET_DB - 0.01}),
}
# a point that holds every guard with its rows further short than any point above
ROWS_SHORT = {"bw_min_mhz": 90.0}


def test_every_binding_guard_has_its_edges():
    assert set(BINDING_EDGES) == set(refine.BINDING_GUARDS)


def test_each_bound_just_past_its_target_has_a_negative_margin():
    just_past = {"gain_max": {"gain_max_db": 18.99}, "gain_min": {"gain_min_db": -6.99}, "bw_min": {"bw_min_mhz": 109.9},
                 "bw_spread": {"bw_spread_pct": 18.01}, "noise_in": {"noise_nv": 9.01}, "supply_current": {"supply_ma": 2.701},
                 "il_window": {"il_high_pct": 15.01}, **{name: past for name, (past, _) in BINDING_EDGES.items()}}
    # past row 5's limit is past its target too, and a gain_min near its limit leaves tail_match's bound short
    also = {"supply_limit": {"supply_current"}, "gain_min": {"tail_match"}}
    for name, change in just_past.items():
        found = refine.margins({"tt": entry(), "ss_lv_cold": entry(**change), "ss_lv_hot": entry()}, GOALS, POINT)
        assert found[name][0] < 0 and found[name][1][1] == "ss_lv_cold", name
        assert all(value >= 0 for key, (value, _) in found.items() if key != name and key not in also.get(name, ())), name
    lever = refine.margins({"ss_lv_cold": entry()}, GOALS, {**POINT, "tail_ratio": 20, "il_ratio": 3.5})["lever"]
    assert lever[0] < 0 and lever[1][0] == pytest.approx(43.5 / 3.5)


def test_each_binding_guard_just_inside_its_bound_holds():
    for name, (_, inside) in BINDING_EDGES.items():
        found = refine.margins({"ss_lv_cold": entry(**inside), "ss_lv_hot": entry()}, GOALS, POINT)
        assert found[name][0] >= 0, name


def test_margins_pick_the_worst_corner_in_both_orders():
    for first, second in ((17.0, 19.5), (19.5, 17.0)):
        found = refine.margins({"a": entry(gain_max_db=first), "ss_lv_cold": entry(gain_max_db=second)}, GOALS, POINT)
        assert found["gain_max"][1][0] == 17.0
    for low, high in (({"il_low_pct": -20.0}, {"il_high_pct": 12.0}), ({"il_high_pct": 20.0}, {"il_low_pct": -12.0})):
        found = refine.margins({"a": entry(**low), "ss_lv_cold": entry(**high)}, GOALS, POINT)
        assert found["il_window"][1] == (20.0, "a")
        found = refine.margins({"a": entry(**high), "ss_lv_cold": entry(**low)}, GOALS, POINT)
        assert found["il_window"][1] == (20.0, "ss_lv_cold")
    for name, key, worse, better in (("load_saturation", "load_mv", 60.0, 90.0), ("peaking", "peaking_db", 0.8, 0.3),
                                     ("gain_polarity", "gain_polarity", 0, 1), ("supply_limit", "supply_ma", 2.6, 2.4)):
        for first, second, where in ((worse, better, "a"), (better, worse, "b")):
            found = refine.margins({"a": entry(**{key: first}), "b": entry(**{key: second})}, GOALS, POINT)
            assert found[name][1] == (worse, where), name


def test_supply_limit_takes_row_5_at_its_limit_not_its_target():
    found = refine.margins({"ss_lv_cold": entry(supply_ma=2.85)}, GOALS, POINT)
    assert found["supply_current"][0] < 0
    assert found["supply_limit"][0] == pytest.approx(1 - 2.85 / 3.0)


def test_tail_match_bound_just_under_the_spread_has_a_negative_margin():
    # the bound is 5 % scaled by the gain left under -6 dB; it just clears the upper figure under TAIL_CLEAR_DB and misses it over
    clear = -TAIL_CLEAR_DB + 0.005
    for first, second in ((-clear - 1, -clear), (-clear, -clear - 1)):
        found = refine.margins({"ss_lv_cold": entry(gain_min_db=first), "ss_lv_hot": entry(gain_min_db=second)}, GOALS, POINT)
        assert found["tail_match"][0] > 0
    for first, second in ((-clear + 0.01, -clear - 1), (-clear - 1, -clear + 0.01)):
        found = refine.margins({"ss_lv_cold": entry(gain_min_db=first), "ss_lv_hot": entry(gain_min_db=second)}, GOALS, POINT)
        assert found["tail_match"][0] < 0
        assert found["tail_match"][1][1] == ("ss_lv_cold" if first > second else "ss_lv_hot")


def test_tail_headroom_is_taken_at_ss_lv_cold_only():
    found = refine.margins({"ff_hv_hot": entry(tail_mv=10.0), "ss_lv_cold": entry(tail_mv=60.0)}, GOALS, POINT)
    assert found["tail_headroom"][0] > 0


def test_tail_match_bound_scales_the_nominal_difference_by_the_gain_left():
    figures = {"ss_lv_cold": entry(tail_net_lo_pct=5.0, gain_min_db=-12.0), "ss_lv_hot": entry(tail_net_lo_pct=5.0, gain_min_db=-14.0)}
    assert refine.tail_match_bound(figures, -6.0) == (math.floor(5.0 * 10 ** (6 / 20) * 10) / 10, "ss_lv_cold")
    figures["ss_lv_hot"]["gain_min_db"] = -11.0
    assert refine.tail_match_bound(figures, -6.0)[1] == "ss_lv_hot"
    with pytest.raises(refine.RefineError, match="where tail_match is taken"):
        refine.tail_match_bound({"ss_lv_cold": entry()}, -6.0)


@pytest.mark.parametrize("key", ["load_mv", "peaking_db", "gain_polarity", "tail_net_lo_pct", "cascode_mv", "supply_ma"])
def test_a_corner_without_a_figure_fails(key):
    figures = {"ss_lv_cold": entry(), "ss_lv_hot": entry()}
    del figures["ss_lv_hot"][key]
    with pytest.raises(refine.RefineError, match=f"the figures at ss_lv_hot have no {key}"):
        refine.margins(figures, GOALS, POINT)


@pytest.mark.parametrize("value", [math.nan, math.inf, "0.4", None, True], ids=["nan", "inf", "text", "none", "bool"])
def test_a_garbled_figure_fails(value):
    figures = {"ss_lv_cold": entry(peaking_db=value), "ss_lv_hot": entry()}
    with pytest.raises(refine.RefineError, match="peaking_db as .*, not a number"):
        refine.margins(figures, GOALS, POINT)


def test_margins_of_no_corner_fail():
    with pytest.raises(refine.RefineError, match="no corner's figures"):
        refine.margins({}, GOALS, POINT)


# the choice
def test_best_takes_the_least_supply_of_the_feasible_then_the_greatest_margin():
    assert refine.best([scored(1, supply_ma=2.6), scored(2, supply_ma=2.4), scored(3, gain_max_db=18.0)])["index"] == 2
    assert refine.best([scored(1, supply_ma=2.4), scored(2, supply_ma=2.6)])["index"] == 1
    assert refine.best([scored(1, gain_max_db=17.0), scored(2, gain_max_db=18.0), {"index": 3, "failed": "ngspice"}])["index"] == 2
    assert refine.best([scored(1, gain_max_db=18.0), scored(2, gain_max_db=17.0)])["index"] == 1
    # a point short of a guard loses to one that holds them all, however far its rows reach
    assert refine.best([scored(1, gain_max_db=18.5, cascode_mv=40.0), scored(2, gain_max_db=17.0)])["index"] == 2
    assert refine.best([scored(1, gain_max_db=17.0), scored(2, gain_max_db=18.5, cascode_mv=40.0)])["index"] == 1
    # a soft guard that no point holds is set aside, and the rows decide among the points that hold the others
    both_short = [scored(1, gain_max_db=18.5, il_high_pct=18.0), scored(2, gain_max_db=17.0, il_high_pct=16.0)]
    assert refine.best(both_short)["index"] == 1
    assert refine.best(both_short[::-1])["index"] == 1
    assert refine.choice(refine.best(both_short), both_short) == ("guarded", ("il_window",))
    with pytest.raises(refine.RefineError, match="every evaluation failed"):
        refine.best([{"index": 1, "failed": "ngspice"}])


@pytest.mark.parametrize("name", refine.BINDING_GUARDS)
def test_a_point_just_past_a_binding_guard_is_never_chosen(name):
    past_change, inside_change = BINDING_EDGES[name]
    past, inside, held = scored(1, **past_change), scored(2, **inside_change), scored(3, **ROWS_SHORT)
    assert past["margins"][name][0] < 0 <= inside["margins"][name][0]
    assert refine.least_margin(past) > refine.least_margin(held)
    assert refine.binding_held(held) and not refine.binding_held(past)
    for history in ([past, held], [held, past]):
        assert refine.best(history)["index"] == 3
        assert refine.best(history, strict=False)["index"] == 3
    for history in ([inside, held], [held, inside]):
        assert refine.best(history)["index"] == 2
    with pytest.raises(refine.RefineError, match=f"none holds {name}; 1 miss {name}"):
        refine.best([past])
    with pytest.raises(refine.RefineError, match="misses a binding guard"):
        refine.choice(past, [past, held])


@pytest.mark.parametrize("first, second", list(itertools.combinations(refine.BINDING_GUARDS, 2)))
def test_two_points_each_past_a_different_binding_guard(first, second):
    for x, y in ((first, second), (second, first)):
        a, b, held = scored(1, **BINDING_EDGES[x][0]), scored(2, **BINDING_EDGES[y][0]), scored(3, **ROWS_SHORT)
        for history in ([a, b, held], [held, b, a], [b, held, a]):
            assert refine.best(history)["index"] == 3, history
        for history in ([a, b], [b, a]):
            with pytest.raises(refine.RefineError, match="never together") as raised:
                refine.best(history)
            assert x in str(raised.value) and y in str(raised.value)


def test_the_search_restarts_from_the_least_phase_one_score_while_no_point_holds_the_binding_guards():
    # peaking short by 0.01 dB costs about 0.13, polarity short by 1 costs 10
    near, far = scored(1, **BINDING_EDGES["peaking"][0], bw_min_mhz=112.0), scored(2, gain_polarity=0)
    assert refine.least_margin(far) > refine.least_margin(near)
    assert refine.best([near, far], strict=False)["index"] == 1
    assert refine.best([far, near], strict=False)["index"] == 1


LEVER_PAST = {**POINT, "tail_ratio": 20, "il_ratio": 40 / (refine.LEVER_MAX - 1 + 0.01)}
LEVER_INSIDE = {**POINT, "tail_ratio": 20, "il_ratio": 40 / (refine.LEVER_MAX - 1 - 0.01)}


def test_lever_just_past_and_just_inside():
    assert scored(1, point=LEVER_PAST)["margins"]["lever"][0] < 0
    assert scored(1, point=LEVER_INSIDE)["margins"]["lever"][0] >= 0


def test_a_soft_guard_that_a_guarded_point_holds_is_kept():
    short = scored(1, il_high_pct=15.01, gain_max_db=19.4)
    holds = scored(2, gain_max_db=18.0)
    assert refine.least_margin(short) > refine.least_margin(holds)
    for history in ([short, holds], [holds, short]):
        assert refine.best(history)["index"] == 2
        assert refine.choice(refine.best(history), history) == ("guarded", ())
    short = scored(1, point=LEVER_PAST, gain_max_db=19.4)
    for history in ([short, holds], [holds, short]):
        assert refine.best(history)["index"] == 2


def test_soft_guards_that_no_guarded_point_holds_are_set_aside_and_named():
    a = scored(1, point=LEVER_PAST, il_high_pct=16.0, gain_max_db=18.5)
    b = scored(2, point=LEVER_PAST, il_high_pct=15.01, gain_max_db=17.0)
    # holding il_window buys nothing while it misses a binding guard
    c = scored(3, **BINDING_EDGES["peaking"][0], gain_max_db=19.4)
    for history in ([a, b, c], [c, b, a]):
        assert refine.best(history)["index"] == 1
        assert refine.choice(refine.best(history), history) == ("guarded", ("il_window", "lever"))


def test_soft_guards_held_apart_keep_il_window():
    window_only = scored(1, point=LEVER_PAST, gain_max_db=18.0)
    lever_only = scored(2, point=LEVER_INSIDE, il_high_pct=15.01, gain_max_db=18.5)
    for history in ([window_only, lever_only], [lever_only, window_only]):
        chosen = refine.best(history)
        assert chosen["index"] == 1
        assert refine.choice(chosen, history) == ("guarded", ("lever",))


def test_a_feasible_point_sets_nothing_aside():
    history = [scored(1), scored(2, il_high_pct=16.0)]
    assert refine.choice(refine.best(history), history) == ("feasible", ())


@pytest.mark.parametrize("name", refine.GUARDS)
def test_margins_without_a_guard_fail(name):
    whole, partial = scored(1, gain_max_db=18.0), scored(2)
    del partial["margins"][name]
    for history in ([whole, partial], [partial, whole]):
        with pytest.raises(refine.RefineError, match=f"evaluation 2: no margin for {name}"):
            refine.best(history)
    for check in (refine.phase_one_score, lambda item: refine.phase_two_score(item, GOALS),
                  lambda item: refine.choice(item, [item])):
        with pytest.raises(refine.RefineError, match=f"no margin for {name}"):
            check(partial)


# the bottom window
def test_bottom_window_against_a_hand_computation():
    figures = {"ss_lv_cold": entry(tail_net_lo_pct=4.0, gain_min_db=-10.0), "tt": entry(tail_net_lo_pct=6.0, gain_min_db=-14.0)}
    found = refine.bottom_window(figures, -6.0)
    # 4 % scaled by the 4 dB left under -6 dB is 6.3396 %, less 3 sigma of mismatch
    floor = 3 * refine.TAIL_SIGMA_PCT
    assert found["ss_lv_cold"] == pytest.approx({"share_pct": 4.0, "floor_pct": floor, "ceiling_pct": 6.3396 - floor}, abs=1e-4)
    assert found["tt"]["ceiling_pct"] == pytest.approx(6.0 * 10 ** (8 / 20) - floor)
    wider = refine.bottom_window(figures, -6.0, sigma_pct=1.2)["ss_lv_cold"]
    assert wider["floor_pct"] == pytest.approx(3.6) and wider["ceiling_pct"] == pytest.approx(6.3396 - 3.6, abs=1e-4)


@pytest.mark.parametrize("share", [0.0, -0.5])
def test_bottom_window_fails_on_a_share_that_is_not_positive(share):
    figures = {"tt": entry(), "ss_lv_cold": entry(tail_net_lo_pct=share)}
    with pytest.raises(refine.RefineError, match="at ss_lv_cold is .* not positive"):
        refine.bottom_window(figures, -6.0)


def test_bottom_window_fails_on_a_missing_or_garbled_input():
    figures = {"tt": entry(), "ss_lv_cold": entry()}
    del figures["ss_lv_cold"]["tail_net_lo_pct"]
    with pytest.raises(refine.RefineError, match="ss_lv_cold have no tail_net_lo_pct"):
        refine.bottom_window(figures, -6.0)
    with pytest.raises(refine.RefineError, match="tail_net_lo_pct as nan"):
        refine.bottom_window({"tt": entry(tail_net_lo_pct=math.nan)}, -6.0)
    for sigma in (0.0, -0.9, math.nan):
        with pytest.raises(refine.RefineError, match="not a positive number"):
            refine.bottom_window({"tt": entry()}, -6.0, sigma_pct=sigma)
    with pytest.raises(refine.RefineError, match="no corner's figures"):
        refine.bottom_window({}, -6.0)


# the why-report
def test_refine_report_gives_the_bottom_window_and_the_shift(tmp_path):
    for name in ("vga_core.sizes.json", "vga_quad.sizes.json"):
        shutil.copy(ROOT / "design" / name, tmp_path / name)
    point = refine.snap({"ibias_ua": 20.0, "tail_ratio": 16, "il_share": 3 / 16, "l1_um": 0.3, "vdsat_v": 0.12,
                         "w9_um_per_ua": 0.26, "l9_um": 0.7, "lp_um": 1.7, "rb_drop_v": 0.2, "shift_ratio": 0.3,
                         "shift_squares": 70.0})
    taken = scored(2, point=point, il_high_pct=16.0, tail_net_lo_pct=4.0, load_mv=60.0)
    # the load, not the cascode at the base's 120 mV, has the least margin of the shift's figures
    assert 60.0 / refine.LOAD_MARGIN_MV < 120.0 / CASCODE_TARGET_MV
    history = [scored(1, point=point, il_high_pct=17.0, gain_max_db=18.0), taken, {"index": 3, "failed": "ngspice failed"}]
    chosen = refine.best(history)
    assert chosen is taken
    result = refine.summary(types.SimpleNamespace(history=history), chosen, GOALS, point)
    result["start_at"] = "sizes"
    when = datetime.datetime(2026, 12, 24, 16, 0, tzinfo=datetime.timezone.utc)
    text = refine_report.text(result, GOALS, {}, history, core_path=tmp_path / "vga_core.sizes.json",
                              quad_path=tmp_path / "vga_quad.sizes.json", when=when)
    flat = " ".join(text.split())
    assert text.startswith("# vga_core: sizes from katis refine\n")
    assert "Generated by `katis refine vga_core`" in text and "2026-12-24 16:00 UTC" in text
    assert "rows 1 to 4" not in flat and "rows 1 to 5" in flat

    # the window, 4 % at ss_lv_cold against 3 sigma and 4 % scaled by the 6 dB left, 7.98 %, less 3 sigma
    floor = 3 * refine.TAIL_SIGMA_PCT
    assert "| corner | N (I_EXP1 + I_EXP2) / I_B on the stand-in (%) | floor (%) | ceiling (%) |" in text
    assert f"| ss_lv_cold | 4.00 | {floor:.2f} | {4.0 * 10 ** (6 / 20) - floor:.2f} |" in text
    assert f"| ss_lv_hot | 5.00 | {floor:.2f} | {5.0 * 10 ** (6 / 20) - floor:.2f} |" in text
    assert f"sigma {refine.TAIL_SIGMA_PCT:g} % of I_B" in flat and "signoff run of 2026-12-24 17:10 UTC" in flat

    # tail_match's bound, 7.98 % at ss_lv_cold, against the upper figure with sigma scaled to 20 uA
    upper = refine.TAIL_NET_UPPER_PCT + 3 * refine.TAIL_SIGMA_PCT * (math.sqrt(refine.TAIL_IBIAS_UA / 20.0) - 1)
    bound = 4.0 * 10 ** (6 / 20)
    row = next(line for line in text.splitlines() if line.startswith("| tail_match | binding guard | "))
    assert row.endswith(f"| {bound:.4g} % of I_B | ss_lv_cold | {bound / upper - 1:+.3f} |")

    # the shift, 0.3 ibias of 20 uA into 70 squares
    assert "shift_ratio = 0.3 and shift_squares = 70" in flat
    assert "I_LS = 0.3 ibias, 6.00 uA" in flat
    assert "R_LS = 18.20 kohm at 260 ohm/sq and V_LS = I_LS R_LS = 109 mV" in flat
    assert "| load_saturation | V_DS - V_DSAT of M9 and M10 >= 50 mV, every step | 60 mV | ss_lv_cold | +0.200 |" in text
    assert "Of the three, load_saturation has the least margin" in flat

    # the new margins and the soft guard set aside
    for name in ("supply_limit", "gain_polarity", "load_saturation", "peaking"):
        assert f"| {name} | binding guard | " in text, name
    assert "| il_window | soft guard | " in text
    assert "set it aside" in flat
    assert "| il_window | within 15 % of" in text and "| 16 % | ss_lv_cold | 2 | -0.067 |" in text
    assert "| 3 | | | | ngspice failed |" in text


def test_refine_report_fails_on_a_bound_it_does_not_know(tmp_path):
    for name in ("vga_core.sizes.json", "vga_quad.sizes.json"):
        shutil.copy(ROOT / "design" / name, tmp_path / name)
    point = refine.snap({"ibias_ua": 20.0, "tail_ratio": 16, "il_share": 3 / 16, "l1_um": 0.3, "vdsat_v": 0.12,
                         "w9_um_per_ua": 0.26, "l9_um": 0.7, "lp_um": 1.7, "rb_drop_v": 0.2, "shift_ratio": 0.3,
                         "shift_squares": 70.0})
    history = [scored(1, point=point)]
    result = refine.summary(types.SimpleNamespace(history=history), history[0], GOALS, point)
    result["margins"] = {**result["margins"], "ripple": (0.1, (1.0, "tt"))}
    with pytest.raises(refine.RefineError, match="no bound 'ripple'"):
        refine_report.text(result, GOALS, {}, history, core_path=tmp_path / "vga_core.sizes.json",
                           quad_path=tmp_path / "vga_quad.sizes.json")


def test_snap_keeps_points_on_the_drawable_grids():
    point = refine.snap({"ibias_ua": 24.17, "tail_ratio": 17.2, "il_share": 0.19, "l1_um": 0.444, "vdsat_v": 0.1555,
                         "w9_um_per_ua": 0.2, "l9_um": 0.5, "lp_um": 0.97, "rb_drop_v": 0.2612, "shift_ratio": 0.333,
                         "shift_squares": 70.4})
    assert point["ibias_ua"] == 24.2 and point["tail_ratio"] == 18 and point["il_ratio"] == 3.5
    assert point["lp_um"] == 0.95 and point["rb_drop_v"] == 0.26
    assert point["shift_ratio"] == 0.33 and point["shift_squares"] == 70.0
    # I_L is taken up to its next half ibias, so that the lever stays at or under 12 however N rounds
    for share in (2 / 11, 0.2, 0.25, 0.3):
        for ratio in (12, 14, 16, 18, 20, 22, 24):
            found = refine.snap({**point, "tail_ratio": ratio, "il_share": share})
            assert (2 * found["tail_ratio"] + found["il_ratio"]) / found["il_ratio"] <= 12 + 1e-9
            assert found["il_ratio"] * 2 == int(found["il_ratio"] * 2)
    assert refine.snap({**point, "tail_ratio": 40, "il_share": 0.01})["tail_ratio"] == 24


def committed_core():
    core = json.loads((ROOT / "design" / "vga_core.sizes.json").read_text())
    assert "refine" in core, "design/vga_core.sizes.json holds no refine record: run katis refine vga_core"
    return core


# katis check's comparison
def test_check_passes_within_tolerance_and_fails_just_past_it():
    recorded = {"tt": entry(), "ss_lv_cold": entry()}
    lines, misses = refine.compare(recorded, {"tt": entry(gain_max_db=19.5 + 0.019), "ss_lv_cold": entry()})
    assert not misses and len(lines) == len(refine.TOLERANCE)
    lines, misses = refine.compare(recorded, {"tt": entry(gain_max_db=19.5 + 0.021), "ss_lv_cold": entry()})
    assert len(misses) == 1 and "gain_max_db at tt" in misses[0]


def test_check_reports_the_greatest_miss_in_both_orders():
    recorded = {"tt": entry(), "ss_lv_cold": entry()}
    for first, second in ((0.5, 1.0), (1.0, 0.5)):
        _, misses = refine.compare(recorded, {"tt": entry(bw_min_mhz=115 + first), "ss_lv_cold": entry(bw_min_mhz=115 + second)})
        assert misses == [f"bw_min_mhz at {'ss_lv_cold' if second > first else 'tt'}: recorded 115, simulated 116"]
    with pytest.raises(refine.RefineError, match="corners"):
        refine.compare(recorded, {"tt": entry()})


@pytest.mark.parametrize("text, says", [
    (None, "can't read"),
    ("{ refine", "is not JSON"),
    ('{"refine": {}}', "records no refine.figures"),
    ('{"refine": {"figures": {"tt": {"gain_max_db": "19"}}}}', "not a number"),
], ids=["missing", "garbled", "no figures", "not a number"])
def test_a_missing_or_garbled_sizes_file_fails(tmp_path, text, says):
    path = tmp_path / "vga_core.sizes.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(refine.RefineError, match=says):
        refine.recorded_figures(path)


def run_katis(*args):
    return subprocess.run([sys.executable, "-m", "katis.cli", *args], cwd=ROOT, capture_output=True, text=True)


def test_cli_refuses_bad_input():
    done = run_katis("refine", "nokit_cell")
    assert done.returncode == 2 and "no bench for cell 'nokit_cell'" in done.stderr
    done = run_katis("refine", "vga_core", "--max-evals", "3")
    assert done.returncode == 2 and "--max-evals 3" in done.stderr
    done = run_katis("check", "vga_core", "--jobs", "0")
    assert done.returncode == 2 and "--jobs 0" in done.stderr
    done = run_katis("size", "vga_core", "--jobs", "0")
    assert done.returncode == 2 and "katis size: --jobs 0" in done.stderr


def test_check_fails_on_a_sizes_file_without_a_record(tmp_path):
    core = json.loads((ROOT / "design" / "vga_core.sizes.json").read_text())
    core.pop("refine", None)
    path = tmp_path / "vga_core.sizes.json"
    path.write_text(json.dumps(core))
    done = run_katis("check", "vga_core", "--sizes", str(path))
    assert done.returncode == 2 and "records no refine.figures" in done.stderr


def test_check_fails_when_a_recorded_figure_is_moved(tmp_path):
    core = committed_core()
    core["refine"]["figures"]["ss_lv_cold"]["bw_min_mhz"] += 1.0
    path = tmp_path / "vga_core.sizes.json"
    path.write_text(json.dumps(core))
    shutil.copy(ROOT / "design" / "vga_quad.sizes.json", tmp_path / "vga_quad.sizes.json")
    done = run_katis("check", "vga_core", "--sizes", str(path), "--quad", str(tmp_path / "vga_quad.sizes.json"))
    assert done.returncode == 1 and "bw_min_mhz at ss_lv_cold" in done.stderr


def test_tail_match_row_takes_the_bound_of_the_sizes_file():
    sizes = json.loads((ROOT / "design" / "vga_core.sizes.json").read_text())
    rows = {row["name"]: row for row in files.read_toml(ROOT / "signoff" / "vga.toml", refine.RefineError)["spec"]}
    assert rows["tail_match"]["max"] == sizes["conditions"]["tail_match_max_pct"]


def test_scores_add_the_penalty_for_every_shortfall():
    held, short = scored(1), scored(2, cascode_mv=41.0)
    target = CASCODE_TARGET_MV
    assert refine.phase_one_score(held) == pytest.approx(-refine.least_margin(held))
    assert refine.phase_one_score(short) - refine.phase_one_score(held) == pytest.approx(
        refine.PENALTY * (1 - 41.0 / target) + refine.least_margin(held) - refine.least_margin(short))
    assert refine.phase_two_score(held, GOALS) == pytest.approx(2.5 / 2.7)
    assert refine.phase_one_score({"index": 3, "failed": "ngspice"}) == refine.PENALTY


def test_first_meeting_takes_the_specification_limits_and_the_guards_named():
    plain = {"gain_max_db": 18.0, "gain_min_db": -6.0, "bw_min_mhz": 100.0, "bw_spread_pct": 20.0, "noise_nv": 10.0,
             "supply_ma": 3.0, "gain_min_limit_db": -6.0, "supply_limit_ma": 3.0}
    evaluated = scored
    # 18.5 dB misses refine's 19 dB but meets the limit; 17.9 dB misses both
    history = [evaluated(1, gain_max_db=17.9), evaluated(2, gain_max_db=18.5, cascode_mv=60.0), evaluated(3, gain_max_db=18.5)]
    assert refine.first_meeting(history, plain, ("cascode_headroom",)) == 3
    assert refine.first_meeting(history, plain, ()) == 2
    assert refine.first_meeting(history[:1], plain, ()) is None
    assert refine.first_meeting([{"index": 1, "failed": "ngspice"}] + history[1:], plain, ()) == 2


# refine's start at the committed sizes, after a back-annotation
def test_sizes_point_reads_the_committed_sizes_as_their_recorded_point():
    from katis import core_model
    recorded = committed_core()["refine"]["point"]
    found = refine.sizes_point(core_model.Corner("tt"))
    for name, *_ in refine.VARIABLES:
        assert found[name] == pytest.approx(recorded[name], abs=1e-9), name
    assert found["il_ratio"] == recorded["il_ratio"]


@pytest.mark.parametrize("text", [None, "{ devices"], ids=["missing", "garbled"])
def test_sizes_point_fails_on_a_missing_or_garbled_sizes_file(tmp_path, text):
    from katis import core_model
    path = tmp_path / "vga_core.sizes.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(refine.RefineError, match="can't read the sizes .* as a start"):
        refine.sizes_point(core_model.Corner("tt"), path)


def test_an_unknown_start_fails_before_any_run():
    with pytest.raises(refine.RefineError, match="known starts are first-pass, sizes"):
        refine.run(start_at="elsewhere")
    done = run_katis("refine", "vga_core", "--start", "elsewhere")
    assert done.returncode == 2 and "invalid choice: 'elsewhere'" in done.stderr


def test_tail_upper_figure_scales_its_sigma_with_ibias():
    measured = refine.TAIL_IBIAS_UA
    assert refine.tail_net_upper(measured) == pytest.approx(refine.TAIL_NET_UPPER_PCT)
    # a quarter of the width doubles sigma, four times halves it
    assert refine.tail_net_upper(measured / 4) == pytest.approx(refine.TAIL_NET_UPPER_PCT + 3 * refine.TAIL_SIGMA_PCT)
    assert refine.tail_net_upper(measured * 4) == pytest.approx(refine.TAIL_NET_UPPER_PCT - 1.5 * refine.TAIL_SIGMA_PCT)
