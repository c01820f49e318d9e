import argparse
import dataclasses
import json
import math
import re
import resource
import sys
import textwrap
import time
import warnings
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import optuna

from .. import LIMITS, RECORD, ROOT, SpecificationError, netlist, ramp, record as record_mod, specification, tables
from ..sim import batch, bench, spice
from . import equations, mismatch, solver

FOLDER = ROOT / "build" / "refine"
REPORT = ROOT / "runs" / "refine.md"
# the hand-written end of the report, which --report carries over
PROPOSAL = "## Proposal for attempt 3"
SEED = 15
TRIALS = 1000
ROUND = 10
JOBS = 8
SUPPLIES = (1.6, 1.8, 1.95)
TEMPERATURES = (0.0, 27.0, 100.0)

# drift within this many mV is a tie, which the budget's sigma breaks
TIE = 0.2

# a miss or an infeasible trial is told to the sampler above every feasible drift
PENALTY = 1000.0
MISS = -10.0

# a loop that does not solve with one clean crossing everywhere ranks below any headroom shortfall, by the share
# of points that fail
UNCLEAN = -5.0

LVT = "sky130_fd_pr__pfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"

# every unit comes from the kit tables, so that the solver and the budgets can read each trial; the conveyor,
# follower and source units may be series stacks, which the trial netlist draws as three links with a
# bypass across each link beyond the stack's depth, and M7's unit may be of either nfet flavour, which it
# draws as one device of each with a switch in series
STACKED = ("conveyor", "follower", "source")
UNITS = {"conveyor": (LVT,), "follower": (LVT,), "source": (LVT,), "sink": (NFET,), "shunt": (NFET, NFET_LVT)}

# Ai as M4 : M3 in whole units; M9 takes the denominator so that M10 = M9 (1 + Ai) is whole
AI = ((1, 4), (1, 3), (1, 2), (2, 3), (3, 4))
STARTUP_LENGTHS = {"injector": (0.5, 1.0, 2.0), "replica": (2.0, 4.0, 8.0), "pulldown": (4.0, 8.0, 16.0)}

# bench, (temperature, supply) points and figures of every run at every corner; the temp bench sweeps the
# temperature itself
RUNS = (
    ("temp", tuple((27.0, vdd) for vdd in SUPPLIES), ("vref_pp_mv",)),
    ("line", tuple((temp, 1.8) for temp in TEMPERATURES), ("dvref_line_mv",)),
    ("psrr", tuple((temp, vdd) for temp in (0.0, 100.0) for vdd in (1.6, 1.95)), ("psrr_1khz_db",)),
    ("noise", tuple((temp, 1.8) for temp in TEMPERATURES), ("vn_100hz_uv",)),
    ("op", tuple((temp, 1.8) for temp in TEMPERATURES), ("vref", "idd_ua")),
)


class RefineError(ValueError):
    pass


# limits

@dataclass(frozen=True)
class Limits:
    drift: float
    line: float
    psrr: float
    noise: float
    supply: float
    vref: tuple
    headroom: float = equations.MARGIN_TARGET


def limits(path=LIMITS):
    """the binding rows that a trial is held to, read from the specification"""
    try:
        rows = specification(path)
    except SpecificationError as error:
        raise RefineError(str(error)) from None

    def bound(name, figure, key):
        row = rows.get(name)
        if row is None or row.get("figure") != figure or row.get("stretch"):
            raise RefineError(f"{path}: no binding row {name} of {figure}")
        value = row.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise RefineError(f"{path}: row {name} has no {key}")
        return float(value)

    return Limits(bound("drift", "temp.vref_pp_mv", "max"), bound("line", "line.dvref_line_mv", "max"),
                  bound("psrr", "psrr.psrr_1khz_db", "min"), bound("noise", "noise.vn_100hz_uv", "max"),
                  bound("supply_current", "op.idd_ua", "max"),
                  (bound("vref", "op.vref", "min"), bound("vref", "op.vref", "max")))


# search space

def unit_label(key, flavoured=False):
    size = f"w={key.w:g} l={key.l:g} stack={key.stack}"
    return f"{key.device.split('__')[-1]} {size}" if flavoured else size


def unit_choices(kit, devices, stacked):
    devices = (devices,) if isinstance(devices, str) else tuple(devices)
    found = sorted((key for key in kit.units() if isinstance(key, tables.MosKey) and key.device in devices
                    and (stacked or key.stack == 1)), key=lambda key: (devices.index(key.device), key))
    missing = [device for device in devices if not any(key.device == device for key in found)]
    if missing:
        raise RefineError(f"the kit tables hold no unit of {missing[0]}")
    return [unit_label(key, len(devices) > 1) for key in found]


def suggest(trial, kit):
    """the variables of one trial, drawn from the sampler"""
    found = {}
    for name, device in UNITS.items():
        found[name] = trial.suggest_categorical(name, unit_choices(kit, device, name in STACKED))
    found["ai"] = trial.suggest_categorical("ai", [f"{num}/{den}" for num, den in AI])
    found["sink_scale"] = trial.suggest_int("sink_scale", 1, 8)
    found["m"] = trial.suggest_float("m", 1.5, 9.0)
    found["m1"] = trial.suggest_int("m1", 2, 8)
    found["n"] = trial.suggest_float("n", 1.5, 6.0)
    found["mc6"] = trial.suggest_int("mc6", 2, 20)
    found["m7"] = trial.suggest_int("m7", 1, 4)
    found["m8"] = trial.suggest_int("m8", 1, 4)
    for name, lengths in STARTUP_LENGTHS.items():
        found[f"l_{name}"] = trial.suggest_categorical(f"l_{name}", list(lengths))
    return found


def _unit(label, name, devices):
    match = re.fullmatch(r"(?:(\w+) )?w=([\d.]+) l=([\d.]+) stack=(\d)", str(label))
    flavours = {device.split("__")[-1]: device for device in devices}
    if not match or (len(devices) > 1) != bool(match[1]) or (match[1] and match[1] not in flavours):
        raise RefineError(f"unit {name}: {label!r} is not a unit label of {', '.join(devices)}")
    device = flavours[match[1]] if match[1] else devices[0]
    return record_mod.Unit(name, device, float(match[2]), float(match[3]), int(match[4]))


def sizing(base, variables):
    """the record of one trial: the base record with the trial's units and whole-unit counts"""
    units = dict(base.units)
    for name, device in UNITS.items():
        units[name] = _unit(variables[name], name, device)
    for name in STARTUP_LENGTHS:
        units[name] = dataclasses.replace(units[name], l=float(variables[f"l_{name}"]))
    num, den = (int(part) for part in variables["ai"].split("/"))
    scale = max(int(variables["sink_scale"]), math.ceil(2 / den))
    m3, m4 = den * scale, num * scale
    m5 = min(max(round(variables["m"] * m3), m3), 10 * m3 - 1)
    m1 = int(variables["m1"])
    m2 = max(round(variables["n"] * m1), m1 + 1)
    counts = {"M1": m1, "M2": m2, "M3": m3, "M4": m4, "M5": m5, "M6": m3, "MC6": int(variables["mc6"]),
              "M7": int(variables["m7"]), "M8": int(variables["m8"]), "M9": den, "M10": den + num,
              "M11": 11 * den, "M12": 10 * den, "M13": 2 * den}
    devices = {}
    for name, device in base.devices.items():
        devices[name] = dataclasses.replace(device, unit=units[device.unit.name],
                                            count=counts.get(name, device.count))
    return dataclasses.replace(base, units=units, devices=devices)


def variables_of(found, kit=None):
    """the variables that give a record back through sizing, or None where the record lies outside the space"""
    if any(name not in found.units for name in (*UNITS, *STARTUP_LENGTHS)):
        return None
    counts = {name: device.count for name, device in found.devices.items()}
    divisor = math.gcd(counts["M3"], counts["M4"])
    num, den = counts["M4"] // divisor, counts["M3"] // divisor
    if any(found.units[name].device not in devices for name, devices in UNITS.items()):
        return None
    variables = {name: unit_label(tables.MosKey(unit.device, unit.w, unit.l, unit.stack), len(UNITS[name]) > 1)
                 for name, unit in found.units.items() if name in UNITS}
    # a ratio that rounds to the same counts is held inside its range
    variables.update({"ai": f"{num}/{den}", "sink_scale": divisor, "m": min(max(counts["M5"] / counts["M3"], 1.5), 9.0),
                      "m1": counts["M1"], "n": min(max(counts["M2"] / counts["M1"], 1.5), 6.0),
                      "mc6": counts.get("MC6", 0), "m7": counts["M7"], "m8": counts["M8"]})
    variables.update({f"l_{name}": found.units[name].l for name in STARTUP_LENGTHS})
    try:
        again = sizing(found, variables)
    except (RefineError, KeyError, ValueError):
        return None
    same = all(again.devices[name].count == device.count and again.devices[name].unit == device.unit
               for name, device in found.devices.items())
    if not same or (num, den) not in AI:
        return None

    # optuna only warns of a fixed number outside its range
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            suggest(optuna.trial.FixedTrial(variables), kit or tables.load())
    except (ValueError, UserWarning):
        return None
    return variables


# trial netlist

def parameters(found):
    """{parameter: value} that set the trial netlist to a record"""
    values = {}
    for name, unit in found.units.items():
        values[f"w_{name}"] = unit.w
        values[f"l_{name}"] = unit.l
        if name in STACKED:
            values[f"stack_{name}"] = unit.stack
        if len(UNITS.get(name, ())) > 1:
            values[f"flavour_{name}"] = UNITS[name].index(unit.device)
    for name, device in found.devices.items():
        values[f"count_{name.lower()}"] = device.count
    return values


def trial_netlist(base):
    """vref_bandgap with every count, W, L and stack depth a parameter, defaulting to the base record"""
    lines = [f"* vref_bandgap with its sizes as parameters, written by modalvref.sizing.refine from "
             f"{base.path.name}; do not edit"]
    lines += [f".param {name}={value:g}" for name, value in parameters(base).items()]
    lines += [f".subckt vref_bandgap {netlist.PORTS}", "xpnp R S VSS vref_pnp_array"]
    for name, (drain, gate, source, body) in netlist.connections(base).items():
        device = base.devices[name]
        unit = device.unit
        size = f"w={{w_{unit.name}}} l={{l_{unit.name}}} m={{count_{name.lower()}}} mult={{count_{name.lower()}}}"
        prefix = f"x{name.lower()}"
        if len(UNITS.get(unit.name, ())) > 1:
            lines += flavour_lines(name, (drain, gate, source, body), UNITS[unit.name], size,
                                   lambda index: f"{{flavour_{unit.name} == {index} ? 1e-3 : 1e15}}")
            continue
        if unit.name not in STACKED:
            lines.append(f"{prefix} {drain} {gate} {source} {body} {unit.device} {size}")
            continue

        # equal chains in parallel share their inner nodes, so each link carries every chain's device
        nodes = [source, f"{name.lower()}_1", f"{name.lower()}_2", drain]
        for link in range(3):
            lines.append(f"{prefix}_{link} {nodes[link + 1]} {gate} {nodes[link]} {body} {unit.device} {size}")
        for link in (1, 2):
            lines.append(f"r{name.lower()}_bypass_{link} {nodes[link + 1]} {nodes[link]} "
                         f"{{stack_{unit.name} > {link} ? 1e12 : 1e-3}}")
    lines += netlist.compensation_lines(base)
    lines.append(".ends vref_bandgap")
    return "\n".join(lines) + "\n"


def flavour_lines(name, connection, devices, size, switch):
    """a device drawn once in each flavour of devices, each with a resistor of switch(index) in series with its
    drain"""
    drain, gate, source, body = connection
    lines = []
    for index, flavour in enumerate(devices):
        inner = f"{name.lower()}_flavour_{index}"
        lines += [f"x{name.lower()}_flavour_{index} {inner} {gate} {source} {body} {flavour} {size}",
                  f"r{name.lower()}_flavour_{index} {drain} {inner} {switch(index)}"]
    return lines


def switched_netlist(found):
    """the netlist writer's own vref_bandgap of found with every device of a two-flavour unit drawn as the trial
    netlist draws it, the record's flavour switched in"""
    text = netlist.bandgap(found)
    for name, connection in netlist.connections(found).items():
        unit = found.devices[name].unit
        devices = UNITS.get(unit.name, ())
        if len(devices) < 2:
            continue
        [line] = netlist.device_lines(name, found.devices[name], *connection)
        size = line.split(f" {unit.device} ", 1)[1]
        lines = flavour_lines(name, connection, devices, size,
                              lambda index: "1e-3" if devices[index] == unit.device else "1e15")
        text = text.replace(f"{line}\n", "".join(f"{part}\n" for part in lines), 1)
    return text


def write_netlists(base, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "vref_pnp_array.spice").write_text(netlist.pnp_array(base))
    (folder / "vref_bandgap.spice").write_text(trial_netlist(base))
    return folder


# evaluation

@dataclass
class Result:
    """one trial: its figures at every corner, its margins and its score"""
    number: int
    variables: dict
    record: object = None
    figures: dict = field(default_factory=dict)
    margins: dict = field(default_factory=dict)
    worst: dict = field(default_factory=dict)
    sigma: float = None
    miss: str = None
    starts: bool = None
    ramp: list = None

    @property
    def margin(self):
        """the smallest normalised margin, MISS for a miss or a trial that does not start"""
        if self.miss or self.starts is False:
            return MISS
        return min(self.margins.values()) if self.margins else MISS

    @property
    def feasible(self):
        return not self.miss and bool(self.worst) and self.margin >= 0 and self.starts is not False

    @property
    def drift(self):
        return self.worst.get("drift", (math.inf,))[0]

    def value(self):
        """what the sampler is told: the worst drift of a feasible trial, a penalty above every drift otherwise"""
        if self.feasible:
            return self.drift
        return PENALTY * (1.0 - min(self.margin, 0.0))


def simulate(results, netlists, folder, jobs=JOBS, corners=spice.CORNERS):
    """every bench of RUNS at every corner for the trials of results, one ngspice process a corner and bench,
    up to jobs side by side; fills each result's figures {(bench, corner, temp, vdd): {name: value}} and sets
    miss on the first run that failed"""
    if not results:
        return
    tasks = []
    for corner in corners:
        for name, points, figures in RUNS:
            trials = [dict(parameters(result.record), vdd=vdd, **{batch.TEMP: temp})
                      for result in results for temp, vdd in points]
            tasks.append((corner, name, points, figures, trials))
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [(task, pool.submit(batch.run_corner, task[1], task[4], task[0], folder / f"{task[0]}_{task[1]}",
                                      list(task[3]), netlists=netlists))
                   for task in tasks]
        for (corner, name, points, figures, _), future in futures:
            try:
                outcomes = future.result()
            except spice.SpiceError as error:
                for result in results:
                    result.miss = result.miss or f"{name} at {corner}: {str(error)[:160]}"
                continue
            for index, outcome in enumerate(outcomes):
                result = results[index // len(points)]
                temp, vdd = points[index % len(points)]
                if not outcome.passes:
                    result.miss = result.miss or f"{name} at {corner}, {temp:g} C, {vdd:g} V: {outcome.reason}"
                    continue
                result.figures[name, corner, temp, vdd] = outcome.figures


def worst(result):
    """{figure: (value, corner, temp, vdd)} of the worst drift, line, PSRR, noise, supply current and the
    lowest and highest VREF of a trial's figures"""
    picks = {"drift": ("temp", "vref_pp_mv", max), "line": ("line", "dvref_line_mv", max),
             "psrr": ("psrr", "psrr_1khz_db", min), "noise": ("noise", "vn_100hz_uv", max),
             "supply": ("op", "idd_ua", max), "vref_low": ("op", "vref", min), "vref_high": ("op", "vref", max)}
    found = {}
    for label, (name, figure, pick) in picks.items():
        values = []
        for (bench_name, corner, temp, vdd), figures in result.figures.items():
            if bench_name != name:
                continue
            value = figures.get(figure)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise RefineError(f"trial {result.number}: no finite {figure} at {corner}, {temp:g} C, {vdd:g} V")
            values.append((value, corner, temp, vdd))
        if not values:
            raise RefineError(f"trial {result.number} has no {figure}")
        found[label] = pick(values, key=lambda entry: (entry[0], entry[1:]))
    return found


def analyse(found):
    """the loop of a record on the kit tables at every corner at 0 C and 100 C: the smallest headroom margin
    of each name over the solved points, the share of points that are unsolved or lack one clean falling
    crossing, and the budget's sigma at tt and 27 C (None where unsolved)"""
    kit = tables.load()
    try:
        points = solver.sweep(found, kit, temperatures=(0.0, 100.0))
    except (solver.SolverError, tables.TableError, ArithmeticError, ValueError):
        return {}, 1.0, None
    margins, unclean = {}, 0
    for point in points.values():
        if isinstance(point, Exception) or [sense for _, sense in point.crossings] != ["falling"]:
            unclean += 1
        if isinstance(point, Exception):
            continue
        for name, margin in point.margins.items():
            margins[name] = min(margins.get(name, math.inf), margin)
    try:
        sigma = mismatch.budget(found, kit, solver.solve(found, kit)).total()
    except (solver.SolverError, tables.TableError, mismatch.MismatchError):
        sigma = None
    return margins, unclean / len(points), sigma


def screened(analysis):
    """whether a trial's loop solves with one clean crossing everywhere, which the benches are run for"""
    margins, unclean, _ = analysis
    return unclean == 0 and bool(margins)


def score(result, analysis, rows):
    """the normalised margins of a trial from its analysis on the tables and, where it was simulated, its
    figures; a trial that was screened out keeps the margins of the tables alone"""
    margins, unclean, result.sigma = analysis
    found = {"crossing": UNCLEAN * (1.0 + unclean) if unclean else 1.0}
    for name, margin in margins.items():
        found[name] = max((margin - rows.headroom) / rows.headroom, UNCLEAN)
    if result.figures and not result.miss:
        result.worst = worst(result)
        low, high = rows.vref
        found.update({"line": (rows.line - result.worst["line"][0]) / rows.line,
                      "psrr": (result.worst["psrr"][0] - rows.psrr) / rows.psrr,
                      "noise": (rows.noise - result.worst["noise"][0]) / rows.noise,
                      "supply": (rows.supply - result.worst["supply"][0]) / rows.supply,
                      "vref": min((result.worst["vref_low"][0] - low) / low,
                                  (high - result.worst["vref_high"][0]) / high)})
    elif not result.miss and screened(analysis):
        result.miss = "no figures"
    result.margins = found


def starts(found, folder, jobs=4):
    """whether a record settles from the 10 us supply ramp at every point of the ramp check"""
    netlists = Path(folder) / "netlists"
    netlist.write(found, netlists)
    runs = ramp.run(Path(folder) / "ramp", netlists, ramps=("10u",), jobs=jobs)
    return all(run.passes for run in runs), runs


# search

def best(results, tie=TIE):
    """the feasible result with the smallest drift, and among those within tie of it the smallest sigma; where
    none is feasible, the result with the largest margin that is no miss; None where every result is a miss"""
    feasible = [result for result in results if result.feasible]
    if feasible:
        return least_drift(feasible, tie)
    scored = [result for result in results if result.margin > MISS]
    if not scored:
        return None
    return min(scored, key=lambda result: (not result.worst, -result.margin, result.number))


def least_drift(results, tie=TIE):
    """the result with the smallest drift, and among those within tie of it the smallest sigma"""
    least = min(result.drift for result in results)
    near = [result for result in results if result.drift <= least + tie]
    return min(near, key=lambda result: (math.inf if result.sigma is None else result.sigma, result.drift,
                                         result.number))


def search(draw, evaluate, check, trials=TRIALS, size=ROUND, seed=SEED, sampler=None, first=None, tries=3,
           progress=None):
    """rounds of size trials: each round is asked of the sampler and evaluated together, then its best, and the
    next best up to tries in all while one does not start, is run through check before the round is told,
    where it would replace the best that started so far; a trial that does not start is a miss; first, where
    given, is the first trial's variables; returns every result"""
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    study = optuna.create_study(direction="minimize", sampler=sampler or optuna.samplers.TPESampler(seed=seed))
    if first:
        study.enqueue_trial(first)
    results = []
    start = time.monotonic()
    while len(results) < trials:
        asked = [study.ask() for _ in range(min(size, trials - len(results)))]
        found = [Result(trial.number, draw(trial)) for trial in asked]
        evaluate(found)
        current = chosen(results)
        for _ in range(tries):
            candidate = best(found)
            if candidate is None or (current is not None and best([current, candidate]) is current):
                break
            candidate.starts = check(candidate)
            if candidate.starts:
                break
        for trial, result in zip(asked, found):
            study.tell(trial, result.value())
        results += found
        if progress:
            progress(results, found, time.monotonic() - start)
    return results


def chosen(results):
    """the result to write: the best of the results that were run through the ramp and started"""
    return best([result for result in results if result.starts])


# the binding rows and the loop, without the headroom margins
ROWS = ("line", "psrr", "noise", "supply", "vref", "crossing")


def meets_rows(result):
    return not result.miss and bool(result.worst) and all(result.margins.get(name, -math.inf) >= 0
                                                          for name in ROWS)


def written(results, check):
    """the result to write: a feasible trial that started; where there is none, the trial with the least drift
    (sigma breaking ties within TIE) among those that meet every binding row with one clean crossing, whatever
    their headroom, run through check where it was not yet, and passed over where it does not start; where
    none of those starts either, chosen"""
    top = chosen(results)
    if top is not None and top.feasible:
        return top
    remaining = [result for result in results if meets_rows(result) and result.starts is not False]
    while remaining:
        picked = least_drift(remaining)
        if picked.starts is None:
            picked.starts = check(picked)
        if picked.starts:
            return picked
        remaining.remove(picked)
    return top


# the record

_DEVICE_LINE = re.compile(r'^(?P<name>M\d+|MC6|S\d+) = \{unit = "(?P<unit>\w+)", count = (?P<count>\d+)(?P<rest>.*)\}$')
_UNIT_HEAD = re.compile(r"^\[unit\.(\w+)\]$")
_REASON = re.compile(r'(\[core\]\nreason = """\n)(.*?)(""")', re.S)


def record_text(text, found, reason):
    """the text of the sizing record with the units, counts and core reason of found; every other line, the
    comments included, is kept"""
    lines = text.splitlines()
    out, unit, done_units, done_devices = [], None, set(), set()
    for line in lines:
        head = _UNIT_HEAD.match(line)
        if head:
            unit = head[1]
            out.append(line)
            continue
        if line.startswith("["):
            unit = None
        if unit in found.units and line.startswith("device = "):
            out.append(f'device = "{found.units[unit].device}"')
            continue
        if unit in found.units and re.match(r"^(w|l|stack) = ", line):
            if line.startswith("stack = "):
                continue
            value = found.units[unit]
            if line.startswith("w = "):
                out.append(f"w = {float(value.w)!r}")
            else:
                out.append(f"l = {float(value.l)!r}")
                if value.stack > 1:
                    out.append(f"stack = {value.stack}")
                done_units.add(unit)
            continue
        match = _DEVICE_LINE.match(line)
        if match and match["name"] in found.devices:
            device = found.devices[match["name"]]
            out.append(f'{match["name"]} = {{unit = "{device.unit.name}", count = {device.count}{match["rest"]}}}')
            done_devices.add(match["name"])
            continue
        out.append(line)
    missing = sorted((set(found.units) - done_units) | (set(found.devices) - done_devices))
    if missing:
        raise RefineError(f"the record holds no line for {', '.join(missing)}")
    text = "\n".join(out) + "\n"
    if not _REASON.search(text):
        raise RefineError("the record has no core reason to replace")
    wrapped = textwrap.fill(" ".join(reason.split()), width=78)
    return _REASON.sub(lambda match: match[1] + wrapped + match[3], text, count=1)


def write_record(path, found, reason):
    """write the record of found over path after loading it back; returns the loaded record"""
    path = Path(path)
    text = record_text(path.read_text(), found, reason)
    loaded = record_mod.load_text(path, text)
    if any(loaded.devices[name].count != device.count or loaded.devices[name].unit != dataclasses.replace(
            device.unit) for name, device in found.devices.items()):
        raise RefineError(f"{path}: the written record does not read back as the chosen sizing")
    path.write_text(text)
    return dataclasses.replace(loaded, path=path)


# run

def evaluator(base, rows, folder, jobs=JOBS):
    """evaluate(results) for search: the records of the trials, their benches at every corner on the batch
    runner, and their margins and sigma on the kit tables in processes beside it"""
    netlists = write_netlists(base, Path(folder) / "netlists")
    counter = {"round": 0}

    def evaluate(results):
        counter["round"] += 1
        for result in results:
            result.record = sizing(base, result.variables)
        with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
            analyses = list(pool.map(analyse, [result.record for result in results]))
        kept = [result for result, analysis in zip(results, analyses) if screened(analysis)]
        simulate(kept, netlists, Path(folder) / f"round_{counter['round']:03d}", jobs=jobs)
        for result, analysis in zip(results, analyses):
            score(result, analysis, rows)

    return evaluate


def checker(folder, jobs=4):
    def check(result):
        try:
            passed, runs = starts(result.record, Path(folder) / "ramp" / f"trial_{result.number:04d}", jobs)
        except spice.SpiceError as error:
            result.miss = f"ramp check: {str(error)[:160]}"
            return False
        result.ramp = runs
        return passed
    return check


def cpu_seconds():
    """processor time of this process and of every child it has waited for"""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def speed(base, results, folder, jobs=JOBS, count=2, corner="tt"):
    """processor seconds a trial of the benches at one corner takes on the batch runner and with one ngspice
    process a bench point and trial on the trial's own netlist, for count simulated trials of results"""
    picked = [result for result in results if result.figures][:count]
    if not picked:
        raise RefineError("no simulated trial to time")
    fresh = [Result(result.number, result.variables, result.record) for result in picked]
    start = cpu_seconds()
    simulate(fresh, write_netlists(base, Path(folder) / "netlists"), Path(folder) / "batch", jobs, corners=(corner,))
    batched = cpu_seconds() - start

    runs = {}
    for result in picked:
        netlists = netlist.write(result.record, Path(folder) / f"trial_{result.number:04d}" / "netlists")[0].parent
        for name, points, figures in RUNS:
            for temp, vdd in points:
                runs[f"{result.number}_{name}_{temp:g}_{vdd:g}"] = (name, temp, vdd, figures, netlists)
    # a guard's nan is a figure of the comparison too, so only a fault of ngspice stops it
    start = cpu_seconds()
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        done = [pool.submit(spice.run, bench.deck(name, corner, temp, vdd, netlists), Path(folder) / "single" / label,
                            name) for label, (name, temp, vdd, figures, netlists) in runs.items()]
        for future in done:
            future.result()
    single = cpu_seconds() - start
    return {"trials": len(picked), "corner": corner, "batch_s": batched, "single_s": single,
            "processes_batch": len(RUNS), "processes_single": len(runs)}


def save(path, results, extra=None):
    """the results of a run as JSON, with extra fields beside them"""
    rows = [{"number": result.number, "variables": result.variables, "margins": result.margins,
             "worst": result.worst, "sigma": result.sigma, "miss": result.miss, "starts": result.starts,
             "value": result.value(), "ramp": [dataclasses.asdict(run) for run in result.ramp or []]}
            for result in results]
    Path(path).write_text(json.dumps(dict(extra or {}, results=rows), indent=1, default=str))


def progress_line(results, found, seconds):
    feasible = [result for result in results if result.feasible]
    top = best(feasible)
    shown = "none feasible" if top is None else f"best drift {top.drift:.2f} mV (trial {top.number})"
    margin = max(result.margin for result in results)
    return (f"round {len(results) // max(len(found), 1)}: {len(results)} trials, {len(feasible)} feasible, "
            f"{sum(1 for result in results if result.miss)} missed, {shown}, best margin {margin:+.3f}, "
            f"{seconds:.0f} s")


# report

def _shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def report(base, folder, jobs, write, path):
    """runs/refine.md from the results of a finished run: the run, its convergence, drift against sigma, the
    chosen sizing beside the recorded one at every corner and supply, and the split of the chosen drift"""
    data, results = load_run(folder / "results.json")
    rows = limits()
    kit = tables.load()
    for result in results:
        result.record = sizing(base, result.variables)
    top = written(results, checker(folder / "report"))
    if top is None:
        raise RefineError("no trial of the run started from the ramp, so there is nothing to report as chosen")
    before = results[0]
    if variables_of(base) != before.variables:
        raise RefineError(f"{path} is not the record that the run started from (its trial 0)")

    start = time.monotonic()
    figures = {"recorded": bench_figures(base, folder / "report" / "recorded", jobs)}
    if top.number != before.number:
        figures["chosen"] = bench_figures(top.record, folder / "report" / "chosen", jobs)
    _, corner, _, vdd = top.worst["drift"] if top.worst else (None, "tt", None, 1.8)
    own = figures["chosen" if "chosen" in figures else "recorded"].get(("temp", corner, 27.0, vdd), {})
    alone, switched = netlist_split(top.record, corner, vdd, folder / "report" / "netlists", jobs)
    split = causes(top.record, folder / "report" / "split", vdd, jobs)
    scatter(results, REPORT.parent / "refine_drift_sigma.png")
    simulated = [result for result in results if result.worst]
    feasible = [result for result in results if result.feasible]
    drift_met = top.feasible and top.drift <= rows.drift
    if top.feasible:
        reason = "the feasible trial with the least drift"
    elif meets_rows(top):
        reason = ("because no trial is feasible, as the started trial with the least drift among those that meet "
                  "every binding row with one clean crossing, whatever their headroom")
    else:
        reason = ("because no trial is feasible and none that meets every binding row starts, as the started trial "
                  "with the largest margin")

    lines = [f"Written by `python -m modalvref.sizing.refine --report` from the results of `{data['command']}` "
             f"({_shown(folder / 'results.json')}), with the benches run again on the recorded and the chosen sizing in "
             f"{time.monotonic() - start:.0f} s.", "",
             "# Refinement of the reference", "",
             f"Optuna's TPE sampler (seed {data['seed']}) ran {len(results)} trials in rounds of {data['round']}, "
             f"each round asked, simulated together and told before the next. Trial 0 is the recorded sizing. "
             f"A trial whose loop does not solve with one clean falling crossing on the kit tables at every corner "
             f"at 0 C and 100 C is not simulated. Every other trial runs the temp, line, psrr, noise and op benches "
             f"at the five corners on the batch runner, one ngspice process a corner and bench, with the trial's "
             f"sizes set by alterparam and the temperature by option temp after each reset.", ""]
    lines += run_section(data, results, base, kit)
    lines += ["## Convergence", "",
              "| Trials | Best margin | Best feasible drift (mV) |", "|---|---|---|"]
    lines += [f"| {count} | {margin:+.3f} | {'-' if drift is None else f'{drift:.3f}'} |"
              for count, margin, drift in convergence(results)]
    lines += ["", "A margin is the smallest normalised margin of a trial: the distance to each binding row other "
              "than drift over the row's limit, each headroom margin less 50 mV over 50 mV, and a loop crossing "
              "that fails at a share of the points below every headroom shortfall.", "",
              "## Drift against sigma", "",
              "![drift against sigma](refine_drift_sigma.png)", "",
              f"Every simulated trial with a budget sigma is shown ({len(simulated)} trials, {len(feasible)} of "
              f"them feasible).", "",
              "## Chosen sizing", "",
              f"Trial {top.number} is chosen, {reason}"
              f", with a margin of {top.margin:+.3f} (recorded sizing {before.margin:+.3f}), a worst drift of "
              f"{top.drift:.3f} mV (recorded {before.drift:.3f} mV) and a budget sigma of "
              f"{'-' if top.sigma is None else f'{top.sigma * 1e3:.2f}'} mV (recorded "
              f"{'-' if before.sigma is None else f'{before.sigma * 1e3:.2f}'} mV). "
              f"Its smallest margins:", "",
              "| Margin | Chosen | Recorded |", "|---|---|---|"]
    for name in sorted(top.margins, key=lambda name: top.margins[name])[:6]:
        lines.append(f"| {name} | {top.margins[name]:+.3f} | {before.margins.get(name, math.nan):+.3f} |")
    lines += ["", "| Device | Recorded | Chosen |", "|---|---|---|"]
    for name, device in base.devices.items():
        new = top.record.devices[name]
        lines.append(f"| {name} | {device.unit.w:g}/{device.unit.l:g} stack {device.unit.stack} x{device.count} | "
                     f"{new.unit.w:g}/{new.unit.l:g} stack {new.unit.stack} x{new.count} |")
    lines += [""] + netlists_text(top.drift, own.get("vref_pp_mv", math.nan), alone, switched, corner, vdd)
    if base.compensation is not None:
        cc = base.compensation
        lines[-1] += (f" The own netlists are written from the record as it stands when the report is made, so they "
                      f"hold CC, the follower's compensation from X to VREF ({cc.count} units of "
                      f"{cc.device.split('__')[-1]}, {cc.w:g} um by {cc.l:g} um), whether or not the run's trials did.")
    for label, found in figures.items():
        title = "Recorded and chosen sizing" if len(figures) == 1 else f"{label.capitalize()} sizing"
        lines += ["", f"### {title} on its own netlist", ""]
        lines += figure_table(found)
    lines += [f"## Drift row", "",
              f"The drift row ({rows.drift:g} mV at every corner and supply) is "
              f"{'met' if drift_met else 'missed'} by the chosen sizing: {top.drift:.3f} mV at "
              f"{corner} and {vdd:g} V in the trial evaluation. The split of its drift at "
              f"{vdd:g} V on its own netlist (op bench from 0 C to 100 C in 10 C steps, MOS devices and PNP each "
              f"at the corner or at tt):", "",
              "| Corner | Span (mV) | Curvature of tt | PNP corner | MOS corner | Rest |", "|---|---|---|---|---|---|"]
    for corner, parts in split.items():
        lines.append(f"| {corner} | {parts['span']:.3f} | {parts['curvature']:.3f} | {parts['pnp']:.3f} | "
                     f"{parts['mos']:.3f} | {parts['rest']:.3f} |")
    lines.append("")
    write_report(lines)
    print("\n".join(lines))
    if write:
        write_record(path, top.record, f"The sizing chosen by the refinement (runs/refine.md), trial {top.number} "
                                       f"of {len(results)}: worst drift {top.drift:.3f} mV at "
                                       f"{top.worst['drift'][1]} and {top.worst['drift'][3]:g} V, smallest "
                                       f"normalised margin {top.margin:+.3f}. The misses are on the pending list.")
        print(f"wrote {path}")
    return 0


def rates(data, count):
    """trials per processor minute of the whole run, of the batch runner and of one ngspice process a bench
    point, and the batch runner's speed-up, from a run's timing"""
    speed_row = data["speed"]
    batch_rate = speed_row["trials"] / (speed_row["batch_s"] / 60)
    single_rate = speed_row["trials"] / (speed_row["single_s"] / 60)
    return count / (data["cpu_s"] / 60), batch_rate, single_rate, batch_rate / single_rate


def run_section(data, results, base, kit):
    """markdown lines of the report's Run section: the run's figures and what the search leaves as recorded"""
    speed_row = data["speed"]
    per_core, batch_rate, single_rate, speedup = rates(data, len(results))
    return ["## Run", "",
            "| Figure | Value |", "|---|---|",
            f"| trials | {len(results)} |",
            f"| wall time | {data['wall_s'] / 60:.1f} min on {data['jobs']} processes of one thread |",
            f"| processor time | {data['cpu_s'] / 60:.0f} min |",
            f"| trials per processor minute, whole run | {per_core:.2f} |",
            f"| trials at {speed_row['corner']} per processor minute, batch runner "
            f"({speed_row['processes_batch']} processes a corner) | {batch_rate:.2f} |",
            f"| the same trials with one ngspice process a bench point ({speed_row['processes_single']} processes "
            f"for {speed_row['trials']} trials) | {single_rate:.2f} |",
            f"| speed-up of the batch runner | {speedup:.1f} times |",
            f"| simulated (passed the screen on the tables) | {len([result for result in results if result.worst])} |",
            f"| missed (ngspice fault, guard nan or no start) | {sum(1 for result in results if result.miss)} |",
            f"| feasible | {sum(1 for result in results if result.feasible)} |",
            f"| run through the ramp check | {sum(1 for result in results if result.starts is not None)}, "
            f"{sum(1 for result in results if result.starts is False)} did not start |", "",
            held(base, kit), ""]


def _listed(names):
    names = list(names)
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def held(base, kit):
    """the paragraph of the report that names what the search leaves as recorded"""
    stacked = any(isinstance(key, tables.MosKey) and key.device in UNITS["sink"] and key.stack > 1
                  for key in kit.units())
    sentences = ["The search leaves part of the sizing as recorded.",
                 "The sink unit is searched among its single devices alone." if stacked else
                 f"The sink unit is never a stack, because the kit tables hold no stacked "
                 f"{UNITS['sink'][0].split('__')[-1]} unit, so only its W and L are searched."]
    startup = base.startup
    unit = {name: base.devices[name].unit.name for name in startup}
    searched = [name for name in startup if unit[name] in STARTUP_LENGTHS]
    shared = [name for name in startup if unit[name] in UNITS]
    fixed = [name for name in startup if name not in searched and name not in shared]
    widths = [name for name in startup if name not in shared]
    if searched:
        lengths = f" and the length{'s' if len(fixed) > 1 else ''} of {_listed(fixed)}" if fixed else ""
        sentences.append(f"Of the start-up devices only the lengths of {_listed(searched)} are searched "
                         f"(the {_listed(dict.fromkeys(unit[name] for name in searched))} units), so the counts of "
                         f"{_listed(startup)}, the widths of {_listed(widths)}{lengths} stay as recorded.")
    for name in shared:
        others = [other for other, device in base.devices.items()
                  if other not in startup and device.unit.name == unit[name]]
        sentences.append(f"{name} is drawn in the {unit[name]} unit, so its width and length move with "
                         f"{_listed(others)} and are not searched on their own.")
    if record_mod.CASCODE in base.devices:
        sentences.append(f"{record_mod.CASCODE} keeps its gate on R, because with its gate on VREF the reference "
                         f"did not start from a 10 us ramp (design review, finding DR-14), so its bias is not searched and moves only with its count and "
                         f"the {base.devices[record_mod.CASCODE].unit.name} unit.")
    return " ".join(sentences)


def netlist_split(found, corner, vdd, folder, jobs=2):
    """the temp bench's drift (mV) of found at one corner and supply, in one ngspice process each, on the trial
    netlist and on the netlist writer's own netlist with M7 drawn as the trial netlist draws it"""
    folder = Path(folder)
    trial = write_netlists(found, folder / "trial")
    switched = netlist.write(found, folder / "switched")[0].parent
    (switched / "vref_bandgap.spice").write_text(switched_netlist(found))
    with ThreadPoolExecutor(max_workers=max(1, min(2, jobs))) as pool:
        futures = [pool.submit(bench.run, "temp", folder / f"{label}_run", corner, 27.0, vdd, ["vref_pp_mv"],
                               netlists=netlists) for label, netlists in (("trial", trial), ("switched", switched))]
        return tuple(future.result()["vref_pp_mv"] for future in futures)


def netlists_text(batched, own, alone, switched, corner, vdd):
    """the paragraph of the report that names the netlist behind each drift and splits their difference"""
    return [f"The drift, margins and figures of a trial above come from its trial evaluation, the trial netlist on "
            f"the batch runner. The tables below come from each sizing's own netlist as the netlist writer draws "
            f"it, one ngspice process a point. Both take the same temp bench, whose own .dc sweep steps the "
            f"temperature, but the trial netlist draws every size as a parameter, each conveyor, follower and "
            f"source stack as three links with a bypass across every link beyond the stack's depth, and M7 as one "
            f"device of each flavour with a switch in series. At {corner} and {vdd:g} V the temp bench gives "
            f"{batched:.3f} mV on the batch runner, {alone:.3f} mV on the trial netlist in a process of its own, "
            f"{switched:.3f} mV on the own netlist with M7 drawn as in the trial netlist and {own:.3f} mV on the "
            f"own netlist. The batch runner therefore accounts for {batched - alone:+.3f} mV, the switched M7 for "
            f"{switched - own:+.3f} mV and the stackable units drawn as three links, the rest of the trial netlist, "
            f"for {alone - switched:+.3f} mV."]


def carried(path):
    """the hand-written end of a report, from its proposal heading to the end of the file; nothing where the
    report or the heading is absent, as before the first proposal"""
    path = Path(path)
    if not path.is_file():
        return ""
    text = path.read_text()
    heading = re.search(rf"^{re.escape(PROPOSAL)}$", text, re.M)
    return text[heading.start():] if heading else ""


def write_report(lines, path=REPORT):
    """the report's lines over path, followed by the proposal carried over from the report they replace"""
    path = Path(path)
    kept = carried(path)
    path.write_text("\n".join(lines) + "\n" + kept)


REPORT_POINTS = (("temp", "vref_pp_mv", "drift (mV)", tuple((27.0, vdd) for vdd in SUPPLIES)),
                 ("line", "dvref_line_mv", "line (mV)", tuple((temp, 1.8) for temp in TEMPERATURES)),
                 ("psrr", "psrr_1khz_db", "PSRR (dB)", tuple((temp, vdd) for temp in (0.0, 100.0)
                                                           for vdd in (1.6, 1.95))),
                 ("noise", "vn_100hz_uv", "noise (uV/rtHz)", tuple((temp, 1.8) for temp in TEMPERATURES)),
                 ("op", "idd_ua", "supply current (uA)", tuple((temp, 1.8) for temp in TEMPERATURES)),
                 ("op", "vref", "VREF (V)", tuple((temp, 1.8) for temp in TEMPERATURES)))


def _positive(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value) and value > 0


def _read_result(row, index, path):
    try:
        worst = {name: tuple(value) for name, value in row["worst"].items()}
        result = Result(row["number"], dict(row["variables"]), margins=dict(row["margins"]), worst=worst,
                        sigma=row["sigma"], miss=row["miss"], starts=row["starts"])
    except KeyError as error:
        raise RefineError(f"{path}: result {index} has no {error.args[0]}") from None
    except (TypeError, AttributeError, ValueError) as error:
        raise RefineError(f"{path}: result {index} is garbled: {error}") from None
    numbers = [*result.margins.values(), *(value[0] for value in worst.values() if value)]
    numbers += [] if result.sigma is None else [result.sigma]
    if (isinstance(result.number, bool) or not isinstance(result.number, int)
            or any(len(value) != 4 for value in worst.values())
            or any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in numbers)
            or result.starts not in (None, True, False) or not isinstance(result.miss, (str, type(None)))):
        raise RefineError(f"{path}: result {index} is garbled")
    return result


def load_run(path):
    path = Path(path)
    if not path.is_file():
        raise RefineError(f"no results {path}; run the refinement first")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RefineError(f"{path}: {error}") from None
    if not isinstance(data, dict):
        raise RefineError(f"{path}: not a table of results")
    for key in ("command", "trials", "round", "seed", "jobs", "wall_s", "cpu_s", "speed", "results"):
        if key not in data:
            raise RefineError(f"{path}: no {key}; the run did not finish")
    for key in ("trials", "round", "jobs", "wall_s", "cpu_s"):
        if not _positive(data[key]):
            raise RefineError(f"{path}: {key} = {data[key]!r} is not a positive number")

    # the speed comparison
    speed_row = data["speed"]
    if not isinstance(speed_row, dict) or not isinstance(speed_row.get("corner"), str):
        raise RefineError(f"{path}: speed is not a timing of the batch runner at one corner")
    for key in ("trials", "batch_s", "single_s", "processes_batch", "processes_single"):
        if not _positive(speed_row.get(key)):
            raise RefineError(f"{path}: speed {key} = {speed_row.get(key)!r} is not a positive number")

    if not isinstance(data["results"], list):
        raise RefineError(f"{path}: results is not a list")
    results = [_read_result(row, index, path) for index, row in enumerate(data["results"])]
    if len(results) != data["trials"]:
        raise RefineError(f"{path}: {len(results)} results for {data['trials']} trials")
    return data, results


def convergence(results, step=100):
    """(trials, best margin, best feasible drift or None) after every step trials, in the order of the run"""
    rows = []
    for end in range(step, len(results) + step, step):
        part = results[:min(end, len(results))]
        feasible = best([result for result in part if result.feasible])
        rows.append((len(part), max(result.margin for result in part), feasible.drift if feasible else None))
        if end >= len(results):
            break
    return rows


def bench_figures(found, folder, jobs=JOBS):
    """{(bench, corner, temp, vdd): figures} of a record's own netlist at every point of REPORT_POINTS; a point
    whose guard read nan holds nan"""
    netlists = netlist.write(found, Path(folder) / "netlists")[0].parent
    runs = {(name, corner, temp, vdd) for name, _, _, points in REPORT_POINTS for corner in spice.CORNERS
            for temp, vdd in points}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {key: pool.submit(spice.run, bench.deck(key[0], key[1], key[2], key[3], netlists),
                                    Path(folder) / "_".join(f"{part}" for part in key), key[0])
                   for key in sorted(runs)}
        return {key: spice.values(future.result()) for key, future in futures.items()}


def figure_table(found):
    """markdown lines of every figure of REPORT_POINTS at every corner"""
    lines = []
    for name, figure, label, points in REPORT_POINTS:
        heads = [f"{temp:g} C, {vdd:g} V" if name != "temp" else f"{vdd:g} V" for temp, vdd in points]
        lines += [f"| {label} | " + " | ".join(heads) + " |", "|---|" + "---|" * len(points)]
        for corner in spice.CORNERS:
            cells = [found.get((name, corner, temp, vdd), {}).get(figure, math.nan) for temp, vdd in points]
            lines.append(f"| {corner} | " + " | ".join(f"{value:.4g}" for value in cells) + " |")
        lines.append("")
    return lines


def causes(found, folder, vdd, jobs=JOBS):
    """{corner: {cause: span in mV}} of a record at one supply: the op bench from 0 C to 100 C in 10 C steps
    with the MOS devices and the PNP each at the corner or at tt (the feasibility study's split)"""
    from ..sim import mixed
    from . import study
    netlists = netlist.write(found, Path(folder) / "netlists")[0].parent
    pairs = list(dict.fromkeys([(corner, pnp) for corner in spice.CORNERS for pnp in (corner, "tt")]
                               + [("tt", corner) for corner in spice.CORNERS[1:]]))
    trials = [{batch.TEMP: float(temp)} for temp in study.TEMPERATURES]

    def header(pair):
        return lambda corner, temp, supply: mixed.header(pair[0], pair[1], temp, supply, Path(folder) / "models")

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {pair: pool.submit(batch.run_corner, "op", trials, f"{pair[0]}_{pair[1]}",
                                     Path(folder) / f"{pair[0]}_{pair[1]}", ["vref"], 27.0, vdd, header(pair),
                                     netlists) for pair in pairs}
        curves = {}
        for pair, future in futures.items():
            outcomes = future.result()
            if not all(outcome.passes for outcome in outcomes):
                raise RefineError(f"MOS at {pair[0]}, PNP at {pair[1]}: a point is not live")
            curves[pair] = [outcome.figures["vref"] for outcome in outcomes]
    import numpy as np
    split = {corner: {"whole": np.array(curves[corner, corner]), "mos": np.array(curves[corner, "tt"]),
                      "pnp": np.array(curves["tt", corner])} for corner in spice.CORNERS}
    return {corner: {cause: value * 1e3 for cause, value in parts.items()}
            for corner, parts in study.causes(split).items()}


def scatter(results, path):
    """drift against the budget's sigma of every simulated trial as a PNG, feasible trials apart"""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    shown = [result for result in results if result.worst and result.sigma is not None]
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for feasible, marker, label in ((False, "x", "infeasible"), (True, "o", "feasible")):
        part = [result for result in shown if result.feasible is feasible]
        axes.scatter([result.sigma * 1e3 for result in part], [result.drift for result in part], marker=marker,
                     s=14, label=f"{label} ({len(part)})")
    axes.set_xlabel("sigma of VREF from the mismatch budget at tt, 27 C (mV)")
    axes.set_ylabel("worst drift over corners and supplies (mV)")
    axes.set_title(f"{len(shown)} simulated trials of the refinement", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def main(argv=None, prog="python -m modalvref.sizing.refine"):
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("--record", default=str(RECORD))
    parser.add_argument("--trials", type=int, default=TRIALS)
    parser.add_argument("--round", type=int, default=ROUND)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--write", action="store_true", help="write the chosen sizing over the record")
    parser.add_argument("--report", action="store_true",
                        help="write runs/refine.md from the results of the last run in --folder, simulating the "
                             "recorded and the chosen sizing at every corner, instead of running the refinement")
    args = parser.parse_args(argv)
    try:
        base = record_mod.load(args.record)
        if args.report:
            return report(base, Path(args.folder), args.jobs, args.write, args.record)
        rows = limits()
        kit = tables.load()
        folder = Path(args.folder)
        start = time.monotonic()
        first = variables_of(base)
        print(f"trial 0 is the recorded sizing" if first else "the recorded sizing lies outside the search space")
        results = search(lambda trial: suggest(trial, kit), evaluator(base, rows, folder, args.jobs),
                         checker(folder), args.trials, args.round, args.seed, first=first,
                         progress=lambda results, found, seconds: (
                             print(progress_line(results, found, seconds), flush=True),
                             save(folder / "results.json", results)))
        wall = time.monotonic() - start
        used = cpu_seconds()
        timing = speed(base, results, folder / "speed", args.jobs)
        save(folder / "results.json", results, {"command": " ".join(["python -m modalvref.sizing.refine",
                                                                       *(argv or sys.argv[1:])]),
                                                 "trials": args.trials, "round": args.round, "seed": args.seed,
                                                 "jobs": args.jobs, "wall_s": wall, "cpu_s": used, "speed": timing})
        top = chosen(results)
        print(f"{len(results)} trials in {wall:.0f} s, {used / 60:.0f} processor minutes; trials at {timing['corner']} "
              f"take {timing['batch_s'] / timing['trials']:.1f} processor s on the batch runner against "
              f"{timing['single_s'] / timing['trials']:.1f} s one process a run")
        if top is None:
            print("no trial that was run through the ramp check started, so nothing is written")
            return 1
        print(f"chosen: trial {top.number}, {'feasible' if top.feasible else 'infeasible'}, drift "
              f"{top.drift:.3f} mV, margin {top.margin:+.3f}, "
              f"sigma {'-' if top.sigma is None else f'{top.sigma * 1e3:.2f} mV'}")
        if args.write:
            write_record(args.record, top.record, f"refined by python -m modalvref.sizing.refine, trial {top.number}")
        return 0
    except (RefineError, record_mod.RecordError, tables.TableError, spice.SpiceError) as error:
        print(f"modalvref.sizing.refine: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
