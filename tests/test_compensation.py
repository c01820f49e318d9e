import math

import pytest

from modalvref import RECORD, netlist, record
from modalvref.sim import bench
from modalvref.sizing import compensation, follower
from modalvref.sizing.compensation import Candidate, Point

TT_HOT = Point("tt", 100.0, "10p")
FS_COLD = Point("fs", 0.0, "1p")


def test_candidates_smallest_area_first_and_fewer_units_at_equal_area():
    pool = compensation.candidates(sides=(10.0, 15.0, 20.0), counts=(1, 2, 4))
    assert [(item.count, item.side_um) for item in pool] == [(1, 10.0), (2, 10.0), (1, 15.0), (1, 20.0), (2, 15.0),
                                                             (2, 20.0), (4, 15.0), (4, 20.0)]
    assert Candidate(4, 10.0) not in pool


def test_points_of_the_stability_row():
    found = compensation.points()
    assert len(found) == 20
    assert {point.corner for point in found} == {"tt", "ss", "ff", "sf", "fs"}
    assert {point.temp for point in found} == {0.0, 100.0}
    assert {point.cload for point in found} == {"1p", "10p"}


@pytest.mark.parametrize("rows", [{}, {"stability": {"name": "stability"}},
                                  {"stability": {"at": {"temp": [0, 100], "cload": "10p"}}}])
def test_points_need_the_row_and_its_conditions(rows):
    with pytest.raises(compensation.CompensationError):
        compensation.points(rows)


@pytest.mark.parametrize("first, second", [(12.0, 18.0), (18.0, 12.0)])
def test_worst_takes_the_largest_in_either_order(first, second):
    results = {TT_HOT: {"overshoot_pct": first}, FS_COLD: {"overshoot_pct": second}}
    value, point = compensation.worst(results, "overshoot_pct")
    assert value == 18.0 and point == (TT_HOT if first > second else FS_COLD)


@pytest.mark.parametrize("figures", [{"overshoot_pct": math.nan}, {"fault": "ngspice failed"}])
def test_a_point_without_a_finite_figure_is_the_worst(figures):
    results = {TT_HOT: {"overshoot_pct": 5.0}, FS_COLD: figures}
    value, point = compensation.worst(results, "overshoot_pct")
    assert math.isnan(value) and point == FS_COLD
    assert not compensation.passes({TT_HOT: {"overshoot_pct": 5.0, "ring_pct": 5.0},
                                    FS_COLD: {**figures, "ring_pct": 5.0}})


def test_worst_of_no_point_fails():
    with pytest.raises(compensation.CompensationError):
        compensation.worst({}, "overshoot_pct")


@pytest.mark.parametrize("overshoot, ring, holds", [(19.99, 10.0, True), (20.01, 10.0, False),
                                                    (10.0, 19.99, True), (10.0, 20.01, False)])
def test_target_just_either_side(overshoot, ring, holds):
    results = {TT_HOT: {"overshoot_pct": overshoot, "ring_pct": ring}, FS_COLD: {"overshoot_pct": 1.0, "ring_pct": 1.0}}
    assert compensation.passes(results) is holds


def _fake(figures):
    def evaluate(candidate):
        overshoot, ring = figures[candidate.count]
        return {TT_HOT: {"overshoot_pct": overshoot, "ring_pct": ring}}
    return evaluate


def test_choose_takes_the_first_that_holds():
    pool = [Candidate(1, 30.0), Candidate(2, 30.0), Candidate(3, 30.0)]
    chosen, tried = compensation.choose(_fake({1: (19.0, 21.0), 2: (10.0, 10.0), 3: (5.0, 5.0)}), pool)
    assert chosen == Candidate(2, 30.0) and len(tried) == 2


def test_choose_finds_none():
    pool = [Candidate(1, 30.0), Candidate(2, 30.0)]
    chosen, tried = compensation.choose(_fake({1: (30.0, 30.0), 2: (math.nan, 1.0)}), pool)
    assert chosen is None and len(tried) == 2


def test_reason_names_the_chosen_and_the_next_smaller():
    tried = [(Candidate(1, 30.0), {TT_HOT: {"overshoot_pct": 19.1, "ring_pct": 21.1}}),
             (Candidate(2, 25.0), {FS_COLD: {"overshoot_pct": 12.0, "ring_pct": 13.0}})]
    text = compensation.reason_of(Candidate(2, 25.0), tried)
    assert "2 x 25 um x 25 um (1250 um2)" in text and "12.0 %" in text and "fs, 0 C, 1pF" in text
    assert "1 x 30 um x 30 um, reaches 21.1 % at tt, 100 C, 10pF" in text


# record

def test_record_text_adds_then_replaces_the_table(tmp_path):
    base = RECORD.read_text()
    text = compensation.record_text(base, Candidate(2, 25.0), "first reason")
    assert text.count("[compensation]") == 1 and "count = 2" in text
    again = compensation.record_text(text, Candidate(1, 30.0), "second reason")
    assert again.count("[compensation]") == 1 and "count = 1" in again and "first reason" not in again
    assert again.startswith(base.rstrip("\n")) or "[compensation]" in base
    path = tmp_path / "vref_bandgap.toml"
    path.write_text(again)
    loaded = record.load(path)
    assert (loaded.compensation.count, loaded.compensation.w, loaded.compensation.l) == (1, 30.0, 30.0)
    assert loaded.compensation.reason == "second reason"


def test_record_text_refuses_two_tables():
    text = compensation.record_text(RECORD.read_text(), Candidate(1, 30.0), "reason")
    with pytest.raises(compensation.CompensationError, match="more than one"):
        compensation.record_text(text + "\n" + text[text.index("[compensation]"):], Candidate(1, 20.0), "reason")


def test_write_record_reads_back(tmp_path):
    path = tmp_path / "vref_bandgap.toml"
    path.write_text(RECORD.read_text())
    loaded = compensation.write_record(path, Candidate(3, 20.0), "reason")
    assert loaded.compensation.count == 3
    assert record.load(path).compensation == loaded.compensation


def test_sized_record_writes_the_units_into_the_netlist(sizing):
    text = netlist.bandgap(compensation.sized(sizing, Candidate(2, 25.0)))
    lines = [line for line in text.splitlines() if line.startswith("xcc")]
    assert lines == ["xcc_0 X VREF sky130_fd_pr__cap_mim_m3_1 w=25 l=25",
                     "xcc_1 X VREF sky130_fd_pr__cap_mim_m3_1 w=25 l=25"]


# search file

def test_search_file_round_trip(tmp_path):
    tried = [(Candidate(1, 30.0), {TT_HOT: {"overshoot_pct": 19.1, "ring_pct": 21.1},
                                   FS_COLD: {"fault": "ngspice failed"}})]
    compensation.save(tried, tmp_path / "search.json")
    assert compensation.load_search(tmp_path / "search.json") == tried


@pytest.mark.parametrize("text", [None, "not json", "[]", '[{"count": 1}]'])
def test_search_file_missing_or_garbled_fails(tmp_path, text):
    path = tmp_path / "search.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(compensation.CompensationError):
        compensation.load_search(path)


# report

@pytest.mark.parametrize("first, second", [(3.0, 5.0), (5.0, 3.0)])
def test_worst_of_printed_figures_in_either_order(first, second):
    found = {("tt", (("temp", "0"),)): {"vref_pp_mv": first}, ("ss", (("temp", "0"),)): {"vref_pp_mv": second}}
    value, label = compensation.worst_of(found, "vref_pp_mv")
    assert value == 5.0 and label == ("tt, temp 0" if first > second else "ss, temp 0")
    value, label = compensation.worst_of(found, "vref_pp_mv", least=True)
    assert value == 3.0 and label == ("ss, temp 0" if first > second else "tt, temp 0")


def test_worst_of_a_point_without_the_figure_is_nan():
    found = {("tt", ()): {"vref_pp_mv": 1.0}, ("ss", ()): {"other": 2.0}}
    value, label = compensation.worst_of(found, "vref_pp_mv")
    assert math.isnan(value) and label == "ss"
    with pytest.raises(compensation.CompensationError):
        compensation.worst_of({}, "vref_pp_mv")


def test_current_of_m7_against_the_load_it_gives_up(tmp_path, sizing):
    # the mirror M12 and the follower M8 hold their currents, so M7 gives up the 0.2 uA that the load draws
    netlists = tmp_path / "netlists"
    netlist.write(sizing, netlists)
    found = compensation.shunt(netlists, Point("fs", 0.0, "10p"), tmp_path / "m7")
    assert found["step_ua"] == pytest.approx(0.2, rel=1e-3)
    assert found["idle_ua"] - found["loaded_ua"] == pytest.approx(0.2, rel=0.05)
    assert found["least_ua"] < found["loaded_ua"] < found["idle_ua"]


def test_current_of_m7_from_a_garbled_file_fails(tmp_path, sizing, monkeypatch):
    netlists = tmp_path / "netlists"
    netlist.write(sizing, netlists)
    original = compensation.bench.run

    def garbled(name, folder, *args, **kwargs):
        found = original(name, folder, *args, **kwargs)
        path = folder / "m7.txt"
        path.write_text(path.read_text().replace("e-06", "x-06", 1))
        return found

    monkeypatch.setattr(compensation.bench, "run", garbled)
    with pytest.raises(compensation.CompensationError, match="not the current of M7"):
        compensation.shunt(netlists, Point("tt", 27.0, "10p"), tmp_path / "m7")


def test_phase_margin_estimate_beside_the_overshoot(tmp_path):
    # the second simulation of the stability row's figure, at tt, 27 C and 10 pF with CC in place
    point = Point("tt", 27.0, "10p")
    loop = follower.measure(tmp_path / "follower", point.corner, point.temp, 1.8, point.cload)
    found = compensation.measure(bench.NETLISTS, point, tmp_path / "rout")
    assert 0 < found["overshoot_pct"] < 25
    assert abs(loop.overshoot - found["overshoot_pct"]) <= compensation.AGREEMENT_POINTS
