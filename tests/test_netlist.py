import dataclasses
from pathlib import Path

import pytest

from modalvref import ROOT, netlist, record
from conftest import CASES


def test_committed_netlist_is_the_written_one(sizing):
    assert (ROOT / "netlists" / "vref_pnp_array.spice").read_text() == netlist.pnp_array(sizing)


def test_pnp_array_netlist(sizing):
    lines = netlist.pnp_array(sizing).splitlines()
    assert "written by modalvref.netlist" in lines[0]
    devices = [line.split() for line in lines if line.startswith("x")]
    emitters = [fields[3] for fields in devices]
    assert emitters.count("R") == 1
    assert emitters.count("S") == 10
    assert all(fields[1:3] == ["VSS", "VSS"] for fields in devices)
    assert not any("m=" in line for line in lines)


def test_committed_bandgap_netlist_is_the_written_one(sizing):
    assert (ROOT / "netlists" / "vref_bandgap.spice").read_text() == netlist.bandgap(sizing)


def _devices(sizing):
    lines = netlist.bandgap(sizing).splitlines()
    assert "written by modalvref.netlist" in lines[0]
    assert lines[1] == ".subckt vref_bandgap VDD VSS VREF IBIAS VDD_START VSS_START"
    return [line.split() for line in lines if line.startswith(("xm", "xs"))]


def test_bandgap_units_and_connections(sizing):
    devices = _devices(sizing)

    # kit devices of each device: a stack has one per link and chain, a single device gives m=
    kit_devices = {}
    for fields in devices:
        name = fields[0][1:].split("_")[0].upper()
        multiple = next((int(field[2:]) for field in fields if field.startswith("m=")), 1)
        kit_devices[name] = kit_devices.get(name, 0) + multiple
    assert kit_devices == {name: device.count * device.unit.stack for name, device in sizing.devices.items()}

    # the conveyor pair and the follower sit in wells of their own at R, S and VREF
    bodies = {fields[0][1:].split("_")[0]: fields[4] for fields in devices}
    assert (bodies["m1"], bodies["m2"], bodies["m8"]) == ("R", "S", "VREF")


@pytest.mark.parametrize("path", [None, Path(__file__).parent / "cases" / "records" / "first_sizing.toml"])
def test_every_kit_device_draws_the_mismatch_of_its_count(sizing, path):
    # the kit scales its draw by mult alone and LVS never compares mult, so the writer must keep it at m
    found = record.load(path) if path else sizing
    for fields in _devices(found):
        multiple = [field for field in fields if field.startswith("m=")]
        mult = [field for field in fields if field.startswith("mult=")]
        assert len(multiple) == len(mult) <= 1, fields[0]
        if multiple:
            assert multiple[0][2:] == mult[0][5:], fields[0]


def test_stack_is_a_chain_from_source_to_drain():
    # the first sizing has a stacked conveyor unit
    sizing = record.load(Path(__file__).parent / "cases" / "records" / "first_sizing.toml")
    chain = [fields for fields in _devices(sizing) if fields[0].startswith("xm1_0_")]
    assert len(chain) == sizing.devices["M1"].unit.stack > 1
    assert chain[0][3] == "R" and chain[-1][1] == "N"
    for lower, upper in zip(chain, chain[1:]):
        assert upper[3] == lower[1]
    assert all(fields[2] == "P" for fields in chain)


def test_own_cells_are_repeated_not_multiplied(sizing):
    lines = netlist.bandgap(sizing).splitlines()
    own = [line for line in lines if "vref_pnp_array" in line and line.startswith("x")]
    assert own == ["xpnp R S VSS vref_pnp_array"]


def test_cascode_takes_the_drain_of_m6(sizing):
    found = {fields[0]: fields[1:5] for fields in _devices(sizing)}
    assert found["xm6"] == ["G6", "N", "VSS", "VSS"]
    assert found["xmc6"] == ["G", "R", "G6", "VSS"]
    assert all(fields[1] != "G" for name, fields in found.items() if name.startswith(("xm3", "xm4", "xm5")))


def test_without_the_cascode_m6_drains_into_g():
    sizing = record.load(CASES / "records" / "first_sizing.toml")
    found = netlist.connections(sizing)
    assert found["M6"] == ("G", "N", "VSS", "VSS") and "MC6" not in found


def test_start_up_devices_stay_off_the_main_rails(sizing):
    for name in sizing.startup:
        nodes = netlist.connections(sizing)[name]
        assert not {"VDD", "VSS"} & set(nodes), name
        assert nodes[3] in ("VDD_START", "VSS_START"), name


@pytest.mark.parametrize("case, rail", [("startup_on_vdd", "S5 touches VDD"), ("startup_well_on_vss", "S6 touches VSS")])
def test_writer_refuses_a_start_up_device_on_a_main_rail(case, rail):
    sizing = record.load(CASES / "records" / f"{case}.toml")
    with pytest.raises(record.RecordError, match=rail):
        netlist.bandgap(sizing)


def test_compensation_is_repeated_from_x_to_vref(sizing):
    # the kit's first terminal is the top plate, which goes on the high-impedance X
    cap = sizing.compensation
    lines = [line.split() for line in netlist.bandgap(sizing).splitlines() if line.startswith("xcc")]
    assert [fields[0] for fields in lines] == [f"xcc_{index}" for index in range(cap.count)]
    assert all(fields[1:4] == ["X", "VREF", "sky130_fd_pr__cap_mim_m3_1"] for fields in lines)
    assert all(fields[4:] == [f"w={cap.w:g}", f"l={cap.l:g}"] for fields in lines)


def test_without_compensation_no_capacitor_is_written(sizing):
    bare = dataclasses.replace(sizing, compensation=None)
    assert not any(line.startswith("xcc") for line in netlist.bandgap(bare).splitlines())


# matched banks

BANKS = {"vref_nmirror": ("N P X G6 G R VREF VSS", ("M3", "M4", "M5", "M6", "MC6", "M7")),
         "vref_pmirror": ("G S R VREF IBIAS VDD", ("M9", "M10", "M11", "M12", "M13"))}


def _bank_lines(text):
    return [line for line in text.splitlines() if line.startswith("x")]


def _device(line):
    return line.split()[0][1:].split("_")[0].upper()


@pytest.mark.parametrize("cell", BANKS)
def test_bank_ports_and_first_line(sizing, cell):
    lines = netlist.WRITERS[cell](sizing).splitlines()
    assert lines[0].startswith(f"* {cell}, written by modalvref.netlist from design/vref_bandgap.toml")
    assert lines[1] == f".subckt {cell} {BANKS[cell][0]}"
    assert lines[-1] == f".ends {cell}"


@pytest.mark.parametrize("cell", BANKS)
@pytest.mark.parametrize("path", [None, CASES / "records" / "first_sizing.toml"])
def test_bank_devices_are_the_lines_of_the_bandgap(sizing, cell, path):
    found = record.load(path) if path else sizing
    names = BANKS[cell][1]
    bank = _bank_lines(netlist.WRITERS[cell](found))
    flat = [line for line in _bank_lines(netlist.bandgap(found)) if _device(line) in names]
    assert bank == flat
    assert {_device(line) for line in bank} == {name for name in names if name in found.devices}


@pytest.mark.parametrize("cell", BANKS)
def test_committed_bank_netlist_is_the_written_one(sizing, cell):
    assert (ROOT / "netlists" / f"{cell}.spice").read_text() == netlist.WRITERS[cell](sizing)


def test_bank_ports_without_the_cascode():
    # M6 drains into G, so G6 and R leave the bank
    sizing = record.load(CASES / "records" / "first_sizing.toml")
    assert netlist.nmirror(sizing).splitlines()[1] == ".subckt vref_nmirror N P X G VREF VSS"


def test_every_cell_is_written(sizing, tmp_path):
    written = netlist.write(sizing, tmp_path)
    assert [path.name for path in written] == ["vref_pnp_array.spice", "vref_nmirror.spice", "vref_pmirror.spice",
                                               "vref_bandgap.spice"]
    assert (tmp_path / "vref_bandgap.spice").read_text() == (ROOT / "netlists" / "vref_bandgap.spice").read_text()
