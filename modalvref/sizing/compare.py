import math
from dataclasses import dataclass
from pathlib import Path

from .. import tables
from ..sim import bench, spice
from . import noise, solver

BENCH = "core_op"
NOISE_BENCH = "noise"
TRANSFER_BENCH = "core_ac"
CORNER, TEMP, VDD = "tt", 27.0, 1.8

# stated tolerances of the prediction against ngspice on the schematic; the transfer is a second
# simulation of the budget's small-signal model, held tightly enough to catch a factor of 2 or a sign
TOLERANCES = {"vref": 0.01, "i_core_ua": 0.10, "vn_100hz_uv": 0.25, "transfer_m3": 0.10}
NODES = ("R", "S", "P", "N", "X", "G")
TRANSFER_DEVICE = "M3"
CONTRIBUTORS = 5


@dataclass(frozen=True)
class Row:
    name: str
    unit: str
    predicted: float
    simulated: float
    tolerance: float = None

    @property
    def error(self):
        return relative_error(self.predicted, self.simulated)

    @property
    def passes(self):
        return None if self.tolerance is None else abs(self.error) <= self.tolerance


def relative_error(predicted, simulated):
    """(predicted - simulated) / simulated; a missing, non-finite or zero figure raises ValueError"""
    for name, value in (("predicted", predicted), ("simulated", simulated)):
        if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"the {name} figure is {value!r}")
    if simulated == 0:
        raise ValueError("the simulated figure is zero")
    return (predicted - simulated) / simulated


def rows(point, figures):
    """the compared figures of a solved point and a bench's printed figures"""
    found = [Row("vref", "V", point.vref, figures["vref"], TOLERANCES["vref"]),
             Row("i_core_ua", "uA", point.current * 1e6, figures["i_core_ua"], TOLERANCES["i_core_ua"]),
             Row("idd_ua", "uA", point.idd * 1e6, figures["idd_ua"])]
    found += [Row(f"v_{node.lower()}", "V", point.nodes[node], figures[f"v_{node.lower()}"]) for node in NODES]
    found.append(Row("h_m2_mv", "mV", point.margins["H-M2"] * 1e3, figures["h_m2_mv"]))
    return found


def injected(netlists, folder, drain, source, cell="vref_bandgap"):
    """a copy of the netlists with a 1 A ac test current inside the cell from drain to source"""
    folder = bench.copy_netlists(netlists, folder)
    path = folder / f"{cell}.spice"
    text = path.read_text()
    end = f".ends {cell}"
    if text.count(end) != 1:
        raise spice.SpiceError(f"{path}: no single '{end}' line to put the test current before")
    path.write_text(text.replace(end, f"itransfer {drain} {source} dc 0 ac 1\n{end}"))
    return folder


def transfer(record, folder, device=TRANSFER_DEVICE, netlists=bench.NETLISTS):
    """VREF per unit current added from the device's drain to its source, by .ac at 100 Hz, in V/uA"""
    folder = Path(folder)
    drain, _, source, _ = noise.terminals(record)[device]
    copies = injected(netlists, folder / "netlists", drain, source)
    figures = bench.run(TRANSFER_BENCH, folder, CORNER, TEMP, VDD, ["transfer_v_per_ua", "transfer_im_v_per_ua"],
                        netlists=copies)
    return figures["transfer_v_per_ua"], figures["transfer_im_v_per_ua"]


def simulated_noise(folder):
    """ngspice's 100 Hz density in uV/rtHz and its per-device output densities at tt, 27 C"""
    folder = Path(folder)
    figures = bench.run(NOISE_BENCH, folder, CORNER, TEMP, VDD, ["vn_100hz_uv"])
    cell, _ = noise.simulated(spice.raw(folder / "noise_devices.raw"))
    return figures["vn_100hz_uv"], cell


def contributors(found, cell, count=CONTRIBUTORS):
    """the largest contributors of the budget and of ngspice side by side: (rank, budget entry, ngspice entry)"""
    predicted = found.ranked()
    simulated = noise.ranked(cell)
    return [(rank + 1, predicted[rank], simulated[rank]) for rank in range(min(count, len(predicted), len(simulated)))]


def noise_points(record, folder, kit=None, points=None, jobs=None, netlists=bench.NETLISTS, benches=bench.BENCHES):
    """[(corner, temp, budget total, ngspice total)] of the 100 Hz density in uV/rtHz at each (corner, temp)
    of points, by default every corner at 0 C, 27 C and 100 C, the noise bench run side by side"""
    kit = kit or tables.load()
    points = points or [(corner, temp) for corner in spice.CORNERS for temp in solver.TEMPERATURES]
    decks = {f"{corner}_{temp:g}": bench.deck(NOISE_BENCH, corner, temp, VDD, netlists=netlists, benches=benches)
             for corner, temp in points}
    logs = spice.run_all(decks, Path(folder), jobs)
    found = []
    for corner, temp in points:
        where = f"bench {NOISE_BENCH} at {corner}, {temp:g} C"
        simulated = spice.need(spice.values(logs[f"{corner}_{temp:g}"]), ["vn_100hz_uv"], where)["vn_100hz_uv"]
        predicted = noise.budget(record, kit, solver.solve(record, kit, corner, temp, VDD)).total() * 1e6
        found.append((corner, temp, predicted, simulated))
    return found


@dataclass
class Comparison:
    rows: list
    contributors: list
    imaginary: float


def run(record, folder, kit=None):
    folder = Path(folder)
    kit = kit or tables.load()
    point = solver.solve(record, kit, CORNER, TEMP, VDD)
    names = ["vref", "i_core_ua", "idd_ua", "h_m2_mv"] + [f"v_{node.lower()}" for node in NODES]
    figures = bench.run(BENCH, folder / BENCH, CORNER, TEMP, VDD, names)
    found = rows(point, figures)

    budget = noise.budget(record, kit, point)
    density, cell = simulated_noise(folder / NOISE_BENCH)
    found.append(Row("vn_100hz_uv", "uV", budget.total() * 1e6, density, TOLERANCES["vn_100hz_uv"]))
    gains = {item.device: item.transfer for item in budget.contributions}
    real, imaginary = transfer(record, folder / TRANSFER_BENCH)
    found.append(Row("transfer_m3", "V/uA", gains[TRANSFER_DEVICE] * 1e-6, real, TOLERANCES["transfer_m3"]))
    return Comparison(found, contributors(budget, cell), imaginary)


def report(found):
    lines = [f"prediction against ngspice on the schematic, {CORNER}, {TEMP:g} C, {VDD:g} V "
             f"(benches {BENCH}, {NOISE_BENCH}, {TRANSFER_BENCH})",
             f"{'figure':<12}{'unit':<6}{'predicted':>12}{'simulated':>12}{'error':>10}{'tolerance':>11}  verdict"]
    for row in found.rows:
        tolerance = "" if row.tolerance is None else f"{row.tolerance:.0%}"
        verdict = {None: "shown", True: "within", False: "MISS"}[row.passes]
        lines.append(f"{row.name:<12}{row.unit:<6}{row.predicted:>12.5g}{row.simulated:>12.5g}"
                     f"{row.error:>+10.2%}{tolerance:>11}  {verdict}")
    lines.append(f"transfer_m3 is the real part at 100 Hz; its imaginary part is {found.imaginary:.3g} V/uA")
    lines.append("")
    lines.append("largest contributors at 100 Hz (uV/rtHz and share of the total power)")
    lines.append(f"{'rank':<6}{'budget':<8}{'density':>9}{'share':>8}    {'ngspice':<8}{'density':>9}{'share':>8}")
    for rank, (name, density, share), (other, simulated, part) in found.contributors:
        lines.append(f"{rank:<6}{name:<8}{math.sqrt(density) * 1e6:>9.3f}{share:>8.1%}    "
                     f"{other:<8}{math.sqrt(simulated) * 1e6:>9.3f}{part:>8.1%}")
    return lines
