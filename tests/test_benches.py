import math

import pytest

from modalvref import bench, spice

DUT = "xdut VDD 0 VREF IBIAS VDD_START VSS_START vref_bandgap"


def stand_in(tmp_path, name, lines, corner="tt", temp=27.0, vdd=1.8):
    """the bench with the reference replaced by sources of a known VREF and start-up current"""
    text = (bench.BENCHES / f"{name}.sp").read_text()
    assert text.count(DUT) == 1
    folder = tmp_path / "benches"
    folder.mkdir(exist_ok=True)
    (folder / f"{name}.sp").write_text(text.replace(DUT, "\n".join(lines)))
    log = spice.run(bench.deck(name, corner, temp, vdd, benches=folder), tmp_path / "run", name)
    return spice.values(log)


def test_op_prints_vref_and_the_supply_current(tmp_path):
    found = stand_in(tmp_path, "op", ["bvref VREF 0 v=1.2", "rload VDD 0 180k", "rstart VDD_START 0 1.8meg"])
    assert found["vref"] == pytest.approx(1.2)
    assert found["idd_ua"] == pytest.approx(10.0 + 1.0, rel=1e-6)


@pytest.mark.parametrize("level, live", [(0.999, False), (1.001, True), (1.299, True), (1.301, False)])
def test_op_guard_edges(tmp_path, level, live):
    found = stand_in(tmp_path, "op", [f"bvref VREF 0 v={level}"])
    assert math.isfinite(found["vref"]) is live and math.isfinite(found["idd_ua"]) is live


def test_temp_span_of_a_bow(tmp_path):
    # 1e-6 V/C^2 about 50 C gives 2.5 mV from 0 C or 100 C to 50 C
    found = stand_in(tmp_path, "temp", ["bvref VREF 0 v=1.1 - 1e-6 * (temper - 50) * (temper - 50)"])
    assert found["vref_pp_mv"] == pytest.approx(2.5, rel=1e-6)


def test_temp_guard_at_one_end_of_the_sweep(tmp_path):
    # VREF leaves the window only near 100 C
    found = stand_in(tmp_path, "temp", ["bvref VREF 0 v=0.95 + 0.1 * (100 - temper) / 100"])
    assert math.isnan(found["vref_pp_mv"])


def test_line_ranges_and_their_guards(tmp_path):
    # 2 mV/V: 0.7 mV over 1.6 V to 1.95 V and 0.8 mV over 1.4 V to 1.8 V
    found = stand_in(tmp_path, "line", ["bvref VREF 0 v=1.1 + 2e-3 * (v(VDD) - 1.6)"])
    assert found["dvref_line_mv"] == pytest.approx(0.7, abs=1e-6)
    assert found["dvref_low_mv"] == pytest.approx(0.8, abs=1e-6)


def test_line_guard_on_the_low_range_alone(tmp_path):
    # VREF drops out of the window below 1.5 V, which only the low range sees
    found = stand_in(tmp_path, "line", ["bvref VREF 0 v=v(VDD) > 1.5 ? 1.1 : 0.9"])
    assert found["dvref_line_mv"] == pytest.approx(0.0, abs=1e-6)
    assert math.isnan(found["dvref_low_mv"])


@pytest.mark.parametrize("tau", [5e-6, 20e-6])
def test_settling_of_an_exponential(tmp_path, tau):
    # from 0 V an exponential is within 1% after tau ln(100); the bench keeps 0.1 us steps
    found = stand_in(tmp_path, "startup", [f"bvref VREF 0 v=1.1 * (1 - exp(-time / {tau}))",
                                           "rstart VDD_START 0 3.6g"])
    assert found["t_settle_us"] == pytest.approx(tau * math.log(100) * 1e6, abs=0.15)
    assert found["isu_na"] == pytest.approx(0.5, rel=1e-3)


def test_settling_counts_an_overshoot(tmp_path):
    # 3% above the final value until 40 us
    found = stand_in(tmp_path, "startup", ["bvref VREF 0 v=time < 40u ? 1.133 : 1.1"])
    assert found["t_settle_us"] == pytest.approx(40.0, abs=0.15)


@pytest.mark.parametrize("final", [0.9, 1.35])
def test_startup_guard_on_the_end_value(tmp_path, final):
    found = stand_in(tmp_path, "startup", [f"bvref VREF 0 v={final}"])
    assert math.isnan(found["t_settle_us"]) and math.isnan(found["isu_na"])


def test_startup_that_never_settles(tmp_path):
    # still ringing by 2% at the end of the run, so it settles only at the end, past the 100 us of the row
    found = stand_in(tmp_path, "startup", ["bvref VREF 0 v=1.1 * (1 + 0.02 * cos(time * 1e6))"])
    assert found["t_settle_us"] > 190.0


def test_no_bench_holds_a_node_set_or_an_initial_condition():
    for path in bench.BENCHES.glob("*.sp"):
        for line in path.read_text().lower().splitlines():
            assert not line.startswith((".nodeset", ".ic")), path.name
            assert " uic" not in line, path.name
