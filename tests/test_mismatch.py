import math
import types

import pytest

from modalvref import __main__ as command, record, tables
from modalvref.sim import bench
from modalvref.sizing import mismatch, noise, solver


@pytest.fixture(scope="module")
def point(sizing):
    return solver.solve(sizing, tables.load())


def test_five_largest_sensitivities_against_gate_offsets_in_ngspice(sizing, point, tmp_path):
    predicted = mismatch.sensitivities(sizing, tables.load(), point)
    found = mismatch.simulated(sizing, tmp_path)
    rows = mismatch.compared(predicted, found)
    assert len(rows) == mismatch.CHECKED
    for name, _, _, error in rows:
        assert abs(error) <= mismatch.TOLERANCE, name


def test_sensitivity_signs_follow_the_loop(sizing, point):
    # a stronger M3 diode pulls N and the sinks down and so VREF; a stronger M4 pulls P down, which lifts VREF
    found = mismatch.sensitivities(sizing, tables.load(), point)
    assert found["M3"] < 0 < found["M4"]
    assert abs(found["M13"]) < 1e-3


def test_offset_copy_moves_every_gate_and_both_emitters(sizing, tmp_path):
    devices = [name for name in sizing.devices if not name.startswith("S")]
    folder = mismatch.offset_copy(bench.NETLISTS, tmp_path / "copy", devices)
    cell = (folder / "vref_bandgap.spice").read_text()
    for name in devices:
        assert f"v{mismatch._parameter(name)} {name.lower()}_gate " in cell
        assert f".param {mismatch._parameter(name)}=0" in cell
    assert "xm3 N m3_gate VSS VSS " in cell
    array = (folder / "vref_pnp_array.spice").read_text()
    assert "voffset_q1 q1_emitter R dc {offset_q1}" in array
    assert " S sky130" not in array and " R sky130" not in array


def test_offset_copy_of_a_missing_device_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="M99"):
        mismatch.offset_copy(bench.NETLISTS, tmp_path / "copy", ["M99"])


@pytest.mark.parametrize("order", [("M1", "M2"), ("M2", "M1")])
def test_compared_takes_the_largest_simulated_whichever_comes_first(order):
    found = dict(zip(order, (3.0, -5.0) if order[0] == "M1" else (-5.0, 3.0)))
    predicted = {"M1": 3.3, "M2": -5.0}
    rows = mismatch.compared(predicted, found, count=1)
    assert [row[0] for row in rows] == ["M2"]
    assert rows[0][3] == pytest.approx(0.0)


def test_compared_error_just_either_side_of_the_tolerance():
    rows = mismatch.compared({"M1": 10.0 * 1.0999, "M2": 10.0 * 0.8999}, {"M1": 10.0, "M2": 10.0})
    errors = {name: error for name, _, _, error in rows}
    assert abs(errors["M1"]) <= mismatch.TOLERANCE < abs(errors["M2"])


@pytest.mark.parametrize("predicted, found", [
    ({"M1": 1.0}, {"M1": 1.0, "M2": 2.0}),
    ({"M1": 1.0, "M2": math.nan}, {"M1": 1.0, "M2": 2.0}),
    ({"M1": 1.0, "M2": 2.0}, {"M1": 1.0, "M2": "2.0"}),
    ({"M1": 1.0, "M2": 2.0}, {"M1": 0.0, "M2": 2.0}),
])
def test_compared_refuses_a_missing_or_garbled_sensitivity(predicted, found):
    with pytest.raises(mismatch.MismatchError):
        mismatch.compared(predicted, found)


def _budget(items):
    return mismatch.Budget(None, [mismatch.Contribution(*item) for item in items])


@pytest.mark.parametrize("first", [0, 1])
def test_budget_ranks_the_largest_first_whichever_comes_first(first):
    items = [("M1", "conveyor", -6.0, 5e-3, 4, 16.0), ("M3", "sink", -12.0, 2e-3, 10, 40.0)]
    if first:
        items.reverse()
    found = _budget(items)
    ranked = found.ranked()
    assert [item.device for item, _ in ranked] == ["M1", "M3"]
    assert found.total() == pytest.approx(math.hypot(6 * 5e-3 / 2, 12 * 2e-3 / math.sqrt(10)))
    assert sum(share for _, share in ranked) == pytest.approx(1.0)


def test_device_sigma_divides_the_unit_by_the_root_of_its_count():
    item = mismatch.Contribution("M3", "sink", -12.0, 2e-3, 9, 36.0)
    assert item.sigma == pytest.approx(8e-3)


def test_areas_of_two_groups_and_a_fixed_pnp():
    # 3 mV and 4 mV now on 10 um^2 each, 1 mV of PNP, 4 mV wanted: room is 15 (mV)^2, weights 90 and 160
    found = _budget([("M1", "conveyor", 1.0, 3e-3, 1, 10.0), ("M3", "sink", 1.0, 4e-3, 1, 10.0),
                     ("Q1", noise.PNP_GROUP, 1.0, 1e-3, 1, 0.0)])
    result = mismatch.areas(found, 4e-3)
    root = math.sqrt(90) + math.sqrt(160)
    assert result["conveyor"] == pytest.approx((10.0, math.sqrt(90) * root / 15))
    assert result["sink"] == pytest.approx((10.0, math.sqrt(160) * root / 15))
    assert noise.PNP_GROUP not in result


def test_areas_where_the_pnp_alone_is_over_the_row():
    found = _budget([("M1", "conveyor", 1.0, 3e-3, 1, 10.0), ("Q1", noise.PNP_GROUP, 1.0, 5e-3, 1, 0.0)])
    assert mismatch.areas(found, 4e-3)["conveyor"] == (10.0, None)


def test_spread_limit_is_read_from_the_specification():
    assert mismatch.spread_limit() == pytest.approx(0.013333)


@pytest.mark.parametrize("text", [
    None,
    "[[spec]\nname = 'spread'",
    "[[spec]]\nname = 'drift'\nmax = 3.0",
    "[[spec]]\nname = 'spread'\nstatistic = 'sigma'\nmax = 0.013333",
    "[[spec]]\nname = 'spread'\nstatistic = 'sigma/mean'\nmax = '0.013333'",
    "[[spec]]\nname = 'spread'\nstatistic = 'sigma/mean'\nmax = 0.01\n[[spec]]\nname = 'spread'\n"
    "statistic = 'sigma/mean'\nmax = 0.01",
])
def test_spread_limit_of_a_missing_or_garbled_file_fails(tmp_path, text):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(mismatch.MismatchError):
        mismatch.spread_limit(path)


def test_budget_reads_the_unit_sigma_of_every_core_device(sizing, point):
    asked = []

    def unit_sigma(device, w, l, stack=1):
        asked.append((device, w, l, stack))
        return 1e-3

    kit = tables.load()
    stand_in = types.SimpleNamespace(mismatch=unit_sigma, pnp_mismatch=lambda device: 0.5e-3,
                                     mos=kit.mos, pnp=kit.pnp, body=kit.body)
    found = mismatch.budget(sizing, stand_in, point)
    names = {item.device for item in found.contributions}
    assert names == {name for name in sizing.devices if not name.startswith("S")} | {"Q1", "Q2"}
    assert len(asked) == len(names) - 2
    m3 = found.item("M3")
    assert m3.sigma == pytest.approx(abs(m3.sensitivity) * 1e-3 / math.sqrt(sizing.count("M3")))


def test_budget_against_the_forty_samples_of_the_sign_off(sizing, tmp_path):
    # the sigma of 40 draws is itself uncertain by about 11%, hence the 25% bound
    from modalvref import mc
    from modalvref.sim import spice
    decks = {f"seed_{seed}": bench.deck("mc", "tt", 27.0, 1.8, seed=seed) for seed in range(1, 41)}
    logs = spice.run_all(decks, tmp_path)
    values = [mc.figure(logs[f"seed_{seed}"], "vref") for seed in range(1, 41)]
    assert mc.dead(values) == 0
    _, sigma, _ = mc.spread(values)
    error, within = mc.prediction(sigma, mismatch.predicted_sigma(sizing))
    assert within, f"budget {error:+.1%} off the 40-sample sigma of {sigma * 1e3:.2f} mV"


def test_command_prints_the_budget_largest_first_and_the_areas(capsys):
    assert mismatch.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("mismatch budget at tt, 27 C, 1.8 V")
    rows = lines[2:lines.index(next(line for line in lines if line.startswith("total")))]
    sigmas = [float(line.split()[5]) for line in rows]
    assert sigmas == sorted(sigmas, reverse=True) and rows[0].split()[0] == "M1"
    assert any(line.startswith("conveyor") for line in lines)


def test_command_without_a_record_fails(tmp_path, capsys):
    assert mismatch.main(["--record", str(tmp_path / "none.toml")]) == 2
    assert "no such sizing record" in capsys.readouterr().err


def test_size_prints_the_budget_largest_first_and_the_gate_area_of_each_group(sizing, capsys):
    assert command.main(["size"]) in (0, 1)
    lines = capsys.readouterr().out.splitlines()
    first = lines.index(next(line for line in lines if line.startswith("mismatch budget at tt, 27 C, 1.8 V")))
    total = lines.index(next(line for line in lines[first:] if line.startswith("total")))
    rows = [line.split() for line in lines[first + 2:total]]
    sigmas = [float(row[5]) for row in rows]
    assert sigmas == sorted(sigmas, reverse=True)
    assert {"M8", "M9", "M10", "M11", "M12", "M13", "Q1", "Q2"} <= {row[0] for row in rows}

    heading = lines.index(next(line for line in lines[total:] if line.startswith("group")))
    printed = {line.split()[0]: float(line.split()[1]) for line in lines[heading + 1:]}
    areas = {}
    for name, device in sizing.devices.items():
        if not record.is_startup(name):
            unit = device.unit
            areas[unit.name] = areas.get(unit.name, 0.0) + device.count * unit.stack * unit.w * unit.l
    assert printed == pytest.approx(areas, abs=0.05)
