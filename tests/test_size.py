import pytest

from modalvref.sizing import size, solver


def _point(corner, temp, vref=1.1, margins=None):
    margins = margins or {name: 0.2 for name in size.MARGINS}
    return solver.Point(corner, temp, 1.8, 2.5e-7, {"VREF": vref, "P": 0.3}, {}, margins, [], -1.0, 7e-6)


@pytest.mark.parametrize("margin, marked", [(0.049, True), (0.051, False), (0.050, False)])
def test_margin_under_target_is_marked(margin, marked):
    margins = {name: 0.2 for name in size.MARGINS}
    margins["H-M2"] = margin
    lines, short = size.table({("sf", 100.0): _point("sf", 100.0, margins=margins)})
    assert short == int(marked)
    assert lines[1].count("<") == int(marked)


@pytest.mark.parametrize("name", ["H-M6", "H-MC6"])
@pytest.mark.parametrize("margin, marked", [(0.049, True), (0.051, False)])
def test_cascode_margins_at_the_target(name, margin, marked):
    margins = {other: 0.2 for other in size.MARGINS}
    margins[name] = margin
    lines, short = size.table({("sf", 100.0): _point("sf", 100.0, margins=margins)})
    assert short == int(marked)
    end = lines[0].index(f"{name} (mV)") + len(f"{name} (mV)")
    assert (lines[1][end - 1] == "<") is marked
    assert lines[1].count("<") == int(marked)


def test_margin_of_no_device_is_no_column():
    # a record without MC6 has no H-MC6
    margins = {name: 0.2 for name in size.MARGINS if name != "H-MC6"}
    lines, short = size.table({("tt", 27.0): _point("tt", 27.0, margins=margins)})
    assert short == 0
    assert "H-MC6" not in lines[0] and "H-M6" in lines[0]


@pytest.mark.parametrize("order", [1, -1])
def test_point_without_a_margin_that_another_has_counts_as_short(order):
    partial = {name: 0.2 for name in size.MARGINS if name != "H-MC6"}
    points = [(("tt", 27.0), _point("tt", 27.0)), (("tt", 100.0), _point("tt", 100.0, margins=partial))][::order]
    lines, short = size.table(dict(points))
    assert short == 1
    assert sum("missing" in line for line in lines) == 1


def test_every_margin_is_judged():
    for name in size.MARGINS:
        margins = {other: 0.2 for other in size.MARGINS}
        margins[name] = 0.01
        _, short = size.table({("tt", 27.0): _point("tt", 27.0, margins=margins)})
        assert short == 1, name


def test_unsolved_point_counts_as_short():
    lines, short = size.table({("ss", 0.0): solver.SolverError("no crossing")})
    assert short == 1
    assert "no operating point" in lines[1]


@pytest.mark.parametrize("order", [(1.10, 1.13, 1.12), (1.13, 1.10, 1.12), (1.12, 1.13, 1.10)])
def test_drift_is_the_span_in_any_order(order):
    points = {("tt", temp): _point("tt", temp, vref) for temp, vref in zip((0.0, 27.0, 100.0), order)}
    assert size.drift(points)["tt"] == pytest.approx(30.0)


def test_drift_of_a_corner_with_an_unsolved_point_is_none():
    points = {("ff", 0.0): _point("ff", 0.0), ("ff", 100.0): solver.SolverError("no crossing")}
    assert size.drift(points)["ff"] is None


def test_worst_margin_in_any_order():
    low = {name: 0.2 for name in size.MARGINS}
    low["H-M2"] = 0.03
    for order in ((("sf", 100.0), ("tt", 27.0)), (("tt", 27.0), ("sf", 100.0))):
        points = {key: _point(*key, margins=low if key == ("sf", 100.0) else None) for key in order}
        assert size.worst(points) == ("H-M2", "sf", 100.0, 0.03)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_cascode_margin_in_either_order(order):
    first = {name: 0.2 for name in size.MARGINS}
    second = dict(first)
    first["H-M6"], second["H-MC6"] = 0.04, 0.03
    points = [(("sf", 100.0), _point("sf", 100.0, margins=first)), (("fs", 100.0), _point("fs", 100.0, margins=second))]
    assert size.worst(dict(points[::order])) == ("H-MC6", "fs", 100.0, 0.03)


def test_worst_of_unsolved_points_is_an_error():
    with pytest.raises(solver.SolverError):
        size.worst({("tt", 27.0): solver.SolverError("no crossing")})
