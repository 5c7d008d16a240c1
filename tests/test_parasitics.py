import json

import pytest

from conftest import ROOT
from katis import parasitics

CASE = ROOT / "tests" / "cases" / "parasitics_small.spice"


# by hand: net k of the list has k fF to vss; fp and fn share 0.5 fF; voutp's two pieces load nothing
def test_small_case_by_hand(tmp_path):
    data = parasitics.backannotate(CASE, tmp_path / "p.json", run="a test")
    assert data["nets_ff"]["fp"] == 1.5 and data["nets_ff"]["fn"] == 2.5
    assert data["nets_ff"]["voutp"] == 3.0 and data["nets_ff"]["voutn"] == 4.0
    assert data["nets_ff"]["g9"] == 14.0 and data["nets_ff"]["g10"] == 15.0
    assert data["groups_ff"] == {"fold": 2.5, "out": 4.0, "tail": 6.0, "bias": 9.0, "tail_gate": 11.0, "port": 13.0,
                                 "load_gate": 15.0}
    assert json.loads((tmp_path / "p.json").read_text()) == data
    assert "tests/cases/parasitics_small.spice (a test)" in data["about"]


@pytest.mark.parametrize("group, first, second", [("fold", "C1 fp__1 vss", "C2 fn__1 vss"),
                                                   ("load_gate", "C14 g9__1 vss", "C15 g10__1 vss")])
@pytest.mark.parametrize("a, b", [(3, 1), (1, 3)])
def test_group_takes_the_greater_in_both_orders(tmp_path, group, first, second, a, b):
    values = {first: a, second: b}
    lines = []
    for line in CASE.read_text().splitlines():
        head = line.rsplit(" ", 1)[0]
        if not line.startswith("C100 "):
            lines.append(f"{head} {values[head]}f" if head in values else line)
    case = tmp_path / "case.spice"
    case.write_text("\n".join(lines) + "\n")
    assert parasitics.backannotate(case, tmp_path / "p.json")["groups_ff"][group] == 3.0


@pytest.mark.parametrize("edit, says", [
    (lambda text: text.replace("C13 iexp2__1 vss 13f\n", ""), "no capacitor touches iexp2"),
    (lambda text: text.replace("C15 g10__1 vss 15f\n", ""), "no capacitor touches g10$"),
    (lambda text: text.replace("C5 t1__1 vss 5f", "C5 t1__1 vss 5x"), "is not a capacitance"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("C")), "no capacitors"),
], ids=["missing net", "missing load gate", "garbled value", "no capacitors"])
def test_bad_extraction_fails_and_writes_nothing(tmp_path, edit, says):
    case = tmp_path / "case.spice"
    case.write_text(edit(CASE.read_text()))
    with pytest.raises(parasitics.InputError, match=says):
        parasitics.backannotate(case, tmp_path / "p.json")
    assert not (tmp_path / "p.json").exists()


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(parasitics.InputError, match="cannot read"):
        parasitics.backannotate(tmp_path / "absent.spice", tmp_path / "p.json")


def test_committed_wiring_reads():
    wiring = parasitics.wiring()
    assert set(wiring) == set(parasitics.GROUPS)
    assert 50e-15 < wiring["fold"] < 500e-15 and 10e-15 < wiring["out"] < 200e-15


@pytest.mark.parametrize("text, says", [
    (None, "cannot read"),
    ("{ groups", "no groups_ff"),
    ('{"groups_ff": {"fold": 150}}', "no groups_ff"),
    ('{"groups_ff": {"fold": 150, "out": 40, "tail": 1, "bias": 1, "tail_gate": 1, "port": 1}}',
     r"no groups_ff with .*\('load_gate'\)"),
    ('{"groups_ff": {"fold": -1, "out": 40, "tail": 1, "bias": 1, "tail_gate": 1, "port": 1, "load_gate": 1}}',
     "fold must be a positive"),
    ('{"groups_ff": {"fold": 150, "out": 40, "tail": 1, "bias": 1, "tail_gate": 1, "port": 1, "load_gate": 0}}',
     "load_gate must be a positive"),
], ids=["missing", "garbled", "missing group", "no load gate", "negative", "zero load gate"])
def test_bad_wiring_file_fails(tmp_path, text, says):
    path = tmp_path / "p.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(parasitics.InputError, match=says):
        parasitics.wiring(path)


def test_cli_writes_and_fails_clearly(tmp_path, capsys, monkeypatch):
    from katis import cli
    monkeypatch.setattr(parasitics, "PARASITICS", tmp_path / "p.json")
    assert cli.main(["backannotate", "vga_core", "--netlist", str(CASE), "--run", "a test"]) == 0
    out = capsys.readouterr().out
    assert "wiring_fold_ff = 2.5" in out and "wiring_load_gate_ff = 15" in out
    assert cli.main(["backannotate", "vga_core", "--netlist", str(tmp_path / "absent.spice")]) == 2
    assert "katis backannotate: cannot read" in capsys.readouterr().err
    assert cli.main(["backannotate", "vga_quad", "--netlist", str(CASE)]) == 2
    assert "no nets named for cell 'vga_quad'" in capsys.readouterr().err
