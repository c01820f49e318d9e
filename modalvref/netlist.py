from pathlib import Path

from . import ROOT
from . import record as record_mod

PORTS = "VDD VSS VREF IBIAS VDD_START VSS_START"

# drain, gate, source and body of every core device, after the architecture's device table; with the
# cascode MC6 in the record, M6 drains into G6 and MC6 carries its current on into G
CONNECTIONS = {
    "M1": ("N", "P", "R", "R"),
    "M2": ("P", "P", "S", "S"),
    "M3": ("N", "N", "VSS", "VSS"),
    "M4": ("P", "N", "VSS", "VSS"),
    "M5": ("X", "N", "VSS", "VSS"),
    "M6": ("G", "N", "VSS", "VSS"),
    "MC6": ("G", "R", "G6", "VSS"),
    "M7": ("VREF", "X", "VSS", "VSS"),
    "M8": ("X", "P", "VREF", "VREF"),
    "M9": ("G", "G", "VDD", "VDD"),
    "M10": ("S", "G", "VDD", "VDD"),
    "M11": ("R", "G", "VDD", "VDD"),
    "M12": ("VREF", "G", "VDD", "VDD"),
    "M13": ("IBIAS", "G", "VDD", "VDD"),
}

# the start-up path draws from VDD_START and returns to VSS_START alone, so that the bench can measure it
MAIN_RAILS = ("VDD", "VSS", "0", "GND")


def connections(record):
    """{device: (drain, gate, source, body)} of every device of the record, in the netlist's order"""
    found = {}
    for name, connection in CONNECTIONS.items():
        if name not in record.devices:
            continue
        if name == "M6" and record_mod.CASCODE in record.devices:
            connection = ("G6",) + connection[1:]
        found[name] = connection
    for name in record.startup:
        nodes = record.devices[name].nodes
        touched = [node for node in nodes if node.upper() in MAIN_RAILS]
        if touched:
            raise record_mod.RecordError(f"devices.{name} touches {touched[0]}; a start-up device takes its supply "
                                         f"from VDD_START and returns to VSS_START, its well included")
        found[name] = nodes
    return found


def _source(record):
    path = record.path.resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else record.path


def device_lines(name, device, drain, gate, source, body):
    """a single unit is one kit device with m= and mult= both at the count; a stack is repeated chain by
    chain, as it is drawn"""
    unit = device.unit
    size = f"w={unit.w:g} l={unit.l:g}"

    # the kit scales its mismatch draw by 1 / sqrt(l w mult) and leaves mult at 1 under m=
    if unit.stack == 1:
        return [f"x{name.lower()} {drain} {gate} {source} {body} {unit.device} {size} "
                f"m={device.count} mult={device.count}"]
    lines = []
    for chain in range(device.count):
        nodes = [source] + [f"{name.lower()}_{chain}_{link}" for link in range(1, unit.stack)] + [drain]
        for link in range(unit.stack):
            lines.append(f"x{name.lower()}_{chain}_{link} {nodes[link + 1]} {gate} {nodes[link]} {body} {unit.device} {size}")
    return lines


def compensation_lines(record):
    """CC as repeated MIM units: the kit's first terminal is the top plate, which goes on X, and the bottom plate
    (metal 3) goes on VREF, where its parasitic only adds to the load"""
    cap = record.compensation
    if cap is None:
        return []
    return [f"xcc_{index} X VREF {cap.device} w={cap.w:g} l={cap.l:g}" for index in range(cap.count)]


def bandgap(record):
    lines = [
        f"* vref_bandgap, written by modalvref.netlist from {_source(record)}; do not edit",
        f".subckt vref_bandgap {PORTS}",
        "xpnp R S VSS vref_pnp_array",
    ]
    for name, connection in connections(record).items():
        lines += device_lines(name, record.devices[name], *connection)
    lines += compensation_lines(record)
    lines.append(".ends vref_bandgap")
    return "\n".join(lines) + "\n"


def pnp_array(record):
    pnp = record.pnp
    lines = [
        f"* vref_pnp_array, written by modalvref.netlist from {_source(record)}; do not edit",
        ".subckt vref_pnp_array R S VSS",
    ]

    # collector, base, emitter; q2 is repeated, dummies are shorted and left out
    for index in range(pnp.q1):
        lines.append(f"xq1_{index} VSS VSS R {pnp.device}")
    for index in range(pnp.q2):
        lines.append(f"xq2_{index} VSS VSS S {pnp.device}")
    lines.append(".ends vref_pnp_array")
    return "\n".join(lines) + "\n"


# the matched banks, each with its ports in order; a port that no device of the record touches is left out
BANKS = {
    "vref_nmirror": (("M3", "M4", "M5", "M6", "MC6", "M7"), "N P X G6 G R VREF VSS"),
    "vref_pmirror": (("M9", "M10", "M11", "M12", "M13"), "G S R VREF IBIAS VDD"),
}


def bank(record, cell):
    names, ports = BANKS[cell]
    found = {name: connection for name, connection in connections(record).items() if name in names}
    nets = {net for connection in found.values() for net in connection}
    lines = [
        f"* {cell}, written by modalvref.netlist from {_source(record)}; do not edit",
        f".subckt {cell} {' '.join(port for port in ports.split() if port in nets)}",
    ]
    for name, connection in found.items():
        lines += device_lines(name, record.devices[name], *connection)
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def nmirror(record):
    return bank(record, "vref_nmirror")


def pmirror(record):
    return bank(record, "vref_pmirror")


WRITERS = {"vref_pnp_array": pnp_array, "vref_nmirror": nmirror, "vref_pmirror": pmirror, "vref_bandgap": bandgap}


def write(record, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell, writer in WRITERS.items():
        path = folder / f"{cell}.spice"
        path.write_text(writer(record))
        written.append(path)
    return written
