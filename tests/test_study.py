import math

import numpy as np
import pytest

from modalvref import tables
from modalvref.sim import bench, spice
from modalvref.sizing import study

LOGS = np.arange(study.SWEEP[0], study.SWEEP[1] + study.SWEEP[2] / 2, study.SWEEP[2])
CANDIDATE = study.Candidate((0.42, 0.35, 3), (1.0, 2.0), 2, 2.5, 0.5)


def sweep(ratio):
    """a sweep of the core with the given return ratio along the sweep and plausible nodes"""
    size = len(LOGS)
    return {"T": np.asarray(ratio, dtype=float), "I6": 10 ** LOGS, "P": np.full(size, 0.35),
            "N": np.full(size, 0.5), "R": np.full(size, 0.75), "S": np.full(size, 0.62)}


def line(start, stop):
    return np.linspace(start, stop, len(LOGS))


# crossings of the broken loop

def test_single_falling_crossing_is_clean():
    found = study.crossing(LOGS, sweep(line(0.5, 1.5)))
    assert found.clean and found.count == 1
    assert math.log10(found.current) == pytest.approx(np.interp(1.0, line(0.5, 1.5), LOGS))


def test_two_crossings_are_not_clean():
    ratio = 1 - 0.5 * np.cos(line(0, 2 * math.pi))
    found = study.crossing(LOGS, sweep(ratio))
    assert not found.clean and found.count == 2


def test_rising_crossing_is_not_clean():
    found = study.crossing(LOGS, sweep(line(1.5, 0.5)))
    assert not found.clean and "dT/dI > 0" in found.note


def test_touch_without_crossing_is_no_crossing():
    ratio = line(0.5, 1.0)
    ratio[-1] = 1.0
    ratio = np.concatenate([ratio, ratio[::-1]])[: len(LOGS)]
    found = study.crossing(LOGS, sweep(ratio))
    assert not found.clean and found.count == 0


def test_no_crossing_in_the_sweep():
    found = study.crossing(LOGS, sweep(line(0.2, 0.9)))
    assert not found.clean and found.count == 0


# reading a run

def write_core(folder, count, change=None):
    folder.mkdir(parents=True, exist_ok=True)
    for temp in study.TEMPERATURES:
        rows = []
        for log in LOGS:
            values = [log] + [1.0, 1e-7, 0.35, 0.5, 0.75, 0.62] * count
            rows.append("  ".join(f"{value:.8e}" for value in values))
        text = "\n".join(rows) + "\n"
        if change and temp == study.TEMPERATURES[-1]:
            text = change(text)
        (folder / f"core_t{temp}.txt").write_text(text)


def test_core_run_is_read(tmp_path):
    write_core(tmp_path, 2)
    logs, found = study.read_core(tmp_path, 2)
    assert logs == pytest.approx(LOGS)
    assert found[1]["P"].shape == (len(study.TEMPERATURES), len(LOGS))


@pytest.mark.parametrize("change", [
    lambda text: text.replace("3.50000000e-01", "nan", 1),
    lambda text: text.replace("3.50000000e-01", "0.35x", 1),
    lambda text: "\n".join(text.splitlines()[:-1]) + "\n",
    lambda text: text.replace("  6.20000000e-01\n", "\n", 1),
])
def test_garbled_core_run_fails(tmp_path, change):
    write_core(tmp_path, 2, change)
    with pytest.raises((study.StudyError, spice.SpiceError)):
        study.read_core(tmp_path, 2)


def test_missing_core_run_fails(tmp_path):
    write_core(tmp_path, 2)
    (tmp_path / "core_t50.txt").unlink()
    with pytest.raises(spice.SpiceError):
        study.read_core(tmp_path, 2)


def test_wrong_candidate_count_fails(tmp_path):
    write_core(tmp_path, 2)
    with pytest.raises(study.StudyError):
        study.read_core(tmp_path, 3)


# choice of m

def judged(curves, margins=None):
    """a result whose VREF at every corner and temperature is curves[corner](temp, m)"""
    result = study.Result(CANDIDATE)
    for corner, curve in curves.items():
        for temp in study.TEMPERATURES:
            nodes = {"I6": 2.5e-7, "P": 0.35, "N": 0.5, "R": 0.75, "S": 0.62}
            point = study.Crossing(2.5e-7, nodes, 1, True, "")
            point.vrefs = np.array([curve(temp, m) for m in study.M_STEPS])
            result.points[corner, 1.8, temp] = point
    return result


class FlatKit:
    """margins of 100 mV at every point"""

    def mos(self, device, w, l, stack=1):
        return self

    def vdsat(self, current, corner, temp):
        return 0.1 if current else 0.0


def tilt(slope, best):
    # VREF tilts with temperature in proportion to the distance of m from best
    return lambda temp, m: 1.1 + slope * (m - best) * temp * 1e-4


@pytest.mark.parametrize("order", [1, -1])
def test_m_with_the_smallest_worst_corner(order):
    curves = dict(list({"tt": tilt(1.0, 5.0), "ss": tilt(2.0, 6.0)}.items())[::order])
    result = study.judge(judged(curves), FlatKit())
    # the worst of the two tilts is least where 1.0 (m - 5) = -2.0 (m - 6), at m = 5.7 on the 0.1 grid
    assert result.m == pytest.approx(5.7)
    assert result.worst == pytest.approx(max(abs(5.7 - 5.0) * 1e-2, abs(5.7 - 6.0) * 2e-2), rel=1e-6)
    assert result.where[0] == "tt"


def test_window_bounds_m():
    # m under 8 leaves VREF below 1.0 V
    result = study.judge(judged({"tt": lambda temp, m: 0.9 + (m - 7.0) * 0.1 + temp * 1e-6}), FlatKit())
    assert result.m >= 8.0 - 1e-9


def test_vref_outside_the_window_at_every_m_fails():
    result = study.judge(judged({"tt": lambda temp, m: 1.4}), FlatKit())
    assert result.m is None and any("1.0 V to 1.3 V" in text for text in result.failures)


def test_short_margin_is_a_failure():
    class ShortKit(FlatKit):
        def vdsat(self, current, corner, temp):
            return 0.31

    result = study.judge(judged({"tt": tilt(1.0, 5.0)}), ShortKit())
    assert not result.kept and any("H-M2" in text for text in result.failures)
    assert result.m == pytest.approx(5.0)


def test_unclean_crossing_leaves_no_m():
    result = judged({"tt": tilt(1.0, 5.0)})
    result.points["tt", 1.8, 50].clean = False
    result.points["tt", 1.8, 50].note = "2 crossings"
    study.judge(result, FlatKit())
    assert result.m is None and not result.kept


def test_supply_budget_is_a_failure():
    result = judged({"tt": tilt(1.0, 5.0)})
    result.points["tt", 1.8, 100].current = 0.8e-6
    study.judge(result, FlatKit())
    assert any("supply budget" in text for text in result.failures)


def test_margins_use_the_tables():
    kit = tables.load()
    found = study.margins(CANDIDATE, kit, "tt", 27.0, 2.5e-7, {"R": 0.77, "N": 0.5, "P": 0.39})
    assert 0.0 < found["H-M3"] < 0.27 and 0.0 < found["H-M2"] < 0.39


# second simulations of the study bench

@pytest.fixture(scope="module")
def committed(sizing, tmp_path_factory):
    folder = tmp_path_factory.mktemp("study")
    devices = sizing.devices
    unit, follower = devices["M1"].unit, devices["M8"].unit
    candidate = study.Candidate((unit.w, unit.l, unit.stack), (devices["M3"].unit.w, devices["M3"].unit.l),
                                devices["M1"].count, devices["M2"].count / devices["M1"].count,
                                devices["M4"].count / devices["M3"].count,
                                follower=(follower.w, follower.l, follower.stack), m8=devices["M8"].count)
    assert devices["M3"].count == study.SINK_UNITS
    result = study.simulate([candidate], corners=("tt",), folder=folder / "study", jobs=1)[0]
    return candidate, result, folder


def test_study_bench_against_the_closed_loop(sizing, committed):
    # the study's PMOS mirror is ideal, so the closed loop at 30 C differs only by the mirror's own errors
    _, result, folder = committed
    point = result.points["tt", 1.8, 30]
    m = sizing.count("M5") / sizing.count("M3")
    figures = bench.run("core_op", folder / "core_op", "tt", 30.0, 1.8, ["vref", "i_core_ua"])
    assert point.clean
    assert point.current * 1e6 == pytest.approx(figures["i_core_ua"], rel=0.05)
    assert point.vrefs[study.M_STEPS.index(m)] == pytest.approx(figures["vref"], abs=5e-3)


def test_swept_m_against_a_follower_of_whole_units(committed):
    candidate, result, folder = committed
    point = result.points["tt", 1.8, 30]
    nodes = point.nodes
    sink_w, sink_l = candidate.sink
    lines = ["* one follower of 50 units of M5", study.mixed.header("tt", "tt", 30, 1.8, folder / "models").rstrip(),
             f"vn N 0 {nodes['N']:.9g}", f"vp P 0 {nodes['P']:.9g}", "vvdd VDD 0 1.8",
             f"i12 VDD V {10 * nodes['I6']:.9g}",
             f"xm5 X N 0 0 {study.NFET} w={sink_w:g} l={sink_l:g} m=50 mult=50",
             f"xm7 V X 0 0 {study.NFET} w={study.SHUNT[0]:g} l={study.SHUNT[1]:g} m={study.SHUNT[2]} mult={study.SHUNT[2]}"]
    lines += study._chain("m8", "X", "P", "V", "V", candidate.m8_unit, candidate.m8)
    lines += [".control", "option temp=30", "op", "let vref = v(V)", "print vref", ".endc", ".end"]
    log = spice.run("\n".join(lines) + "\n", folder / "whole", "whole")
    assert spice.values(log)["vref"] == pytest.approx(point.vrefs[study.M_STEPS.index(5.0)], abs=0.1e-3)


# ranking and causes

def summary(worst, current=0.5e-6, kept=False, name=0):
    candidate = study.Candidate((0.42, 0.35, 3), (1.0, 2.0), 2, 2.5 + name, 0.5)
    return study.Summary(candidate, kept, True, 5.0, worst, ("tt", 1.8), {("tt", 1.8): worst},
                         {"H-M3": 0.06 if kept else 0.01, "H-M2": 0.1}, (current / 2, current), [])


@pytest.mark.parametrize("order", [1, -1])
def test_ranking_by_tier_then_drift(order):
    items = [summary(4e-3, name=0), summary(9e-3, kept=True, name=1), summary(2e-3, current=0.8e-6, name=2),
             summary(3e-3, name=3), summary(math.inf, name=4)][::order]
    found = study.ranked(items)
    assert [item.candidate.n - 2.5 for item in found] == [1, 3, 0, 2]
    assert [study.tier(item) for item in found] == [0, 1, 1, 2]


def test_supply_budget_just_inside_and_outside():
    limit = study.SUPPLY_LIMIT / study.SUPPLY_BUDGET
    assert study.tier(summary(1e-3, current=0.99 * limit)) == 1
    assert study.tier(summary(1e-3, current=1.01 * limit)) == 2


def test_causes_of_the_span():
    temps = np.array(study.TEMPERATURES, dtype=float)
    typical = 1.1 + 1e-4 * (temps - 50) ** 2 / 50
    pnp = 2e-5 * temps
    mos = -5e-5 * temps
    curves = {"tt": {"whole": typical, "mos": typical, "pnp": typical},
              "ss": {"whole": typical + pnp + mos, "mos": typical + mos, "pnp": typical + pnp}}
    found = study.causes(curves)
    assert found["tt"]["pnp"] == pytest.approx(0) and found["tt"]["span"] == pytest.approx(np.ptp(typical))
    assert found["ss"]["pnp"] == pytest.approx(2e-3)
    assert found["ss"]["mos"] == pytest.approx(5e-3)
    assert found["ss"]["rest"] == pytest.approx(0, abs=1e-12)
    assert found["ss"]["curvature"] == pytest.approx(np.ptp(typical))
