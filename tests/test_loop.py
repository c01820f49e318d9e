from pathlib import Path

import numpy as np
import pytest

from modalvref import bench, loop, spice

CASES = Path(__file__).parent / "cases" / "loop"
LOGS = np.linspace(np.log10(2e-9), np.log10(4e-6), 100)
CENTRE = 60


def write(path, ratio, p=0.38, vdsat4=0.047, n=0.5, vref=1.09, logs=LOGS):
    """a table as the loop bench's wrdata leaves it, the scale log10 Ix before each vector"""
    columns = [np.broadcast_to(np.asarray(value, float), logs.shape) for value in (10 ** logs, ratio, p, vdsat4, n, vref)]
    rows = []
    for index, scale in enumerate(logs):
        rows.append(" ".join(f"{scale:.10e} {column[index]:.10e}" for column in columns))
    path.write_text("\n".join(rows) + "\n")
    return path


def judged(tmp_path, ratio, **nodes):
    return loop.judge("tt", 27.0, loop.sweep(write(tmp_path / "loop.txt", ratio, **nodes)))


def falling(exponent=0.5):
    return 10 ** (exponent * (LOGS[CENTRE] + 0.03 - LOGS))


def test_clean_falling_crossing_passes(tmp_path):
    point = judged(tmp_path, falling())
    assert point.passes, point.verdict
    assert (point.count, point.sense) == (1, "falling")
    assert point.current == pytest.approx(10 ** (LOGS[CENTRE] + 0.03), rel=1e-3)
    assert point.headroom == pytest.approx(0.333)
    assert point.slope == pytest.approx(0.5, rel=0.02)


def test_point_exactly_at_one_counts_once(tmp_path):
    ratio = 1 - (LOGS - LOGS[CENTRE])
    assert ratio[CENTRE] == 1.0
    point = judged(tmp_path, ratio)
    assert (point.count, point.sense, point.touches) == (1, "falling", ())
    assert point.current == pytest.approx(10 ** LOGS[CENTRE])


def test_two_crossings_fail(tmp_path):
    point = judged(tmp_path, 0.5 + (LOGS - LOGS[CENTRE]) ** 2)
    assert point.count == 2 and point.sense == "falling, rising"
    assert not point.passes


def test_touch_without_crossing_is_reported_and_fails(tmp_path):
    ratio = 1 + (LOGS - LOGS[CENTRE]) ** 2
    assert ratio[CENTRE] == 1.0
    point = judged(tmp_path, ratio)
    assert point.count == 0
    assert point.touches == pytest.approx((10 ** LOGS[CENTRE],))
    assert "touches 1" in point.verdict and not point.passes


def test_rising_crossing_fails(tmp_path):
    point = judged(tmp_path, 1 / falling())
    assert (point.count, point.sense) == (1, "rising")
    assert not point.passes


@pytest.mark.parametrize("p, passes", [(0.0469, False), (0.0471, True)])
def test_m4_headroom_edge(tmp_path, p, passes):
    point = judged(tmp_path, falling(), p=p)
    assert point.headroom == pytest.approx(p - 0.047, abs=1e-9)
    assert point.passes is passes, point.verdict


def test_crossing_outside_the_live_window_fails(tmp_path):
    point = judged(tmp_path, falling(), vref=0.4)
    assert "live window" in point.verdict


def crossing(headroom):
    return loop.Crossing(3e-7, True, -1.0, 0.4, headroom, 0.5, 1.09)


def test_worst_point_is_the_same_in_either_order():
    points = [loop.Point("tt", 27.0, (crossing(0.34),)),
              loop.Point("sf", 100.0, (crossing(0.096),)),
              loop.Point("ff", 0.0, (crossing(0.46), crossing(0.40))),
              loop.Point("ss", 0.0, (crossing(0.22),))]
    assert loop.worst(points) is points[2]
    assert loop.worst(points[::-1]) is points[2]
    passing = [point for point in points if point.passes]
    assert loop.worst(passing).corner == loop.worst(passing[::-1]).corner == "sf"


def test_point_that_could_not_run_is_worst():
    points = [loop.Point("tt", 27.0, (crossing(0.34),)), loop.Point("ss", 0.0, fault="no table")]
    assert loop.worst(points).corner == loop.worst(points[::-1]).corner == "ss"


def test_missing_table_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="wrote no"):
        loop.sweep(tmp_path / "loop.txt")


@pytest.mark.parametrize("case, message", [
    ("garbled", "not a row of numbers"), ("ragged", "ragged"), ("nan", "not finite"),
])
def test_garbled_table_fails(case, message):
    with pytest.raises(spice.SpiceError, match=message):
        loop.sweep(CASES / f"{case}.txt")


def test_short_or_falling_sweep_fails(tmp_path):
    with pytest.raises(loop.LoopError, match="points over"):
        loop.sweep(write(tmp_path / "short.txt", falling()[::5], logs=LOGS[::5]))
    with pytest.raises(loop.LoopError, match="rising"):
        loop.sweep(write(tmp_path / "back.txt", falling()[::-1], logs=LOGS[::-1]))


def test_run_that_leaves_nothing_fails(tmp_path, monkeypatch):
    def failed(decks, folder, jobs=None, timeout=900):
        raise spice.SpiceError("ngspice is not installed")
    monkeypatch.setattr(spice, "run_all", failed)
    points = loop.run(tmp_path, points=[("tt", 27.0), ("ss", 0.0)])
    assert all(point.fault and not point.passes for point in points)


def m1_lines(text):
    return [line for line in text.splitlines() if line.split()[:1] and line.split()[0].startswith("xm1")]


def test_broken_copy_moves_the_drain_of_m1(tmp_path):
    committed = (bench.NETLISTS / "vref_bandgap.spice").read_text()
    text = (loop.broken(bench.NETLISTS, tmp_path) / "vref_bandgap.spice").read_text()
    assert (bench.NETLISTS / "vref_bandgap.spice").read_text() == committed
    assert text.startswith(committed)
    loop_cell = text[len(committed):]
    lines = loop_cell.splitlines()
    assert lines[0] == ".subckt vref_bandgap_loop VDD VSS VREF IBIAS VDD_START VSS_START N NM1"
    assert lines[-1] == ".ends vref_bandgap_loop"
    before, after = m1_lines(committed), m1_lines(loop_cell)
    assert [line.split()[1] for line in after] == ["NM1" if line.split()[1] == "N" else line.split()[1]
                                                   for line in before]
    assert "NM1" in [line.split()[1] for line in after]
    assert len(lines) == len(committed.splitlines()) - 1


def test_broken_copy_of_a_single_m1(tmp_path):
    source = tmp_path / "netlists"
    source.mkdir()
    text = (bench.NETLISTS / "vref_bandgap.spice").read_text()
    chains = m1_lines(text)
    single = "xm1 N P R R sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 m=2"
    text = text.replace(chains[0], single)
    for line in chains[1:]:
        text = text.replace(line + "\n", "")
    (source / "vref_bandgap.spice").write_text(text)
    copy = (loop.broken(source, tmp_path / "copy") / "vref_bandgap.spice").read_text()
    cell = copy[copy.index(".subckt vref_bandgap_loop"):]
    assert "xm1 NM1 P R R " in cell


def test_broken_copy_without_m1_fails(tmp_path):
    source = tmp_path / "netlists"
    source.mkdir()
    text = (bench.NETLISTS / "vref_bandgap.spice").read_text()
    for line in m1_lines(text):
        text = text.replace(line + "\n", "")
    (source / "vref_bandgap.spice").write_text(text)
    with pytest.raises(spice.SpiceError, match="no M1 line"):
        loop.broken(source, tmp_path / "copy")


@pytest.mark.parametrize("old, new, message", [
    (".ends vref_bandgap\n", "", "no single"),
    ("xm4 P N VSS VSS ", "xm4_0_0 P N VSS VSS nfet w=1 l=2\nxm4_1_0 P N VSS VSS ", "single device xm4"),
])
def test_broken_copy_refuses_a_netlist_it_cannot_break(tmp_path, old, new, message):
    source = tmp_path / "netlists"
    source.mkdir()
    text = (bench.NETLISTS / "vref_bandgap.spice").read_text()
    assert text.count(old) == 1
    (source / "vref_bandgap.spice").write_text(text.replace(old, new))
    with pytest.raises(spice.SpiceError, match=message):
        loop.broken(source, tmp_path / "copy")


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop")
    point, = loop.run(folder / "loop", points=[("tt", 27.0)], jobs=1)
    figures = bench.run("core_op", folder / "core_op", "tt", 27.0, 1.8, ["i_core_ua", "v_p", "v_n", "vref"])
    return point, figures


def test_one_falling_crossing_at_tt_27c(typical):
    point, _ = typical
    assert point.fault is None, point.fault
    assert (point.count, point.sense) == (1, "falling"), point.verdict


def test_crossing_is_the_operating_point_of_core_op(typical):
    point, figures = typical
    first = next(item for item in point.crossings if item.falling)
    assert first.p == pytest.approx(figures["v_p"], abs=2e-3)
    assert first.n == pytest.approx(figures["v_n"], abs=2e-3)
    assert first.vref == pytest.approx(figures["vref"], abs=2e-3)
    assert first.current * 1e6 == pytest.approx(figures["i_core_ua"], rel=0.02)
