import math
import re
from dataclasses import dataclass, field

import numpy as np

from .. import netlist, tables
from .. import record as record_mod
from . import solver

FREQUENCIES = (10.0, 100.0, 1000.0)
FLICKER = ("flicker_10hz", "flicker_100hz", "flicker_1khz")
BINDING = 100.0

NODES = ("R", "S", "P", "N", "X", "G", "VREF", "IBIAS")
RAILS = ("VDD", "VSS", "VDD_START")
PNP = {"Q1": ("R", "VSS", "VSS", "VSS"), "Q2": ("S", "VSS", "VSS", "VSS")}
PNP_GROUP = "pnp"

# a leaky unit reaches its lowest tabulated noise current only at a diode voltage above the sweep's floor;
# below that current it is in weak inversion, where gm goes as I, so the thermal part is scaled as I and
# the flicker part as I^2, down to a tenth of the lowest current and no further
EXTRAPOLATION = 10.0


class NoiseError(ValueError):
    pass


@dataclass(frozen=True)
class Contribution:
    """one device: its drain (or emitter) noise current, its transfer to VREF and its gate area"""
    device: str
    group: str
    transfer: float
    current_noise: tuple
    thermal: float
    area: float

    def density(self, frequency):
        """output density at VREF in V^2/Hz"""
        return self.transfer ** 2 * self.current_noise[_index(frequency)]

    def flicker(self, frequency):
        return self.transfer ** 2 * (self.current_noise[_index(frequency)] - self.thermal)


def _index(frequency):
    for index, tabulated in enumerate(FREQUENCIES):
        if math.isclose(frequency, tabulated):
            return index
    raise NoiseError(f"{frequency:g} Hz is not one of the budget's frequencies "
                     f"({', '.join(f'{value:g}' for value in FREQUENCIES)} Hz)")


@dataclass
class Budget:
    point: object
    contributions: list
    notes: list = field(default_factory=list)
    left_out: list = field(default_factory=list)

    def total(self, frequency=BINDING):
        """output density in V/rtHz"""
        return math.sqrt(sum(item.density(frequency) for item in self.contributions))

    def ranked(self, frequency=BINDING):
        return ranked({item.device: item.density(frequency) for item in self.contributions})

    def groups(self):
        found = {}
        for item in self.contributions:
            found.setdefault(item.group, []).append(item)
        return found


def ranked(densities):
    """(name, density, share) from the largest density down; a non-finite or negative density raises NoiseError"""
    for name, value in densities.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise NoiseError(f"{name}: density {value!r} is not a finite, non-negative number")
    total = sum(densities.values())
    if total <= 0:
        raise NoiseError("every density is zero")
    order = sorted(densities.items(), key=lambda entry: (-entry[1], entry[0]))
    return [(name, value, value / total) for name, value in order]


def terminals(record):
    """{device: (drain, gate, source, body)} of every device of the small-signal model, as the netlist connects
    it, with emitter, base, collector and substrate of Q1 and Q2; the start-up path is off at the operating
    point and is left out"""
    found = {name: connection for name, connection in netlist.connections(record).items()
             if not record_mod.is_startup(name)}
    found.update(PNP)
    return found


def nodes(found):
    """the model's nodes: those of NODES, then any other inner node of found (G6 with the cascode)"""
    inner = {node for connection in found.values() for node in connection if node not in RAILS}
    return NODES + tuple(sorted(inner - set(NODES)))


def _vds(point, connection):
    rails = {"VDD": point.vdd, "VSS": 0.0}
    drain, _, source, _ = connection
    return abs(rails.get(drain, point.nodes.get(drain)) - rails.get(source, point.nodes.get(source)))


def conductances(record, kit, point):
    """{device: (gm, gds, gmb)} of every MOS device and {device: g} of the two PNP devices at a solved point;
    gmb is that of MC6, the one device whose source sits above its body"""
    mos, pnp = {}, {}
    connections = terminals(record)
    for name, device in record.devices.items():
        if record_mod.is_startup(name):
            continue
        if name not in connections:
            raise NoiseError(f"device {name} of the record has no place in the small-signal model")
        unit = device.unit
        table = kit.mos(unit.device, w=unit.w, l=unit.l, stack=unit.stack)
        current = point.currents[name] / device.count
        vds = max(_vds(point, connections[name]), solver.VDS_FLOOR)
        gm = device.count * table.gm(current, vds, point.corner, point.temp)
        gmb = 0.0
        if name == record_mod.CASCODE:
            slope = kit.body(unit.device, unit.w, unit.l).shift(point.nodes["G6"], current, point.corner, point.temp)[1]
            gmb = gm * slope
        mos[name] = (gm, device.count * table.gds(current, vds, point.corner, point.temp), gmb)
    unit = kit.pnp(record.pnp.device)
    for name, count in (("Q1", record.pnp.q1), ("Q2", record.pnp.q2)):
        current = point.currents[name] / count
        step = current * 1e-3
        slope = (unit.vbe(current + step, point.corner, point.temp)
                 - unit.vbe(current - step, point.corner, point.temp)) / (2 * step)
        pnp[name] = count / slope
    return mos, pnp


def load_conductance(record, kit, point):
    """small-signal conductance of the bench's NMOS diode on IBIAS"""
    table = kit.mos(solver.LOAD[0], w=solver.LOAD[1], l=solver.LOAD[2])
    current = point.currents["M13"] / solver.LOAD_UNITS
    vds = point.nodes["IBIAS"]
    gm = table.gm(current, vds, point.corner, point.temp)
    gds = table.gds(current, vds, point.corner, point.temp)
    return solver.LOAD_UNITS * (gm + gds)


def matrix(mos, pnp, load, connections):
    """nodal conductance matrix over the model's nodes; a device current from drain to source is
    gm vgs + gmb vbs + gds vds"""
    order = nodes(connections)
    place = {node: index for index, node in enumerate(order)}
    found = np.zeros((len(order), len(order)))

    def add(row, column, value):
        if row not in RAILS and column not in RAILS:
            found[place[row], place[column]] += value

    for name, (gm, gds, gmb) in mos.items():
        drain, gate, source, body = connections[name]
        for node, sign in ((drain, 1), (source, -1)):
            add(node, gate, sign * gm)
            add(node, body, sign * gmb)
            add(node, source, -sign * (gm + gmb + gds))
            add(node, drain, sign * gds)
    for name, conductance in pnp.items():
        add(connections[name][0], connections[name][0], conductance)
    add("IBIAS", "IBIAS", load)
    return found


def transfers(found, connections):
    """{device: dVREF / dI} for a current added to the device from drain to source (into VSS for a PNP)"""
    order = nodes(connections)
    place = {node: index for index, node in enumerate(order)}
    inverse = np.linalg.inv(found)
    result = {}
    for name, (drain, _, source, _) in connections.items():
        injected = np.zeros(len(order))
        if drain not in RAILS:
            injected[place[drain]] -= 1
        if source not in RAILS:
            injected[place[source]] += 1
        result[name] = float((inverse @ injected)[place["VREF"]])
    return result


def _current_noise(table, current, corner, temp):
    """thermal density and total densities of one unit in A^2/Hz, and the current it was scaled from or None"""
    lowest = table.kit.levels(table.key, corner)[0]
    scale, scaled = 1.0, None
    if lowest / EXTRAPOLATION <= current < lowest:
        scale, scaled, current = current / lowest, lowest, lowest
    noise = table.noise(current, corner, temp)
    thermal = 4 * tables.BOLTZMANN * (temp + tables.KELVIN) * noise["gamma"] * noise["gm"] * scale
    return thermal, tuple(thermal + noise[name] * scale ** 2 for name in FLICKER), scaled


def _pnp_noise(table, current, corner, temp):
    noise = table.noise(current, corner, temp)
    white = 2 * tables.CHARGE * current * noise["shot"]
    return white, tuple(white + noise[name] for name in FLICKER)


def budget(record, kit, point):
    """the noise budget of a solved point"""
    connections = terminals(record)
    mos, pnp = conductances(record, kit, point)
    gains = transfers(matrix(mos, pnp, load_conductance(record, kit, point), connections), connections)
    items, notes = [], []
    for name, device in record.devices.items():
        if record_mod.is_startup(name):
            continue
        unit = device.unit
        table = kit.mos(unit.device, w=unit.w, l=unit.l, stack=unit.stack)
        current = point.currents[name] / device.count
        thermal, densities, scaled = _current_noise(table, current, point.corner, point.temp)
        if scaled:
            notes.append(f"{name}: {current:.3g} A per unit, scaled from the noise at {scaled:g} A")
        area = device.count * unit.stack * unit.w * unit.l
        items.append(Contribution(name, unit.name, gains[name], tuple(device.count * value for value in densities),
                                  device.count * thermal, area))
    unit = kit.pnp(record.pnp.device)
    for name, count in (("Q1", record.pnp.q1), ("Q2", record.pnp.q2)):
        white, densities = _pnp_noise(unit, point.currents[name] / count, point.corner, point.temp)
        items.append(Contribution(name, PNP_GROUP, gains[name], tuple(count * value for value in densities),
                                  count * white, 0.0))
    return Budget(point, items, notes, list(record.startup))


def areas(found, target):
    """{group: (gate area now, area needed)} in um^2 for an output density of target in V/rtHz at 100 Hz at every
    budget of found, with the least total area; the flicker part of a group is taken to scale as 1 / (W L) at
    a fixed W / L and current, and the thermal parts and the PNP are fixed, so group g needs
    sqrt(Fg Ag) * sum of sqrt(Fh Ah) / (target^2 - fixed); None where the fixed part alone is over target"""
    result = {}
    for item in found:
        groups = item.groups()
        fixed = sum(entry.density(BINDING) - entry.flicker(BINDING) for entry in item.contributions)
        fixed += sum(entry.flicker(BINDING) for entry in groups.get(PNP_GROUP, []))
        weights = {group: sum(entry.flicker(BINDING) for entry in members) * sum(entry.area for entry in members)
                   for group, members in groups.items() if group != PNP_GROUP}
        for group, needed in least_areas(weights, target ** 2 - fixed).items():
            now = sum(entry.area for entry in groups[group])
            if group not in result:
                result[group] = (now, needed)
            elif result[group][1] is not None:
                result[group] = (now, None if needed is None else max(result[group][1], needed))
    return result


def least_areas(weights, room):
    """{group: area} with the least total area for which the sum of weight / area over the groups is room, where
    a group's weight is its part now times its area now: group g needs sqrt(Wg) * sum of sqrt(Wh) / room; None
    for every group where room is not positive"""
    root = sum(math.sqrt(weight) for weight in weights.values())
    return {group: None if room <= 0 else math.sqrt(weight) * root / room for group, weight in weights.items()}


# ngspice names a MOS noise source with '.' and a BJT one with '_' after the device
_SOURCES = re.compile(r"(\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)|"
                      r"_(1overf|ib|ic|rb|rc|re))$")
_DEVICE = re.compile(r"^onoise[._]([mq])\.(x\w+(?:\.x\w+)*)\.\1sky130_fd_pr__\w+$")
_INSTANCE = re.compile(r"^x((?:mc|[mqs])\d+)(_\d+)*$")
# every device that a netlist of the cell can hold
KNOWN = tuple(netlist.CONNECTIONS) + tuple(PNP)


def simulated(vectors, instance="xdut", frequency=BINDING):
    """{device: output density in V^2/Hz} of ngspice's per-device noise at one frequency, devices of the
    cell under instance summed by name (xm1_0_2 is M1, xpnp.xq2_3 is Q2); other instances are the bench's
    and are returned apart. Every onoise vector must be a device total, one of its sources or the total."""
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise NoiseError("the noise plot has no frequency or onoise_spectrum vector")
    matches = [index for index, value in enumerate(vectors["frequency"]) if math.isclose(value, frequency)]
    if not matches:
        raise NoiseError(f"the noise plot has no point at {frequency:g} Hz")
    index = matches[0]
    cell, bench = {}, {}
    for name, values in vectors.items():
        if not name.startswith("onoise") or name == "onoise_spectrum" or _SOURCES.search(name):
            continue
        match = _DEVICE.match(name)
        if not match:
            raise NoiseError(f"noise vector {name} is not a device of the deck")
        path = match[2].split(".")
        value = float(values[index]) ** 2
        if path[0] != instance:
            bench[".".join(path)] = bench.get(".".join(path), 0.0) + value
            continue
        path = path[1:]
        if path and path[0] == "xpnp":
            path = path[1:]
        known = _INSTANCE.match(path[0]) if len(path) == 1 else None
        device = known[1].upper() if known else None
        if device is None or not (device in KNOWN or record_mod.is_startup(device)):
            raise NoiseError(f"device {'.'.join(path)} of the netlist is not in the budget")
        cell[device] = cell.get(device, 0.0) + value
    total = float(vectors["onoise_spectrum"][index]) ** 2
    summed = sum(cell.values()) + sum(bench.values())
    if not math.isclose(summed, total, rel_tol=1e-3):
        raise NoiseError(f"the device densities add up to {math.sqrt(summed):.4g} V/rtHz, "
                         f"ngspice's total is {math.sqrt(total):.4g} V/rtHz")
    return cell, bench


def table(found, frequencies=FREQUENCIES):
    """lines of the budget, largest contribution at the binding frequency first"""
    lines = [f"{'device':<8}{'group':<10}{'transfer (V/uA)':>16}"
             + "".join(f"{f'{frequency:g} Hz (uV)':>14}" for frequency in frequencies) + f"{'share':>9}"]
    items = {item.device: item for item in found.contributions}
    for name, _, share in found.ranked():
        item = items[name]
        lines.append(f"{name:<8}{item.group:<10}{item.transfer * 1e-6:>16.4g}"
                     + "".join(f"{math.sqrt(item.density(frequency)) * 1e6:>14.3f}" for frequency in frequencies)
                     + f"{share:>9.1%}")
    lines.append(f"{'total':<8}{'':<10}{'':>16}"
                 + "".join(f"{found.total(frequency) * 1e6:>14.3f}" for frequency in frequencies))
    if found.left_out:
        lines.append(f"left out: {', '.join(found.left_out)} (start-up path, off at the operating point)")
    return lines
