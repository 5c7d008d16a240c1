import importlib.util
import os

import pytest

from conftest import ROOT

loader = importlib.util.spec_from_file_location("signoff_runs", ROOT / "scripts" / "signoff_runs.py")
signoff_runs = importlib.util.module_from_spec(loader)
loader.loader.exec_module(signoff_runs)

START = 1_800_000_000.0


def write_run(spec, bench, run, figures="gain_max_db = 18.0\n", seconds=2.0, log="run.log", finished=True):
    folder = spec / bench / run
    folder.mkdir(parents=True)
    (folder / f"{log}.cmd").write_text("ngspice -b run.sp\n")
    os.utime(folder / f"{log}.cmd", (START, START))
    if finished:
        (folder / log).write_text(figures)
        os.utime(folder / log, (START + seconds, START + seconds))
    return folder


def add_step(folder, log, start, end):
    for name, at in ((f"{log}.cmd", start), (log, end)):
        (folder / name).write_text("figure = 1\n")
        os.utime(folder / name, (START + at, START + at))


def table_row(rows, bench):
    return next(row for row in rows if row.startswith(f"| {bench} |")).strip("|").split(" | ")


# costs
@pytest.mark.parametrize("first, second", [(3.0, 5.0), (5.0, 3.0)], ids=["longer second", "longer first"])
def test_costs_mean_and_longest(tmp_path, first, second):
    write_run(tmp_path, "ac", "tt", seconds=first)
    write_run(tmp_path, "ac", "ss_lv_cold", seconds=second)
    write_run(tmp_path, "mc", "tt", seconds=1.0, log="command.log")
    bench, runs, mean, longest, where, total = (cell.strip() for cell in table_row(signoff_runs.costs(tmp_path), "ac"))
    assert (runs, mean, longest, total) == ("2", "4.0", "5.0", "8")
    assert where == ("ss_lv_cold" if second > first else "tt")
    assert table_row(signoff_runs.costs(tmp_path), "mc")[1] == "1"


# the post script waits 10 s for a worker after the deck, and that wait is not the run's
def test_costs_leave_out_the_post_script(tmp_path):
    folder = write_run(tmp_path, "ac", "tt", seconds=3.0)
    add_step(folder, "post.log", 13.0, 23.5)
    assert table_row(signoff_runs.costs(tmp_path), "ac")[2].strip() == "3.0"


def test_costs_deck_and_command_in_one_run_fail(tmp_path):
    folder = write_run(tmp_path, "ac", "tt")
    add_step(folder, "command.log", 0.0, 1.0)
    assert signoff_runs.main(["costs", str(tmp_path)]) == 2


def test_costs_without_command_file_fails(tmp_path):
    folder = write_run(tmp_path, "ac", "tt")
    (folder / "run.log.cmd").unlink()
    assert signoff_runs.main(["costs", str(tmp_path)]) == 2


def test_costs_unfinished_run_fails(tmp_path):
    write_run(tmp_path, "ac", "tt", finished=False)
    assert signoff_runs.main(["costs", str(tmp_path)]) == 2


def test_costs_empty_or_missing_folder_fails(tmp_path):
    assert signoff_runs.main(["costs", str(tmp_path)]) == 2
    assert signoff_runs.main(["costs", str(tmp_path / "nothing")]) == 2


# compare
def pair(tmp_path, before, after):
    for side, text in (("before", before), ("after", after)):
        for run, figures in text.items():
            write_run(tmp_path / side, "ac", run, figures=figures)
    return [str(tmp_path / "before"), str(tmp_path / "after")]


@pytest.mark.parametrize("after, status", [("100.49", 0), ("100.51", 1), ("99.51", 0), ("99.49", 1)],
                         ids=["0.49 % up", "0.51 % up", "0.49 % down", "0.51 % down"])
def test_compare_tolerance(tmp_path, after, status):
    folders = pair(tmp_path, {"tt": "bw_min_mhz = 100\n"}, {"tt": f"bw_min_mhz = {after}\n"})
    assert signoff_runs.main(["compare", *folders]) == status


@pytest.mark.parametrize("order", [("tt", "ff_hv_hot"), ("ff_hv_hot", "tt")])
def test_compare_picks_greatest_difference(tmp_path, order):
    small, large = order
    folders = pair(tmp_path, {small: "gain_max_db = 10\n", large: "gain_max_db = 10\n"},
                   {small: "gain_max_db = 10.01\n", large: "gain_max_db = 10.03\n"})
    worst = signoff_runs.compare(*map(type(tmp_path), folders))
    pct, before, after, where = worst[("ac", "run.log:gain_max_db")]
    assert (before, after, where) == (10, 10.03, f"{large} #1")
    assert pct == pytest.approx(100 * 0.03 / 10.03)


def test_compare_repeated_figure_by_position(tmp_path):
    folders = pair(tmp_path, {"tt": "m_bw = 1e8\nm_bw = 2e8\n"}, {"tt": "m_bw = 1e8\nm_bw = 2.1e8\n"})
    worst = signoff_runs.compare(*map(type(tmp_path), folders))
    assert worst[("ac", "run.log:m_bw")][3] == "tt #2"


@pytest.mark.parametrize("before, after", [
    ({"tt": "a = 1\n", "ss_lv_cold": "a = 1\n"}, {"tt": "a = 1\n"}),
    ({"tt": "a = 1\n"}, {"tt": "a = 1\nb = 2\n"}),
    ({"tt": "a = 1\na = 2\n"}, {"tt": "a = 1\n"}),
    ({"tt": "a = 1\n"}, {"tt": "a = nan\n"}),
    ({"tt": "a = 1\n"}, {"tt": "a = 1.0.0\n"}),
    ({"tt": "a = 1\n"}, {"tt": "no figures here\n"}),
], ids=["missing run", "extra figure", "fewer values", "nan", "garbled", "no figure"])
def test_compare_mismatch_or_garbled_fails(tmp_path, before, after):
    assert signoff_runs.main(["compare", *pair(tmp_path, before, after)]) == 2
