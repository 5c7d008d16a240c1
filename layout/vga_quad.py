import json
import os
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from draw import (LayoutError, M1_PAD_W, VIA_ENC, box, clean_top, label, make_unit, new_layout, ring,  # noqa: E402
                  tap_stripe, write_gds)

# drain, gate, source (VGA paper, Fig. 1)
# Change these only together with QUAD_NETS in katis/emit.py, which writes the netlist.
NETS = {
    "M1": ("fp", "vinp", "t1"),
    "M2": ("fn", "vinn", "t1"),
    "M3": ("fp", "vinn", "t2"),
    "M4": ("fn", "vinp", "t2"),
}
TRACKS = ["t1", "fp", "fn", "t2"]   # Metal2 over the active, bottom to top
BUSES = ["vinp", "vinn"]            # Metal2 above the gate straps, bottom to top

# Metal2 tracks over the active, as high as the fingers allow up to TRACK_H_MAX: the tails' tracks carry
# the pairs' difference current between M1's and M2's fingers, so their resistance degenerates the quad
TRACK_H_MIN = 1300
TRACK_H_MAX = 5000
TRACK_GAP = 500
BUS_H = 500
BUS_GAP = 500
UNIT_GAP = 600                         # Activ to Activ between units
RING_W = 500                           # ptap1 width
RING_CLEAR = 1200                      # from the drawn row to the ring's Activ, and to the centre tie's
TIE_END_GAP = 600                      # the centre tie's Activ to the ring's, joined in Metal1 only


def tie_dummy(cell, lay, act, stripes, pad):
    """Join the dummy's gate, sources and drains in Metal1 on its left side."""
    bar_y0, bar_y1 = act.bottom - 560, act.bottom - 300
    for x0, x1 in stripes:
        box(cell, lay["m1"], x0, bar_y0, x1, act.bottom + 10)
    sx0 = act.left - 600
    box(cell, lay["m1"], sx0, bar_y0, stripes[-1][1], bar_y1)
    box(cell, lay["m1"], sx0, bar_y0, sx0 + 300, pad.top)
    box(cell, lay["m1"], sx0, pad.bottom, pad.left + 10, pad.top)
    return sx0


def draw_quad(ly, lay, data, sizes_path):
    """Draws the quad as cell vga_quad and returns it with its Metal2 lines, its ring and the ring's Metal1."""
    devices, pattern = data["devices"], data["pattern"]
    if set(devices) != set(NETS):
        raise LayoutError(f"{sizes_path}: devices {sorted(devices)} are not the quad's {sorted(NETS)}")
    shapes = {(d["w_um"] / d["ng"], d["l_um"], d["ng"] // d["units"], d["model"]) for d in devices.values()}
    if len(shapes) != 1:
        raise LayoutError(f"{sizes_path}: the quad's units must be alike (finger width, length, fingers per unit), "
                          f"got {sorted(shapes)}")
    top = ly.create_cell("vga_quad")

    # Draw the dummy first, because its geometry sets the rows and tracks of every unit.
    ref = next(iter(devices.values()))
    fingers = ref["ng"] // ref["units"]
    dummy, act, stripes, pad = make_unit(ly, lay, "vga_quad_dummy_unit", "nmos", ref, fingers, None, None, None)
    tie_x = tie_dummy(dummy, lay, act, stripes, pad)

    tracks_y = {}
    track_h = min(TRACK_H_MAX, (act.height() - 2 * VIA_ENC - (len(TRACKS) - 1) * TRACK_GAP) // len(TRACKS) // 10 * 10)
    if track_h < TRACK_H_MIN:
        raise LayoutError(f"fingers of {act.height()} nm are too narrow for {len(TRACKS)} tracks of {TRACK_H_MIN} nm")
    span = len(TRACKS) * track_h + (len(TRACKS) - 1) * TRACK_GAP
    y = act.bottom + 5 * ((act.height() - span) // 10)     # centred on the 5 nm grid
    for net in TRACKS:
        tracks_y[net] = (y, y + track_h)
        y += track_h + TRACK_GAP
    buses_y = {}
    y = pad.top + 700
    for net in BUSES:
        buses_y[net] = (y, y + BUS_H)
        y += BUS_H + BUS_GAP

    # Keep the names vga_quad_<device>_unit and vga_quad_dummy_unit, because layout/check_layout.py finds units by them.
    units = {name: make_unit(ly, lay, f"vga_quad_{name.lower()}_unit", "nmos", devices[name], fingers, NETS[name],
                             tracks_y, buses_y)[0]
             for name in NETS}

    # The fingers are too tall and the row too long for the ring alone to keep every part within 20 um of a
    # tie (LU.b), so a p+ tie splits the row at its centre, with a dummy on each side. Both halves must hold
    # each device alike to keep the centroids.
    half = len(pattern) // 2
    left, right = list(pattern[:half]), list(pattern[half:])
    unbalanced = [name for name in sorted(NETS) if left.count(name) != right.count(name)]
    if unbalanced:
        raise LayoutError(f"{sizes_path}: the pattern's halves hold unequal units of {', '.join(unbalanced)}, "
                          f"so the centre tie would move their centroids")
    pitch = act.width() + UNIT_GAP
    per_end = data["dummies"]["per_row_end"]
    tie_reach = act.left - tie_x                  # a dummy's tie Metal1 beyond its Activ
    # (name, x, mirrored): dummies face their tie, the ring at the row's ends and the centre tie in the middle
    row, x = [], 0
    for name in ["dummy"] * per_end + left + ["dummy"]:
        row.append((name, x, name == "dummy" and len(row) >= per_end))
        x += pitch
    centre_x0 = row[-1][1] + act.right + tie_reach + RING_CLEAR
    x = centre_x0 + RING_W + RING_CLEAR - tie_x
    for i, name in enumerate(["dummy"] + right + ["dummy"] * per_end):
        row.append((name, x, name == "dummy" and i > 0))
        x += pitch
    for name, x, mirrored in row:
        if name == "dummy":
            trans = db.Trans(db.Trans.M90, x + act.left + act.right, 0) if mirrored else db.Trans(x, 0)
            top.insert(db.CellInstArray(dummy.cell_index(), trans))
        else:
            top.insert(db.CellInstArray(units[name].cell_index(), db.Trans(x, 0)))
    xs = [x for _, x, _ in row]

    # tracks and buses
    first = xs[per_end] + stripes[0][0] - M1_PAD_W
    last = xs[-1 - per_end] + stripes[-1][1] + M1_PAD_W
    lines = {}
    for net, (y0, y1) in list(tracks_y.items()) + list(buses_y.items()):
        box(top, lay["m2"], first, y0, last, y1)
        label(top, lay, net, lay["m2pin"], lay["m2text"], first + 400, (y0 + y1) // 2)
        lines[net] = db.Box(first, y0, last, y1)

    # guard ring and dummy ties
    rx0 = xs[0] + tie_x - RING_CLEAR - RING_W
    rx1 = xs[-1] + act.left + act.right - tie_x + RING_CLEAR + RING_W
    ry0 = act.bottom - 560 - RING_CLEAR - RING_W
    ry1 = clean_top(ly, lay, ry0, buses_y[BUSES[-1]][1] + RING_CLEAR + RING_W, RING_W)
    sides = ring(ly, lay, top, rx0, ry0, rx1, ry1, RING_W)
    centre = tap_stripe(ly, lay, top, centre_x0, ry0 + RING_W + TIE_END_GAP, RING_W,
                        ry1 - ry0 - 2 * (RING_W + TIE_END_GAP))
    box(top, lay["m1"], centre.left, sides[0].bottom, centre.right, sides[1].top)
    tie_y0, tie_y1 = act.bottom - 560, act.bottom - 300
    box(top, lay["m1"], rx0 + 170, tie_y0, xs[0] + tie_x + 10, tie_y1)
    box(top, lay["m1"], xs[-1] + act.left + act.right - tie_x - 10, tie_y0, rx1 - 170, tie_y1)
    inner_left, inner_right = xs[per_end + half], xs[per_end + half + 1]
    box(top, lay["m1"], inner_left + act.left + act.right - tie_x - 10, tie_y0, inner_right + tie_x + 10, tie_y1)
    label(top, lay, "vss", lay["m1pin"], lay["m1text"], rx0 + RING_W // 2, 5 * ((ry0 + ry1) // 10), half=70)
    return top, lines, db.Box(rx0, ry0, rx1, ry1), sides, len(row), pitch


def read_sizes(path):
    try:
        with open(path) as fh:
            return json.load(fh)
    except (OSError, ValueError) as err:
        raise LayoutError(f"cannot read sizes file {path}: {err}") from None


def main(sizes_path, out_path):
    ly, lay = new_layout()
    _, _, _, _, units, pitch = draw_quad(ly, lay, read_sizes(sizes_path), sizes_path)
    write_gds(ly, out_path)
    print(f"vga_quad.py: wrote {out_path} ({units} units, pitch {pitch} nm)")


if __name__ == "__main__":
    try:
        sizes  # noqa: F821  (set by -rd)
        out    # noqa: F821
    except NameError:
        print("vga_quad.py: usage: klayout -zz -r layout/vga_quad.py -rd sizes=SIZES.json -rd out=OUT.gds", file=sys.stderr)
        sys.exit(2)
    try:
        main(sizes, out)  # noqa: F821
    except LayoutError as err:
        print(f"vga_quad.py: {err}", file=sys.stderr)
        sys.exit(2)
