import os
import subprocess

from conftest import ROOT

SCRIPT = ROOT / "scripts" / "bench_ac.sh"


def bench(tmp_path, **environ):
    return subprocess.run(["bash", str(SCRIPT), str(tmp_path / "out")], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, **environ})


def test_unknown_old_revision_fails(tmp_path):
    done = bench(tmp_path, OLD_REV="0000000")
    assert done.returncode == 1 and "0000000:benches/ac.sp is not in this clone's history" in done.stderr
    assert not (tmp_path / "out").exists()


def test_missing_kit_fails(tmp_path):
    done = bench(tmp_path, PDK_ROOT="")
    assert done.returncode != 0 and "PDK_ROOT is not set" in done.stderr
