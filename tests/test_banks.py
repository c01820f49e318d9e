import dataclasses

import klayout.db as db
import pytest

from modalvref.layout import banks, pattern
from modalvref.layout.gds import LayoutError

MATCHED = {"vref_nmirror": ("M3", "M4", "M5", "M6"), "vref_pmirror": ("M9", "M10", "M11", "M12", "M13")}


def _placed(design):
    """{device: [(x, y)]} of the units of a generated design, from the instance names it was given"""
    found = {}
    for name, instance in design.instances.items():
        device = name.split("_")[0].upper()
        if device in ("RING", "VIA"):
            continue
        template = instance.cellname
        if not template.startswith(("vref_nmos", "vref_pmos")):
            continue
        (x0, y0), (x1, y1) = instance.bbox
        found.setdefault(device, []).append(((x0 + x1) / 2, (y0 + y1) / 2))
    return found


@pytest.mark.parametrize("cell", list(banks.BANKS))
def test_units_of_every_device_are_placed(sizing, cell):
    design, _ = banks.generate(sizing, cell)
    placed = _placed(design)
    expected = pattern.nmirror(sizing) if cell == "vref_nmirror" else pattern.pmirror(sizing)
    assert {name: len(places) for name, places in placed.items() if name != "DUMMY"} == expected.counts()
    assert len(placed["DUMMY"]) == 2 * len(expected.rows)


@pytest.mark.parametrize("cell", list(banks.BANKS))
@pytest.mark.parametrize("m5", [39, 44, 50])
def test_matched_devices_share_a_centroid_in_the_layout(sizing, cell, m5):
    found = dataclasses.replace(sizing, devices={**sizing.devices,
                                                "M5": dataclasses.replace(sizing.devices["M5"], count=m5)})
    design, used = banks.generate(found, cell)
    placed = _placed(design)
    unit = next(template for name, template in used.items() if name.startswith(("vref_nmos", "vref_pmos"))
                and not name.endswith("_dummy") and ("w2000_l2000" in name or "w1000_l4000" in name))
    (_, _), (pitch, _) = unit.bbox()
    matched = [centre for name in MATCHED[cell] for centre in placed[name]]
    middle_x = sum(x for x, _ in matched) / len(matched)
    middle_y = sum(y for _, y in matched) / len(matched)
    for name in MATCHED[cell]:
        xs = [x for x, _ in placed[name]]
        ys = [y for _, y in placed[name]]
        assert abs(sum(xs) / len(xs) - middle_x) <= pitch / 2, name
        assert abs(sum(ys) / len(ys) - middle_y) <= pitch / 2, name


def test_a_bank_that_is_not_one_fails(sizing):
    with pytest.raises(LayoutError, match="not a bank"):
        banks.generate(sizing, "vref_pnp_array")


def test_a_bank_without_its_ring_in_the_record_fails(sizing):
    bare = dataclasses.replace(sizing, rings=tuple(ring for ring in sizing.rings if ring.cell != "vref_nmirror"))
    with pytest.raises(LayoutError, match="no ring for vref_nmirror"):
        banks.generate(bare, "vref_nmirror")


def test_ports_are_labelled_on_metal(tmp_path, sizing):
    for cell, bank in banks.BANKS.items():
        path = banks.build(sizing, cell, tmp_path / f"{cell}.gds")
        layout = db.Layout()
        layout.read(str(path))
        labels = {shape.text_string for layer in ("met1", "met2")
                  for shape in layout.cell(cell).shapes(layout.layer(68 if layer == "met1" else 69, 5)).each()
                  if shape.is_text()}
        assert labels == set(bank.ports), cell


def test_a_ring_tied_to_no_port_of_the_bank_fails(sizing):
    rings = tuple(dataclasses.replace(ring, net="VDD") if ring.cell == "vref_nmirror" else ring for ring in sizing.rings)
    with pytest.raises(LayoutError, match="tied to VDD, which is no port of vref_nmirror"):
        banks.generate(dataclasses.replace(sizing, rings=rings), "vref_nmirror")
