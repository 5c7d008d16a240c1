import argparse
import json
import math
import re
import sys
from collections import namedtuple

import klayout.db as db

CENTROID_LIMIT_NM = 5.0
# A tie reaches as far as a 64-sided polygon inside the 20 um circle of LU.a and LU.b, so the check is
# strict by at most 24 nm.
LATCHUP_REACH_UM = 20.0
LATCHUP_SIDES = 64
UNIT_NAME = re.compile(r"^(?P<array>[a-z0-9]+(?:_[a-z0-9]+)*)_(?P<device>[a-z0-9]+)_(?P<role>unit|part)$")
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
RINGS = {"nmos": "p+ ring (Activ and pSD, outside NWell)", "pmos": "n+ ring (Activ in NWell, not pSD)"}

Unit = namedtuple("Unit", "array device role gates active kind")


class InputError(Exception):
    pass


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


def read_sizes(paths):
    """Device name (upper case) to (ng, model, file) over every sizes file given."""
    wanted = {}
    for path in paths:
        try:
            with open(path) as fh:
                devices = json.load(fh)["devices"]
            specs = {name.upper(): (spec["ng"], spec.get("model", ""), path) for name, spec in devices.items()}
        except (OSError, ValueError, KeyError, TypeError, AttributeError) as err:
            raise InputError(f"cannot read sizes file {path}: {type(err).__name__} {err}") from None
        for name, spec in specs.items():
            if not isinstance(spec[0], int):
                raise InputError(f"cannot read sizes file {path}: {name} has ng = {spec[0]!r}, not a whole number")
            if name in wanted:
                raise InputError(f"{name} is in both {wanted[name][2]} and {path}")
            wanted[name] = spec
    return wanted


def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def find_units(layout, top):
    nwell = flat(layout, top, NWELL)
    li_act = layout.find_layer(*ACTIV)
    li_gat = layout.find_layer(*GATPOLY)
    if li_act is None or li_gat is None:
        raise InputError("the layout has no Activ (1/0) or GatPoly (5/0) layer")
    shapes = {}
    units = []
    it = top.begin_instances_rec()
    while not it.at_end():
        cell = layout.cell(it.inst_cell().cell_index())
        m = UNIT_NAME.match(cell.name)
        if m:
            if cell.cell_index() not in shapes:
                act = db.Region(cell.begin_shapes_rec(li_act))
                shapes[cell.cell_index()] = (act & db.Region(cell.begin_shapes_rec(li_gat)), act)
            trans = it.trans() * it.inst_trans()
            gates, act = (reg.transformed(trans) for reg in shapes[cell.cell_index()])
            device = m.group("device")
            units.append(Unit(m.group("array"), "dummy" if device == "dummy" else device.upper(),
                              m.group("role"), gates, act, kind_of(gates, nwell)))
        it.next()
    return units


def where(unit, dbu_nm):
    b = unit.active.bbox()
    return f"{unit.device} at ({b.center().x * dbu_nm / 1000:.3f}, {b.center().y * dbu_nm / 1000:.3f}) um"


def kind_of(gates, nwell):
    if gates.is_empty():
        return None
    if (gates - nwell).is_empty():
        return "pmos"
    if (gates & nwell).is_empty():
        return "nmos"
    return None


def check_centroid(name, units, dbu_nm):
    lines, faults = [], []
    devices = {}
    for unit in units:
        if unit.device != "dummy":
            devices.setdefault(unit.device, db.Region()).insert(unit.gates)
    if not devices:
        return lines, [f"{name}: no device units, only dummies"]
    all_gates = db.Region()
    for reg in devices.values():
        all_gates.insert(reg)
    _, array_c = centroid(all_gates)
    if array_c is None:
        return lines, [f"{name}: no gate area (GatPoly over Activ) in any device unit"]
    worst = None
    for device in sorted(devices):
        _, c = centroid(devices[device])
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
            faults.append(f"{name}: centroid of {worst[0]} is {worst[1]:.1f} nm off the array's "
                          f"(limit {CENTROID_LIMIT_NM:.0f} nm)")
    return lines, faults


def check_end_dummies(name, units, dbu_nm):
    lines, faults = [], []
    placed = []
    for unit in units:
        _, c = centroid(unit.gates)
        if c is None:
            faults.append(f"{name}: a {unit.device} unit has no gate area")
            continue
        placed.append((c[1], c[0], unit.gates.bbox().height(), unit.device))
    placed.sort()

    # a new row starts half a gate height above the last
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
                faults.append(f"{name}: row {i} (y = {y * dbu_nm / 1000:.3f} um) lacks a dummy at its {end} end "
                              f"({device} there)")
        lines.append(f"{name}: row {i}: {len(row)} units, ends {row[0][1]} and {row[-1][1]}")
    return lines, faults


def tap_holes(layout, top):
    """The holes of every closed tap ring, p+ under "nmos" and n+ under "pmos"."""
    act, psd, nwell = flat(layout, top, ACTIV), flat(layout, top, PSD), flat(layout, top, NWELL)
    holes = {}
    for kind, taps in (("nmos", (act & psd) - nwell), ("pmos", (act & nwell) - psd)):
        holes[kind] = []
        for poly in taps.merged().each():
            for h in range(poly.holes()):
                holes[kind].append(db.Region(db.Polygon(list(poly.each_point_hole(h)))))
    return holes


def check_guard_rings(name, units, holes, dbu_nm):
    lines, faults = [], []
    by_kind = {}
    for unit in units:
        if unit.kind is None:
            faults.append(f"{name}: {where(unit, dbu_nm)} has no gate, or a gate partly in NWell")
            continue
        by_kind.setdefault(unit.kind, []).append(unit)
    for kind in sorted(by_kind):
        members = by_kind[kind]
        outside = [u for u in members if not any((u.active - hole).is_empty() for hole in holes[kind])]
        outside.sort(key=lambda u: (u.active.bbox().bottom, u.active.bbox().left))
        if outside:
            listed = "; ".join(where(u, dbu_nm) for u in outside[:4]) + ("; ..." if len(outside) > 4 else "")
            faults.append(f"{name}: guard ring open: {len(outside)} of {len(members)} {kind.upper()} units lie in no "
                          f"closed {RINGS[kind]}: {listed}")
        else:
            lines.append(f"{name}: guard ring closed around {len(members)} units, {RINGS[kind]}")
    return lines, faults


def latchup_reach(ties, radius_dbu):
    """The region within radius of the ties, taken piece by convex piece so that no hole of a ring is filled."""
    step = 2.0 * math.pi / LATCHUP_SIDES
    pen = db.Polygon([db.Point(round(radius_dbu * math.cos(k * step)), round(radius_dbu * math.sin(k * step)))
                      for k in range(LATCHUP_SIDES)])
    reach = db.Region()
    for poly in ties.merged().each():
        for piece in poly.decompose_convex():
            reach.insert(db.Polygon(piece).minkowski_sum(pen, False))
    return reach.merged()


def check_latchup(layout, top, dbu_nm):
    """LU.a and LU.b of the kit over the whole flattened layout. A tie is Activ of its kind with a contact on it."""
    act, psd, nwell, cont = (flat(layout, top, layer) for layer in (ACTIV, PSD, NWELL, CONT))
    if act.is_empty():
        return [], ["latch-up: the layout has no Activ (1/0), so LU.a and LU.b cannot be judged"]
    p_plus, n_plus = act & psd, act - psd
    rules = [("LU.b", "n+ Activ outside NWell", n_plus - nwell,
              "a p+ substrate tie (Activ and pSD outside NWell, with a contact)", (p_plus - nwell).interacting(cont)),
             ("LU.a", "p+ Activ in NWell", p_plus & nwell,
              "an n+ NWell tie (Activ in NWell, not pSD, with a contact)", (n_plus & nwell).interacting(cont))]
    radius = int(round(LATCHUP_REACH_UM * 1000.0 / dbu_nm))
    lines, faults = [], []
    for rule, what, diffusion, tie, ties in rules:
        if diffusion.is_empty():
            lines.append(f"latch-up {rule}: no {what} in the layout, nothing to judge")
            continue
        far = (diffusion - latchup_reach(ties, radius)).merged()
        if far.is_empty():
            lines.append(f"latch-up {rule}: every part of {what} lies within {LATCHUP_REACH_UM:.1f} um of {tie} "
                         f"({ties.merged().count()} ties)")
            continue
        spots = sorted(((b.center().y, b.center().x) for b in (p.bbox() for p in far.each())))
        listed = ", ".join(f"({x * dbu_nm / 1000:.3f}, {y * dbu_nm / 1000:.3f})" for y, x in spots[:4])
        more = f" and {len(spots) - 4} more" if len(spots) > 4 else ""
        faults.append(f"latch-up {rule}: {len(spots)} parts of {what} lie more than {LATCHUP_REACH_UM:.1f} um from "
                      f"{tie}, {far.area() * (dbu_nm / 1000) ** 2:.2f} um2 in all, around {listed}{more} um")
    return lines, faults


def fingers(n):
    return f"{n} gate finger{'' if n == 1 else 's'}"


def check_fingers(arrays, wanted):
    lines, faults = [], []
    drawn = {}
    for name in sorted(arrays):
        for unit in arrays[name]:
            if unit.device != "dummy":
                entry = drawn.setdefault(unit.device, {"arrays": [], "gates": db.Region(), "kinds": set()})
                if name not in entry["arrays"]:
                    entry["arrays"].append(name)
                entry["gates"].insert(unit.gates)
                entry["kinds"].add(unit.kind)
    order = sorted(drawn, key=lambda d: (drawn[d]["arrays"], d)) + sorted(set(wanted) - set(drawn))
    for device in order:
        if device not in drawn:
            faults.append(f"{device} is in {wanted[device][2]} but not drawn (no {device.lower()} unit or part cell)")
            continue
        entry = drawn[device]
        in_arrays = "+".join(entry["arrays"])
        n = entry["gates"].merged().count()
        if device not in wanted:
            faults.append(f"{in_arrays}: {device} is drawn ({fingers(n)}) but is in no sizes file given")
            continue
        ng, model, path = wanted[device]
        if n != ng:
            faults.append(f"{in_arrays}: {device} has {fingers(n)} in the layout, the sizes file says {ng} ({path})")
        else:
            lines.append(f"{in_arrays}: {device} has {fingers(n)}, as the sizes file says")
        for kind in ("nmos", "pmos"):
            if kind in model and entry["kinds"] != {kind}:
                faults.append(f"{in_arrays}: {device} is {model} in {path} but its gates are not all "
                              f"{'in' if kind == 'pmos' else 'outside'} NWell")
    return lines, faults


def check_loose_gates(layout, top, units, dbu_nm):
    in_units = db.Region()
    for unit in units:
        in_units.insert(unit.gates)
    loose = ((flat(layout, top, ACTIV) & flat(layout, top, GATPOLY)) - in_units).merged()
    if loose.is_empty():
        return []
    b = loose.bbox()
    return [f"transistor gates outside every unit and part cell: {loose.count()}, within "
            f"{b.width() * dbu_nm / 1000:.3f} by {b.height() * dbu_nm / 1000:.3f} um around "
            f"({b.center().x * dbu_nm / 1000:.3f}, {b.center().y * dbu_nm / 1000:.3f}) um"]


def main(argv=None):
    ap = argparse.ArgumentParser(
        description="Layout check of unit arrays: common centroid and end dummies of matched arrays, "
                    "a closed guard ring of the right kind round every unit, finger counts against the sizes files, "
                    "and the kit's latch-up rules LU.a and LU.b (every part of an Activ within 20 um of a tie).")
    ap.add_argument("gds")
    ap.add_argument("--top")
    ap.add_argument("--sizes", action="append", default=[],
                    help="sizes file; give it more than once for a layout that holds several cells")
    args = ap.parse_args(argv)
    try:
        layout, top = load(args.gds, args.top)
        wanted = read_sizes(args.sizes)
        units = find_units(layout, top)
        if not units:
            raise InputError(f"{args.gds}: no unit cells named <array>_<device>_unit or _part under {top.name}")
    except InputError as err:
        print(f"check_layout: ERROR {err}", file=sys.stderr)
        return 2
    dbu_nm = layout.dbu * 1000.0
    arrays = {}
    for unit in units:
        arrays.setdefault(unit.array, []).append(unit)
    holes = tap_holes(layout, top)

    faults = []
    for name in sorted(arrays):
        members = arrays[name]
        roles = {unit.role for unit in members}
        checks = []
        if roles == {"unit"}:
            checks += [check_centroid(name, members, dbu_nm), check_end_dummies(name, members, dbu_nm)]
        elif roles == {"part"}:
            print(f"{name}: not matched (_part cells), no centroid or end dummy check")
        else:
            faults.append(f"{name}: mixes _unit and _part cells, so it is neither matched nor unmatched")
        checks.append(check_guard_rings(name, members, holes, dbu_nm))
        for lines, found in checks:
            for line in lines:
                print(line)
            faults += found

    # finger counts summed over arrays
    if args.sizes:
        lines, found = check_fingers(arrays, wanted)
        for line in lines:
            print(line)
        faults += found
    else:
        print("finger counts not checked: no --sizes given")
    faults += check_loose_gates(layout, top, units, dbu_nm)
    lines, found = check_latchup(layout, top, dbu_nm)
    for line in lines:
        print(line)
    faults += found

    for f in faults:
        print(f"check_layout: FAIL {f}")
    if faults:
        return 1
    print(f"check_layout: PASS {top.name} ({', '.join(sorted(arrays))})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
