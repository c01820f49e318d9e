import math

import pytest

from modalvref.sim import batch, bench
from modalvref.sizing import choose


@pytest.mark.parametrize("text, values", [("40:42", [40, 41, 42]), ("44:44", [44]), (" 1 : 2 ", [1, 2])])
def test_counts(text, values):
    assert choose.counts(text) == values


@pytest.mark.parametrize("text", ["", "44", "44:43", "0:3", "a:b", "40-48", "4.5:6"])
def test_garbled_counts_fail(text):
    with pytest.raises(choose.ChooseError):
        choose.counts(text)


def test_copy_sweeps_one_device(tmp_path):
    folder = choose.parameterised(bench.NETLISTS, tmp_path / "copy", "M5")
    text = (folder / "vref_bandgap.spice").read_text()
    assert text.splitlines()[0] == ".param units=44"
    assert "xm5 X N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m={units} mult={units}" in text
    assert text.count("{units}") == 2
    assert "m={units}" not in (bench.NETLISTS / "vref_bandgap.spice").read_text()


@pytest.mark.parametrize("device", ["M99", "Q2"])
def test_copy_of_a_device_without_one_line_fails(tmp_path, device):
    with pytest.raises(choose.ChooseError, match=device):
        choose.parameterised(bench.NETLISTS, tmp_path / "copy", device)


@pytest.mark.parametrize("old, new", [(" mult=44", " mult=43"), (" mult=44", "")])
def test_copy_of_a_device_whose_mult_is_not_its_count_fails(tmp_path, old, new):
    source = bench.copy_netlists(bench.NETLISTS, tmp_path / "source")
    path = source / "vref_bandgap.spice"
    text = path.read_text()
    assert text.count(" m=44" + old) == 1
    path.write_text(text.replace(" m=44" + old, " m=44" + new))
    with pytest.raises(choose.ChooseError, match="mult="):
        choose.parameterised(source, tmp_path / "copy", "M5")


def _outcome(index, count, corner, drift=None, reason=None):
    figures = {} if drift is None else {choose.FIGURE: drift}
    return batch.Outcome(index, corner, {choose.PARAMETER: count}, figures, reason)


def test_worst_of_each_count_and_the_best_count_in_any_order():
    outcomes = {("tt", 1.6): [_outcome(0, 43, "tt", 2.0), _outcome(1, 44, "tt", 3.5)],
                ("sf", 1.95): [_outcome(0, 43, "sf", 6.4), _outcome(1, 44, "sf", 5.8)]}
    table = choose.worst(outcomes)
    assert table[43] == (6.4, "sf", 1.95) and table[44] == (5.8, "sf", 1.95)
    assert choose.best(table) == 44
    assert choose.best(dict(reversed(list(table.items())))) == 44
    assert choose.worst(dict(reversed(list(outcomes.items())))) == table


def test_a_count_that_missed_anywhere_is_never_chosen():
    outcomes = {("tt", 1.6): [_outcome(0, 39, "tt", 0.5), _outcome(1, 44, "tt", 5.9)],
                ("sf", 1.6): [_outcome(0, 39, "sf", reason="vref_pp_mv = nan"), _outcome(1, 44, "sf", 5.8)]}
    table = choose.worst(outcomes)
    assert math.isinf(table[39][0]) and "nan" in table[39][1]
    assert choose.best(table) == 44


def test_tie_takes_fewer_units_and_all_missed_is_none():
    assert choose.best({45: (5.0, "sf", 1.6), 44: (5.0, "ss", 1.6)}) == 44
    assert choose.best({44: (math.inf, "sf 1.6 V: nan", 1.6)}) is None
