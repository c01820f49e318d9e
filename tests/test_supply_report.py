import math
import shutil

import pytest

from modalvref import ROOT, supply
from modalvref.sim import bench, spice
from conftest import CASES

PRINTED = """psrr tt temp=0 vdd=1.6: psrr_1khz_db=75.433
psrr sf temp=100 vdd=1.6: psrr_1khz_db=50.002
startup ff temp=100 vdd=1.95: t_settle_us=9.6, isu_na=0.0201
temp tt mismatch: vref_pp_mv=none
row psrr, met on the schematic: 50.00232 dB (at least 40) at sf temp=100 vdd=1.6; 20 values
"""


def test_parse_reads_each_point():
    found = supply.parse(PRINTED, "psrr")
    assert found["sf", (("temp", "100"), ("vdd", "1.6"))] == {"psrr_1khz_db": 50.002}
    assert len(found) == 2
    assert supply.parse(PRINTED, "startup")["ff", (("temp", "100"), ("vdd", "1.95"))] == {"t_settle_us": 9.6,
                                                                                          "isu_na": 0.0201}


@pytest.mark.parametrize("text", ["", "row psrr, met\n", "psrr tt temp=0 vdd=1.6: psrr_1khz_db=7x\n"])
def test_garbled_or_missing_output_fails(text):
    with pytest.raises(supply.SupplyError):
        supply.parse(text, "psrr")


def test_leg_is_the_largest_current_in_any_order():
    assert supply.leg({"xs1_na": 0.002, "xs2_na": 16.1, "xs3_na": 16.0}) == 16.1
    assert supply.leg({"xs3_na": 16.0, "xs2_na": 16.1, "xs1_na": 0.002}) == 16.1
    with pytest.raises(supply.SupplyError):
        supply.leg({})
    with pytest.raises(supply.SupplyError):
        supply.leg({"xs1_na": math.nan})


def test_hidden_leg_against_its_current_on_vdd_start(tmp_path):
    # the start-up leg of the earlier netlist runs from VDD to VSS; moved onto VDD_START, the bench's own
    # source sees the same current, a second simulation of the figure
    tree = tmp_path / "tree"
    (tree / "netlists").mkdir(parents=True)
    earlier = (CASES / "supply" / "vref_bandgap_5a36120.spice").read_text()
    (tree / "netlists" / "vref_bandgap.spice").write_text(earlier)
    shutil.copy(ROOT / "netlists" / "vref_pnp_array.spice", tree / "netlists")
    point = ("ff", 100.0, 1.95)
    found = supply.leakage(tree, tmp_path / "leak", [point], jobs=1)[point]
    assert found == pytest.approx(16.1, abs=0.1)

    moved = earlier.replace("xs2 K VREF VDD VDD", "xs2 K VREF VDD_START VDD_START")
    assert moved != earlier
    (tree / "netlists" / "vref_bandgap.spice").write_text(moved)
    deck = "\n".join(["* start-up leg through VDD_START", spice.header(*point).rstrip(),
                      *[f".include {tree / 'netlists' / f'{cell}.spice'}" for cell in bench.CELLS],
                      "xdut VDD 0 VREF IBIAS VDD_START VSS_START vref_bandgap", "vdd VDD 0 {vdd}",
                      "vdd_start VDD VDD_START 0", "vss_start VSS_START 0 0", "cload VREF 0 10p",
                      "xload IBIAS IBIAS 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=20 mult=20", ".control", "op",
                      "let through_na = abs(i(vdd_start)) * 1e9", "print through_na", ".endc", ".end"])
    through = spice.need(spice.values(spice.run(deck, tmp_path / "through")), ["through_na"])["through_na"]
    assert through == pytest.approx(found, rel=0.01)
