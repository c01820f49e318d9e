import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from modalvref import ROOT
from modalvref.sim import bench, spice, step

DUT = "xdut VDD 0 VREF IBIAS VDD_START VSS_START vref_bandgap"
CORE_NODES = ("N", "P", "R", "S", "X", "G6", "G")

# synthetic runs on the bench's own timing, a 2 ns grid with the load drawn at 5 us and released at 25 us
GRID = 2e-9
DRAWN, RELEASED, POINTS = 2500, 12500, 22501


def decrement(zeta):
    return math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


def ringing(ratio, amplitude=100e-6, period=200e-9):
    """a damped second-order ring that dips first by amplitude, each extreme ratio times the one before; it is
    delayed so that every extreme falls on the grid"""
    turn = 2 * math.pi / period
    decay = -math.log(ratio) * turn / math.pi
    first = math.atan(turn / decay) / turn
    delay = first - math.floor(first / GRID) * GRID
    scale = amplitude / (math.exp(-decay * first) * math.sin(turn * first))
    return lambda tau: -scale * np.exp(-decay * (tau + delay)) * np.sin(turn * (tau + delay))


def wave(on, off, levels=(1.1, 1.0998, 1.1), current=0.2e-6):
    """VREF at levels before, during and after the load, with the response on of the load drawn and the mirror
    image of off after its release"""
    time = np.arange(POINTS) * GRID
    load = np.zeros(POINTS)
    load[DRAWN:RELEASED] = current
    vref = np.full(POINTS, levels[0])
    vref[DRAWN:RELEASED] = levels[1] + on(time[DRAWN:RELEASED] - time[DRAWN])
    vref[RELEASED:] = levels[2] - off(time[RELEASED:] - time[RELEASED])
    return step.Wave(time, vref, load)


def write(path, wave):
    rows = "".join(f" {t:.10e}  {v:.10e}  {i:.10e}\n" for t, v, i in zip(wave.time, wave.vref, wave.load))
    path.write_text(" time              v(VREF)           i(vload)\n" + rows)
    return path


def finite(found):
    return all(math.isfinite(value) for value in found.values())


# overshoot and ring of a second-order response

@pytest.mark.parametrize("zeta", [0.3, 0.5])
def test_second_order_response_on_both_edges(zeta):
    ratio = decrement(zeta)
    found = step.figures(wave(ringing(ratio), ringing(ratio)))
    for name in ("overshoot_on_pct", "overshoot_off_pct", "ring_on_pct", "ring_off_pct", "overshoot_pct", "ring_pct"):
        assert found[name] == pytest.approx(100 * ratio, abs=1.0), name
    assert found["rout_ohm"] == pytest.approx(1000.0, rel=1e-6)
    assert found["peak_on_uv"] == pytest.approx(100.0, rel=1e-6)
    assert found["peak_off_uv"] == pytest.approx(100.0, rel=1e-6)


@pytest.mark.parametrize("percent", [24.9, 25.1])
def test_overshoot_just_either_side_of_the_row(percent):
    found = step.figures(wave(ringing(percent / 100), ringing(percent / 100)))
    assert found["overshoot_pct"] == pytest.approx(percent, abs=1e-6)
    assert (found["overshoot_pct"] <= 25.0) is (percent < 25.0)


@pytest.mark.parametrize("on, off", [(0.3, 0.1), (0.1, 0.3)])
def test_the_larger_overshoot_and_ring_of_the_two_edges(on, off):
    found = step.figures(wave(ringing(on), ringing(off)))
    assert found["overshoot_on_pct"] == pytest.approx(100 * on, abs=1e-6)
    assert found["overshoot_off_pct"] == pytest.approx(100 * off, abs=1e-6)
    assert found["overshoot_pct"] == pytest.approx(30.0, abs=1e-6)
    assert found["ring_pct"] == pytest.approx(30.0, abs=1e-6)


def test_ring_riding_on_a_slow_tail():
    # a tail of 1 us keeps VREF below its settled value, so overshoot reads 0 while the ring decays by 26%
    ring = ringing(0.26, period=100e-9)
    response = lambda tau: ring(tau) - 30e-6 * np.exp(-tau / 1e-6)
    found = step.figures(wave(response, response))
    assert found["overshoot_pct"] < 0.01
    assert found["ring_pct"] == pytest.approx(26.0, abs=2.0)
    assert found["ring_pct"] > 24.0


def test_a_response_that_does_not_turn_back_has_no_ring():
    response = lambda tau: -100e-6 * np.exp(-tau / 0.2e-6)
    found = step.figures(wave(response, response))
    assert found["ring_pct"] == 0.0 and found["overshoot_pct"] < 1e-6
    assert found["peak_on_uv"] == pytest.approx(100.0, rel=1e-6)


def test_a_response_without_a_first_peak_has_no_overshoot():
    # VREF moves straight to its settled value, so no first peak lies past it
    found = step.figures(wave(lambda tau: 0 * tau, lambda tau: 0 * tau))
    assert finite(found)
    assert found["overshoot_pct"] == 0.0 and found["ring_pct"] == 0.0
    assert found["rout_ohm"] == pytest.approx(1000.0, rel=1e-6)


def test_an_output_that_never_moves_is_nan():
    found = step.figures(wave(lambda tau: 0 * tau, lambda tau: 0 * tau, levels=(1.1, 1.1, 1.1)))
    assert all(math.isnan(value) for value in found.values())


def test_a_response_still_ringing_at_the_end_is_nan():
    period = 200e-9
    response = lambda tau: -100e-6 * np.exp(-tau / 10e-6) * np.sin(2 * math.pi * tau / period)
    found = step.figures(wave(response, ringing(0.2)))
    assert set(found) == set(step.FIGURES)
    assert all(math.isnan(value) for value in found.values())


def test_a_restless_start_is_nan():
    # VREF still moving by 5 uV ahead of the load
    ring = ringing(0.2)
    steady = wave(ring, ring)
    vref = steady.vref.copy()
    vref[:DRAWN] += 5e-6 * np.sin(2 * math.pi * steady.time[:DRAWN] / 1e-6)
    assert finite(step.figures(steady))
    assert all(math.isnan(value) for value in step.figures(step.Wave(steady.time, vref, steady.load)).values())


@pytest.mark.parametrize("before, live", [(0.4999, False), (0.5003, True), (1.1999, True), (1.2001, False)])
def test_guard_on_the_settled_values(before, live):
    ring = ringing(0.2)
    found = step.figures(wave(ring, ring, levels=(before, before - 0.2e-3, before)))
    assert finite(found) is live
    if not live:
        assert all(math.isnan(value) for value in found.values())


# output resistance

@pytest.mark.parametrize("on, off", [(0.8e-3, 1.1e-3), (1.1e-3, 0.8e-3)])
def test_rout_of_the_worse_edge(on, off):
    # 0.8 mV or 1.1 mV settled change, 4 kOhm or 5.5 kOhm
    ring = ringing(0.2)
    found = step.figures(wave(ring, ring, levels=(1.1, 1.1 - on, 1.1 - on + off)))
    assert found["rout_on_ohm"] == pytest.approx(on / 0.2e-6, rel=1e-6)
    assert found["rout_off_ohm"] == pytest.approx(off / 0.2e-6, rel=1e-6)
    assert found["rout_ohm"] == pytest.approx(5500.0, rel=1e-6)


@pytest.mark.parametrize("levels, sense", [((1.1, 1.1002, 1.1), "on"), ((1.1, 1.0998, 1.0996), "off")])
def test_rout_of_the_wrong_sense_on_one_edge_is_not_hidden(levels, sense):
    ring = ringing(0.2)
    found = step.figures(wave(ring, ring, levels=levels))
    assert found[f"rout_{sense}_ohm"] == pytest.approx(-1000.0, rel=1e-6)
    assert found["rout_ohm"] == pytest.approx(-1000.0, rel=1e-6)


@pytest.mark.parametrize("first, second", [(400.0, 600.0), (600.0, 400.0)])
def test_worst_of_two_positive_figures_is_the_larger(first, second):
    assert step.worst(first, second) == 600.0
    assert step.worst(first, second, positive=True) == 600.0


@pytest.mark.parametrize("first, second, expected", [(600.0, -50.0, -50.0), (-50.0, 600.0, -50.0),
                                                     (0.0, 600.0, 0.0), (600.0, 0.0, 0.0), (-50.0, -80.0, -80.0)])
def test_worst_resistance_that_is_not_positive(first, second, expected):
    assert step.worst(first, second, positive=True) == expected


@pytest.mark.parametrize("first, second", [(math.nan, 600.0), (600.0, math.nan)])
def test_worst_with_nan_is_nan(first, second):
    assert math.isnan(step.worst(first, second)) and math.isnan(step.worst(first, second, positive=True))


def test_step_size_is_measured_from_the_load_current():
    ring = ringing(0.2)
    found = step.figures(wave(ring, ring, current=0.1e-6))
    assert found["rout_ohm"] == pytest.approx(2000.0, rel=1e-6)


# the waveform file

def _good(tmp_path):
    ring = ringing(0.2)
    return write(tmp_path / "rout.txt", wave(ring, ring))


def test_file_of_the_bench_reads_back(tmp_path, capsys):
    assert step.main([str(_good(tmp_path))]) == 0
    printed = spice.values(capsys.readouterr().out)
    assert set(printed) == set(step.FIGURES)
    assert printed["overshoot_pct"] == pytest.approx(20.0, abs=1e-3)


def _lines(path, change):
    lines = path.read_text().splitlines()
    change(lines)
    path.write_text("\n".join(lines) + "\n")


def _flat(lines):
    lines[1:] = [" ".join(line.split()[:2] + ["0"]) for line in lines[1:]]


def _pulses(lines):
    # a second pulse of load at 35 us
    for index in range(17500, 17600):
        words = lines[index].split()
        lines[index] = " ".join(words[:2] + ["0.2e-6"])


GARBLED = {
    "header": (lambda lines: lines.__setitem__(0, "time v(VREF) i(vdd)"), "header"),
    "no header": (lambda lines: lines.pop(0), "header"),
    "non-numeric row": (lambda lines: lines.__setitem__(40, "1e-7 1.1x 0"), "not a row of numbers"),
    "short row": (lambda lines: lines.__setitem__(40, "1e-7 1.1"), "2 values"),
    "long row": (lambda lines: lines.__setitem__(40, "1e-7 1.1 0 0"), "4 values"),
    "nan row": (lambda lines: lines.__setitem__(40, "8e-8 nan 0"), "not finite"),
    "too few points": (lambda lines: lines.__delitem__(slice(50, None)), "49 points"),
    "time repeated": (lambda lines: lines.__setitem__(41, lines[40]), "time does not increase"),
    "no load step": (_flat, "no load step"),
    "two load steps": (_pulses, "4 times"),
    "short run": (lambda lines: lines.__delitem__(slice(13250, None)), "after the load is released"),
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_file_is_refused(tmp_path, capsys, name):
    change, message = GARBLED[name]
    path = _good(tmp_path)
    _lines(path, change)
    with pytest.raises(step.StepError, match=message):
        step.figures(step.read(path))
    assert step.main([str(path)]) != 0
    captured = capsys.readouterr()
    assert captured.out == "" and message in captured.err


def test_missing_file_is_refused(tmp_path, capsys):
    with pytest.raises(step.StepError, match="no waveform file"):
        step.read(tmp_path / "rout.txt")
    assert step.main([str(tmp_path / "rout.txt")]) != 0
    assert "no waveform file" in capsys.readouterr().err


def test_step_error_is_a_spice_error():
    assert issubclass(step.StepError, spice.SpiceError)


def test_post_script_reads_the_run_folder(tmp_path):
    (tmp_path / "good").mkdir()
    _good(tmp_path / "good")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "good"))
    done = subprocess.run([sys.executable, "-m", "modalvref.sim.step"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert set(spice.values(done.stdout)) == set(step.FIGURES)

    (tmp_path / "empty").mkdir()
    environment["SIGNOFF_DIR"] = str(tmp_path / "empty")
    done = subprocess.run([sys.executable, "-m", "modalvref.sim.step"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0 and "no waveform file" in done.stderr and done.stdout == ""


def test_post_script_without_a_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert step.main([]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# the bench through ngspice

def stand_in(tmp_path, lines, params=None, nodes=CORE_NODES):
    """the figures of the bench with the reference replaced by a cell of sources of known behaviour, with the
    core's node names"""
    text = (bench.BENCHES / "rout.sp").read_text()
    assert text.count(DUT) == 1
    cell = [".subckt vref_stand_in VDD VSS VREF IBIAS VDD_START VSS_START", *lines,
            *(f"rheld_{node.lower()} {node} VSS 1g" for node in nodes), ".ends vref_stand_in",
            DUT.replace("vref_bandgap", "vref_stand_in")]
    folder = tmp_path / f"rout_{len(list(tmp_path.glob('rout_*')))}"
    (folder / "benches").mkdir(parents=True)
    (folder / "benches" / "rout.sp").write_text(text.replace(DUT, "\n".join(cell)))
    deck = bench.deck("rout", "tt", 27.0, 1.8, benches=folder / "benches", params=params)
    spice.run(deck, folder / "run", "rout")
    return step.figures(step.read(folder / "run" / "rout.txt"))


# a source resistance with an inductor in series, which rings with the load capacitor
SOURCE = ["bsource SOURCE 0 v={level}", "rsource SOURCE MIDDLE {resistance}", "lsource MIDDLE VREF {inductance}"]


def source(level=1.1, resistance="1k", inductance="10u"):
    return [line.format(level=level, resistance=resistance, inductance=inductance) for line in SOURCE]


def test_bench_reads_a_known_output_resistance(tmp_path):
    # damping 0.5 with 10 pF
    found = stand_in(tmp_path, source())
    assert found["rout_ohm"] == pytest.approx(1000.0, rel=1e-3)
    assert found["rout_on_ohm"] == pytest.approx(found["rout_off_ohm"], rel=1e-3)
    assert found["overshoot_pct"] == pytest.approx(100 * decrement(0.5), abs=1.0)


def test_bench_of_a_dead_reference_is_nan(tmp_path):
    found = stand_in(tmp_path, source(level=0))
    assert all(math.isnan(value) for value in found.values())


def test_bench_load_capacitance_is_set_by_the_row(tmp_path):
    # 10 kOhm and 1 mH: damping 0.5 with the bench's own 10 pF, 0.5 sqrt(0.1) with the row's 1 pF
    network = source(resistance="10k", inductance="1m")
    default = stand_in(tmp_path, network)
    light = stand_in(tmp_path, network, params={"cload": "1p"})
    assert default["overshoot_pct"] == pytest.approx(100 * decrement(0.5), abs=0.5)
    assert light["overshoot_pct"] == pytest.approx(100 * decrement(0.5 * math.sqrt(0.1)), abs=0.5)
    assert default["rout_ohm"] == pytest.approx(1e4, rel=1e-3) and light["rout_ohm"] == pytest.approx(1e4, rel=1e-3)


def test_bench_with_a_node_set_on_a_missing_node_does_not_run(tmp_path):
    with pytest.raises(spice.SpiceError, match="xdut.g6"):
        stand_in(tmp_path, source(), nodes=("N", "P", "R", "S", "X", "G"))


def test_bench_on_the_schematic(tmp_path):
    # the follower has no compensation yet, so its overshoot is not held to the row here
    bench.run("rout", tmp_path, "tt", 27.0, 1.8)
    found = step.figures(step.read(tmp_path / "rout.txt"))
    assert finite(found), found
    assert found["rout_ohm"] > 0


def test_bench_resistance_against_two_operating_points(tmp_path):
    # the settled change of the transient against the .dc change of the same 0.2 uA, at tt, 27 C and 1.8 V
    found = bench.run("rout", tmp_path / "rout", "tt", 27.0, 1.8)
    figures = step.figures(step.read(tmp_path / "rout" / "rout.txt"))
    held = bench.run("rout_dc", tmp_path / "dc", "tt", 27.0, 1.8, figures=("rout_dc_ohm",),
                     benches=Path(__file__).parent / "cases" / "benches")
    assert not found
    assert held["rout_dc_ohm"] > 0
    assert figures["rout_on_ohm"] == pytest.approx(held["rout_dc_ohm"], rel=0.01)
    assert figures["rout_off_ohm"] == pytest.approx(held["rout_dc_ohm"], rel=0.01)
