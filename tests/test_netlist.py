from modalvref import ROOT, netlist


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
