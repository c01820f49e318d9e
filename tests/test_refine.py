import dataclasses
import json
import math
import re
import subprocess
import sys

import optuna
import pytest

from conftest import CASES
from modalvref import RECORD, netlist, record, tables
from modalvref.sim import batch, bench, spice
from modalvref.sizing import refine
from modalvref.sizing.refine import Result

FIRST_SIZING = CASES / "records" / "first_sizing.toml"
SEEDS = (1, 2, 3)
DRAWS = 200

# a stacked sizing of the committed record, for the trial netlist and the record text
STACKED = {"conveyor": "w=0.42 l=0.35 stack=3", "follower": "w=0.42 l=0.5 stack=2", "source": "w=0.42 l=0.5 stack=2",
           "sink": "w=1 l=1 stack=1", "ai": "2/3", "sink_scale": 3, "m": 6.0, "m1": 3, "n": 2.0, "mc6": 7,
           "m7": 3, "m8": 2, "l_injector": 2.0, "l_replica": 8.0, "l_pulldown": 4.0}


@pytest.fixture(scope="module")
def kit():
    return tables.load()


@pytest.fixture(scope="module")
def rows():
    return refine.limits()


@pytest.fixture(scope="module")
def stacked(sizing):
    return refine.sizing(sizing, dict(refine.variables_of(sizing), **STACKED))


def _same_sizing(first, second):
    assert set(first.devices) == set(second.devices)
    for name, device in first.devices.items():
        assert (second.devices[name].count, second.devices[name].unit) == (device.count, device.unit), name


# analytic objective

def draw(trial):
    return {"x": trial.suggest_float("x", -4.0, 4.0), "y": trial.suggest_float("y", -4.0, 4.0),
            "z": trial.suggest_float("z", 0.0, 8.0), "k": trial.suggest_int("k", 1, 12)}


def bowl(variables):
    x, y, z, k = (variables[name] for name in "xyzk")
    return 0.5 + (x - 1.5) ** 2 + 2 * (y + 1.0) ** 2 + 0.5 * (z - 3.0) ** 2 + 0.2 * (k - 7) ** 2


def evaluator(scale=1.0, spread=lambda variables: abs(variables["x"]) * 1e-3):
    # the line margin cuts the bowl, so that the best feasible point lies on its edge near x = 1.83
    def evaluate(results):
        for result in results:
            variables = result.variables
            result.worst = {"drift": (scale * bowl(variables), "tt", 27.0, 1.8)}
            result.margins = {"line": (variables["x"] + variables["y"] - 1.0) / 4.0,
                              "supply": (6.0 - variables["z"]) / 6.0}
            result.sigma = spread(variables)
    return evaluate


def search(evaluate=None, check=lambda result: True, trials=60, seed=SEEDS[0], sampler=None, **options):
    return refine.search(draw, evaluate or evaluator(), check, trials=trials, size=10, seed=seed, sampler=sampler,
                         **options)


@pytest.mark.parametrize("seed", SEEDS)
def test_tpe_beats_an_equal_count_of_random_trials(seed):
    tpe = refine.chosen(search(seed=seed))
    random = refine.chosen(search(seed=seed, sampler=optuna.samplers.RandomSampler(seed=seed)))
    assert tpe.feasible and random.feasible
    assert tpe.drift + refine.TIE < random.drift


def test_rounds_of_ten_and_a_short_last_round():
    counts = []
    results = search(trials=25, progress=lambda results, found, seconds: counts.append((len(results), len(found))))
    assert counts == [(10, 10), (20, 10), (25, 5)]
    assert [result.number for result in results] == list(range(25))


class CountingSampler(optuna.samplers.RandomSampler):
    """a random sampler that notes how many trials were told when each trial is asked"""

    def __init__(self):
        super().__init__(seed=SEEDS[0])
        self.told = []

    def before_trial(self, study, trial):
        self.told.append(len(study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.COMPLETE,))))
        super().before_trial(study, trial)


def test_each_round_is_told_before_the_next_is_asked():
    sampler = CountingSampler()
    search(trials=25, sampler=sampler)
    assert sampler.told == [0] * 10 + [10] * 10 + [20] * 5


def test_first_trial_is_the_given_point():
    first = {"x": 0.25, "y": -0.5, "z": 7.5, "k": 3}
    results = search(trials=10, first=first)
    assert results[0].variables == first


def test_sigma_scale_leaves_the_search_and_the_choice_alone():
    results = [search(evaluator(scale=10.0, spread=spread)) for spread in (
        lambda variables: abs(variables["x"]) * 1e-3,
        lambda variables: abs(variables["x"]) * 0.1,
        lambda variables: (4.0 - abs(variables["x"])) * 1e-3)]
    for other in results[1:]:
        assert [result.variables for result in other] == [result.variables for result in results[0]]

    # the case holds only while the best drift stands alone
    drifts = sorted(result.drift for result in results[0] if result.feasible)
    assert drifts[1] - drifts[0] > refine.TIE
    assert len({refine.chosen(found).number for found in results}) == 1


@pytest.mark.parametrize("sign", [1, -1])
def test_within_the_tie_the_lower_sigma_is_chosen(sign):
    # drift floors at 3 mV, so that every good trial ties and sigma, rising or falling in x, decides
    def evaluate(results):
        evaluator(spread=lambda variables: 5e-3 + sign * variables["x"] * 1e-3)(results)
        for result in results:
            result.worst["drift"] = (max(result.drift, 3.0),) + result.worst["drift"][1:]

    results = search(evaluate)
    top = refine.chosen(results)
    near = [result for result in results if result.feasible and result.drift <= 3.0 + refine.TIE]
    assert len(near) > 1 and top.drift <= 3.0 + refine.TIE
    assert top.sigma == min(result.sigma for result in near)
    assert top is refine.best(results)


def test_a_sizing_that_does_not_start_is_never_chosen():
    results = search(check=lambda result: result.variables["x"] < 1.0)
    top = refine.chosen(results)
    assert top.starts and top.feasible and top.variables["x"] < 1.0
    refused = [result for result in results if result.starts is False]
    assert refused and min(bowl(result.variables) for result in refused) < top.drift
    for result in refused:
        assert not result.feasible
        assert result.value() == refine.PENALTY * (1.0 - refine.MISS)


def test_nothing_is_chosen_where_no_sizing_starts():
    results = search(check=lambda result: False)
    assert any(result.starts is False for result in results)
    assert refine.chosen(results) is None


# best

def _result(number, drift=1.0, sigma=1e-3, margin=0.5, miss=None, starts=None):
    return Result(number, {}, worst={"drift": (drift, "tt", 27.0, 1.8)}, margins={"line": margin}, sigma=sigma,
                  miss=miss, starts=starts)


def _both_orders(first, second):
    return refine.best([first, second]), refine.best([second, first])


def test_best_takes_the_least_drift_beyond_the_tie():
    low, high = _result(0, drift=1.0, sigma=3e-3), _result(1, drift=1.21, sigma=1e-3)
    assert _both_orders(low, high) == (low, low)


def test_best_takes_the_least_sigma_within_the_tie():
    low, high = _result(0, drift=1.0, sigma=3e-3), _result(1, drift=1.19, sigma=1e-3)
    assert _both_orders(low, high) == (high, high)


def test_best_ranks_a_missing_sigma_last():
    known, unknown = _result(0, drift=1.1, sigma=3e-3), _result(1, drift=1.0, sigma=None)
    assert _both_orders(known, unknown) == (known, known)
    alone = _result(2, drift=1.0, sigma=None)
    assert _both_orders(alone, _result(3, drift=1.5, sigma=1e-3)) == (alone, alone)


def test_best_takes_a_feasible_result_over_any_margin():
    feasible, wide = _result(0, drift=2.0, margin=0.01), _result(1, drift=0.5, margin=-0.01)
    assert _both_orders(feasible, wide) == (feasible, feasible)


def test_best_of_infeasible_results_takes_the_largest_margin():
    near, far = _result(0, drift=1.0, margin=-0.1), _result(1, drift=0.5, margin=-0.3)
    assert _both_orders(near, far) == (near, near)


def test_best_of_misses_is_none():
    assert refine.best([_result(0, miss="no figures"), _result(1, starts=False)]) is None
    assert refine.best([]) is None


def test_chosen_takes_the_best_that_started():
    started, refused = _result(0, drift=1.5, starts=True), _result(1, drift=1.0, starts=False)
    unchecked = _result(2, drift=0.5)
    assert refine.chosen([started, refused, unchecked]) is started
    assert refine.chosen([unchecked, refused, started]) is started
    better = _result(3, drift=1.2, starts=True)
    assert refine.chosen([started, better]) is better and refine.chosen([better, started]) is better


def _short(number, drift, starts=None, sigma=1e-3, rows=0.5):
    # meets every binding row with one clean crossing, and misses a headroom margin
    result = _result(number, drift=drift, sigma=sigma, starts=starts)
    result.margins = {name: rows for name in refine.ROWS} | {"H-M2": -0.5}
    return result


def test_written_takes_a_feasible_trial_that_started():
    feasible, short = _result(0, drift=2.0, starts=True), _short(1, drift=1.0, starts=True)
    assert refine.written([feasible, short], lambda result: True) is feasible
    assert refine.written([short, feasible], lambda result: True) is feasible


@pytest.mark.parametrize("order", [1, -1])
def test_written_without_a_feasible_trial_takes_the_least_drift_that_meets_the_rows(order):
    low, high = _short(0, drift=5.0), _short(1, drift=9.0, starts=True)
    wide = _result(2, drift=100.0, margin=-0.1, starts=True)
    checked = []
    found = refine.written([low, high, wide][::order], lambda result: checked.append(result.number) or True)
    assert found is low and checked == [0] and low.starts


def test_written_passes_over_a_trial_that_does_not_start():
    low, high = _short(0, drift=5.0), _short(1, drift=5.1, sigma=2e-3)
    found = refine.written([low, high], lambda result: result.number == 1)
    assert found is high and low.starts is False


def test_written_within_the_tie_takes_the_lower_sigma():
    low, high = _short(0, drift=5.0, sigma=3e-3), _short(1, drift=5.19, sigma=1e-3)
    assert refine.written([low, high], lambda result: True) is high
    assert refine.written([high, low], lambda result: True) is high


def test_written_of_a_trial_that_misses_a_row_is_the_largest_margin():
    missed = _short(0, drift=5.0, rows=-0.01)
    wide = _result(1, drift=100.0, margin=-0.1, starts=True)
    assert refine.written([missed, wide], lambda result: True) is wide
    assert refine.written([_short(2, drift=5.0)], lambda result: False) is None


# score

# benign figures at tt and the given ones at sf
def _figures(line=1.0, psrr=60.0, noise=5.0, supply=10.0, low=1.1, high=1.2, drift=2.0):
    found = {}
    for corner in ("tt", "sf"):
        picked = corner == "sf"
        found["temp", corner, 27.0, 1.8] = {"vref_pp_mv": drift if picked else 1.0}
        found["line", corner, 100.0, 1.8] = {"dvref_line_mv": line if picked else 1.0}
        found["psrr", corner, 100.0, 1.6] = {"psrr_1khz_db": psrr if picked else 60.0}
        found["noise", corner, 100.0, 1.8] = {"vn_100hz_uv": noise if picked else 5.0}
        found["op", corner, 100.0, 1.8] = {"vref": low if picked else 1.15, "idd_ua": supply if picked else 10.0}
        found["op", corner, 0.0, 1.8] = {"vref": high if picked else 1.15, "idd_ua": 10.0}
    return found


def _scored(rows, headroom=0.08, unclean=0.0, figures=None, miss=None, starts=None):
    result = Result(0, {}, figures=_figures() if figures is None else figures, miss=miss, starts=starts)
    refine.score(result, ({"H-M3": headroom, "H-M2": 0.09}, unclean, 1.5e-3), rows)
    return result


def test_benign_trial_is_feasible_and_tells_its_drift(rows):
    result = _scored(rows)
    assert result.feasible and result.sigma == 1.5e-3
    assert result.worst["drift"] == (2.0, "sf", 27.0, 1.8)
    assert result.value() == 2.0
    assert result.margins["line"] == pytest.approx(0.8)
    assert result.margins["H-M3"] == pytest.approx(0.6)


@pytest.mark.parametrize("figure, inside, outside, margin", [
    ("line", 4.99, 5.01, "line"),
    ("psrr", 40.01, 39.99, "psrr"),
    ("noise", 9.99, 10.01, "noise"),
    ("supply", 19.99, 20.01, "supply"),
    ("low", 1.001, 0.999, "vref"),
    ("high", 1.299, 1.301, "vref"),
])
def test_each_limit_just_inside_and_just_outside(rows, figure, inside, outside, margin):
    kept = _scored(rows, figures=_figures(**{figure: inside}))
    assert kept.feasible and 0 < kept.margins[margin] < 0.01
    dropped = _scored(rows, figures=_figures(**{figure: outside}))
    assert not dropped.feasible and -0.01 < dropped.margins[margin] < 0
    assert dropped.margin == dropped.margins[margin]
    assert dropped.value() == pytest.approx(refine.PENALTY * (1 - dropped.margin))
    assert dropped.value() > kept.value()


def test_headroom_just_inside_and_just_outside(rows):
    assert _scored(rows, headroom=0.0501).feasible
    assert not _scored(rows, headroom=0.0499).feasible


def test_drift_is_the_objective_not_a_limit(rows):
    result = _scored(rows, figures=_figures(drift=5.84))
    assert result.feasible and result.value() == 5.84


def test_a_screened_out_trial_is_never_feasible(rows):
    result = _scored(rows, unclean=0.25, figures={})
    assert not result.feasible and not result.worst and result.miss is None
    assert result.margins["crossing"] == pytest.approx(refine.UNCLEAN * 1.25)
    assert result.value() > _scored(rows, figures=_figures(line=9.0)).value()


def test_a_clean_trial_without_figures_is_a_miss(rows):
    result = _scored(rows, figures={})
    assert result.miss == "no figures" and result.margin == refine.MISS and not result.feasible


def test_a_simulated_miss_stays_a_miss(rows):
    result = _scored(rows, miss="op at sf: did not converge")
    assert not result.feasible and not result.worst and result.margin == refine.MISS


def test_a_trial_that_does_not_start_is_a_miss(rows):
    result = _scored(rows, starts=False)
    assert result.margins and min(result.margins.values()) > 0
    assert result.margin == refine.MISS and not result.feasible
    assert refine.best([result]) is None


# worst

PICKS = [("drift", "temp", "vref_pp_mv", max), ("line", "line", "dvref_line_mv", max),
         ("psrr", "psrr", "psrr_1khz_db", min), ("noise", "noise", "vn_100hz_uv", max),
         ("supply", "op", "idd_ua", max), ("vref_low", "op", "vref", min), ("vref_high", "op", "vref", max)]


@pytest.mark.parametrize("label, name, figure, pick", PICKS)
@pytest.mark.parametrize("order", [0, 1])
def test_worst_picks_either_order(label, name, figure, pick, order):
    values = [(1.11, "ss"), (1.12, "ff")]
    if order:
        values.reverse()
    figures = {key: dict(found) for key, found in _figures().items() if key[0] != name}
    for value, corner in values:
        figures[name, corner, 27.0, 1.8] = {"vref": 1.15, "idd_ua": 10.0, figure: value}
    found = refine.worst(Result(0, {}, figures=figures))
    assert found[label] == pick((1.11, "ss", 27.0, 1.8), (1.12, "ff", 27.0, 1.8))


@pytest.mark.parametrize("change", [
    lambda figures: {key: value for key, value in figures.items() if key[0] != "noise"},
    lambda figures: figures | {("psrr", "ss", 0.0, 1.95): {}},
    lambda figures: figures | {("line", "ss", 0.0, 1.8): {"dvref_line_mv": math.nan}},
], ids=["no noise", "no psrr figure", "nan line"])
def test_worst_of_a_missing_or_garbled_figure_fails(change):
    with pytest.raises(refine.RefineError):
        refine.worst(Result(7, {}, figures=change(_figures())))


# limits

def test_limits_of_the_committed_specification(rows):
    assert rows == refine.Limits(3.0, 5.0, 40.0, 10.0, 20.0, (1.0, 1.3), 0.05)


@pytest.mark.parametrize("change", [
    None,
    lambda text: text.replace('figure = "line.dvref_line_mv"\nmax = 5.0', 'figure = "line.dvref_line_mv"\nmax = '),
    lambda text: text.replace('name = "line"\n', 'name = "line_fast"\n'),
    lambda text: text.replace('figure = "line.dvref_line_mv"\nmax = 5.0',
                              'figure = "line.dvref_line_mv"\nmax = 5.0\nstretch = true'),
    lambda text: text.replace('figure = "line.dvref_line_mv"\nmax = 5.0', 'figure = "line.dvref_line_mv"\nmax = "5"'),
    lambda text: text.replace('figure = "psrr.psrr_1khz_db"\nmin = 40.0', 'figure = "psrr.psrr_1khz_db"\nmax = 40.0'),
    lambda text: text.replace('figure = "op.vref"', 'figure = "op.vbg"'),
    lambda text: 'kind = "analog"\nspec = "line"\n',
], ids=["missing", "garbled", "no line row", "line row a stretch", "line limit as text", "psrr without min",
        "vref of another figure", "spec not a table"])
def test_limits_of_a_missing_or_garbled_file_fail(tmp_path, change):
    path = tmp_path / "vref.limits.toml"
    if change is not None:
        text = refine.LIMITS.read_text()
        changed = change(text)
        assert changed != text
        path.write_text(changed)
    with pytest.raises(refine.RefineError):
        refine.limits(path)


# sizing and variables

def test_committed_record_round_trips(sizing):
    variables = refine.variables_of(sizing)
    assert variables["ai"] == "1/2" and variables["sink_scale"] == 5 and variables["m"] == pytest.approx(4.4)
    _same_sizing(sizing, refine.sizing(sizing, variables))


def _outside(sizing, name):
    if name == "first sizing":
        return record.load(FIRST_SIZING)
    if name == "twelve m1":
        counts = {"M1": 12, "M2": 36}
        return dataclasses.replace(sizing, devices={key: dataclasses.replace(device, count=counts.get(key, device.count))
                                                    for key, device in sizing.devices.items()})
    unit = dataclasses.replace(sizing.units["conveyor"], l=3.0)
    devices = {key: dataclasses.replace(device, unit=unit) if device.unit.name == "conveyor" else device
               for key, device in sizing.devices.items()}
    return dataclasses.replace(sizing, units=dict(sizing.units, conveyor=unit), devices=devices)


@pytest.mark.parametrize("name", ["first sizing", "twelve m1", "untabulated conveyor"])
def test_a_record_outside_the_space_has_no_variables(sizing, name):
    # the variables of trial 0 are enqueued, and a label outside the choices stops the search in its first round
    assert refine.variables_of(_outside(sizing, name)) is None


def _extremes(kit):
    for num, den in refine.AI:
        for high in (False, True):
            fixed = {name: refine.unit_choices(kit, device, name in refine.STACKED)[-1 if high else 0]
                     for name, device in refine.UNITS.items()}
            fixed.update({"ai": f"{num}/{den}", "sink_scale": 8 if high else 1, "m": 9.0 if high else 1.5,
                          "m1": 8 if high else 2, "n": 6.0 if high else 1.5, "mc6": 20 if high else 2,
                          "m7": 4 if high else 1, "m8": 4 if high else 1})
            fixed.update({f"l_{name}": lengths[-1 if high else 0] for name, lengths in refine.STARTUP_LENGTHS.items()})
            yield optuna.trial.FixedTrial(fixed)


def test_every_draw_is_a_lawful_sizing_record(sizing, kit, tmp_path):
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    study = optuna.create_study(sampler=optuna.samplers.TPESampler(seed=refine.SEED))
    trials = [study.ask() for _ in range(DRAWS)] + list(_extremes(kit))
    text = RECORD.read_text()
    path = tmp_path / "vref_bandgap.toml"
    for index, trial in enumerate(trials):
        variables = refine.suggest(trial, kit)
        found = refine.sizing(sizing, variables)
        path.write_text(refine.record_text(text, found, f"draw {index}"))
        loaded = record.load(path)
        _same_sizing(found, loaded)
        count = loaded.count
        assert count("M10") * count("M3") == count("M9") * (count("M3") + count("M4"))
        assert count("M6") == count("M3") and count("M4") < count("M3") and count("M5") < 10 * count("M3")
        assert all(loaded.units[name].l == variables[f"l_{name}"] for name in refine.STARTUP_LENGTHS)
        assert netlist.bandgap(loaded) and refine.trial_netlist(loaded)
        _same_sizing(found, refine.sizing(sizing, refine.variables_of(found)))


def test_trial_netlist_has_a_parameter_for_every_size(sizing, stacked):
    text = refine.trial_netlist(sizing)
    declared = {line.split()[1].split("=")[0] for line in text.splitlines() if line.startswith(".param ")}
    assert declared == set(refine.parameters(sizing)) == set(refine.parameters(stacked))
    assert "stack_conveyor" in declared and "stack_sink" not in declared
    assert "xm1_0 m1_1 P R R sky130_fd_pr__pfet_01v8_lvt" in text
    assert "rm1_bypass_2 N m1_2 {stack_conveyor > 2 ? 1e12 : 1e-3}" in text
    assert "xm3 N N VSS VSS sky130_fd_pr__nfet_01v8 w={w_sink} l={l_sink} m={count_m3} mult={count_m3}" in text


# record text

def _without_reason(text):
    return re.sub(r'(\[core\]\nreason = """\n).*?(""")', r"\1\2", text, count=1, flags=re.S)


def test_record_text_writes_the_changed_sizing(sizing, stacked, tmp_path):
    text = RECORD.read_text()
    written = refine.record_text(text, stacked, "a stacked trial")
    path = tmp_path / "vref_bandgap.toml"
    path.write_text(written)
    loaded = record.load(path)
    _same_sizing(stacked, loaded)
    assert loaded.reason == "a stacked trial"
    assert loaded.units["conveyor"].stack == 3 and loaded.units["sink"].stack == 1

    # comments and start-up nodes
    comments = [line for line in text.splitlines() if line.startswith("#")]
    assert [line for line in written.splitlines() if line.startswith("#")] == comments
    assert 'S4 = {unit = "replica", count = 1, nodes = ["Z", "K", "N", "VSS_START"]}' in written

    # back to the committed sizing, where the stack lines go again
    again = refine.record_text(written, sizing, "the committed sizing")
    assert _without_reason(again) == _without_reason(text)


@pytest.mark.parametrize("case, message", [("m4_missing", "no line for M4"), ("core_missing", "no core reason")])
def test_record_text_without_a_device_or_reason_fails(sizing, case, message):
    with pytest.raises(refine.RefineError, match=message):
        refine.record_text((CASES / "records" / f"{case}.toml").read_text(), sizing, "a trial")


def test_record_text_without_a_unit_fails(sizing, stacked):
    text = RECORD.read_text().replace("[unit.follower]", "[unit.spare]")
    with pytest.raises(refine.RefineError, match="no line for follower"):
        refine.record_text(text, stacked, "a trial")


def test_write_record_reads_back(stacked, tmp_path):
    path = tmp_path / "vref_bandgap.toml"
    path.write_text(RECORD.read_text())
    loaded = refine.write_record(path, stacked, "refined, trial 7")
    _same_sizing(stacked, loaded)
    _same_sizing(stacked, record.load(path))
    assert list(tmp_path.iterdir()) == [path]
    assert loaded.path == path


def test_write_record_of_an_unlawful_sizing_leaves_the_record(sizing, tmp_path):
    path = tmp_path / "vref_bandgap.toml"
    path.write_text(RECORD.read_text())
    devices = dict(sizing.devices, M5=dataclasses.replace(sizing.devices["M5"], count=100))
    with pytest.raises(record.RecordError, match="M5 must have fewer than ten times"):
        refine.write_record(path, dataclasses.replace(sizing, devices=devices), "a trial")
    assert path.read_text() == RECORD.read_text()
    assert list(tmp_path.iterdir()) == [path]


# ngspice, one process at a time

@pytest.fixture(scope="module")
def committed_vref(tmp_path_factory):
    folder = tmp_path_factory.mktemp("committed")
    return bench.run("op", folder, "tt", 27.0, 1.8, ["vref"], netlists=bench.NETLISTS)["vref"]


def test_trial_netlist_of_the_committed_record_matches(sizing, committed_vref, tmp_path):
    netlists = refine.write_netlists(sizing, tmp_path / "netlists")
    found = bench.run("op", tmp_path / "op", "tt", 27.0, 1.8, ["vref"], netlists=netlists)["vref"]
    assert abs(found - committed_vref) < 0.1e-3


def test_stacked_trial_netlist_set_to_the_committed_record_matches(sizing, stacked, committed_vref, tmp_path):
    netlists = refine.write_netlists(stacked, tmp_path / "netlists")
    outcomes = batch.run_corner("op", [refine.parameters(sizing)], "tt", tmp_path / "round", ["vref"],
                                netlists=netlists)
    assert outcomes[0].passes, outcomes[0].reason
    assert abs(outcomes[0].figures["vref"] - committed_vref) < 0.1e-3


def test_stacked_conveyor_matches_the_netlist_writer(tmp_path):
    # the first sizing has no cascode, whose node the op bench reads, so core_op is run instead
    first = record.load(FIRST_SIZING)
    assert first.units["conveyor"].stack == 3
    own = netlist.write(first, tmp_path / "own")[0].parent
    trial = refine.write_netlists(first, tmp_path / "trial")
    found = [bench.run("core_op", tmp_path / label, "tt", 27.0, 1.8, ["vref"], netlists=netlists)["vref"]
             for label, netlists in (("own_run", own), ("trial_run", trial))]
    assert abs(found[0] - found[1]) < 1e-3


def test_lvt_shunt_of_the_trial_netlist_matches_the_netlist_writer(sizing, tmp_path):
    # the committed shunt is nfet_01v8, so the switch of the trial netlist picks the other flavour here
    lvt = refine.sizing(sizing, dict(refine.variables_of(sizing), shunt="nfet_01v8_lvt w=2 l=1 stack=1"))
    assert lvt.devices["M7"].unit.device == refine.NFET_LVT
    own = netlist.write(lvt, tmp_path / "own")[0].parent
    outcomes = batch.run_corner("op", [refine.parameters(lvt)], "fs", tmp_path / "round", ["vref"],
                                netlists=refine.write_netlists(sizing, tmp_path / "trial"))
    assert outcomes[0].passes, outcomes[0].reason
    alone = bench.run("op", tmp_path / "own_run", "fs", 27.0, 1.8, ["vref"], netlists=own)["vref"]
    assert abs(outcomes[0].figures["vref"] - alone) < 0.1e-3
    assert abs(alone - bench.run("op", tmp_path / "committed", "fs", 27.0, 1.8, ["vref"])["vref"]) > 1e-3


# batch temperature

def test_batch_temperature_matches_single_runs(tmp_path):
    figures = ["vref", "idd_ua"]
    outcomes = batch.run_corner("op", [{batch.TEMP: 0.0}, {batch.TEMP: 100.0}], "sf", tmp_path / "round", figures)
    for outcome, temp in zip(outcomes, (0.0, 100.0)):
        assert outcome.passes, outcome.reason
        alone = bench.run("op", tmp_path / f"temp_{temp:g}", "sf", temp, 1.8, figures)
        assert outcome.figures == {name: alone[name] for name in figures}
    assert outcomes[0].figures["idd_ua"] != outcomes[1].figures["idd_ua"]


def test_batch_temperature_follows_each_reset():
    text = batch.deck("op", "sf", 27.0, 1.8, [{batch.TEMP: 0.0, "vdd": 1.6}, {batch.TEMP: 100.0, "vdd": 1.95}])
    lines = text.splitlines()
    resets = [index for index, line in enumerate(lines) if line == "reset"]
    assert [lines[index + 1] for index in resets] == ["option temp=0.0", "option temp=100.0"]
    assert not any(line.startswith("alterparam temp") for line in lines)


@pytest.mark.parametrize("trials", [
    [{batch.TEMP: 0.0, "vdd": 1.8}, {"vdd": 1.8}],
    [{"vdd": 1.8}, {batch.TEMP: 0.0, "vdd": 1.8}],
    [{batch.TEMP: "hot"}],
    [{batch.TEMP: math.inf}],
], ids=["second without", "first without", "text", "infinite"])
def test_a_round_with_an_unfit_temperature_fails(tmp_path, trials):
    with pytest.raises(spice.SpiceError):
        batch.checked(trials)
    with pytest.raises(spice.SpiceError):
        batch.run_corner("op", trials, "sf", tmp_path, ["vref"])
    assert not (tmp_path / "op.sp").exists()


# report

SPEED = {"trials": 2, "corner": "tt", "batch_s": 30.0, "single_s": 120.0, "processes_batch": 5,
         "processes_single": 32}


def _run_file(tmp_path, results, **changes):
    data = {"command": "python -m modalvref.sizing.refine", "trials": len(results), "round": 10, "seed": 15,
            "jobs": 8, "wall_s": 60.0, "cpu_s": 480.0, "speed": SPEED}
    data.update(changes)
    refine.save(tmp_path / "results.json", results, data)
    return tmp_path / "results.json"


def test_run_file_reads_back(tmp_path):
    results = [_result(0, drift=5.0, starts=True), _short(1, drift=4.0)]
    data, found = refine.load_run(_run_file(tmp_path, results))
    assert [result.number for result in found] == [0, 1] and data["seed"] == 15
    assert found[1].worst["drift"] == (4.0, "tt", 27.0, 1.8) and found[0].starts is True
    assert refine.meets_rows(found[1]) and found[1].margins == results[1].margins


@pytest.mark.parametrize("change", ["missing", "garbled", "unfinished", "short"])
def test_run_file_missing_garbled_or_unfinished_fails(tmp_path, change):
    path = _run_file(tmp_path, [_result(0)], **({"trials": 2} if change == "short" else {}))
    if change == "missing":
        path.unlink()
    elif change == "garbled":
        path.write_text(path.read_text()[:-20])
    elif change == "unfinished":
        refine.save(path, [_result(0)])
    with pytest.raises(refine.RefineError):
        refine.load_run(path)


@pytest.mark.parametrize("change", [
    lambda data: data["results"][0].pop("margins"),
    lambda data: data["speed"].pop("single_s"),
    lambda data: data["results"][0].update(worst=[5.0, "tt", 27.0, 1.8]),
    lambda data: data["results"][0]["worst"].update(drift=[5.0, "tt"]),
    lambda data: data["results"][0].update(sigma="small"),
    lambda data: data.update(trials="1"),
    lambda data: data["speed"].update(batch_s="30 s"),
    lambda data: data.update(results=["trial 0"]),
], ids=["result without margins", "speed without single_s", "worst as a list", "drift of two fields",
        "sigma as text", "trials as text", "batch time as text", "result as text"])
def test_run_file_with_a_missing_or_garbled_key_fails(tmp_path, change):
    path = _run_file(tmp_path, [_result(0)])
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    with pytest.raises(refine.RefineError):
        refine.load_run(path)


@pytest.mark.parametrize("order", [1, -1])
def test_convergence_takes_the_best_margin_of_every_hundred(order):
    results = [_result(number, margin=-0.9) for number in range(250)]
    results[50], results[150] = _result(50, margin=-0.1), _result(150, margin=-0.3)
    first = -0.1 if order == 1 else -0.3
    assert refine.convergence(results[::order]) == [(100, first, None), (200, -0.1, None), (250, -0.1, None)]


def test_convergence_keeps_the_best_so_far():
    results = [_result(0, drift=5.0, margin=-0.5), _result(1, drift=4.0, margin=0.1),
               _result(2, drift=6.0, margin=-0.2), _result(3, drift=3.0, margin=0.2)]
    assert refine.convergence(results, step=2) == [(2, 0.1, 4.0), (4, 0.2, 3.0)]
    assert refine.convergence(results[:1], step=2) == [(1, -0.5, None)]


# progress

def test_progress_line_without_a_feasible_trial():
    results = [_result(0, margin=-0.3), _result(1, margin=-0.1, miss="no figures"), _result(2, margin=-0.5)]
    assert refine.progress_line(results, results, 12.4) == (
        "round 1: 3 trials, 0 feasible, 1 missed, none feasible, best margin -0.300, 12 s")


@pytest.mark.parametrize("order", [1, -1])
def test_progress_line_names_the_least_drift(order):
    # the higher drift has the lower sigma and the larger margin, so only the drift can pick trial 3
    low, high = _result(3, drift=4.0, sigma=3e-3, margin=0.2), _result(4, drift=6.0, sigma=1e-3, margin=0.5)
    results = [_result(0, margin=-0.3)] + [low, high][::order]
    line = refine.progress_line(results, results[1:], 30.0)
    assert line == "round 1: 3 trials, 2 feasible, 0 missed, best drift 4.00 mV (trial 3), best margin +0.500, 30 s"


# run section

def test_run_section_rates_follow_the_timing(sizing, kit):
    # batch and single differ by two, so a swap shows 1.00 against 2.00 and a speed-up of 0.5
    data = {"jobs": 8, "wall_s": 600.0, "cpu_s": 120.0, "speed": dict(SPEED, batch_s=60.0, single_s=120.0)}
    results = [_result(number) for number in range(8)]
    assert refine.rates(data, len(results)) == (4.0, 2.0, 1.0, 2.0)
    lines = refine.run_section(data, results, sizing, kit)
    assert "| trials per processor minute, whole run | 4.00 |" in lines
    assert "| trials at tt per processor minute, batch runner (5 processes a corner) | 2.00 |" in lines
    assert "| the same trials with one ngspice process a bench point (32 processes for 2 trials) | 1.00 |" in lines
    assert "| speed-up of the batch runner | 2.0 times |" in lines


def test_run_section_names_what_the_search_leaves(sizing, kit):
    assert not any(isinstance(key, tables.MosKey) and key.device == refine.NFET and key.stack > 1
                   for key in kit.units())
    assert set(refine.STARTUP_LENGTHS) == {"injector", "replica", "pulldown"}
    text = refine.held(sizing, kit)
    assert "the kit tables hold no stacked nfet_01v8 unit" in text
    assert "only the lengths of S1, S2, S4 and S6 are searched" in text
    assert "the widths of S1, S2, S4, S5, S6 and S7 and the lengths of S5 and S7 stay as recorded" in text
    assert "S3 is drawn in the source unit" in text
    assert "MC6 keeps its gate on R" in text and "DR-14" in text


# netlists of the report

@pytest.mark.parametrize("flavour", [refine.NFET, refine.NFET_LVT])
def test_switched_netlist_draws_m7_as_the_trial_netlist(sizing, flavour):
    shunt = refine.unit_label(tables.MosKey(flavour, 2.0, 1.0, 1), flavoured=True)
    found = refine.sizing(sizing, dict(refine.variables_of(sizing), shunt=shunt))
    own, switched = netlist.bandgap(found).splitlines(), refine.switched_netlist(found).splitlines()
    on = refine.UNITS["shunt"].index(flavour)
    assert set(own) - set(switched) == {f"xm7 VREF X VSS VSS {flavour} w=2 l=1 m=2 mult=2"}
    assert set(switched) - set(own) == {
        f"xm7_flavour_0 m7_flavour_0 X VSS VSS {refine.NFET} w=2 l=1 m=2 mult=2",
        f"xm7_flavour_1 m7_flavour_1 X VSS VSS {refine.NFET_LVT} w=2 l=1 m=2 mult=2",
        f"rm7_flavour_{on} VREF m7_flavour_{on} 1e-3",
        f"rm7_flavour_{1 - on} VREF m7_flavour_{1 - on} 1e15"}


def test_netlists_text_splits_the_difference():
    text = refine.netlists_text(5.879, 5.839, 5.869, 5.849, "sf", 1.95)[0]
    assert "At sf and 1.95 V the temp bench gives 5.879 mV on the batch runner, 5.869 mV" in text
    assert "accounts for +0.010 mV, the switched M7 for +0.010 mV and the stackable units" in text
    assert text.endswith("for +0.020 mV.")


# proposal

def _proposal():
    text = refine.REPORT.read_bytes()
    heading = b"\n" + refine.PROPOSAL.encode() + b"\n"
    assert text.count(heading) == 1
    return text, text[text.index(heading) + 1:]


def test_report_carries_the_proposal_over(tmp_path):
    text, proposal = _proposal()
    path = tmp_path / "refine.md"
    path.write_bytes(text)
    lines = ["Written by a test.", "", "# Refinement of the reference", ""]
    for _ in range(2):
        refine.write_report(lines, path)
        assert path.read_bytes() == b"Written by a test.\n\n# Refinement of the reference\n\n" + proposal


def test_report_without_a_proposal_gets_none(tmp_path):
    text, proposal = _proposal()
    lines = ["# Refinement of the reference", ""]
    path = tmp_path / "refine.md"
    path.write_bytes(text[:-len(proposal)])
    refine.write_report(lines, path)
    assert path.read_bytes() == b"# Refinement of the reference\n\n"

    # a first report
    first = tmp_path / "first.md"
    refine.write_report(lines, first)
    assert first.read_bytes() == b"# Refinement of the reference\n\n"


# command line

def _command(*arguments, folder):
    return subprocess.run([sys.executable, "-m", "modalvref", *arguments], cwd=folder, capture_output=True,
                          text=True, timeout=120)


def test_refine_command_lists_the_options_of_refine(tmp_path):
    done = _command("refine", "--help", folder=tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith("usage: modalvref refine")
    for option in ("--record", "--trials", "--round", "--seed", "--jobs", "--folder", "--write", "--report"):
        assert f"  {option}" in done.stdout, option


def test_refine_command_with_a_bad_option_fails(tmp_path):
    # --report on an empty folder stops at once, should the bad option ever get through
    done = _command("refine", "--no-such-option", "--report", "--folder", str(tmp_path), folder=tmp_path)
    assert done.returncode != 0
    assert "modalvref refine: error: unrecognized arguments: --no-such-option" in done.stderr
