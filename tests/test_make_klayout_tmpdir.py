import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

FAKE_KLAYOUT = """#!/usr/bin/env bash
# stands in for klayout: records its TMPDIR, waits so that the two runs overlap, writes out=
for arg in "$@"; do case "$arg" in out=*) out=${arg#out=} ;; esac; done
[ -d "$TMPDIR" ] || exit 3
mkdir -p "$(dirname "$out")"
echo "$TMPDIR" > "$out.tmpdir"
sleep 0.5
[ "${FAKE_KLAYOUT_RC:-0}" = 0 ] || exit "$FAKE_KLAYOUT_RC"
touch "$out"
"""


def make_layout(tmp_path, rc=0):
    if shutil.which("make") is None:
        pytest.fail("make is not on PATH")
    tree = tmp_path / "tree"
    tree.mkdir()
    shutil.copy(ROOT / "Makefile", tree)
    for folder in ("design", "layout", "cells"):
        shutil.copytree(ROOT / folder, tree / folder)
    fake = tmp_path / "klayout"
    fake.write_text(FAKE_KLAYOUT)
    fake.chmod(0o755)
    parent = tmp_path / "parent_tmp"
    parent.mkdir()
    env = dict(os.environ, TMPDIR=str(parent), FAKE_KLAYOUT_RC=str(rc))
    res = subprocess.run(["make", "-j2", "layout", f"KLAYOUT={fake}"], cwd=tree, env=env,
                         capture_output=True, text=True)
    seen = [Path((tree / "build" / "gds" / f"{cell}.gds.tmpdir").read_text().strip())
            for cell in ("vga_quad", "vga_core")]
    return res, parent, seen


def test_each_klayout_run_has_its_own_tmpdir_and_it_is_removed(tmp_path):
    res, parent, seen = make_layout(tmp_path)
    assert res.returncode == 0, res.stderr
    assert seen[0] != seen[1]
    for tmpdir in seen:
        assert tmpdir.parent == parent and not tmpdir.exists()


def test_a_failed_klayout_run_fails_make_and_still_removes_its_tmpdir(tmp_path):
    res, parent, seen = make_layout(tmp_path, rc=1)
    assert res.returncode != 0
    assert not any(tmpdir.exists() for tmpdir in seen)
    assert list(parent.iterdir()) == []
