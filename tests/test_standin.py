import pytest

from conftest import ROOT

DECKS = [ROOT / "benches" / f"{name}.sp" for name in ("ac", "idd", "noise", "mc")] + \
    [ROOT / "tests" / "cases" / "core_op_tt.sp"]


def standin(path):
    lines = path.read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(".param iexp_top"))
    end = next(i for i, line in enumerate(lines) if line.startswith("Ictrl "))
    return lines[start:end + 1]


# the stand-in is repeated in every deck because signoff runs each deck in a folder of its own
@pytest.mark.parametrize("deck", DECKS[1:], ids=lambda path: path.name)
def test_standin_equal_in_every_deck(deck):
    assert standin(deck) == standin(DECKS[0]), f"{deck.name}: the vga_ctrl stand-in differs from benches/ac.sp"


def test_standin_edit_is_seen(tmp_path):
    edited = tmp_path / "ac.sp"
    edited.write_text(DECKS[0].read_text().replace(".param span_db = 30", ".param span_db = 29"))
    assert standin(edited) != standin(DECKS[0])
