import argparse
import json
import subprocess
import sys
from pathlib import Path

import klayout.db as db

from .. import RECORD, ROOT
from .. import record as record_mod
from ..sim import spice
from . import banks, currents, pattern as pattern_mod
from .sky130a import templates as templates_mod

REPORT = ROOT / "runs" / "layout_banks.md"
SIGNOFF = ROOT / "build" / "signoff" / "vref" / "report.json"
GDS = ROOT / "build" / "gds"
FOLDER = ROOT / "build" / "layout_banks"

# the same devices' currents in the whole reference, where the banks' nodes are taken from
WHOLE = {"M4": "@m.xdut.xm4.msky130_fd_pr__nfet_01v8[id]", "M5": "@m.xdut.xm5.msky130_fd_pr__nfet_01v8[id]",
         "M10": "@m.xdut.xm10.msky130_fd_pr__pfet_01v8_lvt[id]"}


class ReportError(RuntimeError):
    pass


def signoff_items(path=SIGNOFF):
    """{(check, item): (status, text)} and the figures of a signoff report"""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no signoff report {path}; run signoff run signoff/vref.toml --only drc,lvs,pex first")
    try:
        data = json.loads(path.read_text())
        items = {(check, item["name"]): (item["status"], item["text"])
                 for check, entry in data["checks"].items() for item in entry["items"]}
        figures = {name: value["value"] if isinstance(value, dict) else value for name, value in data["figures"].items()}
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise ReportError(f"{path}: not a signoff report ({error})") from None
    return items, figures


def size(path, cell):
    layout = db.Layout()
    layout.read(str(path))
    if not layout.has_cell(cell):
        raise ReportError(f"{path}: no cell {cell}")
    box = layout.cell(cell).dbbox()
    return box.width(), box.height()


def whole_currents(folder):
    """{device: uA} of the probed devices in the whole reference at tt and 27 C"""
    names = [f"whole_{device.lower()}_ua" for device in WHOLE]
    reads = [f"let {name} = abs({probe}) * 1e6" for name, probe in zip(names, WHOLE.values())]
    found = currents.whole(folder, reads, names, "device currents at the operating point")
    return {device: found[name] for device, name in zip(WHOLE, names)}


def lines(record, items, figures, folder, commit):
    out = ["# Layout of the two mirror banks", "",
           f"Written by `python -m modalvref.layout.report` at commit {commit} from the layouts that "
           f"`python -m modalvref layout` builds from design/vref_bandgap.toml, the items of `signoff run "
           f"signoff/vref.toml --only drc,lvs,pex` in build/signoff/vref/report.json, and ngspice runs at tt, 27 C "
           f"and 1.8 V.", ""]

    out += ["## Cells", "", "| cell | area (um2) | width x height (um) | unit pitch x unit height (um) | DRC | LVS | "
            "extraction |", "|---|---|---|---|---|---|---|"]
    for cell in banks.BANKS:
        width, height = size(GDS / f"{cell}.gds", cell)
        found = pattern_mod.nmirror(record) if cell == "vref_nmirror" else pattern_mod.pmirror(record)
        units = sorted({record.devices[name].unit.name for name in found.counts()})
        pitches = []
        for name in units:
            unit = record.units[name]
            template = templates_mod.mos(templates_mod.template_of(unit.device), unit.w, unit.l, unit.stack)
            (_, _), (x1, y1) = template.bbox()
            pitches.append(f"{name} {x1 / 1000:g} x {y1 / 1000:g}")
        checks = []
        for check in ("drc", "lvs", "pex"):
            status, text = items.get((check, cell), ("missing", "no item in the report"))
            checks.append(f"{status}: {text}")
        area = figures.get(f"{cell}.area_um2")
        out.append(f"| {cell} | {area if area is None else f'{area:.0f}'} | {width:.2f} x {height:.2f} | "
                   f"{', '.join(pitches)} | {' | '.join(checks)} |")
    out.append("")

    for cell in banks.BANKS:
        found = pattern_mod.nmirror(record) if cell == "vref_nmirror" else pattern_mod.pmirror(record)
        out += [f"## Pattern of {cell}", "", "Top row first, a dummy at both ends of every row. Centroids are in "
                "unit pitches and row pitches from the centre of the block that holds the device.", "", "```",
                found.text(), "```", "", "| device | units | centroid x | centroid y |", "|---|---|---|---|"]
        for name, count in sorted(found.counts().items(), key=lambda item: int(item[0][1:].lstrip("C") or 0)):
            x, y = found.centroid(name)
            out.append(f"| {name} | {count} | {x:+.3f} | {y:+.3f} |")
        out.append("")

    # currents
    folder = Path(folder)
    held = currents.schematic_nodes(folder / "nodes")
    whole = whole_currents(folder / "whole")
    out += ["## Drain currents", "",
            "Each bank alone, with every port held at the node voltages of the whole reference's schematic at its "
            "operating point, in a bench of its own (modalvref.layout.currents). The schematic bank is checked "
            "against the same device in the whole reference, and the extracted bank against the schematic bank.",
            "", "| device | whole reference (uA) | schematic bank (uA) | extracted bank (uA) | extracted - schematic |",
            "|---|---|---|---|---|"]
    for cell in banks.BANKS:
        schematic = currents.currents(cell, ROOT / "netlists" / f"{cell}.spice", held, folder / f"{cell}_schematic")
        extracted = currents.currents(cell, currents.EXTRACTED / f"{cell}.spice", held, folder / f"{cell}_extracted")
        for device in currents.PROBES[cell]:
            change = (extracted[device] - schematic[device]) / schematic[device] * 100
            out.append(f"| {device} | {whole[device]:.5f} | {schematic[device]:.5f} | {extracted[device]:.5f} | "
                       f"{change:+.3f} % |")
    out += ["", "Node voltages held: " + ", ".join(f"{node} {value:.4f} V" for node, value in held.items()) + "."]
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m modalvref.layout.report",
                                     description="writes runs/layout_banks.md from the built banks and signoff's report")
    parser.add_argument("--signoff", default=str(SIGNOFF))
    parser.add_argument("--folder", default=str(FOLDER))
    args = parser.parse_args(argv)
    try:
        record = record_mod.load(RECORD)
        items, figures = signoff_items(args.signoff)
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True, capture_output=True,
                                text=True).stdout.strip()
        text = lines(record, items, figures, args.folder, commit)
    except (ReportError, record_mod.RecordError, spice.SpiceError, OSError, subprocess.CalledProcessError) as error:
        print(f"layout report: {error}", file=sys.stderr)
        return 2
    REPORT.write_text("\n".join(text) + "\n")
    print("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main())
