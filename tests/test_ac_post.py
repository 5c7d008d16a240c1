import importlib.util
import os
import re
import subprocess
import tomllib

import pytest

from conftest import ROOT

SCRIPT = ROOT / "benches" / "ac_post.py"
loader = importlib.util.spec_from_file_location("ac_post", SCRIPT)
ac_post = importlib.util.module_from_spec(loader)
loader.loader.exec_module(ac_post)

FIGURE = re.compile(r"(?m)^(\w+) = (\S+)$")
NAMES = ["gain_max_db", "gain_min_db", "bw_min_mhz", "bw_max_mhz", "bw_spread_pct", "lin_db_err_db",
         "rows123_pass", "gain_polarity", "chip_redraw_uv"]

VCTRL_V = [0.2 + 0.075 * k for k in range(9)]
GAIN_DB = [-10 + 3.75 * k for k in range(9)]
GAIN_RE = [10 ** (gain / 20) for gain in GAIN_DB]
BW_MHZ = [120, 121, 122, 125, 126, 128, 131, 133, 135]
PEAKING_DB = [0, 0, 0, 0.02, 0.05, 0.1, 0.2, 0.35, 0.5]
LIMITS = {"lim_gain_max_db": 18, "lim_gain_min_db": -6, "lim_bw_min_mhz": 100, "lim_bw_spread_pct": 20}
ENV = {"SIGNOFF_VCTRL_N": "9", "SIGNOFF_VCTRL_LO": "0.2", "SIGNOFF_VCTRL_HI": "0.8",
       "SIGNOFF_LIM_GAIN_MAX_DB": "18", "SIGNOFF_LIM_GAIN_MIN_DB": "-6",
       "SIGNOFF_LIM_BW_MIN_MHZ": "100", "SIGNOFF_LIM_BW_SPREAD_PCT": "20"}


def run_log(gain_db=GAIN_DB, bw_mhz=BW_MHZ, gain_re=GAIN_RE, vctrl_v=VCTRL_V, chip_v=(0.45, 0.45), peaking_db=PEAKING_DB):
    steps = [f"step {k} vctrl {v:.6e} gain_db {g:.6e} gain_re {r:.6e} bw_mhz {b:.6e}\npeak {k} peaking_db {p:g}"
             for k, (v, g, r, b, p) in enumerate(zip(vctrl_v, gain_db, gain_re, bw_mhz, peaking_db), 1)]
    lines = ["Circuit: vga_core ac bench", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
             steps[0], f"chip first {chip_v[0]:.6e}", *steps[1:], f"chip last {chip_v[1]:.6e}", "ngspice-45 done"]
    return "\n".join(lines) + "\n"


def measure(**change):
    steps, chip_v = ac_post.parse(run_log(**change), 9)
    ac_post.check_grid(steps, 0.2, 0.8)
    return ac_post.figures(steps, LIMITS, chip_v)


def without(text, start):
    return "".join(line for line in text.splitlines(True) if not line.startswith(start))


def post(tmp_path, text=None, args=(), **env):
    if text is not None:
        (tmp_path / "run.log").write_text(text)
    environ = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environ.update(ENV, SIGNOFF_DIR=str(tmp_path))
    environ.update(env)
    environ = {key: value for key, value in environ.items() if value is not None}
    return subprocess.run(["python3", "benches/ac_post.py", *args], cwd=ROOT, env=environ, capture_output=True, text=True)


def assert_fails(res, says):
    assert res.returncode == 2, res.stdout + res.stderr
    assert not FIGURE.search(res.stdout) and res.stdout == ""
    message = res.stderr.splitlines()
    assert len(message) == 1 and message[0].startswith("ac_post: "), res.stderr
    assert says in message[0]


# normal runs

def test_nominal_figures():
    fig = measure()
    assert list(fig) == NAMES
    assert fig["gain_max_db"] == 20 and fig["gain_min_db"] == -10
    assert fig["bw_min_mhz"] == 120 and fig["bw_max_mhz"] == 135
    assert fig["bw_spread_pct"] == pytest.approx(100 * 15 / 126)
    assert fig["lin_db_err_db"] == pytest.approx(0, abs=1e-9)
    assert (fig["rows123_pass"], fig["gain_polarity"], fig["chip_redraw_uv"]) == (1, 1, 0)


def test_gain_ends_are_read_at_vctrl_lo_and_hi():
    fig = measure(gain_db=[-10, -11] + GAIN_DB[2:-2] + [20.5, 19])
    assert (fig["gain_min_db"], fig["gain_max_db"]) == (-10, 19)


def test_ngspice_number_forms():
    text = without(run_log(), "step 9 ").replace("step 2 vctrl 2.750000e-01", "step 2 vctrl 0.275")
    steps, _ = ac_post.parse(text + "step 9 vctrl 8E-01 gain_db 20 gain_re 1.0E+01 bw_mhz 135.0\n", 9)
    assert steps[1].vctrl == 0.275
    assert steps[-1] == (0.8, 20, 10, 135)


def test_subprocess_prints_every_figure(tmp_path):
    for res in (post(tmp_path, run_log()), post(tmp_path, args=[str(tmp_path / "run.log")], SIGNOFF_DIR=None)):
        assert res.returncode == 0 and res.stderr == "", res.stderr
        printed = FIGURE.findall(res.stdout)
        assert [name for name, _ in printed] == NAMES + ["peaking_db"]
        assert len(res.stdout.splitlines()) == len(NAMES) + 1
        assert all(ac_post.NUMBER.fullmatch(value) for _, value in printed)
        assert dict(printed)["rows123_pass"] == "1" and dict(printed)["peaking_db"] == "0.5"


# each limit of rows 1 to 3, just past it and at it

@pytest.mark.parametrize("change, passes", [
    (dict(gain_db=GAIN_DB[:-1] + [17.99]), 0),
    (dict(gain_db=GAIN_DB[:-1] + [18]), 1),
    (dict(gain_db=[-5.99] + GAIN_DB[1:]), 0),
    (dict(gain_db=[-6] + GAIN_DB[1:]), 1),
    (dict(bw_mhz=[99.99, 104, 106, 108, 110, 112, 114, 116, 118]), 0),
    (dict(bw_mhz=[100, 104, 106, 108, 110, 112, 114, 116, 118]), 1),
    (dict(bw_mhz=[120, 121, 122, 124, 125, 130, 135, 140, 145.01]), 0),
    (dict(bw_mhz=[120, 121, 122, 124, 125, 130, 135, 140, 145]), 1),
])
def test_rows123_pass_at_each_limit(change, passes):
    assert measure(**change)["rows123_pass"] == passes


def test_spread_at_its_limit_is_exactly_20():
    assert measure(bw_mhz=[120, 121, 122, 124, 125, 130, 135, 140, 145])["bw_spread_pct"] == 20


# least, greatest and median in both orders

@pytest.mark.parametrize("bw_mhz", [BW_MHZ, BW_MHZ[::-1]], ids=["least first", "least last"])
def test_bw_least_and_greatest_in_both_orders(bw_mhz):
    fig = measure(bw_mhz=bw_mhz)
    assert (fig["bw_min_mhz"], fig["bw_max_mhz"]) == (120, 135)
    assert fig["bw_spread_pct"] == pytest.approx(100 * 15 / 126)


def test_median_of_nine_shuffled():
    # sorted: 120 121 122 125 126 128 131 133 135, so the median is 126 MHz, while step 5 holds 135
    fig = measure(bw_mhz=[128, 120, 133, 125, 135, 121, 126, 131, 122])
    assert fig["bw_spread_pct"] == pytest.approx(11.904761904761905)


# least-squares line

# In units of one step (u = -4 to 4, sum of u squared 60), a 1 dB raise of step j leaves
# 1 - 1/9 - u_j^2/60 at that step and -1/9 - u_i u_j/60 elsewhere.
@pytest.mark.parametrize("step, err_db", [(5, 8 / 9), (1, 28 / 45), (9, 28 / 45)])
def test_line_error_of_one_raised_step(step, err_db):
    gain_db = [gain + (k == step) for k, gain in enumerate(GAIN_DB, 1)]
    assert measure(gain_db=gain_db)["lin_db_err_db"] == pytest.approx(err_db)


# 1 dB at one end and 0.5 dB of the other sign at the other leave 49/90 dB at the first and 14/90 dB at the second.
@pytest.mark.parametrize("first_db, last_db", [(1, -0.5), (-1, 0.5), (0.5, -1), (-0.5, 1)])
def test_line_error_greatest_either_sign_early_or_late(first_db, last_db):
    gain_db = [GAIN_DB[0] + first_db] + GAIN_DB[1:-1] + [GAIN_DB[-1] + last_db]
    assert measure(gain_db=gain_db)["lin_db_err_db"] == pytest.approx(49 / 90)


# gain polarity

@pytest.mark.parametrize("gain_re, polarity", [
    (GAIN_RE, 1),
    ([-GAIN_RE[0]] + GAIN_RE[1:], 0),
    (GAIN_RE[:4] + [GAIN_RE[3]] + GAIN_RE[5:], 0),
    (GAIN_RE[:4] + [GAIN_RE[3] * 0.9] + GAIN_RE[5:], 0),
    ([-0.089, 0.13] + GAIN_RE[2:], 0),
], ids=["rising", "bottom inverted", "flat step", "falling step", "inverted first step, magnitude rising"])
def test_gain_polarity(gain_re, polarity):
    assert measure(gain_re=gain_re)["gain_polarity"] == polarity


# mismatch redraw

@pytest.mark.parametrize("chip_v, redraw_uv", [((0.45, 0.45), 0), ((0.45, 0.450003), 3), ((0.450003, 0.45), 3)])
def test_chip_redraw(chip_v, redraw_uv):
    assert measure(chip_v=chip_v)["chip_redraw_uv"] == pytest.approx(redraw_uv, abs=1e-6)


# peaking, greatest over the steps

def peaking_printed(tmp_path, peaking_db):
    res = post(tmp_path, run_log(peaking_db=peaking_db))
    assert res.returncode == 0, res.stderr
    return float(dict(FIGURE.findall(res.stdout))["peaking_db"])


def row_max(name):
    config = tomllib.loads((ROOT / "signoff" / "vga.toml").read_text())
    return next(row["max"] for row in config["spec"] if row["name"] == name)


@pytest.mark.parametrize("top_db, passes", [(1.01, False), (0.99, True)], ids=["just past 1 dB", "just under"])
def test_peaking_just_past_and_under_the_row(tmp_path, top_db, passes):
    peaking_db = peaking_printed(tmp_path, PEAKING_DB[:4] + [top_db] + PEAKING_DB[5:])
    assert peaking_db == top_db
    assert (peaking_db <= row_max("peaking")) == passes


@pytest.mark.parametrize("peaking_db", [[0.8, 0.3] + [0] * 7, [0] * 7 + [0.3, 0.8]], ids=["greatest first", "greatest last"])
def test_peaking_greatest_in_both_orders(tmp_path, peaking_db):
    assert peaking_printed(tmp_path, peaking_db) == 0.8


def test_peak_lines_stay_optional_for_parse():
    steps, _ = ac_post.parse(without(TEXT, "peak "), 9)
    assert len(steps) == 9
    with pytest.raises(ac_post.Invalid, match="0 peak lines, SIGNOFF_VCTRL_N is 9"):
        ac_post.peaks(without(TEXT, "peak "), 9)


# missing or garbled input

TEXT = run_log()


@pytest.mark.parametrize("text, says", [
    (without(TEXT, "step 9 "), "8 step lines, SIGNOFF_VCTRL_N is 9"),
    (TEXT.replace("step 9 ", "step 4 "), "step 4 repeats"),
    (TEXT.replace("step 9 ", "step 10 "), "step 10, not a whole number from 1 to 9"),
    (TEXT.replace("gain_re 1.000000e+01 bw_mhz", "gain_re bw_mhz"), "does not parse as a step"),
    (TEXT.replace("bw_mhz 1.260000e+02", "bw_mhz nan"), "bw_mhz of step 5 is 'nan'"),
    (TEXT.replace("vctrl 5.000000e-01", "vctrl 5.001000e-01"), "step 5 has vctrl 0.5001 V"),
    (without(TEXT, "chip last"), "0 'chip last' lines"),
    (TEXT + "chip first 4.5e-01\n", "2 'chip first' lines"),
    (without(TEXT, "peak 6 "), "8 peak lines, SIGNOFF_VCTRL_N is 9"),
    (TEXT.replace("peak 6 ", "peak 2 "), "the peak of step 2 repeats"),
    (TEXT.replace("peak 6 ", "peak 0 "), "the peak of step 0, not a whole number from 1 to 9"),
    (TEXT.replace("peak 6 peaking_db 0.1", "peak 6 peaking_db"), "does not parse as a peak"),
    (TEXT.replace("peak 6 peaking_db 0.1", "peak 6 peak_db 0.1"), "does not parse as a peak"),
    (TEXT.replace("peak 6 peaking_db 0.1", "peak 6 peaking_db 0.1dB"), "peaking_db of step 6 is '0.1dB'"),
    (TEXT.replace("peak 6 peaking_db 0.1", "peak 6 peaking_db -0.1"), "below 0"),
], ids=["eight steps", "repeated step", "step out of range", "garbled step", "nan", "vctrl off grid",
        "no chip last", "two chip first", "eight peaks", "repeated peak", "peak out of range", "peak without value",
        "peak misnamed", "peak with unit", "negative peak"])
def test_bad_run_log_fails(tmp_path, text, says):
    assert_fails(post(tmp_path, text), says)


@pytest.mark.parametrize("env, says", [
    (dict(SIGNOFF_LIM_BW_MIN_MHZ=None), "SIGNOFF_LIM_BW_MIN_MHZ is not set"),
    (dict(SIGNOFF_VCTRL_HI="0.8V"), "SIGNOFF_VCTRL_HI is '0.8V', not a finite number"),
    (dict(SIGNOFF_VCTRL_N="1"), "not a whole number of at least 2"),
])
def test_bad_environment_fails(tmp_path, env, says):
    assert_fails(post(tmp_path, TEXT, **env), says)


def test_missing_file_fails(tmp_path):
    assert_fails(post(tmp_path, args=[str(tmp_path / "absent" / "run.log")]), "can't read")
    assert_fails(post(tmp_path), "run.log: No such file or directory")


def test_no_run_log_named_fails(tmp_path):
    assert_fails(post(tmp_path, TEXT, SIGNOFF_DIR=None), "SIGNOFF_DIR is not set and no run.log was given")
