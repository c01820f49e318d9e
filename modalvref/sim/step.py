import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spice

# wrdata file of the bench
NAMES = ("time", "v(vref)", "i(vload)")
MINIMUM_POINTS = 100

# edges of the load current, in A and as a share of the step
MINIMUM_STEP = 1e-12
LEVEL = 0.01

# settled values, their windows in s and the peak to peak allowed as a share of the first peak
BEFORE = 1e-6
SETTLE = 2e-6
SETTLED = 0.02

HYSTERESIS = 0.01
LIVE = (0.5, 1.2)
FIGURES = ("rout_ohm", "overshoot_pct", "ring_pct", "rout_on_ohm", "rout_off_ohm", "overshoot_on_pct",
           "overshoot_off_pct", "ring_on_pct", "ring_off_pct", "peak_on_uv", "peak_off_uv")


class StepError(spice.SpiceError):
    pass


@dataclass(frozen=True)
class Wave:
    time: np.ndarray
    vref: np.ndarray
    load: np.ndarray


@dataclass(frozen=True)
class Edge:
    rout_ohm: float
    peak_v: float
    overshoot_pct: float
    ring_pct: float
    settled: bool
    scale_v: float


def read(path):
    """the waveforms that the rout bench wrote with wrdata: a header of vector names, then time, V(VREF) and
    the load current, positive out of VREF"""
    path = Path(path)
    if not path.is_file():
        raise StepError(f"no waveform file {path}")
    try:
        table = spice.named(path, NAMES)
    except spice.SpiceError as error:
        raise StepError(str(error)) from None
    if len(table) < MINIMUM_POINTS:
        raise StepError(f"{path}: {len(table)} points, at least {MINIMUM_POINTS} are needed")
    time, vref, load = table.T
    if np.any(np.diff(time) <= 0):
        raise StepError(f"{path}: time does not increase at row {np.flatnonzero(np.diff(time) <= 0)[0] + 3}")
    return Wave(time, vref, load)


def edges(wave):
    """index of the first point of each edge, the load drawn and the load released; an edge is found where the load
    current crosses half of its step and starts where it first leaves its level by 1% of the step"""
    low, high = wave.load[0], wave.load.max()
    step = high - low
    if step < MINIMUM_STEP:
        raise StepError(f"no load step found: the load current never rises {MINIMUM_STEP:g} A above its start")
    above = wave.load > low + step / 2
    turns = np.flatnonzero(np.diff(above.astype(int))) + 1
    if len(turns) != 2:
        raise StepError(f"no load step found: the load current crosses half of its step {len(turns)} times, "
                        f"expected one rise and one fall")

    # the points on the ramp of the load belong to the edge, not to the settled value ahead of it
    starts = []
    for turn, level in zip(turns, (low, high)):
        while turn > 0 and abs(wave.load[turn - 1] - level) > LEVEL * step:
            turn -= 1
        starts.append(int(turn))
    drawn, released = starts

    spans = {"before the load is drawn": (wave.time[0], wave.time[drawn], BEFORE),
             "while the load is drawn": (wave.time[drawn], wave.time[released], SETTLE),
             "after the load is released": (wave.time[released], wave.time[-1], SETTLE)}
    for where, (start, stop, needed) in spans.items():
        if stop - start < needed:
            raise StepError(f"{(stop - start) * 1e6:.3g} us {where}, at least {needed * 1e6:g} us are needed")
    return drawn, released


def _window(time, stop, length):
    """the points of the length of time before index stop, or before the end of the run when stop is None"""
    if stop is None:
        inside = time >= time[-1] - length
    else:
        inside = (time >= time[stop] - length) & (np.arange(time.size) < stop)
    if np.count_nonzero(inside) < 2:
        raise StepError(f"fewer than two points in a window of {length * 1e6:g} us")
    return inside


def _mean(time, values):
    """time average, since the points are not evenly spaced"""
    return float(np.sum((values[1:] + values[:-1]) * np.diff(time)) / 2 / (time[-1] - time[0]))


def _ring(swing, hysteresis):
    """decrement from the first three extremes of swing, which starts at the first peak, its lowest point; 0 when
    swing never turns back by the hysteresis"""
    highest = np.maximum.accumulate(swing)
    turned = np.flatnonzero(swing < highest - hysteresis)
    if not turned.size:
        return 0.0
    second = int(np.argmax(swing[:turned[0]]))
    rest = swing[second:]
    lowest = np.minimum.accumulate(rest)
    back = np.flatnonzero(rest > lowest + hysteresis)
    third = lowest[back[0]] if back.size else lowest[-1]
    return float((swing[second] - third) / (swing[second] - swing[0]) * 100)


def edge(time, vref, before, settle, current, sense):
    """one edge, from its first point to the next edge or the end of the run: before is the settled VREF ahead of
    it, settle marks the window of its own settled value, current is the change of the load current, and sense is
    -1 where VREF falls (the load drawn) and +1 where it rises (the load released); the settled window is judged
    against the first peak, or against the settled change where VREF never passes its settled value"""
    level = _mean(time[settle], vref[settle])
    rout = -(level - before) / current

    # swing is negative at the first peak in either sense
    swing = -sense * (vref - level)
    first = int(np.argmin(swing))
    peak = -float(swing[first])
    scale = max(peak, abs(level - before))
    if scale <= 0:
        return Edge(rout, peak, math.nan, math.nan, False, scale)

    # a response that reaches its settled value without passing it has no first peak and no overshoot
    if peak <= HYSTERESIS * scale:
        overshoot, ring = 0.0, 0.0
    else:
        past = float(swing[first:].max())
        overshoot = past / peak * 100 if past > 0 else 0.0
        ring = _ring(swing[first:], HYSTERESIS * peak)

    settled = np.ptp(vref[settle]) <= SETTLED * scale and LIVE[0] <= level <= LIVE[1]
    return Edge(rout, peak, overshoot, ring, bool(settled), scale)


def worst(first, second, positive=False):
    """the worse of two edges' figures under a maximum, the larger; with positive, a figure that is not positive is
    worse still, so a wrong sense on one edge is never hidden"""
    if math.isnan(first) or math.isnan(second):
        return math.nan
    if positive and min(first, second) <= 0:
        return min(first, second)
    return max(first, second)


def figures(wave):
    """{name: value} of the figures of the load step, every one nan when VREF never settled or left the live band"""
    drawn, released = edges(wave)
    time, vref, load = wave.time, wave.vref, wave.load
    windows = (_window(time, drawn, BEFORE), _window(time, released, SETTLE), _window(time, None, SETTLE))
    levels = [_mean(time[window], vref[window]) for window in windows]
    currents = [_mean(time[window], load[window]) for window in windows]
    on = edge(time[drawn:released], vref[drawn:released], levels[0], windows[1][drawn:released],
              currents[1] - currents[0], -1)
    off = edge(time[released:], vref[released:], levels[1], windows[2][released:], currents[2] - currents[1], 1)

    # the state ahead of the step must be as steady as the step's own end
    steady = np.ptp(vref[windows[0]]) <= SETTLED * on.scale_v and LIVE[0] <= levels[0] <= LIVE[1]
    found = {"rout_ohm": worst(on.rout_ohm, off.rout_ohm, positive=True),
             "overshoot_pct": worst(on.overshoot_pct, off.overshoot_pct),
             "ring_pct": worst(on.ring_pct, off.ring_pct),
             "rout_on_ohm": on.rout_ohm, "rout_off_ohm": off.rout_ohm,
             "overshoot_on_pct": on.overshoot_pct, "overshoot_off_pct": off.overshoot_pct,
             "ring_on_pct": on.ring_pct, "ring_off_pct": off.ring_pct,
             "peak_on_uv": on.peak_v * 1e6, "peak_off_uv": off.peak_v * 1e6}
    if not (steady and on.settled and off.settled):
        return dict.fromkeys(found, math.nan)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m modalvref.sim.step",
                                     description="output resistance, overshoot and ring of VREF from the waveforms "
                                                 "of the rout bench")
    parser.add_argument("path", nargs="?", help="the bench's rout.txt (default $SIGNOFF_DIR/rout.txt)")
    args = parser.parse_args(argv)
    try:
        if args.path is None and not os.environ.get("SIGNOFF_DIR"):
            raise StepError("no waveform file given and SIGNOFF_DIR is not set")
        path = args.path or Path(os.environ["SIGNOFF_DIR"]) / "rout.txt"
        found = figures(read(path))
    except StepError as error:
        print(f"step: {error}", file=sys.stderr)
        return 2
    for name in FIGURES:
        print(f"{name} = {found[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
