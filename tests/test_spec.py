import pytest

from katis import spec

LOCKED = spec.LIMITS.read_text()


class Refused(Exception):
    pass


def edited(tmp_path, old, new):
    assert old in LOCKED
    path = tmp_path / "edited.limits.toml"
    path.write_text(LOCKED.replace(old, new, 1))
    return path


def test_corners_carry_their_conditions():
    locked = spec.read()
    assert locked.kit == "ihp-sg13g2"
    assert len(locked.corners) == 10
    tt, cold = locked.corners["tt"], locked.corners["ss_lv_cold"]
    assert (tt["process"], tt["vdd"], tt["temp"]) == ("tt", 1.2, 27.0)
    assert (tt["res"], tt["cap"], tt["hbt"]) == ("typ", "typ", "typ")
    assert (cold["res"], cold["cap"], cold["hbt"]) == ("wcs", "wcs", "wcs")
    assert cold["params"]["cl"] == 0.5e-12


def test_rows_give_their_bounds():
    locked = spec.read()
    assert spec.bound(locked, "gain_max", "min") == 18.0
    assert spec.bound(locked, "supply_current", "max") == 3.0
    assert spec.bound(locked, "ctrl_span", "min") == 24.0
    with pytest.raises(Refused, match="row gain_max with a max is missing"):
        spec.bound(locked, "gain_max", "max", Refused)
    with pytest.raises(Refused, match="row no_row with a min is missing"):
        spec.bound(locked, "no_row", "min", Refused)


def test_a_read_specification_is_taken_as_it_is():
    locked = spec.read()
    assert spec.locked(locked) is locked
    assert spec.locked(spec.LIMITS).corners == locked.corners


@pytest.mark.parametrize("old, new, message", [
    ('name = "tt"\nprocess = "tt"\nvdd = 1.2\n', 'name = "tt"\nprocess = "tt"\n', "lacks a name, process, vdd or temp"),
    ('process = "tt"', 'process = "typical"', "has process 'typical'"),
    ("vdd = 1.2", "vdd = -1.2", "has vdd -1.2"),
])
def test_faulty_corners_raise_the_callers_error(tmp_path, old, new, message):
    with pytest.raises(Refused, match=message):
        spec.read(edited(tmp_path, old, new), Refused)


def test_garbled_or_missing_file_raises_the_callers_error(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("kind = [unclosed")
    with pytest.raises(Refused, match="not TOML"):
        spec.read(path, Refused)
    path.write_text('kit = "ihp-sg13g2"\n')
    with pytest.raises(Refused, match="no \\[\\[corner\\]\\] entries"):
        spec.read(path, Refused)
    with pytest.raises(spec.SpecError, match="cannot read"):
        spec.read(tmp_path / "absent.toml")
