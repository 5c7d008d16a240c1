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

CELLS = {"vga_quad": QUAD_NETS}


class EmitError(ValueError):
    pass


def _um(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return f"{text}u"


def render(cell, sizes_path):
    if cell not in CELLS:
        raise EmitError(f"no template for cell '{cell}' (known: {', '.join(sorted(CELLS))})")
    data = sizes_mod.load(sizes_path)
    if data["cell"] != cell:
        raise EmitError(f"{sizes_path}: sizes are for '{data['cell']}', not '{cell}'")
    nets = CELLS[cell]
    missing = sorted(set(nets) - set(data["devices"]))
    extra = sorted(set(data["devices"]) - set(nets))
    if missing or extra:
        raise EmitError(f"{sizes_path}: devices differ from {cell}'s circuit (missing {missing}, unknown {extra})")
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    rows = [(name, data["devices"][name], *nets[name]) for name in nets]
    return env.get_template(f"{cell}.spice.j2").render(
        devices=rows, um=_um, sizes_path=_shown(sizes_path))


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
