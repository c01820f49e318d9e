import pytest

from modalvref.sim import spice
from modalvref.sizing import equations, level1

SIZINGS = [(0.6, 10, 5, 0.5), (0.5, 5, 7, 0.5)]


@pytest.mark.parametrize("ai, n, m, r", SIZINGS)
def test_simulated_gain_follows_the_derived_form(ai, n, m, r, tmp_path):
    figures = level1.simulate(ai, n, m, r, tmp_path)
    derived = equations.derived_gain(m, r, ai, n)
    printed = equations.printed_gain(m, r, ai, n)
    assert figures["gain"] == pytest.approx(derived, rel=1e-3)
    assert abs(printed / figures["gain"] - 1) > 0.01


@pytest.mark.parametrize("ai, n, m, r", SIZINGS)
def test_simulated_current_follows_keff(ai, n, m, r, tmp_path):
    figures = level1.simulate(ai, n, m, r, tmp_path)
    k1 = level1.KP_P / 2 * level1.CONVEYOR_UNIT[0] / level1.CONVEYOR_UNIT[1]
    assert figures["id1"] == pytest.approx(equations.core_current(k1, ai, n, figures["vptat"]), rel=1e-3)
    assert figures["vref"] == pytest.approx(level1.operating_point(ai, n, m, r)["vref"], rel=1e-3)


def test_deck_names_its_writer():
    assert level1.deck(*SIZINGS[0]).splitlines()[0].startswith("* level-1 square-law core, written by modalvref/sizing/level1.py")


def test_missing_figure_fails(tmp_path, monkeypatch):
    plain = level1.deck
    monkeypatch.setattr(level1, "deck", lambda *sizing: plain(*sizing).replace("print gain", "print"))
    with pytest.raises(spice.SpiceError, match="printed no value of gain"):
        level1.simulate(*SIZINGS[0], tmp_path)


@pytest.mark.parametrize("ai, n, m, r", [(0.6, 10, 10, 0.5), (10, 10, 5, 0.5), (0.6, 0, 5, 0.5), (0.6, 10, 5, 0)])
def test_garbled_sizing_fails_before_ngspice(ai, n, m, r):
    with pytest.raises(ValueError):
        level1.deck(ai, n, m, r)
