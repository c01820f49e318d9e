import klayout.db as db

from ..layout.sky130a import LAYERS
from . import InputError, open_top

KIT_CELLS = "sky130_fd_pr__*"

# a ring point further than this from every contact counts as uncontacted
CONTACT_REACH_NM = 1000

TIES = {"ptap": ("psdm", None), "ntap": ("nsdm", "nwell")}


def _own(layout, top, name):
    """shapes of a layer in the project's own cells, kit cells left out"""
    shapes = top.begin_shapes_rec(layout.layer(*LAYERS[name]))
    shapes.unselect_cells(KIT_CELLS)
    region = db.Region(shapes)
    region.merged_semantics = True
    return region.merged()


def _placed_box(iterator):
    cell = iterator.inst_cell()
    trans = iterator.trans() * iterator.inst_trans()
    return cell.bbox().transformed(trans)


def _point(box):
    return f"({box.center().x / 1000:.2f}, {box.center().y / 1000:.2f}) um"


def check_ring(layout, top, ring):
    name = f"ring {ring.name} of {top.name}"
    target = db.Box()
    for instance in top.begin_instances_rec():
        cell = instance.inst_cell()
        if cell.name.startswith("sky130_fd_pr__") and ring.encloses in cell.name:
            target += _placed_box(instance)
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
    return faults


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
