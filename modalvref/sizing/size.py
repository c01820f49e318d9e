from . import equations, solver

MARGINS = ("H-M3", "H-M2", "H-M5 low", "H-M5 high", "H-M6", "H-MC6", "H-VDD")


def sizes(record):
    """W/L of every device as printed beside the paper's Table I"""
    found = {}
    unit = record.pnp.device.split("__")[-1]
    found["Q1"] = f"{unit} x{record.pnp.q1}"
    found["Q2"] = f"{unit} x{record.pnp.q2}"
    for name, device in record.devices.items():
        geometry = f"{device.unit.w:g}/{device.unit.l:g}"
        if device.unit.stack > 1:
            geometry += f" stack {device.unit.stack}"
        found[name] = f"{geometry} x{device.count}"
    return found


def table(points, target=equations.MARGIN_TARGET):
    """lines of I, VREF, P and the headroom margins at every corner and temperature; '<' marks a short margin.
    A margin is a column when some solved point has it (H-MC6 only with the cascode), and a solved point
    without it counts as short."""
    solved = [point for point in points.values() if not isinstance(point, Exception)]
    names = [name for name in MARGINS if any(name in point.margins for point in solved)]
    header = f"{'corner':<7}{'T (C)':>6}{'I (uA)':>9}{'VREF (V)':>10}{'P (V)':>8}{'IDD (uA)':>10}"
    header += "".join(f"{name + ' (mV)':>16}" for name in names)
    lines = [header]
    short = 0
    for (corner, temp), point in points.items():
        if isinstance(point, Exception):
            lines.append(f"{corner:<7}{temp:>6g}  no operating point: {point}")
            short += 1
            continue
        line = (f"{corner:<7}{temp:>6g}{point.current * 1e6:>9.4f}{point.vref:>10.4f}"
                f"{point.nodes['P']:>8.3f}{point.idd * 1e6:>10.2f}")
        for name in names:
            if name not in point.margins:
                line += f"{'missing':>15}<"
                short += 1
                continue
            margin = point.margins[name]
            mark = " " if equations.meets(margin, target) else "<"
            short += mark == "<"
            line += f"{margin * 1e3:>15.1f}{mark}"
        if point.notes:
            line += "  " + "; ".join(point.notes)
        lines.append(line)
    lines.append(f"< marks a margin under {target * 1e3:g} mV; {short} margin(s) short or unsolved")
    return lines, short


def worst(points):
    """(margin name, corner, temp, margin) of the smallest margin over all solved points"""
    found = [(margin, name, corner, temp) for (corner, temp), point in points.items()
             if not isinstance(point, Exception) for name, margin in point.margins.items()]
    if not found:
        raise solver.SolverError("no point has an operating point")
    margin, name, corner, temp = min(found, key=lambda entry: entry[0])
    return name, corner, temp, margin


def drift(points):
    """VREF span over the solved temperatures of each corner, in mV; None where a point has no solution"""
    grouped = {}
    for (corner, _), point in points.items():
        grouped.setdefault(corner, []).append(point)
    spans = {}
    for corner, found in grouped.items():
        if any(isinstance(point, Exception) for point in found):
            spans[corner] = None
        else:
            spans[corner] = (max(point.vref for point in found) - min(point.vref for point in found)) * 1e3
    return spans


def weak_inversion(record, kit, point):
    """the screen ns ln(n / Ai) < ln(J1 / J2), with ns of the conveyor unit at M2's current density in a solved point"""
    unit = record.devices["M2"].unit
    table_unit = kit.mos(unit.device, w=unit.w, l=unit.l, stack=unit.stack)
    slope = table_unit.slope(point.currents["M4"] / record.count("M2"), point.corner, point.temp)
    ratios = record.ratios
    return slope, equations.weak_inversion_margin(slope, ratios.n, ratios.ai)
