import re
import shutil
import subprocess

import pytest

from modalvref.netlist import device_lines
from modalvref.record import Device, Unit
from modalvref.sim import spice

KIT = "sky130A"
MODEL = "sky130_fd_pr__nfet_01v8"
CELL = "nfet_units"
UNITS = 4
PORTS = ("D", "G", "S", "B")

# four separate 2 um by 2 um devices in a row over a substrate tap strip (B). The drain strap is on met1
# because it crosses the gate strap on li. The test extracts the drawing and does not run DRC on it.
DRAWING = r"""
crashbackups stop
drc off
proc rect {type x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $type
}
proc pin {name type x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $type
    port make
}
if {[catch {
    cellname create %(cell)s
    load %(cell)s
    for {set i 0} {$i < %(units)d} {incr i} {
        set x [expr {$i * 6.0}]
        rect ndiff $x 0 [expr {$x + 3.6}] 2
        rect poly [expr {$x + 0.8}] -0.4 [expr {$x + 2.8}] 3.2
        rect ndc [expr {$x + 0.15}] 0.15 [expr {$x + 0.5}] 1.85
        rect ndc [expr {$x + 3.1}] 0.15 [expr {$x + 3.45}] 1.85
        rect pc [expr {$x + 1.4}] 2.6 [expr {$x + 2.2}] 3.1
        rect li [expr {$x + 0.15}] -2.0 [expr {$x + 0.5}] 1.95
        rect li [expr {$x + 1.4}] 2.5 [expr {$x + 2.2}] 4.0
        rect li [expr {$x + 3.1}] 0.05 [expr {$x + 3.45}] 2.3
        rect mcon [expr {$x + 3.1}] 1.9 [expr {$x + 3.45}] 2.2
        rect m1 [expr {$x + 3.0}] 1.8 [expr {$x + 3.55}] 5.5
    }

    # straps and tap
    set right [expr {(%(units)d - 1) * 6.0}]
    rect li -1.0 -2.0 [expr {$right + 3.0}] -1.5
    rect li 1.4 3.6 [expr {$right + 2.2}] 4.0
    rect m1 3.0 5.0 [expr {$right + 3.55}] 5.5
    rect psd -0.6 -3.3 [expr {$right + 4.2}] -2.5
    rect psc -0.45 -3.15 [expr {$right + 4.05}] -2.65
    rect li -0.55 -3.25 [expr {$right + 4.15}] -2.55

    pin D m1 3.0 5.0 3.55 5.5
    pin G li 1.4 3.6 2.2 4.0
    pin S li 0.15 -2.0 0.5 -1.5
    pin B li -0.55 -3.25 -0.2 -2.55

    save %(cell)s
    extract path .
    extract no all
    extract all
    ext2spice lvs
    ext2spice -o %(cell)s.spice
} problem]} { puts "Error: $problem" } else { puts "DRAWN AND EXTRACTED" }
quit -noprompt
"""


def _tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


@pytest.fixture(scope="module")
def kit():
    return spice.kit_root(KIT)


@pytest.fixture(scope="module")
def layout(kit, tmp_path_factory):
    magicrc = kit / "libs.tech" / "magic" / f"{KIT}.magicrc"
    assert magicrc.is_file(), f"no magicrc at {magicrc}"
    folder = tmp_path_factory.mktemp("lvs_mult")
    script = folder / "draw.tcl"
    script.write_text(DRAWING % {"cell": CELL, "units": UNITS})

    # magic writes the .mag and .ext files into its working folder
    run = subprocess.run([_tool("magic"), "-dnull", "-noconsole", "-rcfile", str(magicrc), str(script)],
                         cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0 and "DRAWN AND EXTRACTED" in run.stdout, run.stdout + run.stderr
    netlist = folder / f"{CELL}.spice"
    assert netlist.is_file(), run.stdout

    # the drawing must extract as four kit devices of 2 um by 2 um on the four ports
    text = netlist.read_text()
    assert f".subckt {CELL} {' '.join(PORTS)}" in text, text
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == UNITS, text
    for fields in devices:
        assert fields[1:6] == [*PORTS, MODEL], text
        sizes = dict(field.split("=") for field in fields[6:])
        assert float(sizes["w"]) == 2 and float(sizes["l"]) == 2, text
    return netlist


@pytest.fixture
def lvs(kit, layout, tmp_path):
    setup = kit / "libs.tech" / "netgen" / f"{KIT}_setup.tcl"
    assert setup.is_file(), f"no netgen setup at {setup}"

    def run(lines):
        schematic = tmp_path / "schematic.spice"
        schematic.write_text("\n".join([f".subckt {CELL} {' '.join(PORTS)}", *lines, f".ends {CELL}", ""]))
        report = tmp_path / "lvs.out"
        done = subprocess.run([_tool("netgen"), "-batch", "lvs", f"{layout} {CELL}", f"{schematic} {CELL}",
                               str(setup), str(report)],
                              cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=60)
        log = done.stdout + done.stderr
        assert done.returncode == 0, log
        assert f"Reading setup file {setup}" in log, log
        assert "LVS Done." in log, log
        assert report.is_file(), log
        return report.read_text()

    return run


def verdict(text):
    """match, property errors or no match, from the text after netgen's final result"""
    _, marker, tail = text.rpartition("Final result:")
    assert marker, "netgen wrote no final result"
    lines = [line.strip() for line in tail.splitlines() if line.strip()]
    assert lines, "the final result is empty"
    if lines == ["Circuits match uniquely.", "."]:
        return "match"
    if lines[:2] == ["Circuits match uniquely.", "Property errors were found."]:
        return "property errors"
    failures = ("Netlists do not match.", "Subcell(s) failed matching.", "Top level cell failed pin matching.",
                "Circuits match uniquely with port errors.")
    if lines[0] in failures or lines[0].startswith("Circuits match with"):
        return "no match"
    pytest.fail(f"unparsed final result: {lines}")


def writer_line(count):
    device = Device("M3", Unit("n2", MODEL, 2.0, 2.0, 1), count)
    lines = device_lines("M3", device, *PORTS)
    assert len(lines) == 1
    return lines[0]


def test_writer_line_matches(lvs):
    line = writer_line(UNITS)
    assert line.endswith(f"m={UNITS} mult={UNITS}")
    assert verdict(lvs([line])) == "match"


def test_writer_line_one_unit_short_fails(lvs):
    text = lvs([writer_line(UNITS - 1)])
    assert verdict(text) == "property errors"
    assert re.search(r"\bw circuit1: 8\s+circuit2: 6\b", text), text


def test_one_instance_per_unit_matches(lvs):
    lines = [f"xm3_{unit} {' '.join(PORTS)} {MODEL} w=2 l=2" for unit in range(UNITS)]
    assert verdict(lvs(lines)) == "match"


def test_m_alone_matches(lvs):
    line = writer_line(UNITS).replace(f" mult={UNITS}", "")
    assert verdict(lvs([line])) == "match"


def test_mult_alone_fails(lvs):
    line = writer_line(UNITS).replace(f" m={UNITS} ", " ")
    assert line.endswith(f"w=2 l=2 mult={UNITS}")
    assert verdict(lvs([line])) == "property errors"


# the kit's setup deletes mult before comparing, so a mult that differs from m passes and only the writer
# keeps the two equal
def test_mult_is_not_compared(lvs):
    line = writer_line(UNITS).replace(f"mult={UNITS}", f"mult={UNITS - 1}")
    assert line.endswith(f"m={UNITS} mult={UNITS - 1}")
    assert verdict(lvs([line])) == "match"
