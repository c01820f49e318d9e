import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

from .. import tables
from ..record import CASCODE, DEVICES as CORE
from . import equations

TEMPERATURES = (0.0, 27.0, 100.0)
# the NMOS diode that the benches hang on IBIAS
LOAD = ("sky130_fd_pr__nfet_01v8", 1.0, 2.0)
LOAD_UNITS = 20

# lowest drain voltage of the tables
VDS_FLOOR = 0.005

# scan of the outer loop, in amperes of I
SCAN = np.geomspace(2e-9, 4e-6, 56)


class SolverError(RuntimeError):
    pass


class Starved(Exception):
    pass


@dataclass
class Point:
    corner: str
    temp: float
    vdd: float
    current: float
    nodes: dict
    currents: dict
    margins: dict
    crossings: list
    slope: float
    idd: float
    notes: list = field(default_factory=list)

    @property
    def vref(self):
        return self.nodes["VREF"]


def crossings(ratios):
    """(index, sense) of each place where a scanned return ratio passes through 1 between index and index + 1;
    a point exactly at 1 counts once, and only where its neighbours lie on opposite sides"""
    signs = np.sign(np.asarray(ratios, dtype=float) - 1)
    found = []
    index = 0
    while index < len(signs) - 1:
        low = signs[index]
        if not np.isfinite(low) or low == 0:
            index += 1
            continue
        ahead = index + 1
        while ahead < len(signs) and signs[ahead] == 0:
            ahead += 1
        if ahead < len(signs) and np.isfinite(signs[ahead]) and signs[ahead] != low:
            found.append((index, "falling" if low > 0 else "rising"))
        index = ahead
    return found


def settle(step, start, what, tolerance=1e-8, limit=60):
    """fixed point of step from start; one that does not settle within the limit raises SolverError"""
    value = start
    for _ in range(limit):
        following = step(value)
        if abs(following - value) < tolerance:
            return following
        value = following
    raise SolverError(f"{what} does not settle in {limit} steps")


def root_log(function, low, high, what, points=41):
    """root of a function of a current that changes sign once on a log scan from low to high;
    points where the tables end are skipped"""
    scan = np.geomspace(low, high, points)
    values = []
    for value in scan:
        try:
            values.append(function(value))
        except (tables.TableError, SolverError, ValueError):
            values.append(math.nan)
    for index in range(points - 1):
        if np.isfinite(values[index]) and np.isfinite(values[index + 1]) and values[index] * values[index + 1] <= 0:
            return brentq(function, scan[index], scan[index + 1], xtol=scan[index] * 1e-10, rtol=1e-12)
    raise SolverError(f"{what}: no balance between {low:.1e} A and {high:.1e} A")


class Core:
    """the reference of one sizing record on the kit tables at one corner, temperature and supply"""

    def __init__(self, record, kit, corner, temp, vdd=1.8):
        self.record, self.kit = record, kit
        self.corner, self.temp, self.vdd = corner, float(temp), float(vdd)
        self.units = {}
        self.cascode = CASCODE in record.devices
        self.last_g6 = None
        for name in CORE + ((CASCODE,) if self.cascode else ()):
            device = record.devices[name]
            unit = device.unit
            self.units[name] = (kit.mos(unit.device, w=unit.w, l=unit.l, stack=unit.stack), device.count)
        if self.cascode:
            unit = record.devices[CASCODE].unit
            self.body = kit.body(unit.device, unit.w, unit.l)
        pnp = record.pnp
        self.q1 = (kit.pnp(pnp.device), pnp.q1)
        self.q2 = (kit.pnp(pnp.device), pnp.q2)
        self.load = (kit.mos(LOAD[0], w=LOAD[1], l=LOAD[2]), LOAD_UNITS)

    # device currents and voltages, whole devices
    def current(self, name, vgs, vds):
        unit, count = self.units[name]
        return count * unit.current(vgs, vds, self.corner, self.temp)

    def vgs(self, name, current, vds):
        unit, count = self.units[name]
        return unit.vgs(current / count, vds, self.corner, self.temp)

    def diode(self, name, current):
        """|VGS| of a diode-connected device, whose VDS is its own VGS"""
        unit, count = self.units[name] if name in self.units else self.load
        return unit.diode(current / count, self.corner, self.temp)

    def vdsat(self, name, current):
        unit, count = self.units[name]
        return unit.vdsat(current / count, self.corner, self.temp)

    def vbe(self, transistor, current):
        pnp, count = transistor
        return pnp.vbe(current / count, self.corner, self.temp)

    def node_r(self, current, vsg, where):
        """node R, where M11 feeds Q1 and M1 takes I back"""
        def into_q1(r):
            current11 = self.current("M11", vsg, self.vdd - r)
            if current11 <= current:
                raise SolverError(f"Q1 has no current {where}")
            return self.vbe(self.q1, current11 - current)

        return settle(into_q1, self.vbe(self.q1, 10 * current), f"node R {where}")

    def shift(self, vsb, current):
        """threshold shift of MC6, whose body is on VSS, and gmb / gm"""
        return self.body.shift(vsb, current / self.units[CASCODE][1], self.corner, self.temp)

    def cascode_source(self, n, r, g, where):
        """node G6, where MC6 passes what M6 sinks at its drain, and that current"""
        def balance(g6):
            current6 = self.current("M6", n, g6)
            room = r - g6 - self.vgs(CASCODE, current6, g - g6)
            # the shift only lowers the room, so a G6 that leaves none is too high whatever the body does
            return room if room <= 0 else room - self.shift(g6, current6)[0]

        def solved(low, high):
            g6 = self.last_g6 = brentq(balance, low, high, xtol=1e-9)
            return g6, self.current("M6", n, g6)

        # the balance falls with G6; the last G6 found brackets most calls, and the scan skips the low end,
        # where M6 starves below the tables
        low, high = VDS_FLOOR, min(r, g - VDS_FLOOR)
        if self.last_g6 is not None:
            near = max(low, self.last_g6 - 0.01), min(high, self.last_g6 + 0.01)
            try:
                if balance(near[0]) > 0 >= balance(near[1]):
                    return solved(*near)
            except tables.TableError:
                pass
        previous = None
        for g6 in np.linspace(low, high, 41):
            try:
                value = balance(g6)
            except tables.TableError:
                continue
            if value <= 0:
                if previous is None:
                    break
                return solved(previous, g6)
            previous = g6
        raise SolverError(f"M6 and MC6 find no common current between G6 = {low:g} V and {high:.3f} V {where}")

    # the core for a given I in M1 and M3
    def core(self, current):
        n = self.diode("M3", current)

        where = f"at I = {current:.3g} A"
        if self.cascode:
            # the gate of MC6 sits on R, which the mirror feeds, so the leg and R are settled together
            def leg(value):
                vsg = self.diode("M9", value)
                r = self.node_r(current, vsg, where)
                return self.cascode_source(n, r, self.vdd - vsg, where)[1]

            current6 = settle(leg, current, f"M6, MC6 and M9 {where}", current * 1e-10)
        else:
            current6 = settle(lambda value: self.current("M6", n, self.vdd - self.diode("M9", value)), current,
                              f"M6 and M9 {where}", current * 1e-10)
        vsg = self.diode("M9", current6)
        g = self.vdd - vsg
        r = self.node_r(current, vsg, where)
        current11 = self.current("M11", vsg, self.vdd - r)

        state = {}

        def conveyor(p):
            current4 = self.current("M4", n, p)

            def into_q2(s):
                feed = self.current("M10", vsg, self.vdd - s) - current4
                if feed <= self.q2[1] * 1e-10:
                    raise Starved
                return self.vbe(self.q2, feed)

            # a P so high that M4 takes all that M10 gives leaves Q2 without current, which
            # counts as P being too high
            try:
                s = settle(into_q2, p + 0.4, f"node S {where}")
            except Starved:
                return -1.0
            vsg2 = self.diode("M2", current4)
            state.update(s=s, current4=current4, current10=self.current("M10", vsg, self.vdd - s))
            return s - vsg2 - p

        high = self.vbe(self.q2, current) - 0.05
        if conveyor(0.03) <= 0:
            raise SolverError(f"M4 leaves no drain voltage at I = {current:.3g} A")
        p = brentq(conveyor, 0.03, high, xtol=1e-7)
        conveyor(p)
        s = state["s"]
        current1 = self.current("M1", r - p, r - n)
        nodes = {"R": r, "S": s, "P": p, "N": n, "G": g}
        currents = {"M1": current1, "M2": state["current4"], "M3": current, "M4": state["current4"],
                    "M6": current6, "M9": current6,
                    "M10": state["current10"], "M11": current11, "Q1": current11 - current,
                    "Q2": state["current10"] - state["current4"]}
        if self.cascode:
            nodes["G6"] = self.cascode_source(n, r, g, where)[0]
            currents[CASCODE] = current6
        return current1 / current, nodes, currents

    def follower(self, nodes):
        """X and VREF for the shunt current of M7, which sets X as its gate voltage"""
        n, p, vsg = nodes["N"], nodes["P"], self.vdd - nodes["G"]
        state = {}

        def balance(current7):
            def through_m8(vref):
                x = self.vgs("M7", current7, vref)
                return p + self.vgs("M8", self.current("M5", n, x), max(vref - x, VDS_FLOOR))

            vref = settle(through_m8, max(p + 0.5, 1.0), f"VREF at {current7:.3g} A in M7")
            x = self.vgs("M7", current7, vref)
            current5 = self.current("M5", n, x)
            current12 = self.current("M12", vsg, self.vdd - vref)
            state.update(x=x, vref=vref, current5=current5, current7=current7, current12=current12)
            return current12 - current5 - current7

        count = self.units["M7"][1]
        current7 = root_log(balance, count * 1e-10, count * 2e-5, "M7")
        balance(current7)
        return state

    def solve(self):
        ratios, failures = [], {}
        for index, current in enumerate(SCAN):
            try:
                ratios.append(self.core(current)[0])
            except (SolverError, ValueError) as error:
                ratios.append(math.nan)
                failures[index] = str(error)
        ratios = np.array(ratios)

        found = []
        for index, sense in crossings(ratios):
            ahead = index + 1
            while ratios[ahead] == 1:
                ahead += 1
            current = brentq(lambda value: self.core(value)[0] - 1, SCAN[index], SCAN[ahead], xtol=1e-13, rtol=1e-10)
            found.append((current, sense))
        live = [current for current, sense in found if sense == "falling"]
        if not live:
            where = f"{self.corner}, {self.temp:g} C"
            solved = np.flatnonzero(np.isfinite(ratios))
            if solved.size and solved[0] > 0 and ratios[solved[0]] < 1:
                raise SolverError(f"{where}: the return ratio is {ratios[solved[0]]:.3f} at I = {SCAN[solved[0]]:.3g} A "
                                  f"and the tables end below it ({failures[solved[0] - 1]})")
            raise SolverError(f"{where}: the return ratio falls through 1 nowhere between "
                              f"{SCAN[0]:.0e} A and {SCAN[-1]:.0e} A")
        current = live[-1]
        _, nodes, currents = self.core(current)
        step = current * 1e-3
        slope = (self.core(current + step)[0] - self.core(current - step)[0]) / (2 * step)

        follower = self.follower(nodes)
        nodes.update(X=follower["x"], VREF=follower["vref"])
        currents.update(M5=follower["current5"], M8=follower["current5"], M7=follower["current7"],
                        M12=follower["current12"])
        vsg = self.vdd - nodes["G"]
        load = self.diode("load", 2 * currents["M9"])
        currents["M13"] = self.current("M13", vsg, self.vdd - load)
        nodes["IBIAS"] = load
        idd = sum(currents[name] for name in ("M9", "M10", "M11", "M12", "M13"))

        vdsat6 = self.vdsat("M6", currents["M6"])
        if self.cascode:
            vdsat_c6 = self.vdsat(CASCODE, currents[CASCODE])
            drain6, leg6 = nodes["G6"], nodes["G6"] + vdsat_c6
        else:
            drain6, leg6 = nodes["G"], vdsat6
        margins = {
            "H-M3": equations.headroom_m3(nodes["R"], nodes["N"], self.vdsat("M1", current)),
            "H-M2": equations.headroom_m2(nodes["P"], self.vdsat("M4", currents["M4"])),
            "H-M5 low": equations.headroom_m5_low(nodes["X"], self.vdsat("M5", currents["M5"])),
            "H-M5 high": equations.headroom_m5_high(nodes["VREF"], nodes["X"], self.vdsat("M8", currents["M8"])),
            "H-M6": equations.headroom_m6(drain6, vdsat6),
            "H-VDD": equations.headroom_vdd(self.vdd, nodes["VREF"], self.vdsat("M12", currents["M12"]),
                                            nodes["R"], self.vdsat("M11", currents["M11"]),
                                            nodes["S"], self.vdsat("M10", currents["M10"]), vsg, leg6),
        }
        if self.cascode:
            margins["H-MC6"] = equations.headroom_mc6(nodes["G"], nodes["G6"], vdsat_c6)
        notes = [] if len(found) == 1 else [f"{len(found)} crossings of the return ratio"]
        return Point(self.corner, self.temp, self.vdd, current, nodes, currents, margins,
                     found, slope, idd, notes)


def solve(record, kit=None, corner="tt", temp=27.0, vdd=1.8):
    return Core(record, kit or tables.load(), corner, temp, vdd).solve()


def sweep(record, kit=None, corners=None, temperatures=TEMPERATURES, vdd=1.8):
    """{(corner, temp): Point or SolverError} at every corner and temperature"""
    kit = kit or tables.load()
    found = {}
    for corner in corners or ("tt", "ss", "ff", "sf", "fs"):
        for temp in temperatures:
            core = Core(record, kit, corner, temp, vdd)
            try:
                found[corner, temp] = core.solve()
            except SolverError as error:
                found[corner, temp] = error
            except tables.TableError as error:
                found[corner, temp] = SolverError(f"{corner}, {temp:g} C: {error}")
    return found
