import os
import re
import shutil
import subprocess
from pathlib import Path

DECK = Path(__file__).parent / "cases" / "gmid_direct.sp"
PRINTED = re.compile(r"^(\S+) = (\S+)$")


def simulate(folder, models, process, temp, device, width_um, length_um, vgs, vds, vsb):
    """Figures of one device at one bias, signs of the table's (positive for both kinds)."""
    sign = -1 if device.endswith("pmos") else 1
    deck = DECK.read_text()
    for key, value in (("MODELS", str(models / "models")), ("PROCESS", process), ("TEMP", f"{temp:g}"),
                       ("DEVICE", device), ("WIDTH", f"{width_um:g}"), ("LENGTH", f"{length_um:g}"),
                       ("VD", f"{sign * vds:g}"), ("VG", f"{sign * vgs:g}"), ("VB", f"{-sign * vsb:g}")):
        deck = deck.replace(key, value)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "op.sp").write_text(deck)
    shutil.copy(models / ".spiceinit", folder / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            name = re.sub(r"^@n\.xm1\.n\w+\[(\w+)\]$", r"\1", match.group(1))
            figures[name] = float(match.group(2))
    for name in ("id_op", "gm", "vth", "vdss", "sid", "sfl", "gm_ac", "cgg_ac", "gds_ac", "cgd_ac", "cdd_ac", "gmb_ac", "noise_100mhz"):
        assert name in figures, f"{name} not printed:\n{result.stdout}"
    return figures
