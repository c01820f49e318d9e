import subprocess
import sys

import klayout.db as db
import pytest

from modalvref.checks import implants
from modalvref.layout import banks, pattern
from modalvref.layout.sky130a import LAYERS
from conftest import edit_gds

CELL = "t"


def _write(path, shapes, cell=CELL):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for name, box in shapes:
        top.shapes(layout.layer(*LAYERS[name])).insert(db.Box(*box))
    layout.write(str(path))
    return path


def _faults(tmp_path, shapes):
    return implants.check(_write(tmp_path / "t.gds", shapes), CELL)


def _enclosed(layer, implant, right, box=(0, 0, 1000, 1000)):
    """layer over box, and implant around it by 125 nm but by right on the right"""
    x0, y0, x1, y1 = box
    return [(layer, box), (implant, (x0 - 125, y0 - 125, x1 + right, y1 + 125))]


@pytest.mark.parametrize("layer, implant", [("diff", "nsdm"), ("diff", "psdm"), ("tap", "nsdm"), ("tap", "psdm")])
def test_enclosure_at_the_limit_passes(tmp_path, layer, implant):
    assert _faults(tmp_path, _enclosed(layer, implant, 125)) == []


@pytest.mark.parametrize("layer, implant, rule", [("diff", "nsdm", "nsd.5a"), ("diff", "psdm", "psd.5a"),
                                                  ("tap", "nsdm", "nsd.5b"), ("tap", "psdm", "psd.5b")])
def test_enclosure_one_grid_step_short_fails(tmp_path, layer, implant, rule):
    faults = _faults(tmp_path, _enclosed(layer, implant, 120))
    assert len(faults) == 1
    assert faults[0].startswith(f"{rule}: 1 of 'min. enclosure of")
    assert f"by {implant}: 0.125 um" in faults[0] and "at (1.06, 0.5)" in faults[0]


def test_butting_edge_is_exempt(tmp_path):
    shapes = [("diff", (0, 0, 1000, 1000)), ("nsdm", (-125, -125, 1000, 1125)),
              ("tap", (1000, 0, 1600, 1000)), ("psdm", (1000, -125, 1725, 1125))]
    assert _faults(tmp_path, shapes) == []


def test_butting_edge_is_exempt_where_the_implant_runs_on_past_it(tmp_path):
    # nsdm ends 100 nm into the tap, so the tap faults on both implants, but the diffusion's edge is a butting one
    shapes = [("diff", (0, 0, 1000, 1000)), ("nsdm", (-125, -125, 1100, 1125)),
              ("tap", (1000, 0, 1600, 1000)), ("psdm", (1100, -125, 1725, 1125))]
    faults = _faults(tmp_path, shapes)
    assert [fault.split(":")[0] for fault in faults] == ["nsd.5b", "psd.5b"]


def test_flush_edge_without_a_butting_tap_fails(tmp_path):
    faults = _faults(tmp_path, [("diff", (0, 0, 1000, 1000)), ("nsdm", (-125, -125, 1000, 1125))])
    assert len(faults) == 1 and faults[0].startswith("nsd.5a: 1 of")


def test_diffusion_outside_every_implant_fails(tmp_path):
    faults = _faults(tmp_path, [("diff", (0, 0, 1000, 1000))])
    assert faults == ["n/psd.5a: 1 of 'diffusion outside nsdm and psdm' at (0.5, 0.5)"]


def test_tap_half_out_of_its_implant_fails(tmp_path):
    faults = _faults(tmp_path, [("tap", (0, 0, 1000, 1000)), ("psdm", (-125, -125, 500, 1125))])
    assert faults[0] == "n/psd.5b: 1 of 'tap outside nsdm and psdm' at (0.75, 0.5)"
    assert len(faults) == 2 and faults[1].startswith("psd.5b: 1 of")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_places_are_listed_in_order_whatever_the_drawing_order(tmp_path, order):
    boxes = [(0, 0, 1000, 1000), (3000, 0, 4000, 1000)]
    shapes = []
    for index in order:
        shapes += _enclosed("diff", "nsdm", 120, boxes[index])
    faults = _faults(tmp_path, shapes)
    assert faults == ["nsd.5a: 2 of 'min. enclosure of diffusion by nsdm: 0.125 um, except on a butting edge' "
                      "at (1.06, 0.5), (4.06, 0.5)"]


def test_more_than_three_places_are_counted(tmp_path):
    shapes = []
    for index in range(5):
        shapes += _enclosed("diff", "nsdm", 120, (index * 3000, 0, index * 3000 + 1000, 1000))
    faults = _faults(tmp_path, shapes)
    assert len(faults) == 1
    assert faults[0].startswith("nsd.5a: 5 of") and faults[0].endswith("(7.06, 0.5) and 2 more")


def test_cell_without_diffusion_or_tap_fails(tmp_path):
    faults = _faults(tmp_path, [("nsdm", (0, 0, 1000, 1000))])
    assert faults == [f"{CELL} holds no diffusion or tap, so there is nothing to check"]


def test_missing_gds_fails(tmp_path):
    assert "no GDS file" in implants.check(tmp_path / "none.gds", CELL)[0]


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbled")
    assert "cannot be read" in implants.check(path, CELL)[0]


def test_missing_top_cell_fails(tmp_path):
    path = _write(tmp_path / "t.gds", _enclosed("diff", "nsdm", 125), cell="other")
    assert implants.check(path, CELL) == [f"top cell {CELL} is not in {path}"]


def test_built_pnp_array_passes(built):
    assert implants.check(built, "vref_pnp_array") == []


@pytest.fixture(scope="module")
def bank_gds(sizing, tmp_path_factory):
    folder = tmp_path_factory.mktemp("banks")
    return {cell: banks.build(sizing, cell, folder / f"{cell}.gds") for cell in banks.BANKS}


@pytest.mark.parametrize("cell", list(banks.BANKS))
def test_built_banks_pass(bank_gds, cell):
    assert implants.check(bank_gds[cell], cell) == []


def _trim_dummy_implants(nm):
    """the implant of every dummy column of the bank pulled in by nm on its right"""
    def change(layout, top):
        for cell in layout.each_cell():
            if not cell.name.endswith("_dummy"):
                continue
            for name in ("nsdm", "psdm"):
                shapes = cell.shapes(layout.layer(*LAYERS[name]))
                boxes = [shape.box for shape in shapes.each()]
                shapes.clear()
                for box in boxes:
                    shapes.insert(db.Box(box.left, box.bottom, box.right - nm, box.top))
    return change


@pytest.mark.parametrize("cell, rule", [("vref_nmirror", "nsd.5a"), ("vref_pmirror", "psd.5a")])
def test_dummy_implant_short_by_5_nm_at_the_row_ends_fails(sizing, bank_gds, tmp_path, cell, rule):
    path = tmp_path / f"{cell}.gds"
    path.write_bytes(bank_gds[cell].read_bytes())
    edit_gds(path, cell, _trim_dummy_implants(5))
    found = pattern.nmirror(sizing) if cell == "vref_nmirror" else pattern.pmirror(sizing)
    faults = implants.check(path, cell)
    # the dummy at the right end of each row; at the left end the next column's implant covers the trim
    assert len(faults) == 1
    assert faults[0].startswith(f"{rule}: {len(found.rows)} of 'min. enclosure of diffusion by {rule[0]}sdm")


def _command(path, cell):
    return subprocess.run([sys.executable, "-m", "modalvref", "implantcheck", "--gds", str(path), "--cell", cell],
                          capture_output=True, text=True)


def test_command_passes_a_clean_cell_and_fails_a_fault(tmp_path):
    clean = _command(_write(tmp_path / "clean.gds", _enclosed("diff", "nsdm", 125)), CELL)
    assert clean.returncode == 0 and "every diffusion and tap" in clean.stdout
    short = _command(_write(tmp_path / "short.gds", _enclosed("diff", "nsdm", 120)), CELL)
    assert short.returncode == 1 and f"implantcheck: {CELL}: nsd.5a: 1 of" in short.stdout
    missing = _command(tmp_path / "none.gds", CELL)
    assert missing.returncode == 1 and "no GDS file" in missing.stdout
