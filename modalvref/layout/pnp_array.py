from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect

from .gds import LayoutError, Writer
from .sky130a import TECH
from .sky130a.grids import load_grids
from .sky130a.templates import load_templates, ring_segments

CELL = "vref_pnp_array"


def plan(pnp):
    """role of every place of the array, keyed by (column, row)"""
    roles = {(column, row): "dummy" for column in range(pnp.columns) for row in range(pnp.rows)}
    middle = len(pnp.q2_rows) // 2
    for index, count in enumerate(pnp.q2_rows):
        first = (pnp.columns - count) // 2
        for column in range(first, first + count):
            roles[(column, index + 1)] = "q2"
    roles[(pnp.columns // 2, middle + 1)] = "q1"
    return roles


def _rect(design, layer, box):
    x0, y0, x1, y1 = box
    design.append(Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, "drawing"]))


def _bridges(design, origin, role):
    # base ring to collector ring on li1, and for a dummy the emitter to the base
    pitch = TECH["pnp"]["pitch"]
    x, y = origin
    middle = pitch // 2
    collector = TECH["pnp"]["collector_li"][1]
    base_outer, base_inner = TECH["pnp"]["base_li"]
    emitter = TECH["pnp"]["emitter_li"][0]
    half = 170
    _rect(design, "li1", [x + collector - 35, y + middle - half, x + base_outer + 35, y + middle + half])
    if role == "dummy":
        _rect(design, "li1", [x + base_inner - 35, y + middle - half, x + emitter + 35, y + middle + half])


def generate(record, templates=None, grids=None):
    pnp = record.pnp
    templates = templates or load_templates()
    grids = grids or load_grids(templates)
    if pnp.layout not in templates:
        raise LayoutError(f"record field pnp.layout names {pnp.layout}, which has no template")
    ring = next((ring for ring in record.rings if ring.cell == CELL), None)
    if ring is None:
        raise LayoutError(f"the record holds no ring for {CELL}")
    step = TECH["grid"]["tap"]
    width = round(ring.width_um * 1000)
    if width % step:
        raise LayoutError(f"record field ring.width_um of {ring.name} is not a whole number of {step} nm steps")

    design = Design(name=CELL, libname="modalvref")
    pitch = TECH["pnp"]["pitch"]
    unit = templates[pnp.layout]
    roles = plan(pnp)
    for (column, row), role in sorted(roles.items(), key=lambda item: (item[0][1], item[0][0])):
        instance = unit.generate(name=f"{role}_{column}_{row}")
        design.place(instance, grids["pnp_unit"], [column, row])
        _bridges(design, (column * pitch, row * pitch), role)

    # collector mesh: the gaps between units are filled with tap and li1
    width_x, width_y = pnp.columns * pitch, pnp.rows * pitch
    edge = TECH["pnp"]["collector_tap"][0]
    fill = 280
    for column in range(1, pnp.columns):
        box = [column * pitch - fill, edge, column * pitch + fill, width_y - edge]
        _rect(design, "tap", box)
        _rect(design, "li1", box)
    for row in range(1, pnp.rows):
        box = [edge, row * pitch - fill, width_x - edge, row * pitch + fill]
        _rect(design, "tap", box)
        _rect(design, "li1", box)

    # substrate ring on the tap grid, tied to the mesh on li1 only
    clearance = 1000
    inner = [
        -((clearance + step - 1) // step) * step,
        -((clearance + step - 1) // step) * step,
        -(-(width_x + clearance) // step) * step,
        -(-(width_y + clearance) // step) * step,
    ]
    used = {}
    for index, (template, origin) in enumerate(ring_segments(ring.kind, inner, width)):
        used[template.cellname] = template
        segment = template.generate(name=f"ring_{index}")
        design.place(segment, grids["tap"], [origin[0] // step, origin[1] // step])
    for column in range(1, pnp.columns):
        x = column * pitch
        _rect(design, "li1", [x - 170, inner[1], x + 170, edge + 100])
        _rect(design, "li1", [x - 170, width_y - edge - 100, x + 170, inner[3]])
    for row in range(1, pnp.rows):
        y = row * pitch
        _rect(design, "li1", [inner[0], y - 170, edge + 100, y + 170])
        _rect(design, "li1", [width_x - edge - 100, y - 170, inner[2], y + 170])

    # emitters: rows of met1, columns of met2
    tracks = grids["emitter"]
    s_columns = set()
    for row in range(1, pnp.rows - 1):
        run = []
        for column in range(pnp.columns + 1):
            if roles.get((column, row)) == "q2":
                run.append(column)
                continue
            if len(run) > 1:
                design.route(tracks, mn=[[run[0], row], [run[-1], row]])
            run = []
    middle_row = pnp.rows // 2
    for column in range(pnp.columns):
        rows = [row for row in range(pnp.rows) if roles[(column, row)] == "q2"]
        if len(rows) == pnp.rows - 2:
            s_columns.add(column)
    if not s_columns:
        raise LayoutError("no column holds a Q2 unit in every active row")
    bottom = inner[1] - width - 600
    top = inner[3] + width + 600
    for column in sorted(s_columns):
        for row in range(1, pnp.rows - 1):
            design.via(tracks, mn=[column, row])
        x = column * pitch + pitch // 2
        _rect(design, "met2", [x - 150, bottom, x + 150, (pnp.rows - 2) * pitch + pitch // 2 + 150])
    q1_column = pnp.columns // 2
    design.via(tracks, mn=[q1_column, middle_row])
    x = q1_column * pitch + pitch // 2
    _rect(design, "met2", [x - 150, middle_row * pitch + pitch // 2 - 150, x + 150, top])

    # ports on metal in the top cell
    x_s = min(s_columns) * pitch + pitch // 2
    design.append(Pin(xy=[[x - 150, top - 300], [x + 150, top]], layer=["met2", "pin"], netname="R", name="R"))
    design.append(Pin(xy=[[x_s - 150, bottom], [x_s + 150, bottom + 300]], layer=["met2", "pin"], netname="S", name="S"))
    vss_x = (inner[0] + inner[2]) // 2
    design.append(Pin(xy=[[vss_x - 150, inner[1] - width], [vss_x + 150, inner[1]]], layer=["met1", "pin"], netname="VSS", name="VSS"))
    return design, used


def build(record, path):
    templates = load_templates()
    design, used = generate(record, templates)
    writer = Writer({**{name: templates[name] for name in templates.keys()}, **used})
    writer.add(design)
    return writer.write(path)
