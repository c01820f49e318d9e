import pytest

from modalvref import RECORD, record
from conftest import CASES


def test_record_loads():
    sizing = record.load(RECORD)
    assert (sizing.pnp.q1, sizing.pnp.q2, sizing.pnp.dummies) == (1, 10, 24)
    assert (sizing.pnp.columns, sizing.pnp.rows) == (7, 5)
    assert sizing.pnp.reason
    ratios = sizing.ratios
    assert (ratios.ai, ratios.n, ratios.m, ratios.r) == (0.5, 3.0, 4.4, 0.25)
    assert sizing.devices["M2"].unit is sizing.devices["M1"].unit
    assert sizing.devices["M8"].unit.name == "follower"


@pytest.mark.parametrize("case, field", [
    ("missing_q2", "'q2' is missing"),
    ("q2_not_whole", "'q2' must be a whole number"),
    ("dummies_as_text", "'dummies' must be a whole number"),
    ("device_nokit", "field 'device' names 'nokit'"),
    ("kit_nokit", "field 'kit' names 'nokit'"),
    ("dummies_one_short", "field 'dummies' is 23"),
    ("ring_width_missing", "'width_um' is missing"),
    ("garbled", "Invalid value"),
    ("m4_missing", "devices.M4 is missing"),
    ("m10_off_ratio", "devices.M10 has 4 units"),
    ("m6_not_m3", "devices.M6 has 9 units"),
    ("m8_own_unit", "devices.M8: unit sink must be a sky130_fd_pr__pfet_01v8_lvt"),
    ("unit_undefined", "unit 'nokit' is not defined"),
    ("unit_device_nokit", "field 'device' names 'nokit'"),
    ("stack_four", "'stack' must be 1, 2 or 3"),
    ("count_zero", "'count' must be 1 or more"),
    ("m5_all_of_m7", "M5 must have fewer than ten times"),
    ("core_missing", "table 'core' is missing"),
    ("startup_three_nodes", "devices.S2: field 'nodes' must name the drain, gate, source, body"),
    ("cascode_pmos", "devices.MC6: unit source must be a sky130_fd_pr__nfet_01v8"),
    ("shunt_as_pmos", "devices.M7: unit shunt is a sky130_fd_pr__pfet_01v8, not a nfet"),
    ("shunt_without_template", "unit.shunt: 'sky130_fd_pr__nfet_g5v0d10v5' has no MOS template"),
])
def test_garbled_record_fails_naming_the_field(case, field):
    with pytest.raises(record.RecordError, match=field):
        record.load(CASES / "records" / f"{case}.toml")


def test_record_without_a_start_up_path_or_cascode_loads(tmp_path):
    lines = RECORD.read_text().splitlines(keepends=True)
    dropped = ("S1 =", "S2 =", "S3 =", "S4 =", "S5 =", "S6 =", "S7 =", "MC6 =")
    kept = [line for line in lines if not line.startswith(dropped)]
    assert len(lines) - len(kept) == 8
    path = tmp_path / "vref_bandgap.toml"
    path.write_text("".join(kept))
    bare = record.load(path)
    assert bare.startup == () and record.CASCODE not in bare.devices
    assert record.load(RECORD).startup == ("S1", "S2", "S3", "S4", "S5", "S6", "S7")


def test_start_up_names():
    assert all(record.is_startup(name) for name in ("S1", "S6", "S12"))
    assert not any(record.is_startup(name) for name in ("S0", "S", "M1", "MC6", "s1", "S1a"))


def test_missing_record_fails(tmp_path):
    with pytest.raises(record.RecordError, match="no such sizing record"):
        record.load(tmp_path / "none.toml")


def test_cases_are_current():
    import importlib.util
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "records" / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    for name, text in module.cases():
        assert (CASES / "records" / f"{name}.toml").read_text() == text, name


def test_specification_rows_by_name():
    import modalvref
    rows = modalvref.specification()
    assert rows["drift"]["max"] == 3.0 and rows["spread"]["statistic"] == "sigma/mean"


@pytest.mark.parametrize("text", [None, "[[spec]\nname = 'a'", "spec = 'line'", "spec = [1, 2]",
                                  "[[spec]]\nname = 'a'\n[[spec]]\nname = 'a'"])
def test_specification_missing_garbled_or_repeated_fails(tmp_path, text):
    import modalvref
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(modalvref.SpecificationError):
        modalvref.specification(path)


# compensation

def _with_compensation(tmp_path, **fields):
    table = {"device": '"sky130_fd_pr__cap_mim_m3_1"', "w": "30.0", "l": "30.0", "count": "1",
             "reason": '"""\nfor the load step"""'}
    table.update(fields)
    lines = [f"{key} = {value}" for key, value in table.items() if value is not None]
    text = RECORD.read_text()
    if "[compensation]" in text:
        text = text[:text.index("[compensation]")]
    path = tmp_path / "vref_bandgap.toml"
    path.write_text(text.rstrip("\n") + "\n\n[compensation]\n" + "\n".join(lines) + "\n")
    return path


def test_compensation_loads(tmp_path):
    found = record.load(_with_compensation(tmp_path, count="3", w="20.0", l="25.0")).compensation
    assert (found.device, found.w, found.l, found.count) == ("sky130_fd_pr__cap_mim_m3_1", 20.0, 25.0, 3)


@pytest.mark.parametrize("side, holds", [(1.99, False), (2.0, True), (30.0, True), (30.01, False)])
def test_compensation_unit_side_either_side_of_the_generator_range(tmp_path, side, holds):
    path = _with_compensation(tmp_path, w=repr(side))
    if holds:
        assert record.load(path).compensation.w == side
    else:
        with pytest.raises(record.RecordError, match="outside the 2 um to 30 um"):
            record.load(path)


@pytest.mark.parametrize("fields, message", [
    ({"device": '"nokit"'}, "not the MIM capacitor"),
    ({"device": '"sky130_fd_pr__cap_mim_m4_2"'}, "not the MIM capacitor"),
    ({"count": "0"}, "'count' must lie between 1 and 16"),
    ({"count": "17"}, "'count' must lie between 1 and 16"),
    ({"count": "1.5"}, "'count' must be a whole number"),
    ({"reason": '" "'}, "'reason' is empty"),
    ({"l": None}, "'l' is missing"),
    ({"stack": "2"}, "unknown field 'stack'"),
])
def test_garbled_compensation_fails(tmp_path, fields, message):
    with pytest.raises(record.RecordError, match=message):
        record.load(_with_compensation(tmp_path, **fields))


def test_load_text_leaves_no_staged_copy(tmp_path):
    path = tmp_path / "vref_bandgap.toml"
    assert record.load_text(path, RECORD.read_text()).devices["M5"].count == 44
    with pytest.raises(record.RecordError, match="Invalid value"):
        record.load_text(path, RECORD.read_text().replace("q1 = 1\n", "q1 = \n"))
    assert list(tmp_path.iterdir()) == []
