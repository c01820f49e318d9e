import argparse
import sys
from pathlib import Path

from . import RECORD, ROOT, netlist, record, spice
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
    commands.add_parser("size", help="solve the recorded sizing on the kit tables at every corner and temperature")
    compare = commands.add_parser("compare", help="hold the predicted operating point against ngspice at tt and 27 C")
    compare.add_argument("--folder", default=str(ROOT / "build" / "compare"))
    commands.add_parser("paper", help="print the paper's Table I beside the recorded sizing")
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
        elif args.command in ("size", "compare", "paper"):
            return analysis(args.command, sizing, args)
    except (record.RecordError, LayoutError, spice.SpiceError) as error:
        print(f"modalvref: {error}", file=sys.stderr)
        return 2
    return 0


def analysis(command, sizing, args):
    from . import compare, paper, size, solver, tables
    try:
        kit = tables.load()
        if command == "size":
            ratios = sizing.ratios
            print(f"{sizing.path.name}: Ai = {ratios.ai:g}, n = {ratios.n:g}, m = {ratios.m:g}, r = {ratios.r:g}")
            points = solver.sweep(sizing, kit)
            lines, short = size.table(points)
            print("\n".join(lines))
            name, corner, temp, margin = size.worst(points)
            print(f"smallest margin: {name} {margin * 1e3:.1f} mV at {corner}, {temp:g} C")
            spans = size.drift(points)
            print("VREF span over 0, 27 and 100 C (mV): " + ", ".join(
                f"{corner} {'-' if span is None else f'{span:.1f}'}" for corner, span in spans.items()))
            typical = points["tt", 27.0]
            if isinstance(typical, Exception):
                print("weak-inversion screen at tt, 27 C: not computed, no operating point")
            else:
                slope, margin = size.weak_inversion(sizing, kit, typical)
                verdict = "passes" if margin > 0 else "fails"
                print(f"weak-inversion screen at tt, 27 C: ns = {slope:.3f}, "
                      f"ln(J1/J2) - ns ln(n/Ai) = {margin:.3f} ({verdict})")
            return 1 if short else 0
        if command == "compare":
            found = compare.run(sizing, args.folder, kit)
            print("\n".join(compare.report(found)))
            return 0 if all(row.passes is not False for row in found) else 1
        point = solver.solve(sizing, kit)
        column = size.sizes(sizing)
        column["I"] = point.current * 1e6
        print("\n".join(paper.comparison(column)))
        return 0
    except (solver.SolverError, tables.TableError) as error:
        print(f"modalvref: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
