import itertools
import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from .. import ROOT, record, tables
from ..sim import mixed, spice

LVT = "sky130_fd_pr__pfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8"
PNP = "sky130_fd_pr__pnp_05v5_W0p68L0p68"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
SUPPLIES = (1.6, 1.8, 1.95)
TEMPERATURES = tuple(range(0, 101, 10))

# log10 of the current forced into M3, from 4 uA down to 20 nA
SWEEP = (-5.4, -7.7, -0.05)
SINK_UNITS = 10
M_STEPS = tuple(round(0.1 * step, 1) for step in range(10, 100))
SHUNT = (2.0, 1.0, 2)
SOURCE_VSG = 0.58
Q2_UNITS = 10

# limits of a kept point
MARGIN = 0.050
WINDOW = (1.0, 1.3)
SUPPLY_BUDGET = 25.5
SUPPLY_LIMIT = 20e-6
DRIFT_LIMIT = 3e-3
WORK = ROOT / "build" / "study"


class StudyError(spice.SpiceError):
    pass


@dataclass(frozen=True)
class Candidate:
    """one core sizing: lvt units as (w, l, stack), the sink unit as (w, l), counts of M1 and M8, n = M2 / M1 and
    Ai = M4 / M3 with M3 of SINK_UNITS units; M4 at m4_width times the sink unit's width, and with equal_drain
    its drain held at V(N) by an ideal conveyor of the study"""
    conveyor: tuple
    sink: tuple
    m1: int
    n: float
    ai: float
    follower: tuple = None
    m8: int = 1
    m4_width: float = 1.0
    equal_drain: bool = False

    @property
    def m8_unit(self):
        return self.follower or self.conveyor

    @property
    def name(self):
        def unit(value):
            return f"{value[0]:g}/{value[1]:g}" + (f"x{value[2]}" if len(value) > 2 and value[2] > 1 else "")
        text = f"{unit(self.conveyor)} M1={self.m1} n={self.n:g} Ai={self.ai:g} sink {unit(self.sink)}"
        if self.follower and self.follower != self.conveyor:
            text += f" M8 {unit(self.follower)}"
        if self.m8 != 1:
            text += f" M8={self.m8}"
        if self.m4_width != 1.0:
            text += f" W4x{self.m4_width:g}"
        if self.equal_drain:
            text += " equal-drain"
        return text


def _chain(name, drain, gate, source, body, unit, count):
    """a unit of count devices in parallel; equal chains in parallel share their inner nodes anyway"""
    w, l, stack = unit
    nodes = [source] + [f"{name}_{link}" for link in range(1, stack)] + [drain]
    return [f"x{name}_{link} {nodes[link + 1]} {gate} {nodes[link]} {body} {LVT} w={w:g} l={l:g} m={count} mult={count}"
            for link in range(stack)]


def core(index, candidate):
    """the core of one candidate with the loop broken at the drain of M1: the swept current is forced into the
    diode M3, M1 returns its current into a copy of node N, and the PMOS mirror is a set of sources driven by
    the current of M6, whose drain sits where M9 would hold it"""
    i = index
    mirror = f"(-i(vg{i}))"
    sink_w, sink_l = candidate.sink
    m4 = round(candidate.ai * SINK_UNITS)
    m2 = round(candidate.n * candidate.m1)
    lines = [f"bx{i} VDD N{i} i={{exp(2.302585093 * v(lx))}}",
             f"b10_{i} VDD S{i} i={{{1 + m4 / SINK_UNITS:g} * {mirror}}}", f"b11_{i} VDD R{i} i={{11 * {mirror}}}",
             f"e1_{i} L{i} 0 N{i} 0 1", f"xq1_{i} 0 0 R{i} {PNP}"]
    lines += [f"xq2_{i}_{unit} 0 0 S{i} {PNP}" for unit in range(Q2_UNITS)]
    lines += _chain(f"m1_{i}", f"L{i}", f"P{i}", f"R{i}", f"R{i}", candidate.conveyor, candidate.m1)
    lines += _chain(f"m2_{i}", f"P{i}", f"P{i}", f"S{i}", f"S{i}", candidate.conveyor, m2)
    lines.append(f"xm3_{i} N{i} N{i} 0 0 {NFET} w={sink_w:g} l={sink_l:g} m={SINK_UNITS} mult={SINK_UNITS}")
    drain = f"P{i}"
    if candidate.equal_drain:
        # study only: M4 sits at V(N) and its current is drawn from P
        drain = f"D{i}"
        lines += [f"e4_{i} D{i} 0 N{i} 0 1", f"f4_{i} P{i} 0 e4_{i} -1"]
    lines.append(f"xm4_{i} {drain} N{i} 0 0 {NFET} w={sink_w * candidate.m4_width:g} l={sink_l:g} m={m4} mult={m4}")
    lines += [f"xm6_{i} G{i} N{i} 0 0 {NFET} w={sink_w:g} l={sink_l:g} m={SINK_UNITS} mult={SINK_UNITS}",
              f"vg{i} G{i} 0 {{vdd - {SOURCE_VSG:g}}}"]
    return lines


CORE_VECTORS = ("T", "I6", "P", "N", "R", "S")


def core_deck(candidates, header):
    lines = ["* feasibility study, core with the outer loop broken at M1 and the PMOS mirror as ideal sources",
             header.rstrip("\n"), "vvdd VDD 0 {vdd}", "vlx lx 0 -6"]
    for index, candidate in enumerate(candidates):
        lines += core(index, candidate)
    vectors = []
    for index in range(len(candidates)):
        vectors += [f"t{index}", f"i6_{index}"] + [f"v({node}{index})" for node in CORE_VECTORS[2:]]
    lines += [".control", "set wr_singlescale"]
    for temp in TEMPERATURES:
        lines += [f"option temp={temp}", f"dc vlx {SWEEP[0]:g} {SWEEP[1]:g} {SWEEP[2]:g}"]
        for index in range(len(candidates)):
            lines += [f"let i6_{index} = -i(vg{index})", f"let t{index} = i(e1_{index}) / exp(2.302585093 * v(lx))"]
        lines += [f"wrdata core_t{temp}.txt {' '.join(vectors)}", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_core(folder, count):
    """log10 of the forced current and {index: {name: array (temperature, current)}} of a core run"""
    steps = len(np.arange(SWEEP[0], SWEEP[1] + SWEEP[2] / 2, SWEEP[2]))
    width = len(CORE_VECTORS)
    blocks = []
    for temp in TEMPERATURES:
        path = Path(folder) / f"core_t{temp}.txt"
        columns = spice.table(path)
        if len(columns) != 1 + count * width or len(columns[0]) != steps:
            raise StudyError(f"{path}: {len(columns)} columns of {len(columns[0])} points, "
                             f"expected {1 + count * width} of {steps}")
        blocks.append(np.array(columns))
    values = np.stack(blocks, axis=1)
    if not np.all(np.isfinite(values)):
        raise StudyError(f"{folder}: a value is not a finite number")
    found = {index: dict(zip(CORE_VECTORS, values[1 + index * width:1 + (index + 1) * width]))
             for index in range(count)}
    return values[0, 0], found


@dataclass
class Crossing:
    current: float = math.nan
    nodes: dict = field(default_factory=dict)
    count: int = 0
    clean: bool = False
    note: str = ""
    vrefs: np.ndarray = None


def crossing(logs, sweep):
    """the crossing of T through 1 on one temperature's sweep, which must be single and have dT/dI < 0"""
    ratio = sweep["T"]
    signs = np.sign(ratio - 1)
    found = [index for index in range(len(ratio) - 1) if signs[index] != 0 and signs[index + 1] == -signs[index]]
    found += [index - 1 for index in range(1, len(ratio) - 1)
              if signs[index] == 0 and signs[index - 1] == -signs[index + 1] != 0]
    if not found:
        return Crossing(note="T does not cross 1 between 20 nA and 4 uA")
    index = min(found)
    weight = (1 - ratio[index]) / (ratio[index + 1] - ratio[index])
    at = logs[index] + weight * (logs[index + 1] - logs[index])
    nodes = {name: sweep[name][index] + weight * (sweep[name][index + 1] - sweep[name][index])
             for name in CORE_VECTORS[1:]}
    # the sweep runs down in current, so dT/dI < 0 is T rising along it
    falling = ratio[index + 1] > ratio[index]
    clean = len(found) == 1 and falling
    note = "" if clean else f"{len(found)} crossings" if len(found) != 1 else "dT/dI > 0 at the crossing"
    return Crossing(10 ** at, nodes, len(found), clean, note)


def follower_deck(entries, header):
    """the follower of each (index, candidate, {temp: crossing}), driven at each temperature by the crossing's
    N, P and M6 current through sources that the control section alters; M5 is one unit whose current a
    source multiplies by the swept m, which is what m units at the same terminals carry"""
    lines = ["* feasibility study, the super source follower at the crossings of the core",
             header.rstrip("\n"), "vvdd VDD 0 {vdd}", "vmm mm 0 5"]
    vectors = []
    for index, candidate, _ in entries:
        sink_w, sink_l = candidate.sink
        lines += [f"vn{index} N{index} 0 0.5", f"vp{index} P{index} 0 0.3", f"vi{index} I{index} 0 1e-7",
                  f"b12_{index} VDD V{index} i={{10 * v(I{index})}}",
                  f"vs5_{index} X{index} Y{index} 0",
                  f"xm5_{index} Y{index} N{index} 0 0 {NFET} w={sink_w:g} l={sink_l:g}",
                  f"b5_{index} X{index} 0 i={{({SINK_UNITS} * v(mm) - 1) * i(vs5_{index})}}",
                  f"xm7_{index} V{index} X{index} 0 0 {NFET} w={SHUNT[0]:g} l={SHUNT[1]:g} m={SHUNT[2]} mult={SHUNT[2]}"]
        lines += _chain(f"m8_{index}", f"X{index}", f"P{index}", f"V{index}", f"V{index}", candidate.m8_unit,
                        candidate.m8)
        vectors.append(f"v(V{index})")
    lines += [".control", "set wr_singlescale"]
    for temp in TEMPERATURES:
        lines.append(f"option temp={temp}")
        for index, _, points in entries:
            nodes = points[temp].nodes
            lines += [f"alter vn{index} dc = {nodes['N']:.9g}", f"alter vp{index} dc = {nodes['P']:.9g}",
                      f"alter vi{index} dc = {nodes['I6']:.9g}"]
        lines += [f"dc vmm {M_STEPS[0]:g} {M_STEPS[-1]:g} 0.1", f"wrdata follower_t{temp}.txt {' '.join(vectors)}",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_followers(path, count):
    """VREF of count candidates at every m, shaped (candidate, m)"""
    columns = spice.table(path)
    if len(columns) != 1 + count or not np.allclose(columns[0], M_STEPS, atol=1e-6):
        raise StudyError(f"{path}: {len(columns)} columns of {len(columns[0])} points, "
                         f"expected {1 + count} of {len(M_STEPS)}")
    values = np.array(columns[1:])
    if not np.all(np.isfinite(values)):
        raise StudyError(f"{path}: a VREF is not a finite number")
    return values


@dataclass
class Result:
    candidate: Candidate
    points: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)
    m: float = None
    drift: dict = None
    worst: float = math.inf
    where: tuple = None

    @property
    def kept(self):
        return not self.failures and math.isfinite(self.worst)


def margins(candidate, kit, corner, temp, current, nodes):
    """H-M3 and H-M2 of one crossing, with 2 I / gm of M1 and M4 from the kit tables"""
    conveyor = kit.mos(LVT, w=candidate.conveyor[0], l=candidate.conveyor[1], stack=candidate.conveyor[2])
    sink = kit.mos(NFET, w=candidate.sink[0], l=candidate.sink[1])
    m4 = round(candidate.ai * SINK_UNITS)
    vdsat1 = conveyor.vdsat(current / candidate.m1, corner, temp)
    vdsat4 = sink.vdsat(candidate.ai * current / (m4 * candidate.m4_width), corner, temp)
    return {"H-M3": nodes["R"] - nodes["N"] - vdsat1, "H-M2": nodes["P"] - vdsat4}


def simulate(candidates, corners=CORNERS, supplies=(1.8,), folder=WORK, jobs=4, run=True):
    """{index: Result} of candidates simulated together at every corner and supply; a corner may also be a
    pair (MOS corner, PNP corner), for the split of the drift; without run, a finished folder is read again"""
    folder = Path(folder)

    def header(corner, vdd):
        mos, pnp = (corner, corner) if isinstance(corner, str) else corner
        return mixed.header(mos, pnp, 27, vdd, folder / "models")

    def label(corner):
        return corner if isinstance(corner, str) else "-".join(corner)

    keys = [(corner, vdd) for corner in corners for vdd in supplies]
    if run:
        spice.run_all({f"{label(corner)}_{vdd:g}": core_deck(candidates, header(corner, vdd))
                       for corner, vdd in keys}, folder, jobs)
    results = {index: Result(candidate) for index, candidate in enumerate(candidates)}
    for corner, vdd in keys:
        logs, found = read_core(folder / f"{label(corner)}_{vdd:g}", len(candidates))
        for index, sweeps in found.items():
            for row, temp in enumerate(TEMPERATURES):
                sweep = {name: values[row] for name, values in sweeps.items()}
                results[index].points[corner, vdd, temp] = crossing(logs, sweep)

    decks, entries = {}, {}
    for corner, vdd in keys:
        chosen = [(index, result.candidate, {temp: result.points[corner, vdd, temp] for temp in TEMPERATURES})
                  for index, result in results.items()
                  if all(result.points[corner, vdd, temp].clean for temp in TEMPERATURES)]
        if chosen:
            name = f"follower_{label(corner)}_{vdd:g}"
            if run:
                decks[name] = follower_deck(chosen, header(corner, vdd))
            entries[name] = chosen
    if run:
        spice.run_all(decks, folder, jobs)
    for name, chosen in entries.items():
        for temp in TEMPERATURES:
            values = read_followers(folder / name / f"follower_t{temp}.txt", len(chosen))
            for (_, _, points), row in zip(chosen, values):
                points[temp].vrefs = row
    return results


def judge(result, kit):
    """failures of every crossing, then the m (in steps of 0.1) with the smallest worst-corner span of VREF"""
    for (corner, vdd, temp), point in result.points.items():
        where = f"{corner} {vdd:g} V {temp:g} C"
        if not point.clean:
            result.failures.append(f"{where}: {point.note}")
            continue
        try:
            found = margins(result.candidate, kit, corner, temp, point.current, point.nodes)
        except tables.TableError as error:
            result.failures.append(f"{where}: {error}")
            continue
        point.nodes.update(found)
        for name, margin in found.items():
            if margin < MARGIN:
                result.failures.append(f"{where}: {name} {margin * 1e3:.0f} mV")
        if SUPPLY_BUDGET * point.current >= SUPPLY_LIMIT:
            result.failures.append(f"{where}: supply budget {SUPPLY_BUDGET * point.current * 1e6:.1f} uA")
    if any(not point.clean for point in result.points.values()):
        return result
    groups = sorted({(corner, vdd) for corner, vdd, _ in result.points})
    for step, m in enumerate(M_STEPS):
        spans, inside = {}, True
        for corner, vdd in groups:
            values = [result.points[corner, vdd, temp].vrefs[step] for temp in TEMPERATURES]
            inside &= all(WINDOW[0] <= value <= WINDOW[1] for value in values)
            spans[corner, vdd] = max(values) - min(values)
        worst = max(spans.values())
        if inside and worst < result.worst:
            result.m, result.drift, result.worst = m, spans, worst
            result.where = max(spans, key=spans.get)
    if result.m is None:
        result.failures.append("VREF leaves 1.0 V to 1.3 V at every m")
    return result


def candidates(units, sinks, m1s, ns, ais, **options):
    for conveyor, sink, m1, n, ai in itertools.product(units, sinks, m1s, ns, ais):
        if abs(n * m1 - round(n * m1)) > 1e-9 or abs(ai * SINK_UNITS - round(ai * SINK_UNITS)) > 1e-9:
            continue
        yield Candidate(conveyor, sink, m1, n, ai, **options)


@dataclass
class Summary:
    """what the screen keeps of a judged result"""
    candidate: Candidate
    kept: bool
    clean: bool
    m: float
    worst: float
    where: tuple
    drift: dict
    smallest: dict
    current: tuple
    failures: list


def summary(result):
    clean = all(point.clean for point in result.points.values())
    smallest, currents = {}, [point.current for point in result.points.values() if point.clean]
    for name in ("H-M3", "H-M2"):
        values = [point.nodes[name] for point in result.points.values() if name in point.nodes]
        smallest[name] = min(values) if values else math.nan
    current = (min(currents), max(currents)) if currents else (math.nan, math.nan)
    return Summary(result.candidate, result.kept, clean, result.m, result.worst, result.where,
                   dict(result.drift or {}), smallest, current, result.failures[:3] + (
                       [f"and {len(result.failures) - 3} more"] if len(result.failures) > 3 else []))


def screen(found, folder=WORK / "screen", supplies=(1.8,), jobs=4, batch=20, kit=None, log=None):
    """summaries of every candidate of found, simulated batch by batch"""
    kit = kit or tables.load()
    found = list(found)
    summaries = []
    for start in range(0, len(found), batch):
        part = found[start:start + batch]
        results = simulate(part, supplies=supplies, folder=Path(folder) / f"batch{start // batch}", jobs=jobs)
        for result in results.values():
            summaries.append(summary(judge(result, kit)))
        if log:
            log(f"{min(start + batch, len(found))} of {len(found)} candidates")
    return summaries


def split(candidate, m, folder=WORK / "split", vdd=1.8, jobs=4):
    """{corner: {part: VREF against TEMPERATURES}} at the given m, with the parts: the corner itself ('whole'),
    the MOS devices at the corner and the PNP at tt ('mos'), and the reverse ('pnp'); tt has its own curve"""
    pairs = [(corner, pnp) for corner in CORNERS for pnp in (corner, "tt")] + [("tt", corner) for corner in CORNERS[1:]]
    pairs = list(dict.fromkeys(pairs))
    results = simulate([candidate], corners=pairs, supplies=(vdd,), folder=folder, jobs=jobs)[0]
    step = M_STEPS.index(round(m, 1))

    def curve(pair):
        points = [results.points[pair, vdd, temp] for temp in TEMPERATURES]
        if not all(point.clean for point in points):
            raise StudyError(f"{candidate.name}: MOS at {pair[0]}, PNP at {pair[1]} has no clean crossing")
        return np.array([point.vrefs[step] for point in points])

    found = {}
    for corner in CORNERS:
        found[corner] = {"whole": curve((corner, corner)), "mos": curve((corner, "tt")), "pnp": curve(("tt", corner))}
    return found


def causes(curves):
    """{corner: {cause: span in V}}: the span of the corner, the curvature that tt has by itself, what the
    PNP corner and the MOS corner add to the tt curve, and what is left when both are taken off"""
    typical = curves["tt"]["whole"]
    found = {}
    for corner, parts in curves.items():
        pnp, mos = parts["pnp"] - typical, parts["mos"] - typical
        rest = parts["whole"] - typical - pnp - mos
        found[corner] = {"span": np.ptp(parts["whole"]), "curvature": np.ptp(typical), "pnp": np.ptp(pnp),
                         "mos": np.ptp(mos), "rest": np.ptp(rest)}
    return found


def sizing(base, candidate, m):
    """a sizing record of the candidate at m, on base for the PNP, rings, shunt and source units, with M9 the
    smallest count that gives whole units of M10"""
    conveyor = record.Unit("conveyor", LVT, *candidate.conveyor)
    follower = conveyor if candidate.m8_unit == candidate.conveyor else record.Unit("follower", LVT,
                                                                                     *candidate.m8_unit)
    sink = record.Unit("sink", NFET, candidate.sink[0], candidate.sink[1], 1)
    source, shunt = base.devices["M9"].unit, base.devices["M7"].unit
    m4 = round(candidate.ai * SINK_UNITS)
    m9 = SINK_UNITS // math.gcd(SINK_UNITS, SINK_UNITS + m4)
    counts = {"M1": (conveyor, candidate.m1), "M2": (conveyor, round(candidate.n * candidate.m1)),
              "M3": (sink, SINK_UNITS), "M4": (sink, m4), "M5": (sink, round(m * SINK_UNITS)),
              "M6": (sink, SINK_UNITS), "M7": (shunt, base.count("M7")), "M8": (follower, candidate.m8),
              "M9": (source, m9), "M10": (source, m9 * (SINK_UNITS + m4) // SINK_UNITS), "M11": (source, 11 * m9),
              "M12": (source, 10 * m9), "M13": (source, 2 * m9)}
    devices = {name: record.Device(name, unit, count) for name, (unit, count) in counts.items()}
    units = {unit.name: unit for unit, _ in counts.values()}
    return replace(base, devices=devices, units=units)


# the screened space
UNITS = ((0.42, 0.35, 1), (0.42, 0.5, 1), (0.42, 1, 1), (0.42, 2, 1), (0.42, 4, 1), (1, 0.35, 1), (1, 1, 1),
         (1, 2, 1), (1, 4, 1), (0.42, 0.35, 2), (0.42, 0.35, 3), (0.42, 0.5, 2), (0.42, 0.5, 3))
SINKS = ((1.0, 2.0), (2.0, 2.0), (2.0, 1.0), (1.0, 4.0), (2.0, 0.5))
M1_COUNTS = (1, 2, 4)
NS = (1.5, 2, 2.5, 3, 4, 5)
AIS = (0.4, 0.5, 0.6, 0.7)
REFINED = 12


def grid():
    return list(candidates(UNITS, SINKS, M1_COUNTS, NS, AIS))


def variants(candidate):
    """the candidate with M8 of every other unit, M8 of two units, twice the current in M1 and M2, M4 narrower or
    wider, and M4 at V(N)"""
    found = [replace(candidate, follower=unit) for unit in UNITS if unit != candidate.conveyor]
    found += [replace(candidate, m8=2), replace(candidate, m1=2 * candidate.m1), replace(candidate, m4_width=0.9),
              replace(candidate, m4_width=1.1), replace(candidate, equal_drain=True)]
    return found


def tier(item):
    """0 for a kept candidate, 1 for one that holds the supply budget but not the 50 mV margins of H-M2 and
    H-M3, 2 for the rest with a clean crossing everywhere"""
    if item.kept:
        return 0
    return 1 if SUPPLY_BUDGET * item.current[1] < SUPPLY_LIMIT else 2


def ranked(summaries):
    """summaries with a clean crossing everywhere, by tier and then by their worst span"""
    return sorted((item for item in summaries if math.isfinite(item.worst)), key=lambda item: (tier(item), item.worst))


def refine(summaries, count=REFINED, folder=WORK / "refine", jobs=4, kit=None, log=print):
    """the best candidates of the screen and their variants at 1.8 V, then the best of those at every supply"""
    kit = kit or tables.load()
    best = ranked(summaries)[:count]
    found = [item.candidate for item in best]
    for item in best[:3]:
        found += variants(item.candidate)
    found = list(dict.fromkeys(found))
    log(f"refine: {len(found)} candidates and variants at 1.8 V")
    first = screen(found, folder=Path(folder) / "variants", jobs=jobs, kit=kit, log=log)
    final = [item.candidate for item in ranked(first)[:count]]
    log(f"refine: {len(final)} candidates at {', '.join(f'{vdd:g}' for vdd in SUPPLIES)} V")
    return first, screen(final, folder=Path(folder) / "supplies", supplies=SUPPLIES, jobs=jobs, kit=kit, log=log)


def noise_at(base, candidate, m, kit):
    """the noise budget's 100 Hz density in V/rtHz at tt, 27 C and its largest over every corner at 0 C and
    100 C, on the loop solver with the sizing's real PMOS mirror; None where a point does not solve"""
    from . import noise, solver
    trial = sizing(base, candidate, m)
    found = {}
    for corner in CORNERS:
        for temp in (0.0, 27.0, 100.0):
            try:
                found[corner, temp] = noise.budget(trial, kit, solver.solve(trial, kit, corner, temp)).total()
            except (solver.SolverError, tables.TableError, noise.NoiseError):
                found[corner, temp] = None
    values = [value for value in found.values() if value is not None]
    return found.get(("tt", 27.0)), (max(values) if len(values) == len(found) else None)


def table(summaries, supplies=(1.8,)):
    """markdown rows of candidates: m, worst span and where, span at every corner (largest over the supplies),
    current range, smallest margins and the tier"""
    lines = ["| candidate | m | worst (mV) | at | " + " | ".join(CORNERS) + " | I (uA) | H-M3 (mV) | H-M2 (mV) | tier |",
             "|---" * (8 + len(CORNERS)) + "|"]
    for item in summaries:
        spans = {corner: max(value for (name, _), value in item.drift.items() if name == corner) for corner in CORNERS}
        lines.append(f"| {item.candidate.name} | {item.m:.1f} | {item.worst * 1e3:.1f} | "
                     f"{item.where[0]}, {item.where[1]:g} V | "
                     + " | ".join(f"{spans[corner] * 1e3:.1f}" for corner in CORNERS)
                     + f" | {item.current[0] * 1e6:.2f} to {item.current[1] * 1e6:.2f} | "
                     f"{item.smallest['H-M3'] * 1e3:.0f} | {item.smallest['H-M2'] * 1e3:.0f} | {tier(item)} |")
    return lines


def cached(path, make):
    import pickle
    path = Path(path)
    if path.is_file():
        return pickle.loads(path.read_bytes())
    value = make()
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(pickle.dumps(value))
    return value


def main(base, jobs=4, folder=WORK, log=print):
    """the whole study: screen, refinement, split of the drift and noise; prints the report's tables"""
    kit = tables.load()
    folder = Path(folder)
    found = grid()
    log(f"screen: {len(found)} candidates at every corner, 0 C to 100 C in 10 C steps, 1.8 V")
    summaries = cached(folder / "screen.pickle", lambda: screen(found, folder / "screen", jobs=jobs, kit=kit, log=log))
    variants_found, final = cached(folder / "refine.pickle",
                                   lambda: refine(summaries, folder=folder / "refine", jobs=jobs, kit=kit, log=log))
    best = ranked(final)[0]
    curves = split(best.candidate, best.m, folder / "split", jobs=jobs)
    equal = judge(simulate([replace(best.candidate, equal_drain=True)], supplies=(1.8,), folder=folder / "equal",
                           jobs=jobs)[0], kit)
    equal_spans = {corner: (equal.drift or {}).get((corner, 1.8), math.nan) for corner in CORNERS}

    tiers = [sum(tier(item) == level for item in ranked(summaries)) for level in (0, 1, 2)]
    lines = [f"screen: {len(summaries)} candidates, {sum(item.clean for item in summaries)} with one clean crossing "
             f"everywhere; by tier {tiers[0]} kept, {tiers[1]} saturated but short of 50 mV, {tiers[2]} other", "",
             "best of the screen at 1.8 V", *table(ranked(summaries)[:REFINED]), "",
             "best of the refinement at 1.8 V", *table(ranked(variants_found)[:REFINED]), "",
             f"best at {', '.join(f'{vdd:g}' for vdd in SUPPLIES)} V", *table(ranked(final), SUPPLIES), ""]
    lines.append(f"chosen: {best.candidate.name}, m = {best.m:.1f}, worst span {best.worst * 1e3:.2f} mV "
                 f"at {best.where[0]}, {best.where[1]:g} V")
    lines += ["", "| corner | " + " | ".join(f"{vdd:g} V" for vdd in SUPPLIES) + " |", "|---" * 4 + "|"]
    for corner in CORNERS:
        lines.append(f"| {corner} | " + " | ".join(f"{best.drift[corner, vdd] * 1e3:.2f}" for vdd in SUPPLIES) + " |")
    trimmed = simulate([best.candidate], supplies=SUPPLIES, folder=folder / "trim", jobs=jobs)[0]
    lines += ["", "span of each corner with an m of its own, as a trim of M5 would give (mV, m)",
              "| corner | " + " | ".join(f"{vdd:g} V" for vdd in SUPPLIES) + " |", "|---" * 4 + "|"]
    for corner in CORNERS:
        cells = []
        for vdd in SUPPLIES:
            values = np.array([trimmed.points[corner, vdd, temp].vrefs for temp in TEMPERATURES])
            spans = np.where(((values >= WINDOW[0]) & (values <= WINDOW[1])).all(axis=0), np.ptp(values, axis=0),
                             np.inf)
            cells.append(f"{spans.min() * 1e3:.2f} at {M_STEPS[int(spans.argmin())]:.1f}")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    lines += ["", "split of the span at 1.8 V (mV): MOS and PNP at their own corners; the last column is the "
              f"candidate with M4 at V(N), at its own best m = {equal.m}",
              "| corner | span | curvature of tt | PNP corner | MOS corner | rest | span with M4 at V(N) |",
              "|---|---|---|---|---|---|---|"]
    for corner, parts in causes(curves).items():
        lines.append(f"| {corner} | {parts['span'] * 1e3:.2f} | {parts['curvature'] * 1e3:.2f} | "
                     f"{parts['pnp'] * 1e3:.2f} | {parts['mos'] * 1e3:.2f} | {parts['rest'] * 1e3:.2f} | "
                     f"{equal_spans[corner] * 1e3:.2f} |")
    lines += ["", "VREF against temperature at 1.8 V (V)",
              "| T (C) | " + " | ".join(CORNERS) + " |", "|---" * 6 + "|"]
    for row, temp in enumerate(TEMPERATURES):
        lines.append(f"| {temp} | " + " | ".join(f"{curves[corner]['whole'][row]:.4f}" for corner in CORNERS) + " |")
    lines += ["", "predicted 100 Hz noise (uV/rtHz), noise budget on the loop solver",
              "| candidate | m | tt, 27 C | largest over corners at 0, 27, 100 C |", "|---|---|---|---|"]
    for item in ranked(final)[:5]:
        typical, largest = noise_at(base, item.candidate, item.m, kit)
        shown = [("-" if value is None else f"{value * 1e6:.2f}") for value in (typical, largest)]
        lines.append(f"| {item.candidate.name} | {item.m:.1f} | {shown[0]} | {shown[1]} |")
    return best, lines
