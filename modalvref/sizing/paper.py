import math
import numbers
from typing import NamedTuple

# Design current of section III, eq. (6) at 125 mV with Ai = 0.6 and n = 10.
# That needs k near 20 uA/V^2, while section V evaluates its loop at the same
# current with k = 200 uA/V^2.
DESIGN_CURRENT_UA = 0.56


class Row(NamedTuple):
    device: str
    printed: str
    size: str
    units: int
    note: str = ""


# Table I of the paper, 0.18 um. The scan loses most subscripts, so each row is
# tied to a device by its size and count. The three 5/2 rows of the left column
# are read as M1 of two units and M2 of ten (n = 5), but M2 of eleven units
# (n = 5.5) with the ten-unit row as the extra device cannot be ruled out.
TABLE_I = (
    Row("Q1", "Q1", "area 1", 1),
    Row("Q2", "Q2", "area 10", 1),
    Row("M1", "My", "5/2", 2, "subscript garbled, read from the ratios"),
    Row("M2", "Mo", "5/2", 10, "subscript garbled, read from the ratios"),
    Row("M3", "Mz", "10/1", 1),
    Row("M4", "My", "10/1", 1),
    Row("M5", "Ms", "10/1", 5),
    Row("M6", "Mg", "10/1", 1),
    Row("M7", "M7", "10/1", 5),
    Row("M8", "Mg", "5/2", 1),
    Row("M9", "Mg", "8/4", 1),
    Row("M10", "Mo", "8/4", 2),
    Row("M11", "M1", "8/4", 11),
    Row("M12", "Mo", "8/4", 10),
    Row("", "M,", "5/2", 11, "no device of this design, possibly the cascode named in section V"),
)

# ratios that the table implies, against Ai = 0.6 and n = 10 of section III
TABLE_I_RATIOS = {"Ai": 1.0, "n": 5.0, "m": 5.0, "r": 0.5}

DEVICES = ("Q1", "Q2", "M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8", "M9", "M10", "M11", "M12")
EXTRA = ("M13", "CC")


def size(row):
    return row.size if row.units == 1 else f"{row.size} x{row.units}"


def comparison(sky130):
    """lines of the paper's Table I and current beside a SKY130 column; for reading, not a pass mark"""
    if not isinstance(sky130, dict):
        raise ValueError(f"the SKY130 column must be a dict, not {type(sky130).__name__}")
    unknown = sorted(set(sky130) - set(DEVICES) - set(EXTRA) - {"I"})
    if unknown:
        raise ValueError(f"the SKY130 column names unknown devices: {', '.join(unknown)}")
    missing = [device for device in DEVICES + ("I",) if device not in sky130]
    if missing:
        raise ValueError(f"the SKY130 column has no {', '.join(missing)}")
    for device, text in sky130.items():
        if device != "I" and (not isinstance(text, str) or not text.strip()):
            raise ValueError(f"the SKY130 size of {device} must be a non-empty string, not {text!r}")
    current = sky130["I"]
    if isinstance(current, bool) or not isinstance(current, numbers.Real) or not math.isfinite(current) or current <= 0:
        raise ValueError(f"the SKY130 current must be a positive number in uA, not {current!r}")

    paper = {row.device: row for row in TABLE_I if row.device}
    rows = [("device", "paper, 0.18 um (W/L um)", "SKY130")]
    for device in DEVICES + EXTRA:
        if device in paper or device in sky130:
            rows.append((device, size(paper[device]) if device in paper else "-", sky130.get(device, "-")))
    rows.append(("I (uA)", f"{DESIGN_CURRENT_UA:g}", f"{current:g}"))
    widths = [max(len(row[column]) for row in rows) for column in range(2)]
    lines = [f"{device:<{widths[0]}}  {paper_size:<{widths[1]}}  {ours}".rstrip() for device, paper_size, ours in rows]

    notes = [f"{row.device or 'unnamed'} {size(row)} ({row.printed} in the scan): {row.note}" for row in TABLE_I if row.note]
    ratios = ", ".join(f"{name} = {value:g}" for name, value in TABLE_I_RATIOS.items())
    return lines + [
        "",
        f"Table I implies {ratios}.",
        "Table II lists designs at 1.5 uA and 0.56 uA, and Table I does not say which one it sizes.",
    ] + notes
