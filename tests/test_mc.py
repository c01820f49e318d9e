import math

import pytest

from modalvref import mc
from modalvref.sim import bench, spice

NAN = math.nan


def samples(*pairs, corner="tt"):
    return [mc.Sample(corner, seed, vref, drift) for seed, (vref, drift) in enumerate(pairs, 1)]


# figures of a log

@pytest.mark.parametrize("log, value", [("vref = 1.0362\n", 1.0362), ("  VREF =  9.9e-01 \n", 0.99),
                                        ("vref = 0.0000000000e+00,1.0000000000e+00\n", NAN)])
def test_figure_reads_a_number_or_the_guard(log, value):
    found = mc.figure("Note: something\n" + log + "Note: done\n", "vref")
    assert found == pytest.approx(value, nan_ok=True)


@pytest.mark.parametrize("log", ["", "vref_pp_mv = 3.2\n", "vref = abc\n", "vref = nan\n", "vref = inf\n",
                                 "vref = 1.0,0.0\n", "vref = 1.01\nvref = 1.02\n"])
def test_missing_or_garbled_figure_fails(log):
    with pytest.raises(mc.McError):
        mc.figure(log, "vref")


def test_guard_nan_as_ngspice_prints_it(tmp_path):
    deck = "\n".join(["* the guard's nan", "v1 a 0 1", "r1 a 0 1k", ".control", "op", "let nan = sqrt(-1)",
                      "let vref = nan", "print vref", ".endc", ".end"])
    assert math.isnan(mc.figure(spice.run(deck, tmp_path, "guard"), "vref"))


# statistics

def test_spread_leaves_out_the_dead_samples():
    mean, sigma, ratio = mc.spread([1.0, NAN, 1.02, 0.98, NAN])
    assert mean == pytest.approx(1.0)
    assert sigma == pytest.approx(0.02)
    assert ratio == pytest.approx(0.02)
    assert mc.dead([1.0, NAN, 1.02, 0.98, NAN]) == 2
    assert mc.live([NAN, 1.0]) == [1.0]


@pytest.mark.parametrize("values", [[], [1.0], [1.0, NAN], [NAN, NAN, NAN]])
def test_spread_of_fewer_than_two_live_samples_fails(values):
    with pytest.raises(mc.McError):
        mc.spread(values)


def test_worst_and_least_in_either_order():
    found = samples((1.03, 2.5), (NAN, NAN), (0.99, 4.2), (1.05, 1.1))
    for order in (found, found[::-1]):
        assert mc.worst(order, "drift").seed == 3
        assert mc.least(order, "drift").seed == 4
        assert mc.worst(order, "vref").seed == 4
        assert mc.least(order, "vref").seed == 3


def test_a_tie_goes_to_the_lower_seed():
    found = samples((1.0, 4.2), (1.0, 4.2))
    assert mc.worst(found, "drift").seed == 1 and mc.worst(found[::-1], "drift").seed == 1
    assert mc.least(found, "vref").seed == 1 and mc.least(found[::-1], "vref").seed == 1


def test_worst_of_no_live_sample_fails():
    with pytest.raises(mc.McError):
        mc.worst(samples((NAN, NAN)), "drift")
    with pytest.raises(mc.McError):
        mc.least([], "vref")


@pytest.mark.parametrize("drift, count", [(2.999, 1), (3.0, 1), (3.001, 0), (NAN, 0)])
def test_drift_just_either_side_of_the_row(drift, count):
    assert mc.within([drift], 3.0) == count


@pytest.mark.parametrize("ratio, met", [(0.013332, True), (0.013333, True), (0.013334, False)])
def test_spread_just_either_side_of_the_row(ratio, met):
    assert mc.spread_met(ratio, mc.limits().spread) is met


@pytest.mark.parametrize("predicted, inside", [(0.02499, True), (0.02501, False), (0.01501, True), (0.01499, False)])
def test_prediction_just_either_side_of_the_bound(predicted, inside):
    error, found = mc.prediction(0.020, predicted)
    assert found is inside
    assert error == pytest.approx((predicted - 0.020) / 0.020)


def test_summary_counts_dead_and_latched_samples():
    found = samples((1.03, 2.5), (NAN, NAN), (0.99, 4.2), (1.05, NAN), (1.01, 3.001))
    figures = mc.summarize(found, 3.0)
    assert (figures.count, figures.live_vref, figures.live_drift, figures.within) == (5, 4, 3, 1)
    assert figures.worst_drift.seed == 3 and figures.low.seed == 3 and figures.high.seed == 4
    assert figures.median_drift == pytest.approx(3.001)
    assert figures.seeds == (1, 2, 3, 4, 5)


def test_limits_are_the_rows_of_the_specification(tmp_path):
    rows = mc.limits()
    assert (rows.spread, rows.drift_mv, rows.samples) == (0.013333, 3.0, 40)
    text = mc.LIMITS.read_text().replace('name = "spread"', 'name = "spread_old"')
    (tmp_path / "limits.toml").write_text(text)
    with pytest.raises(mc.McError, match="no spread row"):
        mc.limits(tmp_path / "limits.toml")
    with pytest.raises(mc.McError):
        mc.limits(tmp_path / "none.toml")


@pytest.mark.parametrize("text, corners", [(["tt"], ["tt"]), (["tt,ss"], ["tt", "ss"]),
                                           (["ff", "tt ff"], ["ff", "tt"])])
def test_corner_lists(text, corners):
    assert mc.corner_list(text) == corners


@pytest.mark.parametrize("text", [["xx"], ["tt,typ"], [""]])
def test_unknown_corner_fails(text):
    with pytest.raises(mc.McError):
        mc.corner_list(text)


# the mismatch budget

@pytest.mark.parametrize("value", [NAN, -0.01, 0.0, "18 mV"])
def test_budget_that_gives_no_sigma_fails(monkeypatch, value):
    monkeypatch.setattr(mc.mismatch, "predicted_sigma", lambda record: value)
    with pytest.raises(mc.McError):
        mc.predicted_sigma()


def test_budget_sigma_beside_the_run(monkeypatch):
    monkeypatch.setattr(mc.mismatch, "predicted_sigma", lambda record: 0.018)
    assert mc.predicted_sigma() == 0.018
    figures = mc.summarize(samples((1.0, 2.0), (1.02, 2.5), (0.98, 3.5)), 3.0)
    line = mc.table([figures], mc.limits(), 0.018, compare=True)[-1]
    assert "18.00 mV, -10.0% against the sigma of this run, within 25%" in line


# samples file and histograms

def test_samples_file_round_trip(tmp_path):
    found = samples((1.0362, 2.5), (NAN, NAN), (0.99, 13.3))
    path = tmp_path / "mc_samples.csv"
    mc.write_samples(path, found, "python -m modalvref.mc --samples 3 at commit 0c9c4a8")
    run, back = mc.read_samples(path)
    assert run == "python -m modalvref.mc --samples 3 at commit 0c9c4a8"
    assert [(item.corner, item.seed) for item in back] == [("tt", 1), ("tt", 2), ("tt", 3)]
    assert back[0].vref == 1.0362 and math.isnan(back[1].vref) and math.isnan(back[1].drift)


@pytest.mark.parametrize("text", [
    "", "corner,seed,vref_v,drift_mv\ntt,1,1.0,2.0\n",
    "# written by x; y\nseed,vref_v,drift_mv\n1,1.0,2.0\n",
    "# written by x; y\ncorner,seed,vref_v,drift_mv\n",
    "# written by x; y\ncorner,seed,vref_v,drift_mv\ntt,1,abc,2.0\n",
    "# written by x; y\ncorner,seed,vref_v,drift_mv\ntt,1,1.0\n",
    "# written by x; y\ncorner,seed,vref_v,drift_mv\ntyp,1,1.0,2.0\n",
    "# written by x; y\ncorner,seed,vref_v,drift_mv\ntt,1,1.0,2.0\ntt,1,1.0,2.0\n"])
def test_garbled_samples_file_fails(tmp_path, text):
    path = tmp_path / "mc_samples.csv"
    path.write_text(text)
    with pytest.raises(mc.McError):
        mc.read_samples(path)


def test_histograms_are_drawn_again_from_the_samples_file(tmp_path):
    report = tmp_path / "mc.md"
    files = mc.outputs(report)
    mc.write_samples(files["samples"], samples((1.0362, 2.5), (NAN, NAN), (0.99, 13.3), (1.05, 1.2)),
                     "python -m modalvref.mc at commit 0c9c4a8")
    assert mc.main(["--plot-only", "--report", str(report)]) == 0
    for name in ("vref", "drift"):
        assert files[name].read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    files["samples"].unlink()
    assert mc.main(["--plot-only", "--report", str(report)]) == 2


# real benches

def test_two_samples_end_to_end(tmp_path, capsys):
    report = tmp_path / "runs" / "mc.md"
    assert mc.main(["--samples", "2", "--jobs", "2", "--folder", str(tmp_path / "mc"), "--report", str(report)]) == 0
    text = report.read_text()
    assert text.startswith("Written by `python -m modalvref.mc --samples 2")
    for part in ("## Figures at tt", "| sigma over mean |", "| worst drift |", "sigma predicted by the mismatch budget",
                 "mc_vref.png", "mc_drift.png", "seeds 1 to 2"):
        assert part in text
    _, found = mc.read_samples(mc.outputs(report)["samples"])
    assert [item.seed for item in found] == [1, 2]
    assert all(0.5 <= item.vref <= 1.2 and item.drift > 0 for item in found)

    # the temp bench at 27 C sees the very sample of the mc bench with the same seed
    deck = bench.deck("temp", "tt", 27.0, 1.8, seed=2).replace("dc temp 0 100 5", "dc temp 27 28 1")
    deck = deck.replace("print vref_pp_mv", "let vref_27 = v(VREF)[0]\nprint vref_27")
    assert mc.figure(spice.run(deck, tmp_path / "pair", "pair"), "vref_27") == pytest.approx(found[1].vref, rel=1e-6)


def test_a_bench_without_its_figure_fails_the_run(tmp_path):
    benches = tmp_path / "benches"
    benches.mkdir()
    for name in mc.FIGURES:
        text = (bench.BENCHES / f"{name}.sp").read_text()
        (benches / f"{name}.sp").write_text(text.replace("print vref\n", "print labelled\n"))
    with pytest.raises(mc.McError, match="tt seed 1, bench mc: printed no vref"):
        mc.simulate(["tt"], [1], tmp_path / "runs", jobs=2, benches=benches)
