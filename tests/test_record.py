import pytest

from modalvref import RECORD, record
from conftest import CASES


def test_record_loads():
    sizing = record.load(RECORD)
    assert (sizing.pnp.q1, sizing.pnp.q2, sizing.pnp.dummies) == (1, 10, 24)
    assert (sizing.pnp.columns, sizing.pnp.rows) == (7, 5)
    assert sizing.pnp.reason


@pytest.mark.parametrize("case, field", [
    ("missing_q2", "'q2' is missing"),
    ("q2_not_whole", "'q2' must be a whole number"),
    ("dummies_as_text", "'dummies' must be a whole number"),
    ("device_nokit", "field 'device' names 'nokit'"),
    ("kit_nokit", "field 'kit' names 'nokit'"),
    ("dummies_one_short", "field 'dummies' is 23"),
    ("ring_width_missing", "'width_um' is missing"),
    ("garbled", "Invalid value"),
])
def test_garbled_record_fails_naming_the_field(case, field):
    with pytest.raises(record.RecordError, match=field):
        record.load(CASES / "records" / f"{case}.toml")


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
