import klayout.db as db

from ..layout.sky130a import TECH
from . import InputError, merged, open_top

# n/psd.5a and n/psd.5b of the SkyWater SKY130 design rules (Periphery Rules, n/psd): diffusion and tap lie in
# their implant, enclosed by 0.125 um except on an edge where diffusion butts tap. sky130A_mr.drc and Magic's
# rules, which signoff runs, hold neither, so this check stands in for them.
ENCLOSURE_NM = TECH["implant"]["select_enclosure"]
RULES = {"diff": ("5a", "diffusion"), "tap": ("5b", "tap")}
IMPLANTS = {"nsdm": "nsd", "psdm": "psd"}
SHOWN = 3


def _um(value, dbu):
    return f"{round(value * dbu, 3):g}"


def _places(boxes, dbu):
    """'at (x, y), ...' of the centres of boxes in um, in order of x then y, the first few and a count of the rest"""
    centres = sorted(((box.left + box.right) / 2, (box.bottom + box.top) / 2) for box in boxes)
    shown = ", ".join(f"({_um(x, dbu)}, {_um(y, dbu)})" for x, y in centres[:SHOWN])
    rest = len(centres) - SHOWN
    return f"at {shown}" + (f" and {rest} more" if rest > 0 else "")


def _butting(layer, other):
    """edges of layer that diffusion and tap share"""
    return layer.edges() & other.edges()


def check_layout(layout, top, enclosure=ENCLOSURE_NM):
    """faults of n/psd.5a and n/psd.5b in top, flattened; an empty list passes"""
    regions = {name: merged(layout, top, name) for name in ("diff", "tap", "nsdm", "psdm")}
    if regions["diff"].is_empty() and regions["tap"].is_empty():
        return [f"{top.name} holds no diffusion or tap, so there is nothing to check"]
    dbu = layout.dbu
    implants = regions["nsdm"] + regions["psdm"]
    faults = []
    for layer, (number, word) in RULES.items():
        shapes = regions[layer]
        other = regions["tap" if layer == "diff" else "diff"]
        butting = _butting(shapes, other)
        outside = shapes - implants
        if not outside.is_empty():
            boxes = [polygon.bbox() for polygon in outside.each()]
            faults.append(f"n/psd.{number}: {len(boxes)} of '{word} outside nsdm and psdm' {_places(boxes, dbu)}")
        for implant, rule in IMPLANTS.items():
            inside = shapes & regions[implant]
            if inside.is_empty():
                continue
            pairs = regions[implant].enclosing_check(inside, enclosure, False, db.Metrics.Euclidian)
            boxes = [pair.bbox() for pair in pairs.each()
                     if not (db.Edges([pair.second]) - butting).is_empty()]
            if boxes:
                faults.append(f"{rule}.{number}: {len(boxes)} of 'min. enclosure of {word} by {implant}: "
                              f"{_um(enclosure, dbu)} um, except on a butting edge' {_places(boxes, dbu)}")
    return faults


def check(gds, cell):
    """faults of the implant enclosures of cell in gds; a missing or unreadable file or cell is a fault"""
    try:
        layout, top = open_top(gds, cell)
    except InputError as error:
        return [str(error)]
    return check_layout(layout, top)
