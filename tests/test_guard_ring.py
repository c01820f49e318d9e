import dataclasses
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from modalvref import record
from modalvref.checks import guard_ring, merged
from modalvref.layout import banks
from modalvref.layout.sky130a import LAYERS
from modalvref.layout.sky130a.templates import ring_segments
from conftest import CASES, edit_gds

CELL = "vref_pnp_array"


def _edit(path, change):
    edit_gds(path, CELL, change)


def _segments(layout, top):
    return [instance for instance in top.each_inst() if instance.cell.name.startswith("vref_ptap_")]


def _bottom_cell(layout, top):
    return next(instance.cell for instance in _segments(layout, top) if instance.cell.bbox().width() > instance.cell.bbox().height())


def test_built_ring_passes(built, sizing):
    assert guard_ring.check(built, CELL, sizing) == []


def test_segment_missing_fails(copy, sizing):
    _edit(copy, lambda layout, top: _segments(layout, top)[2].delete())
    faults = guard_ring.check(copy, CELL, sizing)
    assert len(faults) == 1 and "not closed" in faults[0]


def test_every_segment_missing_fails(copy, sizing):
    _edit(copy, lambda layout, top: [instance.delete() for instance in _segments(layout, top)])
    faults = guard_ring.check(copy, CELL, sizing)
    assert len(faults) == 1 and "missing" in faults[0]


def test_gap_of_one_grid_step_fails(copy, sizing):
    def cut(layout, top):
        cell = _bottom_cell(layout, top)
        box = cell.bbox()
        middle = box.center().x
        gap = db.Region(db.Box(middle - 85, box.bottom - 1000, middle + 85, box.top + 1000))
        for name in ("tap", "li1", "met1", "licon", "mcon", "psdm"):
            layer = layout.layer(*LAYERS[name])
            kept = db.Region(cell.shapes(layer)) - gap
            cell.shapes(layer).clear()
            cell.shapes(layer).insert(kept)
    _edit(copy, cut)
    faults = guard_ring.check(copy, CELL, sizing)
    assert any("not closed" in fault for fault in faults)


def _clear(name):
    def change(layout, top):
        for instance in _segments(layout, top):
            instance.cell.shapes(layout.layer(*LAYERS[name])).clear()
    return change


def test_ring_without_contacts_fails(copy, sizing):
    _edit(copy, _clear("licon"))
    faults = guard_ring.check(copy, CELL, sizing)
    assert faults == [f"ring pnp_substrate of {CELL}: not contacted, no licon lies on the ring"]


def _drop_contacts(count):
    def change(layout, top):
        cell = _bottom_cell(layout, top)
        shapes = cell.shapes(layout.layer(*LAYERS["licon"]))
        boxes = sorted((shape.box for shape in shapes.each()), key=lambda box: box.left)
        middle = len(boxes) // 2
        kept = boxes[: middle - count // 2] + boxes[middle - count // 2 + count:]
        shapes.clear()
        for box in kept:
            shapes.insert(box)
    return change


@pytest.mark.parametrize("count, fails", [(5, False), (6, True)])
def test_contact_gap_just_inside_and_past_reach(copy, sizing, count, fails):
    # licons sit on a 340 nm pitch, so 5 missing leave 1870 nm bare and 6 leave 2210 nm, across a 2000 nm reach
    _edit(copy, _drop_contacts(count))
    faults = guard_ring.check(copy, CELL, sizing)
    assert any("not contacted over" in fault for fault in faults) == fails


@pytest.mark.parametrize("width, fails", [(0.68, False), (0.69, True)])
def test_ring_width_just_past_record(built, sizing, width, fails):
    ring = sizing.rings[0]
    wider = dataclasses.replace(sizing, rings=(dataclasses.replace(ring, width_um=width),))
    faults = guard_ring.check(built, CELL, wider)
    assert any("narrower than" in fault for fault in faults) == fails


def test_contacts_without_li_fail(copy, sizing):
    _edit(copy, _clear("li1"))
    faults = guard_ring.check(copy, CELL, sizing)
    assert any("licons without li1" in fault for fault in faults)


def test_missing_gds_fails(tmp_path, sizing):
    path = tmp_path / "none.gds"
    assert guard_ring.check(path, CELL, sizing) == [f"no GDS file {path}"]


def test_garbled_gds_fails(tmp_path, sizing):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout")
    assert "cannot be read" in guard_ring.check(path, CELL, sizing)[0]


def test_missing_top_cell_fails(built, sizing):
    assert guard_ring.check(built, "vref_nocell", sizing) == [f"top cell vref_nocell is not in {built}"]


def test_cell_without_ring_in_record_fails(built, sizing):
    faults = guard_ring.check(built, "sky130_fd_pr__rf_pnp_05v5_W0p68L0p68", sizing)
    assert "asks for no ring" in faults[0]


# tie of each ring to its net

def _port(layout, top, net):
    """the met1 pin box and the label of a port of the top cell"""
    label = next(shape for shape in top.shapes(layout.layer(*LAYERS["met1_label"])).each()
                 if shape.is_text() and shape.text_string == net)
    pin = next(shape for shape in top.shapes(layout.layer(*LAYERS["met1_pin"])).each()
               if shape.box.contains(label.text.trans.disp))
    return pin, label


def _move_port(dx, dy, net="VSS"):
    def change(layout, top):
        pin, label = _port(layout, top, net)
        box = pin.box
        metal = top.shapes(layout.layer(*LAYERS["met1"]))
        for shape in list(metal.each_overlapping(box)):
            if shape.is_box() and shape.box == box:
                metal.erase(shape)
        moved = box.moved(dx, dy)
        metal.insert(moved)
        pin.box = moved
        label.text = label.text.moved(dx, dy)
    return change


def test_ring_of_the_built_array_is_tied_through_its_met1(built, sizing):
    layout = db.Layout()
    layout.read(str(built))
    top = layout.cell(CELL)
    pin, label = _port(layout, top, "VSS")
    ring = next(ring for ring in sizing.rings if ring.cell == CELL)
    assert ring.net == "VSS"
    start = merged(layout, top, "tap") & merged(layout, top, "psdm")
    reached = guard_ring.trace(layout, top, start)
    assert not reached["met1"].interacting(db.Region(pin.box)).is_empty()


def test_tie_cut_fails_although_the_ring_is_closed_and_contacted(copy, sizing):
    # the VSS port moves 3 um below the ring, onto met1 of its own
    _edit(copy, _move_port(0, -3000))
    assert guard_ring.check(copy, CELL, sizing) == [
        f"ring pnp_substrate of {CELL}: not tied to VSS, its tap reaches no VSS label through li1 and metal"]


def test_label_on_another_net_fails(copy, sizing):
    # the VSS label goes onto the met2 port of S, which the ring never touches
    def change(layout, top):
        _, label = _port(layout, top, "VSS")
        target = next(shape for shape in top.shapes(layout.layer(*LAYERS["met2_label"])).each()
                      if shape.text_string == "S")
        top.shapes(layout.layer(*LAYERS["met2_label"])).insert(db.Text("VSS", target.text.trans))
        label.delete()
    _edit(copy, change)
    faults = guard_ring.check(copy, CELL, sizing)
    assert faults == [f"ring pnp_substrate of {CELL}: not tied to VSS, its tap reaches no VSS label through li1 "
                      f"and metal"]


def test_cell_without_a_label_of_the_net_fails(copy, sizing):
    _edit(copy, lambda layout, top: _port(layout, top, "VSS")[1].delete())
    assert guard_ring.check(copy, CELL, sizing) == [
        f"ring pnp_substrate of {CELL}: not tied to VSS, the cell has no VSS label on met1, met2, met3"]


def test_planted_fault_guard_ring_deleted_is_caught(copy, sizing):
    script = Path(__file__).parent / "faults" / "delete_ring_segment.py"
    subprocess.run([sys.executable, str(script), str(copy), CELL], check=True)
    assert any("not closed" in fault for fault in guard_ring.check(copy, CELL, sizing))


# a small cell of one MOS device in a ring, built here

SYNTHETIC = "vref_ring_probe"
INNER = [-1700, -1700, 5700, 3700]
WIDTH = 680


def _box(layout, cell, name, box):
    cell.shapes(layout.layer(*LAYERS[name])).insert(db.Box(*box))


def _synthetic(path, kind, net, label="ring"):
    """a device of one gate inside a ring of kind; the label of net lies on the ring's met1, on a met1 pad
    of its own, or on met2 over the ring with or without a via1"""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(SYNTHETIC)
    _box(layout, top, "diff", (0, 0, 4000, 2000))
    _box(layout, top, "poly", (1500, -400, 2500, 2400))
    if kind == "ntap":
        _box(layout, top, "nwell", tuple(INNER))
    for template, (x, y) in ring_segments(kind, INNER, WIDTH):
        for layer, (x0, y0, x1, y1) in template.shapes:
            _box(layout, top, layer, (x0 + x, y0 + y, x1 + x, y1 + y))

    pad = {"ring": ("met1", (1850, INNER[1] - WIDTH, 2150, INNER[1])),
           "pad": ("met1", (3000, 2600, 3500, 3100)),
           "via": ("met2", (1850, INNER[1] - WIDTH, 2150, INNER[1])),
           "no_via": ("met2", (1850, INNER[1] - WIDTH, 2150, INNER[1]))}[label]
    metal, box = pad
    _box(layout, top, metal, box)
    _box(layout, top, f"{metal}_pin", box)
    centre = db.Box(*box).center()
    top.shapes(layout.layer(*LAYERS[f"{metal}_label"])).insert(db.Text(net, db.Trans(centre.x, centre.y)))
    if label == "via":
        _box(layout, top, "via1", (centre.x - 75, centre.y - 75, centre.x + 75, centre.y + 75))
    layout.write(str(path))
    return path


def _ring(kind, encloses, net):
    return record.Ring("probe", SYNTHETIC, kind, encloses, 0.68, net)


@pytest.mark.parametrize("kind, encloses, net", [("ntap", "pfet", "VDD"), ("ptap", "nfet", "VSS")])
@pytest.mark.parametrize("label, tied", [("ring", True), ("via", True), ("pad", False), ("no_via", False)])
def test_synthetic_ring_is_tied_only_through_metal(tmp_path, sizing, kind, encloses, net, label, tied):
    path = _synthetic(tmp_path / "probe.gds", kind, net, label)
    probe = dataclasses.replace(sizing, rings=(_ring(kind, encloses, net),))
    faults = guard_ring.check(path, SYNTHETIC, probe)
    if tied:
        assert faults == []
    else:
        assert faults == [f"ring probe of {SYNTHETIC}: not tied to {net}, its tap reaches no {net} label through "
                          f"li1 and metal"]


def test_synthetic_ring_tied_to_another_net_fails(tmp_path, sizing):
    path = _synthetic(tmp_path / "probe.gds", "ntap", "VDD")
    probe = dataclasses.replace(sizing, rings=(_ring("ntap", "pfet", "VDD_START"),))
    assert guard_ring.check(path, SYNTHETIC, probe) == [
        f"ring probe of {SYNTHETIC}: not tied to VDD_START, the cell has no VDD_START label on met1, met2, met3"]


@pytest.mark.parametrize("kind, encloses, net, other", [("ntap", "pfet", "VDD", "nfet"),
                                                       ("ptap", "nfet", "VSS", "pfet")])
def test_ring_around_devices_of_the_other_polarity_fails(tmp_path, sizing, kind, encloses, net, other):
    path = _synthetic(tmp_path / "probe.gds", kind, net)
    probe = dataclasses.replace(sizing, rings=(_ring(kind, other, net),))
    assert guard_ring.check(path, SYNTHETIC, probe) == [
        f"ring probe of {SYNTHETIC}: the cell holds no {other} unit for the ring to enclose"]


def test_every_ring_of_the_cell_is_checked(tmp_path, sizing):
    path = _synthetic(tmp_path / "probe.gds", "ntap", "VDD", "pad")
    probe = dataclasses.replace(sizing, rings=(_ring("ntap", "pfet", "VDD"),
                                               dataclasses.replace(_ring("ntap", "pfet", "VDD"), name="second")))
    assert len(guard_ring.check(path, SYNTHETIC, probe)) == 2


# rings in the record

def test_record_names_a_ring_for_every_bank(sizing):
    rings = {ring.cell: (ring.kind, ring.encloses, ring.net, ring.width_um) for ring in sizing.rings}
    assert rings == {"vref_pnp_array": ("ptap", "pnp", "VSS", 0.68), "vref_nmirror": ("ptap", "nfet", "VSS", 0.68),
                     "vref_pmirror": ("ntap", "pfet", "VDD", 0.68)}
    assert sizing.rings[0].cell == CELL


@pytest.mark.parametrize("case, field", [
    ("ring_net_missing", "ring\\[2\\]: field 'net' is missing"),
    ("ring_net_garbled", "ring\\[2\\]: field 'net' must name a port, not 'V DD'"),
    ("ring_well_around_nfet", "ring\\[2\\]: field 'encloses' of a ntap ring must be pfet, not 'nfet'"),
    ("ring_encloses_unknown", "ring\\[1\\]: field 'encloses' of a ptap ring must be pnp or nfet, not 'nmos'"),
    ("ring_name_twice", "ring 'nmirror_substrate' is given twice"),
    ("ring_width_missing", "ring\\[0\\]: field 'width_um' is missing"),
])
def test_garbled_ring_fails_naming_the_field(case, field):
    with pytest.raises(record.RecordError, match=field):
        record.load(CASES / "records" / f"{case}.toml")


@pytest.mark.parametrize("cell, net", [("vref_nmirror", "VSS"), ("vref_pmirror", "VDD")])
def test_bank_ring_with_its_tie_cut_fails(tmp_path, sizing, cell, net):
    # the rail port moves 3 um below the ring, so the ring stays closed and contacted but reaches no label
    path = banks.build(sizing, cell, tmp_path / f"{cell}.gds")
    assert guard_ring.check(path, cell, sizing) == []
    edit_gds(path, cell, _move_port(0, -3000, net))
    ring = next(ring for ring in sizing.rings if ring.cell == cell)
    assert guard_ring.check(path, cell, sizing) == [
        f"ring {ring.name} of {cell}: not tied to {net}, its tap reaches no {net} label through li1 and metal"]
