import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import ROOT
from ..sim import bench, spice
from . import loop

CORNER = "tt"
TEMP = 27.0
VDD = 1.8
CLOAD = "10p"

# the two .ac runs of the bench, each written whole: voltages at X and XM7, then the currents of vinj and vsense
VECTORS = ("v(X) with voltage injection", "v(XM7) with voltage injection", "i(vinj) with voltage injection",
           "i(vsense) with voltage injection", "v(X) with current injection", "v(XM7) with current injection",
           "i(vinj) with current injection", "i(vsense) with current injection")
POINTS_PER_DECADE = 40
INJECTION_TOLERANCE = 1e-6


class FollowerError(spice.SpiceError):
    pass


# second-order loop

def phase_margin(zeta):
    """phase margin in degrees of the loop w^2 / (s (s + 2 zeta w)) with damping zeta > 0"""
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


def damping(margin):
    """zeta of the second-order loop with this phase margin in degrees, the inverse of phase_margin; a margin of
    90 degrees or more has no finite zeta, and a negative margin gives a negative zeta (a growing ring)"""
    if margin >= 90:
        return math.inf
    if margin <= -90:
        return -math.inf
    angle = math.radians(margin)
    return math.sin(angle) / (2 * math.sqrt(math.cos(angle)))


def overshoot(zeta):
    """the first swing past the settled value in percent of the first peak's deviation from it, for a second-order
    response with damping zeta, and 0 for a response without ringing"""
    if zeta >= 1:
        return 0.0
    if zeta <= -1:
        return math.inf
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


# the bench's data

def _columns(path):
    frequency, (real, imaginary) = spice.scaled(path, len(VECTORS), parts=2, error=FollowerError,
                                                what=f"the frequency, real and imaginary part of each of "
                                                     f"{len(VECTORS)} vectors")
    return frequency, real + 1j * imaginary


def read(path):
    """(frequency, Tv, Ti) of the follower bench's data: Tv = -v(X) / v(XM7) with the voltage injected between X and
    XM7, and Ti = -i(vinj) / i(vsense) with the current injected between the two sources"""
    frequency, (vx, vm, iv, isense, vx2, vm2, iv2, isense2) = _columns(path)

    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise FollowerError(f"{path}: the frequency is not positive and rising at every point")
    decades = math.log10(frequency[-1] / frequency[0])
    if frequency.size < 2 or frequency.size < POINTS_PER_DECADE * decades:
        raise FollowerError(f"{path}: {frequency.size} points over {decades:.2f} decades, at least "
                            f"{POINTS_PER_DECADE} a decade are needed")

    # each run must carry its own injection and none of the other one
    checks = (("the voltage injection", np.abs(vx - vm - 1), 1.0),
              ("the current injection", np.abs(isense2 - iv2 - 1), 1.0),
              ("the voltage-injection run's current source", np.abs(isense - iv), 1.0),
              ("the current-injection run's voltage source", np.abs(vx2 - vm2), np.maximum(1.0, np.abs(vx2))))
    for name, error, scale in checks:
        if np.any(error > INJECTION_TOLERANCE * scale):
            index = int(np.argmax(error / scale))
            raise FollowerError(f"{path}: {name} is off by {error[index]:.3g} at {frequency[index]:.4g} Hz, "
                                f"so the two runs are not the two injections")

    zeros = [name for name, vector in (("v(XM7)", vm), ("i(vsense)", isense2)) if np.any(vector == 0)]
    if zeros:
        raise FollowerError(f"{path}: {zeros[0]} is 0, so the ratio of the injection is not defined")
    return frequency, -vx / vm, -iv2 / isense2


def loop_gain(tv, ti):
    """the loop gain from the ratios of voltage and current injection at one break"""
    return (tv * ti - 1) / (tv + ti + 2)


@dataclass(frozen=True)
class Passage:
    frequency: float
    magnitude: float
    counterclockwise: bool


@dataclass(frozen=True)
class Margin:
    frequency: float
    phase_margin: float
    low_gain: float
    passages: tuple = ()

    @property
    def damping(self):
        return damping(self.phase_margin)

    @property
    def overshoot(self):
        return overshoot(self.damping)


def _wrapped(angle):
    return (angle + 180) % 360 - 180


def margin(frequency, gain):
    """unity-gain frequency, phase margin and |T| at the lowest frequency of a loop gain T(f), with every passage
    of T across the negative real axis outside -1; exactly one falling crossing of |T| = 1 is expected, and the
    loop must be negative feedback at the lowest frequency"""
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    if gain[0].real <= 0:
        raise FollowerError(f"T = {gain[0]:.4g} at {frequency[0]:.4g} Hz is not on the positive real side, so the "
                            f"loop is not negative feedback there")
    logs = np.log(frequency)
    magnitude = np.log(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    above = magnitude > 0

    changes = np.flatnonzero(above[:-1] != above[1:])
    if changes.size != 1 or not above[0]:
        where = ", ".join(f"{frequency[index] / 1e6:.4g} MHz" for index in changes)
        if changes.size == 0:
            state = "above" if above[0] else "below"
            found = f"no crossing, |T| stays {state} 1 from {frequency[0]:.4g} Hz to {frequency[-1]:.4g} Hz"
        elif changes.size == 1:
            found = f"one rising crossing near {where}"
        else:
            found = f"{changes.size} crossings near {where}"
        raise FollowerError(f"exactly one falling crossing of |T| = 1 is expected, found {found}")

    # log-log interpolation of the magnitude, phase linear in log f
    index = changes[0]
    share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    where = logs[index] + share * (logs[index + 1] - logs[index])
    angle = phase[index] + share * (phase[index + 1] - phase[index])

    # the broken loop can have a right-half-plane pole pair, which lifts the phase through +180 degrees while |T|
    # is far above 1. The margin is therefore the angle to -1 the short way, and every such passage is listed.
    passages = []
    turns = np.floor((phase + 180) / 360)
    for step in np.flatnonzero(turns[:-1] != turns[1:]):
        edge = 360 * max(turns[step], turns[step + 1]) - 180
        part = (edge - phase[step]) / (phase[step + 1] - phase[step])
        size = math.exp(magnitude[step] + part * (magnitude[step + 1] - magnitude[step]))
        if size > 1:
            passages.append(Passage(math.exp(logs[step] + part * (logs[step + 1] - logs[step])), size,
                                    bool(turns[step + 1] > turns[step])))
    return Margin(float(math.exp(where)), float(_wrapped(180 + angle)), float(abs(gain[0])), tuple(passages))


@dataclass(frozen=True)
class Figures:
    corner: str
    temp: float
    vdd: float
    cload: str
    vref: float
    x: float
    margin: Margin

    @property
    def frequency(self):
        return self.margin.frequency

    @property
    def phase_margin(self):
        return self.margin.phase_margin

    @property
    def damping(self):
        return self.margin.damping

    @property
    def overshoot(self):
        return self.margin.overshoot


def figures(path):
    """the loop-gain figures of a data file of the follower bench"""
    frequency, tv, ti = read(path)
    try:
        return margin(frequency, loop_gain(tv, ti))
    except FollowerError as error:
        raise FollowerError(f"{path}: {error}") from None


def _name(corner, temp, vdd, cload):
    return f"{corner}_{temp:g}_{vdd:g}_{cload}"


def measure(folder, corner=CORNER, temp=TEMP, vdd=VDD, cload=CLOAD, netlists=bench.NETLISTS):
    """the follower's loop gain at one point, on a copy of the netlists broken at the gate of M7, in a folder of
    its own under folder"""
    cut = loop.AT_M7
    name = _name(corner, temp, vdd, cload)
    place = Path(folder) / name
    copies = loop.broken(netlists, place / "netlists", cut)

    # a table left by an earlier run must not stand in for one that did not finish
    for stale in (*cut.tables, f"{cut.bench}.log"):
        (place / stale).unlink(missing_ok=True)

    log = spice.run(bench.deck(cut.bench, corner, temp, vdd, copies, params={"cload": cload}), place, cut.bench)
    where = f"bench {cut.bench} at {corner}, {temp:g} C, {vdd:g} V, {cload}F"
    found = spice.need(spice.values(log), ("vref_op", "x_op", "live"), where)
    vref = found["vref_op"]
    if found["live"] != 1 or not loop.LIVE_WINDOW[0] <= vref <= loop.LIVE_WINDOW[1]:
        raise FollowerError(f"{where}: VREF rests at {vref:.3f} V, outside the live window, so the loop has no "
                            f"live state to be measured at")
    return Figures(corner, float(temp), float(vdd), cload, vref, found["x_op"], figures(place / cut.tables[0]))


def report(found):
    return [f"super source follower of {loop.CELL} broken at {loop.AT_M7.where}, {found.corner}, {found.temp:g} C, "
            f"{found.vdd:g} V, {found.cload}F on VREF",
            f"VREF at the operating point  {found.vref:.4f} V (X at {found.x:.4f} V)",
            f"loop gain at 1 kHz           {found.margin.low_gain:.4g} "
            f"({20 * math.log10(found.margin.low_gain):.1f} dB)",
            f"unity-gain frequency         {found.frequency / 1e6:.4g} MHz",
            f"phase margin                 {found.phase_margin:.2f} degrees",
            f"damping                      {found.damping:.3f}",
            f"predicted overshoot          {found.overshoot:.1f} %",
            *(f"T passes -180 degrees outside -1 at {item.frequency / 1e6:.4g} MHz, |T| = {item.magnitude:.4g}, "
              f"{'counterclockwise' if item.counterclockwise else 'clockwise'}" for item in found.margin.passages)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m modalvref.sizing.follower",
                                     description="phase margin of the super source follower from its loop gain, by "
                                                 "voltage and current injection at the gate of M7")
    parser.add_argument("--corner", default=CORNER, choices=spice.CORNERS)
    parser.add_argument("--temp", type=float, default=TEMP)
    parser.add_argument("--vdd", type=float, default=VDD)
    parser.add_argument("--cload", default=CLOAD, help="load on VREF in ngspice notation, such as 1p")
    parser.add_argument("--folder", default=str(ROOT / "build" / "follower"))
    parser.add_argument("--netlists", default=str(bench.NETLISTS))
    args = parser.parse_args(argv)
    try:
        found = measure(args.folder, args.corner, args.temp, args.vdd, args.cload, args.netlists)
    except spice.SpiceError as error:
        print(f"follower loop could not be measured: {error}")
        return 1
    print("\n".join(report(found)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
