import math
import re
import shutil
from functools import lru_cache

import numpy as np
import pytest

from modalvref import netlist, record, tables
from modalvref.sim import spice
from modalvref.sizing import refine
from modalvref.tables import MosKey, PnpKey, TableError, mismatch, sweep

NFET = "sky130_fd_pr__nfet_01v8"
PNP = "sky130_fd_pr__pnp_05v5_W0p68L0p68"

# the lvt model moves VGS by 0.79 to 0.89 of its threshold shift at 100 nA (a fit of VGS on @m[vth]
# across copies), so its units sit below the closed form; a factor of sqrt(2) either way is still caught
MOS_BAND = (0.75, 1.15)

# the bf draw adds to the is draw, most for W3p40L3p40, whose is draw the kit scales down to 0.13
PNP_BAND = (0.9, 1.3)

# ten-unit device of the netlist writer
TEN = record.Device("M3", record.Unit("sink", NFET, 2.0, 2.0, 1), 10)
COPIES = 200
SEED = 7


@pytest.fixture(scope="module")
def kit():
    return tables.load()


@lru_cache(maxsize=None)
def _text(name):
    path = spice.kit_root() / spice.LIBRARY.parent / "continuous" / name
    if not path.is_file():
        raise AssertionError(f"no {path}")
    return path.read_text()


def _subckt(name, device):
    text = _text(name)
    found = re.search(rf"^\.subckt\s+{device}\s", text, re.M)
    if not found:
        raise AssertionError(f"no subckt {device} in {name}")
    return text[found.start():text.index(".ends", found.start())]


def _global(name):
    found = re.search(rf"^\+\s*{name}\s*=\s*(\S+)", _text("models_global.spice"), re.M)
    if not found:
        raise AssertionError(f"no {name} in models_global.spice")
    return float(found[1])


class _Names(dict):
    """a process or corner shift is 0 in a sample of mismatch alone"""

    def __missing__(self, name):
        if name.startswith("sw_"):
            return 0.0
        raise AssertionError(f"{name} is not known")


def _draw(body, targets, **given):
    """change of the last of targets for one sigma of the kit's AGAUSS draw, from the subckt's own expressions
    and the sw_mm_ constants of models_global.spice"""
    expressions = {}
    for target in targets:
        found = re.search(rf"^\+\s*{target}\s*=\s*\{{(.*)\}}\s*$", body, re.M)
        if found:
            expressions[target] = found[1].replace("AGAUSS(0,1.0,1)", "draw")
    if targets[-1] not in expressions:
        raise AssertionError(f"no {targets[-1]} in the subckt")
    constants = {name: _global(name) for name in re.findall(r"\bsw_mm_\w+", " ".join(expressions.values()))}
    values = []
    for draw in (0.0, 1.0):
        space = _Names(given, sqrt=math.sqrt, mult=1, mismatch_factor=1, MC_MM_SWITCH=1, draw=draw, **constants)
        for target, expression in expressions.items():
            space[target] = eval(expression, {"__builtins__": {}}, space)
        values.append(space[targets[-1]])
    return values[1] - values[0]


def closed_form(device, w, l):
    """delvto of one sigma of the kit's draw, sw_mm_vth0 / sqrt(w l) with the geometry factor where the kit has it"""
    return _draw(_subckt("models_fet.spice", device), ("swx_vth", "delvto"), w=w, l=l)


def pnp_closed_form(device):
    """VT times the relative is draw of one sigma"""
    return tables.thermal_voltage(mismatch.TEMP) * _draw(_subckt("models_bjt.spice", device), ("mm_is",))


def _copy(tmp_path):
    folder = tmp_path / "sky130A"
    shutil.copytree(tables.FOLDER, folder)
    return folder


def _edit(folder, change):
    path = folder / "mismatch.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")


def _row(lines, start):
    numbers = [number for number, line in enumerate(lines) if line.startswith(start)]
    if len(numbers) != 1:
        raise AssertionError(f"{len(numbers)} rows start with {start}")
    return numbers[0]


# committed table against the kit

def test_every_unit_once():
    table = tables.read_mismatch(tables.FOLDER)
    assert list(table) == mismatch.UNITS
    assert len(sweep.MOS) + len(sweep.PNP) + len(mismatch.STARTUP) == len(table)


def test_header_and_seeds():
    lines = (tables.FOLDER / "mismatch.csv").read_text().splitlines()
    assert lines[0] == tables.MISMATCH_FIRST_LINE
    rows = [line.split(",") for line in lines if not line.startswith("#")][1:]
    assert [int(row[4]) for row in rows] == [mismatch.seed(index) for index in range(len(mismatch.UNITS))]
    assert {int(row[5]) for row in rows} == {mismatch.SAMPLES}


@pytest.mark.parametrize("key", [key for key in mismatch.UNITS if isinstance(key, MosKey) and key.stack == 1],
                         ids=mismatch.name)
def test_mos_against_the_closed_form(kit, key):
    ratio = kit.mismatch(*key) / closed_form(key.device, key.w, key.l)
    assert MOS_BAND[0] < ratio < MOS_BAND[1]


def test_closed_form_at_the_hand_check():
    expected = 3.356e-3 / 2 * (0.008 * 8 / 2 + 0.992) * (0.035 * 7 / 2 + 0.965) * (0.001 * 56 / 4 + 0.999)
    assert closed_form(NFET, 2.0, 2.0) == pytest.approx(expected, rel=1e-9)
    assert closed_form("sky130_fd_pr__pfet_01v8_lvt", 1.0, 4.0) == pytest.approx(10.89e-3 / 2, rel=1e-9)


@pytest.mark.parametrize("key", [key for key in sweep.MOS if key.stack > 1], ids=mismatch.name)
def test_stack_averages_its_devices(kit, key):
    single = kit.mismatch(key.device, key.w, key.l)
    assert kit.mismatch(*key) == pytest.approx(single / math.sqrt(key.stack), rel=0.2)


@pytest.mark.parametrize("key", sweep.PNP, ids=mismatch.name)
def test_pnp_against_the_closed_form(kit, key):
    ratio = kit.pnp_mismatch(key.device) / pnp_closed_form(key.device)
    assert PNP_BAND[0] < ratio < PNP_BAND[1]


def test_one_unit_regenerates_exactly(tmp_path):
    index = mismatch.UNITS.index(PnpKey(PNP))
    log = spice.run(mismatch.deck(index), tmp_path / "unit", "unit")
    assert mismatch.row(index, mismatch.voltages(log, mismatch.SAMPLES, "unit")) in (
        tables.FOLDER / "mismatch.csv").read_text().splitlines()


# units of the record and the refinement

def _named(sizing):
    """every unit of the record, and every start-up unit that the refinement can name"""
    units = [MosKey(unit.device, unit.w, unit.l, unit.stack) for unit in sizing.units.values()]
    for name, lengths in refine.STARTUP_LENGTHS.items():
        unit = sizing.units[name]
        units += [MosKey(unit.device, unit.w, length, unit.stack) for length in lengths]
    return list(dict.fromkeys(units + [PnpKey(sizing.pnp.device)]))


def _untabulated(folder, units):
    """the units that have no row in the mismatch table of folder"""
    table = tables.read_mismatch(folder)

    def found(unit):
        if isinstance(unit, PnpKey):
            return unit in table
        return any(isinstance(key, MosKey) and key.device == unit.device and key.stack == unit.stack
                   and math.isclose(key.w, unit.w) and math.isclose(key.l, unit.l) for key in table)

    return [unit for unit in units if not found(unit)]


def test_every_unit_of_the_record_and_the_refinement_has_a_row(sizing):
    assert _untabulated(tables.FOLDER, _named(sizing)) == []


@pytest.mark.parametrize("name, length", [("pullup", 0.5), ("replica", 4.0), ("pulldown", 16.0)])
def test_a_table_without_a_named_row_is_found_short(sizing, tmp_path, name, length):
    unit = sizing.units[name]
    key = MosKey(unit.device, unit.w, length, unit.stack)
    assert key in _named(sizing)
    folder = _copy(tmp_path)
    start = f"{unit.device},{unit.w:g},{length:g},{unit.stack},"
    _edit(folder, lambda lines: lines[:_row(lines, start)] + lines[_row(lines, start) + 1:])
    assert _untabulated(folder, _named(sizing)) == [key]


# netlist writer

def test_ten_unit_device_draws_a_tenth_of_the_variance(kit, tmp_path):
    current = TEN.count * mismatch.CURRENT
    deck = [f"* ten-unit {NFET} devices, {COPIES} with mult= and {COPIES} without",
            spice.header("tt", 27, seed=SEED).rstrip("\n")]
    for copy in range(2 * COPIES):
        line, = netlist.device_lines(f"M{copy}", TEN, f"g{copy}", f"g{copy}", "0", "0")
        assert line.endswith(f" m={TEN.count} mult={TEN.count}")

        # odd copies drop mult=, as the writer did before, and draw as one unit
        if copy % 2:
            line = line.replace(f" mult={TEN.count}", "")
        deck += [line, f"i{copy} 0 g{copy} {current:g}"]
    deck += [".control", "op"]
    for copy in range(2 * COPIES):
        deck += [f"let voltage{copy} = v(g{copy})", f"print voltage{copy}"]
    deck += [".endc", ".end"]
    values = mismatch.voltages(spice.run("\n".join(deck), tmp_path, "ten"), 2 * COPIES, tmp_path)

    unit = kit.mismatch(NFET, TEN.unit.w, TEN.unit.l, TEN.unit.stack)
    assert np.std(values[0::2], ddof=1) == pytest.approx(unit / math.sqrt(TEN.count), rel=0.2)
    assert np.std(values[1::2], ddof=1) == pytest.approx(unit, rel=0.2)


# generator's parser

def test_parser_reads_every_copy():
    log = "Circuit: x\nvoltage1 = 5.1e-01\nvoltage0 = 5.0e-01\nNote: done\n"
    assert list(mismatch.voltages(log, 2, "log")) == [0.5, 0.51]


@pytest.mark.parametrize("log, message", [
    ("voltage0 = 5.0e-01\n", "1 voltages, expected 2"),
    ("voltage0 = 5.0e-01\nvoltage1 = 5.1e-0x\n", "not a number"),
    ("voltage0 = 5.0e-01\nvoltage1 = nan\n", "sits at nan"),
    ("voltage0 = 5.0e-01\nvoltage1 5.1e-01\n", "is not a copy's voltage"),
    ("voltage0 = 5.0e-01\nvoltage0 = 5.0e-01\n", "printed twice"),
    ("voltage0 = 5.0e-01\nvoltage2 = 5.0e-01\n", "does not exist"),
    ("voltage0 = 5.0e-01\nvoltage1 = -1.0e-02\n", "sits at"),
    ("", "0 voltages")])
def test_parser_refuses_a_damaged_log(log, message):
    with pytest.raises(spice.SpiceError, match=message):
        mismatch.voltages(log, 2, "log")


# loader

def test_lookup_returns_volts(kit):
    assert kit.mismatch(NFET, 2, 2) == pytest.approx(1.984e-3)
    assert kit.mismatch(NFET, 2.0, 2.0, stack=1) == kit.mismatch(NFET, 2, 2)
    assert kit.pnp_mismatch(PNP) == pytest.approx(0.4466e-3)


def test_unknown_unit(kit):
    with pytest.raises(TableError, match="nokit w=1 l=1 stack=1"):
        kit.mismatch("nokit", 1.0, 1.0)
    with pytest.raises(TableError, match=f"{NFET} w=3 l=2 stack=1"):
        kit.mismatch(NFET, 3.0, 2.0)
    with pytest.raises(TableError, match=f"{NFET} w=2 l=2 stack=2"):
        kit.mismatch(NFET, 2.0, 2.0, stack=2)
    with pytest.raises(TableError, match="nokit"):
        kit.pnp_mismatch("nokit")


def test_missing_file_fails_only_the_lookup(tmp_path):
    folder = _copy(tmp_path)
    (folder / "mismatch.csv").unlink()
    kit = tables.load(folder)
    with pytest.raises(TableError, match="no table mismatch.csv"):
        kit.mismatch(NFET, 2, 2)
    with pytest.raises(TableError, match="no table mismatch.csv"):
        kit.pnp_mismatch(PNP)


def _damage(lines, start, change):
    number = _row(lines, start)
    return lines[:number] + [change(lines[number])] + lines[number + 1:]


UNIT = f"{NFET},2,2,1,"
DAMAGES = {
    "first line": (lambda lines: [lines[0].replace("mismatch.py", "sweep.py")] + lines[1:],
                   ":1: the first line is not that of modalvref/tables/mismatch.py"),
    "columns": (lambda lines: [line.replace(",sigma", ",sigma_mv") for line in lines], "columns"),
    "garbled": (lambda lines: _damage(lines, UNIT, lambda line: line[:-2] + "x4"), "is not a number"),
    "empty": (lambda lines: _damage(lines, UNIT, lambda line: line.rsplit(",", 1)[0] + ","), "empty field"),
    "zero": (lambda lines: _damage(lines, UNIT, lambda line: line.rsplit(",", 1)[0] + ",0"), "not positive"),
    "negative": (lambda lines: _damage(lines, UNIT, lambda line: line.rsplit(",", 1)[0] + ",-1.984"),
                 "not positive"),
    "short": (lambda lines: _damage(lines, UNIT, lambda line: line.rsplit(",", 1)[0]), "7 fields, expected 8"),
    "stack": (lambda lines: _damage(lines, UNIT, lambda line: line.replace(",2,2,1,", ",2,2,1.5,")),
              "stack '1.5'"),
    "pnp size": (lambda lines: _damage(lines, f"{PNP},", lambda line: line.replace(",-,-,-,", ",0.68,0.68,1,")),
                 "'-' for w, l"),
    "duplicate": (lambda lines: lines + [lines[_row(lines, UNIT)]], "repeats row"),
    "no rows": (lambda lines: [line for line in lines if line.startswith(("#", "device,"))], "no rows")}


@pytest.mark.parametrize("damage", DAMAGES)
def test_damaged_table(tmp_path, damage):
    change, message = DAMAGES[damage]
    folder = _copy(tmp_path)
    _edit(folder, change)
    kit = tables.load(folder)
    with pytest.raises(TableError, match=f"mismatch.csv.*{re.escape(message)}"):
        kit.mismatch(NFET, 1.0, 1.0)
