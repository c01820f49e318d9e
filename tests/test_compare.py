import math

import pytest

from modalvref.sim import bench, spice
from modalvref.sizing import compare


@pytest.mark.parametrize("name", ["vref", "i_core_ua", "vn_100hz_uv", "transfer_m3"])
def test_tolerance_edges(name):
    tolerance = compare.TOLERANCES[name]
    for sign in (1, -1):
        inside = compare.Row(name, "", 1 + sign * 0.99 * tolerance, 1.0, tolerance)
        outside = compare.Row(name, "", 1 + sign * 1.01 * tolerance, 1.0, tolerance)
        assert inside.passes is True
        assert outside.passes is False


def test_stated_tolerances():
    assert compare.TOLERANCES == {"vref": 0.01, "i_core_ua": 0.10, "vn_100hz_uv": 0.25, "transfer_m3": 0.10}


def test_transfer_of_twice_or_the_wrong_sign_misses():
    tolerance = compare.TOLERANCES["transfer_m3"]
    assert not compare.Row("transfer_m3", "V/uA", -4.2, -2.1, tolerance).passes
    assert not compare.Row("transfer_m3", "V/uA", -1.05, -2.1, tolerance).passes
    assert not compare.Row("transfer_m3", "V/uA", 2.1, -2.1, tolerance).passes


def test_noise_just_inside_and_outside():
    assert compare.Row("vn_100hz_uv", "uV", 1.24, 1.0, 0.25).passes
    assert not compare.Row("vn_100hz_uv", "uV", 1.26, 1.0, 0.25).passes
    assert compare.Row("vn_100hz_uv", "uV", 0.76, 1.0, 0.25).passes
    assert not compare.Row("vn_100hz_uv", "uV", 0.74, 1.0, 0.25).passes


def test_error_sign_follows_the_prediction():
    assert compare.relative_error(1.1, 1.0) == pytest.approx(0.1)
    assert compare.relative_error(1.0, 1.1) == pytest.approx(-0.1 / 1.1)


def test_shown_rows_have_no_verdict():
    assert compare.Row("v_p", "V", 0.3, 0.2).passes is None


@pytest.mark.parametrize("predicted, simulated", [
    (math.nan, 1.0), (1.0, math.nan), (None, 1.0), (1.0, None), ("1.0", 1.0), (1.0, 0.0), (math.inf, 1.0), (True, 1.0),
])
def test_garbled_figures_fail(predicted, simulated):
    with pytest.raises(ValueError):
        compare.relative_error(predicted, simulated)


def test_missing_bench_figure_fails():
    class Point:
        vref, current, idd = 1.1, 2.5e-7, 7e-6
        nodes = {node: 0.5 for node in compare.NODES}
        margins = {"H-M2": 0.3}
    figures = {"vref": 1.1, "i_core_ua": 0.25, "idd_ua": 7.0, "h_m2_mv": 300.0}
    with pytest.raises(KeyError):
        compare.rows(Point(), figures)


def test_prediction_at_tt_27c_on_the_schematic(sizing, tmp_path):
    result = compare.run(sizing, tmp_path)
    found = {row.name: row for row in result.rows}
    for name in ("vref", "i_core_ua", "vn_100hz_uv", "transfer_m3"):
        assert found[name].passes, f"{name} {found[name].error:+.2%}"
    assert len(result.contributors) == compare.CONTRIBUTORS
    lines = compare.report(result)
    assert any(line.startswith("vn_100hz_uv") and line.endswith("within") for line in lines)

    # the margin of M4 against the same margin from ngspice's own id and gm of M4
    assert found["h_m2_mv"].predicted == pytest.approx(found["h_m2_mv"].simulated, abs=2.0)


def test_guard_turns_a_vref_outside_the_window_into_a_failure(tmp_path):
    benches = tmp_path / "benches"
    benches.mkdir()
    text = (bench.BENCHES / f"{compare.BENCH}.sp").read_text()
    assert text.count("v(VREF) le 1.2") == 1
    (benches / f"{compare.BENCH}.sp").write_text(text.replace("v(VREF) le 1.2", "v(VREF) le 0.9"))
    with pytest.raises(spice.SpiceError, match="vref = nan"):
        bench.run(compare.BENCH, tmp_path / "run", figures=["vref"], benches=benches)


def test_missing_bench_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no bench"):
        bench.deck("nokit", "tt", 27, 1.8)


def test_bench_load_on_ibias_is_the_one_the_solver_assumes(sizing):
    from modalvref.sizing import solver
    device, w, l = solver.LOAD
    line = f"xload IBIAS IBIAS 0 0 {device} w={w:g} l={l:g} m={solver.LOAD_UNITS} mult={solver.LOAD_UNITS}"
    assert line in (bench.BENCHES / f"{compare.BENCH}.sp").read_text().splitlines()


def test_netlist_copy_never_over_the_netlists(tmp_path):
    with pytest.raises(spice.SpiceError, match="must not be written over"):
        bench.copy_netlists(bench.NETLISTS, bench.NETLISTS)
    copies = bench.copy_netlists(bench.NETLISTS, tmp_path / "copies")
    assert (copies / "vref_bandgap.spice").read_text() == (bench.NETLISTS / "vref_bandgap.spice").read_text()
