import dataclasses
import math
from pathlib import Path

import pytest

from modalvref import netlist, record
from modalvref.sim import batch, bench, spice

from conftest import without_start_check

CASES = Path(__file__).parent / "cases" / "benches"


def test_psrr_at_1khz_is_the_dc_slope(tmp_path):
    # the psrr row is tightest here; the supply response is flat to well past 1 kHz, so the two must agree
    point = ("sf", 100.0, 1.6)
    psrr = bench.run("psrr", tmp_path / "psrr", *point, ["psrr_1khz_db"])["psrr_1khz_db"]
    slope = bench.run("supply_slope", tmp_path / "slope", *point, ["slope_v_per_v", "slope_db"], benches=CASES)
    assert slope["slope_v_per_v"] > 0
    assert psrr == pytest.approx(slope["slope_db"], abs=1.0)


def _vref(tmp_path, netlists):
    log = spice.run(bench.deck("op", "tt", 27.0, 1.8, netlists=netlists), tmp_path / "op", "op")
    return spice.values(log)["vref"]


def test_op_with_the_startup_path_is_live(tmp_path):
    assert 1.0 <= _vref(tmp_path, bench.NETLISTS) <= 1.3




# states held by a line added to a copy of the cell: G on VDD turns the PMOS mirror off, so nothing feeds VREF
# (dead), and K held at the supply keeps the start-up path injecting, which pulls VREF near VDD (latched)
HELD = {"dead": "vheld G VDD 0", "latched": "vheld K VSS_START {vdd}"}
GUARDED = (("op", "vref"), ("mc", "vref"), ("temp", "vref_pp_mv"), ("line", "dvref_line_mv"),
           ("noise", "vn_100hz_uv"), ("psrr", "psrr_1khz_db"))


def _held(tmp_path, state):
    folder = bench.copy_netlists(bench.NETLISTS, tmp_path / "netlists")
    path = folder / "vref_bandgap.spice"
    text = path.read_text()
    assert text.count(".ends vref_bandgap") == 1
    path.write_text(text.replace(".ends vref_bandgap", f"{HELD[state]}\n.ends vref_bandgap"))
    return folder


@pytest.mark.parametrize("state, low, high", [("dead", -0.01, 0.2), ("latched", 1.6, 1.8)])
def test_held_states_lie_outside_the_live_band_and_every_dc_bench_reads_nan(tmp_path, state, low, high):
    netlists = _held(tmp_path, state)
    raw = bench.run("state_op", tmp_path / "state", "tt", 27.0, 1.8, ["vref_raw"], benches=CASES, netlists=netlists)
    assert low <= raw["vref_raw"] <= high
    for name, figure in GUARDED:
        found = bench.run(name, tmp_path / name, "tt", 27.0, 1.8, netlists=netlists)
        assert math.isnan(found[figure]), name


@pytest.fixture(scope="module")
def without_startup(sizing, tmp_path_factory):
    core = {name: device for name, device in sizing.devices.items() if not record.is_startup(name)}
    assert len(core) < len(sizing.devices)
    folder = tmp_path_factory.mktemp("without_startup")
    netlist.write(dataclasses.replace(sizing, devices=core), folder)
    return folder


# newton alone finds the live state here, so each nan comes from the bench's ramp out of the zero state
def test_without_the_startup_path_newton_is_live_and_every_dc_bench_reads_nan(tmp_path, without_startup):
    raw = bench.run("state_op", tmp_path / "state", "tt", 27.0, 1.8, ["vref_raw"], benches=CASES,
                    netlists=without_startup)
    assert 1.0 <= raw["vref_raw"] <= 1.1
    for name, figure in GUARDED:
        found = bench.run(name, tmp_path / name, "tt", 27.0, 1.8, netlists=without_startup)
        assert math.isnan(found[figure]), name


# at 100 C the core comes up from the ramp by itself at tt, ff and fs, and nowhere else
SELF_STARTS = {("tt", 100.0), ("ff", 100.0), ("fs", 100.0)}


@pytest.mark.parametrize("corner", ["tt", "ss", "ff", "sf", "fs"])
def test_without_the_startup_path_op_reads_nan_where_the_core_stays_dead(tmp_path, without_startup, corner):
    trials = [{"vdd": vdd, "temp": temp} for temp in (0.0, 27.0, 100.0) for vdd in (1.6, 1.95)]
    outcomes = batch.run_corner("op", trials, corner, tmp_path, ["vref"], netlists=without_startup)
    for trial, outcome in zip(trials, outcomes):
        if (corner, trial["temp"]) in SELF_STARTS:
            assert outcome.passes and 1.0 <= outcome.figures["vref"] <= 1.1, (trial, outcome)
        else:
            assert "nan" in outcome.reason, (trial, outcome)


def test_every_dc_bench_reads_the_live_schematic(tmp_path):
    raw = bench.run("state_op", tmp_path / "state", "tt", 27.0, 1.8, ["vref_raw", "istart_raw_ua"], benches=CASES)
    assert 1.0 <= raw["vref_raw"] <= 1.1 and raw["istart_raw_ua"] < 1e-3
    for name, figure in GUARDED:
        assert math.isfinite(bench.run(name, tmp_path / name, "tt", 27.0, 1.8)[figure]), name


def _without_start_check(source, folder):
    folder.mkdir()
    for path in source.glob("*.sp"):
        text = path.read_text()
        (folder / path.name).write_text(without_start_check(text) if "optran" in text else text)
    return folder


@pytest.mark.parametrize("name, figures", [("op", ["vref", "idd_ua"]), ("noise", ["vn_100hz_uv"])])
def test_the_start_check_leaves_every_figure_of_the_live_circuit(tmp_path, name, figures):
    plain = _without_start_check(bench.BENCHES, tmp_path / "plain")
    assert "optran" not in (plain / f"{name}.sp").read_text()
    checked = bench.run(name, tmp_path / "checked", "sf", 100.0, 1.6, figures)
    unchecked = bench.run(name, tmp_path / "unchecked", "sf", 100.0, 1.6, figures, benches=plain)
    assert checked == unchecked


# the start check sets optran back, and the next trial's reset restores the sources
def test_trials_after_the_start_check_match_single_runs(tmp_path):
    trials = [{"vdd": 1.6, "temp": 0.0}, {"vdd": 1.95, "temp": 100.0}]
    outcomes = batch.run_corner("op", trials, "sf", tmp_path / "batch", ["vref", "idd_ua"])
    for trial, outcome in zip(trials, outcomes):
        single = bench.run("op", tmp_path / f"single_{trial['temp']:g}", "sf", trial["temp"], trial["vdd"],
                           ["vref", "idd_ua"])
        assert outcome.figures == single
