import klayout.db as db
import pytest

from modalvref.checks import pnp_array as check
from modalvref.layout import pnp_array
from modalvref.layout.sky130a import TECH
from conftest import edit_gds

CELL = "vref_pnp_array"


PITCH = TECH["pnp"]["pitch"]


def _unit(top, sizing, place):
    for instance in top.each_inst():
        if instance.cell.name == sizing.pnp.layout and (instance.trans.disp.x, instance.trans.disp.y) == (place[0] * PITCH, place[1] * PITCH):
            return instance
    raise AssertionError(f"no unit at {place}")


def _drop_unit(path, sizing, place):
    edit_gds(path, CELL, lambda layout, top: _unit(top, sizing, place).delete())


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


# moving one of the ten q2 units by (dx, dy) places moves the q2 centroid by a tenth of that
@pytest.mark.parametrize("unit, moved, fails", [
    ((1, 2), (10, 2), False),
    ((1, 2), (11, 2), True),
    ((3, 1), (3, 11), True),
    ((2, 1), (4, 10), False),
])
def test_centroid_tolerance_is_one_step(sizing, unit, moved, fails):
    roles = pnp_array.plan(sizing.pnp)
    roles[unit], roles[moved] = "dummy", "q2"
    faults = check.judge(roles, sizing.pnp)
    assert any("centroid" in fault for fault in faults) == fails


def test_q1_moved_one_place_fails(sizing):
    roles = pnp_array.plan(sizing.pnp)
    roles[(3, 2)], roles[(4, 2)] = "q2", "q1"
    assert any("centroid" in fault for fault in check.judge(roles, sizing.pnp))


def test_missing_gds_and_cell_fail(tmp_path, built, sizing):
    assert check.check(tmp_path / "none.gds", CELL, sizing) == [f"no GDS file {tmp_path / 'none.gds'}"]
    assert "top cell nocell is not in" in check.check(built, "nocell", sizing)[0]


def test_garbled_gds_fails(tmp_path, sizing):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout")
    assert "cannot be read" in check.check(path, CELL, sizing)[0]


def test_stacked_unit_fails(copy, sizing):
    def stack(layout, top):
        top.insert(db.CellInstArray(_unit(top, sizing, (0, 0)).cell_index, db.Trans(0, 0)))
    edit_gds(copy, CELL, stack)
    assert check.check(copy, CELL, sizing) == ["two units are placed at (0, 0)"]
