import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from . import ROOT
from .sim import bench, spice

# where a start-up path is weakest, after the architecture's section Start-up
POINTS = (("ss", 0.0, 1.6), ("sf", 0.0, 1.6), ("fs", 0.0, 1.6), ("ff", 100.0, 1.95))
RAMPS = ("1u", "10u", "1m")
SETTLE_US = 100.0
AFTER_US = 200.0
JOBS = 4

_SCALE = {"n": 1e-9, "u": 1e-6, "m": 1e-3}


class RampError(spice.SpiceError):
    pass


def seconds(text):
    """a ramp time such as 10u or 1m in seconds"""
    text = str(text).strip().lower()
    try:
        if text and text[-1] in _SCALE:
            value = float(text[:-1]) * _SCALE[text[-1]]
        else:
            value = float(text)
    except ValueError:
        raise RampError(f"ramp time {text!r} is not a number with an optional n, u or m") from None
    if not math.isfinite(value) or value <= 0:
        raise RampError(f"ramp time {text!r} must be positive")
    return value


@dataclass(frozen=True)
class Run:
    """one start from a ramp, or one restart after the mirror was held off (ramp None)"""
    corner: str
    temp: float
    vdd: float
    ramp: str = None
    settle_us: float = None
    level: float = None
    fault: str = None

    @property
    def limit_us(self):
        """settling allowed from the start of the ramp, or from the release of the mirror"""
        return SETTLE_US + (0.0 if self.ramp is None else seconds(self.ramp) * 1e6)

    @property
    def passes(self):
        return self.fault is None and self.settle_us is not None and math.isfinite(self.settle_us) \
            and self.settle_us <= self.limit_us

    @property
    def verdict(self):
        if self.fault is not None:
            return f"fails: could not run: {self.fault}"
        if self.settle_us is None or not math.isfinite(self.settle_us):
            return "fails: VREF ends outside the live window, the reference did not start"
        if self.settle_us > self.limit_us:
            return f"fails: settles after {self.settle_us:.1f} us, more than {self.limit_us:g} us"
        return "passes"


def judge(corner, temp, vdd, ramp, found):
    """a Run from the figures a deck printed; a missing figure is a fault, nan is a reference that did not start"""
    names = ("t_settle_us", "vref_end") if ramp is not None else ("t_restart_us", "vref_held")
    missing = [name for name in names if name not in found]
    if missing:
        return Run(corner, temp, vdd, ramp, fault=f"printed no {missing[0]}")
    return Run(corner, temp, vdd, ramp, found[names[0]], found[names[1]])


def _deck(name, corner, temp, vdd, ramp, netlists):
    settings = ()
    if ramp is not None:
        run_time = seconds(ramp) + AFTER_US * 1e-6
        settings = (f".param ramp_time={seconds(ramp):g} run_time={run_time:g}",)
    return bench.deck(name, corner, temp, vdd, netlists, settings=settings)


def _name(corner, temp, vdd, ramp):
    return f"{corner}_{temp:g}_{vdd:g}_{ramp or 'collapse'}"


def run(folder, netlists=bench.NETLISTS, points=POINTS, ramps=RAMPS, collapse=False, jobs=JOBS):
    """every ramp at every point, and the restart after a collapse, each in a folder of its own"""
    folder = Path(folder)
    cases = [(point, ramp) for point in points for ramp in ramps]
    if collapse:
        cases += [(point, None) for point in points]
    decks = {}
    for (corner, temp, vdd), ramp in cases:
        name = _name(corner, temp, vdd, ramp)
        decks[name] = _deck("ramp" if ramp else "collapse", corner, temp, vdd, ramp, netlists)
        (folder / name / f"{name}.log").unlink(missing_ok=True)

    failed = None
    try:
        spice.run_all(decks, folder, jobs)
    except spice.SpiceError as error:
        failed = error

    found = []
    for (corner, temp, vdd), ramp in cases:
        name = _name(corner, temp, vdd, ramp)
        log = folder / name / f"{name}.log"
        try:
            if not log.is_file():
                raise spice.SpiceError(f"ngspice left no log {log}")
            text = log.read_text()
            faults = spice.faults(text)
            if faults:
                raise spice.SpiceError(f"{log}: {'; '.join(faults[:3])}")
            found.append(judge(corner, temp, vdd, ramp, spice.values(text)))
        except spice.SpiceError as error:
            found.append(Run(corner, temp, vdd, ramp, fault=str(error)))
    if failed is not None and all(item.fault is None for item in found):
        raise failed
    return found


def worst(runs):
    """a failing run before every passing one, then the longest settling; the order of runs does not matter"""
    if not runs:
        raise RampError("no runs to choose the worst from")

    def key(item):
        settle = item.settle_us if item.settle_us is not None and math.isfinite(item.settle_us) else math.inf
        return (item.passes, item.fault is None, -settle, item.corner, item.temp, item.vdd, item.ramp or "")
    return min(runs, key=key)


def report(runs):
    lines = [f"{'corner':<8}{'T (C)':>6}{'VDD (V)':>8}  {'case':<16}{'settle (us)':>12}{'VREF (V)':>10}  verdict"]
    for item in runs:
        case = f"ramp {item.ramp}" if item.ramp else "restart at 152 us"
        settle = "-" if item.settle_us is None or not math.isfinite(item.settle_us) else f"{item.settle_us:.2f}"
        level = "-" if item.level is None or not math.isfinite(item.level) else f"{item.level:.4f}"
        lines.append(f"{item.corner:<8}{item.temp:>6g}{item.vdd:>8g}  {case:<16}{settle:>12}{level:>10}  {item.verdict}")
    item = worst(runs)
    lines.append(f"worst: {item.corner}, {item.temp:g} C, {item.vdd:g} V, "
                 f"{'ramp ' + item.ramp if item.ramp else 'restart'}: {item.verdict}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m modalvref.ramp",
                                     description="start the reference from supply ramps and after a collapse "
                                                 "of its mirror, at the points where a start-up path is weakest")
    parser.add_argument("--folder", default=str(ROOT / "build" / "ramp"))
    parser.add_argument("--netlists", default=str(bench.NETLISTS))
    parser.add_argument("--ramp", action="append", help="ramp time such as 10u or 1m (default 1u, 10u and 1m)")
    parser.add_argument("--collapse", action="store_true",
                        help="also hold the mirror off for 2 us once settled and time the restart")
    parser.add_argument("--jobs", type=int, default=JOBS)
    args = parser.parse_args(argv)
    try:
        ramps = tuple(args.ramp or RAMPS)
        for ramp in ramps:
            seconds(ramp)
        runs = run(args.folder, args.netlists, ramps=ramps, collapse=args.collapse, jobs=args.jobs)
    except spice.SpiceError as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 2
    print("\n".join(report(runs)))
    return 0 if all(item.passes for item in runs) else 1


if __name__ == "__main__":
    sys.exit(main())
