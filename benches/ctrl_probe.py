import math
import sys
from collections import namedtuple
from pathlib import Path

import mc_probe
from mc_probe import Invalid
from tailref_probe import deck, marks, number, run, worst

HERE = Path(__file__).resolve().parent
DECK = HERE / "ctrl.sp"
PORTS = HERE / "ctrl_ports.csv"
CELL = "vga_ctrl"
INSTANCE = "xctrl"
CELL_PORTS = ("vdd", "vss", "vctrl", "ibias", "iexp1", "iexp2")
BENCH_NETS = {"vss": "0"}
HBT_MODEL = "npn13g2"
PORT_VOLTAGES = "* port voltages"
TRANSISTOR_VOLTAGES = "* transistor voltages"
PORT_COLUMNS = ("corner", "step", "vctrl_v", "port1_v", "port2_v")

STEPS = 9
ZERO, SUPPLY, AGAIN = STEPS + 1, STEPS + 2, STEPS + 3
POINT_KEYS = ("vctrl", "iexp1_ua", "iexp2_ua", "idd_ua")
CURRENTS = ("iexp1_ua", "iexp2_ua")
CLAMP_RISE = 0.01
VCTRL_TOLERANCE_V = 1e-6
FIGURES = ("span_db", "match_pct", "match_signed_pct", "overdrive_pct", "vce_max_v", "idd_ua", "clamp_step",
           "iexp_lo_ua", "iexp_hi_ua", "iexp_vdd_ua", "chip_redraw_na")

Transistor = namedtuple("Transistor", "name collector base emitter")


def label(index):
    return {ZERO: "V_ctrl = 0", SUPPLY: "V_ctrl = VDD", AGAIN: "step 1 again"}.get(index, f"step {index}")


# netlist
def transistors(text):
    for line_number, line in mc_probe.logical_lines(text):
        words = line.split()
        ports = tuple(word for word in words[2:] if "=" not in word)
        if words[:2] == [".subckt", CELL] and ports != CELL_PORTS:
            raise Invalid(f"line {line_number}: {CELL} has ports {' '.join(ports)}, not {' '.join(CELL_PORTS)} as the deck wires them")
    found = [Transistor(device.name, device.drain, device.gate, device.source)
             for device in mc_probe.devices(text, CELL, models=(HBT_MODEL,), terminals="c b e bn")]
    if not found:
        raise Invalid(f"no npn13G2 in {CELL}")
    return found


def node(net):
    if net in CELL_PORTS:
        return BENCH_NETS.get(net, f"v({net})")
    return f"v({INSTANCE}.{net})"


def voltage_lines(found):
    lines = [f"  let vce{index} = {node(device.collector)} - {node(device.emitter)}" for index, device in enumerate(found, 1)]
    pairs = " ".join(f"{device.name} $&vce{index}" for index, device in enumerate(found, 1))
    return lines + [f'  echo "vce $k {pairs}"']


# port voltages
def read_ports(text, corner):
    rows = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not rows or tuple(rows[0].split(",")) != PORT_COLUMNS:
        raise Invalid(f"{PORTS.name} does not start with the columns {','.join(PORT_COLUMNS)}")
    steps = {}
    for row in rows[1:]:
        cells = row.split(",")
        if len(cells) != len(PORT_COLUMNS):
            raise Invalid(f"the row {row!r} of {PORTS.name} has {len(cells)} cells, not {len(PORT_COLUMNS)}")
        if cells[0] != corner:
            continue
        if not cells[1].isdigit() or not 1 <= int(cells[1]) <= STEPS:
            raise Invalid(f"{PORTS.name} has step {cells[1]!r} at {corner}, not a whole number from 1 to {STEPS}")
        step = int(cells[1])
        if step in steps:
            raise Invalid(f"{PORTS.name} has step {step} at {corner} twice")
        steps[step] = {column: number(value, f"{column} of step {step} at {corner} in {PORTS.name}")
                       for column, value in zip(PORT_COLUMNS[2:], cells[2:])}
    if not steps:
        raise Invalid(f"corner {corner} is not in {PORTS.name}; write it with scripts/ctrl_ports.py from a tailref run that has it")
    if sorted(steps) != list(range(1, STEPS + 1)):
        raise Invalid(f"{PORTS.name} has steps {sorted(steps)} at {corner}, not 1 to {STEPS}")
    return steps


def port_lines(steps):
    # at V_ctrl = 0 the ports take step 1's voltages, and at V_ctrl = VDD step 9's
    order = [*range(1, STEPS + 1), 1, STEPS, 1]
    return [f"compose {port} values " + " ".join(f"{steps[step][port]:.9g}" for step in order) for port in ("port1_v", "port2_v")]


# printed lines
def read_points(text):
    points = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] != ["point"]:
            continue
        if len(words) != 2 + 2 * len(POINT_KEYS) or words[2::2] != list(POINT_KEYS) or not words[1].isdigit():
            raise Invalid(f"the line {line.strip()!r} does not parse as a point")
        index = int(words[1])
        if not 1 <= index <= AGAIN:
            raise Invalid(f"point {index}, not a whole number from 1 to {AGAIN}")
        if index in points:
            raise Invalid(f"point {index} repeats")
        points[index] = {key: number(value, f"{key} at {label(index)}") for key, value in zip(words[2::2], words[3::2])}
    if sorted(points) != list(range(1, AGAIN + 1)):
        raise Invalid(f"points {sorted(points)} printed, not 1 to {AGAIN}")
    return points


def read_voltages(text, found):
    names = [device.name for device in found]
    voltages = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] != ["vce"]:
            continue
        if len(words) != 2 + 2 * len(names) or words[2::2] != names or not words[1].isdigit():
            raise Invalid(f"the line {line.strip()!r} does not parse as the V_CE of {', '.join(names)}")
        index = int(words[1])
        if index in voltages or not 1 <= index <= AGAIN:
            raise Invalid(f"V_CE at point {index} repeats or is out of range")
        voltages[index] = {name: number(value, f"V_CE of {name} at {label(index)}") for name, value in zip(words[2::2], words[3::2])}
    if sorted(voltages) != list(range(1, AGAIN + 1)):
        raise Invalid(f"V_CE printed at points {sorted(voltages)}, not 1 to {AGAIN}")
    return voltages


def check_steps(points, steps, corner):
    for step, row in steps.items():
        if abs(points[step]["vctrl"] - row["vctrl_v"]) > VCTRL_TOLERANCE_V:
            raise Invalid(f"step {step} ran at V_ctrl = {points[step]['vctrl']:g} V, but {PORTS.name} holds the ports "
                          f"of V_ctrl = {row['vctrl_v']:g} V there at {corner}")


# reductions
def reduce(points, voltages):
    steps = [points[step] for step in range(1, STEPS + 1)]
    bottom, top, supply = points[1], points[STEPS], points[SUPPLY]

    for index in (*range(1, STEPS + 1), SUPPLY):
        for current in CURRENTS:
            if points[index][current] <= 0:
                raise Invalid(f"{current} is {points[index][current]:g} at {label(index)}, not above zero, so no ratio can be taken")

    def rise(after, before):
        return after["iexp1_ua"] / before["iexp1_ua"] - 1

    # the point after step 9 is V_ctrl = VDD
    following = [*steps[1:], supply]
    clamp = next((step for step, (before, after) in enumerate(zip(steps, following), 1) if rise(after, before) < CLAMP_RISE), STEPS + 1)
    measured = [*range(1, STEPS + 1), ZERO, SUPPLY]
    signed = worst([row["iexp2_ua"] / row["iexp1_ua"] - 1 for row in steps])
    values = {
        "span_db": min(20 * math.log10(top[current] / bottom[current]) for current in CURRENTS),
        "match_pct": 100 * abs(signed),
        "match_signed_pct": 100 * signed,
        "overdrive_pct": 100 * max(supply[current] / top[current] - 1 for current in CURRENTS),
        "vce_max_v": max(max(voltages[index].values()) for index in measured),
        "idd_ua": max(points[index]["idd_ua"] for index in measured),
        "clamp_step": clamp,
        "iexp_lo_ua": min(bottom[current] for current in CURRENTS),
        "iexp_hi_ua": min(top[current] for current in CURRENTS),
        "iexp_vdd_ua": min(supply[current] for current in CURRENTS),
        "chip_redraw_na": 1e3 * abs(points[AGAIN]["iexp2_ua"] - bottom["iexp2_ua"]),
    }
    for name, value in values.items():
        if not math.isfinite(value):
            raise Invalid(f"{name} comes out as {value}, not a finite number")
    return values


def main():
    try:
        folder, header, netlist = (mc_probe.setting(name) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        corner = str(mc_probe.setting("SIGNOFF_CORNER"))
        try:
            text = netlist.read_text(errors="replace")
            table = PORTS.read_text()
        except OSError as error:
            raise Invalid(f"can't read {error.filename}: {error.strerror}") from None
        template = DECK.read_text()
        marks(template, "ctrl", {PORT_VOLTAGES: 1, TRANSISTOR_VOLTAGES: 1})
        steps = read_ports(table, corner)
        try:
            found = transistors(text)
        except Invalid as error:
            raise Invalid(f"{netlist}: {error}") from None
        printed = run("ctrl", deck(template, "ctrl", header.resolve(), netlist.resolve(),
                                   {PORT_VOLTAGES: port_lines(steps), TRANSISTOR_VOLTAGES: voltage_lines(found)}), folder)
        points = read_points(printed)
        check_steps(points, steps, corner)
        values = reduce(points, read_voltages(printed, found))
    except Invalid as error:
        print(f"ctrl_probe: {error}", file=sys.stderr)
        return 2

    sys.stdout.write("".join(f"{name} = {values[name]:.6g}\n" for name in FIGURES))
    return 0


if __name__ == "__main__":
    sys.exit(main())
