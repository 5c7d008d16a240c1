import re
import shutil
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))
from katis import gmid, size_ctrl  # noqa: E402

LIMITS = ROOT / "signoff" / "vga.limits.toml"
PORTS = ROOT / "benches" / "ctrl_ports.csv"
NETLIST = ROOT / "cells" / "vga_ctrl.spice"
PORT_COLUMNS = ("corner", "step", "vctrl_v", "port1_v", "port2_v")
STEP_CORNERS = ("ss_lv_cold", "ff_hv_hot")
PROBED_HBT = {("a", "vss"), ("c", "vss"), ("cx", "e"), ("cy", "e")}

# process, supply end, temperature end, res and cap, hbt
CROSSINGS = [
    ("ss", "lv", "cold", "bcs", "bcs"),
    ("ss", "lv", "cold", "bcs", "wcs"),
    ("ss", "lv", "cold", "wcs", "bcs"),
    ("ss", "hv", "cold", "wcs", "wcs"),
    ("ss", "hv", "cold", "bcs", "bcs"),
    ("ss", "lv", "hot", "bcs", "bcs"),
    ("ss", "hv", "hot", "wcs", "wcs"),
    ("ss", "hv", "hot", "bcs", "bcs"),
    ("ff", "lv", "hot", "wcs", "wcs"),
    ("ff", "lv", "hot", "bcs", "wcs"),
    ("ff", "lv", "cold", "bcs", "bcs"),
    ("ff", "lv", "cold", "wcs", "wcs"),
    ("ff", "hv", "hot", "wcs", "wcs"),
    ("ff", "hv", "hot", "wcs", "bcs"),
    ("ff", "hv", "hot", "bcs", "wcs"),
    ("ff", "hv", "cold", "wcs", "wcs"),
    ("sf", "lv", "cold", "wcs", "wcs"),
    ("sf", "hv", "hot", "bcs", "bcs"),
    ("sf", "lv", "hot", "wcs", "bcs"),
    ("sf", "hv", "cold", "bcs", "wcs"),
    ("fs", "lv", "hot", "bcs", "bcs"),
    ("fs", "hv", "cold", "wcs", "wcs"),
    ("fs", "lv", "cold", "bcs", "wcs"),
    ("fs", "hv", "hot", "wcs", "bcs"),
]


class Invalid(Exception):
    pass


def corners():
    return size_ctrl.corners(LIMITS)


def crossings(locked):
    supply = {"lv": min(c["vdd"] for c in locked.values()), "hv": max(c["vdd"] for c in locked.values())}
    temperature = {"cold": min(c["temp"] for c in locked.values()), "hot": max(c["temp"] for c in locked.values())}
    tt = locked["tt"]
    found = {}
    for process, supply_end, temperature_end, res, hbt in CROSSINGS:
        name = f"{process}_{supply_end}_{temperature_end}_res_{res}_hbt_{hbt}"
        corner = dict(tt, process=process, vdd=supply[supply_end], temp=temperature[temperature_end],
                      res=res, cap=res, hbt=hbt)
        same = [other for other, entry in locked.items()
                if all(entry[key] == corner[key] for key in ("process", "vdd", "temp", "res", "hbt"))]
        if same:
            raise Invalid(f"crossing {name} is the locked corner {same[0]}")
        if name in found:
            raise Invalid(f"crossing {name} is listed twice")
        found[name] = dict(corner, ports_from=nearest(corner, locked))
    return found


# the core's port voltages exist only at the locked corners, so a crossing borrows the nearest one's
def nearest(corner, locked):
    def distance(entry):
        return 4 * (entry["process"] != corner["process"]) + 2 * (entry["temp"] != corner["temp"]) + (entry["vdd"] != corner["vdd"])
    return min(locked, key=lambda name: distance(locked[name]))


def read_ports(path, locked):
    if not path.is_file():
        raise Invalid(f"{path} is missing; scripts/ctrl_ports.py writes it from a signoff run of tailref")
    rows = [line.split(",") for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not rows or tuple(rows[0]) != PORT_COLUMNS:
        raise Invalid(f"{path} does not start with the columns {','.join(PORT_COLUMNS)}")
    ports = {}
    for cells in rows[1:]:
        corner, step = cells[0], int(cells[1])
        ports.setdefault(corner, {})[step] = tuple(float(cell) for cell in cells[2:])
    for name, corner in locked.items():
        steps = ports.get(name, {})
        if sorted(steps) != list(range(1, corner["vctrl_n"] + 1)):
            raise Invalid(f"{path} has steps {sorted(steps)} at {name}, not 1 to {corner['vctrl_n']}")
        for step, (vctrl, _, _) in steps.items():
            want = corner["vctrl_lo"] + (corner["vctrl_hi"] - corner["vctrl_lo"]) * (step - 1) / (corner["vctrl_n"] - 1)
            if abs(vctrl - want) > 1e-6:
                raise Invalid(f"{path} holds step {step} at {name} at V_ctrl = {vctrl} V, not {want:.6g} V")
    return ports


# ctrl_alone.sp prints V_CE of these collector and emitter pairs only
def check_hbt(path=NETLIST):
    pairs = set()
    for line in path.read_text().splitlines():
        words = [word for word in line.split() if "=" not in word]
        if words and words[0].lower().startswith("x") and words[-1].lower() == "npn13g2":
            pairs.add((words[1], words[3]))
    if pairs != PROBED_HBT:
        raise Invalid(f"{path}: the npn13G2 collector and emitter pairs are {sorted(pairs)}, but ctrl_alone.sp "
                      f"prints V_CE of {sorted(PROBED_HBT)}")


def header(corner, models):
    return "\n".join([
        *size_ctrl.library_lines(models, corner),
        f".temp {corner['temp']:g}",
        f".param vdd = {corner['vdd']:g} vctrl_lo = {corner['vctrl_lo']:g} vctrl_hi = {corner['vctrl_hi']:g} vctrl_n = {corner['vctrl_n']}",
        "",
    ])


def step_ports(steps):
    lines = []
    for step, (_, port1, port2) in sorted(steps.items()):
        lines += [f".csparam port1_v_{step} = {port1:.9g}", f".csparam port2_v_{step} = {port2:.9g}"]
    return "\n".join(lines) + "\n"


def top_ports(steps):
    _, port1, port2 = steps[max(steps)]
    return f".param port1_v_top = {port1:.9g}\n.param port2_v_top = {port2:.9g}\n"


def prepare(folder, corner, decks, ports, kit):
    folder.mkdir(parents=True)
    (folder / "corner.inc").write_text(header(corner, kit / "models"))
    if ports is not None:
        (folder / "ports.inc").write_text(ports)
    shutil.copy(kit / ".spiceinit", folder / ".spiceinit")
    for deck in decks:
        shutil.copy(HERE / deck, folder / deck)


def lay_out(out):
    kit = gmid.models_folder(gmid.KIT)
    check_hbt()
    locked = corners()
    ports = read_ports(PORTS, locked)
    for name, corner in locked.items():
        for half in ("lower", "upper"):
            prepare(out / "drive_core" / f"{name}_{half}", corner, ["drive_core.sp"], None, kit)
        prepare(out / "clamp_finding" / name, corner, ["ctrl_alone.sp"], step_ports(ports[name]), kit)
    for name, corner in crossings(locked).items():
        prepare(out / "crossings" / name, corner, ["ctrl_alone.sp"], step_ports(ports[corner["ports_from"]]), kit)
    for name in STEP_CORNERS:
        prepare(out / "ctrl_step" / name, locked[name], ["ctrl_step.sp", "ctrl_step_back.sp"], top_ports(ports[name]), kit)


# The lower steps start from the generator's nodes at the bottom step, the top step and VDD from its
# nodes at VDD, as ctrl_alone.sp prints them there.
def seed(out):
    nodes = re.compile(r"^xctrl\.(\w+) = (\S+)$", re.M)
    for name, corner in corners().items():
        log = out / "clamp_finding" / name / "ctrl_alone.log"
        parts = re.split(r"^seed_point = (\d+)$", log.read_text(errors="replace"), flags=re.M)
        found = {int(point): nodes.findall(text) for point, text in zip(parts[1::2], parts[2::2])}
        n = corner["vctrl_n"]
        for half, at, first, last in (("lower", 1, 1, n - 1), ("upper", n + 2, n, n + 1)):
            if not found.get(at):
                raise Invalid(f"{log} prints no node voltages of xctrl at point {at}")
            lines = [".nodeset", *(f"+ v(xctrl.{node})={float(value):.6g}" for node, value in found[at]),
                     f".csparam first_point = {first}", f".csparam last_point = {last}"]
            (out / "drive_core" / f"{name}_{half}" / "seed.inc").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    steps = {"lay_out": lay_out, "seed": seed}
    try:
        if len(sys.argv) != 3 or sys.argv[1] not in steps:
            raise Invalid(f"usage: runs.py {{{','.join(steps)}}} OUT")
        steps[sys.argv[1]](Path(sys.argv[2]))
    except (Invalid, size_ctrl.SizeError, gmid.TableError) as error:
        print(f"runs.py: {error}", file=sys.stderr)
        sys.exit(2)
