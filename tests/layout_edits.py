import re

import klayout.db as db

# Plant faults here on copies of a built GDS, never as switches in the layout script.


def _read(src):
    ly = db.Layout()
    ly.read(str(src))
    top = ly.top_cells()[0]
    return ly, top


def _holder(ly, parents, holder, what):
    if holder is not None:
        parents = [p for p in parents if ly.cell(p).name == holder]
    if len(parents) != 1:
        names = sorted(ly.cell(p).name for p in parents)
        raise AssertionError(f"{what} is held by {names or 'no cell'}{'' if holder is None else f' named {holder}'}")
    return ly.cell(parents[0])


def unit_instances(ly, cell_name):
    """Instances of one unit cell, left to right then bottom to top, in whatever cell holds them."""
    unit = ly.cell(cell_name)
    if unit is None:
        raise AssertionError(f"no cell named {cell_name}")
    parent = _holder(ly, list(unit.each_parent_cell()), None, cell_name)
    insts = [i for i in parent.each_inst() if i.cell_index == unit.cell_index()]
    return sorted(insts, key=lambda i: (i.bbox().left, i.bbox().bottom))


def move_units(src, dst, moves):
    """moves holds (cell_name, k, dx_nm, dy_nm) and shifts the k-th instance from the left."""
    ly, _ = _read(src)
    picked = []
    for cell_name, k, dx, dy in moves:
        picked.append((unit_instances(ly, cell_name)[k], dx, dy))
    for inst, dx, dy in picked:
        inst.transform(db.Trans(int(round(dx / (ly.dbu * 1000))), int(round(dy / (ly.dbu * 1000)))))
    ly.write(str(dst))
    return dst


def delete_unit(src, dst, cell_name, k):
    ly, _ = _read(src)
    unit_instances(ly, cell_name)[k].delete()
    ly.write(str(dst))
    return dst


def _tap_stripes(ly, holder, tap):
    """The cell that holds the ptap1 or ntap1 stripes (holder, or the only one that has them) and its stripes."""
    variant = re.compile(rf"^{tap}(\$\d+)?$")
    tap_cells = {c.cell_index() for c in ly.each_cell() if variant.match(c.name)}
    parents = sorted({p for t in tap_cells for p in ly.cell(t).each_parent_cell()})
    cell = _holder(ly, parents, holder, f"{tap} stripes")
    return cell, [i for i in cell.each_inst() if i.cell_index in tap_cells]


def delete_ring_segment(src, dst, which="left", holder=None, tap="ptap1"):
    """Deletes one side of a ring of ptap1 or ntap1 stripes: the one in holder, or in the only cell that has them."""
    ly, _ = _read(src)
    cell, taps = _tap_stripes(ly, holder, tap)

    # tie stripes between rows are wide too, but never the lowest or highest; the quad's centre tie is tall,
    # but never the leftmost or rightmost
    tall = [i for i in taps if i.bbox().height() > i.bbox().width()]
    wide = [i for i in taps if i.bbox().width() > i.bbox().height()]
    if len(tall) < 2 or len(wide) < 2:
        raise AssertionError(f"{cell.name}: expected at least 2 tall and 2 wide {tap} stripes, "
                             f"found {len(tall)} and {len(wide)}")
    pick = {"left": lambda: min(tall, key=lambda i: i.bbox().left),
            "right": lambda: max(tall, key=lambda i: i.bbox().right),
            "bottom": lambda: min(wide, key=lambda i: i.bbox().bottom),
            "top": lambda: max(wide, key=lambda i: i.bbox().top)}[which]
    pick().delete()
    ly.write(str(dst))
    return dst


def delete_inner_ties(src, dst, holder, tap="ptap1"):
    """Deletes the tie stripes inside a ring of ptap1 or ntap1 stripes in holder (between its rows, or across
    its row's centre), leaving the ring's four sides. Returns dst and how many it deleted."""
    ly, _ = _read(src)
    cell, taps = _tap_stripes(ly, holder, tap)
    ring_box = taps[0].bbox()
    for inst in taps[1:]:
        ring_box += inst.bbox()
    inner = [i for i in taps if i.bbox().left > ring_box.left and i.bbox().right < ring_box.right
             and i.bbox().bottom > ring_box.bottom and i.bbox().top < ring_box.top]
    if not inner:
        raise AssertionError(f"{cell.name}: no {tap} stripe inside its ring")
    for inst in inner:
        inst.delete()
    ly.write(str(dst))
    return dst, len(inner)


def place_cell(src, dst, cell_name, x_nm, y_nm):
    """Places one more instance of cell_name in the top cell, outside any array."""
    ly, top = _read(src)
    cell = ly.cell(cell_name)
    if cell is None:
        raise AssertionError(f"no cell named {cell_name}")
    nm = ly.dbu * 1000
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(int(round(x_nm / nm)), int(round(y_nm / nm)))))
    ly.write(str(dst))
    return dst
