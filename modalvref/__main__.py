import argparse
import sys
from pathlib import Path

from . import RECORD, ROOT, netlist, record
from .layout.gds import LayoutError
from .sim import spice


def main(argv=None):
    parser = argparse.ArgumentParser(prog="modalvref")
    parser.add_argument("--record", default=str(RECORD))
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("netlist", help="write netlists/{cell}.spice from the record").add_argument("--out", default=str(ROOT / "netlists"))
    commands.add_parser("layout", help="build build/gds/{cell}.gds from the record").add_argument("--out", default=str(ROOT / "build" / "gds"))
    ring = commands.add_parser("ringcheck", help="check the guard rings of a built layout")
    ring.add_argument("--gds", required=True)
    ring.add_argument("--cell", required=True)
    implant = commands.add_parser("implantcheck", help="check the implant enclosure of diffusion and tap "
                                                       "(n/psd.5a, n/psd.5b) in a built layout")
    implant.add_argument("--gds", required=True)
    implant.add_argument("--cell", required=True)
    size = commands.add_parser("size", help="solve the recorded sizing on the kit tables at every corner and temperature")
    size.add_argument("--noise-target", type=float, default=10.0,
                      help="output density at 100 Hz in uV/rtHz that the gate areas are sized for")
    compare = commands.add_parser("compare", help="hold the predicted operating point against ngspice at tt and 27 C")
    compare.add_argument("--folder", default=str(ROOT / "build" / "compare"))
    compare.add_argument("--corners", action="store_true",
                         help="also hold the 100 Hz noise budget against the noise bench at every corner and temperature")
    commands.add_parser("paper", help="print the paper's Table I beside the recorded sizing")
    study = commands.add_parser("study", help="feasibility study of the core: the sizing with the smallest "
                                              "worst-corner drift (about an hour on five cores)")
    study.add_argument("--jobs", type=int, default=5)
    study.add_argument("--folder", default=str(ROOT / "build" / "study"))
    commands.add_parser("refine", add_help=False,
                        help="refinement of the sizing with Optuna's TPE sampler, with the options of "
                             "python -m modalvref.sizing.refine (about 100 minutes on eight cores)")
    args, rest = parser.parse_known_args(argv)

    # refine parses its own options, --help included; a --record before the command goes with them
    if args.command == "refine":
        from .sizing import refine
        given = [] if args.record == str(RECORD) else ["--record", args.record]
        return refine.main(given + rest, prog=f"{parser.prog} refine")
    if rest:
        parser.error(f"unrecognized arguments: {' '.join(rest)}")

    try:
        sizing = record.load(args.record)
        if args.command == "netlist":
            for path in netlist.write(sizing, args.out):
                print(f"wrote {path}")
        elif args.command == "layout":
            from .layout import banks, pnp_array
            path = pnp_array.build(sizing, Path(args.out) / f"{pnp_array.CELL}.gds")
            print(f"wrote {path}")
            for cell in banks.BANKS:
                print(f"wrote {banks.build(sizing, cell, Path(args.out) / f'{cell}.gds')}")
        elif args.command == "ringcheck":
            from .checks import guard_ring
            faults = guard_ring.check(args.gds, args.cell, sizing)
            for fault in faults:
                print(f"ringcheck: {fault}")
            if faults:
                return 1
            print(f"ringcheck: every ring of {args.cell} is present, closed, contacted and tied to its net")
        elif args.command == "implantcheck":
            from .checks import implants
            faults = implants.check(args.gds, args.cell)
            for fault in faults:
                print(f"implantcheck: {args.cell}: {fault}")
            if faults:
                return 1
            print(f"implantcheck: every diffusion and tap of {args.cell} lies in its implant, enclosed by "
                  f"{implants.ENCLOSURE_NM / 1000:g} um except on butting edges")
        elif args.command == "study":
            from .sizing import study
            _, lines = study.main(sizing, args.jobs, Path(args.folder), log=lambda text: print(text, flush=True))
            print("\n".join(lines))
        elif args.command in ("size", "compare", "paper"):
            return analysis(args.command, sizing, args)
    except (record.RecordError, LayoutError, spice.SpiceError) as error:
        print(f"modalvref: {error}", file=sys.stderr)
        return 2
    return 0


def analysis(command, sizing, args):
    from . import tables
    from .sizing import compare, mismatch, noise, paper, size, solver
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
            print()
            print("\n".join(noise_report(sizing, kit, points, args.noise_target * 1e-6)))
            print()
            if isinstance(typical, Exception):
                print("mismatch budget at tt, 27 C: not computed, no operating point")
            else:
                print("\n".join(mismatch.report(sizing, kit, typical, mismatch.spread_limit())[1]))
            return 1 if short else 0
        if command == "compare":
            found = compare.run(sizing, args.folder, kit)
            print("\n".join(compare.report(found)))
            passed = all(row.passes is not False for row in found.rows)
            if args.corners:
                print()
                print("100 Hz density, budget against the noise bench on the schematic (uV/rtHz)")
                print(f"{'corner':<7}{'T (C)':>6}{'budget':>9}{'ngspice':>9}{'error':>9}")
                points = compare.noise_points(sizing, Path(args.folder) / "corners", kit)
                for corner, temp, predicted, simulated in points:
                    error = compare.relative_error(predicted, simulated)
                    passed &= abs(error) <= compare.TOLERANCES["vn_100hz_uv"]
                    print(f"{corner:<7}{temp:>6g}{predicted:>9.3f}{simulated:>9.3f}{error:>+9.2%}")
            return 0 if passed else 1
        point = solver.solve(sizing, kit)
        column = size.sizes(sizing)
        column["I"] = point.current * 1e6
        print("\n".join(paper.comparison(column)))
        return 0
    except (solver.SolverError, tables.TableError, noise.NoiseError, mismatch.MismatchError) as error:
        print(f"modalvref: {error}", file=sys.stderr)
        return 2


def noise_report(sizing, kit, points, target):
    """the budget at tt, 27 C, the 100 Hz total at every solved point and the gate area of each group for target"""
    from .sizing import noise
    budgets = {where: noise.budget(sizing, kit, point) for where, point in points.items()
               if not isinstance(point, Exception)}
    lines = []
    typical = budgets.get(("tt", 27.0))
    if typical is None:
        lines.append("noise budget at tt, 27 C: not computed, no operating point")
    else:
        lines.append("noise budget at tt, 27 C, output densities at VREF, largest at 100 Hz first")
        lines += noise.table(typical)
    notes = sorted({f"{corner} {temp:g} C: {note}" for (corner, temp), found in budgets.items() for note in found.notes})
    lines += [f"note: {note}" for note in notes]
    lines.append("")
    lines.append("output density at 100 Hz (uV/rtHz): " + ", ".join(
        f"{corner} {temp:g} C {found.total() * 1e6:.2f}" for (corner, temp), found in budgets.items()))
    unsolved = [f"{corner} {temp:g} C" for (corner, temp), point in points.items() if isinstance(point, Exception)]
    if unsolved:
        lines.append(f"no budget where no operating point: {', '.join(unsolved)}")
    lines.append(f"gate area of each group for {target * 1e6:g} uV/rtHz at 100 Hz at every solved point "
                 f"(flicker noise taken as 1 / (W L) at fixed W / L)")
    lines.append(f"{'group':<10}{'now (um^2)':>12}{'needed (um^2)':>15}")
    for group, (now, needed) in noise.areas(budgets.values(), target).items():
        shown = "thermal noise alone is over the share" if needed is None else f"{needed:.1f}"
        lines.append(f"{group:<10}{now:>12.1f}{shown:>15}")
    return lines


if __name__ == "__main__":
    sys.exit(main())
