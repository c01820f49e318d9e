import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from itertools import zip_longest
from pathlib import Path

from .. import ROOT
from . import bench, spice

FOLDER = ROOT / "build" / "batch"
BENCHMARK_BENCH = "core_op"
BENCHMARK_FIGURE = "vref"
BENCHMARK_CORNERS = ("tt", "ss")
BENCHMARK_SUPPLIES = (1.6, 1.95)
BENCHMARK_TRIALS = 12

# a trial key that sets the circuit temperature in C rather than a parameter
TEMP = "temp"

_NAME = re.compile(r"^[A-Za-z_]\w*$")
_MARKER = re.compile(r"^batch_(trial \d+ (?:begin|end)|round end)$")
_PRINTED = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(.*?)\s*$")
_NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")
_STALLED = re.compile(r"simulation\(s\) aborted|no convergence|timestep too small|dc solution failed", re.I)


class RoundError(spice.SpiceError):
    def __init__(self, message, failures=None, finished=None):
        super().__init__(message)
        self.failures = failures or {}
        self.finished = finished or {}


@dataclass(frozen=True)
class Outcome:
    index: int
    corner: str
    parameters: dict
    figures: dict = field(default_factory=dict)
    reason: str = None

    @property
    def passes(self):
        return self.reason is None


def checked(trials):
    """the trials as lists of (name, value); every trial must set the same parameters to finite numbers"""
    trials = [dict(trial) for trial in trials]
    if not trials:
        raise spice.SpiceError("a round needs at least one trial")
    names = sorted(trials[0])
    for index, trial in enumerate(trials):
        if sorted(trial) != names:
            raise spice.SpiceError(f"trial {index} sets {', '.join(sorted(trial)) or 'nothing'}, "
                                   f"trial 0 sets {', '.join(names) or 'nothing'}")
        for name, value in trial.items():
            if not _NAME.match(name):
                raise spice.SpiceError(f"trial {index}: {name!r} is not a parameter name")
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise spice.SpiceError(f"trial {index}: {name} = {value!r} is not a finite number")
    return [[(name, float(trial[name])) for name in names] for trial in trials]


def deck(name, corner, temp, vdd, trials, header=spice.header, netlists=bench.NETLISTS, benches=bench.BENCHES):
    """a bench of benches/ under the runner's header and the cells' netlists, with its control body once for
    each trial between marker lines"""
    path, title, body = bench.read(name, benches)
    lines = body.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise spice.SpiceError(f"{path}: no single .control section")
    includes = []
    for cell in bench.CELLS:
        netlist = Path(netlists) / f"{cell}.spice"
        if not netlist.is_file():
            raise spice.SpiceError(f"no netlist {netlist}")
        includes.append(f".include {netlist.resolve()}")

    # control body once a trial
    # Every trial sets the same parameters, because an alterparam stays in force through later resets.
    control = lines[starts[0] + 1:ends[0]]
    text = [title, header(corner, temp, vdd).rstrip("\n"), *includes, *lines[:starts[0]], ".control"]
    for index, trial in enumerate(checked(trials)):
        text.append(f"echo batch_trial {index} begin")
        text += [f"alterparam {parameter}={value!r}" for parameter, value in trial if parameter != TEMP]
        text.append("reset")

        # the option holds only until the next reset, so it follows each one
        text += [f"option temp={value!r}" for parameter, value in trial if parameter == TEMP]
        text += [*control, "destroy all", f"echo batch_trial {index} end"]

    # ngspice exits with 1 and "no simulations run" after the control section when the last trial's op
    # fails, so the round ends with quit once its closing marker is out.
    text += ["echo batch_round end", "quit", *lines[ends[0]:]]
    return "\n".join(text) + "\n"


def _value(name, text):
    if _NUMBER.match(text) or text.lower().lstrip("+-") in ("nan", "inf"):
        value = float(text)
        return (value, None) if math.isfinite(value) else (None, f"{name} = {text}")
    parts = text.split(",")
    if len(parts) == 2 and all(_NUMBER.match(part) for part in parts):
        return None, f"{name} = {text}, complex, the nan of the guard"
    return None, f"{name} = {text!r} is not a number"


def score(index, corner, parameters, block, figures):
    """the outcome of one trial from the log lines between its markers"""
    found = spice.faults("\n".join(block))
    if found:
        stalled = any(_STALLED.search(line) for line in block)
        reason = ("did not converge: " if stalled else "ngspice: ") + "; ".join(found[:3])
        return Outcome(index, corner, parameters, reason=reason)

    printed = {}
    for line in block:
        match = _PRINTED.match(line)
        if match:
            printed.setdefault(match[1].lower(), []).append(match[2])
    values, problems = {}, []
    for name in figures:
        texts = printed.get(name.lower(), [])
        if len(texts) != 1:
            problems.append(f"printed no {name}" if not texts else f"printed {name} {len(texts)} times")
            continue
        value, problem = _value(name, texts[0])
        if problem:
            problems.append(problem)
        else:
            values[name] = value
    if problems:
        return Outcome(index, corner, parameters, reason="; ".join(problems))
    return Outcome(index, corner, parameters, values)


def read(log, trials, figures, corner="tt", where="ngspice"):
    """the outcome of each trial of one process's log; a log whose markers are not in order, or that has a
    fault outside every trial, raises RoundError"""
    trials = checked(trials)
    lines = log.splitlines()
    markers = [(number, line.strip()) for number, line in enumerate(lines) if _MARKER.match(line.strip())]
    expected = [f"batch_trial {index} {end}" for index in range(len(trials)) for end in ("begin", "end")]
    expected.append("batch_round end")
    labels = [label for _, label in markers]
    if labels != expected:
        if labels == expected[:len(labels)]:
            after = labels[-1] if labels else "the start"
            raise RoundError(f"{where}: the log stops after {after}; ngspice ended the round early")
        position = next(place for place, (want, got) in enumerate(zip_longest(expected, labels)) if want != got)
        got = labels[position] if position < len(labels) else "missing"
        raise RoundError(f"{where}: marker {position + 1} is {got}, expected {expected[position]}")

    # lines outside every trial
    places = [number for number, _ in markers]
    outside = lines[:places[0]] + lines[places[-2] + 1:]
    for index in range(1, len(trials)):
        outside += lines[places[2 * index - 1] + 1:places[2 * index]]
    found = spice.faults("\n".join(outside))
    if found:
        raise RoundError(f"{where}: outside every trial: {'; '.join(found[:3])}")

    outcomes = []
    for index, trial in enumerate(trials):
        block = lines[places[2 * index] + 1:places[2 * index + 1]]
        outcomes.append(score(index, corner, dict(trial), block, figures))
    return outcomes


def _tail(log, console):
    found = spice.faults(log + "\n" + console)
    if not found:
        found = [line.strip() for line in (log + "\n" + console).splitlines() if line.strip()][-3:]
    return "; ".join(found[-3:]) or "no output"


def run_corner(name, trials, corner, folder, figures, temp=27.0, vdd=1.8, header=spice.header,
               netlists=bench.NETLISTS, benches=bench.BENCHES, timeout=900):
    """one ngspice process on one thread that evaluates every trial at one corner; returns the outcomes"""
    if shutil.which("ngspice") is None:
        raise spice.SpiceError("ngspice is not installed")
    text = deck(name, corner, temp, vdd, trials, header, netlists, benches)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    log.unlink(missing_ok=True)

    # ngspice writes the log itself with -o, where stderr shares the descriptor of a line-buffered stdout.
    # Through a pipe the two streams arrive out of order, and a fault would land in the wrong trial.
    env = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder.resolve()))
    try:
        done = subprocess.run(["ngspice", "-b", "-o", log.name, path.name], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise RoundError(f"{path}: ngspice did not finish in {timeout} s") from None
    console = done.stdout + done.stderr
    (folder / f"{name}.console").write_text(console)
    written = log.read_text(errors="replace") if log.is_file() else ""

    if done.returncode < 0:
        raise RoundError(f"{path}: ngspice was killed by signal {-done.returncode}: {_tail(written, console)}")
    if done.returncode != 0:
        raise RoundError(f"{path}: ngspice exited with {done.returncode}: {_tail(written, console)}")
    if not log.is_file():
        raise RoundError(f"{path}: ngspice wrote no log {log.name}: {_tail('', console)}")
    found = spice.faults(console)
    if found:
        raise RoundError(f"{path}: on the console: {'; '.join(found[:3])}")
    return read(written, trials, figures, corner, str(path))


def run_round(name, trials, corners, folder, figures, jobs=None, temp=27.0, vdd=1.8, header=spice.header,
              netlists=bench.NETLISTS, benches=bench.BENCHES, timeout=900):
    """{corner: [Outcome]} of the trials, one ngspice process a corner in a folder of its own, up to jobs
    side by side; a corner whose process failed fails the round with RoundError"""
    trials, corners = [dict(trial) for trial in trials], tuple(corners)
    checked(trials)
    if not figures:
        raise spice.SpiceError("a round must ask for at least one figure")
    if not corners or len(set(corners)) != len(corners):
        raise spice.SpiceError(f"corners {', '.join(corners) or 'none'}: each must be given once")
    folder = Path(folder)
    jobs = max(1, min(len(corners), jobs or os.cpu_count() or 1))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {corner: pool.submit(run_corner, name, trials, corner, folder / corner, figures, temp, vdd,
                                       header, netlists, benches, timeout)
                   for corner in corners}
        finished, failures = {}, {}
        for corner, future in futures.items():
            try:
                finished[corner] = future.result()
            except spice.SpiceError as error:
                failures[corner] = str(error)
    if failures:
        raise RoundError("; ".join(f"{corner}: {message}" for corner, message in failures.items()),
                         failures, finished)
    return finished


def benchmark(folder, jobs, count=BENCHMARK_TRIALS, corners=BENCHMARK_CORNERS, temp=27.0):
    """one round of core_op over the supply, run by the batch runner and then one process a trial"""
    low, high = BENCHMARK_SUPPLIES
    trials = [{"vdd": round(low + (high - low) * index / (count - 1), 4)} for index in range(count)]
    runs = count * len(corners)
    folder = Path(folder)
    lines = [f"bench {BENCHMARK_BENCH}, {count} trials of vdd from {low:g} V to {high:g} V at "
             f"{' and '.join(corners)}, {temp:g} C, spice.header on both sides",
             f"cores {os.cpu_count()}, jobs {jobs}, load average {os.getloadavg()[0]:.2f} at the start"]

    # batch runner
    start = time.perf_counter()
    batched = run_round(BENCHMARK_BENCH, trials, corners, folder / "batch", [BENCHMARK_FIGURE], jobs, temp)
    batch_time = time.perf_counter() - start

    # one process a trial
    decks = {f"{corner}_{index:02d}": bench.deck(BENCHMARK_BENCH, corner, temp, trial["vdd"])
             for corner in corners for index, trial in enumerate(trials)}
    start = time.perf_counter()
    logs = spice.run_all(decks, folder / "single", jobs)
    single_time = time.perf_counter() - start

    # same figures on both sides
    differences, misses = [], 0
    for corner in corners:
        for outcome in batched[corner]:
            found = spice.values(logs[f"{corner}_{outcome.index:02d}"]).get(BENCHMARK_FIGURE, math.nan)
            if not outcome.passes or not math.isfinite(found):
                misses += 1
                continue
            differences.append(abs(outcome.figures[BENCHMARK_FIGURE] - found))

    rows = [("batch runner", len(corners), batch_time), ("one process a trial", runs, single_time)]
    lines.append(f"{'side':<22}{'processes':>10}{'trial runs':>12}{'wall (s)':>10}{'trials/min':>12}")
    for label, processes, wall in rows:
        lines.append(f"{label:<22}{processes:>10}{runs:>12}{wall:>10.1f}{runs / wall * 60:>12.1f}")
    lines.append(f"speed-up {single_time / batch_time:.2f}")
    largest = f"{max(differences) * 1e3:.4f} mV" if differences else "-"
    lines.append(f"largest difference of {BENCHMARK_FIGURE} between the sides {largest} over "
                 f"{len(differences)} trial runs, {misses} misses")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m modalvref.sim.batch",
                                     description="batch ngspice runner of the refinement")
    parser.add_argument("--benchmark", action="store_true",
                        help="time one round of core_op by the batch runner and by one process a trial")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--folder", default=str(FOLDER / "benchmark"))
    args = parser.parse_args(argv)
    if not args.benchmark:
        parser.error("nothing to do without --benchmark")
    try:
        lines = benchmark(args.folder, args.jobs)
    except spice.SpiceError as error:
        print(f"batch: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
