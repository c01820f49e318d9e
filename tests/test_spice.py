import math

import pytest

from modalvref.sim import spice

FAILED_RUN = """No. of Data Rows : 11
Error: measure  t1  when(WHEN) : out of interval
Warning from checkvalid: vector t1 is not available or has zero length.
 meas dc t1 when v(a)=5 failed!
doing analysis at temp = 27 Error: no such vector as v(nosuch).
"""


def test_faults_of_a_failed_measure():
    found = spice.faults(FAILED_RUN)
    assert len(found) == 4
    assert any("no such vector" in line for line in found)


def test_clean_log_has_no_fault():
    assert spice.faults("Circuit: * bench\nvref = 1.0883e+00\nNote: Simulation executed from .control section\n") == []


def test_values_of_printed_lines():
    found = spice.values("vref = 1.088e+00\ni_core_ua = nan\nv(r) = 0.77\nnote: x\nidd_ua = 7,2\n")
    assert found["vref"] == 1.088
    assert math.isnan(found["i_core_ua"])
    assert math.isnan(found["idd_ua"])
    assert "v(r)" not in found


@pytest.mark.parametrize("found, message", [
    ({"vref": 1.0}, "printed no value of idd_ua"),
    ({"vref": 1.0, "idd_ua": math.nan}, "printed idd_ua = nan"),
    ({"vref": 1.0, "idd_ua": math.inf}, "printed idd_ua = inf"),
])
def test_need_refuses_missing_and_non_finite(found, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.need(found, ["vref", "idd_ua"])


def test_header_refuses_an_unknown_corner():
    with pytest.raises(spice.SpiceError, match="nokit"):
        spice.header("nokit", 27)


def test_kit_root_refuses_an_unknown_kit():
    with pytest.raises(spice.SpiceError, match="nokit"):
        spice.kit_root("nokit")


@pytest.mark.parametrize("text, message", [
    ("1 2\n3 4 5\n", "ragged"),
    ("1 2\n3 x\n", "not a row of numbers"),
    ("", "empty"),
])
def test_garbled_wrdata_fails(tmp_path, text, message):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(spice.SpiceError, match=message):
        spice.table(path)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="wrote no"):
        spice.table(tmp_path / "none.txt")


def test_run_fails_on_an_error_line(tmp_path):
    deck = "* broken deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet z = nosuch * 2\nprint z\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path)


def test_run_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice.shutil, "which", lambda name: None)
    with pytest.raises(spice.SpiceError, match="not installed"):
        spice.run("* deck\n.end\n", tmp_path)


RAW = """Title: * probe
Date: Fri Dec 25 10:01:19  2026
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tinoise_spectrum\tvoltage-density
\t2\tonoise_spectrum\tvoltage-density
Values:
 0\t1.0e+01
\t4.0e-03
\t2.0e-05
 1\t1.0e+02
\t1.0e-03
\t1.0e-05
"""


def test_raw_file_is_read(tmp_path):
    path = tmp_path / "plot.raw"
    path.write_text(RAW)
    found = spice.raw(path)
    assert list(found) == ["frequency", "inoise_spectrum", "onoise_spectrum"]
    assert found["onoise_spectrum"].tolist() == [2e-5, 1e-5]


@pytest.mark.parametrize("change", [
    ("Flags: real", "Flags: complex"),
    ("No. Points: 2", "No. Points: 3"),
    ("No. Variables: 3", "No. Variables: two"),
    ("\t1.0e-05", "\t1.0e-0x"),
    ("\t2\tonoise_spectrum\tvoltage-density\n", ""),
    ("Values:\n", ""),
    (" 1\t1.0e+02", " 2\t1.0e+02"),
])
def test_garbled_raw_file_fails(tmp_path, change):
    path = tmp_path / "plot.raw"
    path.write_text(RAW.replace(*change))
    with pytest.raises(spice.SpiceError):
        spice.raw(path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.raw(tmp_path / "plot.raw")


# wrdata files

def test_scaled_columns_of_real_and_complex_vectors(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text("1 2 1 3\n2 4 2 5\n")
    scale, (first,) = spice.scaled(path, 2)
    assert list(scale) == [1, 2] and first.tolist() == [[2, 4], [3, 5]]
    path.write_text("1 2 7 1 3 8\n")
    _, (real, imaginary) = spice.scaled(path, 2, parts=2)
    assert real.tolist() == [[2], [3]] and imaginary.tolist() == [[7], [8]]


@pytest.mark.parametrize("text, message", [("1 2 1\n", "3 columns, expected 4"), ("1 2 1 nan\n", "not finite"),
                                           ("1 2 1.5 3\n", "scale is not the same"), ("1 2 x 3\n", "not a row")])
def test_scaled_garbled_fails(tmp_path, text, message):
    path = tmp_path / "data.txt"
    path.write_text(text)
    with pytest.raises(spice.SpiceError, match=message):
        spice.scaled(path, 2)


def test_named_columns(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" time  v(vref)\n 0 1.1\n 1e-9 1.2\n")
    assert spice.named(path, ("time", "v(VREF)")).tolist() == [[0.0, 1.1], [1e-9, 1.2]]


@pytest.mark.parametrize("text, message", [(None, "wrote no"), ("", "header ''"), ("time v(x)\n0 1\n", "header"),
                                           ("time v(vref)\n0\n", "1 values"), ("time v(vref)\n0 1 2\n", "3 values"),
                                           ("time v(vref)\n0 1x\n", "not a row"), ("time v(vref)\n0 inf\n", "not finite")])
def test_named_garbled_fails(tmp_path, text, message):
    path = tmp_path / "data.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(spice.SpiceError, match=message):
        spice.named(path, ("time", "v(VREF)"))
