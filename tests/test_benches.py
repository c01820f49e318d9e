import math
import re
from pathlib import Path

import pytest

from modalvref.sim import bench, spice

DUT = "xdut VDD 0 VREF IBIAS VDD_START VSS_START vref_bandgap"
CASES = Path(__file__).parent / "cases" / "benches"

# the dead state of the core, where the DC benches start their solve
NODE_SET = {"xdut.n": "0", "xdut.p": "0", "xdut.r": "0", "xdut.s": "0", "xdut.x": "0", "xdut.g6": "0", "vref": "0",
            "xdut.g": "{vdd}"}
DC_BENCHES = ("op", "mc", "temp", "line", "noise", "psrr")
# benches that solve an operating point from the dead state before their own analysis
SOLVED_FROM_DEAD = DC_BENCHES + ("rout",)
CORE_NODES = ("N", "P", "R", "S", "X", "G6", "G")

# a stand-in with a dead state at G = VDD and a live one with G 1.2 V below VDD, which ngspice finds from zero
BISTABLE = ["rpull VDD G 1meg", "bsink G VSS i=1.2u / (1 + exp((v(G) - 1.0) / 0.05))",
            "bvref VREF VSS v=v(VDD) - v(G) - 0.1"]


def stand_in(tmp_path, name, lines, corner="tt", temp=27.0, vdd=1.8, nodes=CORE_NODES, change=None, benches=None):
    """the bench with the reference replaced by a cell of sources of known behaviour, with the core's node names"""
    text = (Path(benches or bench.BENCHES) / f"{name}.sp").read_text()
    assert text.count(DUT) == 1
    cell = [".subckt vref_stand_in VDD VSS VREF IBIAS VDD_START VSS_START", *lines,
            *(f"rheld_{node.lower()} {node} VSS 1g" for node in nodes), ".ends vref_stand_in",
            DUT.replace("vref_bandgap", "vref_stand_in")]
    text = text.replace(DUT, "\n".join(cell))
    if change:
        text = change(text)
    folder = tmp_path / f"{name}_{len(list(tmp_path.glob(f'{name}_*')))}"
    (folder / "benches").mkdir(parents=True)
    (folder / "benches" / f"{name}.sp").write_text(text)
    log = spice.run(bench.deck(name, corner, temp, vdd, benches=folder / "benches"), folder / "run", name)
    return spice.values(log)


def without_node_set(text):
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".nodeset"))


def test_op_prints_vref_and_the_supply_current(tmp_path):
    found = stand_in(tmp_path, "op", ["bvref VREF 0 v=1.2", "rload VDD 0 180k", "rstart VDD_START 0 1.8meg"])
    assert found["vref"] == pytest.approx(1.2)
    assert found["idd_ua"] == pytest.approx(10.0 + 1.0, rel=1e-6)


@pytest.mark.parametrize("level, live", [(0.499, False), (0.501, True), (1.199, True), (1.201, False)])
def test_op_guard_edges(tmp_path, level, live):
    found = stand_in(tmp_path, "op", [f"bvref VREF 0 v={level}"])
    assert math.isfinite(found["vref"]) is live and math.isfinite(found["idd_ua"]) is live


@pytest.mark.parametrize("level, live", [(0.499, False), (0.501, True), (1.199, True), (1.201, False)])
def test_mc_guard_edges(tmp_path, level, live):
    found = stand_in(tmp_path, "mc", [f"bvref VREF 0 v={level}"])
    assert math.isfinite(found["vref"]) is live


def test_temp_span_of_a_bow(tmp_path):
    # 1e-6 V/C^2 about 50 C gives 2.5 mV from 0 C or 100 C to 50 C
    found = stand_in(tmp_path, "temp", ["bvref VREF 0 v=1.1 - 1e-6 * (temper - 50) * (temper - 50)"])
    assert found["vref_pp_mv"] == pytest.approx(2.5, rel=1e-6)


def test_temp_guard_at_one_end_of_the_sweep(tmp_path):
    # VREF leaves the live band only near 100 C
    found = stand_in(tmp_path, "temp", ["bvref VREF 0 v=0.45 + 0.1 * (100 - temper) / 100"])
    assert math.isnan(found["vref_pp_mv"])


def test_line_ranges_and_their_guards(tmp_path):
    # 2 mV/V: 0.7 mV over 1.6 V to 1.95 V and 0.8 mV over 1.4 V to 1.8 V
    found = stand_in(tmp_path, "line", ["bvref VREF 0 v=1.1 + 2e-3 * (v(VDD) - 1.6)"])
    assert found["dvref_line_mv"] == pytest.approx(0.7, abs=1e-6)
    assert found["dvref_low_mv"] == pytest.approx(0.8, abs=1e-6)


def test_line_guard_on_the_low_range_alone(tmp_path):
    # VREF drops out of the live band below 1.5 V, which only the low range sees
    found = stand_in(tmp_path, "line", ["bvref VREF 0 v=v(VDD) > 1.5 ? 1.1 : 0.4"])
    assert found["dvref_line_mv"] == pytest.approx(0.0, abs=1e-6)
    assert math.isnan(found["dvref_low_mv"])


# supply rejection

def test_psrr_of_a_known_supply_gain(tmp_path):
    found = stand_in(tmp_path, "psrr", ["bvref VREF 0 v=1.1 + 0.01 * (v(VDD) - 1.8)"])
    assert found["psrr_1khz_db"] == pytest.approx(40.0, abs=1e-4)


@pytest.mark.parametrize("expected", [39.99, 40.01])
def test_psrr_just_either_side_of_the_row(tmp_path, expected):
    gain = 10 ** (-expected / 20)
    found = stand_in(tmp_path, "psrr", [f"bvref VREF 0 v=1.1 + {gain!r} * (v(VDD) - 1.8)"])
    assert found["psrr_1khz_db"] == pytest.approx(expected, abs=1e-4)
    assert (found["psrr_1khz_db"] >= 40.0) is (expected > 40.0)


def test_psrr_takes_the_magnitude(tmp_path):
    # the supply reaches VREF through a pole at 1 kHz, 3 dB down and 45 degrees late
    found = stand_in(tmp_path, "psrr", ["rpole VDD F 1meg", "cpole F 0 159.1549p",
                                        "bvref VREF 0 v=1.1 + 0.01 * (v(F) - 1.8)"])
    assert found["psrr_1khz_db"] == pytest.approx(40.0 + 10 * math.log10(2), abs=1e-3)


@pytest.mark.parametrize("level, live", [(0.499, False), (0.501, True), (1.199, True), (1.201, False)])
def test_psrr_guard_edges(tmp_path, level, live):
    found = stand_in(tmp_path, "psrr", [f"bvref VREF 0 v={level} + 0.01 * (v(VDD) - 1.8)"])
    assert math.isfinite(found["psrr_1khz_db"]) is live


def test_psrr_of_a_dead_reference_is_nan(tmp_path):
    # a dead core has no supply gain at all, which would meet any minimum
    found = stand_in(tmp_path, "psrr", ["bvref VREF 0 v=0"])
    assert math.isnan(found["psrr_1khz_db"])


# settling and start-up current

@pytest.mark.parametrize("tau", [5e-6, 20e-6])
def test_settling_of_an_exponential(tmp_path, tau):
    # from 0 V an exponential is within 1% after tau ln(100); the bench keeps 0.1 us steps
    found = stand_in(tmp_path, "startup", [f"bvref VREF 0 v=1.1 * (1 - exp(-time / {tau}))",
                                           "rstart VDD_START 0 3.6g"])
    assert found["t_settle_us"] == pytest.approx(tau * math.log(100) * 1e6, abs=0.15)
    assert found["isu_na"] == pytest.approx(0.5, rel=1e-3)


def test_settling_counts_an_overshoot(tmp_path):
    # 3% above the final value until 40 us
    found = stand_in(tmp_path, "startup", ["bvref VREF 0 v=time < 40u ? 1.133 : 1.1"])
    assert found["t_settle_us"] == pytest.approx(40.0, abs=0.15)


@pytest.mark.parametrize("final", [0.45, 1.25])
def test_startup_guard_on_the_end_value(tmp_path, final):
    found = stand_in(tmp_path, "startup", [f"bvref VREF 0 v={final}"])
    assert math.isnan(found["t_settle_us"]) and math.isnan(found["isu_na"])


def test_startup_that_never_settles(tmp_path):
    # ringing by 2% to the end, so a window settles at best in its last few points, past the 100 us of the row
    found = stand_in(tmp_path, "startup", ["bvref VREF 0 v=1.1 * (1 + 0.02 * cos(time * 1e6))"])
    assert math.isnan(found["t_settle_us"])
    assert any(math.isnan(found[name]) for name in RESTARTS)
    assert all(math.isnan(found[name]) or found[name] > 240.0 for name in RESTARTS)


# the starts of the bench's supply, each a 10 us ramp from 0 V, and the time constant of a stand-in that starts
# again from 0 V at each of them
STARTS = ("0", "252u", "513u", "776u")
RESTARTS = ("t_start_us", "t_restart1_us", "t_restart2_us", "t_restart3_us")


def restarting(taus):
    start = "0"
    tau = taus[0]
    for edge, value in zip(STARTS[1:], taus[1:]):
        start = f"(time >= {edge} ? {edge} : {start})"
        tau = f"(time >= {edge} ? {value} : {tau})"
    return [f"bvref VREF 0 v=1.1 * (1 - exp(-(time - {start}) / {tau}))"]


def test_every_start_is_timed_in_its_own_window(tmp_path):
    found = stand_in(tmp_path, "startup", restarting(["5u"] * 4))
    for name in RESTARTS:
        assert found[name] == pytest.approx(5 * math.log(100), abs=0.15)
    assert found["t_settle_us"] == pytest.approx(5 * math.log(100), abs=0.15)


@pytest.mark.parametrize("taus, slowest", [(["20u", "5u", "5u", "5u"], "t_start_us"),
                                           (["5u", "5u", "20u", "5u"], "t_restart2_us"),
                                           (["5u", "5u", "5u", "20u"], "t_restart3_us")])
def test_the_slowest_start_is_the_figure(tmp_path, taus, slowest):
    found = stand_in(tmp_path, "startup", restarting(taus))
    assert found[slowest] == pytest.approx(20 * math.log(100), abs=0.15)
    assert found["t_settle_us"] == pytest.approx(found[slowest])


def test_a_restart_that_has_not_settled_by_the_next_fall(tmp_path):
    # 60 us ln 100 is 276 us, past the 250 us window of the second power-down
    found = stand_in(tmp_path, "startup", restarting(["5u", "5u", "60u", "5u"]))
    assert math.isnan(found["t_restart2_us"]) and math.isnan(found["t_settle_us"])
    assert found["t_restart3_us"] == pytest.approx(5 * math.log(100), abs=0.15)


# the tool bench of one power-down: a fall of 1 us at 60 us and 10 us at 0 V, so the ramp back starts at 71 us
def power_down(text):
    return text.replace(".tran", ".param fall_time=1u off_time=10u\n.tran", 1)


@pytest.mark.parametrize("tau", [5e-6, 20e-6])
def test_power_down_counts_from_the_ramp_back(tmp_path, tau):
    found = stand_in(tmp_path, "cycle", [f"bvref VREF 0 v=time < 71u ? 1.1 : 1.1 * (1 - exp(-(time - 71u) / {tau}))"],
                     change=power_down)
    assert found["t_cycle_us"] == pytest.approx(tau * math.log(100) * 1e6, abs=0.15)
    assert found["vref_end"] == pytest.approx(1.1, rel=1e-3)


@pytest.mark.parametrize("line", ["bvref VREF 0 v=1.1", "bvref VREF 0 v=0.45", "bvref VREF 0 v=1.25"],
                         ids=["never_left", "dead", "high"])
def test_power_down_without_a_start_reads_nan(tmp_path, line):
    found = stand_in(tmp_path, "cycle", [line], change=power_down)
    assert math.isnan(found["t_cycle_us"]) and math.isnan(found["vref_end"])


# 0.5 nA into VDD_START and 0.5 nA out of VSS_START, and 10 fF on VDD_START driven by a ramp that stops at
# 976.03 us; the stop is no breakpoint, so the trapezoidal rule rings by 1.2 nA from point to point to the end
RINGING = ["bvref VREF 0 v=1.1 * (1 - exp(-time / 5u))", "rstart VDD_START 0 3.6g", "rreturn VDD VSS_START 3.6g",
           "bring RING 0 v=2e5 * (min(max(time, 966u), 976.03u) - 966u)", "cring VDD_START RING 10f"]
LAST_POINT = "let isu_last_na = (abs(i(vdd_start)[last]) + abs(i(vss_start)[last])) * 1e9\nprint isu_last_na\n.endc"


def test_startup_current_is_read_through_the_ringing(tmp_path):
    steady = stand_in(tmp_path, "startup_op", RINGING, benches=CASES)["isu_op_na"]
    assert steady == pytest.approx(1.0, rel=1e-6)
    found = stand_in(tmp_path, "startup", RINGING, change=lambda text: text.replace(".endc", LAST_POINT))
    assert found["isu_na"] == pytest.approx(steady, rel=0.05)
    assert abs(found["isu_last_na"] - steady) > 0.05 * steady


# node sets

def _node_set(text):
    lines = [line for line in text.splitlines() if line.lower().startswith(".nodeset")]
    if not lines:
        return None
    assert len(lines) == 1
    found = {}
    for word in lines[0].split()[1:]:
        match = re.fullmatch(r"v\(([\w.]+)\)=(\S+)", word, re.I)
        assert match, word
        found[match[1].lower()] = match[2]
    return found


def test_dc_benches_start_from_the_dead_state_and_no_bench_holds_an_initial_condition():
    benches = {path.stem: path.read_text() for path in bench.BENCHES.glob("*.sp")}
    assert set(SOLVED_FROM_DEAD) <= set(benches)
    for name, text in benches.items():
        for line in text.lower().splitlines():
            assert not line.startswith(".ic"), name
            assert not re.search(r"\buic\b", line), name
        expected = None
        if name in SOLVED_FROM_DEAD:
            # the line sweep starts at 1.4 V, where its first point is solved
            expected = dict(NODE_SET, **{"xdut.g": "1.4"}) if name == "line" else NODE_SET
            labelled = "let labelled = " + " + ".join(f"v(xdut.{node})" for node in CORE_NODES)
            assert text.count(labelled) == 1, name
        assert _node_set(text) == expected, name
    assert "dc vdd 1.4 " in benches["line"]


@pytest.mark.parametrize("name", DC_BENCHES)
def test_a_node_set_on_a_missing_node_voids_the_run(tmp_path, name):
    with pytest.raises(spice.SpiceError, match="xdut.g6"):
        stand_in(tmp_path, name, ["bvref VREF 0 v=1.1"], nodes=("N", "P", "R", "S", "X", "G"))


@pytest.mark.parametrize("name, figure", [("op", "vref"), ("mc", "vref"), ("temp", "vref_pp_mv"), ("line", "dvref_line_mv"),
                                          ("line", "dvref_low_mv"), ("noise", "vn_100hz_uv"),
                                          ("psrr", "psrr_1khz_db")])
def test_node_set_lands_a_bistable_stand_in_in_its_dead_state(tmp_path, name, figure):
    assert math.isfinite(stand_in(tmp_path, name, BISTABLE, change=without_node_set)[figure])
    assert math.isnan(stand_in(tmp_path, name, BISTABLE)[figure])


# row conditions

def test_a_parameter_override_comes_after_the_bench_default(tmp_path):
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "load.sp").write_text("* load\n.param cload=10p\ncload VREF 0 {cload}\n.control\nop\n.endc\n.end\n")
    text = bench.deck("load", "tt", 27.0, 1.8, benches=benches, params={"cload": "1p"})
    lines = text.splitlines()
    assert lines.index(".param cload=1p") > lines.index(".param cload=10p")
    assert lines.index(".param cload=1p") < lines.index(".end") and lines.index(".param cload=1p") > lines.index(".endc")


def test_a_parameter_override_needs_the_end_line(tmp_path):
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "load.sp").write_text("* load\n.param cload=10p\ncload VREF 0 {cload}\n.control\nop\n.endc\n")
    with pytest.raises(spice.SpiceError, match="no .end line"):
        bench.deck("load", "tt", 27.0, 1.8, benches=benches, params={"cload": "1p"})
