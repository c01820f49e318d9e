import dataclasses

import klayout.db as db
import pytest

from modalvref.checks import guard_ring
from modalvref.layout.sky130a import LAYERS
from conftest import edit_gds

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
