import math
import re
import sys
from pathlib import Path

import mc_probe
from mc_probe import Invalid, INSTANCE, LOADS, base, described, fingers, least_lines

HERE = Path(__file__).resolve().parent
DECKS = {name: HERE / f"{name}.sp" for name in ("tailref", "tailref_loop", "tailref_step")}
PROBES = "* device probes"
SAVES = "* device saves"
LOAD_SAVES = "* load saves"
LOAD_PROBES = "* load probes"
REFERENCE_PROBES = "* reference probes"
STEPS = 9
SHARES = ("0.98", "1.02")
CONDITIONS = "* tail conditions"

# drain, gate, source: summed over fingers
SUMMED = {
    "i_t1": ("t1", "gt1", "vss"),
    "i_t2": ("t2", "gt2", "vss"),
    "i_r1": ("iexp1", "gt1", "vss"),
    "i_r2": ("iexp2", "gt2", "vss"),
    "i_l": mc_probe.PROBED["i_l"],
    "i_6b": ("fn", "vbp1", "vdd"),
    "i_6l": ("fn", "vbl", "vdd"),
    "i_f1": ("iexp1", "vbp2", "xt1"),
    "i_f2": ("iexp2", "vbp2", "xt2"),
}
# drain, gate, source: one finger's saturation margin
SINGLE = {
    "mat1_sat": ("sa1", "vbp1", "vdd"),
    "mat2_sat": ("sa2", "vbp1", "vdd"),
    "mptc1_sat": ("iexp1", "vbp2", "xt1"),
    "mptc2_sat": ("iexp2", "vbp2", "xt2"),
    "mt1_sat": ("t1", "gt1", "vss"),
    "mt2_sat": ("t2", "gt2", "vss"),
}
# the loop is broken at the gates of MAS1 and MAS2, where the deck injects in series
BREAKS = {"brks1": ("na1", "iexp1", "sa1"), "brks2": ("na2", "iexp2", "sa2")}

STEP_KEYS = ("vctrl", "il_ua", "fold_share_pct", "tail1_err_pct", "tail2_err_pct", "ref1_ua", "ref2_ua", "port1_v", "port2_v",
             "node1_v", "node2_v", "mat1_sat_v", "mat2_sat_v", "mptc1_sat_v", "mptc2_sat_v", "mt1_sat_v", "mt2_sat_v",
             "m9_sat_v", "m10_sat_v")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURES = ("tail_fold_share_pct", "tail_fold_signed_pct", "tail1_err_pct", "tail2_err_pct", "il_min_ua", "il_max_ua",
           "port1_min_v", "port1_max_v", "port2_min_v", "port2_max_v", "mat_sat_min_mv", "mptc_sat_min_mv", "mt_sat_min_mv", "load_sat_min_mv",
           "il_share_lo_ua", "il_share_hi_ua", "il_budget_err_ua", "il_exp2_sens_ua", "il_exp2_hand_ua", "tailref_loop_dc_db", "tailref_unity_min_mhz",
           "tailref_unity_max_mhz", "tailref_phase_margin_deg", "tailref_step_pct", "tail2_vdd_ua", "port2_vdd_v")


def chosen(found, nets, what):
    picked = fingers(found, *nets)
    if not picked:
        raise Invalid(f"no MOS device in {mc_probe.CELL} has {described(nets)}, so {what} has no fingers")
    return picked


def probe_lines(found):
    lines = []
    for current, nets in SUMMED.items():
        lines.append(f"let {current} = 0")
        lines += [f"let {current} = {current} + @n.{INSTANCE}.{device.name}.n{device.model}[ids]"
                  for device in chosen(found, nets, current)]
    for margin, nets in SINGLE.items():
        device = chosen(found, nets, margin)[0]
        lines.append(f"let {margin} = @n.{INSTANCE}.{device.name}.n{device.model}[vsat]")
    for load, nets in LOADS.items():
        lines += least_lines(f"{load}_sat", chosen(found, nets, f"{load}_sat"))
    return lines


def reference_lines(found):
    picked = chosen(found, SUMMED["i_r2"], "i_r2")
    return ["let i_r2 = 0"] + [f"let i_r2 = i_r2 + @n.{INSTANCE}.{device.name}.n{device.model}[ids]" for device in picked]


def load_lines(found):
    picked = chosen(found, SUMMED["i_l"], "i_l")
    saves = [f"save @n.{INSTANCE}.{device.name}.n{device.model}[ids]" for device in picked]
    sums = ["let i_l = 0"] + [f"let i_l = i_l + @n.{INSTANCE}.{device.name}.n{device.model}[ids]" for device in picked]
    return saves, sums


def finger_names(found):
    return {tail: chosen(found, SUMMED[f"i_t{tail}"], f"i_t{tail}")[0] for tail in (1, 2)}


def opened(text, found):
    """The netlist with the gate of every MAS finger moved onto a new port of its tail."""
    moved = {}
    for port, nets in BREAKS.items():
        for device in chosen(found, nets, port):
            moved[device.name] = port
    lines, inside = [], False
    for _, line in mc_probe.logical_lines(text):
        words = line.split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == mc_probe.CELL:
            inside = True
            line += " " + " ".join(BREAKS)
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0] in moved:
            words[2] = moved[words[0]]
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n"


def shorted(text):
    """The netlist with every resistor shorted: the extraction's wires, since the schematic has none.
    Each group of nodes joined by resistors becomes one node, named by a port where it holds one."""
    lines = mc_probe.logical_lines(text)
    ports = set()
    joined = {}

    def root(node):
        while joined.get(node, node) != node:
            node = joined[node]
        return node

    for number, line in lines:
        words = line.split()
        if words[0] == ".subckt":
            ports.update(words[2:])
        elif words[0].startswith("r"):
            if len(words) != 4:
                raise Invalid(f"line {number}: resistor {words[0]} is not two nodes and a value")
            first, second = sorted((root(words[1]), root(words[2])), key=lambda node: (node not in ports, "__" in node, node))
            if first != second:
                joined[second] = first
    kept = []
    for _, line in lines:
        words = line.split()
        if words[0].startswith("r"):
            continue
        if words[0][0] in "xc":
            words = [words[0]] + [root(word) if "=" not in word else word for word in words[1:]]
            if words[0].startswith("c") and words[1] == words[2]:
                continue
        kept.append(" ".join(words))
    return "\n".join(kept) + "\n"


def deck(template, name, header, netlist, replace):
    lines = template.splitlines()
    out = [lines[0], f'.include "{header}"', f'.include "{netlist}"']
    for line in lines[1:]:
        key = line.strip().lower()
        out += replace[key] if key in replace else [line]
    return "\n".join(out) + "\n"


def marks(template, name, wanted):
    for mark, count in wanted.items():
        found = sum(1 for line in template.splitlines() if line.strip().lower() == mark)
        if found != count:
            raise Invalid(f"{found} lines {mark!r} in {name}.sp, not {count}")


def run(name, text, folder):
    (folder / f"{name}.sp").write_text(text)
    return mc_probe.simulate_deck(name, folder)


def number(word, what):
    if not re.fullmatch(NUMBER, word) or not math.isfinite(float(word)):
        raise Invalid(f"{what} is {word!r}, not a finite number")
    return float(word)


def read_steps(text):
    steps = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "step":
            continue
        if len(words) != 2 + 2 * len(STEP_KEYS) or words[2::2] != list(STEP_KEYS):
            raise Invalid(f"the line {line.strip()!r} does not parse as a step")
        if not words[1].isdigit() or not 1 <= int(words[1]) <= STEPS:
            raise Invalid(f"step {words[1]}, not a whole number from 1 to {STEPS}")
        index = int(words[1])
        if index in steps:
            raise Invalid(f"step {index} repeats")
        steps[index] = {key: number(value, f"{key} of step {index}") for key, value in zip(words[2::2], words[3::2])}
    if sorted(steps) != list(range(1, STEPS + 1)):
        raise Invalid(f"steps {sorted(steps)} printed, not 1 to {STEPS}")
    return steps


BUDGET_KEYS = ("sources_ua", "feeders_ua", "ports_ua", "tails_ua", "il_ua")


def read_budget(text):
    """I_L by source at every step (fn side): the fold sources less N / 2 times the feeders, the
    ports and the tails' own error."""
    budget = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] != ["budget"]:
            continue
        if len(words) != 2 + 2 * len(BUDGET_KEYS) or words[2::2] != list(BUDGET_KEYS) or not words[1].isdigit():
            raise Invalid(f"the line {line.strip()!r} does not parse as a budget")
        index = int(words[1])
        if index in budget:
            raise Invalid(f"budget {index} repeats")
        budget[index] = {key: number(value, f"{key} of budget {index}") for key, value in zip(words[2::2], words[3::2])}
    if sorted(budget) != list(range(1, STEPS + 1)):
        raise Invalid(f"budgets {sorted(budget)} printed, not 1 to {STEPS}")
    return budget


def budget_error_ua(budget):
    """Greatest gap between the terms' sum and the load's current, over the steps."""
    return max(abs(sum(row[key] for key in BUDGET_KEYS[:-1]) - row["il_ua"]) for row in budget.values())


def read_shares(text):
    iexp2 = [line.split() for line in text.splitlines() if line.startswith("top iexp2_ua ")]
    if len(iexp2) != 1 or len(iexp2[0]) != 3:
        raise Invalid("the top step's I_EXP2 is not printed once")
    shares = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["share"]:
            if len(words) != 4 or words[2] != "il_ua" or words[1] not in SHARES or words[1] in shares:
                raise Invalid(f"the line {line.strip()!r} does not parse as a share")
            shares[words[1]] = number(words[3], f"il_ua at share {words[1]}")
    if sorted(shares) != sorted(SHARES):
        raise Invalid(f"I_L printed at shares {sorted(shares)}, not {list(SHARES)}")
    return number(iexp2[0][2], "iexp2_ua"), shares


def read_vdd(text):
    found = [line.split() for line in text.splitlines() if line.split()[:2] == ["vdd", "tail2_ua"]]
    if len(found) != 1 or len(found[0]) != 5 or found[0][3] != "port2_v":
        raise Invalid("the operating point at V_ctrl = VDD is not printed once as 'vdd tail2_ua I port2_v V'")
    return number(found[0][2], "tail2_ua at VDD"), number(found[0][4], "port2_v at VDD")


def read_loops(text):
    loops = {}
    pattern = re.compile(rf"loop (bottom|top) tail ([12]) dc_db (\S+) dc_re (\S+) unity_mhz (\S+) phase_deg (\S+)")
    for line in text.splitlines():
        if not line.startswith("loop "):
            continue
        match = pattern.fullmatch(line.strip())
        if not match:
            raise Invalid(f"the line {line.strip()!r} does not parse as a loop")
        key = (match[1], int(match[2]))
        if key in loops:
            raise Invalid(f"loop {key[0]} tail {key[1]} repeats")
        loops[key] = {name: number(match[index], f"{name} of loop {key[0]} tail {key[1]}")
                      for index, name in enumerate(("dc_db", "dc_re", "unity_mhz", "phase_deg"), 3)}
    if sorted(loops) != sorted((end, tail) for end in ("bottom", "top") for tail in (1, 2)):
        raise Invalid(f"loops {sorted(loops)} printed, not both tails at both end steps")
    return loops


def read_tran(text):
    found = {}
    pattern = re.compile(r"tran tail ([12]) before (\S+) after (\S+) least (\S+) most (\S+)")
    for line in text.splitlines():
        if not line.startswith("tran "):
            continue
        match = pattern.fullmatch(line.strip())
        if not match or int(match[1]) in found:
            raise Invalid(f"the line {line.strip()!r} does not parse as a step response, or repeats")
        found[int(match[1])] = {name: number(match[index], f"{name} of tail {match[1]}")
                                for index, name in enumerate(("before", "after", "least", "most"), 2)}
    if sorted(found) != [1, 2]:
        raise Invalid(f"step responses of tails {sorted(found)} printed, not 1 and 2")
    return found


def overshoot_pct(response):
    """How far the current runs past where it settles, in % of the step."""
    change = response["after"] - response["before"]
    if change == 0:
        raise Invalid("a tail's current does not move over the step")
    beyond = response["most"] - response["after"] if change > 0 else response["after"] - response["least"]
    return 100 * max(beyond, 0.0) / abs(change)


def worst(values):
    """The value of greatest magnitude, with its sign."""
    return max(values, key=abs)


def reduce(steps, iexp2_ua, shares, loops, responses, budget, vdd, tail_ratio):
    rows = list(steps.values())
    fold = worst([row["fold_share_pct"] for row in rows])
    hand = tail_ratio * iexp2_ua * (float(SHARES[1]) - float(SHARES[0])) / 2
    sens = shares[SHARES[1]] - shares[SHARES[0]]
    for (end, tail), loop in loops.items():
        if loop["dc_re"] <= 1:
            raise Invalid(f"loop {end} tail {tail}: the loop gain at dc is {loop['dc_re']:g}, not above 1 with negative feedback")
    values = {
        "tail_fold_share_pct": abs(fold),
        "tail_fold_signed_pct": fold,
        "tail1_err_pct": worst([row["tail1_err_pct"] for row in rows]),
        "tail2_err_pct": worst([row["tail2_err_pct"] for row in rows]),
        "il_min_ua": min(row["il_ua"] for row in rows),
        "il_max_ua": max(row["il_ua"] for row in rows),
        "port1_min_v": min(row["port1_v"] for row in rows),
        "port1_max_v": max(row["port1_v"] for row in rows),
        "port2_min_v": min(row["port2_v"] for row in rows),
        "port2_max_v": max(row["port2_v"] for row in rows),
        "mat_sat_min_mv": 1e3 * min(min(row["mat1_sat_v"], row["mat2_sat_v"]) for row in rows),
        "mptc_sat_min_mv": 1e3 * min(min(row["mptc1_sat_v"], row["mptc2_sat_v"]) for row in rows),
        "mt_sat_min_mv": 1e3 * min(min(row["mt1_sat_v"], row["mt2_sat_v"]) for row in rows),
        "load_sat_min_mv": 1e3 * min(min(row["m9_sat_v"], row["m10_sat_v"]) for row in rows),
        "il_share_lo_ua": shares[SHARES[0]],
        "il_share_hi_ua": shares[SHARES[1]],
        "il_budget_err_ua": budget_error_ua(budget),
        "il_exp2_sens_ua": sens,
        "il_exp2_hand_ua": hand,
        "tailref_loop_dc_db": min(loop["dc_db"] for loop in loops.values()),
        "tailref_unity_min_mhz": min(loop["unity_mhz"] for loop in loops.values()),
        "tailref_unity_max_mhz": max(loop["unity_mhz"] for loop in loops.values()),
        "tailref_phase_margin_deg": min(180 + loop["phase_deg"] for loop in loops.values()),
        "tailref_step_pct": max(overshoot_pct(response) for response in responses.values()),
        "tail2_vdd_ua": vdd[0],
        "port2_vdd_v": vdd[1],
    }
    return values


def main():
    try:
        folder, header, netlist = (mc_probe.setting(name) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        try:
            text = netlist.read_text(errors="replace")
        except OSError as error:
            raise Invalid(f"can't read {netlist}: {error.strerror}") from None
        templates = {name: path.read_text() for name, path in DECKS.items()}
        marks(templates["tailref"], "tailref", {PROBES: 1, LOAD_SAVES: 1, LOAD_PROBES: 2, REFERENCE_PROBES: 1, CONDITIONS: 1})
        tail_ratio = mc_probe.conditions()[2]
        marks(templates["tailref_step"], "tailref_step", {PROBES: 1, SAVES: 1})
        try:
            found = mc_probe.devices(text)
            probes = probe_lines(found)
            load_saves, load_sums = load_lines(found)
            reference = reference_lines(found)
            tails = finger_names(found)
            broken = opened(text, found)
        except Invalid as error:
            raise Invalid(f"{netlist}: {error}") from None
        (folder / "tailref_open.spice").write_text(broken)
        (folder / "tailref_short.spice").write_text(shorted(text))
        saves = [f"save @n.{INSTANCE}.{tails[tail].name}.n{tails[tail].model}[ids]" for tail in (1, 2)]
        named = [f"let finger{tail} = @n.{INSTANCE}.{tails[tail].name}.n{tails[tail].model}[ids]" for tail in (1, 2)]
        header, netlist = header.resolve(), netlist.resolve()
        printed = run("tailref", deck(templates["tailref"], "tailref", header, netlist,
                                       {PROBES: probes, LOAD_SAVES: load_saves, LOAD_PROBES: load_sums,
                                        REFERENCE_PROBES: reference, CONDITIONS: mc_probe.condition_lines()}), folder)
        steps = read_steps(printed)
        iexp2_ua, shares = read_shares(printed)
        vdd = read_vdd(printed)
        loops = read_loops(run("tailref_loop", deck(templates["tailref_loop"], "tailref_loop", header,
                                                    folder / "tailref_open.spice", {}), folder))
        responses = read_tran(run("tailref_step", deck(templates["tailref_step"], "tailref_step", header,
                                                       folder / "tailref_short.spice",
                                                       {SAVES: saves, PROBES: named}), folder))
        values = reduce(steps, iexp2_ua, shares, loops, responses, read_budget(printed), vdd, tail_ratio)
    except Invalid as error:
        print(f"tailref_probe: {error}", file=sys.stderr)
        return 2

    sys.stdout.write("".join(f"{name} = {values[name]:.6g}\n" for name in FIGURES))
    return 0


if __name__ == "__main__":
    sys.exit(main())
