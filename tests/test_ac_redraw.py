import os
import re
import shutil
import subprocess
import tomllib

from conftest import ROOT, run_deck

DECK = ROOT / "benches" / "ac.sp"
PLANTED = ROOT / "tests" / "cases" / "ac_redraw.patch"
TT = {"vdd": 1.2, "cl": 0.5e-12, "vctrl_lo": 0.2, "vctrl_hi": 0.8, "vctrl_n": 9,
      "lim_gain_max_db": 18, "lim_gain_min_db": -6, "lim_bw_min_mhz": 100, "lim_bw_spread_pct": 20}
HEADER = [".lib cornerMOSlv.lib mos_tt_mismatch", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ",
          ".temp 27", ".options num_threads=1", ".param " + " ".join(f"{k}={v}" for k, v in TT.items()),
          f".include {ROOT / 'cells' / 'vga_quad.spice'}", f".include {ROOT / 'cells' / 'vga_core.spice'}"]


def chip_limit_uv():
    config = tomllib.loads((ROOT / "signoff" / "vga.toml").read_text())
    return next(row["max"] for row in config["spec"] if row["name"] == "one_chip_per_sample")


# plain ngspice draws the mismatch from its process id: setseed and reset fix the draw, and a
# later reset draws anew, as a bench that redraws inside a sample would
def chip_redraw_uv(text, folder):
    seeded = text.replace("\n.control\n", "\n.control\nsetseed 1\nreset\n", 1)
    assert seeded != text, "no .control line in the ac deck"
    run_deck(seeded, HEADER, folder)
    environ = dict(os.environ, SIGNOFF_DIR=str(folder), **{f"SIGNOFF_{k.upper()}": str(v) for k, v in TT.items()})
    done = subprocess.run(["python3", "benches/ac_post.py"], cwd=ROOT, env=environ, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return float(re.search(r"(?m)^chip_redraw_uv = (\S+)$", done.stdout)[1])


def test_steps_by_alter_keep_the_draw(tmp_path):
    assert chip_redraw_uv(DECK.read_text(), tmp_path / "clean") <= chip_limit_uv()


def planted(tmp_path):
    copy = tmp_path / "planted"
    (copy / "benches").mkdir(parents=True)
    shutil.copy(DECK, copy / "benches" / "ac.sp")
    done = subprocess.run(["patch", "-p1", "--batch", "-i", str(PLANTED)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, f"the planted patch no longer applies:\n{done.stdout}{done.stderr}"
    return (copy / "benches" / "ac.sp").read_text()


def test_redraw_is_caught(tmp_path):
    assert chip_redraw_uv(planted(tmp_path), tmp_path / "run") > chip_limit_uv()


def test_redraw_is_repeatable(tmp_path):
    text = planted(tmp_path)
    assert chip_redraw_uv(text, tmp_path / "second") == chip_redraw_uv(text, tmp_path / "first")
