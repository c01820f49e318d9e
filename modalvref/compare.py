import math
from dataclasses import dataclass

from . import bench, solver

BENCH = "core_op"
CORNER, TEMP, VDD = "tt", 27.0, 1.8

# stated tolerances of the prediction against ngspice on the schematic
TOLERANCES = {"vref": 0.01, "i_core_ua": 0.10, "vn_100hz_uv": 0.25}
NODES = ("R", "S", "P", "N", "X", "G")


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


def run(record, folder, kit=None):
    point = solver.solve(record, kit, CORNER, TEMP, VDD)
    names = ["vref", "i_core_ua", "idd_ua", "h_m2_mv"] + [f"v_{node.lower()}" for node in NODES]
    figures = bench.run(BENCH, folder, CORNER, TEMP, VDD, names)
    return rows(point, figures)


def report(found):
    lines = [f"prediction against ngspice on the schematic, {CORNER}, {TEMP:g} C, {VDD:g} V (bench {BENCH})",
             f"{'figure':<12}{'unit':<6}{'predicted':>12}{'simulated':>12}{'error':>10}{'tolerance':>11}  verdict"]
    for row in found:
        tolerance = "" if row.tolerance is None else f"{row.tolerance:.0%}"
        verdict = {None: "shown", True: "within", False: "MISS"}[row.passes]
        lines.append(f"{row.name:<12}{row.unit:<6}{row.predicted:>12.5g}{row.simulated:>12.5g}"
                     f"{row.error:>+10.2%}{tolerance:>11}  {verdict}")
    lines.append(f"{'vn_100hz_uv':<12}{'uV':<6}{'':>12}{'':>12}{'':>10}{'25%':>11}  not predicted yet (noise budget)")
    return lines
