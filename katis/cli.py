import argparse
import sys

from . import emit, sizes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="katis", description="Kit-Aware Transconductance and IIP3 Sizer")
    sub = parser.add_subparsers(dest="step", required=True)
    p_emit = sub.add_parser("emit", help="write a cell's schematic netlist from its sizes file")
    p_emit.add_argument("cell")
    p_emit.add_argument("--sizes", help="sizes file (default design/CELL.sizes.json)")
    p_emit.add_argument("--out", help="netlist to write (default cells/CELL.spice)")
    args = parser.parse_args(argv)
    if args.step == "emit":
        sizes_path = args.sizes or f"design/{args.cell}.sizes.json"
        out = args.out or f"cells/{args.cell}.spice"
        try:
            path = emit.write(args.cell, sizes_path, out)
        except (sizes.SizesError, emit.EmitError) as err:
            print(f"katis emit: {err}", file=sys.stderr)
            return 2
        print(f"katis emit: wrote {path} (Jinja2 path)")
        return 0
    return 2


if __name__ == "__main__":
    sys.exit(main())
