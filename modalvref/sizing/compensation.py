import argparse
import dataclasses
import json
import math
import re
import subprocess
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import RECORD, ROOT, SpecificationError, netlist, specification
from .. import record as record_mod
from ..sim import bench, spice, step
from . import follower

ROW = "stability"
# the row's 25 % less 5 points, left for the parasitics of the layout
TARGET_PCT = 20.0
SIDES_UM = (10.0, 15.0, 20.0, 25.0, 30.0)
COUNTS = (1, 2, 3, 4)
FIGURES = ("overshoot_pct", "ring_pct")
VDD = 1.8
JOBS = 4
FOLDER = ROOT / "build" / "compensation"
SEARCH = FOLDER / "search.json"
REPORT = ROOT / "runs" / "load_step.md"


class CompensationError(spice.SpiceError):
    pass


@dataclass(frozen=True, order=True)
class Point:
    corner: str
    temp: float
    cload: str

    def __str__(self):
        return f"{self.corner}, {self.temp:g} C, {self.cload}F"


# the second simulation beside the overshoot, and where M7 carries least
MARGIN_POINTS = (Point("tt", 27.0, "10p"), Point("tt", 27.0, "1p"), Point("fs", 0.0, "10p"), Point("fs", 0.0, "1p"))
AGREEMENT_POINTS = 5.0
SHUNT_POINTS = (Point("fs", 0.0, "10p"), Point("fs", 0.0, "1p"))
SHUNT_PROBE = "@m.xdut.xm7.msky130_fd_pr__nfet_01v8[id]"


@dataclass(frozen=True)
class Candidate:
    count: int
    side_um: float

    @property
    def area_um2(self):
        return self.count * self.side_um * self.side_um

    def __str__(self):
        return f"{self.count} x {self.side_um:g} um x {self.side_um:g} um"


def candidates(sides=SIDES_UM, counts=COUNTS):
    """MIM arrays of equal square units, smallest area first and fewer units first at equal area; an area
    already reached with fewer units is left out"""
    found, areas = [], set()
    for candidate in sorted((Candidate(count, float(side)) for count in counts for side in sides),
                            key=lambda item: (item.area_um2, item.count)):
        if candidate.area_um2 in areas:
            continue
        areas.add(candidate.area_um2)
        found.append(candidate)
    return found


def points(rows=None, corners=spice.CORNERS):
    """the points of the stability row: every corner at each temperature and load of its conditions"""
    try:
        rows = specification() if rows is None else rows
    except SpecificationError as error:
        raise CompensationError(str(error)) from None
    row = rows.get(ROW)
    if row is None:
        raise CompensationError(f"the specification has no {ROW} row")
    at = row.get("at", {})
    temps, loads = at.get("temp"), at.get("cload")
    if not isinstance(temps, list) or not isinstance(loads, list) or not temps or not loads:
        raise CompensationError(f"the {ROW} row names no temperatures and loads")
    return [Point(corner, float(temp), str(load)) for corner in corners for temp in temps for load in loads]


def sized(record, candidate, reason="a trial of modalvref.sizing.compensation"):
    """the record with CC made of the candidate's units"""
    cap = record_mod.Capacitor(record_mod.MIM, candidate.side_um, candidate.side_um, candidate.count, reason)
    return dataclasses.replace(record, compensation=cap)


# load step

def measure(netlists, point, folder, vdd=VDD):
    """the load-step figures at one point, from the rout bench and its measure"""
    folder = Path(folder)
    bench.run("rout", folder, point.corner, point.temp, vdd, params={"cload": point.cload}, netlists=netlists)
    return step.figures(step.read(folder / "rout.txt"))


def evaluate(record, folder, targets, jobs=JOBS):
    """{point: figures} of a record; a point that cannot run holds {"fault": message}"""
    folder = Path(folder)
    netlists = folder / "netlists"
    netlist.write(record, netlists)

    def one(point):
        name = f"{point.corner}_{point.temp:g}_{point.cload}"
        try:
            return point, measure(netlists, point, folder / name)
        except spice.SpiceError as error:
            return point, {"fault": str(error)}

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(one, targets))


def worst(results, figure):
    """(value, point) of the largest figure; a point without a finite figure is the worst, as nan"""
    if not results:
        raise CompensationError("no point was run")
    for point, figures in sorted(results.items()):
        value = figures.get(figure)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            return math.nan, point
    return max(((figures[figure], point) for point, figures in results.items()), key=lambda item: item[0])


def passes(results, target=TARGET_PCT, figures=FIGURES):
    for figure in figures:
        value, _ = worst(results, figure)
        if not math.isfinite(value) or value > target:
            return False
    return True


def choose(evaluate_candidate, pool, target=TARGET_PCT, figures=FIGURES):
    """the first candidate of the pool whose worst figures hold the target, with every candidate tried and its
    results; None when none does"""
    tried = []
    for candidate in pool:
        results = evaluate_candidate(candidate)
        tried.append((candidate, results))
        if passes(results, target, figures):
            return candidate, tried
    return None, tried


# record

_TABLE = re.compile(r"(?ms)^(# [^\n]*\n)*\[compensation\]\n.*?(?=^\[|^# |\Z)")


def record_text(text, candidate, reason):
    """the record's text with its [compensation] table replaced by the candidate, or added at the end"""
    body = "\n".join(textwrap.fill(" ".join(paragraph.split()), width=78)
                     for paragraph in reason.strip().split("\n\n"))
    table = ("# CC, the follower's compensation from X to VREF, in units of the kit's MIM capacitor; written by\n"
             "# python -m modalvref.sizing.compensation --write\n"
             f"[compensation]\n"
             f'device = "{record_mod.MIM}"\n'
             f"w = {float(candidate.side_um)!r}\n"
             f"l = {float(candidate.side_um)!r}\n"
             f"count = {candidate.count}\n"
             f'reason = """\n{body}"""\n')
    found = list(_TABLE.finditer(text))
    if len(found) > 1:
        raise CompensationError("the record holds more than one [compensation] table")
    if found:
        return text[:found[0].start()] + table + ("\n" if text[found[0].end():] else "") + text[found[0].end():]
    return text.rstrip("\n") + "\n\n" + table


def write_record(path, candidate, reason):
    """write the candidate into the record at path, after loading the new text back"""
    path = Path(path)
    text = record_text(path.read_text(), candidate, reason)
    loaded = record_mod.load_text(path, text)
    cap = loaded.compensation
    if cap is None or (cap.count, cap.w, cap.l) != (candidate.count, candidate.side_um, candidate.side_um):
        raise CompensationError(f"{path}: the written record does not read back as {candidate}")
    path.write_text(text)
    return loaded


def reason_of(chosen, tried, target=TARGET_PCT):
    best = dict(tried)[chosen]
    overshoot, at_overshoot = worst(best, "overshoot_pct")
    ring, at_ring = worst(best, "ring_pct")
    text = (f"The smallest of the MIM arrays tried, smallest area first, whose worst overshoot and worst ring "
            f"decrement on the 0.2 uA load step of the rout bench stay within {target:g} % at the stability row's "
            f"{len(best)} points on the schematic, which leaves 5 points of the row's 25 % for the parasitics of the "
            f"layout. {chosen} ({chosen.area_um2:g} um2) gives {overshoot:.1f} % of overshoot at {at_overshoot} and a "
            f"ring of {ring:.1f} % at {at_ring}.")
    index = [candidate for candidate, _ in tried].index(chosen)
    if index > 0:
        smaller, results = tried[index - 1]
        value, at = max((worst(results, figure) for figure in FIGURES),
                        key=lambda item: math.inf if not math.isfinite(item[0]) else item[0])
        text += f" The next smaller array, {smaller}, reaches {value:.1f} % at {at}."
    return text


# search file

def save(tried, path=SEARCH):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    data = [{"count": candidate.count, "side_um": candidate.side_um,
             "points": [{"corner": point.corner, "temp": point.temp, "cload": point.cload, **figures}
                        for point, figures in sorted(results.items())]} for candidate, results in tried]
    path.write_text(json.dumps(data, indent=1) + "\n")


def load_search(path=SEARCH):
    path = Path(path)
    if not path.is_file():
        raise CompensationError(f"no search file {path}; run python -m modalvref.sizing.compensation first")
    try:
        data = json.loads(path.read_text())
        tried = []
        for entry in data:
            results = {Point(item["corner"], float(item["temp"]), item["cload"]):
                       {key: value for key, value in item.items() if key not in ("corner", "temp", "cload")}
                       for item in entry["points"]}
            tried.append((Candidate(int(entry["count"]), float(entry["side_um"])), results))
    except (ValueError, KeyError, TypeError) as error:
        raise CompensationError(f"{path}: not a search file of this tool ({error})") from None
    if not tried:
        raise CompensationError(f"{path}: no candidate was tried")
    return tried


def table(tried, target=TARGET_PCT):
    lines = ["| CC | area (um2) | worst overshoot (%) | at | worst ring (%) | at | verdict |",
             "|---|---|---|---|---|---|---|"]
    for candidate, results in tried:
        overshoot, at_overshoot = worst(results, "overshoot_pct")
        ring, at_ring = worst(results, "ring_pct")
        verdict = "holds" if passes(results, target) else "misses"
        lines.append(f"| {candidate} | {candidate.area_um2:g} | {overshoot:.1f} | {at_overshoot} | {ring:.1f} | "
                     f"{at_ring} | {verdict} |")
    return lines


# report

def resistance_points(corners=spice.CORNERS):
    """the points of the output_resistance row: every corner at 27 C and the bench's own 10 pF"""
    return [Point(corner, 27.0, "10p") for corner in corners]


def shunt(netlists, point, folder, vdd=VDD):
    """the drain current of M7 in uA ahead of the step, settled with the load drawn, and its least value over the
    run, from a copy of the rout bench that also writes it"""
    folder = Path(folder)
    text = (bench.BENCHES / "rout.sp").read_text()
    written = "wrdata rout.txt v(VREF) i(vload)"
    if text.count(".control\n") != 1 or text.count(written) != 1:
        raise CompensationError("the rout bench has no single .control line and wrdata line to add M7's current to")
    text = text.replace(".control\n", f".control\nsave all {SHUNT_PROBE}\n")
    text = text.replace(written, f"{written}\nwrdata m7.txt {SHUNT_PROBE}")
    (folder / "benches").mkdir(parents=True, exist_ok=True)
    (folder / "benches" / "rout.sp").write_text(text)
    bench.run("rout", folder, point.corner, point.temp, vdd, params={"cload": point.cload}, netlists=netlists,
              benches=folder / "benches")

    wave = step.read(folder / "rout.txt")
    path = folder / "m7.txt"
    try:
        table = spice.named(path, ("time", SHUNT_PROBE))
    except spice.SpiceError as error:
        raise CompensationError(f"{path}: not the current of M7 at the times of rout.txt ({error})") from None
    if table.shape != (wave.time.size, 2) or not np.allclose(table[:, 0], wave.time):
        raise CompensationError(f"{path}: not the current of M7 at the times of rout.txt")
    current = np.abs(table[:, 1]) * 1e6
    drawn, released = step.edges(wave)
    idle = float(np.mean(current[(wave.time >= wave.time[drawn] - step.BEFORE) & (np.arange(current.size) < drawn)]))
    loaded = float(np.mean(current[(wave.time >= wave.time[released] - step.SETTLE)
                                   & (np.arange(current.size) < released)]))
    return {"idle_ua": idle, "loaded_ua": loaded, "least_ua": float(current.min()),
            "step_ua": float(np.mean(wave.load[drawn:released][-10:]) * 1e6)}


def worst_of(found, figure, least=False):
    """(value, corner, conditions) of the worst figure of what signoff sim printed; nan where a point has none"""
    items = []
    for (corner, conditions), values in sorted(found.items()):
        value = values.get(figure, math.nan)
        label = ", ".join([corner, *(f"{key} {value}" for key, value in conditions)])
        if not math.isfinite(value):
            return math.nan, label
        items.append((value, label))
    if not items:
        raise CompensationError(f"no point printed {figure}")
    return (min if least else max)(items, key=lambda item: item[0])


# the rows that the capacitor can move, as signoff sim prints their figures: bench, figure, least is worst
REJUDGED = (("temp", "vref_pp_mv", False), ("line", "dvref_line_mv", False), ("psrr", "psrr_1khz_db", True),
            ("noise", "vn_100hz_uv", False), ("startup", "t_settle_us", False), ("startup", "isu_na", False))


def rejudged(commit, folder):
    """{(bench, figure): (before, after)} worst figures of signoff sim on the schematic of an earlier commit and
    of the working tree"""
    from .. import supply

    tree = supply.before_tree(commit, Path(folder))
    try:
        names = sorted({name for name, _, _ in REJUDGED})
        before = {name: supply.simulate(tree, name) for name in names}
        after = {name: supply.simulate(ROOT, name) for name in names}
    finally:
        subprocess.run(["git", "worktree", "remove", "--force", str(tree)], cwd=ROOT, capture_output=True)
    return {(name, figure): (worst_of(before[name], figure, least), worst_of(after[name], figure, least))
            for name, figure, least in REJUDGED}


def _cell(value, form=".1f"):
    return "nan" if not math.isfinite(value) else format(value, form)


def report(record, folder, commit, jobs=JOBS, tried=None):
    """the lines of runs/load_step.md at the recorded sizing"""
    folder = Path(folder)
    if record.compensation is None:
        raise CompensationError(f"{record.path}: the record has no [compensation] table")
    cap = record.compensation
    chosen = Candidate(cap.count, cap.w)
    stability = points()
    listed = stability + resistance_points()
    after = evaluate(record, folder / "after", listed + [point for point in MARGIN_POINTS if point not in listed], jobs)
    before = evaluate(dataclasses.replace(record, compensation=None), folder / "before", stability, jobs)
    netlists = folder / "after" / "netlists"
    margins = [(point, follower.measure(folder / "follower", point.corner, point.temp, VDD, point.cload, netlists))
               for point in MARGIN_POINTS]
    shunts = [(point, shunt(netlists, point, folder / f"m7_{point.corner}_{point.temp:g}_{point.cload}"))
              for point in SHUNT_POINTS]
    judged = rejudged(commit, folder / "rejudged")

    lines = ["# Load step and compensation of the follower", "",
             f"CC is {chosen} of {cap.device} ({chosen.area_um2:g} um2), top plates on X and bottom plates on "
             f"VREF, chosen by `python -m modalvref.sizing.compensation --write`. This report is written by "
             f"`python -m modalvref.sizing.compensation --report` on the schematic at 1.8 V, with the rout bench "
             f"and its measure (modalvref.sim.step), against commit {commit} for the figures without CC.", ""]

    if tried:
        lines += ["## Choice of CC", "",
                  f"Every MIM array of equal square units of 10 um to 30 um in one to four units, smallest area "
                  f"first, was run at the stability row's {len(stability)} points until one held {TARGET_PCT:g} % "
                  f"of overshoot and of ring decrement at every point.", "", *table(tried), ""]

    lines += ["## Load step", "",
              "Overshoot is the first swing past the settled value over the first peak's deviation from it, on "
              "the edge where the 0.2 uA load is drawn (on) and where it is released (off). Ring is the decrement "
              "of the first two swings, which a slow tail of VREF cannot hide.", "",
              "| point | overshoot on / off (%) without CC | ring (%) without CC | overshoot on / off (%) | "
              "ring on / off (%) | first peak on / off (uV) | Rout on / off (Ohm) |",
              "|---|---|---|---|---|---|---|"]
    for point in stability + resistance_points():
        now, old = after[point], before.get(point)
        earlier = "-" if old is None else (f"{_cell(old.get('overshoot_on_pct', math.nan))} / "
                                           f"{_cell(old.get('overshoot_off_pct', math.nan))}")
        earlier_ring = "-" if old is None else _cell(old.get("ring_pct", math.nan))
        lines.append(f"| {point} | {earlier} | {earlier_ring} | {_cell(now.get('overshoot_on_pct', math.nan))} / "
                     f"{_cell(now.get('overshoot_off_pct', math.nan))} | {_cell(now.get('ring_on_pct', math.nan))} / "
                     f"{_cell(now.get('ring_off_pct', math.nan))} | {_cell(now.get('peak_on_uv', math.nan), '.0f')} / "
                     f"{_cell(now.get('peak_off_uv', math.nan), '.0f')} | {_cell(now.get('rout_on_ohm', math.nan), '.0f')}"
                     f" / {_cell(now.get('rout_off_ohm', math.nan), '.0f')} |")
    overshoot, at = worst({point: after[point] for point in stability}, "overshoot_pct")
    ring, at_ring = worst({point: after[point] for point in stability}, "ring_pct")
    old, at_old = worst(before, "overshoot_pct")
    resistance, at_resistance = worst({point: after[point] for point in resistance_points()}, "rout_ohm")
    lines += ["", f"Worst overshoot {_cell(overshoot)} % at {at} (row: at most 25 %), worst ring {_cell(ring)} % at "
              f"{at_ring}; without CC {_cell(old)} % at {at_old}. Worst output resistance at the output_resistance "
              f"row's points {_cell(resistance, '.0f')} Ohm at {at_resistance} (stretch row: at most 500 Ohm).", ""]

    lines += ["## Phase margin beside the overshoot", "",
              "The loop gain of the follower is taken by voltage and current injection at the gate of M7 "
              "(`python -m modalvref.sizing.follower`), and the overshoot of a second-order loop with the same "
              "phase margin is set beside the load step's.", "",
              "| point | unity gain (MHz) | phase margin (deg) | damping | predicted overshoot (%) | overshoot (%) | "
              "ring (%) | predicted - overshoot (points) |", "|---|---|---|---|---|---|---|---|"]
    for point, found in margins:
        measured = after[point]
        gap = found.overshoot - measured.get("overshoot_pct", math.nan)
        lines.append(f"| {point} | {found.frequency / 1e6:.3g} | {found.phase_margin:.1f} | {found.damping:.3f} | "
                     f"{_cell(found.overshoot)} | {_cell(measured.get('overshoot_pct', math.nan))} | "
                     f"{_cell(measured.get('ring_pct', math.nan))} | {_cell(gap)} |")
    lines.append("")

    lines += ["## Current of M7", "",
              "M7 takes the load current from the follower, so it carries least while the load is drawn.", "",
              "| point | ahead of the step (uA) | settled with the load (uA) | least over the run (uA) | "
              "ahead - settled (uA) | load (uA) |", "|---|---|---|---|---|---|"]
    for point, found in shunts:
        lines.append(f"| {point} | {found['idle_ua']:.3f} | {found['loaded_ua']:.3f} | {found['least_ua']:.3f} | "
                     f"{found['idle_ua'] - found['loaded_ua']:.3f} | {found['step_ua']:.3f} |")
    lines.append("")

    lines += ["## Rows with CC in place", "",
              f"Worst figures of `signoff sim signoff/vref.toml BENCH --schematic` at the rows' points, at commit "
              f"{commit} without CC and on the working tree with it.", "",
              "| bench | figure | without CC | at | with CC | at |", "|---|---|---|---|---|---|"]
    for (name, figure), ((old, at_old), (new, at_new)) in judged.items():
        lines.append(f"| {name} | {figure} | {_cell(old, '.3g')} | {at_old} | {_cell(new, '.3g')} | {at_new} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m modalvref.sizing.compensation",
                                     description="sizes CC, the follower's MIM compensation, on the load step at "
                                                 "the stability row's points")
    parser.add_argument("--record", default=str(RECORD))
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--write", action="store_true", help="write the chosen size into the record")
    parser.add_argument("--report", action="store_true",
                        help=f"write {REPORT.relative_to(ROOT)} at the recorded sizing instead of searching")
    parser.add_argument("--commit", default="HEAD", help="the commit without CC that the report compares with")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    if args.report:
        try:
            base = record_mod.load(args.record)
            tried = load_search(folder / SEARCH.name)
            commit = subprocess.run(["git", "rev-parse", "--short", args.commit], cwd=ROOT, check=True,
                                    capture_output=True, text=True).stdout.strip()
            lines = report(base, folder / "report", commit, args.jobs, tried)
        except (CompensationError, record_mod.RecordError, spice.SpiceError, OSError,
                subprocess.CalledProcessError) as error:
            print(f"compensation: {error}", file=sys.stderr)
            return 2
        REPORT.write_text("\n".join(lines) + "\n")
        print("\n".join(lines))
        return 0
    try:
        base = record_mod.load(args.record)
        targets = points()
        pool = candidates()

        def trial(candidate):
            results = evaluate(sized(base, candidate), folder / f"cc_{candidate.count}x{candidate.side_um:g}",
                               targets, args.jobs)
            overshoot, at = worst(results, "overshoot_pct")
            ring, at_ring = worst(results, "ring_pct")
            print(f"{candidate}: worst overshoot {overshoot:.1f} % at {at}, worst ring {ring:.1f} % at {at_ring}",
                  flush=True)
            return results

        chosen, tried = choose(trial, pool)
        save(tried, folder / SEARCH.name)
    except (CompensationError, record_mod.RecordError, spice.SpiceError, OSError) as error:
        print(f"compensation: {error}", file=sys.stderr)
        return 2
    print("\n".join(table(tried)))
    if chosen is None:
        print(f"compensation: no candidate holds {TARGET_PCT:g} % at every point", file=sys.stderr)
        return 1
    print(f"chosen: {chosen} ({chosen.area_um2:g} um2)")
    if args.write:
        write_record(args.record, chosen, reason_of(chosen, tried))
        print(f"written to {args.record}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
