import math
import shutil
from pathlib import Path

import pytest

from modalvref import record, tables
from modalvref.sim import bench, spice
from modalvref.sizing import solver

CASES = Path(__file__).parent / "cases"
# the cascode leg at the point where it sits highest and at the two corners at 100 C where G6 is least
CASCODE_POINTS = (("tt", 27.0), ("sf", 100.0), ("fs", 100.0))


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
    assert set(point.margins) == {"H-M3", "H-M2", "H-M5 low", "H-M5 high", "H-M6", "H-MC6", "H-VDD"}
    assert 0 < point.nodes["G6"] < point.nodes["N"]

    # currents that the mirror ratios fix
    currents = point.currents
    assert currents["Q1"] == pytest.approx(currents["M11"] - currents["M3"])
    assert currents["M12"] == pytest.approx(currents["M5"] + currents["M7"], rel=1e-6)
    assert currents["M11"] / currents["M9"] == pytest.approx(11, rel=0.05)
    assert currents["MC6"] == currents["M6"] == currents["M9"]


def test_cascode_passes_what_m6_sinks(sizing, kit):
    core = solver.Core(sizing, kit, "sf", 100.0)
    point = core.solve()
    nodes, current = point.nodes, point.currents["M6"]
    assert core.current("M6", nodes["N"], nodes["G6"]) == pytest.approx(current, rel=1e-6)
    gate = core.vgs("MC6", current, nodes["G"] - nodes["G6"]) + core.shift(nodes["G6"], current)[0]
    assert nodes["G6"] + gate == pytest.approx(nodes["R"], abs=1e-6)


def test_record_without_the_cascode_drains_m6_into_g(kit):
    first = record.load(CASES / "records" / "first_sizing.toml")
    core = solver.Core(first, kit, "tt", 27.0)
    point = core.solve()
    assert "G6" not in point.nodes and "MC6" not in point.currents and "H-MC6" not in point.margins
    vdsat6 = core.vdsat("M6", point.currents["M6"])
    assert point.margins["H-M6"] == pytest.approx(point.nodes["G"] - vdsat6)
    assert core.current("M6", point.nodes["N"], point.nodes["G"]) == pytest.approx(point.currents["M6"], rel=1e-6)


@pytest.mark.parametrize("nodes, where", [((0.47, 0.10, 1.2), "gate too low"), ((0.47, 0.78, 0.004), "G too low")])
def test_cascode_without_a_common_current_fails(sizing, kit, nodes, where):
    core = solver.Core(sizing, kit, "tt", 27.0)
    with pytest.raises(solver.SolverError, match="no common current"):
        core.cascode_source(*nodes, where)


def test_cascode_without_its_body_table_fails(sizing, kit, tmp_path):
    folder = tmp_path / "tables"
    shutil.copytree(tables.FOLDER, folder)
    (folder / "body.csv").unlink()
    bare = tables.load(folder)
    with pytest.raises(tables.TableError, match="body.csv"):
        solver.solve(sizing, bare)
    first = record.load(CASES / "records" / "first_sizing.toml")
    assert solver.solve(first, bare).current == pytest.approx(solver.solve(first, kit).current)


@pytest.fixture(scope="module")
def cascode_bench(tmp_path_factory):
    decks = {f"{corner}_{temp:g}": bench.deck("cascode_op", corner, temp, 1.8, benches=CASES / "benches")
             for corner, temp in CASCODE_POINTS}
    logs = spice.run_all(decks, tmp_path_factory.mktemp("cascode"), jobs=3)
    names = ["vref", "i_core_ua", "v_g6", "h_m6_mv", "h_mc6_mv"]
    return {(corner, temp): spice.need(spice.values(logs[f"{corner}_{temp:g}"]), names, f"{corner}, {temp:g} C")
            for corner, temp in CASCODE_POINTS}


@pytest.mark.parametrize("corner, temp", CASCODE_POINTS)
def test_cascode_leg_against_ngspice(sizing, kit, cascode_bench, corner, temp):
    simulated = cascode_bench[corner, temp]
    point = solver.solve(sizing, kit, corner, temp)
    assert point.nodes["G6"] == pytest.approx(simulated["v_g6"], abs=2e-3)
    assert point.current * 1e6 == pytest.approx(simulated["i_core_ua"], rel=0.005)
    assert point.vref == pytest.approx(simulated["vref"], abs=1e-3)
    assert point.margins["H-M6"] * 1e3 == pytest.approx(simulated["h_m6_mv"], abs=3.0)
    assert point.margins["H-MC6"] * 1e3 == pytest.approx(simulated["h_mc6_mv"], abs=5.0)


def test_body_effect_is_worth_modelling(sizing, kit, cascode_bench, monkeypatch):
    # without the threshold shift of MC6 the solver puts G6 about 45 mV to 60 mV too high
    monkeypatch.setattr(solver.Core, "shift", lambda self, vsb, current: (0.0, 0.0))
    for corner, temp in CASCODE_POINTS:
        point = solver.solve(sizing, kit, corner, temp)
        assert point.nodes["G6"] - cascode_bench[corner, temp]["v_g6"] > 0.020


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
    from modalvref.sizing import size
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
