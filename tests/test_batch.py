import math
import os
from pathlib import Path

import pytest

from modalvref.sim import batch, bench, mixed, spice

CASES = Path(__file__).parent / "cases" / "batch"
FIGURES = ["figure"]
CORE_FIGURES = ["vref"]
MATCH_TOLERANCE = 0.1e-3

# mode 0 prints the figure, 1 a garbled line, 2 the guard's nan, 3 nothing; load = 1 has no solution
TRIALS = [{"mode": 0, "load": 0.1}, {"mode": 0, "load": 1.0}, {"mode": 1, "load": 0.1}, {"mode": 2, "load": 0.1},
          {"mode": 3, "load": 0.1}, {"mode": 0, "load": 0.2}, {"mode": 0, "load": 1.0}]
MISSES = {1: "did not converge", 2: "is not a number", 3: "nan of the guard", 4: "printed no figure",
          6: "did not converge"}


def solution(load):
    """V(A) of the probe, the root of v = load exp(v)"""
    value = 0.0
    for _ in range(50):
        value -= (value - load * math.exp(value)) / (1 - load * math.exp(value))
    return value


@pytest.fixture(scope="module")
def header(tmp_path_factory):
    folder = tmp_path_factory.mktemp("models")
    return lambda corner, temp, vdd: mixed.header(corner, corner, temp, vdd, folder)


@pytest.fixture(scope="module")
def probe(header, tmp_path_factory):
    folder = tmp_path_factory.mktemp("round")
    found = batch.run_round("probe", TRIALS, ("tt", "ss"), folder, FIGURES, jobs=2, header=header, benches=CASES)
    return folder, found


def test_each_corner_has_a_process_and_folder_of_its_own(probe):
    folder, found = probe
    assert list(found) == ["tt", "ss"]
    for corner in found:
        assert "set num_threads=1" in (folder / corner / ".spiceinit").read_text()
        assert (folder / corner / "probe.log").read_text().count("batch_round end") == 1


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_a_bad_trial_misses_and_the_others_count(probe, corner):
    outcomes = probe[1][corner]
    assert [outcome.index for outcome in outcomes] == list(range(len(TRIALS)))
    for outcome, trial in zip(outcomes, TRIALS):
        assert outcome.parameters == trial
        if outcome.index in MISSES:
            assert not outcome.passes
            assert MISSES[outcome.index] in outcome.reason
            assert outcome.figures == {}
        else:
            assert outcome.passes, outcome.reason
            assert outcome.figures["figure"] == pytest.approx(solution(trial["load"]), abs=1e-6)


def test_quit_inside_a_trial_fails_the_round(header, tmp_path):
    trials = [{"mode": 0, "load": 0.1}, {"mode": 4, "load": 0.1}, {"mode": 0, "load": 0.2}]
    with pytest.raises(batch.RoundError, match="stops after batch_trial 1 begin") as caught:
        batch.run_round("probe", trials, ("tt",), tmp_path, FIGURES, header=header, benches=CASES)
    assert list(caught.value.failures) == ["tt"]


def test_a_fault_before_the_first_trial_fails_the_round(header, tmp_path):
    benches = tmp_path / "benches"
    benches.mkdir()
    text = (CASES / "probe.sp").read_text().replace("rload A 0 1\n", "rload A 0 1\nxnone A 0 no_such_cell\n")
    (benches / "probe.sp").write_text(text)
    with pytest.raises(batch.RoundError, match="unknown subckt"):
        batch.run_round("probe", TRIALS[:2], ("tt",), tmp_path / "run", FIGURES, header=header, benches=benches)


@pytest.mark.parametrize("script, message", [
    ("exit 3", "exited with 3"),
    ("kill -KILL $$", "killed by signal 9"),
    ("exit 0", "wrote no log"),
])
def test_a_failed_process_fails_the_round(header, tmp_path, monkeypatch, script, message):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(f"#!/bin/sh\necho 'fake ngspice'\n{script}\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(batch.RoundError, match=message):
        batch.run_round("probe", TRIALS[:2], ("tt",), tmp_path / "run", FIGURES, header=header, benches=CASES)


def test_a_round_without_ngspice_fails(header, tmp_path, monkeypatch):
    monkeypatch.setattr(batch.shutil, "which", lambda name: None)
    with pytest.raises(batch.RoundError, match="not installed"):
        batch.run_round("probe", TRIALS[:2], ("tt",), tmp_path, FIGURES, header=header, benches=CASES)


def _cut(lines, marker):
    return lines[:lines.index(marker) + 1]


def _swap(lines, first, second):
    renamed = {first: second, second: first}
    return [renamed.get(line, line) for line in lines]


def _repeat(lines, begin, end):
    start, stop = lines.index(begin), lines.index(end)
    return lines[:stop + 1] + lines[start:stop + 1] + lines[stop + 1:]


def _insert(lines, marker, line):
    place = lines.index(marker)
    return lines[:place] + [line] + lines[place:]


@pytest.mark.parametrize("change, message", [
    (lambda lines: [line for line in lines if line != "batch_trial 2 end"], "marker 6 is batch_trial 3 begin"),
    (lambda lines: _swap(lines, "batch_trial 2 begin", "batch_trial 3 begin"), "marker 5 is batch_trial 3 begin"),
    (lambda lines: _repeat(lines, "batch_trial 1 begin", "batch_trial 1 end"), "marker 5 is batch_trial 1 begin"),
    (lambda lines: [line for line in lines if line != "batch_round end"], "stops after batch_trial 6 end"),
    (lambda lines: _cut(lines, "batch_trial 3 end"), "stops after batch_trial 3 end"),
    (lambda lines: _insert(lines, "batch_trial 4 begin", "Error: stray"), "outside every trial: Error: stray"),
    (lambda lines: _insert(lines, "batch_trial 0 begin", "Error: stray"), "outside every trial: Error: stray"),
])
def test_a_log_with_bad_markers_or_a_stray_fault_fails(probe, change, message):
    lines = (probe[0] / "tt" / "probe.log").read_text().splitlines()
    assert batch.read("\n".join(lines), TRIALS, FIGURES) == probe[1]["tt"]
    with pytest.raises(batch.RoundError, match=message):
        batch.read("\n".join(change(lines)), TRIALS, FIGURES)


@pytest.mark.parametrize("trials, message", [
    ([], "at least one trial"),
    ([{"vdd": 1.6}, {"vdd": 1.8, "m5": 2}], "trial 1 sets m5, vdd"),
    ([{"vdd": math.nan}], "not a finite number"),
    ([{"vdd": "1.8"}], "not a finite number"),
    ([{"v dd": 1.8}], "not a parameter name"),
])
def test_unfit_trials_are_refused(trials, message):
    with pytest.raises(spice.SpiceError, match=message):
        batch.checked(trials)


def test_a_round_must_ask_for_a_figure(tmp_path):
    with pytest.raises(spice.SpiceError, match="at least one figure"):
        batch.run_round("core_op", [{"vdd": 1.8}], ("tt",), tmp_path, [])


def test_batch_matches_single_runs_of_core_op(tmp_path):
    supplies = (1.6, 1.8, 1.95, 0.45)
    trials = [{"vdd": vdd} for vdd in supplies]
    outcomes = batch.run_round("core_op", trials, ("tt",), tmp_path / "batch", CORE_FIGURES)["tt"]

    decks = {f"vdd_{vdd:g}": bench.deck("core_op", "tt", 27, vdd) for vdd in supplies[:3]}
    logs = spice.run_all(decks, tmp_path / "single", jobs=3)
    for outcome, vdd in zip(outcomes, supplies[:3]):
        assert outcome.passes, outcome.reason
        alone = spice.need(spice.values(logs[f"vdd_{vdd:g}"]), CORE_FIGURES)["vref"]
        assert abs(outcome.figures["vref"] - alone) < MATCH_TOLERANCE

    # a starved reference follows its supply, so 0.45 V leaves VREF under the live band
    assert not outcomes[3].passes
    assert "nan of the guard" in outcomes[3].reason
