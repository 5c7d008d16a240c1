import os

import klayout.db as db

import quad_geometry as qg

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "m1pin": (8, 2), "m1text": (8, 25),
    "via1": (19, 0), "m2": (10, 0), "m2pin": (10, 2), "m2text": (10, 25),
    "via2": (29, 0), "m3": (30, 0), "m3pin": (30, 2), "m3text": (30, 25),
    "m5": (67, 0), "topmetal1": (126, 0),
}

# Rules used (SG13G2 layout rules, nm): Cont 160, Cont space 180, GatPoly around Cont 70,
# Cont on GatPoly to Activ 140; Via1 and Via2 190, space 220, metal around a via 50
# on two opposite sides; Metal1 space 180, Metal2 and Metal3 space 210.
CONT = 160
CONT_SPACE = 200
CONT_RULE_SPACE = 180
RING_STEP = 5
POLY_ENC_CONT = 70
VIA1 = 190
VIA1_SPACE = 220
VIA_ENC = 50
VIA_ARRAY_SPACE = 290                  # Via1 and Via2 space, one way, in arrays over 3 by 3
M1_PAD_W = VIA1 + 2 * VIA_ENC          # stripe widened under a via
STRAP_H = 440                          # poly strap above the active


class LayoutError(Exception):
    pass


def new_layout():
    ly = db.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    lay = {name: ly.layer(*ld) for name, ld in LAYERS.items()}
    return ly, lay


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(layer).insert(db.Box(int(min(x0, x1)), int(min(y0, y1)), int(max(x0, x1)), int(max(y0, y1))))


def via1_column(cell, lay, xc, y0, y1):
    ys = qg.cut_positions(y0 + VIA_ENC, y1 - VIA_ENC, VIA1, VIA1_SPACE)
    if not ys:
        raise LayoutError(f"no room for a Via1 between y = {y0} and {y1} nm")
    for y in ys:
        box(cell, lay["via1"], xc - VIA1 // 2, y, xc + VIA1 // 2, y + VIA1)
    box(cell, lay["m1"], xc - M1_PAD_W // 2, ys[0] - VIA_ENC, xc + M1_PAD_W // 2, ys[-1] + VIA1 + VIA_ENC)


def via_array(cell, cut_layer, x0, y0, x1, y1):
    """Cuts of Via1 or Via2 over the overlap x0..x1, y0..y1 of two wires, 50 nm inside it."""
    xs = qg.cut_positions(x0 + VIA_ENC, x1 - VIA_ENC, VIA1, VIA1_SPACE)
    ys = qg.cut_positions(y0 + VIA_ENC, y1 - VIA_ENC, VIA1, VIA1_SPACE)
    if len(xs) > 3 and len(ys) > 3:
        ys = qg.cut_positions(y0 + VIA_ENC, y1 - VIA_ENC, VIA1, VIA_ARRAY_SPACE)
    if not xs or not ys:
        raise LayoutError(f"no room for a via in ({x0}, {y0}; {x1}, {y1}) nm")
    for x in xs:
        for y in ys:
            box(cell, cut_layer, x, y, x + VIA1, y + VIA1)


def pcell_geometry(pcell, lay):
    act = pcell.bbox_per_layer(lay["activ"])
    gates = sorted({(s.shape().bbox().transformed(s.trans()).left, s.shape().bbox().transformed(s.trans()).right)
                    for s in pcell.begin_shapes_rec(lay["gatpoly"])})
    stripes = sorted({(b.left, b.right) for b in (s.shape().bbox().transformed(s.trans())
                                                  for s in pcell.begin_shapes_rec(lay["m1"]))
                      if b.bottom <= act.bottom and b.top >= act.top})
    if len(stripes) != len(gates) + 1:
        raise LayoutError(f"PCell {pcell.name}: {len(gates)} gates but {len(stripes)} source/drain stripes")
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


def mos_pcell(ly, kind, dev, fingers):
    finger_w = dev["w_um"] / dev["ng"]
    pcell = ly.create_cell(kind, "SG13_dev", {
        "model": dev["model"], "w": f"{finger_w * fingers:.4f}u", "l": f"{dev['l_um']:.4f}u", "ng": str(fingers)})
    if pcell is None:
        raise LayoutError("the SG13_dev PCell library is not registered: run under klayout with KLAYOUT_PATH on the kit")
    return pcell


def make_unit(ly, lay, name, kind, dev, fingers, nets, tracks_y, buses_y):
    """A unit cell: the PCell, its gate strap, its stripes taken to their tracks and its gate to its bus."""
    pcell = mos_pcell(ly, kind, dev, fingers)
    cell = ly.create_cell(name)
    cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))
    act, gates, stripes = pcell_geometry(pcell, lay)
    pad = draw_gate_strap(cell, lay, act, gates)
    if nets is None:
        return cell, act, stripes, pad
    drain, gate, source = nets
    for i, (x0, x1) in enumerate(stripes):
        net = source if i % 2 == 0 else drain
        y0, y1 = tracks_y[net]
        if y0 < act.bottom:
            box(cell, lay["m1"], x0, y0, x1, act.bottom + 10)
        via1_column(cell, lay, (x0 + x1) // 2, y0, y1)

    # gate riser to the bus
    xc = 5 * round((pad.left + pad.right) / 10)
    by0, by1 = buses_y[gate]
    box(cell, lay["m1"], xc - M1_PAD_W // 2, pad.bottom, xc + M1_PAD_W // 2, by1)
    via1_column(cell, lay, xc, by0, by1)
    return cell, act, stripes, pad


def label(top, lay, net, layer_pin, layer_text, x, y, half=100):
    top.shapes(layer_pin).insert(db.Box(x - half, y - half, x + half, y + half))
    top.shapes(layer_text).insert(db.Text(net, db.Trans(x, y)))


def tap_stripe(ly, lay, cell, x, y, w, h, tap="ptap1"):
    """One ptap1 or ntap1 with its Activ at x, y, w by h; returns the box of its Metal1."""
    c = ly.create_cell(tap, "SG13_dev", {"w": f"{w / 1000:.3f}u", "l": f"{h / 1000:.3f}u"})
    if c is None:
        raise LayoutError(f"the SG13_dev PCell library has no {tap}")
    a = c.bbox_per_layer(lay["activ"])
    trans = db.Trans(x - a.left, y - a.bottom)
    cell.insert(db.CellInstArray(c.cell_index(), trans))
    return c.bbox_per_layer(lay["m1"]).transformed(trans)


def _contact_insets(ly, lay, tap, w, h):
    """A tap PCell's contacts: their least distance to the Activ's bottom edge and to its top edge."""
    c = ly.create_cell(tap, "SG13_dev", {"w": f"{w / 1000:.3f}u", "l": f"{h / 1000:.3f}u"})
    if c is None:
        raise LayoutError(f"the SG13_dev PCell library has no {tap}")
    a = c.bbox_per_layer(lay["activ"])
    cuts = c.bbox_per_layer(lay["cont"])
    insets = (cuts.bottom - a.bottom, a.top - cuts.top)
    if c.parent_cells() == 0:
        ly.delete_cell(c.cell_index())
    return insets


def clean_top(ly, lay, y0, y1, width, tap="ptap1"):
    """The least top edge from y1 up at which the contacts of a ring's side stripes keep the contact space to
    those of its top and bottom stripes. The PCells centre their contacts along a stripe, so the side stripes'
    end contacts come closer to the joint for some heights than for others."""
    under, over = _contact_insets(ly, lay, tap, 2 * width, width)
    for grow in range(0, 2 * (CONT + CONT_RULE_SPACE) + RING_STEP, RING_STEP):
        low, high = _contact_insets(ly, lay, tap, width, y1 + grow - y0 - 2 * width)
        if min(low + over, high + under) >= CONT_RULE_SPACE:
            return y1 + grow
    raise LayoutError(f"no ring height from {y1} nm up keeps the contact space at the corners of a {tap} ring")


def ring(ly, lay, top, x0, y0, x1, y1, width, tap="ptap1"):
    """x0, y0, x1, y1 are the outer edges of the ring's Activ. Returns the Metal1 of its four sides."""
    bottom = tap_stripe(ly, lay, top, x0, y0, x1 - x0, width, tap)
    upper = tap_stripe(ly, lay, top, x0, y1 - width, x1 - x0, width, tap)
    left = tap_stripe(ly, lay, top, x0, y0 + width, width, y1 - y0 - 2 * width, tap)
    right = tap_stripe(ly, lay, top, x1 - width, y0 + width, width, y1 - y0 - 2 * width, tap)

    # The PCells inset their Metal1 differently along and across a stripe, so draw Metal1 over
    # all four sides, corner to corner, to join them in metal without notches.
    sides = [db.Box(left.left, bottom.bottom, right.right, bottom.top),
             db.Box(left.left, upper.bottom, right.right, upper.top),
             db.Box(left.left, bottom.bottom, left.right, upper.top),
             db.Box(right.left, bottom.bottom, right.right, upper.top)]
    for side in sides:
        top.shapes(lay["m1"]).insert(side)
    return sides


def write_gds(ly, out_path):
    out_dir = os.path.dirname(out_path)
    if out_dir:
        os.makedirs(out_dir, exist_ok=True)
    tmp = out_path + ".part.gds"
    ly.write(tmp)
    os.replace(tmp, out_path)
