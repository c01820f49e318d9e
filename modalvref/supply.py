import argparse
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import ROOT
from .sim import bench, spice

BENCHES = ("temp", "line", "psrr", "startup")
FIGURES = {"temp": ("vref_pp_mv",), "line": ("dvref_line_mv",), "psrr": ("psrr_1khz_db",),
           "startup": ("t_settle_us", "isu_na")}
CORNERS = spice.CORNERS
REPORT = ROOT / "runs" / "supply_path.md"
FOLDER = ROOT / "build" / "supply"

_LINE = re.compile(r"^(\w+) (\w+)((?: \w+=[\w.]+)*): (.*)$")
_DEVICE = re.compile(r"^(xs\d+)\s+(?:\S+\s+){4}(sky130_fd_pr__\w+)", re.I)


class SupplyError(RuntimeError):
    pass


def parse(text, name):
    """{(corner, conditions): {figure: value}} of what `signoff sim` printed for one bench"""
    found = {}
    for line in text.splitlines():
        match = _LINE.match(line.strip())
        if not match or match[1] != name:
            continue
        conditions = tuple(sorted(tuple(item.split("=")) for item in match[3].split()))
        values = {}
        for item in match[4].split(","):
            key, _, value = item.strip().partition("=")
            try:
                values[key] = float(value)
            except ValueError:
                raise SupplyError(f"bench {name}: {line.strip()!r} holds a value that is not a number") from None
        found[match[2], conditions] = values
    if not found:
        raise SupplyError(f"bench {name}: signoff printed no point")
    return found


def simulate(tree, name):
    done = subprocess.run(["signoff", "sim", "signoff/vref.toml", name, "--schematic"], cwd=tree,
                          capture_output=True, text=True, timeout=1800)
    # a missed row exits with 1 and is still a finished run
    if done.returncode not in (0, 1) or "Not a sign-off." not in done.stdout:
        raise SupplyError(f"signoff sim {name} in {tree} exited with {done.returncode}: "
                          f"{(done.stderr or done.stdout)[-400:]}")
    return parse(done.stdout, name)


def before_tree(commit, folder):
    """a work tree of an earlier commit with today's benches, so that one deck judges both netlists"""
    tree = Path(folder) / "before"
    if tree.exists():
        subprocess.run(["git", "worktree", "remove", "--force", str(tree)], cwd=ROOT, capture_output=True)
        shutil.rmtree(tree, ignore_errors=True)
    subprocess.run(["git", "worktree", "add", "--detach", str(tree), commit], cwd=ROOT, check=True,
                   capture_output=True)
    netlist = (tree / "netlists" / "vref_bandgap.spice").read_text()
    for name in BENCHES:
        text = (bench.BENCHES / f"{name}.sp").read_text()

        # the earlier netlist has no G6, and a node set or a read of it would void the run
        if " G6 " not in netlist:
            text = re.sub(r" v\(xdut\.G6\)=0", "", text)
            text = text.replace(" + v(xdut.G6)", "")
        if "G6" in text and " G6 " not in netlist:
            raise SupplyError(f"bench {name} still reads G6, which the netlist of {commit} lacks")
        (tree / "benches" / f"{name}.sp").write_text(text)
    config = tree / "signoff" / "vref.toml"
    if 'name = "psrr"' not in config.read_text():
        config.write_text(config.read_text() + '\n[[bench]]\nname = "psrr"\ndeck = "benches/psrr.sp"\n')
    return tree


def leg(currents):
    """the largest of {device: current}; an empty set or a value that is not finite raises SupplyError"""
    if not currents:
        raise SupplyError("no start-up device current to choose from")
    for name, value in currents.items():
        if not math.isfinite(value):
            raise SupplyError(f"{name} = {value}")
    return max(currents.values())


def leakage(tree, folder, points, jobs=4):
    """{point: nA} the largest drain current of any start-up device at the operating point, whatever rail it
    comes from; devices in series carry the same current, so the largest is the current of the leg"""
    netlist = Path(tree) / "netlists" / "vref_bandgap.spice"
    devices = [match.groups() for match in map(_DEVICE.match, netlist.read_text().splitlines()) if match]
    if not devices:
        raise SupplyError(f"{netlist}: no start-up device")
    probes = [f"let {name}_na = abs(@m.xdut.{name}.m{model}[id]) * 1e9" for name, model in devices]
    names = [f"{name}_na" for name, _ in devices]
    body = ["* start-up devices at the operating point",
            "xdut VDD 0 VREF IBIAS VDD_START VSS_START vref_bandgap", "vdd VDD 0 {vdd}",
            "vdd_start VDD VDD_START 0", "vss_start VSS_START 0 0", "cload VREF 0 10p",
            "xload IBIAS IBIAS 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=20 mult=20", ".control", "op",
            *probes, f"print {' '.join(names)}", ".endc", ".end"]
    decks = {}
    for corner, temp, vdd in points:
        includes = [f".include {(Path(tree) / 'netlists' / f'{cell}.spice').resolve()}" for cell in bench.CELLS]
        decks[f"{corner}_{temp:g}_{vdd:g}"] = "\n".join([body[0], spice.header(corner, temp, vdd).rstrip(),
                                                         *includes, *body[1:]])
    logs = spice.run_all(decks, Path(folder), jobs)
    found = {}
    for (corner, temp, vdd), (name, log) in zip(points, logs.items()):
        found[corner, temp, vdd] = leg(spice.need(spice.values(log), names, name))
    return found


def _key(conditions):
    return {key: value for key, value in conditions}


def _cell(value, form):
    return "-" if value is None else format(value, form)


def tables(before, after, leak_before, leak_after):
    lines = []
    for name, figure, axis, title, form in (
            ("temp", "vref_pp_mv", "vdd", "Drift over 0 C to 100 C, peak to peak (mV), at each supply (V)", ".2f"),
            ("line", "dvref_line_mv", "temp", "Change of VREF from 1.6 V to 1.95 V (mV), at each temperature (C)",
             ".2f"),
            ("psrr", "psrr_1khz_db", None, "PSRR at 1 kHz (dB), at each temperature (C) and supply (V)", ".1f"),
            ("startup", "t_settle_us", None, "Settling time from the start of a 10 us ramp (us)", ".1f"),
            ("startup", "isu_na", None, "Start-up current read by the startup bench (nA)", ".4f")):
        points = sorted({conditions for _, conditions in after[name]},
                        key=lambda item: tuple(float(value) for _, value in item))
        header = ["corner"] + [" ".join(f"{key} {value}" for key, value in point) for point in points]
        lines += [f"### {title}", "", "| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
        for corner in CORNERS:
            row = [corner]
            for point in points:
                old = before[name].get((corner, point), {}).get(figure)
                new = after[name].get((corner, point), {}).get(figure)
                row.append(f"{_cell(old, form)} / {_cell(new, form)}")
            lines.append("| " + " | ".join(row) + " |")
        lines.append("")
    columns = [(temp, vdd) for temp in (0.0, 100.0) for vdd in (1.6, 1.95)]
    lines += ["### Largest drain current of a start-up device at the operating point (nA)", "",
              "| corner | " + " | ".join(f"temp {temp:g} vdd {vdd:g}" for temp, vdd in columns) + " |",
              "|---|" + "---|" * len(columns)]
    for corner in CORNERS:
        row = [corner] + [f"{_cell(leak_before.get((corner, temp, vdd)), '.3f')} / "
                          f"{_cell(leak_after.get((corner, temp, vdd)), '.4f')}" for temp, vdd in columns]
        lines.append("| " + " | ".join(row) + " |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m modalvref.supply",
                                     description="drift, line, PSRR and start-up figures of an earlier commit and of "
                                                 "the working tree, each with today's benches, as markdown tables")
    parser.add_argument("--before", required=True, help="the earlier commit")
    parser.add_argument("--folder", default=str(FOLDER))
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    tree = None
    try:
        tree = before_tree(args.before, folder)
        before = {name: simulate(tree, name) for name in BENCHES}
        after = {name: simulate(ROOT, name) for name in BENCHES}
        points = [(corner, temp, vdd) for corner in CORNERS for temp in (0.0, 100.0) for vdd in (1.6, 1.95)]
        leak_before = leakage(tree, folder / "leak_before", points)
        leak_after = leakage(ROOT, folder / "leak_after", points)
    except (SupplyError, spice.SpiceError, subprocess.CalledProcessError, OSError) as error:
        print(f"supply: {error}", file=sys.stderr)
        return 2
    finally:
        if tree is not None:
            subprocess.run(["git", "worktree", "remove", "--force", str(tree)], cwd=ROOT, capture_output=True)
    print("\n".join(tables(before, after, leak_before, leak_after)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
