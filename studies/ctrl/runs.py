import json
import math
import re
import shutil
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))
from katis import emit, gmid, size_ctrl, spec  # noqa: E402

LIMITS = ROOT / "signoff" / "vga.limits.toml"
PORTS = ROOT / "benches" / "ctrl_ports.csv"
CELLS = ("vga_quad", "vga_core", "vga_ctrl")
NETLIST = ROOT / "cells" / "vga_ctrl.spice"
CORE_CONDITIONS = ("vcm_v", "ibias_ua", "tail_ratio", "i_b_ua", "i_l_ua")
CTRL_CONDITIONS = ("ibias_ua",)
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
    found = size_ctrl.corners(LIMITS)
    for name, corner in spec.locked(LIMITS, Invalid).corners.items():
        cl = corner["params"].get("cl")
        if isinstance(cl, bool) or not isinstance(cl, (int, float)) or not cl > 0:
            raise Invalid(f"{LIMITS}: corner {name} has cl {cl!r}, not a positive number")
        found[name]["cl"] = float(cl)
    return found


def sizes_path(out, cell):
    return out / "design" / f"{cell}.sizes.json"


def conditions(path, keys):
    try:
        found = json.loads(path.read_text())["conditions"]
    except OSError as error:
        raise Invalid(f"can't read {path}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError):
        raise Invalid(f"{path} holds no conditions") from None
    values = {}
    for key in keys:
        value = found.get(key) if isinstance(found, dict) else None
        if value is None:
            raise Invalid(f"{path} has no conditions.{key}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not (math.isfinite(value) and value > 0):
            raise Invalid(f"{path}: conditions.{key} is {value!r}, not a positive number")
        values[key] = float(value)
    return values


def sizes_lines(core, ctrl):
    return "\n".join([
        f".param ibias = {core['ibias_ua']:g}u ctrl_ibias = {ctrl['ibias_ua']:g}u vcm = {core['vcm_v']:g}",
        f".param tail_ratio = {core['tail_ratio']:g} i_b = {core['i_b_ua']:g}u i_l = {core['i_l_ua']:g}u",
        "",
    ])


# the study freezes the netlists and the sizes that the runs and the tables share
def freeze(out):
    for cell in CELLS:
        for source, target in ((ROOT / "cells" / f"{cell}.spice", out / "cells" / f"{cell}.spice"),
                               (ROOT / "design" / f"{cell}.sizes.json", sizes_path(out, cell))):
            if not source.is_file():
                raise Invalid(f"{source} is missing")
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(source, target)


# the emitter names the sizes file it read in a comment, which differs for the frozen copy
def netlist_lines(text):
    return [line for line in text.splitlines() if not line.startswith("*")]


def stale_cells(out):
    stale = []
    for cell in CELLS:
        try:
            fresh = emit.render(cell, sizes_path(out, cell))
        except (emit.EmitError, OSError, KeyError, TypeError, ValueError) as error:
            stale.append(f"{cell} (katis emit fails on its sizes: {error})")
            continue
        if netlist_lines(fresh) != netlist_lines((out / "cells" / f"{cell}.spice").read_text()):
            stale.append(f"{cell} (cells/{cell}.spice is not what design/{cell}.sizes.json emits)")
    return stale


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
        f".param vdd = {corner['vdd']:g} cl = {corner['cl']:g}",
        f".param vctrl_lo = {corner['vctrl_lo']:g} vctrl_hi = {corner['vctrl_hi']:g} vctrl_n = {corner['vctrl_n']}",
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


def prepare(folder, corner, decks, ports, kit, sizes):
    folder.mkdir(parents=True)
    (folder / "corner.inc").write_text(header(corner, kit / "models"))
    (folder / "sizes.inc").write_text(sizes)
    if ports is not None:
        (folder / "ports.inc").write_text(ports)
    shutil.copy(kit / ".spiceinit", folder / ".spiceinit")
    for deck in decks:
        shutil.copy(HERE / deck, folder / deck)


def lay_out(out):
    kit = gmid.models_folder(gmid.KIT)
    freeze(out)
    check_hbt(out / "cells" / "vga_ctrl.spice")
    sizes = sizes_lines(conditions(sizes_path(out, "vga_core"), CORE_CONDITIONS),
                        conditions(sizes_path(out, "vga_ctrl"), CTRL_CONDITIONS))
    for note in stale_cells(out):
        print(f"runs.py: note: {note}; the study runs the netlist as it is", file=sys.stderr)
    locked = corners()
    ports = read_ports(PORTS, locked)
    for name, corner in locked.items():
        for half in ("lower", "upper"):
            prepare(out / "drive_core" / f"{name}_{half}", corner, ["drive_core.sp"], None, kit, sizes)
        prepare(out / "clamp_finding" / name, corner, ["ctrl_alone.sp"], step_ports(ports[name]), kit, sizes)
    for name, corner in crossings(locked).items():
        prepare(out / "crossings" / name, corner, ["ctrl_alone.sp"], step_ports(ports[corner["ports_from"]]), kit, sizes)
    for name in STEP_CORNERS:
        prepare(out / "ctrl_step" / name, locked[name], ["ctrl_step.sp", "ctrl_step_back.sp"], top_ports(ports[name]),
                kit, sizes)


# The lower steps start from the generator's nodes at the bottom step, the top step and VDD from its
# nodes at VDD, as ctrl_alone.sp prints them there. The seed keeps the nodes inside the devices too:
# without the HBTs' thermal nodes (xq1a.t and the like) Newton diverges at ss_lv_hot once the
# generator's ibias is above about 22 uA. A half without a seed is not run, and its folder says why.
def seed(out):
    nodes = re.compile(r"^xctrl\.([\w.]+) = (\S+)$", re.M)
    for name, corner in corners().items():
        log = out / "clamp_finding" / name / "ctrl_alone.log"
        text = log.read_text(errors="replace") if log.is_file() else ""
        parts = re.split(r"^seed_point = (\d+)$", text, flags=re.M)
        found = {int(point): nodes.findall(chunk) for point, chunk in zip(parts[1::2], parts[2::2])}
        n = corner["vctrl_n"]
        for half, at, first, last in (("lower", 1, 1, n - 1), ("upper", n + 2, n, n + 1)):
            folder = out / "drive_core" / f"{name}_{half}"
            try:
                voltages = {node: float(value) for node, value in found.get(at, [])}
            except ValueError:
                voltages = {}
            if not voltages or not all(map(math.isfinite, voltages.values())):
                reason = f"clamp_finding at {name} gives no seed at point {at}"
                (folder / "not_run").write_text(reason + "\n")
                print(f"runs.py: {reason}; drive_core {name}_{half} is not run", file=sys.stderr)
                continue
            lines = [".nodeset", *(f"+ v(xctrl.{node})={value:.6g}" for node, value in voltages.items()),
                     f".csparam first_point = {first}", f".csparam last_point = {last}"]
            (folder / "seed.inc").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    steps = {"lay_out": lay_out, "seed": seed}
    try:
        if len(sys.argv) != 3 or sys.argv[1] not in steps:
            raise Invalid(f"usage: runs.py {{{','.join(steps)}}} OUT")
        steps[sys.argv[1]](Path(sys.argv[2]))
    except (Invalid, size_ctrl.SizeError, gmid.TableError, OSError) as error:
        print(f"runs.py: {error}", file=sys.stderr)
        sys.exit(2)
