import argparse
import csv
import math
import re
import shlex
import subprocess
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import LIMITS, RECORD, ROOT, SpecificationError, record, specification
from .sim import bench, spice
from .sizing import mismatch

REPORT = ROOT / "runs" / "mc.md"
FOLDER = ROOT / "build" / "mc"
SAMPLES = 300
JOBS = 4
PROGRESS = 50
TEMP = 27.0
VDD = 1.8
PREDICTION_BOUND = 0.25
FIGURES = {"mc": "vref", "temp": "vref_pp_mv"}
COLUMNS = ("corner", "seed", "vref_v", "drift_mv")


class McError(RuntimeError):
    pass


@dataclass(frozen=True)
class Limits:
    spread: float
    drift_mv: float
    samples: int


@dataclass(frozen=True)
class Sample:
    corner: str
    seed: int
    vref: float
    drift: float


@dataclass(frozen=True)
class Figures:
    count: int
    seeds: tuple
    live_vref: int
    live_drift: int
    mean: float
    sigma: float
    ratio: float
    low: Sample
    high: Sample
    median_drift: float
    worst_drift: Sample
    within: int


def limits(path=LIMITS):
    """the spread and drift_mismatch rows of the specification"""
    try:
        rows = specification(path)
    except SpecificationError as error:
        raise McError(str(error)) from None
    for name, figure in (("spread", "mc.vref"), ("drift_mismatch", "temp.vref_pp_mv")):
        if name not in rows:
            raise McError(f"{path}: no {name} row")
        if rows[name].get("figure") != figure or "max" not in rows[name] or "samples" not in rows[name]:
            raise McError(f"{path}: row {name} must judge {figure} with a max and a sample count")
    if rows["spread"].get("statistic") != "sigma/mean":
        raise McError(f"{path}: row spread judges {rows['spread'].get('statistic')!r}, not sigma/mean")
    if rows["spread"]["samples"] != rows["drift_mismatch"]["samples"]:
        raise McError(f"{path}: rows spread and drift_mismatch judge different sample counts")
    return Limits(float(rows["spread"]["max"]), float(rows["drift_mismatch"]["max"]), int(rows["spread"]["samples"]))


# figures of a log

def figure(log, name):
    """the one value of a figure in a log; nan where the bench's guard found the reference dead or latched"""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.I)
    found = [match[1] for match in map(pattern.match, log.splitlines()) if match]
    if not found:
        raise McError(f"printed no {name}")
    if len(found) > 1:
        raise McError(f"printed {name} {len(found)} times")
    text = found[0]
    try:
        value = float(text)
    except ValueError:
        # the guard's nan is sqrt(-1), which ngspice prints as the complex pair 0,1
        try:
            pair = tuple(float(part) for part in text.split(","))
        except ValueError:
            pair = None
        if pair == (0.0, 1.0):
            return math.nan
        raise McError(f"printed {name} = {text}, which is not a number") from None
    if not math.isfinite(value):
        raise McError(f"printed {name} = {text}, which is not the guard's nan")
    return value


# statistics

def live(values):
    return [value for value in values if math.isfinite(value)]


def dead(values):
    """count of values a bench's guard set to nan"""
    return sum(1 for value in values if not math.isfinite(value))


def spread(values):
    """mean, sigma (ddof 1) and sigma over mean of the live values; fewer than two raise McError"""
    found = live(values)
    if len(found) < 2:
        raise McError(f"{len(found)} live value(s), a sigma needs at least two")
    mean = float(np.mean(found))
    sigma = float(np.std(found, ddof=1))
    return mean, sigma, sigma / mean


def worst(samples, name):
    """the sample of the largest live value of a figure, the lower seed on a tie"""
    picked = [item for item in samples if math.isfinite(getattr(item, name))]
    if not picked:
        raise McError(f"no live {name} to choose from")
    return max(picked, key=lambda item: (getattr(item, name), -item.seed))


def least(samples, name):
    """the sample of the smallest live value of a figure, the lower seed on a tie"""
    picked = [item for item in samples if math.isfinite(getattr(item, name))]
    if not picked:
        raise McError(f"no live {name} to choose from")
    return min(picked, key=lambda item: (getattr(item, name), item.seed))


def within(values, limit):
    """count of live values at or under a limit"""
    return sum(1 for value in live(values) if value <= limit)


def spread_met(ratio, limit):
    return ratio <= limit


def prediction(sigma, predicted):
    """relative error of a predicted sigma, with the Monte Carlo sigma as the reference, and whether it is
    within PREDICTION_BOUND"""
    error = (predicted - sigma) / sigma
    return error, abs(error) <= PREDICTION_BOUND


def summarize(samples, drift_limit):
    if not samples:
        raise McError("no samples")
    vref = [item.vref for item in samples]
    drift = [item.drift for item in samples]
    mean, sigma, ratio = spread(vref)
    if not live(drift):
        raise McError("no live drift in any sample")
    return Figures(len(samples), tuple(sorted(item.seed for item in samples)), len(live(vref)), len(live(drift)),
                   mean, sigma, ratio, least(samples, "vref"), worst(samples, "vref"), float(np.median(live(drift))),
                   worst(samples, "drift"), within(drift, drift_limit))


# the mismatch budget

def predicted_sigma():
    """the budget's sigma of VREF (V) of the recorded sizing at tt, 27 C and 1.8 V"""
    value = mismatch.predicted_sigma(record.load(RECORD))
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise McError(f"the mismatch budget gave a sigma of {value!r}, not a positive number of volts")
    return float(value)


# simulation

def simulate(corners, seeds, folder, jobs=JOBS, netlists=bench.NETLISTS, benches=bench.BENCHES, progress=print):
    """the mc and temp benches of every seed at every corner, each run in a folder of its own on one thread;
    every run that faults or prints a garbled figure is named in one McError"""
    folder = Path(folder)
    runs = {(corner, seed, name): bench.deck(name, corner, TEMP, VDD, netlists, benches, seed=seed)
            for corner in corners for seed in seeds for name in FIGURES}
    found, faults, done = {}, [], {}
    total = len(corners) * len(seeds)
    finished = 0
    start = time.monotonic()

    # queued runs are cancelled on an interrupt, which would otherwise wait for every one of them
    pool = ThreadPoolExecutor(max_workers=max(1, jobs))
    try:
        futures = {}
        for (corner, seed, name), deck in runs.items():
            label = f"{corner}_{seed}_{name}"
            (folder / label / f"{label}.log").unlink(missing_ok=True)
            futures[pool.submit(spice.run, deck, folder / label, label)] = corner, seed, name
        for future in as_completed(futures):
            corner, seed, name = key = futures[future]
            try:
                found[key] = figure(future.result(), FIGURES[name])
            except (spice.SpiceError, McError) as error:
                faults.append((corner, seed, name, str(error)))
            done[corner, seed] = done.get((corner, seed), 0) + 1
            if done[corner, seed] == len(FIGURES):
                finished += 1
                if finished % PROGRESS == 0 or finished == total:
                    progress(f"mc: {finished} of {total} samples, {time.monotonic() - start:.0f} s")
    finally:
        pool.shutdown(cancel_futures=True)
    if faults:
        lines = [f"{corner} seed {seed}, bench {name}: {text}" for corner, seed, name, text in sorted(faults)]
        raise McError(f"{len(faults)} of {len(runs)} runs gave no figure:\n" + "\n".join(lines))
    return [Sample(corner, seed, found[corner, seed, "mc"], found[corner, seed, "temp"])
            for corner in corners for seed in seeds]


# samples file

def write_samples(path, samples, run):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# written by {run}; VREF of the mc bench in V and its peak-to-peak drift from 0 C to 100 C of the "
             f"temp bench in mV, at {TEMP:g} C and {VDD:g} V, nan where a bench found the reference dead or latched",
             ",".join(COLUMNS)]
    lines += [f"{item.corner},{item.seed},{item.vref:.9g},{item.drift:.9g}" for item in samples]
    path.write_text("\n".join(lines) + "\n")


def read_samples(path):
    """the run named on the first line of a samples file, and its samples"""
    path = Path(path)
    if not path.is_file():
        raise McError(f"no samples file {path}")
    lines = path.read_text().splitlines()
    match = re.match(r"^# written by (.+?); ", lines[0]) if lines else None
    if not match:
        raise McError(f"{path}: the first line does not name the run that wrote it")
    rows = list(csv.reader(lines[1:]))
    if not rows or tuple(rows[0]) != COLUMNS:
        raise McError(f"{path}: the columns must be {','.join(COLUMNS)}")
    samples, seen = [], set()
    for number, row in enumerate(rows[1:], 3):
        try:
            corner, seed, vref, drift = row
            item = Sample(corner, int(seed), float(vref), float(drift))
        except ValueError:
            raise McError(f"{path}:{number}: {','.join(row)!r} is not a row of a corner, a seed and two numbers") \
                from None
        if corner not in spice.CORNERS or item.seed < 1 or (corner, item.seed) in seen:
            raise McError(f"{path}:{number}: unknown corner, bad seed or a sample given twice")
        if math.isinf(item.vref) or math.isinf(item.drift):
            raise McError(f"{path}:{number}: an infinite value")
        seen.add((corner, item.seed))
        samples.append(item)
    if not samples:
        raise McError(f"{path}: no samples")
    return match[1], samples


# histograms

def plot(path, vref_png, drift_png, rows=None):
    """histograms of VREF and of the drift from a samples file"""
    try:
        import matplotlib
    except ModuleNotFoundError:
        raise McError("the histograms need matplotlib, a dependency of the package (make env)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows = rows or limits()
    run, samples = read_samples(path)
    corners = list(dict.fromkeys(item.corner for item in samples))
    title = f"{len(samples)} mismatch samples at {', '.join(corners)}, {TEMP:g} C, {VDD:g} V"
    for png, name, scale, unit in ((vref_png, "vref", 1e3, "mV"), (drift_png, "drift", 1.0, "mV")):
        axes = plt.figure(figsize=(6.4, 4.0), dpi=100).add_subplot()
        values = {corner: [getattr(item, name) * scale for item in samples if item.corner == corner]
                  for corner in corners}
        everything = live([value for group in values.values() for value in group])
        if not everything:
            raise McError(f"{path}: no live {name} to draw")
        bins = np.histogram_bin_edges(everything, bins=30)
        for index, corner in enumerate(corners):
            found = live(values[corner])
            colour = f"C{index}"
            axes.hist(found, bins=bins, histtype="step", color=colour,
                      label=f"{corner}: {len(found)} live, {dead(values[corner])} dead or latched")
            if name == "vref" and len(found) > 1:
                mean = float(np.mean(found))
                for side in (-1, 1):
                    axes.axvline(mean * (1 + side * rows.spread), color=colour, linestyle="--", linewidth=1,
                                 label=f"mean ± {rows.spread:.4%}, the sigma of the spread row" if side < 0 else None)
        if name == "drift":
            axes.axvline(rows.drift_mv, color="k", linestyle="--", linewidth=1,
                         label=f"{rows.drift_mv:g} mV, the drift_mismatch row")
            axes.set_xlabel("VREF drift from 0 C to 100 C, peak to peak (mV)")
        else:
            axes.set_xlabel(f"VREF ({unit})")
        axes.set_ylabel("samples")
        axes.set_title(f"{'VREF' if name == 'vref' else 'Drift'}, {title}\n{textwrap.fill(run, 100)}", fontsize=8)
        axes.legend(fontsize=7)
        axes.figure.tight_layout()
        axes.figure.savefig(png, metadata={"Software": None})
        plt.close(axes.figure)


# report

def revision():
    """the commit of the tree, marked dirty where a tracked or untracked file differs from it"""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              timeout=30)
        status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True,
                                timeout=60)
    except (OSError, subprocess.TimeoutExpired):
        return "no commit"
    if head.returncode != 0 or status.returncode != 0:
        return "no commit"
    return f"commit {head.stdout.strip()}" + (" (dirty)" if status.stdout.strip() else "")


def _seeds(seeds):
    seeds = sorted(seeds)
    if seeds == list(range(seeds[0], seeds[-1] + 1)):
        return f"{seeds[0]} to {seeds[-1]}" if len(seeds) > 1 else f"{seeds[0]}"
    return ", ".join(map(str, seeds))


def _verdict(met):
    return "met" if met else "missed"


def table(columns, rows, predicted=None, compare=False):
    """figure rows of one corner, a column per set of samples, and the budget's sigma beside the last column"""
    lines = ["| Figure | " + " | ".join(f"Seeds {_seeds(item.seeds)}" for item in columns) + " | Row |",
             "|---|" + "---|" * len(columns) + "---|"]

    def line(label, cells, row=""):
        lines.append(f"| {label} | " + " | ".join(cells) + f" | {row} |")

    line("samples", [f"{item.count}" for item in columns])
    line("dead or latched in the mc bench", [f"{item.count - item.live_vref}" for item in columns])
    line("dead or latched in the temp bench", [f"{item.count - item.live_drift}" for item in columns])
    line("mean VREF", [f"{item.mean:.4f} V" for item in columns])
    line("sigma of VREF", [f"{item.sigma * 1e3:.2f} mV" for item in columns])
    line("sigma over mean", [f"{item.ratio:.3%}, {_verdict(spread_met(item.ratio, rows.spread))}" for item in columns],
         f"spread, at most {rows.spread:.4%}")
    line("lowest VREF", [f"{item.low.vref:.4f} V (seed {item.low.seed})" for item in columns])
    line("highest VREF", [f"{item.high.vref:.4f} V (seed {item.high.seed})" for item in columns])
    line("median drift", [f"{item.median_drift:.2f} mV" for item in columns])
    line("worst drift", [f"{item.worst_drift.drift:.2f} mV (seed {item.worst_drift.seed})" for item in columns])
    line(f"drift within {rows.drift_mv:g} mV",
         [f"{item.within} of {item.count}, {_verdict(item.within == item.count)}" for item in columns],
         f"drift_mismatch, at most {rows.drift_mv:g} mV in every sample")
    if not compare:
        return lines
    error, inside = prediction(columns[-1].sigma, predicted)
    cell = (f"{predicted * 1e3:.2f} mV, {error:+.1%} against the sigma of this run, "
            f"{'within' if inside else 'outside'} {PREDICTION_BOUND:.0%}")
    line("sigma predicted by the mismatch budget", [""] * (len(columns) - 1) + [cell])
    return lines


def report(command, revision, corners, figures, rows, predicted, wall, jobs, files):
    """the markdown of a run; figures is {corner: [Figures of signoff's seeds where they are a part of the run,
    Figures of the run]}"""
    full = figures[corners[0]][-1]
    count = len(corners) * full.count
    lines = [f"Written by `{command}` at {revision}, from the figures of that run.", "",
             "# Mismatch spread of VREF", "",
             f"VREF of `vref_bandgap` was simulated in {full.count} mismatch samples (seeds {_seeds(full.seeds)}) at "
             f"{', '.join(corners)}, {TEMP:g} C and {VDD:g} V. The netlists are written from design/vref_bandgap.toml "
             f"at {revision}. A sample is the pair of the mc and temp testbenches run with one seed, so that the "
             f"mismatch section of the model library draws the same devices in both. The mc testbench gives VREF at "
             f"the operating point, and the temp testbench gives the peak-to-peak VREF from 0 C to 100 C. The "
             f"{2 * count} runs took {wall:.0f} s on {jobs} ngspice processes of one thread each.", "",
             "A testbench prints nan when VREF lies outside 0.5 V to 1.2 V, where the reference is dead or latched. "
             "Such a sample is counted in the table and left out of every statistic, and it counts as a miss of the "
             "drift count. Sigma is taken with ddof 1.", ""]
    held = set(range(1, rows.samples + 1)) <= set(full.seeds)
    if held and full.count > rows.samples:
        lines += [f"signoff judges the spread and drift_mismatch rows over seeds 1 to {rows.samples} at tt, so those "
                  f"samples are also given apart.", ""]
    elif held:
        lines += [f"signoff judges the spread and drift_mismatch rows over these {rows.samples} seeds at tt.", ""]
    else:
        lines += [f"The run does not hold seeds 1 to {rows.samples}, the samples that signoff judges, so they are "
                  f"not given apart.", ""]
    for corner in corners:
        lines += [f"## Figures at {corner}", ""]
        lines += table(figures[corner], rows, predicted, compare=corner == "tt")
        lines.append("")
    if "tt" not in corners:
        lines += ["The sigma of the mismatch budget is not held against this run, which has no tt samples.", ""]
    lines += ["## Histograms", "",
              f"![VREF of every sample]({files['vref'].name})", "",
              f"![Drift of every sample]({files['drift'].name})", "",
              f"The figures of every sample are in {files['samples'].name}. `python -m modalvref.mc --plot-only` "
              f"draws both histograms again from that file without simulating.", ""]
    return lines


def outputs(path):
    path = Path(path)
    return {"samples": path.with_name(f"{path.stem}_samples.csv"), "vref": path.with_name(f"{path.stem}_vref.png"),
            "drift": path.with_name(f"{path.stem}_drift.png")}


def corner_list(texts):
    """corners given as repeated options or lists split by commas or spaces, each once, in the order given"""
    corners = list(dict.fromkeys(word for text in texts for word in re.split(r"[,\s]+", text.strip()) if word))
    unknown = [corner for corner in corners if corner not in spice.CORNERS]
    if unknown or not corners:
        raise McError(f"corner {', '.join(unknown) or '(none)'} is not one of {', '.join(spice.CORNERS)}")
    return corners


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m modalvref.mc",
                                     description="VREF and its drift from 0 C to 100 C in many mismatch samples, "
                                                 "with the report, the samples file and two histograms")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--corner", action="append", help="a corner or a list of corners (default tt)")
    parser.add_argument("--report", default=str(REPORT))
    parser.add_argument("--plot-only", action="store_true",
                        help="draw the histograms again from the samples file beside the report")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    command = " ".join(["python -m modalvref.mc", *map(shlex.quote, sys.argv[1:] if argv is None else argv)])
    files = outputs(args.report)
    try:
        rows = limits()
        if args.plot_only:
            plot(files["samples"], files["vref"], files["drift"], rows)
            print(f"mc: drew {files['vref']} and {files['drift']} from {files['samples']}")
            return 0
        if args.samples < 2 or args.first_seed < 1 or args.jobs < 1:
            raise McError("--samples must be 2 or more, --first-seed and --jobs 1 or more")
        corners = corner_list(args.corner or ["tt"])
        seeds = list(range(args.first_seed, args.first_seed + args.samples))
        tree = revision()
        predicted = predicted_sigma()

        start = time.monotonic()
        samples = simulate(corners, seeds, args.folder, args.jobs, progress=lambda text: print(text, flush=True))
        wall = time.monotonic() - start

        figures = {}
        signoff_seeds = set(range(1, rows.samples + 1))
        for corner in corners:
            group = [item for item in samples if item.corner == corner]
            figures[corner] = [summarize(group, rows.drift_mv)]
            if signoff_seeds < set(seeds):
                figures[corner].insert(0, summarize([item for item in group if item.seed in signoff_seeds],
                                                    rows.drift_mv))

        write_samples(files["samples"], samples, f"{command} at {tree}")
        plot(files["samples"], files["vref"], files["drift"], rows)
        text = "\n".join(report(command, tree, corners, figures, rows, predicted, wall, args.jobs, files))
        Path(args.report).write_text(text)
    except (McError, spice.SpiceError, record.RecordError, OSError) as error:
        print(f"mc: {error}", file=sys.stderr)
        return 2
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
