import re
import shutil
import subprocess

import numpy as np
import pytest

from conftest import ROOT, run_deck

CORNER = "ss_lv_cold"
NUMBER = r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?"
POINTS = 300
CONTROL = f"""\
.control
set num_threads=1
alter vctrl dc = {{vctrl}}
ac lin {POINTS} 1meg 300meg
let gain = mag(v(voutp) - v(voutn))
wrdata gain.txt gain
.endc
"""


def printed(result):
    line = next((line for line in result.stdout.splitlines() if line.startswith(f"ac {CORNER}: ")), None)
    assert line, f"signoff sim ac printed no figures:\n{result.stdout}\n{result.stderr}"
    return {name: float(value) for name, value in re.findall(rf"(\w+)=({NUMBER})(?:,|$)", line)}


def spliced(deck, vctrl):
    start, end = deck.find("\n.control\n"), deck.find("\n.endc\n")
    assert deck.count("\n.control\n") == 1 and 0 < start < end, "the signoff deck has no single .control block"
    return deck[:start + 1] + CONTROL.format(vctrl=vctrl) + deck[end + len("\n.endc\n"):]


# the extracted core, since on the schematic no step peaks at any corner
def test_peaking_against_a_dense_sweep(tmp_path, core_gds):
    out = tmp_path / "signoff"
    result = subprocess.run(["signoff", "sim", "signoff/vga.toml", "ac", "--corner", CORNER, "--samples", "0",
                             "-j", "1", "--out", str(out)], cwd=ROOT, capture_output=True, text=True, timeout=600)
    figures = printed(result)
    assert "peaking_db" in figures, f"no peaking_db among {sorted(figures)}"
    first = figures["peaking_db"]

    # step of the greatest peak
    run = out / "spec" / "ac" / CORNER
    log = (run / "run.log").read_text()
    peaks = {int(k): float(value) for k, value in re.findall(rf"(?m)^peak (\d+) peaking_db ({NUMBER})$", log)}
    steps = {int(k): (float(vctrl), float(gain_db))
             for k, vctrl, gain_db in re.findall(rf"(?m)^step (\d+) vctrl ({NUMBER}) gain_db ({NUMBER}) ", log)}
    assert peaks and peaks.keys() == steps.keys(), f"{run / 'run.log'}: step and peak lines do not pair up"
    step = max(peaks, key=peaks.get)
    assert peaks[step] == pytest.approx(first, abs=1e-4)
    vctrl, gain_db = steps[step]

    # dense sweep of that step
    folder = tmp_path / "dense"
    folder.mkdir()
    shutil.copy(run / "cells.spice", folder)
    run_deck(spliced((run / "run.sp").read_text(), vctrl), [], folder)
    table = folder / "gain.txt"
    assert table.is_file(), f"ngspice wrote no {table.name}; see {folder / 'run.log'}"
    frequency, gain = np.loadtxt(table, unpack=True)
    assert len(frequency) == POINTS and frequency[0] == 1e6
    gain_db_dense = 20 * np.log10(gain)
    top = int(gain_db_dense.argmax())
    second = gain_db_dense[top] - gain_db_dense[0]

    print(f"peaking at {CORNER}, step {step} (vctrl {vctrl} V): signoff {first:.4f} dB, "
          f"dense sweep {second:.4f} dB at {frequency[top] / 1e6:.0f} MHz")
    assert gain_db_dense[0] == pytest.approx(gain_db, abs=0.01), "the dense deck is not the circuit signoff ran"
    assert 0 < top < POINTS - 1, f"the greatest gain lies on the sweep's edge, {frequency[top] / 1e6:.0f} MHz"
    assert first > 0
    assert abs(first - second) < 0.1
