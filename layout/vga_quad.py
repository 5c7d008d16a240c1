import json
import os
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import quad_geometry as qg  # noqa: E402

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

L_ACTIV = (1, 0)
L_GATPOLY = (5, 0)
L_CONT = (6, 0)
L_M1 = (8, 0)
L_M1_PIN = (8, 2)
L_M1_TEXT = (8, 25)
L_VIA1 = (19, 0)
L_M2 = (10, 0)
L_M2_PIN = (10, 2)
L_M2_TEXT = (10, 25)

# Rules used (SG13G2 layout rules, nm): Cont 160, Cont space 180, GatPoly around Cont 70,
# Cont on GatPoly to Activ 140; Via1 190, Via1 space 220, Metal1 and Metal2 around Via1 50
# on two opposite sides; Metal1 space 180, Metal2 space 210.
CONT = 160
CONT_SPACE = 200
POLY_ENC_CONT = 70
VIA1 = 190
VIA1_SPACE = 220
VIA_ENC = 50
M1_PAD_W = VIA1 + 2 * VIA_ENC          # stripe widened under a via
STRAP_H = 440                          # poly strap above the active
TRACK_H = 1300                         # Metal2 track over the active
TRACK_GAP = 500
BUS_H = 500
BUS_GAP = 500
UNIT_GAP = 600                         # Activ to Activ between units
RING_W = 500                           # ptap1 width
RING_CLEAR = 1200                      # from the drawn row to the ring's Activ


def fail(msg):
    print(f"vga_quad.py: {msg}", file=sys.stderr)
    sys.exit(2)


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(layer).insert(db.Box(int(min(x0, x1)), int(min(y0, y1)), int(max(x0, x1)), int(max(y0, y1))))


def via1_column(cell, lay, xc, y0, y1):
    ys = qg.cut_positions(y0 + VIA_ENC, y1 - VIA_ENC, VIA1, VIA1_SPACE)
    if not ys:
        fail(f"no room for a Via1 between y = {y0} and {y1} nm")
    for y in ys:
        box(cell, lay["via1"], xc - VIA1 // 2, y, xc + VIA1 // 2, y + VIA1)
    box(cell, lay["m1"], xc - M1_PAD_W // 2, ys[0] - VIA_ENC, xc + M1_PAD_W // 2, ys[-1] + VIA1 + VIA_ENC)


def pcell_geometry(ly, pcell, lay):
    act = pcell.bbox_per_layer(lay["activ"])
    gates = sorted({(s.shape().bbox().transformed(s.trans()).left, s.shape().bbox().transformed(s.trans()).right)
                    for s in pcell.begin_shapes_rec(lay["gatpoly"])})
    stripes = sorted({(b.left, b.right) for b in (s.shape().bbox().transformed(s.trans())
                                                  for s in pcell.begin_shapes_rec(lay["m1"]))
                      if b.bottom <= act.bottom and b.top >= act.top})
    if len(stripes) != len(gates) + 1:
        fail(f"PCell {pcell.name}: {len(gates)} gates but {len(stripes)} source/drain stripes")
    return act, gates, stripes


def draw_gate_strap(cell, lay, act, gates):
    sx0, sx1 = gates[0][0], gates[-1][1]
    sy0 = act.top + 180
    box(cell, lay["gatpoly"], sx0, sy0, sx1, sy0 + STRAP_H)
    cy = sy0 + STRAP_H // 2
    xs = qg.cut_positions(sx0 + POLY_ENC_CONT, sx1 - POLY_ENC_CONT, CONT, CONT_SPACE)
    for x in xs:
        box(cell, lay["cont"], x, cy - CONT // 2, x + CONT, cy + CONT // 2)
    pad = db.Box(xs[0] - VIA_ENC, cy - CONT // 2 - 60, xs[-1] + CONT + VIA_ENC, cy + CONT // 2 + 60)
    cell.shapes(lay["m1"]).insert(pad)
    return pad


def make_unit(ly, lay, name, dev, nets, tracks_y, buses_y):
    unit_ng = dev["ng"] // dev["units"]
    finger_w = dev["w_um"] / dev["ng"]
    pcell = ly.create_cell("nmos", "SG13_dev", {
        "model": dev["model"], "w": f"{finger_w * unit_ng:.4f}u", "l": f"{dev['l_um']:.4f}u", "ng": str(unit_ng)})
    if pcell is None:
        fail("the SG13_dev PCell library is not registered: run under klayout with KLAYOUT_PATH on the kit")
    cell = ly.create_cell(name)
    cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))
    act, gates, stripes = pcell_geometry(ly, pcell, lay)
    pad = draw_gate_strap(cell, lay, act, gates)
    if nets is None:
        return cell, act, stripes, pad
    drain, gate, source = nets
    for i, (x0, x1) in enumerate(stripes):
        net = source if i % 2 == 0 else drain
        y0, y1 = tracks_y[net]
        via1_column(cell, lay, (x0 + x1) // 2, y0, y1)

    # gate riser to the bus
    xc = (stripes[len(stripes) // 2][0] + stripes[len(stripes) // 2][1]) // 2
    by0, by1 = buses_y[gate]
    box(cell, lay["m1"], xc - M1_PAD_W // 2, pad.bottom, xc + M1_PAD_W // 2, by1)
    via1_column(cell, lay, xc, by0, by1)
    return cell, act, stripes, pad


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


def label(top, lay, net, layer_pin, layer_text, x, y, half=100):
    top.shapes(layer_pin).insert(db.Box(x - half, y - half, x + half, y + half))
    top.shapes(layer_text).insert(db.Text(net, db.Trans(x, y)))


def ring(ly, lay, top, x0, y0, x1, y1):
    """x0, y0, x1, y1 are the outer edges of the ring's Activ."""
    def seg(w, l, x, y):
        c = ly.create_cell("ptap1", "SG13_dev", {"w": f"{w / 1000:.3f}u", "l": f"{l / 1000:.3f}u"})
        a = c.bbox_per_layer(lay["activ"])
        top.insert(db.CellInstArray(c.cell_index(), db.Trans(x - a.left, y - a.bottom)))
        return c
    seg(x1 - x0, RING_W, x0, y0)                                   # bottom
    seg(x1 - x0, RING_W, x0, y1 - RING_W)                          # top
    seg(RING_W, y1 - y0 - 2 * RING_W, x0, y0 + RING_W)             # left
    seg(RING_W, y1 - y0 - 2 * RING_W, x1 - RING_W, y0 + RING_W)    # right

    # Draw Metal1 over all four stripes so that the corners also join in metal.
    m = 170
    for bx in (db.Box(x0 + m, y0 + m, x1 - m, y0 + RING_W - m), db.Box(x0 + m, y1 - RING_W + m, x1 - m, y1 - m),
               db.Box(x0 + m, y0 + m, x0 + RING_W - m, y1 - m), db.Box(x1 - RING_W + m, y0 + m, x1 - m, y1 - m)):
        top.shapes(lay["m1"]).insert(bx)


def build(sizes_path, out_path):
    try:
        with open(sizes_path) as fh:
            data = json.load(fh)
    except (OSError, ValueError) as err:
        fail(f"cannot read sizes file {sizes_path}: {err}")
    devices, pattern = data["devices"], data["pattern"]
    if set(devices) != set(NETS):
        fail(f"{sizes_path}: devices {sorted(devices)} are not the quad's {sorted(NETS)}")
    shapes = {(d["w_um"] / d["ng"], d["l_um"], d["ng"] // d["units"], d["model"]) for d in devices.values()}
    if len(shapes) != 1:
        fail(f"{sizes_path}: the quad's units must be alike (finger width, length, fingers per unit), got {sorted(shapes)}")

    ly = db.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    lay = {k: ly.layer(*v) for k, v in {
        "activ": L_ACTIV, "gatpoly": L_GATPOLY, "cont": L_CONT, "m1": L_M1, "m1pin": L_M1_PIN,
        "m1text": L_M1_TEXT, "via1": L_VIA1, "m2": L_M2, "m2pin": L_M2_PIN, "m2text": L_M2_TEXT}.items()}
    top = ly.create_cell("vga_quad")

    # Draw the dummy first, because its geometry sets the rows and tracks of every unit.
    ref = next(iter(devices.values()))
    dummy, act, stripes, pad = make_unit(ly, lay, "vga_quad_dummy_unit", ref, None, None, None)
    tie_x = tie_dummy(dummy, lay, act, stripes, pad)

    tracks_y = {}
    span = len(TRACKS) * TRACK_H + (len(TRACKS) - 1) * TRACK_GAP
    if span > act.height() - 2 * VIA_ENC:
        fail(f"fingers of {act.height()} nm are too narrow for {len(TRACKS)} tracks of {TRACK_H} nm")
    y = act.bottom + (act.height() - span) // 2
    for net in TRACKS:
        tracks_y[net] = (y, y + TRACK_H)
        y += TRACK_H + TRACK_GAP
    buses_y = {}
    y = pad.top + 700
    for net in BUSES:
        buses_y[net] = (y, y + BUS_H)
        y += BUS_H + BUS_GAP

    # Keep the names vga_quad_<device>_unit and vga_quad_dummy_unit, because layout/check_layout.py finds units by them.
    units = {name: make_unit(ly, lay, f"vga_quad_{name.lower()}_unit", devices[name], NETS[name], tracks_y, buses_y)[0]
             for name in NETS}

    pitch = act.width() + UNIT_GAP
    per_end = data["dummies"]["per_row_end"]
    row = ["dummy"] * per_end + list(pattern) + ["dummy"] * per_end
    xs = [i * pitch for i in range(len(row))]
    for i, (name, x) in enumerate(zip(row, xs)):
        if name == "dummy":
            if i < len(row) / 2:
                trans = db.Trans(x, 0)
            else:   # mirrored, so that its tie faces the ring on the right
                trans = db.Trans(db.Trans.M90, x + act.left + act.right, 0)
            top.insert(db.CellInstArray(dummy.cell_index(), trans))
        else:
            top.insert(db.CellInstArray(units[name].cell_index(), db.Trans(x, 0)))

    # tracks and buses
    first = xs[per_end] + stripes[0][0] - M1_PAD_W
    last = xs[-1 - per_end] + stripes[-1][1] + M1_PAD_W
    for net, (y0, y1) in list(tracks_y.items()) + list(buses_y.items()):
        box(top, lay["m2"], first, y0, last, y1)
        label(top, lay, net, lay["m2pin"], lay["m2text"], first + 400, (y0 + y1) // 2)

    # guard ring and dummy ties
    rx0 = xs[0] + tie_x - RING_CLEAR - RING_W
    rx1 = xs[-1] + act.left + act.right - tie_x + RING_CLEAR + RING_W
    ry0 = act.bottom - 560 - RING_CLEAR - RING_W
    ry1 = buses_y[BUSES[-1]][1] + RING_CLEAR + RING_W
    ring(ly, lay, top, rx0, ry0, rx1, ry1)
    tie_y0, tie_y1 = act.bottom - 560, act.bottom - 300
    box(top, lay["m1"], rx0 + 170, tie_y0, xs[0] + tie_x + 10, tie_y1)
    box(top, lay["m1"], xs[-1] + act.left + act.right - tie_x - 10, tie_y0, rx1 - 170, tie_y1)
    label(top, lay, "vss", lay["m1pin"], lay["m1text"], rx0 + RING_W // 2, (ry0 + ry1) // 2, half=70)

    out_dir = os.path.dirname(out_path)
    if out_dir:
        os.makedirs(out_dir, exist_ok=True)
    tmp = out_path + ".part.gds"
    ly.write(tmp)
    os.replace(tmp, out_path)
    print(f"vga_quad.py: wrote {out_path} ({len(row)} units, pitch {pitch} nm)")


try:
    sizes  # noqa: F821  (set by -rd)
    out    # noqa: F821
except NameError:
    fail("usage: klayout -zz -r layout/vga_quad.py -rd sizes=SIZES.json -rd out=OUT.gds")
build(sizes, out)  # noqa: F821
