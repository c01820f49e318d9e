import math

import pytest

from modalvref import solver


@pytest.mark.parametrize("ratios, expected", [
    ([3, 2, 1.5, 0.8, 0.5], [(2, "falling")]),
    ([0.5, 0.8, 1.5, 2], [(1, "rising")]),
    ([3, 0.9, 1.2, 0.5], [(0, "falling"), (1, "rising"), (2, "falling")]),
    ([3, 1.0, 0.5], [(0, "falling")]),
    ([3, 1.0, 2.0], []),
    ([0.5, 1.0, 1.0, 2.0], [(0, "rising")]),
    ([2, 1.5, 1.2], []),
    ([0.2, 0.5, 0.9], []),
    ([3, math.nan, 0.5], []),
    ([3, 2, math.nan, 1.5, 0.5], [(3, "falling")]),
])
def test_crossings(ratios, expected):
    assert solver.crossings(ratios) == expected


def test_touching_one_is_no_crossing():
    assert solver.crossings([0.5, 0.99, 1.0, 0.99, 0.5]) == []


@pytest.fixture(scope="module")
def kit():
    from modalvref import tables
    return tables.load()


def test_live_point_at_tt_27c(sizing, kit):
    point = solver.solve(sizing, kit, "tt", 27.0)
    assert [sense for _, sense in point.crossings] == ["falling"]
    assert point.slope < 0
    assert 1.0 < point.vref < 1.3
    assert set(point.margins) == {"H-M3", "H-M2", "H-M5 low", "H-M5 high", "H-VDD"}

    # currents that the mirror ratios fix
    currents = point.currents
    assert currents["Q1"] == pytest.approx(currents["M11"] - currents["M3"])
    assert currents["M12"] == pytest.approx(currents["M5"] + currents["M7"], rel=1e-6)
    assert currents["M11"] / currents["M9"] == pytest.approx(11, rel=0.05)


def test_supply_current_is_the_mirror_sum(sizing, kit):
    point = solver.solve(sizing, kit, "ss", 0.0)
    mirror = sum(point.currents[name] for name in ("M9", "M10", "M11", "M12", "M13"))
    assert point.idd == pytest.approx(mirror)
    assert point.idd / point.current == pytest.approx(25.5, rel=0.2)


def test_unit_missing_from_the_tables_fails(sizing, kit):
    import dataclasses
    from modalvref import tables
    odd = dataclasses.replace(sizing.units["shunt"], w=2.5)
    devices = dict(sizing.devices, M7=dataclasses.replace(sizing.devices["M7"], unit=odd))
    with pytest.raises(tables.TableError, match="w=2.5"):
        solver.solve(dataclasses.replace(sizing, devices=devices), kit)


def test_missing_table_folder_fails(sizing, tmp_path):
    from modalvref import tables
    with pytest.raises(tables.TableError):
        solver.solve(sizing, tables.load(tmp_path / "none"))


def test_sweep_keeps_an_unsolved_point_as_an_error(sizing, kit, monkeypatch):
    monkeypatch.setattr(solver, "SCAN", solver.SCAN[:5])
    found = solver.sweep(sizing, kit, corners=["tt"], temperatures=[27.0])
    assert isinstance(found["tt", 27.0], solver.SolverError)


@pytest.mark.xfail(strict=True, reason="listed miss modal:headroom:study_sizing, see signoff/pending")
def test_committed_sizing_keeps_every_margin(sizing, kit):
    from modalvref import size
    _, short = size.table(solver.sweep(sizing, kit))
    assert short == 0


def test_settle_finds_a_fixed_point_and_refuses_a_cycle():
    assert solver.settle(lambda value: 0.5 * value + 1, 0.0, "half") == pytest.approx(2.0, abs=1e-7)
    with pytest.raises(solver.SolverError, match="does not settle"):
        solver.settle(lambda value: -value, 1.0, "flip")


@pytest.mark.parametrize("sign", [1, -1])
def test_root_log_in_both_senses(sign):
    root = solver.root_log(lambda current: sign * math.log(current / 3e-7), 1e-9, 1e-5, "probe")
    assert root == pytest.approx(3e-7, rel=1e-6)


def test_root_log_without_a_sign_change_fails():
    with pytest.raises(solver.SolverError, match="no balance"):
        solver.root_log(lambda current: 1.0, 1e-9, 1e-5, "probe")
