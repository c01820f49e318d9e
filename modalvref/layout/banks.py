from dataclasses import dataclass

from laygo2.object.database import Design
from laygo2.object.grid import OneDimGrid, PlacementGrid
from laygo2.object.physical import Pin, Rect

from .. import netlist
from . import pattern as pattern_mod
from .gds import LayoutError, Writer
from .sky130a import TECH
from .sky130a import templates as templates_mod
from .sky130a.templates import ring_segments, tap_shapes, via_stack

# routing of a bank, in nm: every net leaves its row on a met1 track of the channel above the row, reached from
# the pins by met2 jumpers, and runs on to a met2 bus of its own at the left of the rows
GRID = 10
TRACK_WIDTH = 200
TRACK_PITCH = 600
JUMPER_WIDTH = 200
BUS_WIDTH = 300
BUS_PITCH = 800
CLEARANCE = 1000
RING_CLEARANCE = 1020
# a tie strip below every row keeps each diffusion within the 15 um of a tap that the latch-up rules ask
STRIP_HEIGHT = 340
STRIP_GAP = 400
STRIP_CLEARANCE = 600


# the ring of each bank, its kind and the net of its rail, comes from the sizing record
@dataclass(frozen=True)
class Bank:
    cell: str
    ports: tuple


BANKS = {
    "vref_nmirror": Bank("vref_nmirror", ("N", "P", "X", "G6", "G", "R", "VREF", "VSS")),
    "vref_pmirror": Bank("vref_pmirror", ("G", "S", "R", "VREF", "IBIAS", "VDD")),
}


def _snap(value):
    return -(-int(value) // GRID) * GRID


def _rect(design, layer, box):
    x0, y0, x1, y1 = (int(value) for value in box)
    design.append(Rect(xy=[[min(x0, x1), min(y0, y1)], [max(x0, x1), max(y0, y1)]], layer=[layer, "drawing"]))


def _pin_box(template, name):
    pin = template.pins().get(name)
    if pin is None:
        raise LayoutError(f"template {template.cellname} has no pin {name}")
    (x0, y0), (x1, y1) = (tuple(int(value) for value in point) for point in pin.xy)
    return [min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)]


def _size(template):
    (x0, y0), (x1, y1) = (tuple(int(value) for value in point) for point in template.bbox())
    if (x0, y0) != (0, 0):
        raise LayoutError(f"template {template.cellname} has its origin off its lower left corner")
    return x1, y1


def strip_shapes(kind, box):
    """a tie strip on li1 alone, so that met1 can run over it: tap, licons and li1 over box"""
    return [(layer, shape) for layer, shape in tap_shapes(kind, box, along_x=True) if layer not in ("met1", "mcon")]


def _connections(record):
    """{device: (drain, gate, source)} of the record's bank devices"""
    return {name: nodes[:3] for name, nodes in netlist.connections(record).items()}


class Builder:
    """one bank: rows of units placed side by side, a channel of tracks above each row, buses at the left and a
    ring around all"""

    def __init__(self, record, bank, rows):
        self.record, self.bank, self.rows = record, bank, rows
        self.design = Design(name=bank.cell, libname="modalvref")
        self.grid = PlacementGrid(name="fine", vgrid=OneDimGrid(name="fine_x", scope=[0, GRID], elements=[0]),
                                  hgrid=OneDimGrid(name="fine_y", scope=[0, GRID], elements=[0]))
        self.used = {}
        self.via = via_stack("met1", "met2")
        self.used[self.via.cellname] = self.via
        self.nodes = _connections(record)
        self._rails, self._dummy_ties, self._strips = [], [], []
        self.ring = next((ring for ring in record.rings if ring.cell == bank.cell), None)
        if self.ring is None:
            raise LayoutError(f"the record holds no ring for {bank.cell}")
        if self.ring.net not in bank.ports:
            raise LayoutError(f"ring {self.ring.name} is tied to {self.ring.net}, which is no port of {bank.cell}")
        self.rail = self.ring.net

    def template(self, device, dummy):
        unit = self.record.devices[device].unit
        flavour = templates_mod.template_of(unit.device)
        template = templates_mod.mos(flavour, unit.w, unit.l, unit.stack, dummy=dummy)
        self.used[template.cellname] = template
        return template

    def place(self, template, x, y, name):
        if x % GRID or y % GRID:
            raise LayoutError(f"{name} lies off the {GRID} nm grid")
        self.design.place(template.generate(name=name), self.grid, [x // GRID, y // GRID])

    def place_via(self, x, y, name):
        x, y = int(x) // GRID * GRID, int(y) // GRID * GRID
        self.design.place(self.via.generate(name=name), self.grid, [x // GRID, y // GRID])
        return x, y

    def build(self):
        bank = self.bank
        rows = self.rows

        # the nets of each row that leave it, in a fixed order
        row_nets = []
        for row in rows:
            nets = []
            for device in row:
                if device == "dummy":
                    continue
                drain, gate, source = self.nodes[device]
                for net in (gate, drain) + (() if source == self.rail else (source,)):
                    if net not in nets:
                        nets.append(net)
            row_nets.append(nets)
        buses = [port for port in bank.ports if port != self.rail]
        missing = sorted({net for nets in row_nets for net in nets} - set(buses))
        if missing:
            raise LayoutError(f"{bank.cell}: nets {', '.join(missing)} of the pattern are not ports of the bank")

        # columns: buses at the left, then the rows
        bus_x = {net: CLEARANCE + index * BUS_PITCH + BUS_WIDTH // 2 for index, net in enumerate(buses)}
        left = _snap(CLEARANCE + len(buses) * BUS_PITCH + CLEARANCE)

        # every row is centred on the widest, so that the centroids of the pattern hold in the layout
        units = []
        for index, row in enumerate(rows):
            actives = [device for device in row if device != "dummy"]
            if not actives:
                raise LayoutError(f"{bank.cell}: row {index} holds no active unit")
            kinds = {self.record.devices[device].unit.name for device in actives}
            if len(kinds) != 1:
                raise LayoutError(f"{bank.cell}: row {index} mixes units {', '.join(sorted(kinds))}")
            active = self.template(actives[0], False)
            dummy = self.template(actives[0], True)
            if _size(dummy) != _size(active):
                raise LayoutError(f"{bank.cell}: the dummy of {actives[0]} is not the size of its unit")
            units.append((actives, active, dummy))
        widest = max(_size(active)[0] * len(row) for row, (_, active, _) in zip(rows, units))

        y = 0
        widths = []
        track_y = {}
        for index, (row, (actives, active, dummy)) in enumerate(zip(rows, units)):
            self._strips.append(y)
            y += STRIP_HEIGHT + STRIP_CLEARANCE
            pitch, height = _size(active)
            x = left + (widest - pitch * len(row)) // 2 // GRID * GRID
            places = []
            for position, device in enumerate(row):
                template = dummy if device == "dummy" else active
                self.place(template, x, y, f"{device.lower()}_{index}_{position}")
                places.append((device, x))
                x += pitch
            widths.append(x)

            # channel tracks above the row
            top = y + height
            first_track = top + CLEARANCE
            for number, net in enumerate(row_nets[index]):
                track_y[(index, net)] = first_track + number * TRACK_PITCH + TRACK_WIDTH // 2

            # gate strap through the G pads of the active units, and its jumper
            gate = _pin_box(active, "G")
            xs = [x0 for device, x0 in places if device != "dummy"]
            strap_y0, strap_y1 = y + gate[1], y + gate[3]
            _rect(self.design, "met1", [xs[0] + gate[0], strap_y0, xs[-1] + gate[2], strap_y1])
            gate_net = self.nodes[actives[0]][1]
            if any(self.nodes[device][1] != gate_net for device in actives):
                raise LayoutError(f"{bank.cell}: row {index} has units of more than one gate net")
            middle = xs[len(xs) // 2] + (gate[0] + gate[2]) // 2
            self._jumper(middle, (strap_y0 + strap_y1) // 2, track_y[(index, gate_net)], f"g_{index}")

            # drains
            drain = _pin_box(active, "D")
            for position, (device, x0) in enumerate(places):
                if device == "dummy":
                    continue
                net = self.nodes[device][0]
                centre = x0 + (drain[0] + drain[2]) // 2
                self._jumper(centre, y + (drain[1] + drain[3]) // 2, track_y[(index, net)], f"d_{index}_{position}")

            # sources on a rail along the bottom edge; a rail of another net than the ring's spans the actives
            source = _pin_box(active, "S")
            rail = _pin_box(dummy, "RAIL")
            nets = {self.nodes[device][2] for device in actives}
            if len(nets) != 1:
                raise LayoutError(f"{bank.cell}: row {index} has units of more than one source net")
            source_net = nets.pop()
            rail_y0, rail_y1 = y + rail[1], y + rail[3]
            if source_net == self.rail:
                self._rails.append((rail_y0, rail_y1))
            else:
                x0 = xs[0] + source[0]
                x1 = xs[-1] + source[2]
                _rect(self.design, "met1", [x0, rail_y0, x1, rail_y1])
                middle = xs[len(xs) // 2] + (source[0] + source[2]) // 2
                self._jumper(middle, (rail_y0 + rail_y1) // 2, track_y[(index, source_net)], f"s_{index}")
                for device, x0 in places:
                    if device == "dummy":
                        self._dummy_ties.append((x0, x0 + pitch, rail_y0, rail_y1))
            y = _snap(first_track + len(row_nets[index]) * TRACK_PITCH + CLEARANCE)
        return left, widths, y, row_nets, track_y, bus_x

    def _jumper(self, x, y0, y1, name):
        """met2 from a met1 pin at (x, y0) up to a met1 track at y1, with a via at each end"""
        self.place_via(x, y0, f"via_{name}_pin")
        self.place_via(x, y1, f"via_{name}_track")
        half = JUMPER_WIDTH // 2
        _rect(self.design, "met2", [x - half, min(y0, y1), x + half, max(y0, y1)])

    def generate(self):
        left, widths, height, row_nets, track_y, bus_x = self.build()
        right = _snap(max(widths) + CLEARANCE)

        # tracks to the buses
        for (index, net), y in track_y.items():
            half = TRACK_WIDTH // 2
            _rect(self.design, "met1", [bus_x[net] - BUS_WIDTH // 2, y - half, right - CLEARANCE, y + half])
            self.place_via(bus_x[net], y, f"via_bus_{net.lower()}_{index}")

        # buses
        for net, x in bus_x.items():
            _rect(self.design, "met2", [x - BUS_WIDTH // 2, -CLEARANCE // 2, x + BUS_WIDTH // 2, height])
            box = [[x - BUS_WIDTH // 2, height - 600], [x + BUS_WIDTH // 2, height]]
            self.design.append(Pin(xy=box, layer=["met2", "pin"], netname=net, name=net))

        # ring, and the rails and dummy ties out to it
        ring = self.ring
        step = TECH["grid"]["tap"]
        width = round(ring.width_um * 1000)
        inner = [-((RING_CLEARANCE + step - 1) // step) * step, -((RING_CLEARANCE + step - 1) // step) * step,
                 -(-(right + RING_CLEARANCE) // step) * step,
                 -(-(height + RING_CLEARANCE) // step) * step]
        for index, (template, origin) in enumerate(ring_segments(ring.kind, inner, width)):
            self.used[template.cellname] = template
            self.design.place(template.generate(name=f"ring_{index}"), self.grid,
                              [origin[0] // GRID, origin[1] // GRID])
        for y0, y1 in self._rails:
            _rect(self.design, "met1", [inner[0], y0, inner[2], y1])
        for x0, x1, y0, y1 in self._dummy_ties:
            if x0 - inner[0] < inner[2] - x1:
                _rect(self.design, "met1", [inner[0], y0, x1, y1])
            else:
                _rect(self.design, "met1", [x0, y0, inner[2], y1])
        for y in self._strips:
            box = [inner[0] + STRIP_GAP, y, inner[2] - STRIP_GAP, y + STRIP_HEIGHT]
            shapes = strip_shapes(ring.kind, box)
            for layer, shape in shapes:
                if layer in ("psdm", "nsdm"):
                    shape = [inner[0], shape[1], inner[2], shape[3]]
                _rect(self.design, layer, shape)
            _rect(self.design, "li1", [inner[0], y, inner[2], y + STRIP_HEIGHT])
        if ring.kind == "ntap":
            _rect(self.design, "nwell", [inner[0], inner[1], inner[2], inner[3]])
        rail_x = (inner[0] + inner[2]) // 2
        self.design.append(Pin(xy=[[rail_x - 150, inner[1] - width], [rail_x + 150, inner[1]]], layer=["met1", "pin"],
                               netname=self.rail, name=self.rail))
        return self.design, self.used


def generate(record, cell):
    bank = BANKS.get(cell)
    if bank is None:
        raise LayoutError(f"{cell} is not a bank")
    found = pattern_mod.nmirror(record) if cell == "vref_nmirror" else pattern_mod.pmirror(record)
    return Builder(record, bank, [list(row) for row in found.rows]).generate()


def build(record, cell, path):
    design, used = generate(record, cell)
    writer = Writer(used)
    writer.add(design)
    return writer.write(path)
