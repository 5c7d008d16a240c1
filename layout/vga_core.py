import os
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import vga_quad  # noqa: E402
from draw import (LayoutError, M1_PAD_W, box, clean_top, label, make_unit, new_layout, ring, tap_stripe,  # noqa: E402
                  via1_column, via_array, write_gds)

# Blocks from the bottom up, a letter a unit. One dummy is added at each end of every row.
# Matched arrays are point-symmetric, so that every device in them shares the array's centroid.
# Arrays with a pattern take their rows from the sizes file's finger counts (see pattern_rows).
# The reference amplifiers sit below the tail, to keep their nets off the quad's fold nodes.
ARRAYS = [
    # one finger each, so MAT1 and MAT2 cannot share a centroid
    {"name": "amp_tail", "kind": "pmos", "fingers": 1, "matched": False, "tracks_under": True,
     "devices": {"A": "MAT1", "B": "MAT2"},
     "rows": ["AB"]},
    {"name": "amp_pair", "kind": "pmos", "fingers": 1, "matched": True, "tracks_under": True,
     "devices": {"A": "MAS1", "B": "MAR1", "C": "MAS2", "D": "MAR2"},
     "rows": ["ABCDDCBA"]},
    {"name": "cc", "capacitors": ["CC1", "CC2"]},
    {"name": "rz1", "resistor": "RZ1"},
    {"name": "rz2", "resistor": "RZ2"},
    {"name": "amp_load", "kind": "nmos", "fingers": 1, "matched": True, "tracks_under": True,
     "devices": {"A": "MAD1", "B": "MAO1", "C": "MAD2", "D": "MAO2"},
     "rows": ["ABCDDCBA"]},
    {"name": "tail", "kind": "nmos", "fingers": 1, "matched": True, "rail_min": 1200,
     "devices": {"A": "MT1", "B": "MT2", "C": "MTD1", "D": "MTD2"},
     "pattern": {"rows": 4, "fill": ["AB", "BA"], "centre": "CD"}},
    {"name": "quad"},
    {"name": "nbias", "kind": "nmos", "fingers": 1, "matched": True,
     "devices": {"A": "MB0", "B": "MNB", "C": "MNL"},
     "rows": ["ABCBA"]},
    {"name": "rb", "resistor": "RB"},
    # the load, its level shift and the shift's sources side by side, because each gate's wiring with R_LS sets
    # where the load turns inductive; the gates' tracks run under the load, whose fingers are too narrow for them
    {"name": "load", "kind": "nmos", "fingers": 1, "matched": True, "tracks_under": True,
     "devices": {"A": "M9", "B": "M10"},
     "rows": ["ABBA"]},
    {"name": "rls1", "resistor": "RLS1"},
    {"name": "rls2", "resistor": "RLS2"},
    # the loads' level-shift sources, a copy of M11's density each
    {"name": "shift", "kind": "pmos", "fingers": 1, "matched": True,
     "devices": {"A": "MLS1", "B": "MLS2"},
     "rows": ["ABBA"]},
    {"name": "m78", "kind": "pmos", "fingers": 2, "matched": True, "wide": ["fp", "fn"],
     "devices": {"A": "M7", "B": "M8"},
     "pattern": {"rows": 1, "fill": ["AB"]}},
    # M5B and M6B fill whole rows, so that each fold node's track runs through two rows only
    {"name": "m56", "kind": "pmos", "fingers": 2, "matched": True, "tracks": "row", "wide": ["fp", "fn"],
     "devices": {"A": "M5B", "B": "M6B", "p": "MPT1", "q": "MPT2"},
     "pattern": {"rows": 4, "fill": ["A", "B"], "centre": "pq"}},
    # the I_L leg's reference and its copies on one piece of vdd
    {"name": "pleg", "kind": "pmos", "fingers": 1, "matched": True,
     "devices": {"A": "M5L", "B": "M6L", "C": "M11L", "D": "M11"},
     "pattern": {"rows": 1, "fill": ["AB"], "centre": "C", "ends": "D"}},
    {"name": "mptc", "kind": "pmos", "fingers": 2, "matched": True,
     "devices": {"A": "MPT1C", "B": "MPT2C"},
     "rows": ["ABABBABA"]},
    {"name": "pbias", "kind": "pmos", "fingers": 1, "matched": True,
     "devices": {"A": "M12", "B": "M12L"},
     "rows": ["ABAABA"]},
]
DUMMY = "-"                    # a dummy unit inside a row
PORTS = ["vdd", "vss", "vinp", "vinn", "voutp", "voutn", "ibias", "iexp1", "iexp2"]

# The rails' pins sit at the ring strap of the array that draws most of their current, so that
# the IR drop from the pin reaches the references and their copies alike.
RAIL_PINS = {"vdd": "m56", "vss": "tail"}

# The fold nodes' trunks sit nearest the blocks, so that their lines cross no other trunk.
FOLD_NODES = ["fp", "fn"]

UNIT_GAP = 600                 # Activ to Activ between units
TRACK_MARGIN = 100             # Metal2 track to the Activ edge
TRACK_GAP = 250
MAX_TRACK_GAP = 1000
SIGNAL_TRACK_H = 400
WIDE_TRACK_H = 2000            # a fold node's track in the fold sources' and cascodes' rows (spec key "wide")
RAIL_TRACK_MIN = 400
BUS_H = 400
BUS_GAP = 300
BUS_START = 500                # gate pad top to the first bus
RING_CLEAR = 1200
TAPS = {"nmos": ("ptap1", 800, "vss"), "pmos": ("ntap1", 1000, "vdd")}
TIE_END_GAP = 600              # the tie stripe's Activ to the ring's, joined in Metal1 only
ROW_TIE_GAP = 600              # a row's buses or pSD to the tie stripe between rows, and the stripe to the next row
NWELL_OVER_RING = 400
PSD_OVER = 180
ARRAY_GAP = 3000
WELL_GAP = 5000                # NMOS rings to the first NWell
CHANNEL_GAP = 2000
# The fold nodes' tracks and trunks and the tails' trunks are wide, because their resistance costs gain:
# I_L follows the fold sources' drain voltage times the lever, the cascode's source resistance lowers eta,
# and the tails' resistance degenerates the quad (doc/reports/core-extracted.md, section "Wiring resistance").
TRUNK_W = {"vdd": 4000, "vss": 4000, "fp": 4000, "fn": 4000, "t1": 2400, "t2": 2400}
NARROW_TRUNK_W = 600
TRUNK_SPACE = 600
UNDER_GAP = 400                # Activ to the first track under it
UNDER_TRACK_GAP = 400
CAP_GAP = 3000                 # Metal5 plate to plate
CAP_LINE_START = 1500          # plate top to the first line's centre
CAP_LINE_PITCH = 1600
CAP_LINE_H = 700
PLATE_RISER_W = 1000
TOP_RISER_W = 2000             # TopMetal1 is 1.64 um wide at least
PLATE_RISER_X = 2000           # plate's left edge to the bottom plate's riser
TOP_RISER_X = 3000             # plate's right edge to the top plate's riser


def read_netlist(path, cell):
    try:
        with open(path) as fh:
            text = fh.read()
    except OSError as err:
        raise LayoutError(f"cannot read netlist {path}: {err}") from None
    devices, resistors, capacitors, subcells = {}, {}, {}, {}
    inside = False
    for raw in text.splitlines():
        line = raw.strip()
        low = line.lower()
        if low.startswith(".subckt"):
            inside = low.split()[1] == cell
            continue
        if low.startswith(".ends"):
            inside = False
            continue
        if not inside or not line or line.startswith("*"):
            continue
        words = line.split()
        nodes = [w for w in words[1:] if "=" not in w]
        name = words[0][1:].upper() if words[0][0] in "Xx" else None
        if name is None or len(nodes) < 2:
            raise LayoutError(f"{path}: cannot read '{line}'")
        model = nodes[-1]
        if model in ("sg13_lv_nmos", "sg13_lv_pmos") and len(nodes) == 5:
            devices[name] = tuple(nodes[:4])
        elif model == "rppd" and len(nodes) == 4:
            resistors[name] = tuple(nodes[:3])
        elif model == "cap_cmim" and len(nodes) == 3:
            capacitors[name] = tuple(nodes[:2])
        else:
            subcells[words[0].upper()] = (model, tuple(nodes[:-1]))
    if not devices:
        raise LayoutError(f"{path}: no transistors in subcircuit {cell}")
    return devices, resistors, capacitors, subcells


def track_layout(name, act, nets, rail, rail_min, under=False, wide=()):
    """Metal2 tracks over the active: the rail at the bottom and as wide as the rest leaves, then
    narrow signal tracks spread apart, to keep the signal nets' wiring capacitance low; the nets in wide
    get WIDE_TRACK_H instead, where their resistance costs more than their capacitance.
    Under, for fingers too narrow to hold them all, the signal tracks go under the active and the rail below them."""
    signals = [n for n in ordered(nets) if n != rail]
    if under:
        tracks, y = {}, act.bottom - UNDER_GAP
        for net in signals:
            tracks[net] = (y - SIGNAL_TRACK_H, y)
            y -= SIGNAL_TRACK_H + UNDER_TRACK_GAP
        tracks[rail] = (y - max(rail_min, RAIL_TRACK_MIN), y)
        return tracks
    avail = act.height() - 2 * TRACK_MARGIN
    height = {net: WIDE_TRACK_H if net in wide else SIGNAL_TRACK_H for net in signals}
    spare = avail - sum(height.values()) - rail_min
    gap = max(TRACK_GAP, min(MAX_TRACK_GAP, spare // max(len(signals), 1) // 10 * 10))
    rail_h = avail - sum(height.values()) - len(signals) * gap
    if rail_h < rail_min:
        raise LayoutError(f"array {name}: fingers of {act.height()} nm are too narrow for {len(signals)} signal tracks "
                          f"and a rail track of {rail_min} nm")
    tracks, y = {rail: (act.bottom + TRACK_MARGIN, act.bottom + TRACK_MARGIN + rail_h)}, act.bottom + TRACK_MARGIN + rail_h
    for net in signals:
        y += gap
        tracks[net] = (y, y + height[net])
        y += height[net]
    return tracks


def ordered(nets):
    seen = []
    for net in nets:
        if net not in seen:
            seen.append(net)
    return seen


def unit_counts(spec, sizes):
    counts = {}
    for letter, dev_name in spec["devices"].items():
        ng = sizes[dev_name]["ng"]
        if ng < 1 or ng % spec["fingers"]:
            raise LayoutError(f"array {spec['name']}: {dev_name} has ng = {ng}, not a whole number of "
                              f"{spec['fingers']}-finger units")
        counts[letter] = ng // spec["fingers"]
    return counts


def alternate(letters, n):
    return "".join(letters[i % len(letters)] for i in range(n))


def pattern_rows(name, pattern, devices, counts):
    """Rows for pattern (rows, fill, centre, ends) holding counts[letter] units of each device.
    An even number of rows is point-symmetric: the bottom half's row r is filled by cycling fill[r] on
    both sides of centre[r], and the top half is the bottom half turned by 180 degrees.
    One row is fill's pair mirrored about the centre letter, between two end letters."""
    fill, centre, ends = pattern["fill"], pattern.get("centre", ""), pattern.get("ends", "")
    interleaved = ordered("".join(fill))
    first = interleaved[0]
    for letter in interleaved[1:]:
        if counts[letter] != counts[first]:
            raise LayoutError(f"array {name}: {devices[first]} has {counts[first]} units and {devices[letter]} "
                              f"{counts[letter]}, interleaved devices need equal counts")
    n = counts[first]
    if pattern["rows"] == 1:
        rows = [ends + mirrored_row(name, fill[0], centre, n, devices) + ends]
    else:
        if n % 2:
            raise LayoutError(f"array {name}: {devices[first]} has {n} units, a point-symmetric array of "
                              f"{pattern['rows']} rows needs an even count")
        width = n * len(interleaved) // pattern["rows"]
        bottom = [alternate(cycle, width // 2) + (centre[r] if centre else "")
                  + alternate(cycle, width - width // 2)[::-1] for r, cycle in enumerate(fill)]
        rows = bottom + [row[::-1] for row in reversed(bottom)]

    # every count placed, every centroid shared
    for letter, dev_name in devices.items():
        placed = sum(row.count(letter) for row in rows)
        if placed != counts[letter]:
            raise LayoutError(f"array {name}: {dev_name} has {counts[letter]} units, its place in the pattern "
                              f"holds {placed}")
    check_centroids(name, rows, devices)
    return rows


def mirrored_row(name, pair, centre, n, devices):
    """n units of each of pair's two devices about the centre letter.
    An odd n cannot be mirrored, so the three places either side of the centre take a, a, b on the left
    and b, b, a on the right (offsets -1, -2, +3 against -3, +1, +2), the rest mirrored pairs; the
    centre then needs a unit, a dummy if the array has no centre device."""
    if n % 2 == 0:
        half = alternate(pair, n)
        return half + centre + half[::-1]
    if n < 3 or len(pair) != 2:
        raise LayoutError(f"array {name}: {devices[pair[0]]} has {n} unit{'' if n == 1 else 's'}, one row "
                          f"can share the centroid of an odd count of 3 units or more only")
    a, b = pair
    outer = alternate(pair, n - 3)
    return (a + a + b + outer)[::-1] + (centre or DUMMY) + b + b + a + outer


def check_centroids(name, rows, devices):
    sums = {}
    for y, row in enumerate(rows):
        for x, letter in enumerate(row):
            if letter in devices:
                sx, sy, count = sums.get(letter, (0, 0, 0))
                sums[letter] = (sx + x, sy + y, count + 1)
    total = [sum(v[k] for v in sums.values()) for k in range(3)]
    for letter, (sx, sy, count) in sums.items():
        if sx * total[2] != total[0] * count or sy * total[2] != total[1] * count:
            raise LayoutError(f"array {name}: rows {rows} put the centroid of {devices[letter]} off the array's")


def draw_array(ly, lay, spec, sizes, netlist):
    name, kind, fingers = spec["name"], spec["kind"], spec["fingers"]
    tap, tap_w, rail = TAPS[kind]
    suffix = "unit" if spec["matched"] else "part"
    letters = spec["devices"]
    model = f"sg13_lv_{kind}"
    if "pattern" in spec:
        spec = {**spec, "rows": pattern_rows(name, spec["pattern"], letters, unit_counts(spec, sizes))}
    elif spec["matched"]:
        check_centroids(name, spec["rows"], letters)

    # every unit of an array alike
    shapes = set()
    for letter, dev_name in letters.items():
        dev = sizes[dev_name]
        units = sum(row.count(letter) for row in spec["rows"])
        if units * fingers != dev["ng"]:
            raise LayoutError(f"array {name}: {dev_name} has {units} units of {fingers} fingers, the sizes file says "
                              f"ng = {dev['ng']}")
        if dev["model"] != model or netlist[dev_name][3] != rail:
            raise LayoutError(f"array {name}: {dev_name} is {dev['model']} with bulk {netlist[dev_name][3]}, "
                              f"the array is {model} with bulk {rail}")
        shapes.add((round(dev["w_um"] / dev["ng"], 4), dev["l_um"]))
    if len(shapes) != 1:
        raise LayoutError(f"array {name}: units differ in finger width or length: {sorted(shapes)}")
    for row in spec["rows"]:
        if set(row) - set(letters) - {DUMMY}:
            raise LayoutError(f"array {name}: row {row} has letters that name no device")
    ref = sizes[letters[next(c for c in spec["rows"][0] if c in letters)]]

    # tracks over the active, buses above the gate straps
    nets = {dev_name: (netlist[dev_name][0], netlist[dev_name][1], netlist[dev_name][2]) for dev_name in letters.values()}
    bus_nets = ordered([d[1] for d in nets.values()] + [rail])
    probe, act, stripes, pad = make_unit(ly, lay, f"vga_core_{name}_probe", kind, ref, fingers, None, None, None)
    ly.delete_cell(probe.cell_index())
    if spec.get("tracks") == "row":
        row_devices = [ordered(letters[c] for c in row if c in letters) for row in spec["rows"]]
    else:
        row_devices = [list(letters.values())] * len(spec["rows"])
    row_tracks = [track_layout(name, act, [n for d in devs for n in (nets[d][2], nets[d][0])], rail,
                               spec.get("rail_min", RAIL_TRACK_MIN), spec.get("tracks_under", False), spec.get("wide", ()))
                  for devs in row_devices]
    buses_y, y = {}, pad.top + BUS_START
    for net in bus_nets:
        buses_y[net] = (y, y + BUS_H)
        y += BUS_H + BUS_GAP

    # Keep the names vga_core_<array>_<device>_unit and _part, because layout/check_layout.py finds units by them.
    units = {"dummy": make_unit(ly, lay, f"vga_core_{name}_dummy_{suffix}", kind, ref, fingers,
                                (rail, rail, rail), row_tracks[0], buses_y)[0]}
    for dev_name, dev_nets in nets.items():
        layouts = {tuple(sorted(tracks.items())) for devs, tracks in zip(row_devices, row_tracks) if dev_name in devs}
        if len(layouts) != 1:
            raise LayoutError(f"array {name}: {dev_name} sits in rows whose tracks differ")
        units[dev_name] = make_unit(ly, lay, f"vga_core_{name}_{dev_name.lower()}_{suffix}", kind, sizes[dev_name],
                                    fingers, dev_nets, dict(next(iter(layouts))), buses_y)[0]

    cell = ly.create_cell(f"vga_core_{name}")
    pitch = act.width() + UNIT_GAP
    row_bottom = min([act.bottom] + [ya for tracks in row_tracks for ya, _ in tracks.values()]) - 300
    row_gap = 2 * ROW_TIE_GAP + tap_w
    row_pitch = buses_y[bus_nets[-1]][1] - row_bottom + row_gap
    width = max(len(row) for row in spec["rows"]) + 2
    lines = []
    for r, row in enumerate(spec["rows"]):
        y0 = r * row_pitch
        placed = ["dummy"] + [letters.get(c, "dummy") for c in row] + ["dummy"]
        for i, dev_name in enumerate(placed):
            cell.insert(db.CellInstArray(units[dev_name].cell_index(), db.Trans(i * pitch, y0)))
        first = stripes[0][0] - M1_PAD_W
        last = (len(placed) - 1) * pitch + stripes[-1][1] + M1_PAD_W
        for net, (ya, yb) in list(row_tracks[r].items()) + list(buses_y.items()):
            lines.append((net, db.Box(first, y0 + ya, last, y0 + yb)))
            box(cell, lay["m2"], first, y0 + ya, last, y0 + yb)
        if kind == "pmos":
            box(cell, lay["psd"], act.left - PSD_OVER, y0 + act.bottom - 300,
                (len(placed) - 1) * pitch + act.right + PSD_OVER, y0 + pad.top + 300)

    # guard ring, joined to its rail along the top side
    x0 = min(stripes[0][0] - M1_PAD_W, act.left) - RING_CLEAR - tap_w
    x1 = (width - 1) * pitch + max(stripes[-1][1] + M1_PAD_W, act.right) + RING_CLEAR + tap_w
    y0 = row_bottom - RING_CLEAR - tap_w
    y1 = clean_top(ly, lay, y0, (len(spec["rows"]) - 1) * row_pitch + buses_y[bus_nets[-1]][1] + RING_CLEAR + tap_w,
                   tap_w, tap)
    sides = ring(ly, lay, cell, x0, y0, x1, y1, tap_w, tap)

    # a tie stripe between rows keeps every Activ within 20 um of a tie (LU.a, LU.b); joined to the ring in Metal1
    for r in range(1, len(spec["rows"])):
        ty = (r - 1) * row_pitch + buses_y[bus_nets[-1]][1] + ROW_TIE_GAP
        metal = tap_stripe(ly, lay, cell, x0 + tap_w + TIE_END_GAP, ty, x1 - x0 - 2 * (tap_w + TIE_END_GAP),
                           tap_w, tap)
        box(cell, lay["m1"], sides[2].left, metal.bottom, sides[3].right, metal.top)
    strap = rail_strap(cell, lay, sides[1], x1)
    lines.append((rail, strap))
    if kind == "pmos":
        box(cell, lay["nwell"], x0 - NWELL_OVER_RING, y0 - NWELL_OVER_RING, x1 + NWELL_OVER_RING, y1 + NWELL_OVER_RING)
    return cell, db.Box(x0, y0, x1, y1), lines, strap


def rail_strap(cell, lay, side, right):
    """Metal2 over the ring's top side with Via1 all along it, out to x = right, to take the ring to its rail trunk."""
    yc = (side.bottom + side.top) // 2
    half = max(side.height() // 2, 150)
    box(cell, lay["m1"], side.left, yc - half, side.right, yc + half)
    via_array(cell, lay["via1"], side.left, yc - half, side.right, yc + half)
    strap = db.Box(side.left, yc - half, right, yc + half)
    box(cell, lay["m2"], strap.left, strap.bottom, strap.right, strap.top)
    return strap


def draw_rppd(ly, lay, name, res, nets):
    """An rppd laid along x, each end brought up to its own Metal2 line."""
    if res["model"] != "rppd":
        raise LayoutError(f"resistor {name.upper()} is {res['model']}, only rppd is drawn")
    pcell = ly.create_cell("rppd", "SG13_dev", {"w": f"{res['w_um']:.3f}u", "l": f"{res['l_um']:.3f}u", "b": "0"})
    if pcell is None:
        raise LayoutError("the SG13_dev PCell library has no rppd")
    cell = ly.create_cell(f"vga_core_{name}")
    cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(db.Trans.R90, 0, 0)))
    pads = sorted((s.shape().bbox().transformed(s.trans()).transformed(db.Trans(db.Trans.R90, 0, 0))
                   for s in pcell.begin_shapes_rec(lay["m1"])), key=lambda b: b.left)
    if len(pads) != 2:
        raise LayoutError(f"rppd PCell: {len(pads)} Metal1 shapes, expected its two ends")
    body = cell.bbox()
    lines = []
    for k, (pad, net) in enumerate(zip(pads, nets)):
        xc = 5 * round((pad.left + pad.right) / 10)
        y_line = body.top + 600 + k * 900
        box(cell, lay["m1"], xc - M1_PAD_W // 2, pad.bottom, xc + M1_PAD_W // 2, y_line + 500)
        via1_column(cell, lay, xc, y_line, y_line + 500)
        lines.append((net, db.Box(xc - M1_PAD_W // 2, y_line, body.right + 1000, y_line + 500)))
    for net, b in lines:
        box(cell, lay["m2"], b.left, b.bottom, b.right, b.top)
    return cell, db.Box(body.left, body.bottom, body.right + 1000, body.top + 600 + 900 + 500), lines


def via_stack(ly, top_layer):
    params = {"b_layer": "Metal2", "t_layer": top_layer, "vn_columns": 2, "vn_rows": 2}
    pcell = ly.create_cell("via_stack", "SG13_dev", params)
    if pcell is None:
        raise LayoutError("the SG13_dev PCell library has no via_stack")
    return pcell


def draw_cmims(ly, lay, name, caps):
    """MiM caps side by side, each plate taken up to its own Metal2 line: the Metal5 bottom plate by a Metal5
    riser, the TopMetal1 top plate by a TopMetal1 riser, each ending on a via stack down to Metal2.
    caps holds (name, sizes, (top net, bottom net)) from left to right."""
    cell = ly.create_cell(f"vga_core_{name}")
    plates, x = [], 0
    for cap_name, cap, _ in caps:
        if cap["model"] != "cap_cmim":
            raise LayoutError(f"capacitor {cap_name} is {cap['model']}, only cap_cmim is drawn")
        pcell = ly.create_cell("cmim", "SG13_dev", {"w": f"{cap['w_um']:.3f}u", "l": f"{cap['l_um']:.3f}u"})
        if pcell is None:
            raise LayoutError("the SG13_dev PCell library has no cmim")
        plate = pcell.bbox_per_layer(lay["m5"])
        trans = db.Trans(x - plate.left, -plate.bottom)
        cell.insert(db.CellInstArray(pcell.cell_index(), trans))
        plates.append((plate.transformed(trans), pcell.bbox_per_layer(lay["topmetal1"]).transformed(trans)))
        x += plate.width() + CAP_GAP
    plate_top = max(plate.top for plate, _ in plates)

    # The right-hand cap takes the lowest lines, so that no riser crosses another cap's line.
    stacks = {"m5": via_stack(ly, "Metal5"), "topmetal1": via_stack(ly, "TopMetal1")}
    right = max(plate.right for plate, _ in plates) + 1000
    lines, level = [], 0
    for (_, _, (top_net, bottom_net)), (plate, top_metal) in reversed(list(zip(caps, plates))):
        for layer, net, x_riser, base, w in (
                ("m5", bottom_net, plate.left + PLATE_RISER_X, plate.top - 500, PLATE_RISER_W),
                ("topmetal1", top_net, plate.right - TOP_RISER_X, top_metal.top - 1000, TOP_RISER_W)):
            yc = plate_top + CAP_LINE_START + level * CAP_LINE_PITCH
            box(cell, lay[layer], x_riser - w // 2, base, x_riser + w // 2, yc)
            cell.insert(db.CellInstArray(stacks[layer].cell_index(), db.Trans(x_riser, yc)))
            pad = stacks[layer].bbox_per_layer(lay["m2"])
            line = db.Box(x_riser + pad.left, yc - CAP_LINE_H // 2, right, yc + CAP_LINE_H // 2)
            box(cell, lay["m2"], line.left, line.bottom, line.right, line.top)
            lines.append((net, line))
            level += 1
    outline = db.Box(min(plate.left for plate, _ in plates), min(plate.bottom for plate, _ in plates),
                     right, max(b.top for _, b in lines))
    return cell, outline, lines


def main(sizes_path, netlist_path, quad_sizes_path, out_path):
    data = vga_quad.read_sizes(sizes_path)
    sizes = data.get("devices", {})
    lacking = [f"{name}.{key}" for name, dev in sizes.items() for key in ("model", "w_um", "l_um", "ng") if key not in dev]
    lacking += [section for section in ("resistors", "capacitors") if section not in data]
    passives = {**data.get("resistors", {}), **data.get("capacitors", {})}
    lacking += [f"{name}.{key}" for name, part in passives.items() for key in ("model", "w_um", "l_um")
                if key not in part]
    if not sizes or lacking:
        raise LayoutError(f"{sizes_path}: needs devices with model, w_um, l_um and ng, and resistors and capacitors "
                          f"with model, w_um and l_um (lacking: {', '.join(lacking) or 'devices'})")
    netlist, resistors, capacitors, subcells = read_netlist(netlist_path, "vga_core")
    if set(netlist) != set(sizes):
        raise LayoutError(f"{netlist_path} and {sizes_path} name different devices: "
                          f"{sorted(set(netlist) ^ set(sizes))}")
    placed = [d for spec in ARRAYS for d in spec.get("devices", {}).values()]
    if sorted(placed) != sorted(sizes):
        raise LayoutError(f"the arrays place {sorted(placed)}, the sizes file has {sorted(sizes)}")
    drawn = [spec["resistor"] for spec in ARRAYS if "resistor" in spec] + \
        [c for spec in ARRAYS for c in spec.get("capacitors", [])]
    if sorted(set(resistors) | set(capacitors)) != sorted(passives) or sorted(drawn) != sorted(passives):
        raise LayoutError(f"{netlist_path} has resistors and capacitors {sorted(set(resistors) | set(capacitors))}, "
                          f"{sizes_path} has {sorted(passives)} and the blocks draw {sorted(drawn)}")
    if set(subcells) != {"XQ"}:
        raise LayoutError(f"{netlist_path}: expected subcell XQ, got {sorted(subcells)}")

    ly, lay = new_layout()
    top = ly.create_cell("vga_core")
    blocks = []
    for spec in ARRAYS:
        if spec["name"] == "quad":
            qcell, qlines, qring, qsides, _, _ = vga_quad.draw_quad(ly, lay, vga_quad.read_sizes(quad_sizes_path), quad_sizes_path)
            port_map = dict(zip(("vinp", "vinn", "fp", "fn", "t1", "t2", "vss"), subcells["XQ"][1]))
            lines = [(port_map[net], b) for net, b in qlines.items()]
            wrap = ly.create_cell("vga_core_quad")
            wrap.insert(db.CellInstArray(qcell.cell_index(), db.Trans()))
            strap = rail_strap(wrap, lay, qsides[1], qring.right)
            lines.append((port_map["vss"], strap))
            blocks.append(("quad", "nmos", wrap, qring, lines, strap))
        elif "resistor" in spec:
            res = spec["resistor"]
            blocks.append((spec["name"], "nmos",
                           *draw_rppd(ly, lay, spec["name"], data["resistors"][res], resistors[res][:2]), None))
        elif "capacitors" in spec:
            caps = [(c, data["capacitors"][c], capacitors[c]) for c in spec["capacitors"]]
            blocks.append((spec["name"], "nmos", *draw_cmims(ly, lay, spec["name"], caps), None))
        else:
            blocks.append((spec["name"], spec["kind"], *draw_array(ly, lay, spec, sizes, netlist)))

    # stack the blocks, right edges aligned
    right = max(outline.width() for _, _, _, outline, _, _ in blocks)
    y, last_kind, all_lines, strap_y = 0, blocks[0][1], [], {}
    for name, kind, cell, outline, lines, strap in blocks:
        if kind != last_kind:
            y += WELL_GAP - ARRAY_GAP
        trans = db.Trans(right - outline.right, y - outline.bottom)
        top.insert(db.CellInstArray(cell.cell_index(), trans))
        all_lines += [(net, b.transformed(trans)) for net, b in lines]
        if strap is not None:
            strap_y[name] = strap.transformed(trans).center().y
        y += outline.height() + ARRAY_GAP
        last_kind = kind

    # trunk channel on the right: one Metal3 trunk a net, each Metal2 line run out to its trunk
    nets = ordered([net for net, _ in sorted(all_lines, key=lambda nb: nb[1].bottom)])
    nets = [n for n in FOLD_NODES if n in nets] + [n for n in nets if n not in FOLD_NODES]
    missing = set(PORTS) - set(nets)
    if missing:
        raise LayoutError(f"ports {sorted(missing)} reach no wire")
    trunks, x = {}, right + CHANNEL_GAP
    for net in nets:
        w = TRUNK_W.get(net, NARROW_TRUNK_W)
        trunks[net] = (x, x + w)
        x += w + TRUNK_SPACE
    for net in nets:
        tx0, tx1 = trunks[net]
        ys = []
        for n, b in all_lines:
            if n != net:
                continue
            box(top, lay["m2"], b.right - 10, b.bottom, tx1, b.top)
            via_array(top, lay["via2"], tx0, b.bottom, tx1, b.top)
            ys += [b.bottom, b.top]
        box(top, lay["m3"], tx0, min(ys), tx1, max(ys))
        if net in PORTS:
            pin_y = strap_y[RAIL_PINS[net]] if net in RAIL_PINS else max(ys) - 400
            label(top, lay, net, lay["m3pin"], lay["m3text"], (tx0 + tx1) // 2, pin_y)

    write_gds(ly, out_path)
    print(f"vga_core.py: wrote {out_path} ({len(blocks)} blocks, {len(nets)} trunks, "
          f"{top.bbox().width() / 1000:.1f} um by {top.bbox().height() / 1000:.1f} um)")


if __name__ == "__main__":
    try:
        sizes, netlist, quad_sizes, out  # noqa: F821  (set by -rd)
    except NameError:
        print("vga_core.py: usage: klayout -zz -r layout/vga_core.py -rd sizes=SIZES.json -rd netlist=CELL.spice "
              "-rd quad_sizes=QUAD.json -rd out=OUT.gds", file=sys.stderr)
        sys.exit(2)
    try:
        main(sizes, netlist, quad_sizes, out)  # noqa: F821
    except LayoutError as err:
        print(f"vga_core.py: {err}", file=sys.stderr)
        sys.exit(2)
