import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from modalvref import netlist, record, tables
from modalvref.sim import bench, spice
from modalvref.sizing import compare, noise, solver
from modalvref.tables import FOLDER

from conftest import without_start_check

CASES = Path(__file__).parent / "cases"
MOS = "onoise.m.xdut.{}.msky130_fd_pr__nfet_01v8"
PNP = "onoise_q.xdut.xpnp.{}.qsky130_fd_pr__pnp_05v5_w0p68l0p68"


@pytest.fixture(scope="module")
def kit():
    return tables.load()


@pytest.fixture(scope="module")
def point(sizing, kit):
    return solver.solve(sizing, kit, "tt", 27.0, 1.8)


@pytest.fixture(scope="module")
def typical(sizing, kit, point):
    return noise.budget(sizing, kit, point)


def plot(densities, bench_devices=None, frequencies=(10.0, 100.0, 1000.0)):
    """a noise plot as spice.raw returns it, with each device's output density in V/rtHz at every frequency"""
    vectors = {"frequency": np.array(frequencies)}
    total = 0.0
    for name, density in {**densities, **(bench_devices or {})}.items():
        vectors[name] = np.full(len(frequencies), density)
        vectors[name + (".1overf" if name.startswith("onoise.m") else "_1overf")] = np.full(len(frequencies), density)
        total += density ** 2
    vectors["onoise_spectrum"] = np.full(len(frequencies), math.sqrt(total))
    vectors["inoise_spectrum"] = np.full(len(frequencies), 1.0)
    return vectors


# ranking

@pytest.mark.parametrize("densities", [{"M3": 4.0, "M4": 1.0}, {"M4": 1.0, "M3": 4.0}])
def test_largest_contribution_first_in_either_order(densities):
    found = noise.ranked(densities)
    assert [name for name, _, _ in found] == ["M3", "M4"]
    assert found[0][2] == pytest.approx(0.8)


@pytest.mark.parametrize("value", [math.nan, -1.0, math.inf, None, "1.0"])
def test_garbled_density_fails(value):
    with pytest.raises(noise.NoiseError):
        noise.ranked({"M3": 1.0, "M4": value})


def test_all_zero_fails():
    with pytest.raises(noise.NoiseError):
        noise.ranked({"M3": 0.0, "M4": 0.0})


# ngspice's per-device output

def test_devices_are_summed_by_name():
    vectors = plot({MOS.format("xm1_0_0"): 3e-6, MOS.format("xm1_1_2"): 4e-6, MOS.format("xm3"): 1e-6,
                    PNP.format("xq2_0"): 2e-6, PNP.format("xq2_9"): 2e-6})
    cell, bench_devices = noise.simulated(vectors)
    assert cell["M1"] == pytest.approx(25e-12)
    assert cell["M3"] == pytest.approx(1e-12)
    assert cell["Q2"] == pytest.approx(8e-12)
    assert bench_devices == {}


def test_bench_devices_are_kept_apart():
    vectors = plot({MOS.format("xm3"): 1e-6}, {"onoise.m.xload.msky130_fd_pr__nfet_01v8": 1e-9})
    cell, bench_devices = noise.simulated(vectors)
    assert set(cell) == {"M3"}
    assert bench_devices == {"xload": pytest.approx(1e-18)}


def test_cascode_and_start_up_devices_are_known():
    vectors = plot({MOS.format("xm3"): 1e-6, MOS.format("xmc6"): 1e-9, MOS.format("xs4"): 1e-12,
                    "onoise.m.xdut.xs3.msky130_fd_pr__pfet_01v8_lvt": 1e-12})
    cell, _ = noise.simulated(vectors)
    assert set(cell) == {"M3", "MC6", "S3", "S4"}


@pytest.mark.parametrize("instance", ["xm14", "xstart", "xm3.xinner", "xmc7", "xs"])
def test_device_the_budget_does_not_know_fails(instance):
    vectors = plot({MOS.format("xm3"): 1e-6, MOS.format(instance): 1e-9})
    with pytest.raises(noise.NoiseError, match="not in the budget"):
        noise.simulated(vectors)


def test_vector_of_no_known_form_fails():
    vectors = plot({MOS.format("xm3"): 1e-6})
    vectors["onoise.r.xdut.rbig"] = np.full(3, 1e-9)
    with pytest.raises(noise.NoiseError, match="not a device"):
        noise.simulated(vectors)


def test_devices_that_miss_the_total_fail():
    vectors = plot({MOS.format("xm3"): 1e-6, MOS.format("xm4"): 1e-6})
    del vectors[MOS.format("xm4")]
    with pytest.raises(noise.NoiseError, match="add up"):
        noise.simulated(vectors)


def test_no_point_at_100_hz_fails():
    with pytest.raises(noise.NoiseError, match="100 Hz"):
        noise.simulated(plot({MOS.format("xm3"): 1e-6}, frequencies=(10.0, 1000.0)))


def test_plot_without_a_total_fails():
    vectors = plot({MOS.format("xm3"): 1e-6})
    del vectors["onoise_spectrum"]
    with pytest.raises(noise.NoiseError):
        noise.simulated(vectors)


# the budget

def test_budget_knows_every_device(sizing, typical):
    names = {item.device for item in typical.contributions}
    assert names == set(sizing.devices) - set(sizing.startup) | {"Q1", "Q2"}
    assert "MC6" in names
    assert typical.left_out == list(sizing.startup) == ["S1", "S2", "S3", "S4", "S5", "S6", "S7"]


def test_model_nodes_follow_the_cascode(sizing):
    connections = noise.terminals(sizing)
    assert connections["M6"][0] == "G6" and connections["MC6"] == ("G", "R", "G6", "VSS")
    assert noise.nodes(connections) == noise.NODES + ("G6",)
    assert not any(record.is_startup(name) for name in connections)
    first = noise.terminals(record.load(CASES / "records" / "first_sizing.toml"))
    assert first["M6"][0] == "G" and "MC6" not in first
    assert noise.nodes(first) == noise.NODES


def test_start_up_device_on_a_main_rail_fails(sizing):
    import dataclasses
    device = dataclasses.replace(sizing.devices["S1"], nodes=("VDD", "K", "N", "VSS_START"))
    odd = dataclasses.replace(sizing, devices=dict(sizing.devices, S1=device))
    with pytest.raises(record.RecordError, match="VDD_START"):
        noise.terminals(odd)


def test_first_sizing_keeps_its_budget(kit):
    first = record.load(CASES / "records" / "first_sizing.toml")
    found = noise.budget(first, kit, solver.solve(first, kit, "tt", 27.0))
    # 10.912 uV/rtHz in the report of the first sizing's noise budget
    assert found.total() * 1e6 == pytest.approx(10.912, abs=0.001)
    assert found.left_out == []


def test_body_transconductance_of_the_cascode(sizing, kit, point, tmp_path):
    gm, _, gmb = noise.conductances(sizing, kit, point)[0]["MC6"]
    figures = bench.run("cascode_op", tmp_path, "tt", 27.0, 1.8, ["gmb_ratio_c6"], benches=CASES / "benches")
    assert gmb / gm == pytest.approx(figures["gmb_ratio_c6"], rel=0.05)


def test_budget_at_an_unknown_frequency_fails(typical):
    with pytest.raises(noise.NoiseError):
        typical.total(50.0)


def test_flicker_rises_towards_low_frequency(typical):
    assert typical.total(10.0) > typical.total(100.0) > typical.total(1000.0)


def test_current_off_the_noise_table_fails(kit):
    unit = kit.mos("sky130_fd_pr__nfet_01v8", w=1.0, l=2.0)
    with pytest.raises(tables.TableError):
        noise._current_noise(unit, 1e-3, "tt", 27.0)


def test_missing_noise_table_fails(tmp_path):
    folder = tmp_path / "tables"
    shutil.copytree(FOLDER, folder)
    (folder / "noise.csv").unlink()
    with pytest.raises(tables.TableError):
        tables.load(folder)


def test_garbled_noise_table_fails(tmp_path):
    folder = tmp_path / "tables"
    shutil.copytree(FOLDER, folder)
    path = folder / "noise.csv"
    lines = path.read_text().splitlines()
    row = next(index for index, line in enumerate(lines) if line.startswith("sky130_fd_pr__nfet_01v8,1,2,"))
    fields = lines[row].split(",")
    fields[-2] = "1.2e-2x"
    lines[row] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(tables.TableError):
        tables.load(folder)


# gate area for a target

def entry(device, group, flicker, thermal, area):
    return noise.Contribution(device, group, 1.0, (thermal + 10 * flicker, thermal + flicker, thermal + flicker / 10),
                              thermal, area)


def test_area_meets_the_target_with_the_least_total():
    found = noise.Budget(None, [entry("M3", "sink", 3e-12, 0.5e-12, 20.0), entry("M1", "conveyor", 1e-12, 0.5e-12, 5.0)])
    areas = noise.areas([found], 2e-6)
    # room for flicker 4e-12 - 1e-12; sqrt(60e-12) and sqrt(5e-12) share it
    root = math.sqrt(60e-12) + math.sqrt(5e-12)
    assert areas["sink"] == (20.0, pytest.approx(math.sqrt(60e-12) * root / 3e-12))
    assert areas["conveyor"] == (5.0, pytest.approx(math.sqrt(5e-12) * root / 3e-12))
    flicker = 3e-12 * 20.0 / areas["sink"][1] + 1e-12 * 5.0 / areas["conveyor"][1]
    assert flicker == pytest.approx(3e-12)


def test_pnp_and_thermal_parts_are_fixed():
    pnp = noise.Contribution("Q1", noise.PNP_GROUP, 1.0, (3e-12, 2e-12, 1e-12), 1e-12, 0.0)
    found = noise.Budget(None, [entry("M3", "sink", 1e-12, 1e-12, 20.0), pnp])
    # fixed 1e-12 thermal of M3 and 2e-12 of Q1 leave 1e-12 of 4e-12 for the sink's flicker
    assert noise.areas([found], 2e-6)["sink"] == (20.0, pytest.approx(20.0))
    assert noise.PNP_GROUP not in noise.areas([found], 2e-6)


def test_fixed_part_over_the_target_gives_no_area():
    found = noise.Budget(None, [entry("M3", "sink", 1e-12, 3e-12, 20.0), entry("M1", "conveyor", 0.0, 2e-12, 2.0)])
    assert noise.areas([found], 2e-6)["sink"] == (20.0, None)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_area_over_the_points_in_either_order(order):
    light = noise.Budget(None, [entry("M3", "sink", 1e-12, 0.0, 20.0)])
    heavy = noise.Budget(None, [entry("M3", "sink", 4e-12, 0.0, 20.0)])
    found = noise.areas([light, heavy][::order], 1e-6)
    # heavy: 4e-12 of flicker into 1e-12 needs four times the area
    assert found["sink"] == (20.0, pytest.approx(80.0))


# ngspice

def test_guard_prints_nan_outside_the_window(tmp_path):
    # a starved reference follows its supply, so at 0.45 V VREF lies under the live band
    with pytest.raises(spice.SpiceError, match="vn_100hz_uv = nan"):
        bench.run("noise", tmp_path, "tt", 27.0, 0.45, ["vn_100hz_uv"])


def test_transfer_of_m3_against_an_ac_run(sizing, typical, tmp_path):
    gains = {item.device: item.transfer for item in typical.contributions}
    real, imaginary = compare.transfer(sizing, tmp_path)
    assert compare.relative_error(gains["M3"] * 1e-6, real) == pytest.approx(0, abs=compare.TOLERANCES["transfer_m3"])
    assert abs(imaginary) < 0.01 * abs(real)


def test_injected_netlist_needs_one_end_line(tmp_path):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    (netlists / "vref_bandgap.spice").write_text(".subckt vref_bandgap VDD VSS\n.ends\n")
    with pytest.raises(spice.SpiceError):
        compare.injected(netlists, tmp_path / "copies", "N", "VSS")


def test_budget_scaled_below_the_noise_table_against_ngspice(kit, tmp_path):
    # in the first sizing the conveyor unit of M2 runs below the lowest current of its noise table at fs, 0 C
    first = record.load(CASES / "records" / "first_sizing.toml")
    point = solver.solve(first, kit, "fs", 0.0, 1.8)
    assert any(note.startswith("M2: ") for note in noise.budget(first, kit, point).notes)
    netlists = tmp_path / "netlists"
    netlist.write(first, netlists)

    # the bench may set and read every node of the cascoded core, and the first sizing has no G6; its start-up
    # path leaves it dead in the ramp of the start check at fs, 0 C (design review, finding DR-14), and only its
    # noise is read here
    benches = tmp_path / "benches"
    benches.mkdir()
    text = without_start_check((bench.BENCHES / f"{compare.NOISE_BENCH}.sp").read_text())
    for cascode in (" v(xdut.G6)=0", " + v(xdut.G6)"):
        assert text.count(cascode) <= 1
        text = text.replace(cascode, "")
    (benches / f"{compare.NOISE_BENCH}.sp").write_text(text)
    [(_, _, predicted, simulated)] = compare.noise_points(first, tmp_path / "runs", kit, [("fs", 0.0)],
                                                          netlists=netlists, benches=benches)
    assert compare.Row("vn_100hz_uv", "uV", predicted, simulated, compare.TOLERANCES["vn_100hz_uv"]).passes
