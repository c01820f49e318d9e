import re
import shutil
from pathlib import Path

from .. import ROOT
from . import spice

BENCHES = ROOT / "benches"
NETLISTS = ROOT / "netlists"
CELLS = ("vref_pnp_array", "vref_bandgap")


def copy_netlists(netlists, folder):
    """the cells' netlists copied into folder, for a run that edits its copy; never over the netlists themselves"""
    folder = Path(folder)
    if folder.resolve() == Path(netlists).resolve():
        raise spice.SpiceError(f"{folder}: a copy must not be written over the netlists it is made from")
    folder.mkdir(parents=True, exist_ok=True)
    for path in Path(netlists).glob("*.spice"):
        shutil.copy(path, folder / path.name)
    return folder


def read(name, benches=BENCHES):
    """path, title line and body of a bench of benches/"""
    path = Path(benches) / f"{name}.sp"
    if not path.is_file():
        raise spice.SpiceError(f"no bench {path}")
    title, _, body = path.read_text().partition("\n")
    if not title.startswith("*"):
        raise spice.SpiceError(f"{path}: the first line must be a title line starting with '*'")
    return path, title, body


def deck(name, corner, temp, vdd, netlists=NETLISTS, benches=BENCHES, settings=(), seed=None, params=None):
    """a bench of benches/ under the tool's own header: models, temperature, supply, the lines of settings (such
    as .param lines of the tool's own benches) and the cells' netlists; a seed draws one mismatch sample, and
    params ({name: value}) override the bench's own defaults, as a row's conditions do in signoff"""
    _, title, body = read(name, benches)
    if params:
        # the last .param wins, so the overrides go after the bench's own, just before .end
        ending = re.search(r"(?im)^\.end\s*$", body)
        if ending is None:
            raise spice.SpiceError(f"bench {name} has no .end line")
        lines = "".join(f".param {key}={value}\n" for key, value in params.items())
        body = body[:ending.start()] + lines + body[ending.start():]
    includes = []
    for cell in CELLS:
        netlist = Path(netlists) / f"{cell}.spice"
        if not netlist.is_file():
            raise spice.SpiceError(f"no netlist {netlist}")
        includes.append(f".include {netlist.resolve()}")
    return "\n".join([title, spice.header(corner, temp, vdd, seed=seed).rstrip(), *settings, *includes, body])


def run(name, folder, corner="tt", temp=27.0, vdd=1.8, figures=(), seed=None, params=None, **paths):
    """run one bench; returns its printed figures, and raises SpiceError on a fault or a missing figure"""
    log = spice.run(deck(name, corner, temp, vdd, seed=seed, params=params, **paths), folder, name)
    found = spice.values(log)
    sample = "" if seed is None else f", seed {seed}"
    spice.need(found, figures, f"bench {name} at {corner}, {temp:g} C, {vdd:g} V{sample}")
    return found
