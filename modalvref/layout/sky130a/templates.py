import os
from pathlib import Path

from laygo2.object.database import TemplateLibrary
from laygo2.object.physical import Pin
from laygo2.object.template import NativeInstanceTemplate

from . import TECH

LIBNAME = "modalvref"
UNITS = ("W0p68L0p68", "W3p40L3p40")


class OwnTemplate(NativeInstanceTemplate):
    """a cell of the project's own, drawn from boxes of named layers"""

    def __init__(self, cellname, shapes, pins=None):
        self.shapes = list(shapes)
        xs = [box[0] for _, box in self.shapes] + [box[2] for _, box in self.shapes]
        ys = [box[1] for _, box in self.shapes] + [box[3] for _, box in self.shapes]
        bbox = [[min(xs), min(ys)], [max(xs), max(ys)]]
        super().__init__(libname=LIBNAME, cellname=cellname, bbox=bbox, pins=pins or {})


class KitTemplate(NativeInstanceTemplate):
    """a kit cell, read from the kit's GDS when the layout is written"""

    def __init__(self, cellname, gds, bbox, pins):
        self.gds = Path(gds)
        super().__init__(libname="sky130_fd_pr", cellname=cellname, bbox=bbox, pins=pins)


def kit_gds(kit="sky130A"):
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / kit / "libs.ref" / "sky130_fd_pr" / "gds" / "sky130_fd_pr.gds"


def _box(center, half_x, half_y):
    x, y = center
    return [x - half_x, y - half_y, x + half_x, y + half_y]


def cut_row(cut, box, along_x):
    """cuts of one kind in a single row centred in box"""
    rule = TECH["cut"][cut]
    size, space = rule["size"], rule["space"]
    x0, y0, x1, y1 = box
    length = (x1 - x0) if along_x else (y1 - y0)
    count = max(1, (length + space) // (size + space))
    span = count * size + (count - 1) * space
    start = (x0 + x1 - span) // 2 if along_x else (y0 + y1 - span) // 2
    middle = (y0 + y1) // 2 if along_x else (x0 + x1) // 2
    shapes = []
    for index in range(count):
        low = start + index * (size + space)
        if along_x:
            shapes.append((cut, [low, middle - size // 2, low + size, middle + size // 2]))
        else:
            shapes.append((cut, [middle - size // 2, low, middle + size // 2, low + size]))
    return shapes


def _pad(metal, cut_size, enclosure):
    side = cut_size + 2 * enclosure
    area = TECH["metal"][metal]["area"]
    while side * side < area:
        side += 10
    return side


def via_shapes(bottom, top, center=(0, 0)):
    """one cut of each level from bottom to top metal, with pads meeting the area rules"""
    order = ["li1", "met1", "met2", "met3"]
    cuts = {("li1", "met1"): "mcon", ("met1", "met2"): "via1", ("met2", "met3"): "via2"}
    levels = order[order.index(bottom): order.index(top) + 1]
    pads = {}
    shapes = []
    for lower, upper in zip(levels, levels[1:]):
        cut = cuts[(lower, upper)]
        rule = TECH["cut"][cut]
        half = rule["size"] // 2
        shapes.append((cut, _box(center, half, half)))
        pads[lower] = max(pads.get(lower, 0), _pad(lower, rule["size"], rule["below_enclosure"]))
        pads[upper] = max(pads.get(upper, 0), _pad(upper, rule["size"], rule["above_enclosure"]))
    for metal, side in pads.items():
        half = (side + 1) // 2
        shapes.append((metal, _box(center, half, half)))
    return shapes


def via_stack(bottom, top):
    name = f"vref_via_{bottom}_{top}"
    return OwnTemplate(name, via_shapes(bottom, top))


def tap_shapes(kind, box, along_x):
    """a substrate (ptap) or well (ntap) tie over box, contacted up to met1"""
    implant = TECH["implant"]
    x0, y0, x1, y1 = box
    select = implant["select_enclosure"]
    shapes = [("tap", list(box)), ("li1", list(box)), ("met1", list(box))]
    shapes.append(("psdm" if kind == "ptap" else "nsdm", [x0 - select, y0 - select, x1 + select, y1 + select]))
    if kind == "ntap":
        well = implant["nwell_enclosure"]
        shapes.append(("nwell", [x0 - well, y0 - well, x1 + well, y1 + well]))

    # contacts keep clear of the ends so that abutting segments never crowd
    inset = TECH["cut"]["licon"]["below_enclosure"] + 80
    inner = [x0 + inset, y0, x1 - inset, y1] if along_x else [x0, y0 + inset, x1, y1 - inset]
    shapes += cut_row("licon", inner, along_x)
    shapes += cut_row("mcon", inner, along_x)
    return shapes


def tap(kind, width, height):
    """a single tie cell, origin at its lower left corner"""
    along_x = width >= height
    name = f"vref_{kind}_{width}x{height}"
    return OwnTemplate(name, tap_shapes(kind, [0, 0, width, height], along_x))


def ring_segments(kind, inner, width):
    """four tie segments closing a ring around the box inner; (template, origin) pairs"""
    x0, y0, x1, y1 = inner
    outer = [x0 - width, y0 - width, x1 + width, y1 + width]
    across = outer[2] - outer[0]
    side = y1 - y0
    horizontal = tap(kind, across, width)
    vertical = tap(kind, width, side)
    return [
        (horizontal, (outer[0], outer[1])),
        (horizontal, (outer[0], y1)),
        (vertical, (outer[0], y0)),
        (vertical, (x1, y0)),
    ]


def pnp(unit, kit="sky130A"):
    pitch = TECH["pnp"]["pitch"]
    low, high = TECH["pnp"]["emitter_met1"]
    emitter = Pin(xy=[[low, low], [high, high]], layer=["met1", "drawing"], netname="Emitter")
    return KitTemplate(f"sky130_fd_pr__rf_pnp_05v5_{unit}", kit_gds(kit), [[0, 0], [pitch, pitch]], {"Emitter": emitter})


def load_templates():
    library = TemplateLibrary(name=LIBNAME)
    library.append(pnp(UNITS[0]))
    library.append(via_stack("met1", "met2"))
    library.append(via_stack("met2", "met3"))
    library.append(via_stack("li1", "met1"))
    library.append(via_stack("li1", "met3"))
    library.append(tap("ptap", 600, 600))
    library.append(tap("ntap", 600, 600))
    return library
