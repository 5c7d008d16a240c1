import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))
import net_caps  # noqa: E402

CASE = ROOT / "tests" / "cases" / "net_caps_small.spice"


def run(capsys, *argv):
    rc = net_caps.main([str(a) for a in argv])
    out = capsys.readouterr()
    return rc, out.out + out.err


# a: 2 fF to b and 1.5 fF to vss; the 4 fF between two of its own pieces loads nothing.
# b: 2 fF to a, 0.5 fF and 1 fF to vss. The total counts each capacitor once.
def test_small_case_by_hand(capsys):
    rc, out = run(capsys, CASE, "a", "b")
    assert rc == 0, out
    assert "wiring_a_ff = 3.50" in out
    assert "wiring_b_ff = 3.50" in out
    assert "wiring_total_ff = 9.00" in out


@pytest.mark.parametrize("order", [("a", "vss"), ("vss", "a")])
def test_unequal_nets_in_both_orders(capsys, order):
    rc, out = run(capsys, CASE, *order)
    assert rc == 0, out
    assert "wiring_a_ff = 3.50" in out
    assert "wiring_vss_ff = 3.00" in out


def test_absent_net_fails(capsys):
    rc, out = run(capsys, CASE, "a", "voutp")
    assert rc == 2
    assert "no capacitor touches voutp" in out


def test_missing_netlist_fails(capsys, tmp_path):
    rc, out = run(capsys, tmp_path / "absent.spice", "a")
    assert rc == 2
    assert "cannot read" in out


def test_netlist_without_capacitors_fails(capsys, tmp_path):
    bare = tmp_path / "bare.spice"
    bare.write_text(".subckt bare a b\nR1 a b 10\n.ends\n")
    rc, out = run(capsys, bare, "a")
    assert rc == 2
    assert "no capacitors" in out


@pytest.mark.parametrize("line, says", [("Cw9 a b 2x\n", "'2x' is not a capacitance"),
                                        ("Cw9 a b\n", "needs two nets and a value"),
                                        ("Cw9 a b 1meg\n", "'1meg' is not a capacitance")])
def test_garbled_capacitor_fails(capsys, tmp_path, line, says):
    bad = tmp_path / "bad.spice"
    bad.write_text(CASE.read_text().replace(".ends small", line + ".ends small"))
    rc, out = run(capsys, bad, "a")
    assert rc == 2
    assert says in out
