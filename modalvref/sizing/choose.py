import argparse
import math
import re
import sys
from pathlib import Path

from .. import ROOT
from ..sim import batch, bench, spice

VDDS = (1.6, 1.8, 1.95)
PARAMETER = "units"
FIGURE = "vref_pp_mv"
JOBS = 3


class ChooseError(spice.SpiceError):
    pass


def counts(text):
    """whole unit counts from FIRST:LAST, both included"""
    match = re.fullmatch(r"\s*(\d+)\s*:\s*(\d+)\s*", str(text))
    if not match or int(match[1]) < 1 or int(match[2]) < int(match[1]):
        raise ChooseError(f"counts {text!r} must be FIRST:LAST, whole numbers from 1 with FIRST <= LAST")
    return list(range(int(match[1]), int(match[2]) + 1))


def parameterised(netlists, folder, device):
    """a copy of the netlists with the m= and mult= of one single-line device of vref_bandgap written as
    m={units} mult={units}"""
    folder = bench.copy_netlists(netlists, folder)
    path = folder / "vref_bandgap.spice"
    if not path.is_file():
        raise ChooseError(f"no netlist {path}")
    lines = path.read_text().splitlines()
    name = f"x{device.lower()}"
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [name]]
    chained = [line for line in lines if line.split()[:1] and line.split()[0].startswith(f"{name}_")]
    if len(found) != 1 or chained:
        raise ChooseError(f"{path}: {device} is not one line with m=, so its count cannot be swept")
    words = lines[found[0]].split()
    places = [index for index, word in enumerate(words) if word.startswith("m=")]
    mults = [index for index, word in enumerate(words) if word.startswith("mult=")]
    if len(places) != 1 or len(mults) != 1:
        raise ChooseError(f"{path}: the line of {device} holds {len(places)} m= and {len(mults)} mult= fields")
    committed = words[places[0]][2:]
    if words[mults[0]][5:] != committed:
        raise ChooseError(f"{path}: the line of {device} has mult= apart from m=")
    words[places[0]] = f"m={{{PARAMETER}}}"
    words[mults[0]] = f"mult={{{PARAMETER}}}"
    lines[found[0]] = " ".join(words)

    # alterparam changes a parameter that the deck already holds, so the committed count is its default
    lines.insert(0, f".param {PARAMETER}={committed}")
    path.write_text("\n".join(lines) + "\n")
    return folder


def worst(outcomes):
    """{count: (drift, corner, vdd)} the largest drift of each count over every corner and supply; a count that
    missed at any point has an infinite drift and the reason in place of the corner"""
    table = {}
    for (corner, vdd), found in outcomes.items():
        for outcome in found:
            count = int(outcome.parameters[PARAMETER])
            if not outcome.passes:
                entry = (math.inf, f"{corner} {vdd:g} V: {outcome.reason}", vdd)
            else:
                entry = (outcome.figures[FIGURE], corner, vdd)
            if count not in table or entry[0] > table[count][0]:
                table[count] = entry
    return table


def best(table):
    """the count with the smallest worst drift, the fewer units on a tie; none when every count missed"""
    finite = [count for count, entry in table.items() if math.isfinite(entry[0])]
    if not finite:
        return None
    return min(finite, key=lambda count: (table[count][0], count))


def run(device, values, folder, netlists=bench.NETLISTS, corners=spice.CORNERS, vdds=VDDS, jobs=JOBS):
    copies = parameterised(netlists, Path(folder) / "netlists", device)
    trials = [{PARAMETER: value} for value in values]
    outcomes = {}
    for vdd in vdds:
        rounds = batch.run_round("temp", trials, corners, Path(folder) / f"vdd_{vdd:g}", [FIGURE], jobs=jobs,
                                 vdd=vdd, netlists=copies)
        for corner, found in rounds.items():
            outcomes[corner, vdd] = found
    return worst(outcomes)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m modalvref.sizing.choose",
                                     description="sweep the units of one device over the temp bench at every "
                                                 "corner and supply and pick the smallest worst-corner drift")
    parser.add_argument("--device", default="M5")
    parser.add_argument("--counts", default="40:48", help="FIRST:LAST units")
    parser.add_argument("--folder", default=str(ROOT / "build" / "choose"))
    parser.add_argument("--netlists", default=str(bench.NETLISTS))
    parser.add_argument("--jobs", type=int, default=JOBS)
    args = parser.parse_args(argv)
    try:
        table = run(args.device, counts(args.counts), args.folder, args.netlists, jobs=args.jobs)
    except spice.SpiceError as error:
        print(f"choose: {error}", file=sys.stderr)
        return 2
    print(f"worst drift over 0 C to 100 C of every corner at {', '.join(f'{vdd:g}' for vdd in VDDS)} V, "
          f"{args.device} swept")
    print(f"{'units':>6}{'worst (mV)':>12}  at")
    for count in sorted(table):
        drift, corner, vdd = table[count]
        where = corner if not math.isfinite(drift) else f"{corner}, {vdd:g} V"
        print(f"{count:>6}{drift:>12.2f}  {where}")
    chosen = best(table)
    if chosen is None:
        print("no count was live at every point")
        return 1
    print(f"smallest worst drift: {chosen} units, {table[chosen][0]:.2f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
