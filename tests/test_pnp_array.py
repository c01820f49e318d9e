import klayout.db as db
import pytest

from modalvref.checks import pnp_array as check
from modalvref.layout import pnp_array

CELL = "vref_pnp_array"


def _drop_unit(path, sizing, place):
    layout = db.Layout()
    layout.read(str(path))
    pitch = 3980
    for instance in layout.cell(CELL).each_inst():
        if instance.cell.name == sizing.pnp.layout and (instance.trans.disp.x, instance.trans.disp.y) == (place[0] * pitch, place[1] * pitch):
            instance.delete()
            break
    else:
        raise AssertionError(f"no unit at {place}")
    layout.write(str(path))


def test_plan_rows(sizing):
    roles = pnp_array.plan(sizing.pnp)
    assert roles[(3, 2)] == "q1"
    assert [sum(roles[(column, row)] == "q2" for column in range(7)) for row in (1, 2, 3)] == [3, 4, 3]


def test_built_array_matches_record(built, sizing):
    assert check.check(built, CELL, sizing) == []


def test_centroids_agree(built, sizing):
    roles = check.units(built, CELL, sizing.pnp.layout)
    q1, q2 = check.centroid(roles, "q1"), check.centroid(roles, "q2")
    assert abs(q1[0] - q2[0]) < 1 and abs(q1[1] - q2[1]) < 1

    # by hand: q2 columns 2+3+4, 1+2+4+5, 2+3+4 over 10 units, rows 3x1 + 4x2 + 3x3 over 10
    assert q1 == (3.0, 2.0)
    assert q2 == (30 / 10, 20 / 10)


def test_unit_counts_equal_record(built, sizing):
    roles = check.units(built, CELL, sizing.pnp.layout)
    values = list(roles.values())
    assert (values.count("q1"), values.count("q2"), values.count("dummy")) == (sizing.pnp.q1, sizing.pnp.q2, sizing.pnp.dummies)


def test_one_q2_short_fails(copy, sizing):
    _drop_unit(copy, sizing, (2, 1))
    faults = check.check(copy, CELL, sizing)
    assert any("9 q2 units" in fault for fault in faults)


def test_one_dummy_short_fails(copy, sizing):
    _drop_unit(copy, sizing, (6, 4))
    faults = check.check(copy, CELL, sizing)
    assert any("23 dummy units" in fault for fault in faults)
    assert any("dummy ring incomplete at [(6, 4)]" in fault for fault in faults)


@pytest.mark.parametrize("shift, fails", [((0.9, 0.0), False), ((1.0, 0.0), True), ((0.0, 1.0), True), ((0.2, 0.95), False)])
def test_centroid_tolerance_is_one_step(sizing, shift, fails, monkeypatch):
    roles = pnp_array.plan(sizing.pnp)
    real = check.centroid

    def moved(values, role):
        x, y = real(values, role)
        return (x + shift[0], y + shift[1]) if role == "q1" else (x, y)

    monkeypatch.setattr(check, "centroid", moved)
    faults = check.judge(roles, sizing.pnp)
    assert any("centroid" in fault for fault in faults) == fails


def test_q1_moved_one_place_fails(sizing):
    roles = pnp_array.plan(sizing.pnp)
    roles[(3, 2)], roles[(4, 2)] = "q2", "q1"
    assert any("centroid" in fault for fault in check.judge(roles, sizing.pnp))


def test_missing_gds_and_cell_fail(tmp_path, built, sizing):
    assert check.check(tmp_path / "none.gds", CELL, sizing) == [f"no GDS file {tmp_path / 'none.gds'}"]
    assert "top cell nocell is not in" in check.check(built, "nocell", sizing)[0]
