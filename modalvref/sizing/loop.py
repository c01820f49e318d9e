import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import ROOT
from ..sim import bench, spice
from . import solver

CELL = "vref_bandgap"
DUT = "xdut"
VDD = 1.8
JOBS = 3

COLUMNS = ("current", "ratio", "p", "vdsat4", "n", "vref")
MINIMUM_POINTS = 20
POINTS_PER_DECADE = 20
LIVE_WINDOW = (0.5, 1.2)

_INSTANCE = re.compile(r"^x(mc?\d+)(?:_\S*)?$", re.I)


class LoopError(spice.SpiceError):
    pass


@dataclass(frozen=True)
class Cut:
    name: str
    bench: str
    cell: str
    node: str
    pin: str
    devices: tuple
    where: str
    tables: tuple
    closed_start: bool = False
    terminal: str = "drain"
    probes: tuple = ()


TERMINALS = {"drain": 1, "gate": 2}

# the sink on G is MC6, or M6 in a record without the cascode
AT_M1 = Cut("M1", "loop", "vref_bandgap_loop", "N", "NM1", ("M1",), "the drain of M1", ("loop.txt",),
            probes=("M4",))
AT_G = Cut("G", "loop_g", "vref_bandgap_loop_g", "G", "GM6", ("MC6", "M6"), "G",
           ("loop_down.txt", "loop_up.txt"), closed_start=True, probes=("M4",))
CUTS = (AT_M1, AT_G)

# the follower loop through X and VREF, broken at the gate of the shunt
AT_M7 = Cut("M7", "follower", "vref_bandgap_follower", "X", "XM7", ("M7",), "the gate of M7", ("follower.txt",),
            terminal="gate")


def _device(line):
    words = line.split()
    match = _INSTANCE.match(words[0]) if words else None
    return match[1].upper() if match else None


def broken(netlists, folder, cut=AT_M1, cell=CELL):
    """a copy of the netlists with the cell of the cut added: the cell with the drain (or the cut's own terminal)
    of every instance of the cut device on the cut node moved to a new pin, and the cut node brought out as a pin"""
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
    if cut.pin in taken or cut.node in {port.upper() for port in ports}:
        raise spice.SpiceError(f"{path}: {cut.pin} or {cut.node} is already a pin or node of {cell}")

    # a bench that reads a device parameter by instance name needs that device as a single kit device
    for probe in cut.probes:
        found = [line for line in body if _device(line) == probe]
        if len(found) != 1 or found[0].split()[0].lower() != f"x{probe.lower()}":
            raise spice.SpiceError(f"{path}: the {cut.bench} bench reads {probe} as the single device "
                                   f"x{probe.lower()}, found {len(found)} {probe} lines")

    # move the terminal
    terminal = TERMINALS[cut.terminal]
    present = {_device(line) for line in body}
    device = next((name for name in cut.devices if name in present), None)
    if device is None:
        raise spice.SpiceError(f"{path}: no {' or '.join(cut.devices)} line in {cell}")
    copy, moved = [], 0
    for line in body:
        words = line.split()
        if _device(line) == device and len(words) > terminal and words[terminal].upper() == cut.node:
            words[terminal] = cut.pin
            line = " ".join(words)
            moved += 1
        copy.append(line)
    if moved == 0:
        raise spice.SpiceError(f"{path}: no {device} line of {cell} has its {cut.terminal} on {cut.node}")

    loop = [f".subckt {cut.cell} {' '.join(ports)} {cut.node} {cut.pin}", *copy, f".ends {cut.cell}"]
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


def _table(path, columns=COLUMNS):
    """(scale, vectors) of a table of the loop benches, wrdata's scale before each vector"""
    scale, (found,) = spice.scaled(path, len(columns), error=LoopError,
                                   what=f"the scale before each of {', '.join(columns)}")
    return scale, found


def _sweep(scale, found, where):
    current = found[0]
    if current[0] <= 0 or np.any(np.diff(current) <= 0):
        raise LoopError(f"{where}: Ix is not positive and rising at every point")
    if not np.allclose(current, 10 ** scale, rtol=1e-6, atol=0):
        raise LoopError(f"{where}: Ix is not 10^lx of its scale")
    decades = math.log10(current[-1] / current[0])
    if current.size < MINIMUM_POINTS or current.size < POINTS_PER_DECADE * decades:
        raise LoopError(f"{where}: {current.size} points over {decades:.2f} decades of Ix, at least "
                        f"{MINIMUM_POINTS} and {POINTS_PER_DECADE} a decade are needed")
    return Sweep(*found)


def sweep(path):
    """the table of the loop bench at M1: Ix, T, V(P), vdsat of M4, V(N) and V(VREF), each after its scale log10 Ix"""
    return _sweep(*_table(path), path)


def joined(down, up):
    """the two tables of the loop bench at G, ramped down and up from one grid point, as one sweep in rising Ix;
    each table holds lx and then the vectors of the bench at M1, against time"""
    low, high = (_table(path, ("lx", *COLUMNS))[1] for path in (down, up))
    if not math.isclose(low[0][0], high[0][0], rel_tol=0, abs_tol=1e-9):
        raise LoopError(f"{down} starts at lx = {low[0][0]:.6g} and {up} at {high[0][0]:.6g}, not at one point")
    if np.any(np.diff(low[0]) >= 0):
        raise LoopError(f"{down}: lx does not fall from point to point")
    found = np.concatenate([low[:, ::-1], high[:, 1:]], axis=1)
    return _sweep(found[0], found[1:], f"{down} with {up}")


@dataclass(frozen=True)
class Crossing:
    current: float
    falling: bool
    slope: float
    p: float
    headroom: float
    n: float
    vref: float
    sides: float


def crossings(found):
    """(crossings, touches) of T = 1 along a sweep, each in rising Ix; a crossing is interpolated in log Ix,
    its slope is dT/d ln Ix, and a touch is the current where T meets 1 without passing through it"""
    logs = np.log(found.current)
    side = np.sign(found.ratio - 1)
    headroom = found.p - found.vdsat4
    count = side.size
    crossed, touches = [], []

    def crossing(where, left, right):
        def value(array):
            return float(np.interp(where, logs, array))
        slope = (found.ratio[right] - found.ratio[left]) / (logs[right] - logs[left])
        return Crossing(math.exp(where), bool(side[left] > 0), float(slope), value(found.p), value(headroom),
                        value(found.n), value(found.vref), float(min(headroom[left], headroom[right])))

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
    cut: str = AT_M1.name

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

        # a crossing between a saturated and a triode point is a jump between two DC states
        found += [f"M4 in triode beside the crossing at {item.current * 1e6:.4g} uA, "
                  f"P - vdsat4 = {item.sides * 1e3:.1f} mV there"
                  for item in self.crossings if item.sides < 0 <= item.headroom]
        outside = [item.vref for item in self.crossings if not LIVE_WINDOW[0] <= item.vref <= LIVE_WINDOW[1]]
        found += [f"VREF = {vref:.3f} V at a crossing, outside the live window" for vref in outside]
        return found

    @property
    def passes(self):
        return not self.reasons

    @property
    def verdict(self):
        return "passes" if self.passes else "fails: " + "; ".join(self.reasons)


def judge(corner, temp, found, cut=AT_M1):
    return Point(corner, float(temp), *crossings(found), cut=cut.name)


def _name(corner, temp):
    return f"{corner}_{temp:g}"


def start(log, cut=AT_G):
    """the lines that set the ramps at G going: the grid point at or just above the current that the closed loop
    returns, and a .nodeset at the closed loop's state, read from the log of the bench run with closed = 1"""
    values = spice.values(log)
    figures = spice.need(values, ("grid_first", "grid_last", "grid_points", "loop_current", "vref", cut.node),
                         f"the closed loop of bench {cut.bench}")
    vref, current = figures["vref"], figures["loop_current"]
    if not LIVE_WINDOW[0] <= vref <= LIVE_WINDOW[1]:
        raise LoopError(f"the closed loop rests at VREF = {vref:.3f} V, outside the live window, so the break "
                        f"at {cut.where} has no live state to start from")

    # a ramp of at least one point on either side
    first, last, points = figures["grid_first"], figures["grid_last"], round(figures["grid_points"])
    step = (last - first) / points if points > 0 else math.nan
    index = math.ceil((math.log10(current) - first) / step - 1e-9) if current > 0 and step > 0 else -1
    if not 1 <= index <= points - 1:
        raise LoopError(f"the closed loop returns {current * 1e6:.4g} uA at {cut.where}, outside the inner points "
                        f"of the swept {10 ** first * 1e9:.3g} nA to {10 ** last * 1e6:.3g} uA")

    # every node of the cell at its own level, and the cut node and VREF outside it
    nodes = {name: value for name, value in values.items() if name.startswith(f"{DUT}.") and name.count(".") == 1}
    if not nodes:
        raise LoopError(f"the closed loop of bench {cut.bench} printed no node of {DUT}")
    nodes.update({cut.node.lower(): figures[cut.node], "vref": vref})
    bad = [name for name, value in nodes.items() if not math.isfinite(value)]
    if bad:
        raise LoopError(f"the closed loop of bench {cut.bench} printed {bad[0]} = {nodes[bad[0]]}")
    return [f".param closed=0 lx_index={index}", *(f".nodeset v({name})={value:.9g}" for name, value in nodes.items())]


def _measure(cut, copies, corner, temp, folder, vdd):
    name = _name(corner, temp)
    place = Path(folder) / cut.name.lower() / name
    try:
        if isinstance(copies, Exception):
            raise copies

        # a table or log left by an earlier run must not stand in for one that did not finish
        for stale in (*cut.tables, f"{name}.log", f"{name}_closed.log"):
            (place / stale).unlink(missing_ok=True)

        settings = ()
        if cut.closed_start:
            closed = bench.deck(cut.bench, corner, temp, vdd, copies, settings=(".param closed=1 lx_index=0",))
            settings = start(spice.run(closed, place, f"{name}_closed"), cut)
        spice.run(bench.deck(cut.bench, corner, temp, vdd, copies, settings=settings), place, name)
        tables = [place / table for table in cut.tables]
        return judge(corner, temp, sweep(*tables) if len(tables) == 1 else joined(*tables), cut)
    except spice.SpiceError as error:
        return Point(corner, float(temp), fault=str(error), cut=cut.name)


def run(folder, netlists=bench.NETLISTS, points=None, vdd=VDD, jobs=JOBS, cuts=CUTS):
    """the loop benches of every cut at each (corner, temp) of points, by default every corner at 0 C, 27 C and
    100 C, at most jobs ngspice runs at once in a folder each; a point whose run failed comes back with its fault"""
    folder = Path(folder)
    points = points or [(corner, temp) for corner in spice.CORNERS for temp in solver.TEMPERATURES]
    tasks = []
    for cut in cuts:
        try:
            copies = broken(netlists, folder / cut.name.lower() / "netlists", cut)
        except spice.SpiceError as error:
            copies = error
        tasks += [(cut, copies, corner, temp) for corner, temp in points]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return list(pool.map(lambda task: _measure(*task, folder, vdd), tasks))


def worst(points):
    """the point with the least P - vdsat4 at its crossing, any failing point before every passing one;
    the order of points does not matter"""
    if not points:
        raise LoopError("no points to choose the worst from")

    def key(point):
        headroom = -math.inf if point.headroom is None else point.headroom
        return (point.passes, point.fault is None, headroom, point.cut, point.corner, point.temp, point.count,
                point.current or 0.0, point.fault or "")
    return min(points, key=key)


def _figure(value, scale, form):
    return "-" if value is None else format(value * scale, form)


def _senses(point):
    if point.count <= 1:
        return point.sense
    falling = sum(item.falling for item in point.crossings)
    return f"{falling} falling {point.count - falling} rising"


def report(points, vdd=VDD, cuts=CUTS):
    lines = [f"outer loop of {CELL} broken at " + " and at ".join(f"{cut.where} (bench {cut.bench})" for cut in cuts)
             + f", {vdd:g} V",
             f"{'break':<7}{'corner':<8}{'temp':>5}{'crossings':>11}  {'sense':<20}{'I (uA)':>8}{'V(P) (V)':>10}"
             f"{'P-vdsat4 (mV)':>15}{'|dT/dlnI|':>11}  verdict"]
    for point in points:
        lines.append(f"{point.cut:<7}{point.corner:<8}{point.temp:>5g}{point.count:>11}  {_senses(point):<20}"
                     f"{_figure(point.current, 1e6, '.4f'):>8}{_figure(point.p, 1, '.4f'):>10}"
                     f"{_figure(point.headroom, 1e3, '.1f'):>15}{_figure(point.slope, 1, '.3f'):>11}  {point.verdict}")
    for cut in cuts:
        own = [point for point in points if point.cut == cut.name]
        if not own:
            lines.append(f"worst point at {cut.where}: none, no point was run")
            continue
        point = worst(own)
        lines.append(f"worst point at {cut.where}: {point.corner}, {point.temp:g} C, "
                     f"P - vdsat4 = {_figure(point.headroom, 1e3, '.1f')} mV, {point.verdict}")
    return lines


def passes(points, cuts=CUTS):
    """every point passes and every cut has a point"""
    return all(point.passes for point in points) and all(any(point.cut == cut.name for point in points)
                                                         for cut in cuts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m modalvref.sizing.loop",
                                     description="count the crossings of T = 1 of the outer loop broken at the drain "
                                                 "of M1 and at G, at every corner and at 0 C, 27 C and 100 C")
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
    return 0 if passes(points) else 1


if __name__ == "__main__":
    sys.exit(main())
