import json
import math
import os
import re
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

DECK = Path(__file__).resolve().parent / "mc.sp"
SIZES = Path(__file__).resolve().parent.parent / "design" / "vga_core.sizes.json"
CELL = "vga_core"
INSTANCE = "x1"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
PLACEHOLDER = "* finger currents"
REFERENCE_PLACEHOLDER = "* reference currents"
CASCODE_PLACEHOLDER = "* cascode margins"
CONDITIONS_PLACEHOLDER = "* tail conditions"
LOAD_PLACEHOLDER = "* load margins"
MARKS = {PLACEHOLDER: 1, REFERENCE_PLACEHOLDER: 1, CASCODE_PLACEHOLDER: 2, CONDITIONS_PLACEHOLDER: 1, LOAD_PLACEHOLDER: 2}
FIGURES = ("tail_net_pct", "tail_mismatch_pct", "il_ua", "cascode_lo_mv", "tail2_vdd_ua", "port2_vdd_v", "cascode_vdd_mv",
           "load_lo_mv", "load_vdd_mv")
PRINTED = FIGURES + ("load_sat_mv",)
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                           r"no such (vector|device|command)|unable to open|undefined parameter|too (few|many) parameters|"
                           r"is not a valid|could not find", re.I)

# drain, gate, source of the devices whose fingers are summed
PROBED = {
    "i_t1": ("t1", "gt1", "vss"),
    "i_t2": ("t2", "gt2", "vss"),
    # I_L is the cascode M8's current: the load M10 also carries the level shift's
    "i_l": ("voutp", "vbp2", "fn"),
}
REFERENCE = {"i_r2": ("iexp2", "gt2", "vss")}
# M7 and M8, whose least V_DS less V_DSAT over the fingers is the cascode's margin
CASCODES = (("voutn", "vbp2", "fp"), ("voutp", "vbp2", "fn"))
# M9 and M10, on the level shift's nodes g9 and g10
LOADS = {"m9": ("voutn", "g9", "vss"), "m10": ("voutp", "g10", "vss")}

Device = namedtuple("Device", "name drain gate source bulk model")


class Invalid(Exception):
    pass


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.sub(r"(\s\$|;|//).*", "", raw).strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise Invalid(f"line {number} continues nothing: {raw.strip()!r}")
            lines[-1][1] += " " + line[1:]
        else:
            lines.append([number, line])
    return [(number, re.sub(r"\s*=\s*", "=", line)) for number, line in lines]


def devices(text, cell=CELL, models=MOS_MODELS, terminals="d g s b"):
    found, opened, inside = [], 0, False
    for number, line in logical_lines(text):
        words = line.split()

        if words[0] == ".subckt":
            if inside:
                raise Invalid(f"line {number}: a .subckt opens inside {cell}")
            inside = len(words) > 1 and words[1] == cell
            opened += inside
        elif words[0] == ".ends":
            inside = False

        elif inside and words[0].startswith("x"):
            positional = [word for word in words if "=" not in word]
            if positional[-1] in models:
                if len(positional) != 6:
                    raise Invalid(f"line {number}: {words[0]} has {len(positional) - 2} nodes, not {terminals}")
                found.append(Device(*positional))

    if opened != 1:
        raise Invalid(f"{opened} definitions of .subckt {cell}, not one")
    if inside:
        raise Invalid(f".subckt {cell} has no .ends")
    return found


def base(net):
    return net.split("__", 1)[0]


def fingers(found, drain, gate, source):
    # drain and source of a symmetric device may come out of extraction either way round
    return [device for device in found if base(device.gate) == gate
            and sorted((base(device.drain), base(device.source))) == sorted((drain, source))]


def described(nets):
    return f"drain, gate and source on {', '.join(nets)}"


def probes(text, cell=CELL, probed=PROBED):
    found = devices(text, cell)
    lines = []
    for current, (drain, gate, source) in probed.items():
        chosen = fingers(found, drain, gate, source)
        if not chosen:
            raise Invalid(f"no MOS device in {cell} has {described((drain, gate, source))}, so {current} has no fingers")

        # psp103 reports ids positive whichever terminal acts as drain, so a swapped finger adds with the same sign
        lines.append(f"let {current} = 0")
        lines += [f"let {current} = {current} + @n.{INSTANCE}.{device.name}.n{device.model}[ids]" for device in chosen]
    return lines


def least_lines(name, chosen):
    # psp103's vsat is V_DS less V_DSAT, positive in saturation for either polarity
    lines = [f"let {name} = 10"]
    for device in chosen:
        lines += [f"let margin = @n.{INSTANCE}.{device.name}.n{device.model}[vsat]",
                  f"let {name} = {name} * ({name} le margin) + margin * ({name} gt margin)"]
    return lines


def margin_lines(text, name, group, what, cell=CELL):
    found = devices(text, cell)
    missing = [nets for nets in group if not fingers(found, *nets)]
    if missing:
        raise Invalid(f"no MOS device in {cell} has {described(missing[0])}, so {what} has no fingers")
    return least_lines(name, [device for nets in group for device in fingers(found, *nets)])


def cascode_lines(text, cell=CELL):
    return margin_lines(text, "cascode_margin", CASCODES, "the cascode", cell)


def load_lines(text, cell=CELL):
    return margin_lines(text, "load_margin", LOADS.values(), "the load", cell)


def condition_lines(path=SIZES):
    """I_B, I_L's target and the tail ratio of the committed core sizes, as .param lines."""
    i_b_ua, i_l_ua, ratio = conditions(path)
    return [f".param i_b = {i_b_ua:g}u", f".param i_l = {i_l_ua:g}u", f".param tail_ratio = {ratio}"]


def conditions(path=SIZES):
    """I_B and I_L in uA and the tail ratio of the committed core sizes."""
    try:
        found = json.loads(Path(path).read_text())["conditions"]
        i_b_ua, i_l_ua, ratio = float(found["i_b_ua"]), float(found["i_l_ua"]), found["tail_ratio"]
    except OSError as error:
        raise Invalid(f"can't read {path}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError) as error:
        raise Invalid(f"{path}: no conditions.i_b_ua, i_l_ua and tail_ratio ({error})") from None
    if isinstance(ratio, bool) or not isinstance(ratio, int):
        raise Invalid(f"{path}: tail ratio {ratio!r} is not a whole number")
    if not (math.isfinite(i_b_ua) and math.isfinite(i_l_ua)) or i_b_ua <= 0 or i_l_ua <= 0 or ratio <= 0:
        raise Invalid(f"{path}: I_B {i_b_ua} uA, I_L {i_l_ua} uA and tail ratio {ratio} must be positive")
    return i_b_ua, i_l_ua, ratio


def deck(template, header, netlist, replace):
    lines = template.splitlines()
    for mark, count in MARKS.items():
        found = sum(1 for line in lines if line.strip().lower() == mark)
        if found != count:
            raise Invalid(f"{found} lines {mark!r} in {DECK.name}, not {count}")
    out = [lines[0], f'.include "{header}"', f'.include "{netlist}"']
    for line in lines[1:]:
        out += replace.get(line.strip().lower(), [line])
    return "\n".join(out) + "\n"


def simulate(text, folder):
    (folder / "mc.sp").write_text(text)
    return simulate_deck("mc", folder)


def simulate_deck(name, folder):
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              env=os.environ | {"OMP_NUM_THREADS": "1"})
    except FileNotFoundError:
        raise Invalid("ngspice is not on PATH") from None
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)

    errors = [line.strip() for line in (done.stdout + done.stderr).splitlines() if NGSPICE_ERROR.search(line)]
    if errors or done.returncode != 0:
        raise Invalid(f"ngspice failed on {name}.sp (exit {done.returncode}): {(errors or ['no error line'])[0]}; see {folder / f'{name}.log'}")
    return done.stdout


def figures(text):
    printed = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match and match[1] in FIGURES:
            printed.setdefault(match[1], []).append(match[2])

    values = {}
    for name in FIGURES:
        if len(printed.get(name, [])) != 1:
            raise Invalid(f"ngspice printed {name} {len(printed.get(name, []))} times, not once")
        word = printed[name][0]
        if not NUMBER.fullmatch(word) or not math.isfinite(float(word)):
            raise Invalid(f"ngspice printed {name} = {word}, not a finite number")
        values[name] = word

    # the op at vctrl_lo and the op at V_ctrl = VDD
    values["load_sat_mv"] = min(values["load_lo_mv"], values["load_vdd_mv"], key=float)
    return values


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise Invalid(f"{name} is not set")
    return Path(value)


def main():
    try:
        folder, header, netlist = (setting(name) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        try:
            netlist_text = netlist.read_text(errors="replace")
        except OSError as error:
            raise Invalid(f"can't read {netlist}: {error.strerror}") from None
        try:
            replace = {PLACEHOLDER: probes(netlist_text), REFERENCE_PLACEHOLDER: probes(netlist_text, probed=REFERENCE),
                       CASCODE_PLACEHOLDER: cascode_lines(netlist_text), LOAD_PLACEHOLDER: load_lines(netlist_text)}
        except Invalid as error:
            raise Invalid(f"{netlist}: {error}") from None
        replace[CONDITIONS_PLACEHOLDER] = condition_lines()
        text = deck(DECK.read_text(), header.resolve(), netlist.resolve(), replace)
        values = figures(simulate(text, folder))
    except Invalid as error:
        print(f"mc_probe: {error}", file=sys.stderr)
        return 2

    sys.stdout.write("".join(f"{name} = {value}\n" for name, value in values.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
