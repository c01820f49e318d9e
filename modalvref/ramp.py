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
# a power-down and a 10 us ramp back, where the charge that a short fall leaves on the core lasts longest
CYCLE_POINTS = (("ff", 0.0, 1.6), ("ff", 0.0, 1.95), ("fs", 0.0, 1.6), ("fs", 0.0, 1.95))
FALLS = ("1u", "10u")
OFF_TIMES = ("1u", "3u", "10u")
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
    """one start from a ramp, one restart after the mirror was held off (ramp None), or one start after a
    power-down (fall and off set, ramp None)"""
    corner: str
    temp: float
    vdd: float
    ramp: str = None
    settle_us: float = None
    level: float = None
    fault: str = None
    fall: str = None
    off: str = None

    @property
    def cycle(self):
        return self.fall is not None

    @property
    def limit_us(self):
        """settling allowed from the start of the ramp, from the release of the mirror, or from the start of
        the ramp back, which the settle row counts from"""
        return SETTLE_US + (0.0 if self.ramp is None else seconds(self.ramp) * 1e6)

    @property
    def case(self):
        if self.cycle:
            return f"fall {self.fall}, {self.off} off"
        return f"ramp {self.ramp}" if self.ramp else "restart at 152 us"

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


def judge(corner, temp, vdd, ramp, found, fall=None, off=None):
    """a Run from the figures a deck printed; a missing figure is a fault, nan is a reference that did not start"""
    if fall is not None:
        names = ("t_cycle_us", "vref_end")
    else:
        names = ("t_settle_us", "vref_end") if ramp is not None else ("t_restart_us", "vref_held")
    missing = [name for name in names if name not in found]
    if missing:
        return Run(corner, temp, vdd, ramp, fault=f"printed no {missing[0]}", fall=fall, off=off)
    return Run(corner, temp, vdd, ramp, found[names[0]], found[names[1]], fall=fall, off=off)


def _deck(corner, temp, vdd, ramp, netlists, fall=None, off=None):
    if fall is not None:
        settings = (f".param fall_time={seconds(fall):g} off_time={seconds(off):g}",)
        return bench.deck("cycle", corner, temp, vdd, netlists, settings=settings)
    if ramp is None:
        return bench.deck("collapse", corner, temp, vdd, netlists)
    run_time = seconds(ramp) + AFTER_US * 1e-6
    settings = (f".param ramp_time={seconds(ramp):g} run_time={run_time:g}",)
    return bench.deck("ramp", corner, temp, vdd, netlists, settings=settings)


def _name(corner, temp, vdd, ramp, fall=None, off=None):
    case = f"fall{fall}_off{off}" if fall is not None else ramp or "collapse"
    return f"{corner}_{temp:g}_{vdd:g}_{case}"


def run(folder, netlists=bench.NETLISTS, points=POINTS, ramps=RAMPS, collapse=False, cycle=False, jobs=JOBS,
        cycle_points=CYCLE_POINTS, falls=FALLS, off_times=OFF_TIMES):
    """every ramp at every point, the restart after a collapse, and the start after every power-down at the
    cycle points, each in a folder of its own"""
    folder = Path(folder)
    cases = [(point, ramp, None, None) for point in points for ramp in ramps]
    if collapse:
        cases += [(point, None, None, None) for point in points]
    if cycle:
        cases += [(point, None, fall, off) for point in cycle_points for fall in falls for off in off_times]
    decks = {}
    for (corner, temp, vdd), ramp, fall, off in cases:
        name = _name(corner, temp, vdd, ramp, fall, off)
        decks[name] = _deck(corner, temp, vdd, ramp, netlists, fall, off)
        (folder / name / f"{name}.log").unlink(missing_ok=True)

    failed = None
    try:
        spice.run_all(decks, folder, jobs)
    except spice.SpiceError as error:
        failed = error

    found = []
    for (corner, temp, vdd), ramp, fall, off in cases:
        name = _name(corner, temp, vdd, ramp, fall, off)
        log = folder / name / f"{name}.log"
        try:
            if not log.is_file():
                raise spice.SpiceError(f"ngspice left no log {log}")
            text = log.read_text()
            faults = spice.faults(text)
            if faults:
                raise spice.SpiceError(f"{log}: {'; '.join(faults[:3])}")
            found.append(judge(corner, temp, vdd, ramp, spice.values(text), fall, off))
        except spice.SpiceError as error:
            found.append(Run(corner, temp, vdd, ramp, fault=str(error), fall=fall, off=off))
    if failed is not None and all(item.fault is None for item in found):
        raise failed
    return found


def worst(runs):
    """a failing run before every passing one, then the longest settling; the order of runs does not matter"""
    if not runs:
        raise RampError("no runs to choose the worst from")

    def key(item):
        settle = item.settle_us if item.settle_us is not None and math.isfinite(item.settle_us) else math.inf
        return (item.passes, item.fault is None, -settle, item.corner, item.temp, item.vdd, item.case)
    return min(runs, key=key)


def report(runs):
    lines = [f"{'corner':<8}{'T (C)':>6}{'VDD (V)':>8}  {'case':<20}{'settle (us)':>12}{'VREF (V)':>10}  verdict"]
    for item in runs:
        settle = "-" if item.settle_us is None or not math.isfinite(item.settle_us) else f"{item.settle_us:.2f}"
        level = "-" if item.level is None or not math.isfinite(item.level) else f"{item.level:.4f}"
        lines.append(f"{item.corner:<8}{item.temp:>6g}{item.vdd:>8g}  {item.case:<20}{settle:>12}{level:>10}  "
                     f"{item.verdict}")
    item = worst(runs)
    lines.append(f"worst: {item.corner}, {item.temp:g} C, {item.vdd:g} V, {item.case}: {item.verdict}")
    missed = sum(not item.passes for item in runs)
    lines.append(f"{missed} of {len(runs)} missed")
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
    parser.add_argument("--cycle", action="store_true",
                        help="also power the supply down (falls of 1 us and 10 us, 1 us to 10 us at 0 V) at ff and "
                             "fs, 0 C, and time the start from a 10 us ramp back")
    parser.add_argument("--jobs", type=int, default=JOBS)
    args = parser.parse_args(argv)
    try:
        ramps = tuple(args.ramp or RAMPS)
        for ramp in ramps:
            seconds(ramp)
        runs = run(args.folder, args.netlists, ramps=ramps, collapse=args.collapse, cycle=args.cycle, jobs=args.jobs)
    except spice.SpiceError as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 2
    print("\n".join(report(runs)))
    return 0 if all(item.passes for item in runs) else 1


if __name__ == "__main__":
    sys.exit(main())
