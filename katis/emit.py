import os
import tempfile
from pathlib import Path

import jinja2

from . import sizes as sizes_mod

TEMPLATES = Path(__file__).parent / "templates"
ROOT = Path(__file__).resolve().parent.parent

# drain, gate, source (VGA paper, Fig. 1)
# Change these only together with NETS in layout/vga_quad.py, which draws the same connections.
QUAD_NETS = {
    "M1": ("fp", "vinp", "t1"),
    "M2": ("fn", "vinn", "t1"),
    "M3": ("fp", "vinn", "t2"),
    "M4": ("fn", "vinp", "t2"),
}

# drain, gate, source, bulk
CORE_NETS = {
    "MB0": ("ibias", "ibias", "vss", "vss"),
    "MNB": ("vbp2", "ibias", "vss", "vss"),
    "MNL": ("vbl", "ibias", "vss", "vss"),
    "M11": ("x11", "vbp1", "vdd", "vdd"),
    "M12": ("vbp1", "vbp2", "x11", "vdd"),
    "M11L": ("x11l", "vbl", "vdd", "vdd"),
    "M12L": ("vbl", "vbp2", "x11l", "vdd"),
    "M5B": ("fp", "vbp1", "vdd", "vdd"),
    "M5L": ("fp", "vbl", "vdd", "vdd"),
    "M6B": ("fn", "vbp1", "vdd", "vdd"),
    "M6L": ("fn", "vbl", "vdd", "vdd"),
    "M7": ("voutn", "vbp2", "fp", "vdd"),
    "M8": ("voutp", "vbp2", "fn", "vdd"),
    # each load's gate g9, g10 sits V_LS above its drain: MLSk feeds RLSk from g to the output
    "M9": ("voutn", "g9", "vss", "vss"),
    "M10": ("voutp", "g10", "vss", "vss"),
    "MLS1": ("g9", "vbp1", "vdd", "vdd"),
    "MLS2": ("g10", "vbp1", "vdd", "vdd"),
    "MPT1": ("xt1", "vbp1", "vdd", "vdd"),
    "MPT1C": ("iexp1", "vbp2", "xt1", "vdd"),
    "MPT2": ("xt2", "vbp1", "vdd", "vdd"),
    "MPT2C": ("iexp2", "vbp2", "xt2", "vdd"),
    # tail references: each reference MTDk and its tail MTk share the gate gtk, which the amplifier
    # MATk, MASk, MARk, MADk, MAOk drives so that the reference's drain (the iexp port) sits at the
    # tail node tk (issue 18: the replicas this replaces ran in triode)
    "MTD1": ("iexp1", "gt1", "vss", "vss"),
    "MTD2": ("iexp2", "gt2", "vss", "vss"),
    "MT1": ("t1", "gt1", "vss", "vss"),
    "MT2": ("t2", "gt2", "vss", "vss"),
    "MAT1": ("sa1", "vbp1", "vdd", "vdd"),
    "MAS1": ("na1", "iexp1", "sa1", "vdd"),
    "MAR1": ("gt1", "t1", "sa1", "vdd"),
    "MAD1": ("na1", "na1", "vss", "vss"),
    "MAO1": ("gt1", "na1", "vss", "vss"),
    "MAT2": ("sa2", "vbp1", "vdd", "vdd"),
    "MAS2": ("na2", "iexp2", "sa2", "vdd"),
    "MAR2": ("gt2", "t2", "sa2", "vdd"),
    "MAD2": ("na2", "na2", "vss", "vss"),
    "MAO2": ("gt2", "na2", "vss", "vss"),
}

# terminal 1, terminal 2, substrate
CORE_RESISTORS = {"RB": ("vbp1", "vbp2", "vss"), "RZ1": ("zc1", "iexp1", "vss"), "RZ2": ("zc2", "iexp2", "vss"),
                  "RLS1": ("g9", "voutn", "vss"), "RLS2": ("g10", "voutp", "vss")}

# top plate, bottom plate: each reference loop's compensation, in series with RZk from the port to gtk
CORE_CAPACITORS = {"CC1": ("zc1", "gt1"), "CC2": ("zc2", "gt2")}

CORE_SUBCELLS = {"XQ": ("vga_quad", ("vinp", "vinn", "fp", "fn", "t1", "t2", "vss"))}

# drain, gate, source, bulk
CTRL_NETS = {
    # bias: the input diode is stacked on its cascode, so that MC's cascode holds MC's drain at MB0's
    "MB0C": ("ibias", "ibias", "b0", "vss"),
    "MB0": ("b0", "b0", "vss", "vss"),
    "MT": ("e", "b0", "vss", "vss"),
    "MC": ("sc", "b0", "vss", "vss"),
    "MCC": ("s", "ibias", "sc", "vss"),
    "MBA": ("ta", "b0", "vss", "vss"),
    "MNBI": ("pbp", "b0", "vss", "vss"),
    "MPBD": ("pbp", "pbp", "vdd", "vdd"),
    "MPBN": ("nbc", "pbp", "vdd", "vdd"),
    "MNBC": ("nbc", "nbc", "vss", "vss"),
    "MNPB": ("pbc", "b0", "vss", "vss"),
    "MPBC": ("pbc", "pbc", "vdd", "vdd"),
    "MNPK": ("pbk", "b0", "vss", "vss"),
    "MPKD": ("pbk", "pbk", "vdd", "vdd"),
    # bandgap legs and amplifier
    "MG1": ("a", "pbg", "vdd", "vdd"),
    "MG2": ("b", "pbg", "vdd", "vdd"),
    "MG3": ("nsi", "pbg", "vdd", "vdd"),
    "MA1": ("ox", "b", "ta", "vss"),
    "MA2": ("pbg", "a", "ta", "vss"),
    "ML1": ("ox", "ox", "vdd", "vdd"),
    "ML2": ("pbg", "ox", "vdd", "vdd"),
    "MSP": ("su", "pbp", "vdd", "vdd"),
    "MSN": ("su", "a", "vss", "vss"),
    "MSU": ("pbg", "su", "vss", "vss"),
    # V0's current, sunk at the driven base
    "MNS0C": ("nsi", "nsi", "ns", "vss"),
    "MNS0": ("ns", "ns", "vss", "vss"),
    "MNS1": ("s1", "ns", "vss", "vss"),
    "MNS1C": ("b1", "nsi", "s1", "vss"),
    # pair loads and clamp
    "MPX": ("cx", "cx", "vdd", "vdd"),
    "MPY": ("cy", "cy", "vdd", "vdd"),
    "MKA": ("pa", "cx", "vdd", "vdd"),
    "MKAC": ("s", "pbk", "pa", "vdd"),
    "MKB": ("pb", "cx", "vdd", "vdd"),
    "MKBC": ("o", "pbk", "pb", "vdd"),
    "MGA": ("vss", "vg", "pa", "vdd"),
    "MGB": ("vss", "vg", "pb", "vdd"),
    "MCS": ("vg", "s", "vss", "vss"),
    "MCL": ("vg", "pbp", "vdd", "vdd"),
    # outputs
    "MNO": ("o", "o", "vss", "vss"),
    "MN2": ("n2", "o", "vss", "vss"),
    "MN2C": ("iexp2", "nbc", "n2", "vss"),
    "MNP": ("np", "o", "vss", "vss"),
    "MNPC": ("po", "nbc", "np", "vss"),
    "MPO": ("po", "po", "vdd", "vdd"),
    "MP1": ("p1", "po", "vdd", "vdd"),
    "MP1C": ("iexp1", "pbc", "p1", "vdd"),
}

# collector, base, emitter, substrate: Q1 against eight times as many Q2, QS against twice as many QB
Q2_UNITS = [f"{letter}{number}" for letter in "ABCDEFGH" for number in (1, 2)]
QS_UNITS = ["A", "B"]
QB_UNITS = ["A", "B", "C", "D"]
CTRL_HBTS = {
    **{f"Q1{unit}": ("a", "a", "vss", "vss") for unit in "AB"},
    **{f"Q2{unit}": ("c", "c", "vss", "vss") for unit in Q2_UNITS},
    **{f"QS{unit}": ("cx", "b1", "e", "vss") for unit in QS_UNITS},
    **{f"QB{unit}": ("cy", "b2", "e", "vss") for unit in QB_UNITS},
}

# terminal 1, terminal 2, substrate
CTRL_RESISTORS = {
    "R0": ("b", "c", "vss"),
    "R1A": ("a", "vss", "vss"),
    "R1B": ("b", "vss", "vss"),
    "RT1": ("vdd", "b1", "vss"),
    "RB1": ("b1", "vctrl", "vss"),
    "RT2": ("vdd", "b2", "vss"),
    "RB2": ("b2", "vss", "vss"),
}

# top plate, bottom plate
CTRL_CAPACITORS = {"CG": ("pbg", "vdd"), "CM": ("s", "vg")}

CELLS = {"vga_quad": QUAD_NETS, "vga_core": CORE_NETS, "vga_ctrl": CTRL_NETS}


class EmitError(ValueError):
    pass


def _um(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return f"{text}u"


def render(cell, sizes_path):
    if cell not in CELLS:
        raise EmitError(f"no template for cell '{cell}' (known: {', '.join(sorted(CELLS))})")
    if cell == "vga_core":
        return _render_core(sizes_path)
    if cell == "vga_ctrl":
        return _render_ctrl(sizes_path)
    data = sizes_mod.load(sizes_path)
    if data["cell"] != cell:
        raise EmitError(f"{sizes_path}: sizes are for '{data['cell']}', not '{cell}'")
    nets = CELLS[cell]
    _same_names(sizes_path, cell, "devices", nets, data["devices"])
    rows = [(name, data["devices"][name], *nets[name]) for name in nets]
    return _environment().get_template(f"{cell}.spice.j2").render(
        devices=rows, um=_um, sizes_path=_shown(sizes_path))


def _environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def _same_names(sizes_path, cell, what, wanted, given):
    missing = sorted(set(wanted) - set(given))
    extra = sorted(set(given) - set(wanted))
    if missing or extra:
        raise EmitError(f"{sizes_path}: {what} differ from {cell}'s circuit (missing {missing}, unknown {extra})")


def _render_core(sizes_path):
    data = sizes_mod.load_core(sizes_path)
    if data["cell"] != "vga_core":
        raise EmitError(f"{sizes_path}: sizes are for '{data['cell']}', not 'vga_core'")
    _same_names(sizes_path, "vga_core", "devices", CORE_NETS, data["devices"])
    _same_names(sizes_path, "vga_core", "resistors", CORE_RESISTORS, data["resistors"])
    _same_names(sizes_path, "vga_core", "capacitors", CORE_CAPACITORS, data["capacitors"])
    _same_names(sizes_path, "vga_core", "subcells", CORE_SUBCELLS, data["subcells"])
    for name, (cell, _) in CORE_SUBCELLS.items():
        if data["subcells"][name]["cell"] != cell:
            raise EmitError(f"{sizes_path}: subcells.{name} is '{data['subcells'][name]['cell']}', not '{cell}'")
    devices = [(name, data["devices"][name], *CORE_NETS[name]) for name in CORE_NETS]
    resistors = [(name, data["resistors"][name], *CORE_RESISTORS[name]) for name in CORE_RESISTORS]
    capacitors = [(name, data["capacitors"][name], *CORE_CAPACITORS[name]) for name in CORE_CAPACITORS]
    subcells = [(name, cell, " ".join(nets)) for name, (cell, nets) in CORE_SUBCELLS.items()]
    return _environment().get_template("vga_core.spice.j2").render(
        devices=devices, resistors=resistors, capacitors=capacitors, subcells=subcells, um=_um,
        sizes_path=_shown(sizes_path))


def _render_ctrl(sizes_path):
    data = sizes_mod.load_ctrl(sizes_path)
    if data["cell"] != "vga_ctrl":
        raise EmitError(f"{sizes_path}: sizes are for '{data['cell']}', not 'vga_ctrl'")
    groups = (("devices", CTRL_NETS), ("hbts", CTRL_HBTS), ("resistors", CTRL_RESISTORS), ("capacitors", CTRL_CAPACITORS))
    for group, nets in groups:
        _same_names(sizes_path, "vga_ctrl", group, nets, data[group])
    rows = {group: [(name, data[group][name], *nets[name]) for name in nets] for group, nets in groups}
    return _environment().get_template("vga_ctrl.spice.j2").render(um=_um, sizes_path=_shown(sizes_path), **rows)


def _shown(path):
    """Name the sizes file relative to the project root, so that the generated header is the same in every checkout."""
    path = Path(path).resolve()
    try:
        return path.relative_to(ROOT).as_posix()
    except ValueError:
        return path.as_posix()


def write(cell, sizes_path, out_path):
    """Replace out_path in one step, so that a failure leaves the old file whole."""
    text = render(cell, sizes_path)
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=out_path.parent, prefix=f".{out_path.name}.")
    try:
        with os.fdopen(fd, "w") as fh:
            fh.write(text)
        os.replace(tmp, out_path)
    except BaseException:
        os.unlink(tmp)
        raise
    return out_path
