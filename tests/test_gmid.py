import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gmid_direct import simulate
from katis import gmid, spec

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "gmid"
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")


@pytest.fixture(scope="module")
def kit_ngspice():
    return gmid.models_folder("ihp-sg13g2")


@pytest.fixture(scope="module")
def built():
    """Tables of tt and ss_lv_hot as `make tables` built them; `make test` builds them first."""
    for corner in ("tt", "ss_lv_hot"):
        for name in ("nmos", "pmos"):
            if not (TABLES / corner / f"{name}.npz").is_file():
                pytest.fail(f"{TABLES / corner / name}.npz is missing: run `make tables` (or `make test`)")
    return TABLES


def second_simulation(folder, kit_ngspice, corner, device, l_um, vgs, vds, vsb):
    locked = spec.read().corners[corner]
    raw = simulate(folder, kit_ngspice, locked["process"], locked["temp"], device, gmid.W_REF_UM, l_um, vgs, vds, vsb)
    width = gmid.W_REF_UM
    return {
        "id": raw["id_op"] / width, "gm": raw["gm_ac"] / width, "gds": raw["gds_ac"] / width,
        "gmb": raw["gmb_ac"] / width, "cgg": raw["cgg_ac"] / width, "cgd": raw["cgd_ac"] / width,
        "cdd": raw["cdd_ac"] / width, "vth": raw["vth"], "vdss": raw["vdss"], "sid": raw["sid"] / width,
        "noise": (raw["noise_100mhz"] - raw["sfl"] / 1e8) / width,
    }


def relative_misses(table_point, direct, names, noise_key):
    misses = {}
    for name in names:
        expected = direct[noise_key] if name == "sid" else direct[name]
        misses[name] = table_point[name] / expected - 1
    return misses


# against ngspice

@pytest.mark.parametrize("device", DEVICES)
def test_grid_point_matches_direct_operating_point(built, kit_ngspice, tmp_path, device):
    table = gmid.load("tt", device, root=built)
    bias = (0.5, 0.6, 0.6, 0.2)
    for axis, value in zip(("l_um", "vgs_v", "vds_v", "vsb_v"), bias):
        assert np.any(np.isclose(table.axes[axis], value, atol=1e-9)), f"{value} is not on the {axis} grid"
    direct = second_simulation(tmp_path, kit_ngspice, "tt", device, *bias)
    point = table.point(*bias)
    misses = relative_misses(point, direct, ("id", "gm", "gds", "gmb", "cgg", "cgd", "cdd", "vth", "vdss", "sid"), "sid")
    assert all(abs(miss) < 0.01 for miss in misses.values()), misses


@pytest.mark.parametrize("device", DEVICES)
def test_noise_density_against_noise_analysis(built, kit_ngspice, tmp_path, device):
    # .noise also holds the gate resistance's thermal noise, about 0.6 % here
    table = gmid.load("tt", device, root=built)
    direct = second_simulation(tmp_path, kit_ngspice, "tt", device, 0.5, 0.6, 0.6, 0.2)
    assert table.value("sid", 0.5, 0.6, 0.6, 0.2) == pytest.approx(direct["noise"], rel=0.02)


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("bias", [(0.6, 0.555, 0.62, 0.15), (0.3, 0.455, 0.3, 0.05), (1.2, 0.705, 0.9, 0.35)])
def test_interpolation_between_grid_points(built, kit_ngspice, tmp_path, device, bias):
    table = gmid.load("tt", device, root=built)
    for axis, value in zip(("l_um", "vgs_v", "vds_v", "vsb_v"), bias):
        assert not np.any(np.isclose(table.axes[axis], value, atol=1e-6)), f"{value} is on the {axis} grid"
    direct = second_simulation(tmp_path, kit_ngspice, "tt", device, *bias)
    point = table.point(*bias)
    misses = relative_misses(point, direct, ("id", "gm", "gds", "gmb", "cgg", "cgd", "cdd", "vth", "vdss", "sid"), "noise")
    assert all(abs(miss) < 0.02 for miss in misses.values()), misses


@pytest.mark.parametrize("device, density", [("sg13_lv_nmos", 10e-6), ("sg13_lv_pmos", 3e-6)])
def test_slow_hot_gives_less_gm_at_equal_current_density(built, device, density):
    typical = gmid.load("tt", device, root=built).at_current_density(density, 0.5, 0.6)
    slow_hot = gmid.load("ss_lv_hot", device, root=built).at_current_density(density, 0.5, 0.6)
    assert typical["id_per_um"] == pytest.approx(density, rel=1e-6)
    assert slow_hot["id_per_um"] == pytest.approx(density, rel=1e-6)
    assert slow_hot["gm"] < 0.97 * typical["gm"]
    assert slow_hot["vgs_v"] > typical["vgs_v"]


@pytest.mark.parametrize("device", DEVICES)
def test_gm_id_lookup_by_hand(built, device):
    table = gmid.load("tt", device, root=built)
    point = table.at_gm_id(10.0, 0.5, 0.6)
    assert point["gm"] / point["id"] == pytest.approx(10.0, rel=1e-6)
    assert point["vdsat_v"] == pytest.approx(0.2, rel=1e-6)
    assert point["ft_hz"] == pytest.approx(point["gm"] / (2 * np.pi * point["cgg"]), rel=1e-9)
    assert point["intrinsic_gain"] == pytest.approx(point["gm"] / point["gds"], rel=1e-9)
    kt = 1.380649e-23 * 300.15
    assert point["gamma"] == pytest.approx(point["sid"] / (4 * kt * point["gm"]), rel=1e-9)
    assert 0.5 < point["gamma"] < 2.0
    assert table.value("id", 0.5, point["vgs_v"], 0.6) == pytest.approx(point["id_per_um"], rel=1e-9)


# small tables written here, for the lookup's own logic

def write_table(path, corner="tt", device="sg13_lv_nmos", leak=0.0, gidl=0.0, drop=None, meta_changes=None, nan=False):
    locked = spec.read().corners[corner]
    l_um = np.array([0.13, 0.25, 0.5, 1.0, 2.0])
    vsb = np.array([0.0, 0.2, 0.4])
    vds = np.array([0.0, 0.6, locked["vdd"]])
    vgs = np.round(np.arange(0, locked["vdd"] + 1e-9, 0.01), 9)
    ll, bb, dd, gg = np.meshgrid(l_um, vsb, vds, vgs, indexing="ij")
    slope = 1 / (1.3 * 0.0259)
    channel = 1e-4 / ll * np.log1p(np.exp((gg - 0.3 - 0.1 * bb) * slope / 2)) ** 2 * np.tanh(5 * dd)
    arrays = {"id": channel + leak + gidl * np.exp(-gg / 0.02)}
    arrays["gm"] = np.gradient(channel, vgs, axis=3)
    for name in ("gds", "gmb", "cgg", "cgs", "cgd", "cdd", "sid"):
        arrays[name] = 1e-15 + 0 * ll
    arrays["vth"] = 0.3 + 0.1 * bb
    arrays["vdss"] = 0.1 + 0 * ll
    if nan:
        arrays["gm"][0, 0, 0, 0] = np.nan
    meta = {"format": gmid.FORMAT, "kit": "ihp-sg13g2", "device": device, "corner": corner,
            "process": locked["process"], "vdd_v": locked["vdd"], "temp_c": locked["temp"], "w_ref_um": 5.0}
    meta.update(meta_changes or {})
    stored = dict(l_um=l_um, vsb_v=vsb, vds_v=vds, vgs_v=vgs, meta=np.array(json.dumps(meta)), **arrays)
    if drop:
        del stored[drop]
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savez(path, **stored)
    return path


def test_gm_id_takes_the_strong_inversion_side_of_the_peak(tmp_path):
    # a leakage floor makes gm/ID rise from zero, peak and fall, so most targets cross twice
    write_table(tmp_path / "tt" / "nmos.npz", leak=1e-7)
    table = gmid.load("tt", "sg13_lv_nmos", root=tmp_path)
    curve = table.curve("gm", 0.5, 0.6) / table.curve("id", 0.5, 0.6)
    peak = int(np.argmax(curve))
    assert 0 < peak < len(curve) - 1
    target = 0.5 * curve[peak]
    assert curve[0] < target
    point = table.at_gm_id(float(target), 0.5, 0.6)
    assert point["vgs_v"] > table.axes["vgs_v"][peak]
    with pytest.raises(gmid.TableError, match="outside the table"):
        table.at_gm_id(float(curve[peak]) * 1.01, 0.5, 0.6)


def test_current_density_takes_the_channel_side_of_the_floor(tmp_path):
    # a drain leakage that falls with VGS puts the least current inside the sweep
    write_table(tmp_path / "tt" / "nmos.npz", gidl=1e-7)
    table = gmid.load("tt", "sg13_lv_nmos", root=tmp_path)
    curve = table.curve("id", 0.5, 0.6)
    floor = int(np.argmin(curve))
    assert 0 < floor < len(curve) - 1
    target = 0.5 * (curve[0] + curve[floor])
    point = table.at_current_density(float(target), 0.5, 0.6)
    assert point["vgs_v"] > table.axes["vgs_v"][floor]
    with pytest.raises(gmid.TableError, match="outside the table"):
        table.at_current_density(float(curve[floor]) * 0.99, 0.5, 0.6)


def test_current_density_and_gm_id_targets_in_both_orders(tmp_path):
    write_table(tmp_path / "tt" / "nmos.npz")
    table = gmid.load("tt", "sg13_lv_nmos", root=tmp_path)
    low, high = table.at_current_density(1e-6, 0.5, 0.6), table.at_current_density(1e-5, 0.5, 0.6)
    assert low["vgs_v"] < high["vgs_v"]
    assert table.at_gm_id(low["gm_id"], 0.5, 0.6)["vgs_v"] == pytest.approx(low["vgs_v"], abs=1e-6)
    assert table.at_gm_id(high["gm_id"], 0.5, 0.6)["vgs_v"] == pytest.approx(high["vgs_v"], abs=1e-6)


def test_points_just_inside_and_just_past_each_edge(tmp_path):
    write_table(tmp_path / "tt" / "nmos.npz")
    table = gmid.load("tt", "sg13_lv_nmos", root=tmp_path)
    vdd = table.axes["vgs_v"][-1]
    table.value("id", 0.13, 0.0, 0.6, 0.0)
    table.value("id", 2.0, vdd, vdd, 0.4)
    for bias in ((0.1299, 0.5, 0.6, 0.0), (2.001, 0.5, 0.6, 0.0), (0.5, -0.001, 0.6, 0.0),
                 (0.5, vdd + 0.001, 0.6, 0.0), (0.5, 0.5, -0.001, 0.0), (0.5, 0.5, vdd + 0.001, 0.0),
                 (0.5, 0.5, 0.6, -0.001), (0.5, 0.5, 0.6, 0.401)):
        with pytest.raises(gmid.TableError, match="outside the table"):
            table.value("id", *bias)
    with pytest.raises(gmid.TableError, match="not a number"):
        table.value("id", float("nan"), 0.5, 0.6)
    with pytest.raises(gmid.TableError, match="unknown quantity"):
        table.value("ft", 0.5, 0.5, 0.6)
    with pytest.raises(gmid.TableError, match="outside the table"):
        table.at_current_density(1.0, 0.5, 0.6)


def test_unknown_corner_and_device(tmp_path):
    write_table(tmp_path / "tt" / "nmos.npz")
    with pytest.raises(gmid.TableError, match="unknown corner 'nocorner'"):
        gmid.load("nocorner", "sg13_lv_nmos", root=tmp_path)
    with pytest.raises(gmid.TableError, match="unknown device 'sg13_hv_nmos'"):
        gmid.load("tt", "sg13_hv_nmos", root=tmp_path)


@pytest.mark.parametrize("damage, message", [
    ("missing", "no table"),
    ("garbled", "not a readable table"),
    ("truncated", "not a readable table"),
    ("no_gm", "lacks gm"),
    ("nan", "not a finite"),
    ("other_corner", "holds sg13_lv_nmos at ss_lv_hot"),
    ("other_vdd", "built for another tt"),
    ("old_format", "table format"),
])
def test_damaged_table_is_refused(tmp_path, damage, message):
    path = tmp_path / "tt" / "nmos.npz"
    if damage == "missing":
        path.parent.mkdir(parents=True)
    elif damage == "garbled":
        path.parent.mkdir(parents=True)
        path.write_bytes(b"PK\x03\x04 not a zip archive at all")
    elif damage == "truncated":
        data = write_table(path).read_bytes()
        path.write_bytes(data[: len(data) // 2])
    elif damage == "no_gm":
        write_table(path, drop="gm")
    elif damage == "nan":
        write_table(path, nan=True)
    elif damage == "other_corner":
        write_table(path, meta_changes={"corner": "ss_lv_hot"})
    elif damage == "other_vdd":
        write_table(path, meta_changes={"vdd_v": 1.08})
    elif damage == "old_format":
        write_table(path, meta_changes={"format": 0})
    with pytest.raises(gmid.TableError, match=message):
        gmid.load("tt", "sg13_lv_nmos", root=tmp_path)


# the katis tables command on bad input

def run_tables(*args, env=None):
    return subprocess.run([sys.executable, "-m", "katis.cli", "tables", *args], cwd=ROOT, capture_output=True,
                          text=True, env=env or dict(os.environ))


def test_tables_refuses_an_unknown_corner_and_writes_nothing(tmp_path):
    out = tmp_path / "gmid"
    result = run_tables("--corner", "tt", "--corner", "nocorner", "--out", str(out))
    assert result.returncode == 2
    assert "unknown corner nocorner" in result.stderr
    assert not out.exists()


def test_tables_refuses_a_kit_that_is_not_there(tmp_path):
    limits = tmp_path / "nokit.limits.toml"
    limits.write_text((ROOT / "signoff" / "vga.limits.toml").read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    out = tmp_path / "gmid"
    result = run_tables("--limits", str(limits), "--out", str(out))
    assert result.returncode == 2
    assert "kit 'nokit'" in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("args, message", [
    (("--jobs", "0"), "--jobs must be"),
    (("--limits", "signoff/absent.limits.toml"), "cannot read"),
    (("--corner", "tt", "--corner", "tt"), "named twice"),
])
def test_tables_refuses_other_bad_input(tmp_path, args, message):
    out = tmp_path / "gmid"
    result = run_tables(*args, "--out", str(out))
    assert result.returncode == 2
    assert message in result.stderr
    assert not out.exists()


def test_tables_without_pdk_root_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = run_tables("--corner", "tt", "--out", str(tmp_path / "gmid"), env=env)
    assert result.returncode == 2
    assert "PDK_ROOT is not set" in result.stderr


def test_failed_ngspice_run_leaves_the_old_table(tmp_path):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\necho 'fake ngspice: simulated crash'\nexit 1\n")
    (fake / "ngspice").chmod(0o755)
    out = tmp_path / "gmid"
    old = write_table(out / "tt" / "nmos.npz")
    before = old.read_bytes()
    env = dict(os.environ, PATH=f"{fake}:{os.environ['PATH']}")
    result = run_tables("--corner", "tt", "--out", str(out), env=env)
    assert result.returncode == 2
    assert "ngspice failed (exit 1)" in result.stderr
    assert old.read_bytes() == before
    assert not (out / "tt" / "pmos.npz").exists()
    assert not list(out.rglob("*.tmp"))
