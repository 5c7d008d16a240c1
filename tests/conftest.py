import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BUILT_QUAD = ROOT / "build" / "gds" / "vga_quad.gds"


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
