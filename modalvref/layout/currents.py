import math
from pathlib import Path

from .. import ROOT
from ..sim import bench, spice

# the port of each bank that carries one device's drain current alone (the gate of M7 on X draws nothing)
PROBES = {"vref_nmirror": {"M4": "P", "M5": "X"}, "vref_pmirror": {"M10": "S"}}
PORTS = {"vref_nmirror": ("N", "P", "X", "G6", "G", "R", "VREF", "VSS"),
         "vref_pmirror": ("G", "S", "R", "VREF", "IBIAS", "VDD")}
INNER = ("N", "P", "X", "G6", "G", "R", "S")
EXTRACTED = ROOT / "build" / "signoff" / "vref" / "netlists"


class CurrentsError(spice.SpiceError):
    pass


def whole(folder, reads, names, title, corner="tt", temp=27.0, vdd=1.8):
    """{name: value} that the lines reads let at the operating point of the whole reference's schematic, with the
    set-up of the op bench"""
    _, _, body = bench.read("op")
    lines = body.splitlines()
    if ".endc" not in lines:
        raise CurrentsError("the op bench has no .endc line")
    at = lines.index(".endc")
    lines[at:at] = [*reads, f"print {' '.join(names)}"]
    text = "\n".join([f"* vref_bandgap {title}", spice.header(corner, temp, vdd).rstrip(),
                      *(f".include {(bench.NETLISTS / f'{cell}.spice').resolve()}" for cell in bench.CELLS), *lines])
    return spice.need(spice.values(spice.run(text, folder, "whole")), names, f"the whole reference at {corner}")


def schematic_nodes(folder, corner="tt", temp=27.0, vdd=1.8):
    """{node: V} of the reference's schematic at its operating point"""
    nodes = (*INNER, "VREF", "IBIAS")
    names = [f"node_{node.lower()}" for node in nodes]
    reads = [f"let node_{node.lower()} = v({node if node in ('VREF', 'IBIAS') else f'xdut.{node}'})"
             for node in nodes]
    found = whole(folder, reads, names, "node voltages at the operating point", corner, temp, vdd)
    voltages = {node: found[name] for node, name in zip(nodes, names)}
    if not 0.5 <= voltages["VREF"] <= 1.2:
        raise CurrentsError(f"VREF rests at {voltages['VREF']:.3f} V, outside the live band, so the bank has no "
                            f"operating point to be held at")
    return voltages


def deck(cell, path, voltages, corner="tt", temp=27.0, vdd=1.8):
    """a bench of the bank alone with every port held at the reference's operating point"""
    ports = PORTS[cell]
    held = {**voltages, "VSS": 0.0, "VDD": vdd}
    missing = [port for port in ports if port not in held]
    if missing:
        raise CurrentsError(f"no voltage for port {missing[0]} of {cell}")
    probes = PROBES[cell]
    lines = [f"* {cell} with its ports held at the operating point of vref_bandgap",
             spice.header(corner, temp, vdd).rstrip(), f".include {Path(path).resolve()}",
             f"xbank {' '.join(ports)} {cell}",
             *(f"vport_{port.lower()} {port} 0 {held[port]!r}" for port in ports), ".control", "op",
             *(f"let i_{device.lower()}_ua = abs(i(vport_{port.lower()})) * 1e6" for device, port in probes.items()),
             f"print {' '.join(f'i_{device.lower()}_ua' for device in probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def currents(cell, path, voltages, folder, **point):
    """{device: uA} of the probed devices of a bank netlist"""
    path = Path(path)
    if not path.is_file():
        raise CurrentsError(f"no netlist {path}")
    text = path.read_text()
    if f".subckt {cell} {' '.join(PORTS[cell])}".lower() not in text.lower():
        raise CurrentsError(f"{path}: no .subckt {cell} with the ports {' '.join(PORTS[cell])}")
    names = [f"i_{device.lower()}_ua" for device in PROBES[cell]]
    log = spice.run(deck(cell, path, voltages, **point), folder, cell)
    found = spice.need(spice.values(log), names, f"{cell} from {path.name}")
    for name in names:
        if not math.isfinite(found[name]):
            raise CurrentsError(f"{cell} from {path.name}: {name} is {found[name]}")
    return {device: found[f"i_{device.lower()}_ua"] for device in PROBES[cell]}
