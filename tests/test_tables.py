import math
import shutil
import timeit

import numpy as np
import pytest
from scipy.optimize import brentq

from modalvref import tables
from modalvref.sim import spice
from modalvref.tables import MosKey, TableError, sweep

LVT = "sky130_fd_pr__pfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8"
PNP = "sky130_fd_pr__pnp_05v5_W0p68L0p68"

# units forced to a drain current at a held vds, off the vds grid, at sf
CORNER = "sf"
GRID_TEMP = 0
BETWEEN_TEMP = 40
VDS = 0.6
CASES = [(MosKey(LVT, 0.42, 1, 1), 50e-9), (MosKey(LVT, 0.42, 1, 1), 2e-6),
         (MosKey(LVT, 0.42, 0.35, 3), 50e-9), (MosKey(LVT, 0.42, 0.35, 3), 2e-6),
         (MosKey(NFET, 1.0, 2, 1), 50e-9), (MosKey(NFET, 1.0, 2, 1), 2e-6)]
DIODE = (MosKey(NFET, 2.0, 0.5, 1), 20e-6)
SLOPE = (MosKey(LVT, 1.0, 4, 1), 1e-9)

# a leaky stack diode-connected when hot at fs, where the reference's M2 runs near 60 nA a unit at 64 mV
LEAKY = MosKey(LVT, 0.42, 0.35, 3)
LEAKY_CURRENTS = (30e-9, 60e-9)

# nf of sky130_fd_pr__pnp_05v5_W0p68L0p68_model, the par model inside the W0p68L0p68 subcircuit of
# libs.tech/combined/continuous/models_bjt.spice in sky130A
EMISSION = 1.028


@pytest.fixture(scope="module")
def kit():
    return tables.load()


def _forced(index, key, current, vds):
    """the unit held at vds while a loop sets its gate for the current; v(x) is then |vgs|"""
    sign = -1 if "pfet" in key.device else 1
    drain, gate = f"dd{index}", f"g{index}"
    lines = [f"ix{index} 0 x{index} {current:g}", f"fx{index} x{index} 0 vp{index} 1",
             f"ex{index} {gate} 0 x{index} 0 {sign}", f"vd{index} d{index} 0 {sign * vds:g}",
             f"vp{index} d{index} {drain} 0" if sign > 0 else f"vp{index} {drain} d{index} 0"]
    nodes = ["0"] + [f"s{index}_{link}" for link in range(1, key.stack)] + [drain]
    for link in range(key.stack):
        lines.append(f"xm{index}_{link} {nodes[link + 1]} {gate} {nodes[link]} 0 {key.device} w={key.w:g} l={key.l:g}")
    return lines


def _run(deck, folder):
    return spice.run(deck, folder, "bench", timeout=300)


@pytest.fixture(scope="module")
def sf_bench(tmp_path_factory):
    lines = ["* forced-current units at sf", spice.header(CORNER, 27).rstrip("\n")]
    for index, (key, current) in enumerate(CASES):
        lines += _forced(index, key, current, VDS)
    key, current = DIODE
    lines += [f"idiode 0 gdiode {current:g}", f"xdiode gdiode gdiode 0 0 {key.device} w={key.w:g} l={key.l:g}"]
    lines.append(".control")
    for temp in (GRID_TEMP, BETWEEN_TEMP):
        lines += [f"option temp={temp}", "op"]
        for index, (key, _) in enumerate(CASES):
            lines += [f"let vx = v(x{index})", f"echo vgs {temp} {index} $&vx"]
            if key.stack == 1:
                device = f"@m.xm{index}_0.m{key.device}"
                lines += [f"let gm = {device}[gm]", f"let gds = {device}[gds]",
                          f"echo gm {temp} {index} $&gm", f"echo gds {temp} {index} $&gds"]
        lines += [f"let vth = @m.xdiode.m{DIODE[0].device}[vth]", "let vg = v(gdiode)",
                  f"echo diode {temp} 0 $&vg $&vth"]
    lines += [".endc", ".end"]
    log = _run("\n".join(lines), tmp_path_factory.mktemp("sf_bench"))
    found = {}
    for line in log.splitlines():
        words = line.split()
        if words and words[0] in ("vgs", "gm", "gds", "diode"):
            found[words[0], int(words[1]), int(words[2])] = [float(word) for word in words[3:]]
    return found


@pytest.fixture(scope="module")
def tt_bench(tmp_path_factory):
    key, current = SLOPE
    lines = ["* ptat pair and a weak-inversion lvt unit at tt", spice.header("tt", 27).rstrip("\n"),
             f"xq1 0 0 e1 {PNP}", "i1 0 e1 5u", f"xq2 0 0 e2 {PNP} m=10 mult=10", "i2 0 e2 0.5u"]
    lines += _forced(0, key, current, 0.3)
    lines += [".control", "op", "let ptat = v(e1) - v(e2)", f"let gm = @m.xm0_0.m{key.device}[gm]",
              "print ptat gm", ".endc", ".end"]
    log = _run("\n".join(lines), tmp_path_factory.mktemp("tt_bench"))
    return spice.need(spice.values(log), ["ptat", "gm"])


@pytest.fixture(scope="module")
def fs_bench(tmp_path_factory):
    key = LEAKY
    lines = [f"* diode-connected {key.device} stacks at fs", spice.header("fs", 100).rstrip("\n")]
    for index, current in enumerate(LEAKY_CURRENTS):
        nodes = ["0"] + [f"s{index}_{link}" for link in range(1, key.stack)] + [f"d{index}"]
        lines.append(f"i{index} d{index} 0 {current:g}")
        for link in range(key.stack):
            lines.append(f"xm{index}_{link} {nodes[link + 1]} d{index} {nodes[link]} 0 {key.device} "
                         f"w={key.w:g} l={key.l:g}")
    lines += [".control", "op"]
    lines += [f"let vsg{index} = -v(d{index})" for index in range(len(LEAKY_CURRENTS))]
    lines += ["print " + " ".join(f"vsg{index}" for index in range(len(LEAKY_CURRENTS))), ".endc", ".end"]
    log = _run("\n".join(lines), tmp_path_factory.mktemp("fs_bench"))
    return spice.need(spice.values(log), [f"vsg{index}" for index in range(len(LEAKY_CURRENTS))])


# accuracy against ngspice

def test_ptat_voltage_of_the_pnp_pair(kit, tt_bench):
    pnp = kit.pnp(PNP)
    table = pnp.vbe(5e-6, "tt", 27) - pnp.vbe(0.05e-6, "tt", 27)
    assert abs(table - tt_bench["ptat"]) < 1e-3
    assert abs(table - 0.1285) < 2e-3


@pytest.mark.parametrize("index", range(len(CASES)))
def test_vgs_at_a_grid_temperature(kit, sf_bench, index):
    key, current = CASES[index]
    table = kit.mos(*key).vgs(current, VDS, CORNER, GRID_TEMP)
    assert abs(table - sf_bench["vgs", GRID_TEMP, index][0]) < 0.5e-3


@pytest.mark.parametrize("index", range(len(CASES)))
def test_vgs_between_grid_temperatures(kit, sf_bench, index):
    # the generator's own check at 40 C over every unit and corner stays below 0.2 mV
    key, current = CASES[index]
    table = kit.mos(*key).vgs(current, VDS, CORNER, BETWEEN_TEMP)
    assert abs(table - sf_bench["vgs", BETWEEN_TEMP, index][0]) < 0.5e-3


@pytest.mark.parametrize("index", [index for index, (key, _) in enumerate(CASES) if key.stack == 1])
def test_gm_and_gds_against_the_device(kit, sf_bench, index):
    key, current = CASES[index]
    unit = kit.mos(*key)
    assert unit.gm(current, VDS, CORNER, GRID_TEMP) == pytest.approx(sf_bench["gm", GRID_TEMP, index][0], rel=0.03)
    assert unit.gds(current, VDS, CORNER, GRID_TEMP) == pytest.approx(sf_bench["gds", GRID_TEMP, index][0], rel=0.05)


def test_vdsat_in_strong_inversion_is_near_the_overdrive(kit, sf_bench):
    vgs, vth = sf_bench["diode", GRID_TEMP, 0]
    vdsat = kit.mos(*DIODE[0]).vdsat(DIODE[1], CORNER, GRID_TEMP)
    assert vdsat == pytest.approx(vgs - vth, rel=0.25)


@pytest.mark.parametrize("index", range(len(LEAKY_CURRENTS)))
def test_diode_voltage_of_a_leaky_stack(kit, fs_bench, index):
    current = LEAKY_CURRENTS[index]
    measured = fs_bench[f"vsg{index}"]
    assert 0.025 < measured < 0.07
    assert abs(kit.mos(*LEAKY).diode(current, "fs", 100) - measured) < 0.5e-3


@pytest.mark.parametrize("index", range(len(LEAKY_CURRENTS)))
def test_diagonal_of_a_leaky_stack_at_fixed_vds(kit, fs_bench, index):
    current = LEAKY_CURRENTS[index]
    unit = kit.mos(*LEAKY)
    found = brentq(lambda vds: unit.vgs(current, vds, "fs", 100) - vds, 0.005, 0.1, xtol=1e-9)
    assert abs(found - fs_bench[f"vsg{index}"]) < 0.5e-3


@pytest.mark.parametrize("key", [MosKey(NFET, 1.0, 0.5, 1), MosKey(NFET, 1.0, 4, 1), MosKey(NFET, 2.0, 1, 1)])
def test_slope_factor_in_weak_inversion(kit, key):
    assert 1.1 < kit.mos(*key).slope(1e-9, "tt", 27) < 1.8


def test_lvt_slope_factor_against_the_device(kit, tt_bench):
    # the kit's lvt PMOS has a slope factor near 1.86 even at 1 nA, above the usual range
    key, current = SLOPE
    measured = current / (tt_bench["gm"] * tables.thermal_voltage(27))
    assert kit.mos(*key).slope(current, "tt", 27) == pytest.approx(measured, rel=0.02)


# interpolation

def test_current_and_vgs_are_inverse(kit):
    unit = kit.mos(LVT, 0.42, 0.35, 3)
    for temp in (0, 27, 33.3, 100):
        vgs = unit.vgs(1e-6, 0.3, "ss", temp)
        assert unit.current(vgs, 0.3, "ss", temp) == pytest.approx(1e-6, rel=1e-9)
    pnp = kit.pnp(PNP)
    assert pnp.current(pnp.vbe(2e-6, "ff", 61), "ff", 61) == pytest.approx(2e-6, rel=1e-9)


def test_grid_temperatures_are_reproduced(kit):
    unit = kit.mos(NFET, 1.0, 1, 1)
    sweep_table = unit._at("tt", 27)[0].sweep
    vgs = sweep_table.start + 10 * sweep_table.step
    stored = sweep_table.values[sweep.TEMPS.index(27), sweep.VDS.index(0.3), 10]
    assert np.log10(unit.current(vgs, 0.3, "tt", 27)) == pytest.approx(stored, abs=1e-9)


def test_a_leaky_unit_has_a_reverse_vgs(kit):
    # 30 nA at 50 mV of drain voltage needs the gate a little past the source
    unit = kit.mos(*LEAKY)
    vgs = unit.vgs(30e-9, 0.05, "fs", 100)
    assert -0.05 < vgs < 0
    assert unit.current(vgs, 0.05, "fs", 100) == pytest.approx(30e-9, rel=1e-9)
    assert unit.current(-0.2, 0.05, "fs", 100) < 0.1 * unit.current(0.0, 0.05, "fs", 100)


def test_diode_table_is_the_diagonal(kit):
    for key, corner in [(LEAKY, "fs"), (MosKey(NFET, 1.0, 1, 1), "ss")]:
        unit = kit.mos(*key)
        table = unit._at(corner, 27)[0]
        sweep_table, diode = table.sweep, table.diode
        assert diode.start == pytest.approx(max(sweep_table.start, sweep.VDS[0]))
        for step in (0, 1, 7, diode.size - 1):
            vgs = diode.start + step * diode.step
            assert np.log10(unit.current(vgs, vgs, corner, 27)) == pytest.approx(diode.values[1, step], abs=1e-9)


def test_diode_voltage_follows_the_current(kit):
    unit = kit.mos(*LEAKY)
    voltages = unit.diode(np.array([5e-9, 3e-8, 1e-7, 1e-6]), "fs", 100)
    assert np.all(np.diff(voltages) > 0)
    assert voltages[0] > sweep.VDS[0]
    voltage = unit.diode(1e-6, "tt", 27)
    assert unit.vgs(1e-6, voltage, "tt", 27) == pytest.approx(voltage, abs=0.05e-3)


def test_arrays_in_arrays_out(kit):
    unit = kit.mos(NFET, 2.0, 1, 1)
    currents = np.array([1e-8, 1e-7, 1e-6])
    vgs = unit.vgs(currents, 0.5, "tt", 27)
    assert vgs.shape == (3,) and np.all(np.diff(vgs) > 0)
    assert unit.vgs(1e-7, 0.5, "tt", 27) == vgs[1]
    noise = unit.noise(currents, "tt", 27)
    assert noise["gm"].shape == (3,)


def test_noise_coefficients_are_plausible(kit):
    noise = kit.mos(NFET, 2.0, 1, 1).noise(1e-6, "tt", 27)
    assert set(noise) == {"gm", "gamma", "flicker_10hz", "flicker_100hz", "flicker_1khz"}
    assert 0.3 < noise["gamma"] < 3
    assert noise["flicker_10hz"] > noise["flicker_100hz"] > noise["flicker_1khz"]


def test_shot_noise_and_conductance_of_the_small_pnp(kit):
    # base and collector at ground: the emitter carries the shot noise of collector and base current, 2 q Ie
    noise = kit.pnp(PNP).noise(1e-7, "tt", 27)
    assert tuple(noise) == tables.PNP_NOISE_NAMES
    assert 0.8 < noise["shot"] < 1.2
    assert noise["gd"] == pytest.approx(1e-7 / (EMISSION * tables.thermal_voltage(27)), rel=0.1)


def test_flicker_noise_goes_as_the_inverse_area(kit):
    # equal W/L at equal current is equal current density, where flicker current noise goes as 1 / (W L)
    small = kit.mos(NFET, 1.0, 2).noise(1e-7, "tt", 27)["flicker_100hz"]
    large = kit.mos(NFET, 2.0, 4).noise(1e-7, "tt", 27)["flicker_100hz"]
    assert 3.5 < small / large < 4.5


def test_magnitudes_for_pmos_and_nmos(kit):
    for key in [MosKey(LVT, 1.0, 1, 1), MosKey(NFET, 1.0, 1, 1)]:
        unit = kit.mos(*key)
        assert unit.vgs(1e-6, 0.5, "tt", 27) > 0
        assert unit.gm(1e-6, 0.5, "tt", 27) > 0
        assert unit.gds(1e-6, 0.5, "tt", 27) > 0


def test_calls_are_fast(kit):
    unit = kit.mos(LVT, 0.42, 0.35, 3)
    points = [(current, vds, temp) for current in np.geomspace(1e-8, 3e-6, 10)
              for vds in (0.3, 0.42, 0.5, 0.61) for temp in (0, 27, 38.5, 100)]
    for point in points:
        unit.vgs(point[0], point[1], "tt", point[2])

    # the best of five rounds, so that a busy machine does not fail the test
    best = min(timeit.repeat(lambda: [unit.vgs(current, vds, "tt", temp) for current, vds, temp in points],
                             number=5, repeat=5))
    assert best / (5 * len(points)) < 1e-4


def test_units_list_every_size(kit):
    units = kit.units()
    assert len(units) == len(sweep.MOS) + len(sweep.PNP)
    assert MosKey(LVT, 0.42, 0.35, 3) in units


# everything wrong raises

def _copy(tmp_path):
    folder = tmp_path / "sky130A"
    shutil.copytree(tables.FOLDER, folder)
    return folder


def _edit(path, number, change):
    lines = path.read_text().splitlines()
    lines[number - 1] = change(lines[number - 1])
    path.write_text("\n".join(lines) + "\n")


def _first_row(path):
    """line number of the first data row, after the comment lines and the column line"""
    rows = [number for number, line in enumerate(path.read_text().splitlines(), 1) if not line.startswith("#")]
    if len(rows) < 2:
        raise AssertionError(f"no data row in {path}")
    return rows[1]


def test_missing_folder(tmp_path):
    with pytest.raises(TableError, match="no table folder"):
        tables.load(tmp_path / "nokit")


@pytest.mark.parametrize("name", ["pnp.csv", "noise.csv", "pnp_noise.csv", f"{NFET}.csv"])
def test_missing_file(tmp_path, name):
    folder = _copy(tmp_path)
    (folder / name).unlink()
    with pytest.raises(TableError, match=name):
        tables.load(folder)


@pytest.mark.parametrize("change", [lambda line: line.replace(",", ";", 3), lambda line: line + "x"])
def test_garbled_line(tmp_path, change):
    path = _copy(tmp_path) / f"{LVT}.csv"
    _edit(path, _first_row(path), change)
    with pytest.raises(TableError, match=f"{LVT}.csv:"):
        tables.load(path.parent)


def test_short_line(tmp_path):
    path = _copy(tmp_path) / f"{NFET}.csv"
    _edit(path, _first_row(path), lambda line: line.rsplit(",", 1)[0])
    with pytest.raises(TableError, match="voltage grid differs"):
        tables.load(path.parent)


def test_nan_in_a_table(tmp_path):
    path = _copy(tmp_path) / "pnp.csv"
    number = _first_row(path)
    _edit(path, number, lambda line: line.rsplit(",", 1)[0] + ",nan")
    with pytest.raises(TableError, match="not a finite number"):
        tables.load(path.parent)


def test_missing_row(tmp_path):
    path = _copy(tmp_path) / "noise.csv"
    number = _first_row(path)
    _edit(path, number, lambda line: "# " + line)
    with pytest.raises(TableError, match="noise.csv"):
        tables.load(path.parent)


@pytest.mark.parametrize("change, message", [
    (lambda line: line.rsplit(",", 1)[0] + ",1.5e-28x", "is not a number"),
    (lambda line: line.rsplit(",", 1)[0] + ",0", "not positive"),
    (lambda line: line.replace(",1e-08,", ",2e-08,"), "2e-08 A is not on the grid"),
    (lambda line: line.replace(",1e-08,", ",3e-08,"), "repeats row")])
def test_damaged_pnp_noise_row(tmp_path, change, message):
    path = _copy(tmp_path) / "pnp_noise.csv"
    _edit(path, _first_row(path), change)
    with pytest.raises(TableError, match=f"pnp_noise.csv:.*{message}"):
        tables.load(path.parent)


def test_pnp_noise_without_a_corner(tmp_path):
    path = _copy(tmp_path) / "pnp_noise.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if f"{PNP},ff," not in line) + "\n")
    with pytest.raises(TableError, match=f"no rows of {PNP} at ff"):
        tables.load(path.parent)


def test_device_not_tabulated(kit):
    with pytest.raises(TableError, match="nokit"):
        kit.mos("nokit", 1.0, 1)
    with pytest.raises(TableError, match="nokit"):
        kit.pnp("nokit")


def test_size_not_tabulated(kit):
    with pytest.raises(TableError, match="not tabulated"):
        kit.mos(NFET, 1.5, 1)
    with pytest.raises(TableError, match="not tabulated"):
        kit.mos(NFET, 1.0, 1, stack=2)
    with pytest.raises(TableError, match="not tabulated"):
        kit.mos(LVT, 0.42, 0.36)


def test_corner_not_tabulated(kit):
    with pytest.raises(TableError, match="nokit"):
        kit.mos(NFET, 1.0, 1).vgs(1e-6, 0.5, "nokit", 27)
    with pytest.raises(TableError, match="nokit"):
        kit.pnp(PNP).vbe(1e-6, "nokit", 27)


@pytest.mark.parametrize("temp", [101, -1, 100.01, -0.01, float("nan")])
def test_temperature_outside_the_table(kit, temp):
    with pytest.raises(TableError, match="temperature"):
        kit.mos(NFET, 1.0, 1).vgs(1e-6, 0.5, "tt", temp)
    with pytest.raises(TableError, match="temperature"):
        kit.pnp(PNP).vbe(1e-6, "tt", temp)
    with pytest.raises(TableError, match="temperature"):
        kit.mos(NFET, 1.0, 1).noise(1e-6, "tt", temp)
    with pytest.raises(TableError, match="temperature"):
        kit.pnp(PNP).noise(1e-6, "tt", temp)


def test_temperature_at_the_ends(kit):
    for temp in (0, 100):
        assert kit.mos(NFET, 1.0, 1).vgs(1e-6, 0.5, "tt", temp) > 0


def _ends(sweep_table, temp, vds=None):
    return 10 ** sweep_table.forward([sweep_table.start, sweep_table.stop], temp, vds)[0]


def test_diode_current_just_below_the_floor(kit):
    # the floor is the current at the lowest vds, 5 mV, with vgs = vds
    unit = kit.mos(*LEAKY)
    diode = unit._at("fs", 100)[0].diode
    assert diode.start == pytest.approx(sweep.VDS[0])
    bottom = _ends(diode, 100)[0]
    assert 1e-9 < bottom < 10e-9
    assert unit.diode(bottom * 1.001, "fs", 100) == pytest.approx(sweep.VDS[0], abs=0.1e-3)
    unit.slope(bottom * 1.001, "fs", 100)
    for function in (unit.diode, unit.slope, unit.vdsat):
        with pytest.raises(TableError, match="below the table"):
            function(bottom * 0.999, "fs", 100)


def test_current_just_below_the_lowest_vds_row(kit):
    unit = kit.mos(*LEAKY)
    bottom = _ends(unit._at("fs", 100)[0].sweep, 100, sweep.VDS[0])[0]
    unit.vgs(bottom * 1.001, sweep.VDS[0], "fs", 100)
    with pytest.raises(TableError, match="below the table"):
        unit.vgs(bottom * 0.999, sweep.VDS[0], "fs", 100)


def test_current_just_past_either_end(kit):
    unit, pnp = kit.mos(NFET, 1.0, 1), kit.pnp(PNP)
    cases = [(lambda current: unit.vgs(current, 0.5, "tt", 27), _ends(unit._at("tt", 27)[0].sweep, 27, 0.5)),
             (lambda current: pnp.vbe(current, "tt", 27), _ends(pnp._at("tt", 27)[0].sweep, 27)),
             (lambda current: unit.noise(current, "tt", 27), (1e-8, 1e-5)),
             (lambda current: pnp.noise(current, "tt", 27), (1e-8, 1e-5))]
    for function, (bottom, top) in cases:
        function(bottom * 1.001)
        function(top * 0.999)
        with pytest.raises(TableError):
            function(bottom * 0.999)
        with pytest.raises(TableError):
            function(top * 1.001)


@pytest.mark.parametrize("current", [1e-13, 1e-2, 0.0, -1e-6, float("nan")])
def test_current_outside_the_table(kit, current):
    with pytest.raises(TableError, match="current"):
        kit.mos(LVT, 0.42, 0.35, 3).vgs(current, 0.5, "tt", 27)
    with pytest.raises(TableError, match="current"):
        kit.pnp(PNP).vbe(current, "tt", 27)
    with pytest.raises(TableError, match="current"):
        kit.mos(LVT, 0.42, 0.35, 3).noise(current, "tt", 27)
    with pytest.raises(TableError, match="current"):
        kit.pnp(PNP).noise(current, "tt", 27)


@pytest.mark.parametrize("vds", [0.00499, 1.951, 0.0, -0.5, float("nan")])
def test_vds_outside_the_table(kit, vds):
    with pytest.raises(TableError, match="vds"):
        kit.mos(NFET, 1.0, 1).vgs(1e-6, vds, "tt", 27)


def test_vds_at_the_ends(kit):
    for vds in (sweep.VDS[0], sweep.VDS[-1]):
        assert kit.mos(NFET, 1.0, 1).vgs(1e-7, vds, "tt", 27) > 0


@pytest.mark.parametrize("voltage", [-0.1, 2.5])
def test_voltage_outside_the_table(kit, voltage):
    with pytest.raises(TableError):
        kit.mos(NFET, 1.0, 1).current(voltage, 0.5, "tt", 27)
    with pytest.raises(TableError):
        kit.pnp(PNP).current(voltage, "tt", 27)


@pytest.mark.parametrize("vgs", [float("nan"), float("inf"), "x"])
def test_vgs_that_is_not_a_number(kit, vgs):
    with pytest.raises(TableError, match="vgs"):
        kit.mos(*LEAKY).current(vgs, 0.05, "fs", 100)


def test_vgs_just_past_the_reverse_end(kit):
    unit = kit.mos(*LEAKY)
    start = unit._at("fs", 100)[0].sweep.start
    assert start < 0
    unit.current(start + 1e-6, 0.05, "fs", 100)
    with pytest.raises(TableError, match="outside the table"):
        unit.current(start - 1e-6, 0.05, "fs", 100)


def test_diagonal_that_does_not_rise(tmp_path):
    # the second vds row a decade below the first leaves the diode-connected current falling
    path = _copy(tmp_path) / f"{LVT}.csv"
    lines = path.read_text().splitlines()
    first, second = (f"0.42,0.35,3,fs,27,{vds:g}," for vds in sweep.VDS[:2])
    values = next(line for line in lines if line.startswith(first)).split(",")[7:]
    number = next(number for number, line in enumerate(lines) if line.startswith(second))
    lines[number] = second + lines[number].split(",")[6] + "," + ",".join(f"{float(value) - 1:.4f}" for value in values)
    path.write_text("\n".join(lines) + "\n")
    unit = tables.load(path.parent).mos(*LEAKY)
    unit.vgs(1e-6, 0.5, "tt", 27)
    with pytest.raises(TableError, match="diode-connected current does not rise"):
        unit.vgs(1e-6, 0.5, "fs", 27)


# generator

def test_deck_loads_the_library_once_per_corner():
    deck = sweep.deck("ss")
    assert sum(line.startswith(".lib ") for line in deck.splitlines()) == 1
    assert all(f".subckt unit{index} " in deck for index in range(len(sweep.MOS)))


def test_deck_takes_the_pnp_flicker_vector_by_its_ngspice_name():
    # ngspice lower-cases the kit's inner device Qsky130_fd_pr__pnp_05v5_W0p68L0p68 and appends _1overf
    assert "let flicker = onoise_q.xnq0.qsky130_fd_pr__pnp_05v5_w0p68l0p68_1overf" in sweep.deck("tt")


def test_deck_refuses_corner_nokit():
    with pytest.raises(spice.SpiceError, match="nokit"):
        sweep.deck("nokit")


def test_failed_measurement_stops_the_generator(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "tt.log").write_text("bias 0 1e-08 9 0.1\n meas dc bias9_1 when i(vno9)=3e-08 failed!\n")
    with pytest.raises(spice.SpiceError, match="failed"):
        sweep.read(tmp_path, "tt")


def test_missing_diode_sweep_stops_the_generator(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep, "TEMPS", (27,))
    monkeypatch.setattr(sweep, "CHECK_TEMPS", ())
    monkeypatch.setattr(sweep, "VDS", (0.1,))
    monkeypatch.setattr(sweep, "CHECK_VDS", ())
    monkeypatch.setattr(sweep, "MOS", sweep.MOS[:1])
    folder = tmp_path / "tt"
    folder.mkdir()
    (folder / "tt.log").write_text("")
    vgs = sweep.grid(sweep.VGS_BOTTOM, sweep.VGS_TOP, sweep.SWEEP_STEP)
    (folder / "mos_t27_d0.txt").write_text("".join(f"{value:g} 1e-09\n" for value in vgs))
    with pytest.raises(spice.SpiceError, match="diode_t27.txt"):
        sweep.read(tmp_path, "tt")

    # a diode sweep that starts at the reverse end of the vgs sweep is a garbled one
    (folder / "diode_t27.txt").write_text("".join(f"{value:g} 1e-09\n" for value in vgs))
    with pytest.raises(spice.SpiceError, match="diode_t27.txt"):
        sweep.read(tmp_path, "tt")


def test_deck_sweeps_vgs_from_the_reverse_end():
    deck = sweep.deck("tt")
    assert f"dc vgs {sweep.VGS_BOTTOM:g} {sweep.VGS_TOP:g} {sweep.SWEEP_STEP:g}" in deck
    assert f"dc vdiode 0 {sweep.VGS_TOP:g} {sweep.SWEEP_STEP:g}" in deck
    assert "wrdata diode_t40.txt" in deck


def _fake(shifts, start=0.0):
    """sweep results of exponential units, shifted in vgs per temperature"""
    vgs = sweep.grid(start, sweep.VGS_TOP, sweep.SWEEP_STEP)
    result = {"corner": "tt", "vgs": vgs, "mos": {}, "bias": {}}
    for temp, shift in zip(sweep.TEMPS, shifts):
        currents = 1e-9 * np.exp((vgs - 0.3 - shift) / 0.04)
        for vds in sweep.VDS:
            result["mos"][temp, vds] = np.tile(currents, (len(sweep.MOS), 1))
    return result


@pytest.mark.parametrize("shifts", [(0.0, 0.0, 0.0, 0.1, -0.1), (-0.1, 0.1, 0.0, 0.0, 0.0)])
def test_window_reaches_the_lowest_and_highest_temperature(monkeypatch, shifts):
    # 0.5 nA at 0.1723 V with the lowest shift, 30 uA at 0.8124 V with the highest, then whole 60 mV steps
    monkeypatch.setattr(sweep, "VGS_STEP", 0.06)
    monkeypatch.setattr(sweep, "MOS_WINDOW", (0.5e-9, 30e-6))
    first, last = sweep.mos_window([_fake(shifts)], 0)
    assert first == pytest.approx(0.12)
    assert last == pytest.approx(0.84)


@pytest.mark.parametrize("shifts", [(0.0, 0.0, 0.0, 0.0, -0.85), (-0.85, 0.0, 0.0, 0.0, 0.0)])
def test_window_starts_at_the_sweep_where_the_unit_leaks(shifts):
    # 1 nA at -0.55 V with a shift of -0.85 V, below -0.49 V, the first vgs of the sweep; 0.3 V without one
    first, _ = sweep.mos_window([_fake(shifts, sweep.VGS_BOTTOM)], 0)
    assert first == pytest.approx(sweep.VGS_BOTTOM)
    first, _ = sweep.mos_window([_fake((0.0,) * 5, sweep.VGS_BOTTOM)], 0)
    assert first == pytest.approx(0.28)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_leaking_names_the_worst_corner(order):
    results = [_fake((0.0,) * 5, sweep.VGS_BOTTOM), _fake((0.0,) * 5, sweep.VGS_BOTTOM)]
    results[order[0]]["corner"], results[order[1]]["corner"] = "ff", "fs"
    for temp, vds, current, corner in [(100, 1.95, 3e-9, 0), (27, 0.005, 2e-9, 1)]:
        results[order[corner]]["mos"][temp, vds] = results[order[corner]]["mos"][temp, vds].copy()
        results[order[corner]]["mos"][temp, vds][0][0] = current
    assert sweep.leaking(results) == [f"{sweep.unit_name(sweep.MOS[0])}: 3e-09 A (ff 100 C, vds 1.95 V)"]


def test_leaking_passes_a_unit_just_at_the_window():
    result = _fake((0.0,) * 5, sweep.VGS_BOTTOM)
    result["mos"][0, 0.005] = result["mos"][0, 0.005].copy()
    result["mos"][0, 0.005][0][0] = sweep.MOS_WINDOW[0]
    assert sweep.leaking([result]) == []
    result["mos"][0, 0.005][0][0] = sweep.MOS_WINDOW[0] * 1.001
    assert len(sweep.leaking([result])) == 1


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_noise_currents_are_those_every_corner_reaches(order):
    results = [{"bias": {(temp, current, 0): 0.5 for temp in sweep.TEMPS for current in sweep.NOISE_CURRENTS}}
               for _ in range(2)]
    results[order[0]]["bias"][27, 1e-5, 0] = -1
    results[order[0]]["bias"][100, 1e-8, 0] = -1
    results[order[1]]["bias"][0, 3e-6, 0] = 1.7
    assert sweep.noise_levels(results, 0) == [3e-8, 1e-7, 3e-7, 1e-6]


NAMES = ["mos vgs, grid", "mos vgs, temp", "mos vgs, grid vds", "mos vgs, temp vds",
         "mos vgs, grid low", "mos vgs, temp low", "mos vgs, grid vds low", "mos vgs, temp vds low",
         "diode vgs against the bias sweep, grid", "diode vgs against the bias sweep, temp",
         "diode vgs against the diode sweep, grid", "diode vgs against the diode sweep, temp",
         "diode vgs against the diode sweep, grid low", "diode vgs against the diode sweep, temp low",
         "diode table vgs against the diagonal, between points"]


def _found(name, value):
    found = {name: (0.1e-3, "") for name in NAMES}
    found.update({"pnp vbe, grid": (0.01e-3, ""), "pnp vbe, temp": (0.01e-3, ""),
                  "pnp gd against the noise run, grid": (0.001, ""), "pnp gd against the noise run, temp": (0.001, "")})
    found[name] = (value, "")
    return found


@pytest.mark.parametrize("name", ["mos vgs, temp vds", "mos vgs, grid vds low",
                                  "diode vgs against the diode sweep, temp low",
                                  "diode table vgs against the diagonal, between points"])
def test_stored_grid_passes_just_inside_the_limit(name):
    assert sweep.failures(_found(name, 0.4999e-3)) == []


@pytest.mark.parametrize("name", ["mos vgs, temp vds", "mos vgs, grid vds low",
                                  "diode vgs against the diode sweep, temp low",
                                  "diode table vgs against the diagonal, between points"])
def test_stored_grid_fails_just_past_the_limit(name):
    assert sweep.failures(_found(name, 0.5001e-3)) == [f"{name}: 0.500 mV, above 0.5 mV"]


def test_pnp_gd_fails_just_past_its_limit():
    name = "pnp gd against the noise run, temp"
    assert sweep.failures(_found(name, 0.0199)) == []
    assert sweep.failures(_found(name, 0.0201)) == [f"{name}: 2.010 %, above 2 %"]


def test_stored_grid_fails_on_a_difference_that_is_not_a_number():
    assert sweep.failures(_found("mos vgs, temp low", float("nan"))) == ["mos vgs, temp low: nan mV, above 0.5 mV"]


@pytest.mark.parametrize("name", ["pnp vbe, temp", "mos vgs, grid low", "diode vgs against the diode sweep, grid low"])
def test_stored_grid_fails_when_nothing_was_checked(name):
    found = _found("mos vgs, grid", 0.1e-3)
    del found[name]
    assert sweep.failures(found) == [f"{name}: no point checked"]


# body effect of the nfet units

def test_body_shift_rises_from_zero(kit):
    body = kit.body(NFET, 2.0, 2.0)
    assert body.shift(0.0, 30e-9, "tt", 27.0)[0] == 0.0
    shifts = [body.shift(vsb, 30e-9, "sf", 100.0) for vsb in (0.1, 0.25, 0.5)]
    assert 0 < shifts[0][0] < shifts[1][0] < shifts[2][0] < 0.2
    # gmb / gm falls as the depletion under the gate widens
    assert 0.1 < shifts[2][1] < shifts[1][1] < shifts[0][1] < 0.4


@pytest.mark.parametrize("call, message", [
    (lambda body: body.shift(-0.01, 30e-9, "tt", 27.0), "vsb"),
    (lambda body: body.shift(0.61, 30e-9, "tt", 27.0), "vsb"),
    (lambda body: body.shift(0.2, 0.9e-9, "tt", 27.0), "current"),
    (lambda body: body.shift(0.2, 11e-6, "tt", 27.0), "current"),
    (lambda body: body.shift(0.2, math.nan, "tt", 27.0), "current"),
    (lambda body: body.shift(0.2, 30e-9, "nokit", 27.0), "nokit"),
    (lambda body: body.shift(0.2, 30e-9, "tt", 101.0), "temperature"),
])
def test_body_shift_outside_the_table_fails(kit, call, message):
    with pytest.raises(TableError, match=message):
        call(kit.body(NFET, 2.0, 2.0))


@pytest.mark.parametrize("device, w, l", [(LVT, 1.0, 4.0), (NFET, 2.5, 2.0)])
def test_body_of_a_unit_not_tabulated_fails(kit, device, w, l):
    with pytest.raises(TableError, match="no body effect"):
        kit.body(device, w, l)


def test_missing_body_table_fails_on_first_use(tmp_path):
    folder = _copy(tmp_path)
    (folder / "body.csv").unlink()
    kit = tables.load(folder)
    with pytest.raises(TableError, match="body.csv"):
        kit.body(NFET, 2.0, 2.0)


@pytest.mark.parametrize("change, message", [
    (lambda line: line.rsplit(",", 1)[0] + ",0.1x", "not a number"),
    (lambda line: line.rsplit(",", 1)[0], "fields"),
    (lambda line: line.replace(",tt,", ",xx,", 1), "corner"),
    (lambda line: line.replace(",1e-09,", ",2e-09,", 1), "not on the grid"),
])
def test_garbled_body_table_fails(tmp_path, change, message):
    path = _copy(tmp_path) / "body.csv"
    _edit(path, _first_row(path), change)
    with pytest.raises(TableError, match=message):
        tables.load(path.parent).body(NFET, 2.0, 2.0)


def test_body_table_without_a_row_fails(tmp_path):
    path = _copy(tmp_path) / "body.csv"
    lines = path.read_text().splitlines()
    del lines[_first_row(path) - 1]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError, match="rows, expected"):
        tables.load(path.parent).body(NFET, 2.0, 2.0)


def test_repeated_body_row_fails(tmp_path):
    path = _copy(tmp_path) / "body.csv"
    lines = path.read_text().splitlines()
    lines.insert(_first_row(path), lines[_first_row(path) - 1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError, match="repeats row"):
        tables.load(path.parent).body(NFET, 2.0, 2.0)


def test_body_grid_must_start_above_zero(tmp_path):
    path = _copy(tmp_path) / "body.csv"
    text = path.read_text()
    assert text.count("\n# vsb 0.05 ") == 1
    path.write_text(text.replace("\n# vsb 0.05 ", "\n# vsb 0 "))
    with pytest.raises(TableError, match="vsb grid"):
        tables.load(path.parent).body(NFET, 2.0, 2.0)


def test_body_deck_holds_the_body_at_ground():
    deck = sweep.body_deck("ff")
    assert sum(line.startswith(".lib ") for line in deck.splitlines()) == 1
    for index, key in enumerate(sweep.BODY):
        assert f"xb{index} dd{index} g sb 0 {key.device} w={key.w:g} l={key.l:g}" in deck
    assert f"vds d sb dc {sweep.BODY_VDS:g}" in deck


def _body_result(thresholds, corner="tt"):
    """body sweep results of exponential units whose threshold at each vsb is thresholds(vsb)"""
    vgs = sweep.grid(sweep.VGS_BOTTOM, sweep.VGS_TOP, sweep.SWEEP_STEP)
    currents = {(temp, vsb): np.tile(1e-9 * np.exp((vgs - 0.3 - thresholds(vsb)) / 0.04), (len(sweep.BODY), 1))
                for temp in sweep.TEMPS + sweep.CHECK_TEMPS for vsb in sweep.body_vsb()}
    return {"corner": corner, "vgs": vgs, "body": currents}


def test_body_shift_of_an_exponential_unit():
    result = _body_result(lambda vsb: 0.4 * vsb)
    assert sweep.body_shift(result, 0, 27, 0.25, 3e-8) == pytest.approx(0.1, abs=1e-9)


def test_current_outside_the_body_sweep_fails():
    result = _body_result(lambda vsb: 0.4 * vsb)
    with pytest.raises(TableError, match="not inside the sweep"):
        sweep.body_shift(result, 0, 27, 0.25, 1e6)
    with pytest.raises(TableError, match="not inside the sweep"):
        sweep.body_shift(result, 0, 27, 0.25, 1e-30)


@pytest.mark.parametrize("order", [1, -1])
def test_body_check_names_the_worst_corner(order):
    class Body:
        def __init__(self, error):
            self.error = error

        def shift(self, vsb, current, corner, temp):
            return 0.4 * vsb + (self.error if corner == "ff" else 0.0), 0.4

    class Kit:
        def body(self, device, w, l):
            return Body(0.3e-3)

    results = [_body_result(lambda vsb: 0.4 * vsb, "tt"), _body_result(lambda vsb: 0.4 * vsb, "ff")][::order]
    found = sweep.check_body(results, Kit())
    assert found["body shift, grid"][0] == pytest.approx(0.3e-3, abs=1e-8)
    assert " at ff, " in found["body shift, grid"][1]


@pytest.mark.parametrize("value, failed", [(0.4999e-3, False), (0.5001e-3, True), (float("nan"), True)])
def test_body_check_at_its_limit(value, failed):
    found = {"body shift, grid": (0.01e-3, ""), "body shift, between": (value, "")}
    assert bool(sweep.body_failures(found)) is failed


def test_body_check_fails_when_nothing_was_checked():
    assert sweep.body_failures({"body shift, grid": (0.01e-3, "")}) == ["body shift, between: no point checked"]
