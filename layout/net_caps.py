import argparse
import sys

from katis.parasitics import InputError, net_caps, read_caps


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
