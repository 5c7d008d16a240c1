import math
from pathlib import Path
from typing import NamedTuple

from .files import read_toml

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "vga.limits.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class SpecError(Exception):
    pass


class Spec(NamedTuple):
    path: Path
    kit: str
    corners: dict
    rows: dict


def read(path=LIMITS, error=SpecError):
    """The kit, the corners and the rows of a specification file, each by name; a fault raises `error`."""
    path = Path(path)
    text = read_toml(path, error)
    corners = {}
    for corner in text.get("corner", []):
        try:
            name = corner["name"]
            entry = {"process": corner["process"], "vdd": float(corner["vdd"]), "temp": float(corner["temp"])}
        except (KeyError, TypeError, ValueError):
            raise error(f"{path}: a corner lacks a name, process, vdd or temp: {corner!r}") from None
        if entry["process"] not in PROCESSES:
            raise error(f"{path}: corner {name} has process {entry['process']!r}, not one of {', '.join(PROCESSES)}")
        if entry["vdd"] <= 0 or not math.isfinite(entry["vdd"]):
            raise error(f"{path}: corner {name} has vdd {entry['vdd']}")
        for part in ("res", "cap", "hbt"):
            entry[part] = corner.get(part, "typ")
        entry["params"] = corner.get("params", {})
        corners[name] = entry
    if not corners:
        raise error(f"{path}: no [[corner]] entries")
    rows = {row.get("name"): row for row in text.get("spec", [])}
    return Spec(path, text.get("kit"), corners, rows)


def locked(limits=LIMITS, error=SpecError):
    """A specification already read, as it is, or the one in the file at `limits`."""
    return limits if isinstance(limits, Spec) else read(limits, error)


def bound(spec, name, side, error=SpecError):
    """The min or the max of one row."""
    value = spec.rows.get(name, {}).get(side)
    if not isinstance(value, (int, float)):
        raise error(f"{spec.path}: row {name} with a {side} is missing")
    return float(value)
