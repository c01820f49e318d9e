from pathlib import Path

from . import ROOT


def pnp_array(record):
    pnp = record.pnp
    source = record.path.resolve().relative_to(ROOT) if record.path.resolve().is_relative_to(ROOT) else record.path
    lines = [
        f"* vref_pnp_array, written by modalvref.netlist from {source}; do not edit",
        ".subckt vref_pnp_array R S VSS",
    ]

    # collector, base, emitter; q2 is repeated, dummies are shorted and left out
    for index in range(pnp.q1):
        lines.append(f"xq1_{index} VSS VSS R {pnp.device}")
    for index in range(pnp.q2):
        lines.append(f"xq2_{index} VSS VSS S {pnp.device}")
    lines.append(".ends vref_pnp_array")
    return "\n".join(lines) + "\n"


WRITERS = {"vref_pnp_array": pnp_array}


def write(record, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell, writer in WRITERS.items():
        path = folder / f"{cell}.spice"
        path.write_text(writer(record))
        written.append(path)
    return written
