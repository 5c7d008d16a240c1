import json
import math
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT
from katis import core_bench, files, refine

CORNER = {"name": "tt", "vctrl_n": 9.0, "vctrl_lo": 0.2, "vctrl_hi": 0.8, "lim_gain_max_db": 18.0,
          "lim_gain_min_db": -6.0, "lim_bw_min_mhz": 100.0, "lim_bw_spread_pct": 20.0}


def bench_text(gain_top=19.5, bw=(120.0,) * 9, idd=(2.2,) * 9, cascode=(300.0,) * 9, tail=(150.0,) * 9,
               shares=((40.0, 40.0), (48.0, 48.0)), top=None, drop=()):
    lines = []
    for k in range(1, 10):
        vc = 0.2 + (k - 1) * 0.075
        gain = -14.0 + (k - 1) * (gain_top + 14.0) / 8
        lines.append(f"headroom {k} idd_ma {idd[k - 1]} cascode_mv {cascode[k - 1]} tail_mv {tail[k - 1]} "
                     f"t1_ua {420 if k == 1 else 700} t2_ua {380 if k == 1 else 100}")
        lines.append(f"step {k} vctrl {vc:.6g} gain_db {gain:.6g} gain_re {10 ** (gain / 20):.6g} bw_mhz {bw[k - 1]}")
    figures = {"eta_top": 0.6, "il_top_ua": 44.0, "lever_top": 10.5, "vn_in_nv": 4.0, **(top or {})}
    lines += [f"{name} = {value}" for name, value in figures.items()]
    lines += [f"load share {share} il_p_ua {p} il_n_ua {n}" for share, (p, n) in zip(("0.98", "1.02"), shares)]
    return "\n".join(line for line in lines if not any(line.startswith(word) for word in drop)) + "\n"


def reduced(**kwargs):
    return core_bench.reduce(bench_text(**kwargs), CORNER, 44.0, 800.0, "test")


# the bench's reduction
def test_reduction_takes_the_worst_step_of_each_figure_either_way():
    assert reduced(idd=(2.2,) * 4 + (2.31,) + (2.3,) * 4)["supply_ma"] == 2.31
    assert reduced(idd=(2.31,) + (2.2,) * 8)["supply_ma"] == 2.31
    assert reduced(cascode=(300.0,) * 8 + (49.0,))["cascode_mv"] == 49.0
    assert reduced(cascode=(49.0,) + (300.0,) * 8)["cascode_mv"] == 49.0
    assert reduced(tail=(150.0,) * 3 + (12.0,) + (150.0,) * 5)["tail_mv"] == 12.0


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


@pytest.mark.parametrize("drop, says", [
    (("headroom 5",), "headroom lines for steps"),
    (("load share 1.02",), "load lines for shares"),
    (("vn_in_nv",), "no vn_in_nv"),
    (("step 3",), "step lines"),
], ids=["headroom", "load", "noise", "step"])
def test_a_missing_line_fails(drop, says):
    with pytest.raises(core_bench.BenchError, match=says):
        reduced(drop=drop)


def test_garbled_lines_fail():
    text = bench_text().replace("cascode_mv 300.0", "cascode_mv nan", 1)
    with pytest.raises(core_bench.BenchError, match="not a finite number"):
        core_bench.reduce(text, CORNER, 44.0, 800.0, "test")
    text = bench_text().replace("tail_mv", "tails_mv", 1)
    with pytest.raises(core_bench.BenchError, match="unparsed headroom line"):
        core_bench.reduce(text, CORNER, 44.0, 800.0, "test")
    text = bench_text() + "eta_top = 0.7\n"
    with pytest.raises(core_bench.BenchError, match="printed twice"):
        core_bench.reduce(text, CORNER, 44.0, 800.0, "test")


# refine's margins
GOALS = {"gain_max_db": 19.0, "gain_min_db": -7.0, "bw_min_mhz": 110.0, "bw_spread_pct": 18.0, "noise_nv": 9.0,
         "supply_ma": 2.7, "gain_min_limit_db": -6.0}
POINT = {"ibias_ua": 20.0, "tail_ratio": 16, "il_ratio": 3.0}
ROWS_MET = {"gain_max_db": 19.5}


def entry(**changes):
    base = {"gain_max_db": 19.5, "gain_min_db": -12.0, "bw_min_mhz": 115.0, "bw_spread_pct": 2.0, "noise_nv": 5.0,
            "supply_ma": 2.5, "il_low_pct": -10.0, "il_high_pct": 10.0, "cascode_mv": 120.0, "tail_mv": 90.0,
            "tail_net_lo_pct": 5.0}
    return {**base, **changes}


def test_each_bound_just_past_its_target_has_a_negative_margin():
    just_past = {"gain_max": {"gain_max_db": 18.99}, "gain_min": {"gain_min_db": -6.99}, "bw_min": {"bw_min_mhz": 109.9},
                 "bw_spread": {"bw_spread_pct": 18.01}, "noise_in": {"noise_nv": 9.01}, "supply_current": {"supply_ma": 2.701},
                 "il_window": {"il_high_pct": 15.01},
                 "cascode_headroom": {"cascode_mv": refine.HEADROOM_MV + refine.CASCODE_MISMATCH_MV - 0.1},
                 "tail_headroom": {"tail_mv": 49.9}}
    for name, change in just_past.items():
        found = refine.margins({"tt": entry(), "ss_lv_cold": entry(**change)}, GOALS, POINT)
        assert found[name][0] < 0 and found[name][1][1] == "ss_lv_cold", name
        assert all(value >= 0 for key, (value, _) in found.items() if key != name), name
    lever = refine.margins({"ss_lv_cold": entry()}, GOALS, {**POINT, "tail_ratio": 20, "il_ratio": 3.5})["lever"]
    assert lever[0] < 0 and lever[1][0] == pytest.approx(43.5 / 3.5)


def test_margins_pick_the_worst_corner_in_both_orders():
    for first, second in ((17.0, 19.5), (19.5, 17.0)):
        found = refine.margins({"a": entry(gain_max_db=first), "ss_lv_cold": entry(gain_max_db=second)}, GOALS, POINT)
        assert found["gain_max"][1][0] == 17.0
    for low, high in (({"il_low_pct": -20.0}, {"il_high_pct": 12.0}), ({"il_high_pct": 20.0}, {"il_low_pct": -12.0})):
        found = refine.margins({"a": entry(**low), "ss_lv_cold": entry(**high)}, GOALS, POINT)
        assert found["il_window"][1] == (20.0, "a")
        found = refine.margins({"a": entry(**high), "ss_lv_cold": entry(**low)}, GOALS, POINT)
        assert found["il_window"][1] == (20.0, "ss_lv_cold")


def test_tail_match_bound_just_under_the_spread_has_a_negative_margin():
    # the bound is 5 % scaled by the gain left under -6 dB; it just clears 9.4 % at -11.4795 dB and just misses it at -11.47
    clear = 20 * math.log10(refine.TAIL_NET_UPPER_PCT / 5.0) + 6.0 + 0.005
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


def test_best_takes_the_least_supply_of_the_feasible_then_the_greatest_margin():
    def scored(index, **changes):
        return {"index": index, "margins": refine.margins({"ss_lv_cold": entry(**changes)}, GOALS, POINT)}
    assert refine.best([scored(1, supply_ma=2.6), scored(2, supply_ma=2.4), scored(3, gain_max_db=18.0)])["index"] == 2
    assert refine.best([scored(1, supply_ma=2.4), scored(2, supply_ma=2.6)])["index"] == 1
    assert refine.best([scored(1, gain_max_db=17.0), scored(2, gain_max_db=18.0), {"index": 3, "failed": "ngspice"}])["index"] == 2
    assert refine.best([scored(1, gain_max_db=18.0), scored(2, gain_max_db=17.0)])["index"] == 1
    # a point short of a guard loses to one that holds them all, however far its rows reach
    assert refine.best([scored(1, gain_max_db=18.5, cascode_mv=40.0), scored(2, gain_max_db=17.0)])["index"] == 2
    assert refine.best([scored(1, gain_max_db=17.0), scored(2, gain_max_db=18.5, cascode_mv=40.0)])["index"] == 1
    # a guard that no point holds is set aside, and the rows decide among the points that hold the others
    both_short = [scored(1, gain_max_db=18.5, il_high_pct=18.0), scored(2, gain_max_db=17.0, il_high_pct=16.0)]
    assert refine.best(both_short)["index"] == 1
    assert refine.best(both_short[::-1])["index"] == 1
    assert refine.choice(refine.best(both_short), both_short) == ("guarded", ("il_window",))
    with pytest.raises(refine.RefineError, match="every evaluation failed"):
        refine.best([{"index": 1, "failed": "ngspice"}])


def test_snap_keeps_points_on_the_drawable_grids():
    point = refine.snap({"ibias_ua": 24.17, "tail_ratio": 17.2, "il_share": 0.19, "l1_um": 0.444, "vdsat_v": 0.1555,
                         "w9_um_per_ua": 0.2, "l9_um": 0.5, "lp_um": 0.97, "rb_drop_v": 0.2612})
    assert point["ibias_ua"] == 24.2 and point["tail_ratio"] == 18 and point["il_ratio"] == 3.5
    assert point["lp_um"] == 0.95 and point["rb_drop_v"] == 0.26
    # I_L is taken up to its next half ibias, so that the lever stays at or under 12 however N rounds
    for share in (2 / 11, 0.2, 0.25, 0.3):
        for ratio in (12, 14, 16, 18, 20, 22, 24):
            found = refine.snap({**point, "tail_ratio": ratio, "il_share": share})
            assert (2 * found["tail_ratio"] + found["il_ratio"]) / found["il_ratio"] <= 12 + 1e-9
            assert found["il_ratio"] * 2 == int(found["il_ratio"] * 2)
    assert refine.snap({**point, "tail_ratio": 40, "il_share": 0.01})["tail_ratio"] == 24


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
    core = json.loads((ROOT / "design" / "vga_core.sizes.json").read_text())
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
    held = {"index": 1, "margins": refine.margins({"ss_lv_cold": entry()}, GOALS, POINT)}
    short = {"index": 2, "margins": refine.margins({"ss_lv_cold": entry(cascode_mv=41.0)}, GOALS, POINT)}
    target = refine.HEADROOM_MV + refine.CASCODE_MISMATCH_MV
    assert refine.phase_one_score(held) == pytest.approx(-refine.least_margin(held))
    assert refine.phase_one_score(short) - refine.phase_one_score(held) == pytest.approx(
        refine.PENALTY * (1 - 41.0 / target) + refine.least_margin(held) - refine.least_margin(short))
    assert refine.phase_two_score(held, GOALS) == pytest.approx(2.5 / 2.7)
    assert refine.phase_one_score({"index": 3, "failed": "ngspice"}) == refine.PENALTY


def test_first_meeting_takes_the_specification_limits_and_the_guards_named():
    plain = {"gain_max_db": 18.0, "gain_min_db": -6.0, "bw_min_mhz": 100.0, "bw_spread_pct": 20.0, "noise_nv": 10.0,
             "supply_ma": 3.0, "gain_min_limit_db": -6.0}

    def evaluated(index, **changes):
        figures = {"ss_lv_cold": entry(**changes)}
        return {"index": index, "point": POINT, "figures": figures, "margins": refine.margins(figures, GOALS, POINT)}
    # 18.5 dB misses refine's 19 dB but meets the limit; 17.9 dB misses both
    history = [evaluated(1, gain_max_db=17.9), evaluated(2, gain_max_db=18.5, cascode_mv=60.0), evaluated(3, gain_max_db=18.5)]
    assert refine.first_meeting(history, plain, ("cascode_headroom",)) == 3
    assert refine.first_meeting(history, plain, ()) == 2
    assert refine.first_meeting(history[:1], plain, ()) is None
    assert refine.first_meeting([{"index": 1, "failed": "ngspice"}] + history[1:], plain, ()) == 2


# refine's start at the committed sizes, after a back-annotation
def test_sizes_point_reads_the_committed_sizes_as_their_recorded_point():
    from katis import core_model
    recorded = json.loads((ROOT / "design" / "vga_core.sizes.json").read_text())["refine"]["point"]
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
