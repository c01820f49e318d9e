import math
import re
import shutil
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest
from scipy.optimize import brentq

from modalvref.sim import bench, spice
from modalvref.sizing import follower, loop

FREQUENCY = np.logspace(3, 9, 301)


# second-order loop

def test_damping_of_0p4_by_hand():
    assert follower.phase_margin(0.4) == pytest.approx(43.12, abs=0.01)
    assert follower.overshoot(0.4) == pytest.approx(25.38, abs=0.01)
    assert follower.damping(43.1176) == pytest.approx(0.4, abs=1e-4)


@pytest.mark.parametrize("zeta", [0.05, 0.2, 0.4, 0.6, 0.9, 0.999, 1.5, 4.0])
def test_damping_round_trips(zeta):
    assert follower.damping(follower.phase_margin(zeta)) == pytest.approx(zeta, rel=1e-9)


def test_overshoot_edges():
    assert follower.overshoot(1.0) == 0.0
    assert 0 < follower.overshoot(0.999) < 1e-26
    assert follower.overshoot(0.0) == pytest.approx(100.0)
    assert follower.overshoot(-0.1) > 100.0
    assert follower.damping(90.0) == math.inf and follower.overshoot(follower.damping(90.0)) == 0.0
    assert 10 < follower.damping(89.9) < math.inf
    assert follower.damping(-10.0) < 0


def test_double_injection_formula_by_hand():
    # a unilateral loop with gain gm and impedances z1 on the driving side and z2 on the gate side
    gm, z1, z2 = 2e-3, 50e3 - 20e3j, 30e3 + 10e3j
    tv = z1 * (gm + 1 / z2)
    ti = z2 * (gm + 1 / z1)
    assert follower.loop_gain(tv, ti) == pytest.approx(gm * z1 * z2 / (z1 + z2), rel=1e-12)


# the bench's data

def table(path, gain, frequency=FREQUENCY, off=None):
    """a data file as the follower bench writes it, with ratios of both injections that give the loop gain"""
    gain = np.asarray(gain, complex)
    ti = np.full(gain.shape, 3.0 - 40.0j)
    tv = (1 + gain * (ti + 2)) / (ti - gain)
    vm = -1 / (1 + tv)
    isense = 1 / (1 + ti)
    run = np.full(gain.shape, 1e4 + 0j)
    vectors = [vm + 1, vm, 1e-12 * vm, 1e-12 * vm, run, run, isense - 1, isense]
    for index, error in (off or {}).items():
        vectors[index] = vectors[index] + error
    rows = [" ".join(f"{f:.10e} {v.real:.10e} {v.imag:.10e}" for v in (vector[row] for vector in vectors))
            for row, f in enumerate(frequency)]
    path.write_text("\n".join(rows) + "\n")
    return path


def word(row, index, value):
    words = row.split()
    words[index] = value
    return " ".join(words)


def two_poles(gain=100.0, first=1e5, second=3e6, frequency=FREQUENCY):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def test_two_pole_table_by_hand(tmp_path):
    found = follower.figures(table(tmp_path / "follower.txt", two_poles()))

    # |T| = 1 where (1 + x^2)(1 + (x / 30)^2) = 100^2, with x the frequency over the first pole
    squared = (-(1 + 900) + math.sqrt((1 + 900) ** 2 - 4 * (1 - 1e4) * 900)) / 2
    x = math.sqrt(squared)
    assert found.frequency == pytest.approx(1e5 * x, rel=2e-3)
    assert found.phase_margin == pytest.approx(180 - math.degrees(math.atan(x) + math.atan(x / 30)), abs=0.2)
    assert found.low_gain == pytest.approx(100.0, rel=1e-3)


def test_right_half_plane_pair_of_the_broken_loop(tmp_path):
    # the pair turns the phase up through -180 degrees at |T| far above 1, so the crossing sits at +191 degrees
    def gain(frequency):
        s = 2j * np.pi * np.asarray(frequency)
        pair = (2 * np.pi * 1e4) ** 2 / (s ** 2 - 2 * 0.05 * 2 * np.pi * 1e4 * s + (2 * np.pi * 1e4) ** 2)
        return 3333 * pair * (1 + s / (2 * np.pi * 1e5)) / (1 + s / (2 * np.pi * 3e5))

    found = follower.figures(table(tmp_path / "follower.txt", gain(FREQUENCY)))
    unity = brentq(lambda f: abs(gain(f)) - 1, 1e5, 1e8)
    assert found.frequency == pytest.approx(unity, rel=2e-3)
    assert found.phase_margin == pytest.approx(180 + np.angle(gain(unity), deg=True), abs=0.2)
    assert 5 < found.phase_margin < 20
    passage, = found.passages
    axis = brentq(lambda f: gain(f).imag, 1.01e4, 1e5)
    assert gain(axis).real < -1e3
    assert passage.counterclockwise and passage.frequency == pytest.approx(axis, rel=0.01)
    assert passage.magnitude == pytest.approx(abs(gain(axis)), rel=0.05)


def test_loop_without_a_crossing_fails(tmp_path):
    with pytest.raises(follower.FollowerError, match=re.escape("no crossing, |T| stays above 1")):
        follower.figures(table(tmp_path / "follower.txt", two_poles(gain=1e7, first=1e8, second=1e9)))
    with pytest.raises(follower.FollowerError, match=re.escape("no crossing, |T| stays below 1")):
        follower.figures(table(tmp_path / "follower.txt", two_poles(gain=0.9)))


def test_loop_with_two_crossings_fails(tmp_path):
    # a resonance lifts |T| back over 1 after the first crossing
    peak = 1 / (1 - (FREQUENCY / 3e6) ** 2 + 1j * 0.02 * FREQUENCY / 3e6)
    with pytest.raises(follower.FollowerError, match="3 crossings"):
        follower.figures(table(tmp_path / "follower.txt", 20 / (1 + 1j * FREQUENCY / 3e4) * peak))


def test_loop_with_only_a_rising_crossing_fails(tmp_path):
    with pytest.raises(follower.FollowerError, match="one rising crossing"):
        follower.figures(table(tmp_path / "follower.txt", 0.5 * (1 + 1j * FREQUENCY / 1e5)))


def test_positive_feedback_at_low_frequency_fails(tmp_path):
    with pytest.raises(follower.FollowerError, match="not negative feedback"):
        follower.figures(table(tmp_path / "follower.txt", -two_poles()))


def test_missing_table_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="wrote no"):
        follower.figures(tmp_path / "follower.txt")


@pytest.mark.parametrize("change, message", [
    (lambda rows: rows[:5] + ["1.0e+05 garbled"] + rows[6:], "not a row of numbers"),
    (lambda rows: rows[:5] + [rows[5] + " 1.0"] + rows[6:], "ragged"),
    (lambda rows: [" ".join(row.split()[:21]) for row in rows], "21 columns, expected 24"),
    (lambda rows: rows[:5] + [word(rows[5], 4, "nan")] + rows[6:], "not finite"),
    (lambda rows: [], "empty"),
    (lambda rows: rows[::-1], "not positive and rising"),
    (lambda rows: rows[:5] + [word(rows[5], 6, "2.0e+03")] + rows[6:], "not the same"),
])
def test_garbled_table_fails(tmp_path, change, message):
    path = table(tmp_path / "follower.txt", two_poles())
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(spice.SpiceError, match=message):
        follower.figures(path)


@pytest.mark.parametrize("points, passes", [(240, True), (239, False)])
def test_points_per_decade_edge(tmp_path, points, passes):
    frequency = np.logspace(3, 9, points)
    path = table(tmp_path / "follower.txt", two_poles(frequency=frequency), frequency)
    if passes:
        follower.figures(path)
    else:
        with pytest.raises(follower.FollowerError, match="40 a decade"):
            follower.figures(path)


@pytest.mark.parametrize("index, name", [
    (0, "the voltage injection"), (6, "the current injection"), (3, "voltage-injection run's current source"),
    (5, "current-injection run's voltage source"),
])
@pytest.mark.parametrize("error, passes", [(0.5e-6, True), (2e-6, False)])
def test_injection_that_did_not_take_fails(tmp_path, index, name, error, passes):
    # the voltages of the current-injection run stand at 1e4 in the table, and their tolerance scales with them
    error = error * 1e4 if index == 5 else error
    path = table(tmp_path / "follower.txt", two_poles(), off={index: error})
    if passes:
        follower.figures(path)
    else:
        with pytest.raises(follower.FollowerError, match=name):
            follower.figures(path)


def test_run_that_is_not_live_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name="run", timeout=900: "vref_op = 0.012\nx_op = 0\n"
                                                                                   "live = 0\n")
    with pytest.raises(follower.FollowerError, match="VREF rests at 0.012 V, outside the live window"):
        follower.measure(tmp_path)


def test_run_without_its_figures_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name="run", timeout=900: "vref_op = 1.03\nlive = 1\n")
    with pytest.raises(spice.SpiceError, match="printed no value of x_op"):
        follower.measure(tmp_path)


def test_stale_table_does_not_stand_in_for_a_run(tmp_path, monkeypatch):
    place = tmp_path / "tt_27_1.8_10p"
    place.mkdir()
    table(place / "follower.txt", two_poles())
    monkeypatch.setattr(spice, "run", lambda deck, folder, name="run", timeout=900: "vref_op = 1.03\nx_op = 0.6\n"
                                                                                   "live = 1\n")
    with pytest.raises(spice.SpiceError, match="wrote no"):
        follower.measure(tmp_path)


def test_main_reports_a_failed_run(tmp_path, monkeypatch, capsys):
    def failed(deck, folder, name="run", timeout=900):
        raise spice.SpiceError("ngspice is not installed")
    monkeypatch.setattr(spice, "run", failed)
    assert follower.main(["--folder", str(tmp_path), "--cload", "1p"]) == 1
    assert "not installed" in capsys.readouterr().out


# the broken copy

def cell(text, name):
    return text[text.index(f".subckt {name} "):text.index(f".ends {name}")].splitlines()


def test_broken_copy_moves_the_gate_of_m7(tmp_path):
    committed = (bench.NETLISTS / "vref_bandgap.spice").read_text()
    text = (loop.broken(bench.NETLISTS, tmp_path, loop.AT_M7) / "vref_bandgap.spice").read_text()
    assert (bench.NETLISTS / "vref_bandgap.spice").read_text() == committed
    assert text.startswith(committed)
    lines = cell(text, "vref_bandgap_follower")
    assert lines[0] == ".subckt vref_bandgap_follower VDD VSS VREF IBIAS VDD_START VSS_START X XM7"

    # only the gate of M7 moves; M5 and M8 still drive X, and CC stays on X
    before, after = cell(committed, "vref_bandgap")[1:], lines[1:]
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert len(before) == len(after) and len(changed) == 1
    assert changed[0][1].split() == ["xm7", "VREF", "XM7", *changed[0][0].split()[3:]]
    on_x = sorted(line.split()[0] for line in after if "X" in line.split()[1:5])
    assert [name for name in on_x if name.startswith("xm")] == ["xm5", "xm8"]
    assert [name for name in on_x if name.startswith("xcc")] == [f"xcc_{index}" for index in range(3)]


def source(tmp_path, old=None, new=""):
    folder = tmp_path / "netlists"
    folder.mkdir()
    text = (bench.NETLISTS / "vref_bandgap.spice").read_text()
    if old is not None:
        assert text.count(old) == 1
        text = text.replace(old, new)
    (folder / "vref_bandgap.spice").write_text(text)
    shutil.copy(bench.NETLISTS / "vref_pnp_array.spice", folder)
    return folder


def test_broken_copy_of_stacked_m7_and_m4(tmp_path):
    stack = ("xm7_0_0 m7_0_1 X VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5\n"
             "xm7_0_1 VREF X m7_0_1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5\n")
    folder = source(tmp_path, "xm7 VREF X VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 mult=2\n", stack)
    text = folder.joinpath("vref_bandgap.spice").read_text()
    folder.joinpath("vref_bandgap.spice").write_text(text.replace("xm4 P N VSS VSS ", "xm4_0_0 P N VSS VSS "))

    # the follower bench reads no device by name, so M4 may be a chain
    lines = cell((loop.broken(folder, tmp_path / "copy", loop.AT_M7) / "vref_bandgap.spice").read_text(),
                 "vref_bandgap_follower")
    assert [line.split()[:3] for line in lines if line.startswith("xm7")] == [
        ["xm7_0_0", "m7_0_1", "XM7"], ["xm7_0_1", "VREF", "XM7"]]
    with pytest.raises(spice.SpiceError, match="single device xm4"):
        loop.broken(folder, tmp_path / "copy_m1", loop.AT_M1)


def test_broken_copy_with_a_compensation_capacitor(tmp_path):
    folder = source(tmp_path, ".ends vref_bandgap\n",
                    "xcc_0 VREF X sky130_fd_pr__cap_mim_m3_1 w=30 l=30\n.ends vref_bandgap\n")
    lines = cell((loop.broken(folder, tmp_path / "copy", loop.AT_M7) / "vref_bandgap.spice").read_text(),
                 "vref_bandgap_follower")
    assert "xcc_0 VREF X sky130_fd_pr__cap_mim_m3_1 w=30 l=30" in lines
    assert "xm7 VREF XM7 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 mult=2" in lines


@pytest.mark.parametrize("old, new, message", [
    ("xm7 VREF X VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 mult=2\n", "", "no M7 line in vref_bandgap"),
    ("xm7 VREF X VSS VSS ", "xm7 VREF N VSS VSS ", "no M7 line of vref_bandgap has its gate on X"),
    ("xm5 X N VSS VSS ", "xm5 XM7 N VSS VSS ", "XM7 or X is already a pin or node"),
])
def test_broken_copy_refuses_a_netlist_it_cannot_break(tmp_path, old, new, message):
    with pytest.raises(spice.SpiceError, match=message):
        loop.broken(source(tmp_path, old, new), tmp_path / "copy", loop.AT_M7)


# a stand-in loop of known gain, two poles through VCCS and RC stages, with the gate side's own R and C
# inside the shunt so that both sides of the break load it

GM7, GM8 = 14.5e-6, 10e-6
RX, CX, RG, CG, RREF, CLOAD = 20e6, 1e-12, 10e6, 0.5e-12, 1e6, 1e-12

STANDIN = f"""* stand-in for vref_bandgap with a two-pole follower loop of known gain
.subckt standin_shunt d g s b
gshunt d s g t {GM7}
vt t s 0.6
rg g s {RG}
cg g s {CG}
.ends standin_shunt
.subckt standin_follower d g s b
gfollow s d s g {GM8}
.ends standin_follower
.subckt vref_bandgap VDD VSS VREF IBIAS VDD_START VSS_START
vp P VSS 0.5
xm8 X P VREF VREF standin_follower
xm7 VREF X VSS VSS standin_shunt
rx X VSS {RX}
cx X VSS {CX}
i5 X VSS 4.91u
i12 VDD VREF 6u
rref VREF VSS {RREF}
ribias IBIAS VSS 1e6
.ends vref_bandgap
"""


def standin_gain(frequency):
    s = 2j * np.pi * np.asarray(frequency)
    through = GM7 * GM8 / (1 / RREF + GM8 + s * CLOAD)
    return through / (1 / RX + s * CX + 1 / RG + s * CG)


def test_double_injection_on_a_stand_in_of_known_gain(tmp_path):
    folder = tmp_path / "netlists"
    folder.mkdir()
    (folder / "vref_bandgap.spice").write_text(STANDIN)
    shutil.copy(bench.NETLISTS / "vref_pnp_array.spice", folder)
    found = follower.measure(tmp_path / "follower", cload="1p", netlists=folder)
    assert found.vref == pytest.approx(1.0, abs=1e-6) and found.x == pytest.approx(0.6, abs=1e-6)

    fine = np.logspace(3, 9, 6001)
    exact = follower.margin(fine, standin_gain(fine))
    assert found.phase_margin == pytest.approx(exact.phase_margin, abs=0.5)
    assert found.frequency == pytest.approx(exact.frequency, rel=0.01)
    assert exact.phase_margin == pytest.approx(57.2, abs=0.1)

    # the plain voltage ratio misses by far, because the gate side is not of high impedance against X
    frequency, tv, ti = follower.read(tmp_path / "follower" / "tt_27_1.8_1p" / "follower.txt")
    assert np.abs(follower.loop_gain(tv, ti) / standin_gain(frequency) - 1).max() < 1e-3
    assert follower.margin(frequency, tv).phase_margin - exact.phase_margin > 15


# the committed schematic

@pytest.fixture(scope="module")
def committed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("follower")
    with ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(lambda cload: follower.measure(folder, cload=cload), ("10p", "1p")))


def test_committed_schematic_at_tt_27c(committed):
    for found in committed:
        assert 0.5 <= found.vref <= 1.2
        assert all(math.isfinite(value) for value in (found.frequency, found.phase_margin, found.damping,
                                                       found.overshoot))
