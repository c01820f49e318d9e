import os
from pathlib import Path

from laygo2.object.database import TemplateLibrary
from laygo2.object.physical import Pin
from laygo2.object.template import NativeInstanceTemplate

from . import TECH

LIBNAME = "modalvref"
UNITS = ("W0p68L0p68", "W3p40L3p40")
KIT_GRID = 5

FLAVOURS = {
    "sky130_fd_pr__nfet_01v8": "nmos",
    "sky130_fd_pr__nfet_01v8_lvt": "nmos_lvt",
    "sky130_fd_pr__pfet_01v8": "pmos",
    "sky130_fd_pr__pfet_01v8_lvt": "pmos_lvt",
}
STACKS = (1, 2, 3)


class TemplateError(ValueError):
    pass


class OwnTemplate(NativeInstanceTemplate):
    """a cell of the project's own, drawn from boxes of named layers"""

    def __init__(self, cellname, shapes, pins=None, bbox=None):
        self.shapes = list(shapes)
        if bbox is None:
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
    """cuts of one kind in a single row centred in box, snapped down to the kit's grid"""
    rule = TECH["cut"][cut]
    size, space = rule["size"], rule["space"]
    x0, y0, x1, y1 = box
    length = (x1 - x0) if along_x else (y1 - y0)
    count = max(1, (length + space) // (size + space))
    span = count * size + (count - 1) * space
    start = ((x0 + x1 - span) if along_x else (y0 + y1 - span)) // 2 // KIT_GRID * KIT_GRID
    middle = ((y0 + y1) if along_x else (x0 + x1)) // 2 // KIT_GRID * KIT_GRID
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


def template_of(device):
    """the MOS template that draws device, or a TemplateError for a device that none draws"""
    if not isinstance(device, str) or device not in FLAVOURS:
        raise TemplateError(f"{device!r} has no MOS template; the templates draw {', '.join(FLAVOURS)}")
    return FLAVOURS[device]


def _up(value, step=10):
    return -(-value // step) * step


def _nm(value, what, flavour):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TemplateError(f"{flavour}: {what} must be a number in um, not {value!r}")
    nm = round(value * 1000)
    if abs(value * 1000 - nm) > 1e-6 or nm % KIT_GRID:
        raise TemplateError(f"{flavour}: {what} = {value} um is off the kit's {KIT_GRID} nm grid")
    return nm


def mos_sizes(flavour, w, l, stack=1):
    """W and L in nm of a column that the templates can draw, or a TemplateError"""
    if flavour not in FLAVOURS.values():
        raise TemplateError(f"no MOS template is called {flavour!r}; the templates are {', '.join(FLAVOURS.values())}")
    if isinstance(stack, bool) or not isinstance(stack, int) or stack not in STACKS:
        raise TemplateError(f"{flavour}: stack must be 1, 2 or 3, not {stack!r}")
    rules, limits = TECH["rules"], TECH["mos"]
    width, length = _nm(w, "W", flavour), _nm(l, "L", flavour)
    shortest = rules["lvt_pmos_length"] if flavour == "pmos_lvt" else rules["poly_width"]
    if not rules["gate_width"] <= width <= limits["max_width"]:
        raise TemplateError(f"{flavour}: W = {w} um lies outside {rules['gate_width'] / 1000:g} um "
                            f"to {limits['max_width'] / 1000:g} um")
    if not shortest <= length <= limits["max_length"]:
        raise TemplateError(f"{flavour}: L = {l} um lies outside {shortest / 1000:g} um "
                            f"to {limits['max_length'] / 1000:g} um")
    return width, length


def mos_name(flavour, w, l, stack=1, dummy=False):
    width, length = mos_sizes(flavour, w, l, stack)
    stacked = f"_s{stack}" if stack > 1 else ""
    return f"vref_{flavour}_w{width}_l{length}{stacked}{'_dummy' if dummy else ''}"


def mos(flavour, w, l, stack=1, dummy=False):
    """one finger column of flavour, W and L in um, with stack gates in series on one diffusion"""
    width, length = mos_sizes(flavour, w, l, stack)
    rules = TECH["rules"]
    licon = TECH["cut"]["licon"]["size"]
    li1_space = TECH["metal"]["li1"]["space"]
    met1_space = TECH["metal"]["met1"]["space"]
    select = TECH["implant"]["select_enclosure"]
    rail = TECH["mos"]["rail"]
    via1 = TECH["cut"]["via1"]
    pmos = flavour.startswith("pmos")

    # met1 columns and the gate pad are wide enough for a via1 anywhere along them
    land = max(licon // 2 + rules["met1_mcon_enclosure"], via1["size"] // 2 + via1["below_enclosure"])
    pad = max(licon // 2 + rules["met1_mcon_enclosure_adjacent"], via1["size"] // 2 + via1["below_enclosure"])

    # along the diffusion: source contacts, gates, drain contacts; the source column keeps a met1 space from
    # the left edge, so that the RAIL of a dummy on the left clears it when no source rail is drawn
    enclosure = rules["diff_licon_enclosure"]
    diff_x0 = max(rules["diff_space"] // 2, met1_space + land - licon // 2 - enclosure)
    source_x0 = diff_x0 + enclosure
    gap = rules["poly_space"]
    gated = stack * length + (stack - 1) * gap
    to_gate = max(rules["licon_to_gate"], rules["diff_past_poly"] - licon - enclosure)
    short = 2 * land + met1_space - (licon + 2 * to_gate + gated)
    to_gate += _up((max(0, short) + 1) // 2, KIT_GRID)
    gates = []
    x = source_x0 + licon + to_gate
    for _ in range(stack):
        gates.append((x, x + length))
        x += length + gap
    drain_x0 = gates[-1][1] + to_gate
    diff_x1 = drain_x0 + licon + enclosure
    reach = drain_x0 - source_x0 + 2 * land
    pitch = _up(max(diff_x1 - diff_x0 + rules["diff_space"], reach + met1_space))

    # across it: rail band, diffusion, poly head
    one_way = rules["diff_licon_enclosure_one_way"]
    li1_over = rules["li1_licon_enclosure_one_way"] - one_way
    diff_y0 = rail + met1_space
    diff_y1 = diff_y0 + width
    clear = rules["poly_licon_to_pdiff"] if pmos else rules["poly_licon_to_diff"]
    head_y = _up(diff_y1 + max(clear, li1_space + 2 * li1_over, met1_space + pad - licon // 2))
    pad_box = [met1_space // 2, head_y + licon // 2 - pad, pitch - met1_space // 2, head_y + licon // 2 + pad]
    height = _up(pad_box[3] + met1_space)

    shapes = [("diff", [diff_x0, diff_y0, diff_x1, diff_y1])]
    columns = {}
    for terminal, x0 in (("S", source_x0), ("D", drain_x0)):
        inner = [x0, diff_y0 + one_way, x0 + licon, diff_y1 - one_way]
        shapes += cut_row("licon", inner, along_x=False)
        shapes += cut_row("mcon", inner, along_x=False)
        top = head_y + licon + li1_over if dummy else diff_y1 + li1_over
        shapes.append(("li1", [x0, diff_y0 - li1_over, x0 + licon, top]))
        bottom = 0 if terminal == "S" or dummy else diff_y0
        centre = x0 + licon // 2
        columns[terminal] = [centre - land, bottom, centre + land, diff_y1]
        shapes.append(("met1", columns[terminal]))

    # gates and the poly head above them
    poly_enclosure = rules["poly_licon_enclosure_one_way"]
    for x0, x1 in gates:
        shapes.append(("poly", [x0, diff_y0 - rules["poly_endcap"], x1, head_y - poly_enclosure]))
    widen = max(0, licon + 2 * rules["poly_licon_enclosure"] - (gates[-1][1] - gates[0][0]))
    left = _up((widen + 1) // 2, KIT_GRID)
    head = [gates[0][0] - left, head_y - poly_enclosure, gates[-1][1] + widen - left, head_y + licon + poly_enclosure]
    shapes.append(("poly", head))
    contacts = cut_row("licon", [head[0] + rules["poly_licon_enclosure"], head_y,
                                 head[2] - rules["poly_licon_enclosure"], head_y + licon], along_x=True)
    shapes += contacts
    low = min(box[0] for _, box in contacts)
    high = max(box[2] for _, box in contacts)
    npc = rules["npc_licon_enclosure"]
    shapes.append(("npc", [low - npc, head_y - npc, high + npc, head_y + licon + npc]))
    li1_head = [low - rules["li1_licon_enclosure_one_way"], head_y - li1_over,
                high + rules["li1_licon_enclosure_one_way"], head_y + licon + li1_over]
    if dummy:
        # the head's li1 runs over to both contact columns, which a dummy carries up to it
        li1_head[0], li1_head[2] = source_x0, drain_x0 + licon
    shapes.append(("li1", li1_head))

    # implants over the whole pitch, so that neighbours merge, and past it where the diffusion lies nearer the
    # edge than the select enclosure, so that the end columns of a row keep it too
    implant = [min(0, diff_x0 - select), diff_y0 - select, max(pitch, diff_x1 + select), diff_y1 + select]
    shapes.append(("psdm" if pmos else "nsdm", implant))
    if pmos:
        shapes.append(("nwell", [0, 0, pitch, height]))
    if flavour.endswith("_lvt"):
        lvtn = rules["lvtn_gate_enclosure"]
        shapes.append(("lvtn", [0, diff_y0 - lvtn, pitch, diff_y1 + lvtn]))

    pins = {}
    if dummy:
        strip = [0, 0, pitch, rail]
        shapes.append(("met1", strip))
        pins["RAIL"] = _pin(strip, "RAIL")
    else:
        shapes += cut_row("mcon", [low, head_y, high, head_y + licon], along_x=True)
        shapes.append(("met1", pad_box))
        pins["G"] = _pin(pad_box, "G")
        pins["S"] = _pin(columns["S"], "S")
        pins["D"] = _pin(columns["D"], "D")
    cellname = mos_name(flavour, w, l, stack, dummy)
    return OwnTemplate(cellname, shapes, pins, bbox=[[0, 0], [pitch, height]])


def _pin(box, netname):
    x0, y0, x1, y1 = box
    return Pin(xy=[[x0, y0], [x1, y1]], layer=["met1", "drawing"], netname=netname)


def unit_templates(unit):
    """the active column and the dummy of a unit of the sizing record"""
    flavour = template_of(unit.device)
    return mos(flavour, unit.w, unit.l, unit.stack), mos(flavour, unit.w, unit.l, unit.stack, dummy=True)


def load_templates(units=()):
    """the project's templates, with an active column and a dummy for each MOS unit of the record given"""
    library = TemplateLibrary(name=LIBNAME)
    library.append(pnp(UNITS[0]))
    library.append(via_stack("met1", "met2"))
    library.append(via_stack("met2", "met3"))
    library.append(via_stack("li1", "met1"))
    library.append(via_stack("li1", "met3"))
    library.append(tap("ptap", 600, 600))
    library.append(tap("ntap", 600, 600))
    for unit in units:
        for template in unit_templates(unit):
            if template.name not in library.keys():
                library.append(template)
    return library
