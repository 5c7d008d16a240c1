import os
import re
import subprocess

import pytest

from conftest import ROOT

RUN = ROOT / "benches" / "probes" / "run_probe.sh"
DECK = ROOT / "benches" / "probes" / "quad_gmid.sp"


def figures(text):
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", text, re.M)}


def probe(tmp_path, deck=DECK, corner="tt 27"):
    return subprocess.run(["bash", str(RUN), str(deck), str(tmp_path / "probe"), corner],
                          capture_output=True, text=True, cwd=ROOT)


# Bias the device at the probe's VGS and read id from op and gm from ac, which must give 650 uA and the probe's gm.
# A factor of two, or a gm read at the wrong current, then fails.
def test_probe_against_small_signal(tmp_path):
    res = probe(tmp_path)
    assert res.returncode == 0, res.stderr
    fig = figures(res.stdout)
    assert set(fig) >= {"vgs_v", "gm_id", "gm_ms"}
    case = (ROOT / "tests" / "cases" / "quad_gm_ac.sp").read_text().splitlines()
    deck = tmp_path / "second"
    deck.mkdir()
    text = "\n".join([case[0], ".lib cornerMOSlv.lib mos_tt", ".temp 27", ".options num_threads=1",
                      f".param vgs={fig['vgs_v']}"] + case[1:]) + "\n"
    (deck / "run.sp").write_text(text)
    spiceinit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    (deck / ".spiceinit").write_text(open(spiceinit).read())
    env = dict(os.environ, PDK="ihp-sg13g2")
    res2 = subprocess.run(["ngspice", "-b", "run.sp"], cwd=deck, capture_output=True, text=True, env=env)
    second = figures(res2.stdout)
    assert "id_ua" in second and "gm_ms" in second, res2.stdout[-2000:]
    assert second["id_ua"] == pytest.approx(650.0, rel=0.01)
    assert fig["gm_ms"] == pytest.approx(second["gm_ms"], rel=0.02)
    assert fig["gm_id"] == pytest.approx(second["gm_ms"] / 0.650, rel=0.02)


def test_probe_missing_deck_fails(tmp_path):
    res = probe(tmp_path, deck=tmp_path / "absent.sp")
    assert res.returncode == 2
    assert "no deck" in res.stderr


def test_probe_garbled_deck_fails(tmp_path):
    bad = tmp_path / "bad.sp"
    bad.write_text("bad deck\nXM1 d g 0 0 nokit_nmos w=1u l=1u\n.control\nop\n.endc\n.end\n")
    res = probe(tmp_path, deck=bad)
    assert res.returncode == 1
    assert "ngspice failed" in res.stderr or "no figures" in res.stderr


def test_probe_unknown_corner_fails(tmp_path):
    res = probe(tmp_path, corner="nokit 27")
    assert res.returncode == 1
