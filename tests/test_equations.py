import itertools
import math

import numpy as np
import pytest
import sympy as sp

from modalvref.sizing import equations as eq
from modalvref.sizing import paper


# paper's worked example, section III
def test_alpha_and_keff_of_the_worked_example():
    assert round(eq.conveyor_alpha(0.6, 10), 3) == 0.755
    assert round(eq.effective_k(1.0, 0.6, 10), 3) == 1.754
    assert eq.effective_k(200e-6, 0.6, 10) == pytest.approx(1.754 * 200e-6, rel=1e-3)


def test_ptat_voltage_at_300_kelvin():
    vptat = eq.ptat_voltage(300, area=10, current_ratio=10)
    assert round(vptat * 1e3, 1) == 119.1
    assert vptat == pytest.approx(0.120, abs=1e-3)
    assert eq.ptat_voltage(300) == vptat
    assert eq.current_density_ratio(10, 10) == 100


def test_thermal_voltage_from_exact_constants():
    assert eq.thermal(300) == pytest.approx(0.025852, rel=1e-5)
    assert eq.thermal_voltage.subs(eq.T, 300) == sp.Rational(1380649 * 300, 16021766340)


def test_core_current_follows_keff():
    assert eq.core_current(20e-6, 0.6, 10, 0.125) == pytest.approx(1.754 * 20e-6 * 0.125**2, rel=1e-3)


# paper's loop example, section V
def test_loop_example_of_section_five():
    gn, gd = eq.loop_conductances(0.56e-6, 200e-6, 300)
    assert gd == pytest.approx(215e-6, rel=0.01)
    assert gn == pytest.approx(21e-6, rel=0.01)
    assert gd > gn
    assert eq.outer_loop_gain(0.56e-6, 200e-6, 300) < 1
    assert eq.return_ratio(0.56e-6, 200e-6, 300) == pytest.approx(gn / (gn + gd))


def test_conductances_meet_at_a_hundredth_of_four_k_vt_squared():
    current = eq.equal_conductance(200e-6, 300)
    assert current == pytest.approx(4 * 200e-6 * eq.thermal(300)**2 / 100)
    gn, gd = eq.loop_conductances(current, 200e-6, 300)
    assert gn == pytest.approx(gd)
    assert eq.return_ratio(current, 200e-6, 300) == pytest.approx(0.5)


def test_loop_gain_falls_through_one_at_four_k_vt_squared():
    current = eq.unity_loop(200e-6, 300)
    assert eq.outer_loop_gain(current, 200e-6, 300) == pytest.approx(1.0)
    assert eq.outer_loop_gain(1.01 * current, 200e-6, 300) < 1
    assert eq.outer_loop_gain(0.99 * current, 200e-6, 300) > 1


# gain forms
def test_derived_gain_of_the_worked_sizing():
    alpha = 1 - math.sqrt(0.06)
    assert eq.derived_gain(5, 0.5, 0.6, 10) == pytest.approx((math.sqrt(10) - math.sqrt(0.06)) / alpha)
    assert eq.printed_gain(5, 0.5, 0.6, 10) == pytest.approx((math.sqrt(10) - math.sqrt(0.1)) / alpha)


def test_gain_forms_agree_only_at_unit_mirror_gain():
    assert eq.printed_gain(5, 0.5, 1.0, 5) == pytest.approx(eq.derived_gain(5, 0.5, 1.0, 5))
    assert eq.printed_gain(5, 0.5, 0.6, 10) < eq.derived_gain(5, 0.5, 0.6, 10)
    assert eq.printed_gain(5, 0.5, 1.5, 10) > eq.derived_gain(5, 0.5, 1.5, 10)


def test_reference_voltage():
    vref = eq.reference_voltage(0.65, 0.12, 5, 0.5, 0.6, 10)
    assert vref == pytest.approx(0.65 + 0.12 * eq.derived_gain(5, 0.5, 0.6, 10))


def test_gain_from_the_square_law_loop():
    vsg1 = sp.Symbol("V_th") + sp.sqrt(eq.I / eq.k)
    vsg2 = sp.Symbol("V_th") + sp.sqrt(eq.Ai * eq.I / (eq.n * eq.k))
    vsg8 = sp.Symbol("V_th") + sp.sqrt(eq.m * eq.I / (eq.r * eq.k))
    vs = sp.Symbol("V_S")
    vr = vs + vsg1 - vsg2
    vref = vs - vsg2 + vsg8
    assert sp.simplify((vref - vs) / (vr - vs) - eq.gain) == 0


# nic stability
def test_nic_condition_reduces_to_a_current_bound():
    reduced = eq.alpha * sp.sqrt(eq.I) / (2 * sp.sqrt(eq.k)) - (eq.Ai - sp.Rational(1, 10)) * eq.Vt
    assert sp.simplify(eq.nic_excess * eq.I - reduced) == 0
    (root,) = sp.solve(sp.Eq(eq.r1, eq.Ai * eq.r2), eq.I)
    assert sp.simplify(root - eq.nic_current_bound) == 0


def test_nic_current_bound_is_a_ptat_bound():
    difference = (eq.primary_current - eq.nic_current_bound) * eq.alpha**2 / eq.k
    assert sp.simplify(difference - (eq.Vptat**2 - eq.nic_ptat_bound**2)) == 0
    assert eq.nic_ptat_limit(0.6, 300) == pytest.approx(eq.thermal(300))


def test_nic_just_above_and_below_its_bound():
    bound = eq.nic_current_limit(200e-6, 0.6, 10, 300)
    assert bound > 0
    assert eq.nic_stable(1.001 * bound, 200e-6, 0.6, 10, 300)
    assert not eq.nic_stable(0.999 * bound, 200e-6, 0.6, 10, 300)
    assert eq.nic_excess_ohm(1.001 * bound, 200e-6, 0.6, 10, 300) > 0
    assert eq.nic_excess_ohm(0.999 * bound, 200e-6, 0.6, 10, 300) < 0


def test_nic_always_stable_below_a_tenth():
    assert eq.nic_current_limit(200e-6, 0.05, 10, 300) == 0
    assert eq.nic_ptat_limit(0.05, 300) == 0
    assert eq.nic_stable(1e-12, 200e-6, 0.05, 10, 300)


# headroom
def test_margin_target_edges():
    assert eq.MARGIN_TARGET == 0.050
    assert eq.meets(0.050)
    assert eq.meets(0.051)
    assert not eq.meets(0.049)
    assert eq.meets(0.25 - 0.2)


@pytest.mark.parametrize("margin, met", [(0.049, False), (0.051, True)])
def test_each_headroom_margin_at_the_target(margin, met):
    assert eq.meets(eq.headroom_m3(0.80, 0.55, 0.25 - margin)) is met
    assert eq.meets(eq.headroom_m2(0.15 + margin, 0.15)) is met
    assert eq.meets(eq.headroom_m5_low(0.10 + margin, 0.10)) is met
    assert eq.meets(eq.headroom_m5_high(1.20, 0.40, 0.80 - margin)) is met
    assert eq.meets(eq.headroom_vdd(1.60, 1.20, 0.40 - margin, 0.70, 0.10, 0.60, 0.10, 0.70, 0.10)) is met
    assert eq.meets(eq.headroom_m6(0.06 + margin, 0.06)) is met
    assert eq.meets(eq.headroom_mc6(1.20, 0.25, 0.95 - margin)) is met


def test_headroom_values():
    assert eq.headroom_m3(0.84, 0.55, 0.12) == pytest.approx(0.17)
    assert eq.headroom_m2(-0.03, 0.10) == pytest.approx(-0.13)
    assert eq.headroom_m5_low(0.40, 0.08) == pytest.approx(0.32)
    assert eq.headroom_m5_high(1.20, 0.40, 0.50) == pytest.approx(0.30)
    assert eq.headroom_m6(0.24, 0.08) == pytest.approx(0.16)
    assert eq.headroom_mc6(1.22, 0.24, 0.08) == pytest.approx(0.90)


def test_vdd_headroom_of_the_cascoded_leg():
    # with MC6 the leg at G needs V(G6) + VDSsatC6 below G, which binds here
    margin = eq.headroom_vdd(1.6, 0.80, 0.1, 0.70, 0.1, 0.65, 0.1, 0.6, 0.24 + 0.08)
    assert margin == pytest.approx(1.6 - 0.92)


def test_m5_high_side_is_the_architecture_inequality():
    vbe2, vsg2, vsg8, vth8, vgs7 = sp.symbols("V_BE2 V_SG2 V_SG8 V_TH8 V_GS7")
    vref = vbe2 - vsg2 + vsg8
    margin = vref - vgs7 - (vsg8 - vth8)
    assert sp.simplify(margin - (vbe2 - vsg2 + vth8 - vgs7)) == 0
    assert eq.headroom_m5_high(0.9, 0.35, 0.5) == pytest.approx(0.05)


def test_vdd_headroom_takes_the_largest_need_in_every_order():
    for nodes in itertools.permutations([1.05, 0.80, 0.65, 0.72]):
        for saturations in itertools.permutations([0.10, 0.12, 0.15, 0.20]):
            vref, vbe1, vbe2, vsg9 = nodes
            sd12, sd11, sd10, ds6 = saturations
            largest = max(a + b for a, b in zip(nodes, saturations))
            margin = eq.headroom_vdd(1.6, vref, sd12, vbe1, sd11, vbe2, sd10, vsg9, ds6)
            assert margin == pytest.approx(1.6 - largest)


def test_headroom_takes_arrays():
    margins = eq.headroom_m2(np.array([0.199, 0.201]), 0.15)
    assert list(eq.meets(margins)) == [False, True]
    worst = eq.headroom_vdd(1.6, np.array([1.2, 1.3]), 0.1, 0.7, 0.1, 0.6, 0.1, 0.7, 0.1)
    assert worst == pytest.approx([0.3, 0.2])


# weak-inversion screen
def test_weak_inversion_screen_just_passing_and_failing():
    edge = math.log(100) / math.log(10 / 0.5)
    assert eq.weak_inversion_passes(0.999 * edge, 10, 0.5)
    assert not eq.weak_inversion_passes(1.001 * edge, 10, 0.5)
    assert eq.weak_inversion_margin(1.3, 10, 0.5) == pytest.approx(math.log(100) - 1.3 * math.log(20))
    assert eq.weak_inversion_margin(1.3, 10, 0.5, density=eq.current_density_ratio(10, 10)) == \
        eq.weak_inversion_margin(1.3, 10, 0.5)


# garbled input
@pytest.mark.parametrize("ai, n", [
    (0.6, 0), (0.6, -10), (0, 10), (-0.6, 10), (10, 10), (12, 10), (math.nan, 10), (0.6, math.nan), (None, 10),
])
def test_garbled_ratios_fail(ai, n):
    for call in (
        lambda: eq.conveyor_alpha(ai, n),
        lambda: eq.effective_k(200e-6, ai, n),
        lambda: eq.core_current(200e-6, ai, n, 0.12),
        lambda: eq.derived_gain(5, 0.5, ai, n),
        lambda: eq.printed_gain(5, 0.5, ai, n),
        lambda: eq.reference_voltage(0.65, 0.12, 5, 0.5, ai, n),
        lambda: eq.nic_excess_ohm(0.5e-6, 200e-6, ai, n, 300),
        lambda: eq.nic_current_limit(200e-6, ai, n, 300),
        lambda: eq.weak_inversion_margin(1.3, n, ai),
    ):
        with pytest.raises(ValueError):
            call()


@pytest.mark.parametrize("call", [
    lambda: eq.thermal(0),
    lambda: eq.thermal(math.nan),
    lambda: eq.ptat_voltage(300, area=1, current_ratio=1),
    lambda: eq.ptat_voltage(300, area=-10),
    lambda: eq.effective_k(0, 0.6, 10),
    lambda: eq.core_current(200e-6, 0.6, 10, 0),
    lambda: eq.derived_gain(0, 0.5, 0.6, 10),
    lambda: eq.derived_gain(5, math.nan, 0.6, 10),
    lambda: eq.nic_excess_ohm(0, 200e-6, 0.6, 10, 300),
    lambda: eq.nic_ptat_limit(math.nan, 300),
    lambda: eq.loop_conductances(-0.5e-6, 200e-6, 300),
    lambda: eq.outer_loop_gain(0.5e-6, math.nan, 300),
    lambda: eq.unity_loop(200e-6, -1),
    lambda: eq.headroom_m3(math.nan, 0.55, 0.1),
    lambda: eq.headroom_m3(0.8, 0.55, -0.1),
    lambda: eq.headroom_m2(math.nan, 0.1),
    lambda: eq.headroom_m2(0.2, np.array([0.1, math.nan])),
    lambda: eq.headroom_m5_low(0.4, -0.01),
    lambda: eq.headroom_m5_high(1.2, math.inf, 0.5),
    lambda: eq.headroom_vdd(1.6, 1.2, 0.1, 0.7, 0.1, 0.6, math.nan, 0.7, 0.1),
    lambda: eq.headroom_vdd(0, 1.2, 0.1, 0.7, 0.1, 0.6, 0.1, 0.7, 0.1),
    lambda: eq.headroom_vdd(1.6, None, 0.1, 0.7, 0.1, 0.6, 0.1, 0.7, 0.1),
    lambda: eq.headroom_vdd(1.6, 1.2, 0.1, 0.7, 0.1, 0.6, 0.1, 0.7, -0.1),
    lambda: eq.headroom_m6(math.nan, 0.06),
    lambda: eq.headroom_m6(0.24, -0.01),
    lambda: eq.headroom_m6(None, 0.06),
    lambda: eq.headroom_mc6(0, 0.24, 0.06),
    lambda: eq.headroom_mc6(1.2, None, 0.06),
    lambda: eq.headroom_mc6(1.2, 0.24, math.inf),
    lambda: eq.meets(math.nan),
    lambda: eq.meets("fifty"),
    lambda: eq.meets({"margin": 0.05}),
    lambda: eq.weak_inversion_margin(0.9, 10, 0.5),
    lambda: eq.weak_inversion_margin(math.nan, 10, 0.5),
    lambda: eq.weak_inversion_margin(1.3, 10, 0.5, density=1),
    lambda: eq.current_density_ratio(0, 10),
])
def test_garbled_input_fails(call):
    with pytest.raises(ValueError):
        call()


def test_listing_prints_every_expression():
    lines = eq.listing()
    assert len(lines) == len(eq.EXPRESSIONS)
    assert any(line.startswith("A (printed eq. 7) = ") for line in lines)


# paper's Table I beside a made-up SKY130 column
SKY130 = {
    "Q1": "W0p68L0p68", "Q2": "W0p68L0p68 x10",
    "M1": "0.42/0.35 s3 x2", "M2": "0.42/0.35 s3 x5", "M8": "0.42/0.35 s3 x1",
    "M3": "2/2 x10", "M4": "2/2 x5", "M5": "2/2 x23", "M6": "2/2 x10", "M7": "4/1 x3",
    "M9": "1/4 x2", "M10": "1/4 x3", "M11": "1/4 x22", "M12": "1/4 x20",
    "I": 0.41,
}


def row(lines, device):
    table = lines[:lines.index("")]
    (line,) = [line for line in table if line.split()[0] == device]
    return line.split()


def test_comparison_puts_both_columns_side_by_side():
    lines = paper.comparison(SKY130)
    assert row(lines, "M1") == ["M1", "5/2", "x2", "0.42/0.35", "s3", "x2"]
    assert row(lines, "M12") == ["M12", "8/4", "x10", "1/4", "x20"]
    assert row(lines, "Q2") == ["Q2", "area", "10", "W0p68L0p68", "x10"]
    assert row(lines, "I") == ["I", "(uA)", "0.56", "0.41"]
    assert not [line for line in lines if line.startswith(("M13", "CC"))]
    assert any("Ai = 1, n = 5, m = 5, r = 0.5" in line for line in lines)


def test_extra_devices_show_without_a_paper_size():
    lines = paper.comparison(dict(SKY130, M13="1/4 x4", CC="4 pF"))
    assert row(lines, "M13") == ["M13", "-", "1/4", "x4"]
    assert row(lines, "CC") == ["CC", "-", "4", "pF"]


def test_numpy_current_is_accepted():
    assert row(paper.comparison(dict(SKY130, I=np.float64(0.5))), "I")[-1] == "0.5"


def test_table_ratios_follow_the_rows():
    units = {entry.device: entry.units for entry in paper.TABLE_I if entry.device}
    assert paper.TABLE_I_RATIOS == {
        "Ai": units["M4"] / units["M3"],
        "n": units["M2"] / units["M1"],
        "m": units["M5"] / units["M3"],
        "r": units["M8"] / units["M1"],
    }
    assert units["M10"] == units["M9"] * (1 + paper.TABLE_I_RATIOS["Ai"])
    assert units["M7"] == 10 - units["M5"]


def test_gain_forms_agree_on_the_table_sizing():
    ratios = paper.TABLE_I_RATIOS
    arguments = (ratios["m"], ratios["r"], ratios["Ai"], ratios["n"])
    assert eq.printed_gain(*arguments) == pytest.approx(eq.derived_gain(*arguments))


@pytest.mark.parametrize("column, message", [
    ([("M1", "5/2")], "must be a dict"),
    (dict(SKY130, nokit="1/1"), "unknown devices: nokit"),
    ({key: value for key, value in SKY130.items() if key != "M7"}, "has no M7"),
    ({key: value for key, value in SKY130.items() if key != "I"}, "has no I"),
    (dict(SKY130, M3=""), "size of M3"),
    (dict(SKY130, M3=2.0), "size of M3"),
    (dict(SKY130, I=math.nan), "current"),
    (dict(SKY130, I=0), "current"),
    (dict(SKY130, I=-0.4), "current"),
    (dict(SKY130, I="0.4"), "current"),
    (dict(SKY130, I=True), "current"),
])
def test_garbled_column_fails(column, message):
    with pytest.raises(ValueError, match=message):
        paper.comparison(column)
