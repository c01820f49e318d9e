import math

import pytest

from modalvref import RECORD, netlist, ramp, record


@pytest.mark.parametrize("text, value", [("10u", 10e-6), ("1m", 1e-3), ("2.5u", 2.5e-6), ("5e-6", 5e-6), ("20n", 20e-9)])
def test_ramp_times(text, value):
    assert ramp.seconds(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "10x", "u", "-1u", "0", "nan"])
def test_garbled_ramp_time_fails(text):
    with pytest.raises(ramp.RampError):
        ramp.seconds(text)


@pytest.mark.parametrize("settle, passes", [(109.9, True), (110.0, True), (110.1, False)])
def test_settling_just_either_side_of_the_limit(settle, passes):
    # 100 us after the end of a 10 us ramp
    found = ramp.judge("ss", 0.0, 1.6, "10u", {"t_settle_us": settle, "vref_end": 1.03})
    assert found.passes is passes


@pytest.mark.parametrize("settle, passes", [(99.9, True), (100.1, False)])
def test_restart_limit_counts_from_the_release(settle, passes):
    assert ramp.judge("ss", 0.0, 1.6, None, {"t_restart_us": settle, "vref_held": 0.6}).passes is passes


def test_dead_end_and_missing_figure_fail():
    dead = ramp.judge("fs", 0.0, 1.6, "10u", {"t_settle_us": math.nan, "vref_end": math.nan})
    assert not dead.passes and "did not start" in dead.verdict
    missing = ramp.judge("fs", 0.0, 1.6, "10u", {"vref_end": 1.03})
    assert not missing.passes and "printed no t_settle_us" in missing.verdict


def test_worst_in_any_order():
    slow = ramp.Run("sf", 0.0, 1.6, "10u", 40.0, 1.02)
    quick = ramp.Run("ff", 100.0, 1.95, "10u", 9.0, 1.04)
    dead = ramp.Run("ss", 0.0, 1.6, "1m", math.nan, math.nan)
    assert ramp.worst([slow, quick]) is slow and ramp.worst([quick, slow]) is slow
    assert ramp.worst([slow, dead, quick]) is dead and ramp.worst([dead, quick, slow]) is dead
    with pytest.raises(ramp.RampError):
        ramp.worst([])


def test_committed_sizing_starts_from_a_10us_ramp(tmp_path):
    runs = ramp.run(tmp_path, ramps=("10u",), jobs=4)
    assert len(runs) == len(ramp.POINTS)
    assert all(item.passes for item in runs), "\n".join(ramp.report(runs))


def test_sizing_without_a_start_up_path_does_not_start(tmp_path):
    sizing = record.load(RECORD)
    bare = record.Record(**{**sizing.__dict__,
                            "devices": {name: device for name, device in sizing.devices.items()
                                        if not record.is_startup(name)}})
    folder = tmp_path / "netlists"
    folder.mkdir()
    for cell, writer in netlist.WRITERS.items():
        (folder / f"{cell}.spice").write_text(writer(bare))
    runs = ramp.run(tmp_path / "runs", folder, points=ramp.POINTS[:1], ramps=("10u",), jobs=1)
    assert not runs[0].passes and "did not start" in runs[0].verdict


@pytest.mark.xfail(strict=True, reason="listed miss modal:startup:restart_after_collapse, see signoff/pending")
def test_restart_after_the_mirror_is_held_off(tmp_path):
    runs = ramp.run(tmp_path, points=ramp.POINTS[:1], ramps=(), collapse=True, jobs=1)
    assert runs[0].passes, "\n".join(ramp.report(runs))


@pytest.mark.parametrize("settle, passes", [(99.9, True), (100.0, True), (100.1, False)])
def test_start_after_a_power_down_counts_from_the_ramp_back(settle, passes):
    found = ramp.judge("fs", 0.0, 1.6, None, {"t_cycle_us": settle, "vref_end": 1.03}, fall="1u", off="10u")
    assert found.passes is passes and found.cycle and found.case == "fall 1u, 10u off"


def test_power_down_without_its_figure_or_start_fails():
    missing = ramp.judge("ff", 0.0, 1.6, None, {"t_settle_us": 12.0, "vref_end": 1.03}, fall="10u", off="3u")
    assert not missing.passes and "printed no t_cycle_us" in missing.verdict
    dead = ramp.judge("ff", 0.0, 1.6, None, {"t_cycle_us": math.nan, "vref_end": math.nan}, fall="10u", off="3u")
    assert not dead.passes and "did not start" in dead.verdict


def test_worst_power_down_in_any_order():
    slow = ramp.Run("fs", 0.0, 1.6, None, 98.0, 1.03, fall="1u", off="10u")
    quick = ramp.Run("ff", 0.0, 1.95, None, 11.0, 1.04, fall="10u", off="1u")
    late = ramp.Run("ff", 0.0, 1.6, None, 120.0, 1.04, fall="1u", off="3u")
    assert ramp.worst([slow, quick]) is slow and ramp.worst([quick, slow]) is slow
    assert ramp.worst([slow, late, quick]) is late and ramp.worst([quick, slow, late]) is late


def test_starts_after_a_short_power_down(tmp_path):
    runs = ramp.run(tmp_path, ramps=(), cycle=True, jobs=4)
    assert len(runs) == len(ramp.CYCLE_POINTS) * len(ramp.FALLS) * len(ramp.OFF_TIMES)
    assert all(item.passes for item in runs), "\n".join(ramp.report(runs))
