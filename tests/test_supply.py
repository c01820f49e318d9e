import dataclasses
import math
from pathlib import Path

import pytest

from modalvref import netlist, record
from modalvref.sim import bench, spice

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


@pytest.mark.xfail(strict=True, reason="listed miss modal:bench:dc_dead_state, see signoff/pending")
def test_op_without_the_startup_path_lands_in_the_dead_state(tmp_path, sizing):
    core = {name: device for name, device in sizing.devices.items() if not record.is_startup(name)}
    assert len(core) < len(sizing.devices)
    netlist.write(dataclasses.replace(sizing, devices=core), tmp_path / "netlists")
    assert math.isnan(_vref(tmp_path, tmp_path / "netlists"))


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


def test_every_dc_bench_reads_the_live_schematic(tmp_path):
    raw = bench.run("state_op", tmp_path / "state", "tt", 27.0, 1.8, ["vref_raw", "istart_raw_ua"], benches=CASES)
    assert 1.0 <= raw["vref_raw"] <= 1.1 and raw["istart_raw_ua"] < 1e-3
    for name, figure in GUARDED:
        assert math.isfinite(bench.run(name, tmp_path / name, "tt", 27.0, 1.8)[figure]), name
