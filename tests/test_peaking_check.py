import importlib.util
import math
import os
import re
import shutil
import subprocess

from conftest import ROOT

SCRIPT = ROOT / "benches" / "ac_post.py"
loader = importlib.util.spec_from_file_location("ac_post", SCRIPT)
ac_post = importlib.util.module_from_spec(loader)
loader.loader.exec_module(ac_post)

CASE = ROOT / "tests" / "cases" / "peaking_rlc.sp"
ENV = {"SIGNOFF_VCTRL_N": "2", "SIGNOFF_VCTRL_LO": "0.2", "SIGNOFF_VCTRL_HI": "0.8",
       "SIGNOFF_LIM_GAIN_MAX_DB": "18", "SIGNOFF_LIM_GAIN_MIN_DB": "-6",
       "SIGNOFF_LIM_BW_MIN_MHZ": "100", "SIGNOFF_LIM_BW_SPREAD_PCT": "20"}


def measurement_lines():
    lines = (ROOT / "benches" / "ac.sp").read_text().splitlines()
    start = [k for k, line in enumerate(lines) if line.startswith("  ac dec")]
    end = [k for k, line in enumerate(lines) if line.startswith('  echo "peak ')]
    assert len(start) == len(end) == 1 and start[0] < end[0], "ac.sp's measurement lines are not found once"
    return lines[start[0]:end[0] + 1]


def closed_form_db(q):
    return 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q)))


# ac.sp's own lines and ac_post's reduction on a low-pass whose peaking is known: Q = 1 at the first step
# gives 1.25 dB, Q = 0.5 at the second none
def test_peaking_of_a_known_second_order_low_pass(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = CASE.read_text().replace("* ac measurements\n", "\n".join(measurement_lines()) + "\n")
    assert deck != CASE.read_text()
    (tmp_path / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stdout + done.stderr
    (tmp_path / "run.log").write_text(done.stdout)

    environ = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    res = subprocess.run(["python3", str(SCRIPT), str(tmp_path / "run.log")], cwd=ROOT, capture_output=True, text=True,
                         env=environ | ENV)
    assert res.returncode == 0, res.stderr
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", res.stdout))
    by_step = ac_post.peaks(done.stdout, 2)
    print(f"peaking: ngspice {float(printed['peaking_db']):.4f} dB, closed form {closed_form_db(1.0):.4f} dB at Q = 1")
    assert abs(float(printed["peaking_db"]) - closed_form_db(1.0)) < 0.05
    assert abs(by_step[0] - closed_form_db(1.0)) < 0.05 and by_step[1] == 0
