import klayout.db as db

# Plant faults here on copies of a built GDS, never as switches in the layout script.


def _read(src):
    ly = db.Layout()
    ly.read(str(src))
    top = ly.top_cells()[0]
    return ly, top


def unit_instances(top, cell_name):
    ly = top.layout()
    insts = [i for i in top.each_inst() if ly.cell(i.cell_index).name == cell_name]
    return sorted(insts, key=lambda i: (i.bbox().left, i.bbox().bottom))


def move_units(src, dst, moves):
    """moves holds (cell_name, k, dx_nm, dy_nm) and shifts the k-th instance from the left."""
    ly, top = _read(src)
    picked = []
    for cell_name, k, dx, dy in moves:
        insts = unit_instances(top, cell_name)
        picked.append((insts[k], dx, dy))
    for inst, dx, dy in picked:
        inst.transform(db.Trans(int(round(dx / (ly.dbu * 1000))), int(round(dy / (ly.dbu * 1000)))))
    ly.write(str(dst))
    return dst


def delete_unit(src, dst, cell_name, k):
    ly, top = _read(src)
    unit_instances(top, cell_name)[k].delete()
    ly.write(str(dst))
    return dst


def delete_ring_segment(src, dst, which="left"):
    ly, top = _read(src)
    taps = [i for i in top.each_inst() if ly.cell(i.cell_index).name.startswith("ptap1")]
    if len(taps) != 4:
        raise AssertionError(f"expected 4 ring segments, found {len(taps)}")
    key = {"left": lambda i: i.bbox().left, "right": lambda i: -i.bbox().right,
           "bottom": lambda i: i.bbox().bottom, "top": lambda i: -i.bbox().top}[which]
    tall = [i for i in taps if i.bbox().height() > i.bbox().width()] if which in ("left", "right") else \
           [i for i in taps if i.bbox().width() > i.bbox().height()]
    sorted(tall, key=key)[0].delete()
    ly.write(str(dst))
    return dst
