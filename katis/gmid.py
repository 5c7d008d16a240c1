import json
import math
import os
import shutil
import subprocess
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2
import numpy as np
from scipy.interpolate import CubicSpline

from . import spec, spiceraw

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = Path(__file__).parent / "templates"
TABLES = ROOT / "build" / "gmid"

KIT = "ihp-sg13g2"
DEVICES = {
    "sg13_lv_nmos": {"file": "nmos", "instance": "xmn.nsg13_lv_nmos"},
    "sg13_lv_pmos": {"file": "pmos", "instance": "xmp.nsg13_lv_pmos"},
}
FORMAT = 2

# grid; lengths are dense where the device changes fastest and hold the design's 0.5, 1, 2 and 4 um
LENGTHS_UM = ("0.13", "0.15", "0.18", "0.25", "0.35", "0.5", "0.7", "1", "1.4", "2", "3", "4")
VSBS_V = ("0", "0.1", "0.2", "0.3", "0.4", "0.5", "0.6")
VGS_STEP_V = 0.01
VDS_STEP_V = 0.04
W_REF_UM = 5.0

# the model's cgg, cgs, cgd and cdd are intrinsic, so overlap and junction terms are added
OPVARS = ("ids", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "cgsol", "cgdol", "cjd", "vth", "vdss", "sid")
QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "vth", "vdss", "sid")
BOLTZMANN = 1.380649e-23


class TableError(Exception):
    pass


def models_folder(kit):
    if kit != KIT:
        raise TableError(f"kit {kit!r}: katis tables knows the devices of {KIT} only")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise TableError("PDK_ROOT is not set")
    folder = Path(pdk_root) / kit / "libs.tech" / "ngspice"
    if not (folder / "models" / "cornerMOSlv.lib").is_file() or not (folder / ".spiceinit").is_file():
        raise TableError(f"kit {kit!r}: no ngspice models under {folder}")
    return folder


def grid_points(vdd, step):
    count = round(vdd / step)
    if abs(count * step - vdd) > 1e-9:
        raise TableError(f"vdd {vdd} V is not a whole number of {step} V steps")
    return np.round(np.arange(count + 1) * step, 9)


# build

def _deck(name, corner, models, lengths, vsbs):
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True)
    return env.get_template("gmid.spice.j2").render(
        corner=name, process=corner["process"], vdd=f"{corner['vdd']:g}", temp=f"{corner['temp']:g}",
        models=models, lengths_um=lengths, vsbs_v=vsbs, w_ref_um=f"{W_REF_UM:g}",
        vgs_step_v=f"{VGS_STEP_V:g}", vds_step_v=f"{VDS_STEP_V:g}", opvars=OPVARS,
        devices=[DEVICES[device] for device in DEVICES])


def _run_ngspice(folder, deck, kit_folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    shutil.copy(kit_folder / ".spiceinit", folder / ".spiceinit")
    env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=env)
    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0 or "gmid: done" not in text:
        raise TableError(f"ngspice failed (exit {result.returncode}) in {folder}, see {folder / 'run.log'}")
    if "error" in text.lower():
        line = next(line for line in text.splitlines() if "error" in line.lower())
        raise TableError(f"ngspice reported {line.strip()!r} in {folder / 'run.log'}")


def _read_sweep(path, vgs, vds):
    vectors = spiceraw.read(path)
    shape = (len(vds), len(vgs))
    for node, axis, expected in (("g", 1, vgs), ("d", 0, vds)):
        if node not in vectors or vectors[node].size != shape[0] * shape[1]:
            raise TableError(f"{path}: v({node}) missing or not {shape[1]} by {shape[0]} points")
        swept = vectors[node].reshape(shape)
        swept = swept[0, :] if axis == 1 else swept[:, 0]
        if not np.allclose(swept, expected, atol=1e-9, rtol=0):
            raise TableError(f"{path}: swept v({node}) differs from the table's grid")
    arrays = {}
    for device, info in DEVICES.items():
        raw = {}
        for opvar in OPVARS:
            key = f"@n.{info['instance']}[{opvar}]"
            if key not in vectors:
                raise TableError(f"{path}: vector {key} missing")
            raw[opvar] = vectors[key].reshape(shape)
        arrays[device] = {
            "id": raw["ids"], "gm": raw["gm"], "gds": raw["gds"], "gmb": raw["gmb"],
            "cgg": raw["cgg"] + raw["cgsol"] + raw["cgdol"],
            "cgs": raw["cgs"] + raw["cgsol"],
            "cgd": raw["cgd"] + raw["cgdol"],
            "cdd": raw["cdd"] + raw["cgdol"] + raw["cjd"],
            "vth": raw["vth"], "vdss": raw["vdss"], "sid": raw["sid"],
        }
    return arrays


def _write_table(path, device, name, corner, kit, kit_folder, vgs, vds, data):
    arrays = {quantity: np.stack([np.stack(row) for row in data[quantity]]) for quantity in QUANTITIES}
    for quantity in QUANTITIES:
        if quantity not in ("vth", "vdss"):
            arrays[quantity] = arrays[quantity] / W_REF_UM
    meta = {"format": FORMAT, "kit": kit, "device": device, "corner": name, "process": corner["process"],
            "vdd_v": corner["vdd"], "temp_c": corner["temp"], "w_ref_um": W_REF_UM,
            "models": str(kit_folder / "models" / "cornerMOSlv.lib")}
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=path.stem, suffix=".npz.tmp")
    os.close(fd)
    try:
        with open(tmp, "wb") as handle:
            np.savez(handle, l_um=np.array([float(x) for x in LENGTHS_UM]), vsb_v=np.array([float(x) for x in VSBS_V]),
                     vds_v=vds, vgs_v=vgs, meta=np.array(json.dumps(meta)), **arrays)
        os.chmod(tmp, 0o644)
        os.replace(tmp, path)
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise


def build_corner(name, corner, kit, kit_folder, out_root, split=False):
    """Tables of both devices at one corner; returns the seconds it took."""
    start = time.monotonic()
    vgs = grid_points(corner["vdd"], VGS_STEP_V)
    vds = grid_points(corner["vdd"], VDS_STEP_V)
    corner_folder = Path(out_root) / name
    run_folder = corner_folder / "run"
    if run_folder.exists():
        shutil.rmtree(run_folder)
    models = kit_folder / "models"

    if split:
        for length in LENGTHS_UM:
            for vsb in VSBS_V:
                _run_ngspice(run_folder / f"l{length}_vsb{vsb}", _deck(name, corner, models, [length], [vsb]), kit_folder)
        sweep = lambda length, vsb: run_folder / f"l{length}_vsb{vsb}" / f"sweep_l{length}e-6_vsb{vsb}.raw"
    else:
        _run_ngspice(run_folder, _deck(name, corner, models, LENGTHS_UM, VSBS_V), kit_folder)
        sweep = lambda length, vsb: run_folder / f"sweep_l{length}e-6_vsb{vsb}.raw"

    data = {device: {quantity: [] for quantity in QUANTITIES} for device in DEVICES}
    for length in LENGTHS_UM:
        rows = {device: {quantity: [] for quantity in QUANTITIES} for device in DEVICES}
        for vsb in VSBS_V:
            try:
                arrays = _read_sweep(sweep(length, vsb), vgs, vds)
            except spiceraw.RawError as err:
                raise TableError(str(err)) from None
            for device in DEVICES:
                for quantity in QUANTITIES:
                    rows[device][quantity].append(arrays[device][quantity])
        for device in DEVICES:
            for quantity in QUANTITIES:
                data[device][quantity].append(rows[device][quantity])

    for device, info in DEVICES.items():
        _write_table(corner_folder / f"{info['file']}.npz", device, name, corner, kit, kit_folder, vgs, vds, data[device])
    for raw in run_folder.rglob("*.raw"):
        raw.unlink()
    return time.monotonic() - start


def build(names=None, limits=spec.LIMITS, out_root=TABLES, jobs=1, split=False, progress=print):
    """Tables for the named corners (all locked corners by default), a worker a corner."""
    locked = spec.locked(limits, TableError)
    kit, corners = locked.kit, locked.corners
    names = list(names) if names else list(corners)
    unknown = [name for name in names if name not in corners]
    if unknown:
        raise TableError(f"unknown corner {', '.join(unknown)}; the locked corners are {', '.join(corners)}")
    if len(set(names)) != len(names):
        raise TableError("a corner is named twice")
    if not isinstance(jobs, int) or jobs < 1:
        raise TableError(f"--jobs must be a whole number of at least 1, not {jobs!r}")
    kit_folder = models_folder(kit)
    if shutil.which("ngspice") is None:
        raise TableError("ngspice is not on PATH")
    for name in names:
        grid_points(corners[name]["vdd"], VGS_STEP_V)
        grid_points(corners[name]["vdd"], VDS_STEP_V)

    out_root = Path(out_root)
    for name in names:
        (out_root / name).mkdir(parents=True, exist_ok=True)
    mode = "one ngspice process per (L, VSB) point" if split else "one ngspice process per corner"
    progress(f"katis tables: {len(names)} corners, {jobs} jobs, {mode}, into {out_root}")

    def work(name):
        seconds = build_corner(name, corners[name], kit, kit_folder, out_root, split=split)
        progress(f"katis tables: {name} done in {seconds:.1f} s ({len(LENGTHS_UM)} L x {len(VSBS_V)} VSB, "
                 f"VDS and VGS 0 to {corners[name]['vdd']:g} V)")
        return seconds

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(work, name) for name in names}
        failures = []
        seconds = {}
        for name, future in futures.items():
            try:
                seconds[name] = future.result()
            except (TableError, OSError) as err:
                failures.append(f"{name}: {err}")
    if failures:
        raise TableError("; ".join(failures))
    return seconds


# lookup

def load(corner, device, root=TABLES, limits=spec.LIMITS):
    """Table of one device at one locked corner."""
    corners = spec.locked(limits, TableError).corners
    if corner not in corners:
        raise TableError(f"unknown corner {corner!r}; the locked corners are {', '.join(corners)}")
    if device not in DEVICES:
        raise TableError(f"unknown device {device!r}; the tables hold {', '.join(DEVICES)}")
    return Table(Path(root) / corner / f"{DEVICES[device]['file']}.npz", corner, device, corners[corner])


class Table:
    def __init__(self, path, corner, device, spec):
        self.path = Path(path)
        if not self.path.is_file():
            raise TableError(f"{self.path}: no table; build it with `katis tables --corner {corner}`")
        try:
            with np.load(self.path, allow_pickle=False) as npz:
                stored = {key: npz[key] for key in npz.files}
        except Exception as err:
            raise TableError(f"{self.path}: not a readable table ({type(err).__name__}: {err})") from None
        missing = [key for key in ("l_um", "vsb_v", "vds_v", "vgs_v", "meta", *QUANTITIES) if key not in stored]
        if missing:
            raise TableError(f"{self.path}: lacks {', '.join(missing)}")
        try:
            self.meta = json.loads(str(stored["meta"]))
        except ValueError:
            raise TableError(f"{self.path}: metadata unreadable") from None
        if not isinstance(self.meta, dict) or self.meta.get("format") != FORMAT:
            raise TableError(f"{self.path}: table format {self.meta.get('format') if isinstance(self.meta, dict) else None}, expected {FORMAT}")
        if self.meta.get("corner") != corner or self.meta.get("device") != device:
            raise TableError(f"{self.path}: holds {self.meta.get('device')} at {self.meta.get('corner')}, not {device} at {corner}")
        if self.meta.get("vdd_v") != spec["vdd"] or self.meta.get("temp_c") != spec["temp"] or self.meta.get("process") != spec["process"]:
            raise TableError(f"{self.path}: built for another {corner} (process, vdd or temp differ); rebuild it")

        self.corner, self.device = corner, device
        self.temp_c = self.meta["temp_c"]
        self.axes = {name: np.asarray(stored[name], dtype=float) for name in ("l_um", "vsb_v", "vds_v", "vgs_v")}
        shape = tuple(len(self.axes[name]) for name in ("l_um", "vsb_v", "vds_v", "vgs_v"))
        for name, axis in self.axes.items():
            if axis.ndim != 1 or len(axis) < 2 or not np.all(np.diff(axis) > 0):
                raise TableError(f"{self.path}: axis {name} is not rising")
        self.data = {}
        for quantity in QUANTITIES:
            array = np.asarray(stored[quantity], dtype=float)
            if array.shape != shape or not np.all(np.isfinite(array)):
                raise TableError(f"{self.path}: {quantity} is not a finite {shape} array")
            self.data[quantity] = array
        self._log_l = np.log(self.axes["l_um"])
        self._stack = np.stack([self.data[quantity] for quantity in QUANTITIES], axis=3)

    def _check(self, name, value):
        axis = self.axes[name]
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
            raise TableError(f"{name} {value!r} is not a number")
        if value < axis[0] - 1e-12 or value > axis[-1] + 1e-12:
            raise TableError(f"{name} {value:g} is outside the table ({axis[0]:g} to {axis[-1]:g}) "
                             f"of {self.device} at {self.corner}")
        return float(min(max(value, axis[0]), axis[-1]))

    @staticmethod
    def _quantity(quantity):
        if quantity not in QUANTITIES:
            raise TableError(f"unknown quantity {quantity!r}; the tables hold {', '.join(QUANTITIES)}")
        return QUANTITIES.index(quantity)

    @staticmethod
    def _weights(axis, value):
        index = int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, len(axis) - 2))
        fraction = (value - axis[index]) / (axis[index + 1] - axis[index])
        return index, fraction

    def _curves(self, l_um, vds_v, vsb_v):
        """Every quantity over the VGS grid at one L, VDS and VSB, shape (quantities, VGS)."""
        l_um = self._check("l_um", l_um)
        vds_v = self._check("vds_v", vds_v)
        vsb_v = self._check("vsb_v", vsb_v)
        ib, fb = self._weights(self.axes["vsb_v"], vsb_v)
        idd, fd = self._weights(self.axes["vds_v"], vds_v)
        block = self._stack[:, ib:ib + 2, idd:idd + 2]
        slices = ((1 - fb) * ((1 - fd) * block[:, 0, 0] + fd * block[:, 0, 1])
                  + fb * ((1 - fd) * block[:, 1, 0] + fd * block[:, 1, 1]))
        # a cubic spline across log L, because the L grid is coarse and short devices bend (halo)
        return CubicSpline(self._log_l, slices, axis=0)(math.log(l_um))

    def _at(self, curves, vgs_v):
        vgs_v = self._check("vgs_v", vgs_v)
        ig, fg = self._weights(self.axes["vgs_v"], vgs_v)
        return (1 - fg) * curves[:, ig] + fg * curves[:, ig + 1]

    def curve(self, quantity, l_um, vds_v, vsb_v=0.0):
        """A quantity over the table's VGS grid at one L, VDS and VSB."""
        index = self._quantity(quantity)
        return self._curves(l_um, vds_v, vsb_v)[index]

    def value(self, quantity, l_um, vgs_v, vds_v, vsb_v=0.0):
        """A quantity (per um of width; vth and vdss in V) at one bias, interpolated."""
        index = self._quantity(quantity)
        return float(self._at(self._curves(l_um, vds_v, vsb_v), vgs_v)[index])

    def _solve(self, curves, quantity, target, where, ratio_to=None):
        if isinstance(target, bool) or not isinstance(target, (int, float, np.floating)) or not math.isfinite(target) or target <= 0:
            raise TableError(f"target {target!r} of {quantity} must be a positive number")
        top = curves[self._quantity(quantity)]
        base = curves[self._quantity(ratio_to)] if ratio_to else None
        name = f"{quantity}/{ratio_to}" if ratio_to else quantity
        if base is not None:
            floor = 1e-12 * np.max(np.abs(base))
            with np.errstate(divide="ignore", invalid="ignore"):
                values = np.where(base > floor, top / base, np.nan)
        else:
            values = top
        vgs = self.axes["vgs_v"]
        if not np.isfinite(values).any():
            raise TableError(f"{name} has no usable values at {where}")

        # a current rises from its leakage floor, a ratio such as gm/ID falls from its weak-inversion peak
        rising = ratio_to is None
        start = int(np.nanargmin(values) if rising else np.nanargmax(values))
        segment = values[start:]
        steps = np.diff(segment)
        if (rising and np.any(steps <= 0)) or (not rising and np.any(steps >= 0)):
            raise TableError(f"{name} is not monotonic over VGS {vgs[start]:g} to {vgs[-1]:g} V at {where}")
        low, high = (segment[0], segment[-1]) if rising else (segment[-1], segment[0])
        if not low <= target <= high:
            raise TableError(f"{name} {target:g} is outside the table ({low:g} to {high:g}) at {where} "
                             f"of {self.device} at {self.corner}")
        index = int(np.searchsorted(segment if rising else -segment, target if rising else -target))
        index = start + min(max(index, 1), len(segment) - 1)

        # values are linear in VGS between grid points, so the crossing has a closed form
        left, right = index - 1, index
        if base is None:
            span = top[right] - top[left]
            fraction = (target - top[left]) / span
        else:
            span = target * (base[right] - base[left]) - (top[right] - top[left])
            fraction = (top[left] - target * base[left]) / span
        fraction = min(max(float(fraction), 0.0), 1.0)
        return float(vgs[left] + fraction * (vgs[right] - vgs[left]))

    def vgs_for(self, quantity, target, l_um, vds_v, vsb_v=0.0, ratio_to=None):
        """VGS at which a quantity (or its ratio to another) reaches a target, on its monotonic stretch."""
        curves = self._curves(l_um, vds_v, vsb_v)
        return self._solve(curves, quantity, target, f"L {l_um} um, VDS {vds_v} V, VSB {vsb_v} V", ratio_to)

    def _point(self, curves, l_um, vgs_v, vds_v, vsb_v):
        values = dict(zip(QUANTITIES, (float(v) for v in self._at(curves, vgs_v))))
        if values["id"] <= 0 or values["gm"] <= 0:
            raise TableError(f"no drain current at VGS {vgs_v} V, VDS {vds_v} V: gm/ID is undefined")
        kt = BOLTZMANN * (self.temp_c + 273.15)
        figures = {
            "l_um": l_um, "vgs_v": vgs_v, "vds_v": vds_v, "vsb_v": vsb_v,
            "gm_id": values["gm"] / values["id"],
            "id_per_um": values["id"],
            "vdsat_v": 2 * values["id"] / values["gm"],
            "ft_hz": values["gm"] / (2 * math.pi * values["cgg"]),
            "intrinsic_gain": values["gm"] / values["gds"],
            "noise_a2_per_hz_per_um": values["sid"],
            "gamma": values["sid"] / (4 * kt * values["gm"]),
        }
        return {**values, **figures}

    def point(self, l_um, vgs_v, vds_v, vsb_v=0.0):
        """Every quantity and the figures a sizer reads, at one bias."""
        return self._point(self._curves(l_um, vds_v, vsb_v), l_um, vgs_v, vds_v, vsb_v)

    def at_gm_id(self, gm_id, l_um, vds_v, vsb_v=0.0):
        """Current density, V_DSAT-equivalent 2 I_D / g_m, fT, intrinsic gain and noise at a gm/ID."""
        curves = self._curves(l_um, vds_v, vsb_v)
        vgs_v = self._solve(curves, "gm", gm_id, f"L {l_um} um, VDS {vds_v} V, VSB {vsb_v} V", ratio_to="id")
        return self._point(curves, l_um, vgs_v, vds_v, vsb_v)

    def at_current_density(self, id_per_um, l_um, vds_v, vsb_v=0.0):
        curves = self._curves(l_um, vds_v, vsb_v)
        vgs_v = self._solve(curves, "id", id_per_um, f"L {l_um} um, VDS {vds_v} V, VSB {vsb_v} V")
        return self._point(curves, l_um, vgs_v, vds_v, vsb_v)
