import json
from pathlib import Path

MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
GRID_UM = 0.005  # SG13G2 manufacturing grid


class SizesError(ValueError):
    pass


def _positive(path, where, value, kind):
    if isinstance(value, bool) or not isinstance(value, kind) or value <= 0:
        what = "number" if isinstance(kind, tuple) else kind.__name__
        raise SizesError(f"{path}: {where} must be a positive {what}, got {value!r}")
    return value


def _on_grid(path, where, value_um):
    steps = value_um / GRID_UM
    if abs(steps - round(steps)) > 1e-6:
        raise SizesError(f"{path}: {where} = {value_um} um is off the {GRID_UM} um grid")


def _check_devices(path, devices, keys):
    if not isinstance(devices, dict) or not devices:
        raise SizesError(f"{path}: 'devices' must name at least one device")
    for name, dev in devices.items():
        where = f"devices.{name}"
        if not isinstance(dev, dict):
            raise SizesError(f"{path}: {where} must be an object")
        for key in keys:
            if key not in dev:
                raise SizesError(f"{path}: {where} lacks '{key}'")
        if dev["model"] not in MODELS:
            raise SizesError(f"{path}: {where}.model '{dev['model']}' is not one of {sorted(MODELS)}")
        _positive(path, f"{where}.w_um", dev["w_um"], (int, float))
        _positive(path, f"{where}.l_um", dev["l_um"], (int, float))
        _positive(path, f"{where}.ng", dev["ng"], int)
        if "units" in keys:
            _positive(path, f"{where}.units", dev["units"], int)
            if dev["ng"] % dev["units"]:
                raise SizesError(f"{path}: {where}: ng = {dev['ng']} is not a whole number of fingers per unit ({dev['units']} units)")
        _on_grid(path, f"{where}.l_um", dev["l_um"])
        _on_grid(path, f"{where}.w_um / ng", dev["w_um"] / dev["ng"])
    return devices


def load(path):
    path = Path(path)
    data = _read_json(path)
    for key in ("cell", "devices", "dummies", "pattern", "reasons"):
        if key not in data:
            raise SizesError(f"{path}: missing key '{key}'")
    devices = _check_devices(path, data["devices"], ("model", "w_um", "l_um", "ng", "units"))
    pattern = data["pattern"]
    if not isinstance(pattern, list) or not pattern:
        raise SizesError(f"{path}: 'pattern' must be a list of device names")
    for name in pattern:
        if name not in devices:
            raise SizesError(f"{path}: pattern names '{name}', which is not a device")
    for name, dev in devices.items():
        if pattern.count(name) != dev["units"]:
            raise SizesError(f"{path}: pattern holds {pattern.count(name)} units of {name}, devices.{name}.units = {dev['units']}")
    dummies = data["dummies"]
    if not isinstance(dummies, dict) or "per_row_end" not in dummies:
        raise SizesError(f"{path}: 'dummies' must give 'per_row_end'")
    _positive(path, "dummies.per_row_end", dummies["per_row_end"], int)
    if not isinstance(data["reasons"], dict):
        raise SizesError(f"{path}: 'reasons' must be an object")
    for key in ("w_um", "l_um", "ng", "units", "dummies"):
        if not data["reasons"].get(key):
            raise SizesError(f"{path}: reasons.{key} is missing: every size carries its reason")
    return data


RESISTOR_MODELS = {"rppd"}
CAPACITOR_MODELS = {"cap_cmim"}
HBT_MODELS = {"npn13G2"}
HBT_NX = range(1, 11)  # the kit model's valid emitter counts


def _read_json(path):
    try:
        text = path.read_text()
    except OSError as err:
        raise SizesError(f"{path}: cannot read sizes file ({err.strerror})") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as err:
        raise SizesError(f"{path}: not valid JSON ({err.msg}, line {err.lineno})") from None
    if not isinstance(data, dict):
        raise SizesError(f"{path}: top level must be an object")
    return data


def _reason(path, where, entry):
    if not isinstance(entry.get("reason"), str) or not entry["reason"].strip():
        raise SizesError(f"{path}: {where}.reason is missing: every size carries its reason")


def _load_cell(path, groups, numbers, integers=()):
    """A cell's sizes with conditions, devices, resistors and capacitors, each with its reason."""
    path = Path(path)
    data = _read_json(path)
    for key in ("cell", "conditions", "devices", *groups, "resistors", "capacitors"):
        if key not in data:
            raise SizesError(f"{path}: missing key '{key}'")
    conditions = data["conditions"]
    if not isinstance(conditions, dict):
        raise SizesError(f"{path}: 'conditions' must be an object")
    for key in numbers:
        _positive(path, f"conditions.{key}", conditions.get(key), (int, float))
    for key in integers:
        _positive(path, f"conditions.{key}", conditions.get(key), int)
    _reason(path, "conditions", conditions)
    devices = _check_devices(path, data["devices"], ("model", "w_um", "l_um", "ng"))
    for name, dev in devices.items():
        _reason(path, f"devices.{name}", dev)
    for group, models in (("resistors", RESISTOR_MODELS), ("capacitors", CAPACITOR_MODELS)):
        _check_passives(path, group, data[group], models)
    return path, data


def load_core(path):
    path, data = _load_cell(path, ("subcells",), ("vcm_v", "ibias_ua", "ibref_ua", "i_b_ua", "i_l_ua"), ("tail_ratio",))
    subcells = data["subcells"]
    if not isinstance(subcells, dict):
        raise SizesError(f"{path}: 'subcells' must be an object")
    for name, sub in subcells.items():
        if not isinstance(sub, dict) or not isinstance(sub.get("cell"), str):
            raise SizesError(f"{path}: subcells.{name} must name its cell")
        _reason(path, f"subcells.{name}", sub)
    return data


def _modelled(path, where, entry, models):
    if not isinstance(entry, dict):
        raise SizesError(f"{path}: {where} must be an object")
    if entry.get("model") not in models:
        raise SizesError(f"{path}: {where}.model {entry.get('model')!r} is not one of {sorted(models)}")


def _check_passives(path, group, entries, models):
    if not isinstance(entries, dict):
        raise SizesError(f"{path}: '{group}' must be an object")
    for name, entry in entries.items():
        where = f"{group}.{name}"
        _modelled(path, where, entry, models)
        _positive(path, f"{where}.w_um", entry.get("w_um"), (int, float))
        _positive(path, f"{where}.l_um", entry.get("l_um"), (int, float))
        _on_grid(path, f"{where}.w_um", entry["w_um"])
        _on_grid(path, f"{where}.l_um", entry["l_um"])
        _reason(path, where, entry)


def load_ctrl(path):
    path, data = _load_cell(path, ("hbts",), ("ibias_ua", "ibref_ua", "drive_ratio", "v0_v", "clamp_ua"))
    hbts = data["hbts"]
    if not isinstance(hbts, dict) or not hbts:
        raise SizesError(f"{path}: 'hbts' must name at least one device")
    for name, hbt in hbts.items():
        where = f"hbts.{name}"
        _modelled(path, where, hbt, HBT_MODELS)
        _positive(path, f"{where}.nx", hbt.get("nx"), int)
        if hbt["nx"] not in HBT_NX:
            raise SizesError(f"{path}: {where}.nx = {hbt['nx']} is outside the model's {HBT_NX.start} to {HBT_NX.stop - 1}")
        _reason(path, where, hbt)
    return data
