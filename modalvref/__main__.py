import argparse
import sys
from pathlib import Path

from . import RECORD, ROOT, netlist, record
from .layout.gds import LayoutError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="modalvref")
    parser.add_argument("--record", default=str(RECORD))
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("netlist", help="write netlists/{cell}.spice from the record").add_argument("--out", default=str(ROOT / "netlists"))
    commands.add_parser("layout", help="build build/gds/{cell}.gds from the record").add_argument("--out", default=str(ROOT / "build" / "gds"))
    ring = commands.add_parser("ringcheck", help="check the guard rings of a built layout")
    ring.add_argument("--gds", required=True)
    ring.add_argument("--cell", required=True)
    args = parser.parse_args(argv)

    try:
        sizing = record.load(args.record)
        if args.command == "netlist":
            for path in netlist.write(sizing, args.out):
                print(f"wrote {path}")
        elif args.command == "layout":
            from .layout import pnp_array
            path = pnp_array.build(sizing, Path(args.out) / f"{pnp_array.CELL}.gds")
            print(f"wrote {path}")
        elif args.command == "ringcheck":
            from .checks import guard_ring
            faults = guard_ring.check(args.gds, args.cell, sizing)
            for fault in faults:
                print(f"ringcheck: {fault}")
            if faults:
                return 1
            print(f"ringcheck: every ring of {args.cell} is present, closed and contacted")
    except (record.RecordError, LayoutError) as error:
        print(f"modalvref: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
