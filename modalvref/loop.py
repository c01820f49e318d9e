import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ROOT, bench, solver, spice

BENCH = "loop"
TABLE = "loop.txt"
CELL = "vref_bandgap"
LOOP_CELL = "vref_bandgap_loop"
BROKEN_DRAIN = "NM1"
RETURN_NODE = "N"
VDD = 1.8
JOBS = 4

COLUMNS = ("current", "ratio", "p", "vdsat4", "n", "vref")
MINIMUM_POINTS = 20
POINTS_PER_DECADE = 20
LIVE_WINDOW = (1.0, 1.3)

_INSTANCE = re.compile(r"^x(m\d+)(?:_\S*)?$", re.I)


class LoopError(spice.SpiceError):
    pass


def _device(line):
    words = line.split()
    match = _INSTANCE.match(words[0]) if words else None
    return match[1].upper() if match else None


def broken(netlists, folder, cell=CELL):
    """a copy of the netlists with vref_bandgap_loop added: the cell with the drain of every M1 instance on N
    moved to a pin NM1 and N brought out as a pin"""
    folder = bench.copy_netlists(netlists, folder)
    path = folder / f"{cell}.spice"
    if not path.is_file():
        raise spice.SpiceError(f"no netlist {path}")
    lines = path.read_text().splitlines()

    # the one definition of the cell
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell]]
    ends = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".ends", cell]]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise spice.SpiceError(f"{path}: no single '.subckt {cell}' and '.ends {cell}' pair")
    ports = lines[starts[0]].split()[2:]
    body = lines[starts[0] + 1:ends[0]]
    taken = {word.upper() for line in body for word in line.split()[1:]} | {port.upper() for port in ports}
    if BROKEN_DRAIN in taken or RETURN_NODE in {port.upper() for port in ports}:
        raise spice.SpiceError(f"{path}: {BROKEN_DRAIN} or {RETURN_NODE} is already a pin or node of {cell}")

    # the bench reads vdsat of M4 by instance name, which only a single kit device has
    sinks = [line for line in body if _device(line) == "M4"]
    if len(sinks) != 1 or sinks[0].split()[0].lower() != "xm4":
        raise spice.SpiceError(f"{path}: the loop bench reads M4 as the single device xm4, "
                               f"found {len(sinks)} M4 lines")

    # move the drain of M1
    copy, mirrors, moved = [], 0, 0
    for line in body:
        words = line.split()
        if _device(line) == "M1":
            mirrors += 1
            if len(words) > 1 and words[1].upper() == RETURN_NODE:
                words[1] = BROKEN_DRAIN
                line = " ".join(words)
                moved += 1
        copy.append(line)
    if mirrors == 0:
        raise spice.SpiceError(f"{path}: no M1 line in {cell}")
    if moved == 0:
        raise spice.SpiceError(f"{path}: no M1 line of {cell} has its drain on {RETURN_NODE}")

    loop = [f".subckt {LOOP_CELL} {' '.join(ports)} {RETURN_NODE} {BROKEN_DRAIN}", *copy, f".ends {LOOP_CELL}"]
    path.write_text("\n".join(lines + loop) + "\n")
    return folder


@dataclass(frozen=True)
class Sweep:
    current: np.ndarray
    ratio: np.ndarray
    p: np.ndarray
    vdsat4: np.ndarray
    n: np.ndarray
    vref: np.ndarray


def sweep(path):
    """the table of the loop bench: Ix, T, V(P), vdsat of M4, V(N) and V(VREF), each after its scale log10 Ix"""
    columns = spice.table(path)
    if len(columns) != 2 * len(COLUMNS):
        raise LoopError(f"{path}: {len(columns)} columns, expected {2 * len(COLUMNS)}, "
                        f"the scale before each of {', '.join(COLUMNS)}")
    table = np.array(columns)
    bad = np.flatnonzero(~np.all(np.isfinite(table), axis=0))
    if bad.size:
        raise LoopError(f"{path}: row {bad[0] + 1} holds a value that is not finite")
    scale, found = table[0::2], table[1::2]
    if np.any(scale != scale[0]):
        raise LoopError(f"{path}: the scale is not the same before every vector")
    current = found[0]
    if current[0] <= 0 or np.any(np.diff(current) <= 0):
        raise LoopError(f"{path}: Ix is not positive and rising at every point")
    if not np.allclose(current, 10 ** scale[0], rtol=1e-6, atol=0):
        raise LoopError(f"{path}: Ix is not 10^lx of its scale")
    decades = math.log10(current[-1] / current[0])
    if current.size < MINIMUM_POINTS or current.size < POINTS_PER_DECADE * decades:
        raise LoopError(f"{path}: {current.size} points over {decades:.2f} decades of Ix, at least "
                        f"{MINIMUM_POINTS} and {POINTS_PER_DECADE} a decade are needed")
    return Sweep(*found)


@dataclass(frozen=True)
class Crossing:
    current: float
    falling: bool
    slope: float
    p: float
    headroom: float
    n: float
    vref: float


def crossings(found):
    """(crossings, touches) of T = 1 along a sweep, each in rising Ix; a crossing is interpolated in log Ix,
    its slope is dT/d ln Ix, and a touch is the current where T meets 1 without passing through it"""
    logs = np.log(found.current)
    side = np.sign(found.ratio - 1)
    count = side.size
    crossed, touches = [], []

    def crossing(where, left, right):
        def value(array):
            return float(np.interp(where, logs, array))
        slope = (found.ratio[right] - found.ratio[left]) / (logs[right] - logs[left])
        return Crossing(math.exp(where), bool(side[left] > 0), float(slope), value(found.p),
                        value(found.p - found.vdsat4), value(found.n), value(found.vref))

    # sign changes between neighbours
    for index in range(count - 1):
        if side[index] * side[index + 1] < 0:
            before, after = found.ratio[index] - 1, found.ratio[index + 1] - 1
            where = logs[index] + before / (before - after) * (logs[index + 1] - logs[index])
            crossed.append(crossing(where, index, index + 1))

    # points exactly at 1, a run of them counted once
    index = 0
    while index < count:
        if side[index] != 0:
            index += 1
            continue
        last = index
        while last + 1 < count and side[last + 1] == 0:
            last += 1
        middle = (index + last) // 2
        left, right = index - 1, last + 1
        if left >= 0 and right < count and side[left] != side[right]:
            crossed.append(crossing(logs[middle], left, right))
        else:
            touches.append(float(found.current[middle]))
        index = last + 1

    crossed.sort(key=lambda item: item.current)
    return tuple(crossed), tuple(sorted(touches))


@dataclass(frozen=True)
class Point:
    corner: str
    temp: float
    crossings: tuple = ()
    touches: tuple = ()
    fault: str = None

    @property
    def count(self):
        return len(self.crossings)

    @property
    def sense(self):
        return ", ".join("falling" if item.falling else "rising" for item in self.crossings) or "none"

    @property
    def worst_crossing(self):
        return min(self.crossings, key=lambda item: (item.headroom, item.current), default=None)

    @property
    def current(self):
        return None if self.worst_crossing is None else self.worst_crossing.current

    @property
    def p(self):
        return None if self.worst_crossing is None else self.worst_crossing.p

    @property
    def headroom(self):
        return None if self.worst_crossing is None else self.worst_crossing.headroom

    @property
    def slope(self):
        return min((abs(item.slope) for item in self.crossings), default=None)

    @property
    def reasons(self):
        if self.fault is not None:
            return [f"could not run: {self.fault}"]
        found = []
        if self.count != 1:
            found.append(f"{self.count} crossings")
        if any(not item.falling for item in self.crossings):
            found.append("a rising crossing")
        found += [f"touches 1 at {touch * 1e6:.4g} uA" for touch in self.touches]
        if self.crossings and self.headroom < 0:
            found.append(f"M4 in triode, P - vdsat4 = {self.headroom * 1e3:.1f} mV")
        outside = [item.vref for item in self.crossings if not LIVE_WINDOW[0] <= item.vref <= LIVE_WINDOW[1]]
        found += [f"VREF = {vref:.3f} V at a crossing, outside the live window" for vref in outside]
        return found

    @property
    def passes(self):
        return not self.reasons

    @property
    def verdict(self):
        return "passes" if self.passes else "fails: " + "; ".join(self.reasons)


def judge(corner, temp, found):
    return Point(corner, float(temp), *crossings(found))


def _name(corner, temp):
    return f"{corner}_{temp:g}"


def run(folder, netlists=bench.NETLISTS, points=None, vdd=VDD, jobs=JOBS):
    """the loop bench at each (corner, temp) of points, by default every corner at 0 C, 27 C and 100 C,
    run side by side in a folder each; a point whose run failed comes back with its fault"""
    folder = Path(folder)
    points = points or [(corner, temp) for corner in spice.CORNERS for temp in solver.TEMPERATURES]
    copies = broken(netlists, folder / "netlists")
    decks = {_name(corner, temp): bench.deck(BENCH, corner, temp, vdd, netlists=copies) for corner, temp in points}

    # a table or log left by an earlier run must not stand in for one that did not finish
    for name in decks:
        for stale in (folder / name / TABLE, folder / name / f"{name}.log"):
            stale.unlink(missing_ok=True)

    failed = None
    try:
        spice.run_all(decks, folder, jobs)
    except spice.SpiceError as error:
        failed = error

    found = []
    for corner, temp in points:
        name = _name(corner, temp)
        place = folder / name
        try:
            if failed is not None and str(place / f"{name}.sp") in str(failed):
                raise failed
            log = place / f"{name}.log"
            if not log.is_file():
                raise spice.SpiceError(f"ngspice left no log {log}")
            faults = spice.faults(log.read_text())
            if faults:
                raise spice.SpiceError(f"{log}: {'; '.join(faults[:3])}")
            found.append(judge(corner, temp, sweep(place / TABLE)))
        except spice.SpiceError as error:
            found.append(Point(corner, float(temp), fault=str(error)))

    # a failure that names no run fails the whole check
    if failed is not None and all(point.fault is None for point in found):
        raise failed
    return found


def worst(points):
    """the point with the least P - vdsat4 at its crossing, any failing point before every passing one;
    the order of points does not matter"""
    if not points:
        raise LoopError("no points to choose the worst from")

    def key(point):
        headroom = -math.inf if point.headroom is None else point.headroom
        return (point.passes, point.fault is None, headroom, point.corner, point.temp, point.count,
                point.current or 0.0, point.fault or "")
    return min(points, key=key)


def _figure(value, scale, form):
    return "-" if value is None else format(value * scale, form)


def _senses(point):
    if point.count <= 1:
        return point.sense
    falling = sum(item.falling for item in point.crossings)
    return f"{falling} falling {point.count - falling} rising"


def report(points, vdd=VDD):
    lines = [f"outer loop of {CELL} broken at the drain of M1, {vdd:g} V (bench {BENCH})",
             f"{'corner':<8}{'temp':>5}{'crossings':>11}  {'sense':<20}{'I (uA)':>8}{'V(P) (V)':>10}"
             f"{'P-vdsat4 (mV)':>15}{'|dT/dlnI|':>11}  verdict"]
    for point in points:
        lines.append(f"{point.corner:<8}{point.temp:>5g}{point.count:>11}  {_senses(point):<20}"
                     f"{_figure(point.current, 1e6, '.4f'):>8}{_figure(point.p, 1, '.4f'):>10}"
                     f"{_figure(point.headroom, 1e3, '.1f'):>15}{_figure(point.slope, 1, '.3f'):>11}  {point.verdict}")
    point = worst(points)
    lines.append(f"worst point: {point.corner}, {point.temp:g} C, P - vdsat4 = {_figure(point.headroom, 1e3, '.1f')} mV, "
                 f"{point.verdict}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m modalvref.loop",
                                     description="count the crossings of T = 1 of the broken outer loop "
                                                 "at every corner and at 0 C, 27 C and 100 C")
    parser.add_argument("--folder", default=str(ROOT / "build" / "loop"))
    parser.add_argument("--netlists", default=str(bench.NETLISTS))
    parser.add_argument("--jobs", type=int, default=JOBS)
    args = parser.parse_args(argv)
    try:
        points = run(args.folder, args.netlists, jobs=args.jobs)
    except spice.SpiceError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 2
    print("\n".join(report(points)))
    return 0 if all(point.passes for point in points) else 1


if __name__ == "__main__":
    sys.exit(main())
