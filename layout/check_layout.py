import argparse
import json
import math
import re
import sys

import klayout.db as db

CENTROID_LIMIT_NM = 5.0
UNIT_NAME = re.compile(r"^(?P<array>[a-z0-9]+(?:_[a-z0-9]+)*?)_(?P<device>m\d+|dummy)_unit$")
ACTIV, GATPOLY, PSD = (1, 0), (5, 0), (14, 0)


class InputError(Exception):
    pass


def region_of(layout, cell, layer_index, trans):
    reg = db.Region(cell.begin_shapes_rec(layer_index))
    return reg.transformed(trans)


def _shoelace(pts):
    a = mx = my = 0.0
    n = len(pts)
    for i in range(n):
        x0, y0 = pts[i].x, pts[i].y
        x1, y1 = pts[(i + 1) % n].x, pts[(i + 1) % n].y
        cr = x0 * y1 - x1 * y0
        a += cr
        mx += (x0 + x1) * cr
        my += (y0 + y1) * cr
    return a / 2.0, mx / 6.0, my / 6.0


def centroid(region):
    """Area (dbu^2) and area-weighted centroid (dbu) of a region's merged polygons."""
    area = mx = my = 0.0
    for poly in region.each_merged():
        a, x, y = _shoelace(list(poly.each_point_hull()))
        sign = 1.0 if a > 0 else -1.0
        area += sign * a
        mx += sign * x
        my += sign * y
        for h in range(poly.holes()):
            a, x, y = _shoelace(list(poly.each_point_hole(h)))
            sign = 1.0 if a > 0 else -1.0
            area -= sign * a
            mx -= sign * x
            my -= sign * y
    if area <= 0:
        return 0.0, None
    return area, (mx / area, my / area)


def load(path, top_name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as err:
        raise InputError(f"cannot read GDS {path}: {str(err).splitlines()[0]}") from None
    tops = list(layout.top_cells())
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise InputError(f"{path}: no cell named {top_name}")
    elif len(tops) == 1:
        top = tops[0]
    else:
        raise InputError(f"{path}: {len(tops)} top cells; name one with --top")
    return layout, top


def find_units(layout, top):
    li_act = layout.find_layer(*ACTIV)
    li_gat = layout.find_layer(*GATPOLY)
    if li_act is None or li_gat is None:
        raise InputError("the layout has no Activ (1/0) or GatPoly (5/0) layer")
    gate_cache = {}
    units = []
    it = top.begin_instances_rec()
    while not it.at_end():
        cell = layout.cell(it.inst_cell().cell_index())
        m = UNIT_NAME.match(cell.name)
        if m:
            if cell.cell_index() not in gate_cache:
                act = db.Region(cell.begin_shapes_rec(li_act))
                gat = db.Region(cell.begin_shapes_rec(li_gat))
                gate_cache[cell.cell_index()] = act & gat
            trans = it.trans() * it.inst_trans()
            gates = gate_cache[cell.cell_index()].transformed(trans)
            units.append((m.group("array"), m.group("device").upper() if m.group("device") != "dummy" else "dummy", gates))
        it.next()
    return units


def check_array(layout, top, name, units, sizes):
    faults = []
    lines = []
    dbu_nm = layout.dbu * 1000.0

    # common centroid
    devices = {}
    for device, gates in units:
        if device != "dummy":
            devices.setdefault(device, db.Region()).insert(gates)
    if not devices:
        faults.append(f"{name}: no device units, only dummies")
        return lines, faults
    all_gates = db.Region()
    for reg in devices.values():
        all_gates.insert(reg)
    _, array_c = centroid(all_gates)
    worst = None
    for device in sorted(devices):
        area, c = centroid(devices[device])
        if c is None:
            faults.append(f"{name}: {device} has no gate area (GatPoly over Activ)")
            continue
        off = math.hypot(c[0] - array_c[0], c[1] - array_c[1]) * dbu_nm
        lines.append(f"{name}: {device} centroid {off:.1f} nm from the array's")
        if worst is None or off > worst[1]:
            worst = (device, off)
    if worst is not None:
        lines.append(f"{name}: worst centroid {worst[0]} at {worst[1]:.1f} nm (limit {CENTROID_LIMIT_NM:.0f} nm)")
        if worst[1] > CENTROID_LIMIT_NM:
            faults.append(f"{name}: centroid of {worst[0]} is {worst[1]:.1f} nm off the array's (limit {CENTROID_LIMIT_NM:.0f} nm)")

    # dummies at both row ends
    placed = []
    for device, gates in units:
        area, c = centroid(gates)
        if c is None:
            faults.append(f"{name}: a {device} unit has no gate area")
            continue
        h = gates.bbox().height()
        placed.append((c[1], c[0], h, device))
    placed.sort()
    rows = []
    for y, x, h, device in placed:
        if rows and abs(y - rows[-1][0]) <= h / 2:
            rows[-1][1].append((x, device))
        else:
            rows.append((y, [(x, device)]))
    for i, (y, row) in enumerate(rows, 1):
        row.sort()
        for end, (x, device) in (("left", row[0]), ("right", row[-1])):
            if device != "dummy":
                faults.append(f"{name}: row {i} (y = {y * dbu_nm / 1000:.3f} um) lacks a dummy at its {end} end ({device} there)")
        lines.append(f"{name}: row {i}: {len(row)} units, ends {row[0][1]} and {row[-1][1]}")

    # closed p+ tap ring
    li_act = layout.find_layer(*ACTIV)
    li_psd = layout.find_layer(*PSD)
    every = db.Region()
    for _, gates in units:
        every.insert(gates)
    closed = False
    if li_psd is not None:
        tap = (db.Region(top.begin_shapes_rec(li_act)) & db.Region(top.begin_shapes_rec(li_psd))).merged()
        for poly in tap.each():
            for h in range(poly.holes()):
                hole = db.Region(db.Polygon(list(poly.each_point_hole(h))))
                if (every - hole).is_empty():
                    closed = True
    if closed:
        lines.append(f"{name}: guard ring closed around {len(units)} units")
    else:
        faults.append(f"{name}: guard ring open: no closed p+ tap ring (Activ and pSD) encloses every unit")

    # finger counts against sizes
    if sizes is not None:
        for device, spec in sorted(sizes.get("devices", {}).items()):
            got = devices.get(device.upper())
            n = 0 if got is None else got.merged().count()
            want = spec.get("ng")
            if n != want:
                faults.append(f"{name}: {device} has {n} gate fingers in the layout, the sizes file says {want}")
            else:
                lines.append(f"{name}: {device} has {n} gate fingers, as the sizes file says")
    return lines, faults


def main(argv=None):
    ap = argparse.ArgumentParser(
        description="Layout check of matched arrays: common centroid, end dummies, closed guard ring.")
    ap.add_argument("gds")
    ap.add_argument("--top")
    ap.add_argument("--sizes")
    args = ap.parse_args(argv)
    try:
        layout, top = load(args.gds, args.top)
        sizes = None
        if args.sizes:
            try:
                with open(args.sizes) as fh:
                    sizes = json.load(fh)
            except (OSError, ValueError) as err:
                raise InputError(f"cannot read sizes file {args.sizes}: {err}") from None
        units = find_units(layout, top)
        if not units:
            raise InputError(f"{args.gds}: no unit cells named <array>_<device>_unit under {top.name}")
    except InputError as err:
        print(f"check_layout: ERROR {err}", file=sys.stderr)
        return 2
    arrays = {}
    for array, device, gates in units:
        arrays.setdefault(array, []).append((device, gates))
    faults = []
    for name in sorted(arrays):
        lines, f = check_array(layout, top, name, arrays[name], sizes)
        for line in lines:
            print(line)
        faults += f
    for f in faults:
        print(f"check_layout: FAIL {f}")
    if faults:
        return 1
    print(f"check_layout: PASS {top.name} ({', '.join(sorted(arrays))})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
