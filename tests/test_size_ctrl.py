import json
import math
import os
import shutil
import subprocess

import pytest

from conftest import ROOT
from katis import gmid, size_ctrl

CTRL_SIZES = ROOT / "design" / "vga_ctrl.sizes.json"


def test_drive_ratio_meets_its_span_and_no_more():
    k = size_ctrl.drive_ratio_for(26.0, 0.2, 0.8, 85.0)
    assert size_ctrl.span_db(k, 0.2, 0.8, 85.0) == pytest.approx(26.0, abs=1e-6)
    assert size_ctrl.span_db(k * 0.999, 0.2, 0.8, 85.0) < 26.0
    # a top held 1.2 times under its free value needs a steeper drive
    assert size_ctrl.drive_ratio_for(26.0, 0.2, 0.8, 85.0, top_over_clamp=1.2) > k
    # cold, the same k spans more
    assert size_ctrl.span_db(k, 0.2, 0.8, 0.0) > 26.0
    with pytest.raises(size_ctrl.SizeError, match="no divider ratio"):
        size_ctrl.drive_ratio_for(400.0, 0.2, 0.8, 85.0)


def test_share_at_the_pivot_is_one_over_one_plus_the_ratio():
    assert size_ctrl.share(0.2, 0.8, 0.8, 27.0) == pytest.approx(1 / 3)
    assert size_ctrl.share(0.2, 0.2, 0.8, 27.0) < size_ctrl.share(0.2, 0.21, 0.8, 27.0)


# by hand: 1.2 mV/K over 1.018 x 86.17 uV/K x ln 8 = 6.58
def test_zero_tc_ratio_by_hand():
    assert size_ctrl.zero_tc_ratio(-1.2e-3) == pytest.approx(1.2e-3 / (1.018 * 8.617333e-5 * math.log(8)), rel=1e-9)
    assert size_ctrl.zero_tc_ratio(-1.2e-3) == pytest.approx(6.58, abs=0.01)
    with pytest.raises(size_ctrl.SizeError, match="rises with temperature"):
        size_ctrl.zero_tc_ratio(0.1e-3)


def test_clamp_units_at_and_just_past_the_window(monkeypatch):
    unit = 20.3 / 8
    at = 12 * unit / 1.05
    assert size_ctrl.clamp_units(at, 20.3, 40.6) == 12
    assert size_ctrl.clamp_units(at * 0.999, 20.3, 40.6) == 11
    # the target, 0.82 I_Bref, caps a high least top
    assert size_ctrl.clamp_units(100.0, 20.3, 40.6) == 13
    assert size_ctrl.clamp_units(100.0, 20.3, 13 * unit / 0.82 * 0.999) == 12
    # 0.85 I_Bref is the ceiling
    monkeypatch.setattr(size_ctrl, "CLAMP_TARGET", 0.9)
    assert size_ctrl.clamp_units(13 * unit / 1.05, 20.3, 40.6) == 13
    with pytest.raises(size_ctrl.SizeError, match="would pass 0.85 I_Bref"):
        size_ctrl.clamp_units(14 * unit / 1.05, 20.3, 40.6)
    monkeypatch.undo()
    for bad in (0.0, -1.0):
        with pytest.raises(size_ctrl.SizeError, match="must be positive"):
            size_ctrl.clamp_units(bad, 20.3, 40.6)
    with pytest.raises(size_ctrl.SizeError, match="under one finger"):
        size_ctrl.clamp_units(1.0, 20.3, 40.6)


def test_least_in_both_orders():
    assert size_ctrl.least({"tt": 30.1, "ss_lv_cold": 29.9}) == ("ss_lv_cold", 29.9)
    assert size_ctrl.least({"ss_lv_cold": 29.9, "tt": 30.1}) == ("ss_lv_cold", 29.9)
    with pytest.raises(size_ctrl.SizeError):
        size_ctrl.least({})


def line(**values):
    fields = {"below": -0.02, "above": 0.02, "lo_ua": 0.5, "hi_ua": 30.0, "free_top_ua": 33.0, "tail_ua": 25.0, "vbe_v": 0.7}
    fields.update(values)
    return "calibration " + " ".join(f"{key} {value}" for key, value in fields.items() if value is not None) + "\n"


def test_read_calibration_by_hand():
    values = size_ctrl.read_calibration(line(), 0.8, 0.1, "here")
    assert values["k"] == pytest.approx(0.2)
    assert values["v0"] == pytest.approx(0.8)
    assert values["span_db"] == pytest.approx(20 * math.log10(60))
    shifted = size_ctrl.read_calibration(line(below=-0.03, above=0.01), 0.8, 0.1, "here")
    assert shifted["v0"] == pytest.approx(0.85)


@pytest.mark.parametrize("text, says", [
    ("", "printed 0 calibration lines"),
    (line() + line(), "printed 2 calibration lines"),
    (line(lo_ua="x"), "unparsed calibration line"),
    (line(vbe_v=None), "lacks ['vbe_v']"),
    (line(tail_ua="nan"), "lacks ['tail_ua']"),
    (line(above=-0.02), "does not rise with V_ctrl"),
    (line(lo_ua=0.0), "port 1 carries 0 uA"),
])
def test_bad_calibration_output_fails(text, says):
    with pytest.raises(size_ctrl.SizeError, match=says.replace("[", r"\[").replace("]", r"\]")):
        size_ctrl.read_calibration(text, 0.8, 0.1, "here")
    with pytest.raises(size_ctrl.SizeError, match="exit 1"):
        size_ctrl.read_calibration(line(), 0.8, 0.1, "here", returncode=1)


def test_next_r1_secant_and_newton_steps():
    history = [{"r_um": {"R0": 40.0, "R1": 250.0}, "drift_v": 2e-3, "v0": 0.8, "vbe_slope": -1.2e-3, "span_k": 85.0},
               {"r_um": {"R0": 40.0, "R1": 260.0}, "drift_v": 4e-3, "v0": 0.8, "vbe_slope": -1.2e-3, "span_k": 85.0}]
    assert size_ctrl.next_r1(history, 0.7, 27.0) == pytest.approx(240.0)
    # a rising V0 asks for more CTAT current, so a shorter R1
    assert size_ctrl.next_r1(history[:1], 0.7, 27.0) < 250.0
    history[0]["drift_v"] = -2e-3
    assert size_ctrl.next_r1(history[:1], 0.7, 27.0) > 250.0


def test_next_drive_ratio_moves_toward_the_target():
    assert size_ctrl.next_drive_ratio(0.2, 24.0, 26.0, 0.6, 85.0) > 0.2
    assert size_ctrl.next_drive_ratio(0.2, 28.0, 26.0, 0.6, 85.0) < 0.2


# second simulation: V0 = I_S1 R_B1 and k = R_T / (R_T + R_B), from MNS1's current and the rppd model's resistances
def test_v0_and_drive_ratio_against_the_resistors(tmp_path):
    sizes = json.loads(CTRL_SIZES.read_text())
    corner = size_ctrl.corners()["tt"]
    measured = size_ctrl.simulate(sizes, "tt", corner, sizes["conditions"]["ibias_ua"], tmp_path)
    rt, rb = (sizes["resistors"][name] for name in ("RT1", "RB1"))
    kit = gmid.models_folder(gmid.KIT)
    deck = f"""resistors and I_S1
.lib {kit}/models/cornerMOSlv.lib mos_tt
.lib {kit}/models/cornerHBT.lib hbt_typ
.lib {kit}/models/cornerRES.lib res_typ
.lib {kit}/models/cornerCAP.lib cap_typ
.include {tmp_path / 'tt' / 'vga_ctrl.spice'}
Vt t 0 1
XRT t 0 0 rppd w={rt['w_um']}u l={rt['l_um']}u b=0
Vb b 0 1
XRB b 0 0 rppd w={rb['w_um']}u l={rb['l_um']}u b=0
Vdd vdd 0 {corner['vdd']}
Ibias vdd ibias {sizes['conditions']['ibias_ua']}u
Vctrl vctrl 0 {corner['vctrl_hi']}
Vp1 iexp1 0 0.5
Vp2 iexp2 0 0.5
X1 vdd 0 vctrl ibias iexp1 iexp2 vga_ctrl
.control
op
echo "hand rt $&v(t) $&i(vt) rb $&v(b) $&i(vb) is1 $&@n.x1.xmns1.nsg13_lv_nmos[ids]"
.endc
.end
"""
    (tmp_path / "hand.sp").write_text(deck)
    shutil.copy(kit / ".spiceinit", tmp_path / ".spiceinit")
    run = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=tmp_path, capture_output=True, text=True,
                         env=dict(os.environ, PDK=gmid.KIT, OMP_NUM_THREADS="1"))
    fields = next(row.split() for row in run.stdout.splitlines() if row.startswith("hand "))
    r_t = -float(fields[2]) / float(fields[3])
    r_b = -float(fields[5]) / float(fields[6])
    i_s1 = float(fields[8])
    assert r_t > 0 and r_b > 0 and i_s1 > 0
    assert measured["v0"] == pytest.approx(i_s1 * r_b, rel=0.01)
    # the pair's base currents swing across the pivot (about 15 nA each way through 23 kohm), so the slope reads 1.5 % low
    assert measured["k"] == pytest.approx(r_t / (r_t + r_b), rel=0.03)
