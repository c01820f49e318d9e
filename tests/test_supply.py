import dataclasses
import math
from pathlib import Path

import pytest

from modalvref import bench, netlist, record, spice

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
