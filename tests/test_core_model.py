import math

import pytest

from katis import core_model


# the equations worked out

def test_eq9_and_eq10_worked_out():
    # 12 dBm re 50 ohm is 0.8902 V rms; 9 nV/rtHz at 85 C
    assert core_model.vdsat_from_iip3(12) == pytest.approx(math.sqrt(10 ** 1.2 * 1e-3 * 50) / 3.3, rel=1e-12)
    assert core_model.vdsat_from_iip3(12) == pytest.approx(0.2698, abs=1e-4)
    assert core_model.iip3_from_vdsat(core_model.vdsat_from_iip3(12)) == pytest.approx(12, abs=1e-9)
    assert core_model.gm_for_noise(9, 85) == pytest.approx(32 * 1.380649e-23 * 358.15 / 81e-18, rel=1e-12)


def test_two_equal_poles_give_the_textbook_bandwidth():
    assert core_model.two_pole_bandwidth(100e6, 100e6) == pytest.approx(100e6 * math.sqrt(math.sqrt(2) - 1), rel=1e-9)
    assert core_model.two_pole_bandwidth(100e6, 1e12) == pytest.approx(100e6, rel=1e-6)
    assert core_model.two_pole_bandwidth(100e6, 300e6) == core_model.two_pole_bandwidth(300e6, 100e6)


# bad tables

def test_missing_tables_fail(tmp_path):
    with pytest.raises(core_model.SizeError, match="no table"):
        core_model.Corner("tt", tmp_path)


def test_garbled_table_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "nmos.npz").write_bytes(b"not a table")
    with pytest.raises(core_model.SizeError, match="not a readable table"):
        core_model.Corner("tt", tmp_path)
