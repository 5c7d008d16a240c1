import argparse
import re
import sys

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnum]?)(?:f)?$", re.I)


class InputError(Exception):
    pass


def farads(word, where):
    match = VALUE.match(word)
    if not match or match.group(2).lower() == "meg":
        raise InputError(f"{where}: '{word}' is not a capacitance")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def base(net):
    return net.split("__", 1)[0]


def read_caps(path):
    """Every wiring capacitor of an extracted netlist as (net, net, farads), pieces folded onto their nets."""
    try:
        with open(path) as fh:
            lines = fh.read().splitlines()
    except OSError as err:
        raise InputError(f"cannot read {path}: {err.strerror}") from None
    caps = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise InputError(f"{path}:{number}: a capacitor needs two nets and a value: '{line.strip()}'")
        caps.append((base(words[1]), base(words[2]), farads(words[3], f"{path}:{number}")))
    if not caps:
        raise InputError(f"{path}: no capacitors, so not an extracted netlist with parasitics")
    return caps


def net_caps(caps, nets):
    """Wiring capacitance of each net to everything else: its capacitors to ground and its couplings in full."""
    total = {net: 0.0 for net in nets}
    seen = {net: False for net in nets}
    for a, b, c in caps:
        for net in nets:
            if net in (a, b):
                seen[net] = True
                if a != b:
                    total[net] += c
    missing = [net for net in nets if not seen[net]]
    if missing:
        raise InputError(f"no capacitor touches {', '.join(missing)}")
    return total


def main(argv=None):
    ap = argparse.ArgumentParser(description="Wiring capacitance of named nets in an extracted netlist.")
    ap.add_argument("netlist")
    ap.add_argument("nets", nargs="+")
    args = ap.parse_args(argv)
    try:
        caps = read_caps(args.netlist)
        per_net = net_caps(caps, args.nets)
    except InputError as err:
        print(f"net_caps: ERROR {err}", file=sys.stderr)
        return 2
    for net, c in per_net.items():
        print(f"wiring_{net}_ff = {c * 1e15:.2f}")
    print(f"wiring_total_ff = {sum(c for _, _, c in caps) * 1e15:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
