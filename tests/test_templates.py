from modalvref.layout.sky130a import TECH
from modalvref.layout.sky130a.grids import load_grids
from modalvref.layout.sky130a.templates import load_templates, ring_segments, tap, via_stack


def _boxes(template, layer):
    return [box for name, box in template.shapes if name == layer]


def _area(box):
    return (box[2] - box[0]) * (box[3] - box[1])


def test_library_and_grids_load():
    templates = load_templates()
    grids = load_grids(templates)
    assert "sky130_fd_pr__rf_pnp_05v5_W0p68L0p68" in templates.keys()
    assert set(grids.keys()) == {"pnp_unit", "tap", "emitter"}
    assert grids["pnp_unit"][1, 1].tolist() == [3980, 3980]


def test_via_stack_li1_to_met3():
    stack = via_stack("li1", "met3")
    for cut in ("mcon", "via1", "via2"):
        assert len(_boxes(stack, cut)) == 1
    for metal in ("met1", "met2", "met3"):
        assert _area(_boxes(stack, metal)[0]) >= TECH["metal"][metal]["area"]
    via2 = _boxes(stack, "via2")[0]
    met3 = _boxes(stack, "met3")[0]
    assert via2[0] - met3[0] >= TECH["cut"]["via2"]["above_enclosure"]


def test_ntap_sits_in_nwell_and_ptap_has_no_well():
    ntap = tap("ntap", 600, 2000)
    tie = _boxes(ntap, "tap")[0]
    well = _boxes(ntap, "nwell")[0]
    assert tie[0] - well[0] == TECH["implant"]["nwell_enclosure"]
    assert _boxes(ntap, "nsdm") and not _boxes(ntap, "psdm")
    ptap = tap("ptap", 2000, 600)
    assert _boxes(ptap, "psdm") and not _boxes(ptap, "nwell")
    assert len(_boxes(ptap, "licon")) >= 4


def test_ring_segments_close_the_ring():
    segments = ring_segments("ptap", [0, 0, 3400, 1700], 680)
    covered = set()
    for template, (x, y) in segments:
        box = _boxes(template, "tap")[0]
        covered.add((x + box[0], y + box[1], x + box[2], y + box[3]))
    assert covered == {(-680, -680, 4080, 0), (-680, 1700, 4080, 2380), (-680, 0, 0, 1700), (3400, 0, 4080, 1700)}
