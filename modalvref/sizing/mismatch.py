import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import LIMITS, ROOT, RECORD, SpecificationError, record as record_mod, specification, tables
from ..sim import batch, bench, spice
from . import noise, solver

FOLDER = ROOT / "build" / "mismatch"
OFFSET_BENCH = "mc"

# gate offset of the ngspice runs, well inside the range where VREF responds linearly
STEP = 1e-3
CHECKED = 5
TOLERANCE = 0.10


class MismatchError(ValueError):
    pass


@dataclass(frozen=True)
class Contribution:
    """one device: dVREF per volt of offset, the sigma of one unit's offset, the unit count and the gate area"""
    device: str
    group: str
    sensitivity: float
    unit_sigma: float
    count: int
    area: float

    @property
    def sigma(self):
        """sigma of VREF in V from this device's offsets"""
        return abs(self.sensitivity) * self.unit_sigma / math.sqrt(self.count)


@dataclass
class Budget:
    point: object
    contributions: list

    def total(self):
        return math.sqrt(sum(item.sigma ** 2 for item in self.contributions))

    def ranked(self):
        """(contribution, share of the variance) from the largest down"""
        return [(self.item(name), share) for name, _, share in
                noise.ranked({item.device: item.sigma ** 2 for item in self.contributions})]

    def item(self, name):
        for item in self.contributions:
            if item.device == name:
                return item
        raise MismatchError(f"no device {name} in the budget")


def sensitivities(record, kit, point):
    """{device: dVREF / dV} for an offset in series with the gate that raises the drain current from drain to
    source by gm per volt, and for Q1 and Q2 an offset in series with the emitter that raises the emitter
    current by the junction's conductance per volt"""
    connections = noise.terminals(record)
    mos, pnp = noise.conductances(record, kit, point)
    gains = noise.transfers(noise.matrix(mos, pnp, noise.load_conductance(record, kit, point), connections),
                            connections)
    found = {name: gm * gains[name] for name, (gm, _, _) in mos.items()}
    found.update({name: conductance * gains[name] for name, conductance in pnp.items()})
    return found


def budget(record, kit, point):
    """the mismatch budget of a solved point; the start-up path is off there and is left out"""
    gains = sensitivities(record, kit, point)
    items = []
    for name, device in record.devices.items():
        if record_mod.is_startup(name):
            continue
        unit = device.unit
        sigma = kit.mismatch(unit.device, unit.w, unit.l, unit.stack)
        area = device.count * unit.stack * unit.w * unit.l
        items.append(Contribution(name, unit.name, gains[name], sigma, device.count, area))
    unit_sigma = kit.pnp_mismatch(record.pnp.device)
    for name, count in (("Q1", record.pnp.q1), ("Q2", record.pnp.q2)):
        items.append(Contribution(name, noise.PNP_GROUP, gains[name], unit_sigma, count, 0.0))
    return Budget(point, items)


def predicted_sigma(record, kit=None):
    """the budget's sigma of VREF in V at tt, 27 C and 1.8 V"""
    kit = kit or tables.load()
    return budget(record, kit, solver.solve(record, kit)).total()


def spread_limit(path=LIMITS):
    """the largest sigma over mean of VREF that the spread row allows"""
    try:
        row = specification(path).get("spread")
    except SpecificationError as error:
        raise MismatchError(str(error)) from None
    if row is None:
        raise MismatchError(f"{path}: no row named spread")
    limit = row.get("max")
    if row.get("statistic") != "sigma/mean" or isinstance(limit, bool) or not isinstance(limit, (int, float)) \
            or not 0 < limit < 1:
        raise MismatchError(f"{path}: the spread row must hold a sigma/mean with a max between 0 and 1")
    return float(limit)


def areas(found, target):
    """{group: (gate area now, area needed)} in um^2 for a VREF sigma of target in V; a group's variance is taken
    to scale as 1 / (W L) at a fixed W / L and current, the PNP is fixed, and the total area is the least;
    None where the PNP alone is over target"""
    groups = {}
    for item in found.contributions:
        groups.setdefault(item.group, []).append(item)
    fixed = sum(item.sigma ** 2 for item in groups.pop(noise.PNP_GROUP, []))
    weights = {group: sum(item.sigma ** 2 for item in members) * sum(item.area for item in members)
               for group, members in groups.items()}
    needed = noise.least_areas(weights, target ** 2 - fixed)
    return {group: (sum(item.area for item in members), needed[group]) for group, members in groups.items()}


def table(found):
    """lines of the budget, largest contribution first"""
    lines = [f"{'device':<8}{'group':<11}{'dVREF/dV':>10}{'unit (mV)':>11}{'units':>7}{'sigma (mV)':>12}"
             f"{'share':>8}"]
    for item, share in found.ranked():
        lines.append(f"{item.device:<8}{item.group:<11}{item.sensitivity:>10.3f}{item.unit_sigma * 1e3:>11.3f}"
                     f"{item.count:>7}{item.sigma * 1e3:>12.3f}{share:>8.1%}")
    lines.append(f"{'total':<8}{'':<11}{'':>10}{'':>11}{'':>7}{found.total() * 1e3:>12.3f}")
    return lines


def report(record, kit, point, limit):
    """the budget at a solved point and the gate area of each group that the spread row needs there"""
    found = budget(record, kit, point)
    target = limit * point.vref
    lines = [f"mismatch budget at {point.corner}, {point.temp:g} C, {point.vdd:g} V, sigma of VREF, largest first"]
    lines += table(found)
    lines.append(f"sigma over VREF {found.total() / point.vref:.3%} against the spread row's {limit:.4%} "
                 f"({target * 1e3:.2f} mV at VREF = {point.vref:.4f} V)")
    lines.append(f"gate area of each group for {target * 1e3:.2f} mV (threshold variance taken as 1 / (W L) "
                 f"at fixed W / L)")
    lines.append(f"{'group':<11}{'now (um^2)':>12}{'needed (um^2)':>15}")
    for group, (now, needed) in areas(found, target).items():
        shown = "the PNP alone is over the row" if needed is None else f"{needed:.1f}"
        lines.append(f"{group:<11}{now:>12.1f}{shown:>15}")
    return found, lines


# gate offsets in ngspice

def _parameter(name):
    return f"offset_{name.lower()}"


def offset_copy(netlists, folder, devices):
    """a copy of the netlists with a source of value {offset_NAME} in series with the gate of every device of
    devices (every chain of a stack) and in series with the emitters of Q1 and Q2; a positive offset raises the
    gate or the emitter above its node"""
    folder = bench.copy_netlists(netlists, folder)
    cell = folder / "vref_bandgap.spice"
    array = folder / "vref_pnp_array.spice"
    lines = cell.read_text().splitlines()
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends vref_bandgap")]
    if len(ends) != 1:
        raise MismatchError(f"{cell}: no single end of vref_bandgap")
    added = []
    for name in devices:
        prefix = f"x{name.lower()}"
        places = [index for index, line in enumerate(lines)
                  if line.split()[:1] and (line.split()[0] == prefix or line.split()[0].startswith(prefix + "_"))]
        gates = {lines[index].split()[2] for index in places}
        if not places or len(gates) != 1:
            raise MismatchError(f"{cell}: {name} has {len(places)} lines and gates {sorted(gates)}")
        gate = gates.pop()
        moved = f"{name.lower()}_gate"
        for index in places:
            words = lines[index].split()
            words[2] = moved
            lines[index] = " ".join(words)
        added.append(f"v{_parameter(name)} {moved} {gate} dc {{{_parameter(name)}}}")
    lines[ends[0]:ends[0]] = added
    cell.write_text("\n".join([f".param {_parameter(name)}=0" for name in devices] + lines) + "\n")

    text = array.read_text().splitlines()
    for name, node in (("Q1", "R"), ("Q2", "S")):
        prefix = f"x{name.lower()}_"
        places = [index for index, line in enumerate(text) if line.split()[:1] and line.split()[0].startswith(prefix)]
        if not places or any(text[index].split()[3] != node for index in places):
            raise MismatchError(f"{array}: {name} is not a set of units with the emitter on {node}")
        for index in places:
            words = text[index].split()
            words[3] = f"{name.lower()}_emitter"
            text[index] = " ".join(words)
        ends = [index for index, line in enumerate(text) if line.lower().startswith(".ends")]
        text[ends[0]:ends[0]] = [f"v{_parameter(name)} {name.lower()}_emitter {node} dc {{{_parameter(name)}}}"]
    array.write_text("\n".join([f".param {_parameter(name)}=0" for name in ("Q1", "Q2")] + text) + "\n")
    return folder


def simulated(record, folder, step=STEP, corner="tt", temp=27.0, vdd=1.8, netlists=bench.NETLISTS):
    """{device: dVREF / dV} of ngspice at one point, from offsets of plus and minus step on each device alone"""
    devices = [name for name in record.devices if not record_mod.is_startup(name)]
    names = devices + ["Q1", "Q2"]
    copy = offset_copy(netlists, Path(folder) / "netlists", devices)
    zero = {_parameter(name): 0.0 for name in names}
    trials = []
    for name in names:
        trials += [dict(zero, **{_parameter(name): step}), dict(zero, **{_parameter(name): -step})]
    outcomes = batch.run_corner(OFFSET_BENCH, trials, corner, Path(folder) / "run", ["vref"], temp, vdd,
                                netlists=copy)
    failed = [outcome for outcome in outcomes if not outcome.passes]
    if failed:
        raise MismatchError(f"gate offset run {failed[0].index}: {failed[0].reason}")
    return {name: (outcomes[2 * index].figures["vref"] - outcomes[2 * index + 1].figures["vref"]) / (2 * step)
            for index, name in enumerate(names)}


def compared(predicted, found, count=CHECKED):
    """(device, predicted, simulated, error) of the count largest simulated sensitivities, largest first; a
    device missing on either side raises"""
    missing = sorted(set(predicted) ^ set(found))
    if missing:
        raise MismatchError(f"devices {', '.join(missing)} are not on both sides")
    for name, value in list(predicted.items()) + list(found.items()):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MismatchError(f"{name}: sensitivity {value!r} is not a finite number")
    order = sorted(found, key=lambda name: (-abs(found[name]), name))[:count]
    if any(found[name] == 0 for name in order):
        raise MismatchError("a sensitivity among the largest is zero in ngspice, so no error can be taken")
    return [(name, predicted[name], found[name], (predicted[name] - found[name]) / abs(found[name]))
            for name in order]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m modalvref.sizing.mismatch")
    parser.add_argument("--record", default=str(RECORD))
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--check", action="store_true",
                        help="also hold the sensitivities against gate offsets in ngspice at tt, 27 C and 1.8 V")
    args = parser.parse_args(argv)
    try:
        sizing = record_mod.load(args.record)
        kit = tables.load()
        point = solver.solve(sizing, kit)
        found, lines = report(sizing, kit, point, spread_limit())
        print("\n".join(lines))
        if not args.check:
            return 0
        predicted = {item.device: item.sensitivity for item in found.contributions}
        rows = compared(predicted, simulated(sizing, Path(args.folder)))
        print()
        print(f"dVREF per volt of offset at tt, 27 C, 1.8 V, the solver against ngspice (plus and minus "
              f"{STEP * 1e3:g} mV), the {CHECKED} largest")
        print(f"{'device':<8}{'solver':>10}{'ngspice':>10}{'error':>9}")
        passed = True
        for name, model, simulation, error in rows:
            passed &= abs(error) <= TOLERANCE
            print(f"{name:<8}{model:>10.3f}{simulation:>10.3f}{error:>+9.1%}")
        print(f"{'every' if passed else 'not every'} one within {TOLERANCE:.0%}")
        return 0 if passed else 1
    except (record_mod.RecordError, tables.TableError, solver.SolverError, noise.NoiseError, spice.SpiceError,
            MismatchError) as error:
        print(f"modalvref.sizing.mismatch: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
