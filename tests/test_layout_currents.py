import json

import pytest

from modalvref import ROOT
from modalvref.layout import currents, report


@pytest.fixture(scope="module")
def held(tmp_path_factory):
    return currents.schematic_nodes(tmp_path_factory.mktemp("nodes"))


def test_schematic_banks_carry_the_currents_of_the_whole_reference(tmp_path, held):
    # the bank alone at the whole reference's node voltages must give back the same devices' currents
    whole = report.whole_currents(tmp_path / "whole")
    for cell in currents.PROBES:
        found = currents.currents(cell, ROOT / "netlists" / f"{cell}.spice", held, tmp_path / cell)
        for device, value in found.items():
            assert value == pytest.approx(whole[device], rel=1e-3), device
    assert 0.5 <= held["VREF"] <= 1.2


def test_a_missing_bank_netlist_fails(tmp_path, held):
    with pytest.raises(currents.CurrentsError, match="no netlist"):
        currents.currents("vref_nmirror", tmp_path / "none.spice", held, tmp_path / "run")


def test_a_netlist_without_the_bank_fails(tmp_path, held):
    path = tmp_path / "other.spice"
    path.write_text((ROOT / "netlists" / "vref_pmirror.spice").read_text())
    with pytest.raises(currents.CurrentsError, match="no .subckt vref_nmirror"):
        currents.currents("vref_nmirror", path, held, tmp_path / "run")


def test_a_port_without_a_voltage_fails(tmp_path, held):
    partial = {node: value for node, value in held.items() if node != "G6"}
    with pytest.raises(currents.CurrentsError, match="no voltage for port G6"):
        currents.deck("vref_nmirror", ROOT / "netlists" / "vref_nmirror.spice", partial)


@pytest.mark.parametrize("text", [None, "not json", json.dumps({"checks": {"drc": {"items": [{"name": "x"}]}}})])
def test_a_missing_or_garbled_signoff_report_fails(tmp_path, text):
    path = tmp_path / "report.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(report.ReportError):
        report.signoff_items(path)
