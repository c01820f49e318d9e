import klayout.db as db

from ..layout.sky130a import LAYERS
from . import InputError, merged, open_top

# a ring point further than this from every contact counts as uncontacted
CONTACT_REACH_NM = 1000

TIES = {"ptap": ("psdm", None), "ntap": ("nsdm", "nwell")}

# the trace climbs from the ring's tap to met3; poly and diffusion are left out, so a trace never crosses a device
STACK = ("tap", "licon", "li1", "mcon", "met1", "via1", "met2", "via2", "met3")
PORT_METALS = ("met1", "met2", "met3")


def _own(layout, top, name):
    return merged(layout, top, name, kit=False)


def _targets(layout, top, encloses):
    """bounding box of the units the ring must enclose: kit PNP cells, or the gates and diffusion of the MOS
    devices of one polarity"""
    target = db.Box()
    if encloses == "pnp":
        for instance in top.begin_instances_rec():
            cell = instance.inst_cell()
            if cell.name.startswith("sky130_fd_pr__") and encloses in cell.name:
                target += _placed_box(instance)
        return target
    diff = merged(layout, top, "diff")
    gates = merged(layout, top, "poly") & diff
    well = merged(layout, top, "nwell")
    gates = gates & well if encloses == "pfet" else gates - well
    if gates.is_empty():
        return target
    return gates.bbox() + diff.interacting(gates).bbox()


def _labels(layout, top, net):
    """{metal: texts} of the net's port labels, which lie in the top cell on the label and pin layers"""
    found = {}
    for metal in PORT_METALS:
        texts = db.Texts()
        for purpose in ("label", "pin"):
            for shape in top.shapes(layout.layer(*LAYERS[f"{metal}_{purpose}"])).each(db.Shapes.STexts):
                if shape.text_string == net:
                    texts.insert(shape.text)
        if not texts.is_empty():
            found[metal] = texts
    return found


def trace(layout, top, start):
    """{layer: region} of every shape of STACK conducting to the tap region start"""
    layers = {name: merged(layout, top, name) for name in STACK}

    # a tap conducts within its own implant only
    layers["tap"] = (layers["tap"] & merged(layout, top, "psdm")) + (layers["tap"] & merged(layout, top, "nsdm"))
    reached = {name: db.Region() for name in STACK}
    reached["tap"] = layers["tap"].interacting(start) + start
    grown = True
    while grown:
        grown = False
        for lower, upper in zip(STACK, STACK[1:]):
            for source, target in ((lower, upper), (upper, lower)):
                more = layers[target].interacting(reached[source]) - reached[target]
                if not more.is_empty():
                    reached[target] = (reached[target] + more).merged()
                    grown = True
    return reached


def _tie(layout, top, ring, found, name):
    labels = _labels(layout, top, ring.net)
    if not labels:
        return [f"{name}: not tied to {ring.net}, the cell has no {ring.net} label on {', '.join(PORT_METALS)}"]
    reached = trace(layout, top, found)
    if any(not texts.interacting(reached[metal]).is_empty() for metal, texts in labels.items()):
        return []
    return [f"{name}: not tied to {ring.net}, its tap reaches no {ring.net} label through li1 and metal"]


def _placed_box(iterator):
    cell = iterator.inst_cell()
    trans = iterator.trans() * iterator.inst_trans()
    return cell.bbox().transformed(trans)


def _point(box):
    return f"({box.center().x / 1000:.2f}, {box.center().y / 1000:.2f}) um"


def check_ring(layout, top, ring):
    name = f"ring {ring.name} of {top.name}"
    target = _targets(layout, top, ring.encloses)
    if target.empty():
        return [f"{name}: the cell holds no {ring.encloses} unit for the ring to enclose"]

    implant, well = TIES[ring.kind]
    ties = _own(layout, top, "tap") & _own(layout, top, implant)
    if well:
        ties &= _own(layout, top, well)
    else:
        ties -= _own(layout, top, "nwell")
    outside = ties - db.Region(target)
    if outside.is_empty():
        return [f"{name}: missing, no {ring.kind} is drawn around the {ring.encloses} units"]

    found = None
    for polygon in ties.each_merged():
        for hole in range(polygon.holes()):
            inner = db.Polygon(list(polygon.each_point_hole(hole)))
            if inner.bbox().contains(target.p1) and inner.bbox().contains(target.p2) and db.Region(inner).covering(db.Region(target)).count():
                found = db.Region(polygon)
                break
        if found is not None:
            break
    if found is None:
        return [f"{name}: not closed around the {ring.encloses} units near {_point(outside.bbox())}"]

    faults = []
    width = round(ring.width_um * 1000)
    narrow = found.width_check(width)
    if not narrow.is_empty():
        faults.append(f"{name}: narrower than {ring.width_um} um near {_point(narrow.bbox())}")

    contacts = _own(layout, top, "licon") & found
    if contacts.is_empty():
        faults.append(f"{name}: not contacted, no licon lies on the ring")
        return faults
    bare = contacts - _own(layout, top, "li1")
    if not bare.is_empty():
        faults.append(f"{name}: not contacted, licons without li1 near {_point(bare.bbox())}")
    far = found - contacts.sized(CONTACT_REACH_NM)
    if not far.is_empty():
        faults.append(f"{name}: not contacted over {far.count()} stretches, first near {_point(far.bbox())}")
    return faults + _tie(layout, top, ring, found, name)


def check(gds, cell, record):
    """faults of every ring that the record asks for in cell; an empty list passes"""
    try:
        layout, top = open_top(gds, cell)
    except InputError as error:
        return [str(error)]
    rings = [ring for ring in record.rings if ring.cell == cell]
    if not rings:
        return [f"the record asks for no ring in {cell}, so there is nothing to check"]
    faults = []
    for ring in rings:
        faults += check_ring(layout, top, ring)
    return faults
