import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))
from quad_geometry import cut_positions  # noqa: E402


@pytest.mark.parametrize("lo, hi, size, space", [
    (0, 1300, 190, 220), (50, 1250, 190, 220), (0, 190, 190, 220), (3, 600, 160, 200), (0, 1000, 160, 180)])
def test_cuts_fit_on_grid_and_keep_their_spacing(lo, hi, size, space):
    cuts = cut_positions(lo, hi, size, space)
    assert cuts, "at least one cut fits"
    assert cuts[0] >= lo and cuts[-1] + size <= hi
    assert all(c % 5 == 0 for c in cuts)
    assert all(b - a == size + space for a, b in zip(cuts, cuts[1:]))
    # one more cut would not fit
    n = len(cuts)
    assert (n + 1) * size + n * space > hi - lo


def test_no_room_gives_no_cut():
    assert cut_positions(0, 189, 190, 220) == []


def test_grid_rounding_never_pushes_the_last_cut_out():
    # Leave 2 nm of slack, where rounding the start up to the 5 nm grid would overrun by 3 nm.
    cuts = cut_positions(3, 3 + 2 * 190 + 220 + 2, 190, 220)
    assert cuts and cuts[-1] + 190 <= 3 + 2 * 190 + 220 + 2
