import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BUILT_QUAD = ROOT / "build" / "gds" / "vga_quad.gds"


# plain ngspice in a folder of its own, with the header after the deck's title line
def run_deck(text, header, folder):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    folder.mkdir(exist_ok=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder)
    lines = text.splitlines()
    (folder / "run.sp").write_text("\n".join(lines[:1] + header + lines[1:]) + "\n")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    res = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, env=env,
                         timeout=600)
    assert res.returncode == 0, f"{lines[0]!r} failed in {folder}:\n{res.stdout[-2000:]}{res.stderr[-2000:]}"
    (folder / "run.log").write_text(res.stdout + res.stderr)
    return res.stdout


@pytest.fixture(scope="session")
def quad_gds():
    """The quad as `make layout` built it; `make test` builds it first."""
    if not BUILT_QUAD.is_file():
        pytest.fail(f"{BUILT_QUAD} is missing: run `make layout` (or `make test`, which builds it)")
    return BUILT_QUAD


@pytest.fixture
def root():
    return ROOT


@pytest.fixture(scope="session")
def core_gds():
    """The core as `make layout` built it; `make test` builds it first."""
    built = ROOT / "build" / "gds" / "vga_core.gds"
    if not built.is_file():
        pytest.fail(f"{built} is missing: run `make layout` (or `make test`, which builds it)")
    return built
