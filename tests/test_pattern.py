import dataclasses
import math
from pathlib import Path

import pytest

from modalvref import record
from modalvref.layout import pattern
from modalvref.layout.pattern import DUMMY, Block, Pattern, PatternError, check, interdigitate

# about the nmos unit of W = 2 um and L = 2 um, and its row with the channel above it, in um
PITCH_X, PITCH_Y = 2.8, 8.0

NMIRROR = ("M3", "M4", "M5", "M6", "MC6", "M7")
PMIRROR = ("M9", "M10", "M11", "M12", "M13")


def _with(sizing, **counts):
    devices = {name: dataclasses.replace(device, count=counts.get(name, device.count))
               for name, device in sizing.devices.items()}
    return dataclasses.replace(sizing, devices=devices)


def _counts(sizing, names):
    return {name: sizing.count(name) for name in names if name in sizing.devices}


def _inner(row):
    """a row without the dummies at its ends"""
    first = next(index for index, name in enumerate(row) if name != DUMMY)
    last = len(row) - next(index for index, name in enumerate(reversed(row)) if name != DUMMY)
    return row[first:last]


def _assert_sound(found, counts):
    assert check(found, counts, PITCH_X, PITCH_Y) == []
    assert found.counts() == counts
    for name in counts:
        x, y = found.centroid(name)
        assert abs(x) <= 0.5 and abs(y) * PITCH_Y <= PITCH_X / 2, name
    for row in found.rows:
        assert row[0] == row[-1] == DUMMY
        assert DUMMY not in _inner(row)
    for block in found.blocks:
        assert len({len(row) for row in block.rows}) == 1


def _assert_mirrored(block):
    """every unit faces one of its own device through the centre, but for the odd units on the middle row"""
    rows = [row[1:-1] for row in block.rows]
    middle = len(rows) // 2
    unpaired = {}
    for index, row in enumerate(rows):
        for column, name in enumerate(row):
            if rows[len(rows) - 1 - index][len(row) - 1 - column] != name:
                assert index == middle, (index, column, name)
                unpaired[name] = unpaired.get(name, 0) + 1
    counts = block.counts()
    assert all(counts[name] % 2 for name in unpaired)


@pytest.mark.parametrize("m", [39, 44, 50])
def test_nmirror_at_every_m(sizing, m):
    sized = _with(sizing, M5=m)
    found = pattern.nmirror(sized)
    _assert_sound(found, _counts(sized, NMIRROR))
    assert [set(block.counts()) for block in found.blocks] == [{"M3", "M4", "M5", "M6"}, {"MC6"}, {"M7"}]
    _assert_mirrored(found.bank)

    # units spread through the rows of the bank
    for name in ("M3", "M4", "M5", "M6"):
        if sized.count(name) >= len(found.bank.rows):
            assert all(name in row for row in found.bank.rows), name

    # the blocks beside the bank are no wider than it
    assert all(len(block.rows[0]) <= len(found.bank.rows[0]) for block in found.blocks[1:])


@pytest.mark.parametrize("m4, m9", [(5, 2), (6, 5), (4, 5)])
def test_pmirror_at_every_ai(sizing, m4, m9):
    # Ai of 0.5, 0.6 and 0.4: M9 to M13 in 1 : (1 + Ai) : 11 : 10 : 2 whole units
    sized = _with(sizing, M4=m4, M9=m9, M10=m9 * (10 + m4) // 10, M11=11 * m9, M12=10 * m9, M13=2 * m9)
    found = pattern.pmirror(sized)
    _assert_sound(found, _counts(sized, PMIRROR))
    _assert_mirrored(found.bank)

    # M13 at the ends of the rows, inside the dummies
    for row in found.rows:
        inner = _inner(row)
        places = [index for index, name in enumerate(inner) if name == "M13"]
        left = [index for index in places if index < len(inner) / 2]
        right = [index for index in places if index >= len(inner) / 2]
        assert left == list(range(len(left)))
        assert right == list(range(len(inner) - len(right), len(inner)))


def test_todays_record(sizing):
    found = pattern.nmirror(sizing)
    assert [len(row) for row in found.bank.rows] == [25, 25, 25]
    assert found.bank.rows[1][12] == "M4"
    assert pattern.pmirror(sizing).bank.rows[1][9] == "M10"


@pytest.mark.parametrize("rows", [1, 3, 5, 7])
def test_any_odd_row_count(sizing, rows):
    _assert_sound(pattern.nmirror(sizing, rows), _counts(sizing, NMIRROR))
    _assert_sound(pattern.pmirror(sizing, rows), _counts(sizing, PMIRROR))


def test_nmirror_without_the_cascode():
    sized = record.load(Path(__file__).parent / "cases" / "records" / "first_sizing.toml")
    found = pattern.nmirror(sized)
    assert "MC6" not in found.counts()
    _assert_sound(found, _counts(sized, NMIRROR))


def _swap_across(found, first, second):
    """the pattern with the outermost unit of first left of the centre swapped with the outermost unit of second
    right of it"""
    rows = [list(row) for row in found.bank.rows]
    width = len(rows[0])
    left = min(((index, column) for index, row in enumerate(rows) for column, name in enumerate(row)
                if name == first and column < width // 2), key=lambda place: place[1])
    right = max(((index, column) for index, row in enumerate(rows) for column, name in enumerate(row)
                 if name == second and column > width // 2), key=lambda place: place[1])
    rows[left[0]][left[1]], rows[right[0]][right[1]] = second, first
    return Pattern(found.cell, (Block(tuple(tuple(row) for row in rows)),) + found.blocks[1:])


@pytest.mark.parametrize("first, second", [("M4", "M5"), ("M5", "M4")])
def test_units_swapped_across_the_centre_fail(sizing, first, second):
    swapped = _swap_across(pattern.nmirror(sizing), first, second)
    faults = check(swapped, _counts(sizing, NMIRROR), PITCH_X, PITCH_Y)
    assert swapped.counts() == _counts(sizing, NMIRROR)
    assert any(fault.startswith("M4: centroid") for fault in faults)


def test_a_dropped_unit_fails(sizing):
    found = pattern.nmirror(sizing)
    rows = [list(row) for row in found.bank.rows]
    rows[0][rows[0].index("M5")] = DUMMY
    dropped = Pattern(found.cell, (Block(tuple(tuple(row) for row in rows)),) + found.blocks[1:])
    assert "M5: 43 units, 44 expected" in check(dropped, _counts(sizing, NMIRROR), PITCH_X, PITCH_Y)


def test_a_removed_unit_fails(sizing):
    found = pattern.nmirror(sizing)
    rows = [list(row) for row in found.bank.rows]
    rows[2].remove("M3")
    removed = Pattern(found.cell, (Block(tuple(tuple(row) for row in rows)),) + found.blocks[1:])
    faults = check(removed, _counts(sizing, NMIRROR), PITCH_X, PITCH_Y)
    assert "M3: 9 units, 10 expected" in faults
    assert any("differ in length" in fault for fault in faults)


def test_a_row_without_its_end_dummy_fails(sizing):
    found = pattern.pmirror(sizing)
    rows = [row[:-1] for row in found.bank.rows]
    faults = check(Pattern(found.cell, (Block(tuple(rows)),)), _counts(sizing, PMIRROR), PITCH_X, PITCH_Y)
    assert any("between dummies at both ends" in fault for fault in faults)


def test_a_device_missing_or_unexpected_fails(sizing):
    found = pattern.pmirror(sizing)
    counts = _counts(sizing, PMIRROR)
    without = {name: count for name, count in counts.items() if name != "M13"}
    assert "M13: 4 units in the pattern, none expected" in check(found, without, PITCH_X, PITCH_Y)
    assert "M8: 0 units, 1 expected" in check(found, counts | {"M8": 1}, PITCH_X, PITCH_Y)


@pytest.mark.parametrize("pitch_y, passes", [(2.0, True), (2.01, False)])
def test_centroid_at_and_just_past_half_a_unit_pitch(pitch_y, passes):
    # A lies half a row above the centre, so the limit of 1 um is reached at a 2 um row pitch
    block = Block(((DUMMY, "B", "B", DUMMY), (DUMMY, "A", "A", DUMMY)))
    faults = check(Pattern("test", (block,)), {"A": 2, "B": 2}, 2.0, pitch_y)
    assert (faults == []) == passes


@pytest.mark.parametrize("pitch", [(0, 1.0), (1.0, -1.0)])
def test_check_refuses_a_pitch_that_is_not_positive(sizing, pitch):
    with pytest.raises(PatternError):
        check(pattern.pmirror(sizing), _counts(sizing, PMIRROR), *pitch)


@pytest.mark.parametrize("counts", [{"A": 5, "B": 3, "C": 7}, {"C": 7, "B": 3, "A": 5}, {"B": 3, "A": 5, "C": 7}])
def test_smallest_odd_device_takes_the_centre_in_any_order(counts):
    block = interdigitate(counts, rows=3)
    middle = block.rows[1]
    assert middle[len(middle) // 2] == "B"
    assert block.counts() == counts
    assert check(Pattern("test", (block,)), counts, 1.0, 1.0) == []


@pytest.mark.parametrize("counts", [{"A": 3, "B": 5}, {"A": 5, "B": 3}, {"A": 4, "B": 4}, {"A": 12, "B": 2},
                                    {"A": 2, "B": 12}])
def test_unequal_counts_in_both_orders(counts):
    block = interdigitate(counts, rows=3)
    assert block.counts() == counts
    assert check(Pattern("test", (block,)), counts, 1.0, 1.0) == []
    _assert_mirrored(block)


@pytest.mark.parametrize("counts, holds", [
    ({"A": 1, "B": 1}, True),
    ({"A": 1, "B": 1, "C": 3, "D": 3}, True),
    ({"A": 1, "B": 1, "C": 1, "D": 3}, False),
    ({"A": 1, "B": 1, "C": 1}, False),
])
def test_odd_units_at_and_just_past_half_a_pitch(counts, holds):
    # the second pair of odd units sits 1.5 pitches out, which only a device of three units or more takes
    if holds:
        block = interdigitate(counts, rows=1)
        assert check(Pattern("test", (block,)), counts, 1.0, 1.0) == []
    else:
        with pytest.raises(PatternError, match="no common centroid"):
            interdigitate(counts, rows=1)


def test_odd_units_past_the_middle_row_are_refused():
    with pytest.raises(PatternError, match="middle row of 1 places"):
        interdigitate({"A": 1, "B": 1, "C": 1}, rows=3)


@pytest.mark.parametrize("counts, rows, ends, message", [
    ({"A": 4}, 2, None, "odd number of rows"),
    ({"A": 4}, 0, None, "odd number of rows"),
    ({"A": 0}, 3, None, "whole number of units"),
    ({"A": 2.0}, 3, None, "whole number of units"),
    ({}, 3, None, "at least one device"),
    ({"A": 4}, 3, {"E": 3}, "mirrored pairs"),
    ({"A": 4}, 3, {"A": 2}, "distinct"),
    ({DUMMY: 4}, 3, None, "distinct"),
])
def test_garbled_input_is_refused(counts, rows, ends, message):
    with pytest.raises(PatternError, match=message):
        interdigitate(counts, rows, ends)


def test_record_too_odd_for_the_middle_row_is_refused(sizing):
    with pytest.raises(PatternError):
        pattern.nmirror(_with(sizing, M3=1, M4=1, M5=1, M6=1), rows=1)


@pytest.mark.parametrize("pitch_x, pitch_y", [(2.4, 6.0), (6.0, 2.4)])
def test_square_rows_is_the_nearest_to_square(pitch_x, pitch_y):
    rows = pattern.square_rows(69, pitch_x, pitch_y)
    assert rows % 2 == 1

    def skew(count):
        return abs(math.log((-(-69 // count) + 2) * pitch_x / (count * pitch_y)))

    assert all(skew(rows) <= skew(other) for other in range(1, 70, 2))
    assert (rows > 5) == (pitch_x > pitch_y)


@pytest.mark.parametrize("count, rows", [(30, 3), (29, 5), (10, 1), (11, 3)])
def test_block_beside_is_no_wider_than_the_bank(count, rows):
    # 29 units in three rows would need rows of 11, since an odd count needs an odd row
    block = pattern.beside("MC6", count, 10)
    assert len(block.rows) == rows
    assert all(len(row) - 2 <= 10 for row in block.rows)
    assert block.counts() == {"MC6": count} and block.centroid("MC6") == (0, 0)
