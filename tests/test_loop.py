import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from modalvref import netlist, record
from modalvref.sim import bench, spice
from modalvref.sizing import loop

CASES = Path(__file__).parent / "cases" / "loop"
RECORDS = Path(__file__).parent / "cases" / "records"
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
    return loop.Crossing(3e-7, True, -1.0, 0.4, headroom, 0.5, 1.09, headroom)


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
    def failed(deck, folder, name="run", timeout=900):
        raise spice.SpiceError("ngspice is not installed")
    monkeypatch.setattr(spice, "run", failed)
    points = loop.run(tmp_path, points=[("tt", 27.0), ("ss", 0.0)])
    assert [(point.cut, point.corner) for point in points] == [("M1", "tt"), ("M1", "ss"), ("G", "tt"), ("G", "ss")]
    assert all("not installed" in point.fault and not point.passes for point in points)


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
    single = "xm1 N P R R sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 m=2 mult=2"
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


@pytest.mark.parametrize("old, new, message, where", [
    (".ends vref_bandgap\n", "", "no single", None),
    ("xm4 P N VSS VSS ", "xm4_0_0 P N VSS VSS nfet w=1 l=2\nxm4_1_0 P N VSS VSS ", "single device xm4", None),
    ("xmc6 G R G6 VSS ", "xmc6 X R G6 VSS ", "no MC6 line of vref_bandgap has its drain on G", "G"),
    ("xm6 G6 N VSS VSS ", "xm6 GM6 N VSS VSS ", "GM6 or G is already a pin or node", "G"),
])
def test_broken_copy_refuses_a_netlist_it_cannot_break(tmp_path, old, new, message, where):
    source = tmp_path / "netlists"
    source.mkdir()
    text = (bench.NETLISTS / "vref_bandgap.spice").read_text()
    assert text.count(old) == 1
    (source / "vref_bandgap.spice").write_text(text.replace(old, new))
    with pytest.raises(spice.SpiceError, match=message):
        loop.broken(source, tmp_path / "copy", loop.AT_G if where == "G" else loop.AT_M1)


@pytest.mark.parametrize("beside, passes", [(-1e-4, False), (1e-4, True)])
def test_crossing_beside_a_triode_point_fails(tmp_path, beside, passes):
    p = np.full(LOGS.shape, 0.38)
    p[CENTRE] = 0.047 + beside
    point = judged(tmp_path, falling(), p=p)
    assert point.headroom > 0.3
    assert point.passes is passes, point.verdict
    assert ("beside the crossing" in point.verdict) is not passes


# break at G

def write_ramp(path, logs, ratio, p=0.38, vdsat4=0.047, n=0.5, vref=1.09):
    """a ramp as the loop bench at G leaves it, time before each of lx, Ix, T, V(P), vdsat4, V(N) and V(VREF)"""
    values = (logs, 10 ** logs, ratio, p, vdsat4, n, vref)
    columns = [np.broadcast_to(np.asarray(value, float), logs.shape) for value in values]
    rows = []
    for index in range(logs.size):
        rows.append(" ".join(f"{index * 1e-3:.10e} {column[index]:.10e}" for column in columns))
    path.write_text("\n".join(rows) + "\n")
    return path


def ramps(folder, ratio, start=CENTRE - 5, **nodes):
    """the down and up ramps from the grid point start, cut from values along LOGS"""
    values = {name: np.broadcast_to(np.asarray(value, float), LOGS.shape) for name, value in nodes.items()}
    ratio = np.asarray(ratio, float)
    down = write_ramp(folder / "loop_down.txt", LOGS[start::-1], ratio[start::-1],
                      **{name: value[start::-1] for name, value in values.items()})
    up = write_ramp(folder / "loop_up.txt", LOGS[start:], ratio[start:],
                    **{name: value[start:] for name, value in values.items()})
    return down, up


@pytest.mark.parametrize("start", [1, CENTRE - 5, CENTRE + 5, LOGS.size - 2])
def test_ramps_at_g_join_into_the_sweep_of_the_grid(tmp_path, start):
    found = loop.joined(*ramps(tmp_path, falling(), start=start))
    assert found.current == pytest.approx(10 ** LOGS, rel=1e-9)
    assert found.ratio == pytest.approx(falling(), rel=1e-9)
    point = loop.judge("tt", 27.0, found, loop.AT_G)
    assert point.passes and point.cut == "G", point.verdict
    assert point.current == pytest.approx(judged(tmp_path, falling()).current, rel=1e-12)


def test_ramps_at_g_with_a_rising_crossing_fail(tmp_path):
    point = loop.judge("tt", 27.0, loop.joined(*ramps(tmp_path, 1 / falling())), loop.AT_G)
    assert (point.count, point.sense) == (1, "rising") and not point.passes


def test_ramps_that_do_not_start_at_one_point_fail(tmp_path):
    down, _ = ramps(tmp_path, falling(), start=CENTRE)
    up = write_ramp(tmp_path / "other_up.txt", LOGS[CENTRE + 1:], falling()[CENTRE + 1:])
    with pytest.raises(loop.LoopError, match="not at one point"):
        loop.joined(down, up)


def test_down_ramp_that_rises_fails(tmp_path):
    _, up = ramps(tmp_path, falling())
    with pytest.raises(loop.LoopError, match="does not fall"):
        loop.joined(up, up)


@pytest.mark.parametrize("missing", ["loop_down.txt", "loop_up.txt"])
def test_missing_ramp_at_g_fails(tmp_path, missing):
    down, up = ramps(tmp_path, falling())
    (tmp_path / missing).unlink()
    with pytest.raises(spice.SpiceError, match="wrote no"):
        loop.joined(down, up)


@pytest.mark.parametrize("case, message", [
    ("garbled", "not a row of numbers"), ("ragged", "ragged"), ("nan", "columns, expected 14"),
])
def test_garbled_ramp_at_g_fails(tmp_path, case, message):
    down, up = ramps(tmp_path, falling())
    with pytest.raises(spice.SpiceError, match=message):
        loop.joined(CASES / f"{case}.txt", up)
    with pytest.raises(spice.SpiceError, match=message):
        loop.joined(down, CASES / f"{case}.txt")


def test_ramp_with_a_value_that_is_not_finite_fails(tmp_path):
    down, up = ramps(tmp_path, falling())
    rows = up.read_text().splitlines()
    words = rows[3].split()
    words[5] = "nan"
    rows[3] = " ".join(words)
    up.write_text("\n".join(rows) + "\n")
    with pytest.raises(loop.LoopError, match="not finite"):
        loop.joined(down, up)


def test_table_of_the_break_at_m1_is_not_a_ramp(tmp_path):
    table = write(tmp_path / "loop.txt", falling())
    with pytest.raises(loop.LoopError, match="columns, expected 14"):
        loop.joined(table, table)


def test_worst_point_over_both_breaks_in_either_order():
    points = [loop.Point("tt", 27.0, (crossing(0.21),), cut="M1"),
              loop.Point("sf", 100.0, (crossing(0.0213),), cut="G"),
              loop.Point("sf", 100.0, (crossing(0.0214),), cut="M1"),
              loop.Point("tt", 27.0, (crossing(0.20),), cut="G")]
    assert loop.worst(points) is points[1]
    assert loop.worst(points[::-1]) is points[1]
    points[1] = loop.Point("sf", 100.0, (crossing(0.0215),), cut="G")
    assert loop.worst(points) is points[2]
    assert loop.worst(points[::-1]) is points[2]

    # equal figures at both breaks give one answer in either order
    tied = [loop.Point("sf", 100.0, (crossing(0.0213),), cut="M1"),
            loop.Point("sf", 100.0, (crossing(0.0213),), cut="G")]
    assert loop.worst(tied).cut == loop.worst(tied[::-1]).cut == "G"


def test_failing_point_at_one_break_is_worse_than_any_passing_point_at_the_other():
    failing = loop.Point("ff", 0.0, (crossing(0.31), crossing(0.30)), cut="G")
    passing = loop.Point("sf", 100.0, (crossing(0.001),), cut="M1")
    assert loop.worst([failing, passing]) is failing
    assert loop.worst([passing, failing]) is failing


def report_points():
    return [loop.Point("tt", 27.0, (crossing(0.2064),), cut="M1"),
            loop.Point("sf", 100.0, (crossing(0.0214),), cut="M1"),
            loop.Point("tt", 27.0, (crossing(0.2064),), cut="G"),
            loop.Point("sf", 100.0, (crossing(0.0213),), cut="G")]


def test_report_gives_a_line_for_each_break_and_point_and_the_worst_of_each_break():
    for points in (report_points(), report_points()[::-1]):
        lines = loop.report(points)
        assert lines[0].startswith("outer loop of vref_bandgap broken at the drain of M1 (bench loop) and at G")
        assert [line.split()[:2] for line in lines[2:6]] == [[point.cut, point.corner] for point in points]
        assert lines[-2] == "worst point at the drain of M1: sf, 100 C, P - vdsat4 = 21.4 mV, passes"
        assert lines[-1] == "worst point at G: sf, 100 C, P - vdsat4 = 21.3 mV, passes"


@pytest.mark.parametrize("failing", ["M1", "G"])
def test_check_fails_when_only_one_break_fails(monkeypatch, capsys, tmp_path, failing):
    points = [loop.Point("sf", 100.0, (crossing(0.0213),), cut="M1"),
              loop.Point("sf", 100.0, (crossing(0.0213),), cut="G")]
    points = [loop.Point(point.corner, point.temp, (crossing(-0.001),), cut=point.cut) if point.cut == failing
              else point for point in points]
    monkeypatch.setattr(loop, "run", lambda *args, **kwargs: points)
    assert loop.main(["--folder", str(tmp_path)]) == 1
    assert f"worst point at {'G' if failing == 'G' else 'the drain of M1'}: sf, 100 C, P - vdsat4 = -1.0 mV, fails" \
        in capsys.readouterr().out


def test_check_passes_when_both_breaks_pass(monkeypatch, tmp_path):
    monkeypatch.setattr(loop, "run", lambda *args, **kwargs: report_points())
    assert loop.main(["--folder", str(tmp_path)]) == 0


@pytest.mark.parametrize("kept", [(), ("M1",), ("G",)])
def test_check_without_points_at_a_break_fails(monkeypatch, capsys, tmp_path, kept):
    points = [point for point in report_points() if point.cut in kept]
    monkeypatch.setattr(loop, "run", lambda *args, **kwargs: points)
    assert loop.main(["--folder", str(tmp_path)]) == 1
    assert "no point was run" in capsys.readouterr().out


def closed_log(**changed):
    """what the bench at G prints with closed = 1, cut to the values that the check reads"""
    values = {"grid_first": math.log10(2e-9), "grid_last": math.log10(4e-6), "grid_points": 330.0,
              "loop_current": 3.0547e-7, "vref": 1.0362, "g": 1.2167, "xdut.p": 0.2486, "xdut.n": 0.4793,
              "xdut.k": 1.8349e-7, "xdut.xpnp.e1": 0.1, "m.xdut.xm9.msky130_fd_pr__pfet_01v8_lvt#body": 1.8}
    values.update(changed)
    return "\n".join(f"{name} = {value}" for name, value in values.items() if value is not None) + "\n"


STEP = (math.log10(4e-6) - math.log10(2e-9)) / 330


def test_start_of_the_ramps_at_g():
    lines = loop.start(closed_log())
    assert lines == [".param closed=0 lx_index=219", ".nodeset v(xdut.p)=0.2486", ".nodeset v(xdut.n)=0.4793",
                     ".nodeset v(xdut.k)=1.8349e-07", ".nodeset v(g)=1.2167", ".nodeset v(vref)=1.0362"]


@pytest.mark.parametrize("index, offset, found", [
    (219, 0.0, 219), (219, 1e-6, 220), (219, -1e-6, 219), (1, 0.0, 1), (329, 0.0, 329),
])
def test_ramps_start_at_or_just_above_the_closed_loop_current(index, offset, found):
    current = 10 ** (math.log10(2e-9) + (index + offset) * STEP)
    assert loop.start(closed_log(loop_current=current))[0] == f".param closed=0 lx_index={found}"


@pytest.mark.parametrize("current", [
    2e-9, 1e-9, 10 ** (math.log10(4e-6) - STEP + 1e-6 * STEP), 4e-6, 0.0, -3e-7,
])
def test_closed_loop_current_outside_the_inner_points_fails(current):
    with pytest.raises(loop.LoopError, match="outside the inner points"):
        loop.start(closed_log(loop_current=current))


@pytest.mark.parametrize("vref, passes", [(0.012, False), (0.499, False), (0.5, True), (1.2, True), (1.201, False)])
def test_closed_loop_outside_the_live_window_fails(vref, passes):
    if passes:
        assert float(loop.start(closed_log(vref=vref))[-1].split("=")[1]) == vref
    else:
        with pytest.raises(loop.LoopError, match="no live state"):
            loop.start(closed_log(vref=vref))


@pytest.mark.parametrize("changed, message", [
    ({"loop_current": None}, "printed no value of loop_current"),
    ({"grid_points": None}, "printed no value of grid_points"),
    ({"g": None}, "printed no value of G"),
    ({"loop_current": "garbled"}, "printed loop_current = nan"),
    ({"xdut.p": "garbled"}, "printed xdut.p = nan"),
    ({"xdut.p": None, "xdut.n": None, "xdut.k": None}, "printed no node of xdut"),
])
def test_missing_or_garbled_closed_loop_fails(changed, message):
    with pytest.raises(spice.SpiceError, match=message):
        loop.start(closed_log(**changed))


def g_lines(text):
    return [line for line in text.splitlines() if line.split()[1:2] == ["G"]]


def test_broken_copy_at_g_moves_the_drain_of_mc6(tmp_path):
    committed = (bench.NETLISTS / "vref_bandgap.spice").read_text()
    text = (loop.broken(bench.NETLISTS, tmp_path, loop.AT_G) / "vref_bandgap.spice").read_text()
    assert (bench.NETLISTS / "vref_bandgap.spice").read_text() == committed
    assert text.startswith(committed)
    lines = text[len(committed):].splitlines()
    assert lines[0] == ".subckt vref_bandgap_loop_g VDD VSS VREF IBIAS VDD_START VSS_START G GM6"
    assert lines[-1] == ".ends vref_bandgap_loop_g"

    # only the drain of MC6 moves; M9 and the sense device of the start-up path stay on G
    body = committed.splitlines()[2:-1]
    changed = [(before, after) for before, after in zip(body, lines[1:-1]) if before != after]
    assert len(body) == len(lines) - 2 and len(changed) == 1
    before, after = changed[0]
    assert before.split()[:2] == ["xmc6", "G"] and after.split() == ["xmc6", "GM6", *before.split()[2:]]
    assert [line.split()[0] for line in g_lines(text[len(committed):])] == [
        line.split()[0] for line in g_lines(committed) if not line.startswith("xmc6")]


def test_broken_copy_at_g_without_the_cascode_moves_m6(tmp_path):
    source = tmp_path / "netlists"
    netlist.write(record.load(RECORDS / "first_sizing.toml"), source)
    committed = (source / "vref_bandgap.spice").read_text()
    assert "xmc6" not in committed and "xm6 G N VSS VSS " in committed
    text = (loop.broken(source, tmp_path / "copy", loop.AT_G) / "vref_bandgap.spice").read_text()
    assert (source / "vref_bandgap.spice").read_text() == committed
    assert "xm6 GM6 N VSS VSS " in text[len(committed):]




def test_broken_copy_at_g_without_a_sink_on_g_fails(tmp_path):
    source = tmp_path / "netlists"
    source.mkdir()
    text = (bench.NETLISTS / "vref_bandgap.spice").read_text()
    text = "\n".join(line for line in text.splitlines() if line.split()[:1] not in (["xm6"], ["xmc6"])) + "\n"
    (source / "vref_bandgap.spice").write_text(text)
    with pytest.raises(spice.SpiceError, match="no MC6 or M6 line in vref_bandgap"):
        loop.broken(source, tmp_path / "copy", loop.AT_G)
    loop.broken(source, tmp_path / "copy_m1", loop.AT_M1)


def test_run_breaks_each_cut_on_its_own(tmp_path, monkeypatch):
    source = tmp_path / "netlists"
    source.mkdir()
    text = (bench.NETLISTS / "vref_bandgap.spice").read_text()
    text = "\n".join(line for line in text.splitlines() if line.split()[:1] not in (["xm6"], ["xmc6"])) + "\n"
    (source / "vref_bandgap.spice").write_text(text)
    shutil.copy(bench.NETLISTS / "vref_pnp_array.spice", source)

    def failed(deck, folder, name="run", timeout=900):
        raise spice.SpiceError("ngspice is not installed")
    monkeypatch.setattr(spice, "run", failed)
    at_m1, at_g = loop.run(tmp_path / "loop", source, points=[("tt", 27.0)])
    assert "not installed" in at_m1.fault
    assert "no MC6 or M6 line" in at_g.fault and not at_g.passes
    assert (tmp_path / "loop" / "m1" / "netlists" / "vref_bandgap.spice").read_text().count(".subckt vref_bandgap_loop ") == 1


def standin(folder, law=None):
    """the stand-in cell of tests/cases/loop/standin, with the sink's law replaced if law is given"""
    folder.mkdir(parents=True)
    text = (CASES / "standin" / "vref_bandgap.spice").read_text()
    if law is not None:
        text = text.replace("i=0.5e-6 + 0.5 * v(g, d) / 1e6", law)
    (folder / "vref_bandgap.spice").write_text(text)
    shutil.copy(bench.NETLISTS / "vref_pnp_array.spice", folder)
    return folder


def test_stand_in_at_g_falls_through_one_at_its_known_current(tmp_path):
    point, = loop.run(tmp_path / "loop", standin(tmp_path / "netlists"), points=[("tt", 27.0)], jobs=1,
                      cuts=(loop.AT_G,))
    assert point.passes, point.verdict
    assert (point.cut, point.count, point.sense) == ("G", 1, "falling")
    assert point.current == pytest.approx(1e-6, rel=1e-3)
    assert point.slope == pytest.approx(0.5, rel=0.02)
    closed = spice.values((tmp_path / "loop" / "g" / "tt_27" / "tt_27_closed.log").read_text())
    assert closed["loop_current"] == pytest.approx(1e-6, rel=1e-6)


def test_stand_in_at_g_with_a_rising_return_ratio_fails(tmp_path):
    rising = standin(tmp_path / "netlists", "i=2 * v(g, d) / 1e6 - 1e-6")
    point, = loop.run(tmp_path / "loop", rising, points=[("tt", 27.0)], jobs=1, cuts=(loop.AT_G,))
    assert (point.count, point.sense) == (1, "rising") and not point.passes
    assert point.current == pytest.approx(1e-6, rel=1e-3)


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop")
    at_m1, at_g = loop.run(folder / "loop", points=[("tt", 27.0)], jobs=2)
    figures = bench.run("core_op", folder / "core_op", "tt", 27.0, 1.8, ["i_core_ua", "v_p", "v_n", "vref"])
    closed = spice.values((folder / "loop" / "g" / "tt_27" / "tt_27_closed.log").read_text())
    return at_m1, at_g, figures, closed


def test_one_falling_crossing_at_tt_27c(typical):
    for point in typical[:2]:
        assert point.fault is None, point.fault
        assert (point.count, point.sense) == (1, "falling"), point.verdict


def test_crossing_is_the_operating_point_of_core_op(typical):
    at_m1, at_g, figures, _ = typical
    for point in (at_m1, at_g):
        first = next(item for item in point.crossings if item.falling)
        assert first.p == pytest.approx(figures["v_p"], abs=2e-3)
        assert first.n == pytest.approx(figures["v_n"], abs=2e-3)
        assert first.vref == pytest.approx(figures["vref"], abs=2e-3)
    assert at_m1.current * 1e6 == pytest.approx(figures["i_core_ua"], rel=0.02)


def test_crossing_at_g_is_the_current_that_mc6_returns_in_the_closed_loop(typical):
    _, at_g, figures, closed = typical
    assert at_g.current == pytest.approx(closed["loop_current"], rel=2e-3)

    # MC6 runs a few percent under M3 because M6 sits below N
    assert 0.9 < at_g.current * 1e6 / figures["i_core_ua"] < 1.0
