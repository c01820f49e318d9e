import klayout.db as db
import pytest

from modalvref.layout.gds import Writer
from modalvref.layout.sky130a import TECH
from modalvref.layout.sky130a.templates import (FLAVOURS, TemplateError, load_templates, mos, mos_sizes, template_of,
                                                 unit_templates)
from modalvref.record import Unit

# the units of the committed record, M7 in its lvt flavour, stacks and the smallest column
UNITS = [("nmos", 2, 2, 1), ("nmos", 2, 1, 1), ("nmos_lvt", 2, 1, 1), ("pmos", 1, 0.5, 1), ("pmos_lvt", 1, 4, 1),
         ("pmos_lvt", 1, 2, 1), ("pmos_lvt", 1, 4, 2), ("nmos", 0.42, 0.15, 3)]
MET1_SPACE = TECH["metal"]["met1"]["space"]
RAIL = TECH["mos"]["rail"]


def _boxes(template, layer):
    return [box for name, box in template.shapes if name == layer]


def _pin(template, name):
    (x0, y0), (x1, y1) = template.pins()[name].xy.tolist()
    return [x0, y0, x1, y1]


def _size(template):
    return template.bbox()[1].tolist()


def _region(template, layer, x=0):
    region = db.Region()
    for box in _boxes(template, layer):
        region.insert(_placed(box, x))
    return region.merged()


def _placed(box, x):
    return db.Box(box[0] + x, box[1], box[2] + x, box[3])


def _row(active, dummy, count=3):
    """dummy, count active units and dummy at the unit pitch, as (template, x) pairs"""
    pitch = _size(active)[0]
    return [(dummy, 0)] + [(active, pitch * (index + 1)) for index in range(count)] + [(dummy, pitch * (count + 1))]


@pytest.mark.parametrize("flavour, w, l, stack", UNITS)
def test_pins_follow_the_contract(flavour, w, l, stack):
    column = mos(flavour, w, l, stack)
    width, height = _size(column)
    assert set(column.pins()) == {"G", "S", "D"}
    gate, source, drain = _pin(column, "G"), _pin(column, "S"), _pin(column, "D")
    assert source[1] == 0
    assert drain[1] >= RAIL + MET1_SPACE
    assert source[0] < drain[0]
    assert gate[1] - max(drain[3], source[3]) >= MET1_SPACE
    assert height - gate[3] >= MET1_SPACE
    assert gate[0] >= MET1_SPACE // 2 and width - gate[2] >= MET1_SPACE // 2
    for box in (gate, source, drain):
        assert box in _boxes(column, "met1")
    assert width % 10 == 0 and height % 10 == 0
    assert _boxes(column, "diff")[0][3] - _boxes(column, "diff")[0][1] == round(w * 1000)


@pytest.mark.parametrize("flavour, w, l, stack", UNITS)
def test_implants_wells_and_lvtn(flavour, w, l, stack):
    column = mos(flavour, w, l, stack)
    width, height = _size(column)
    implant = "psdm" if flavour.startswith("pmos") else "nsdm"
    other = "nsdm" if implant == "psdm" else "psdm"
    boxes = _boxes(column, implant)
    diff = _boxes(column, "diff")[0]
    select = TECH["implant"]["select_enclosure"]
    assert len(boxes) == 1 and boxes[0][0] <= 0 and boxes[0][2] >= width
    assert boxes[0][0] == min(0, diff[0] - select) and boxes[0][2] == max(width, diff[2] + select)
    assert not _boxes(column, other)
    if flavour.startswith("pmos"):
        assert _boxes(column, "nwell") == [[0, 0, width, height]]
    else:
        assert not _boxes(column, "nwell")
    lvtn = _boxes(column, "lvtn")
    if flavour.endswith("_lvt"):
        diff = _boxes(column, "diff")[0]
        assert len(lvtn) == 1 and lvtn[0][0::2] == [0, width]
        assert diff[1] - lvtn[0][1] >= TECH["rules"]["lvtn_gate_enclosure"]
        assert lvtn[0][3] - diff[3] >= TECH["rules"]["lvtn_gate_enclosure"]
    else:
        assert not lvtn


@pytest.mark.parametrize("flavour, w, l, stack", UNITS)
def test_column_keeps_the_kit_rules(flavour, w, l, stack):
    column = mos(flavour, w, l, stack)
    rules = TECH["rules"]
    diff, poly, licon, npc = (_region(column, layer) for layer in ("diff", "poly", "licon", "npc"))
    gates = poly & diff
    on_diff = licon & diff
    on_poly = licon - diff
    clear = rules["poly_licon_to_pdiff"] if flavour.startswith("pmos") else rules["poly_licon_to_diff"]
    assert on_diff.separation_check(gates, rules["licon_to_gate"]).is_empty()
    assert on_poly.separation_check(diff, clear).is_empty()
    assert npc.separation_check(on_diff, rules["diff_licon_to_npc"]).is_empty()
    assert npc.width_check(rules["npc_width"]).is_empty()
    assert on_poly.inside(npc).count() == on_poly.count()
    assert diff.bbox().left <= gates.bbox().left - rules["diff_past_poly"]
    assert diff.bbox().right >= gates.bbox().right + rules["diff_past_poly"]
    assert poly.bbox().bottom <= diff.bbox().bottom - rules["poly_endcap"]
    for layer, width in (("nsdm", rules["implant_width"]), ("psdm", rules["implant_width"]),
                         ("lvtn", rules["lvtn_width"]), ("nwell", rules["nwell_width"])):
        assert _region(column, layer).width_check(width).is_empty(), layer
    if flavour.startswith("pmos"):
        well = _region(column, "nwell").bbox()
        assert min(diff.bbox().bottom - well.bottom, well.top - diff.bbox().top) >= rules["nwell_pdiff_enclosure"]


@pytest.mark.parametrize("flavour, w, l, stack", UNITS)
def test_units_abut_in_a_row(flavour, w, l, stack):
    row = _row(mos(flavour, w, l, stack), mos(flavour, w, l, stack, dummy=True))
    rules = TECH["rules"]
    spaces = {"diff": rules["diff_space"], "poly": rules["poly_space"], "li1": TECH["metal"]["li1"]["space"],
              "met1": MET1_SPACE, "npc": rules["npc_space"], "licon": TECH["cut"]["licon"]["space"],
              "mcon": TECH["cut"]["mcon"]["space"]}
    for layer, space in spaces.items():
        region = db.Region()
        for template, x in row:
            region += _region(template, layer, x)
        assert region.merged().space_check(space).is_empty(), layer
    for layer in ("nsdm", "psdm", "nwell", "lvtn"):
        region = db.Region()
        for template, x in row:
            region += _region(template, layer, x)
        assert region.merged().count() in (0, 1), layer
    implant = "psdm" if flavour.startswith("pmos") else "nsdm"
    select = TECH["implant"]["select_enclosure"]
    diff, cover = db.Region(), db.Region()
    for template, x in row:
        diff += _region(template, "diff", x)
        cover += _region(template, implant, x)
    # n/psd.5a on the row: the end dummies keep the select enclosure at the row's ends as well
    assert cover.merged().enclosing_check(diff, select).is_empty()
    assert cover.merged().enclosing_check(diff, select + 10).count() > 0


@pytest.mark.parametrize("flavour, w, l, stack", UNITS)
def test_rail_and_gate_strap_reach_the_right_pins(flavour, w, l, stack):
    active = mos(flavour, w, l, stack)
    row = _row(active, mos(flavour, w, l, stack, dummy=True))
    pitch = _size(active)[0]
    gate = _pin(active, "G")
    strap = db.Region(db.Box(pitch + gate[0], gate[1], 4 * pitch - (pitch - gate[2]), gate[3]))
    rail = db.Region(db.Box(0, 0, 5 * pitch, RAIL))
    for template, x in row[1:-1]:
        source = db.Region(_placed(_pin(template, "S"), x))
        drain = db.Region(_placed(_pin(template, "D"), x))
        assert rail.interacting(source).count() == 1
        assert rail.separation_check(drain, MET1_SPACE).is_empty()
        assert strap.separation_check(drain, MET1_SPACE).is_empty()
        assert strap.separation_check(source, MET1_SPACE).is_empty()
    for template, x in (row[0], row[-1]):
        assert strap.separation_check(_region(template, "met1", x), MET1_SPACE).is_empty()


@pytest.mark.parametrize("flavour, w, l, stack", UNITS)
def test_dummy_ties_everything_to_its_rail(flavour, w, l, stack):
    dummy = mos(flavour, w, l, stack, dummy=True)
    width, _ = _size(dummy)
    assert set(dummy.pins()) == {"RAIL"}
    assert _pin(dummy, "RAIL") == [0, 0, width, RAIL]
    assert _size(dummy) == _size(mos(flavour, w, l, stack))

    # gate, source and drain contacts all sit on one li1 shape, and every met1 shape touches the rail
    li1 = _region(dummy, "li1")
    assert li1.count() == 1
    contacts = _region(dummy, "licon")
    assert contacts.not_interacting(li1).is_empty()
    met1 = _region(dummy, "met1")
    assert met1.count() == 1


def test_stacks_have_series_gates():
    for stack in (1, 2, 3):
        column = mos("pmos_lvt", 1, 2, stack)
        diff = _region(column, "diff")
        gates = db.Region([db.Box(*box) for box in _boxes(column, "poly")]) & diff
        assert gates.merged().count() == stack
        assert diff.count() == 1
        assert _boxes(column, "licon") and set(column.pins()) == {"G", "S", "D"}
    assert _size(mos("pmos_lvt", 1, 2, 2))[0] > _size(mos("pmos_lvt", 1, 2))[0]


def test_every_record_device_has_a_template(sizing):
    for unit in sizing.units.values():
        active, dummy = unit_templates(unit)
        assert active.name.startswith(f"vref_{template_of(unit.device)}_w")
        assert dummy.name == f"{active.name}_dummy"


def test_loader_refuses_a_unit_without_template():
    unit = Unit("driver", "sky130_fd_pr__nfet_g5v0d10v5", 1.0, 0.5, 1)
    with pytest.raises(TemplateError, match="nfet_g5v0d10v5"):
        load_templates([unit])


def test_flavours_name_the_kit_devices():
    assert FLAVOURS == {"sky130_fd_pr__nfet_01v8": "nmos", "sky130_fd_pr__nfet_01v8_lvt": "nmos_lvt",
                        "sky130_fd_pr__pfet_01v8": "pmos", "sky130_fd_pr__pfet_01v8_lvt": "pmos_lvt"}


@pytest.mark.parametrize("device", ["sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_01v8_hvt", "nfet_01v8", "", None])
def test_device_without_template_is_refused(device):
    with pytest.raises(TemplateError, match="has no MOS template"):
        template_of(device)


def test_sizes_at_the_limits():
    assert mos_sizes("nmos", 0.42, 0.15) == (420, 150)
    assert mos_sizes("pmos_lvt", 1, 0.35) == (1000, 350)
    assert mos_sizes("nmos_lvt", 100, 20, 3) == (100000, 20000)


@pytest.mark.parametrize("flavour, w, l, stack, says", [
    ("nmos", 0.415, 1, 1, "W = 0.415"),
    ("nmos", 100.005, 1, 1, "W = 100.005"),
    ("pmos", 1, 0.145, 1, "L = 0.145"),
    ("nmos_lvt", 1, 20.005, 1, "L = 20.005"),
    ("pmos_lvt", 1, 0.345, 1, "L = 0.345"),
    ("nmos", 1, 1, 0, "stack"),
    ("nmos", 1, 1, 4, "stack"),
    ("nmos", 0.4225, 1, 1, "grid"),
    ("nmos", "2u", 1, 1, "must be a number"),
    ("nmos", 2, None, 1, "must be a number"),
    ("nmos", True, 1, 1, "must be a number"),
    ("nmos", 2, 1, 2.0, "stack"),
    ("hvt", 1, 1, 1, "no MOS template"),
])
def test_sizes_past_the_limits_are_refused(flavour, w, l, stack, says):
    with pytest.raises(TemplateError, match=says):
        mos(flavour, w, l, stack)


def test_writer_draws_the_record_units(sizing, tmp_path):
    library = load_templates(sizing.units.values())
    names = [name for name in library.keys() if "mos_" in name]
    assert "vref_nmos_w2000_l2000" in names and "vref_pmos_lvt_w1000_l4000_dummy" in names
    assert "sky130_fd_pr__rf_pnp_05v5_W0p68L0p68" in library.keys()
    writer = Writer({name: library[name] for name in library.keys()})
    for name in names:
        writer.cell(name)
    path = writer.write(tmp_path / "units.gds")
    layout = db.Layout()
    layout.read(str(path))
    drawn = layout.cell("vref_nmos_w2000_l2000")
    for layer in ("diff", "poly", "licon", "npc", "nsdm", "li1", "mcon", "met1"):
        index = layout.find_layer(*TECH["layers"][layer])
        assert index is not None and not drawn.shapes(index).is_empty(), layer
