import importlib.util
import json
import math
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "studies" / "ctrl"))
loader = importlib.util.spec_from_file_location("ctrl_study_tables", ROOT / "studies" / "ctrl" / "tables.py")
tables = importlib.util.module_from_spec(loader)
loader.loader.exec_module(tables)
runs = tables.runs

NAMES = ("tt", "ss_lv_hot")
FIGURES = {"tt": {"tail_net_lo_pct": 5.13, "gain_min_db": -11.9, "gain_max_db": 19.1},
           "ss_lv_hot": {"tail_net_lo_pct": 5.13, "gain_min_db": -12.0}}
CONDITIONS = {"vcm_v": 0.9, "ibias_ua": 22.8, "ibref_ua": 45.6, "tail_ratio": 20, "i_b_ua": 912.0, "i_l_ua": 91.2}


def window(name="tt"):
    return tables.windows(tables.window_figures({"refine": {"figures": FIGURES}}, NAMES, "sizes"), -6.0)[name]


# window edges

def test_window_is_three_sigma_up_from_zero_and_down_from_the_limit():
    found = window("ss_lv_hot")
    three_sigma = 3 * tables.refine.TAIL_SIGMA_PCT
    assert found["floor_pct"] == pytest.approx(three_sigma)
    assert found["ceiling_pct"] == pytest.approx(5.13 * 10 ** (6 / 20) - three_sigma)


@pytest.mark.parametrize("edge, step, verdict", [
    ("floor_pct", -1e-3, "below"), ("floor_pct", 1e-3, "inside"),
    ("ceiling_pct", -1e-3, "inside"), ("ceiling_pct", 1e-3, "above"),
])
def test_share_near_an_edge(edge, step, verdict):
    found = window()
    assert tables.placed(found[edge] + step, found) == verdict


def test_share_not_a_number_fails():
    with pytest.raises(tables.Invalid):
        tables.placed(math.nan, window())


# figures the window is made of

def test_missing_corner_fails():
    with pytest.raises(tables.Invalid, match="no corner ss_lv_hot"):
        tables.window_figures({"refine": {"figures": {"tt": FIGURES["tt"]}}}, NAMES, "sizes")


@pytest.mark.parametrize("value", ["5.13", None, math.nan, math.inf, True])
def test_garbled_figure_fails(value):
    figures = {**FIGURES, "tt": {**FIGURES["tt"], "tail_net_lo_pct": value}}
    with pytest.raises(tables.Invalid, match="tt.tail_net_lo_pct"):
        tables.window_figures({"refine": {"figures": figures}}, NAMES, "sizes")


def test_no_refine_figures_fails():
    with pytest.raises(tables.Invalid, match="no refine.figures"):
        tables.window_figures({"conditions": CONDITIONS}, NAMES, "sizes")


def test_non_positive_net_difference_fails():
    figures = {**FIGURES, "tt": {**FIGURES["tt"], "tail_net_lo_pct": -0.4}}
    with pytest.raises(tables.Invalid, match="not positive"):
        tables.windows(tables.window_figures({"refine": {"figures": figures}}, NAMES, "sizes"), -6.0)


# sizes into the decks

def test_sizes_lines_carry_the_conditions():
    text = runs.sizes_lines(CONDITIONS, {"ibias_ua": 23.0})
    assert ".param ibias = 22.8u ctrl_ibias = 23u vcm = 0.9" in text
    assert ".param tail_ratio = 20 i_b = 912u i_l = 91.2u" in text


@pytest.mark.parametrize("key", runs.CORE_CONDITIONS)
def test_missing_condition_stops(tmp_path, key):
    path = tmp_path / "vga_core.sizes.json"
    path.write_text(json.dumps({"conditions": {name: value for name, value in CONDITIONS.items() if name != key}}))
    with pytest.raises(runs.Invalid, match=f"no conditions.{key}"):
        runs.conditions(path, runs.CORE_CONDITIONS)


def test_missing_sizes_file_stops(tmp_path):
    with pytest.raises(runs.Invalid, match="can't read"):
        runs.conditions(tmp_path / "vga_core.sizes.json", runs.CORE_CONDITIONS)


# runs that failed

def run_folder(tmp_path, log="", err="", status=0):
    (tmp_path / "drive_core.log").write_text(log)
    (tmp_path / "drive_core.err").write_text(err)
    (tmp_path / "drive_core.rc").write_text(f"{status}\n")
    return tmp_path


def test_clean_run_has_no_trouble(tmp_path):
    assert tables.trouble(run_folder(tmp_path, "point = 1\niexp1_ua_1 = 0.5\n"), "drive_core.sp") is None


def test_operating_point_that_failed_is_named(tmp_path):
    log = "point = 1\niexp1_ua_1 = 0.5\npoint = 2\n\nDC solution failed -\niexp1_ua_2 = \n"
    folder = run_folder(tmp_path, log, "op simulation(s) aborted\n")
    assert tables.trouble(folder, "drive_core.sp") == "drive_core.sp did not converge at point 2"


def test_exit_status_is_a_failure(tmp_path):
    assert tables.trouble(run_folder(tmp_path, status=1), "drive_core.sp") == "ngspice exit 1 on drive_core.sp"


def test_run_never_started(tmp_path):
    assert tables.trouble(tmp_path, "drive_core.sp") == "drive_core.sp was not run"
    (tmp_path / "not_run").write_text("clamp_finding at tt gives no seed at point 1\n")
    assert tables.trouble(tmp_path, "drive_core.sp") == "not run, clamp_finding at tt gives no seed at point 1"
