from pathlib import Path

import klayout.db as db

from .sky130a import LAYERS
from .sky130a.templates import KitTemplate, OwnTemplate

# rotation in quarter turns, then mirror about the x axis
TRANSFORMS = {"R0": (0, False), "R90": (1, False), "R180": (2, False), "R270": (3, False),
              "MX": (0, True), "MY": (2, True)}


class LayoutError(RuntimeError):
    pass


def _layer(layout, name, purpose="drawing"):
    key = name if purpose == "drawing" else f"{name}_{'label' if purpose == 'label' else 'pin'}"
    if key not in LAYERS:
        raise LayoutError(f"layer {name} {purpose} is not in the technology file")
    return layout.layer(*LAYERS[key])


def _box(xy, hext=0, vext=0):
    (x0, y0), (x1, y1) = xy
    return db.Box(int(min(x0, x1) - hext), int(min(y0, y1) - vext), int(max(x0, x1) + hext), int(max(y0, y1) + vext))


class Writer:
    def __init__(self, templates):
        self.templates = dict(templates)
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.kits = {}

    def cell(self, name):
        if self.layout.has_cell(name):
            return self.layout.cell(name)
        template = self.templates.get(name)
        if isinstance(template, KitTemplate):
            return self._kit_cell(template)
        if isinstance(template, OwnTemplate):
            cell = self.layout.create_cell(name)
            for layer, box in template.shapes:
                cell.shapes(_layer(self.layout, layer)).insert(db.Box(*box))
            return cell
        raise LayoutError(f"no template draws cell {name}")

    def _kit_cell(self, template):
        if not template.gds.is_file():
            raise LayoutError(f"kit library {template.gds} is missing")
        if template.gds not in self.kits:
            source = db.Layout()
            source.read(str(template.gds))
            self.kits[template.gds] = source
        source = self.kits[template.gds]
        if not source.has_cell(template.cellname):
            raise LayoutError(f"kit cell {template.cellname} is not in {template.gds}")
        cell = self.layout.create_cell(template.cellname)
        cell.copy_tree(source.cell(template.cellname))
        return cell

    def add(self, design):
        top = self.layout.create_cell(design.cellname)
        for instance in design.instances.values():
            child = self.cell(instance.cellname)
            x, y = (int(value) for value in instance.xy)
            rotation, mirror = TRANSFORMS[instance.transform]
            trans = db.Trans(rotation, mirror, x, y)
            top.insert(db.CellInstArray(child.cell_index(), trans))
        for rect in design.rects.values():
            box = _box(rect.xy, rect.hextension, rect.vextension)
            top.shapes(_layer(self.layout, rect.layer[0])).insert(box)
        for pin in design.pins.values():
            box = _box(pin.xy)
            metal = pin.layer[0]
            top.shapes(_layer(self.layout, metal)).insert(box)
            top.shapes(_layer(self.layout, metal, "pin")).insert(box)
            top.shapes(_layer(self.layout, metal, "label")).insert(db.Text(pin.netname, db.Trans(box.center().x, box.center().y)))
        return top

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path
