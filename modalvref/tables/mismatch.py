import argparse
import math
import re
import shutil
import sys
import time
from pathlib import Path

import numpy as np

from .. import ROOT
from ..sim import spice
from . import FOLDER, MISMATCH_COLUMNS, MISMATCH_FIRST_LINE, MosKey, TableError, read_mismatch
from .sweep import MOS, NFET, NFET_LVT, PFET, PNP, is_pmos, subckt, unit_name

CORNER = "tt"
TEMP = 27
CURRENT = 100e-9
SAMPLES = 400
SUPPLY = 1.8
WORK = ROOT / "build" / "tables" / "mismatch"

# start-up units at every length the refinement can give the injector, replica and pulldown, the pullup and
# the hold capacitor
STARTUP = ([MosKey(NFET, 0.42, length, 1) for length in (0.5, 1, 2, 4, 8, 16)] + [MosKey(PFET, 1.0, 0.5, 1)]
           + [MosKey(NFET, 4.0, 4.0, 1)])

# a unit added after the first table takes the next seed, so that the rows already tabulated keep theirs
UNITS = ([key for key in MOS if key.device != NFET_LVT] + list(PNP) + [key for key in MOS if key.device == NFET_LVT]
         + STARTUP)

_LINE = re.compile(r"^voltage(\d+)\s*=\s*(\S+)\s*$")


def name(key):
    return unit_name(key) if isinstance(key, MosKey) else key.device


def seed(index):
    return index + 1


def deck(index, samples=SAMPLES):
    """copies of one unit, each diode-connected on its own current source; every copy draws its own mismatch"""
    key = UNITS[index]
    lines = [f"* mismatch of {name(key)}, {samples} copies at {CURRENT:g} A",
             spice.header(CORNER, TEMP, seed=seed(index)).rstrip("\n")]

    # pmos sources sit on the top node, so the voltage of a copy is v(top) - v(g)
    if not isinstance(key, MosKey):
        for copy in range(samples):
            lines += [f"i{copy} 0 e{copy} {CURRENT:g}", f"xq{copy} 0 0 e{copy} {key.device}"]
        probe = "v(e{copy})"
    elif is_pmos(key):
        lines += subckt(0, key) + [f"vtop top 0 {SUPPLY:g}"]
        for copy in range(samples):
            lines += [f"i{copy} g{copy} 0 {CURRENT:g}", f"xm{copy} g{copy} g{copy} top unit0"]
        probe = "v(top) - v(g{copy})"
    else:
        lines += subckt(0, key)
        for copy in range(samples):
            lines += [f"i{copy} 0 g{copy} {CURRENT:g}", f"xm{copy} g{copy} g{copy} 0 unit0"]
        probe = "v(g{copy})"

    lines += [".control", "op"]
    for copy in range(samples):
        lines += [f"let voltage{copy} = {probe.format(copy=copy)}", f"print voltage{copy}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def voltages(log, samples, where):
    """the voltage of every copy printed in log, in the copies' order"""
    found = {}
    for line in log.splitlines():
        if not line.lstrip().lower().startswith("voltage"):
            continue
        match = _LINE.match(line.strip())
        if not match:
            raise spice.SpiceError(f"{where}: {line.strip()[:80]!r} is not a copy's voltage")
        copy = int(match[1])
        try:
            value = float(match[2])
        except ValueError:
            raise spice.SpiceError(f"{where}: {line.strip()[:80]!r} is not a number") from None
        if not math.isfinite(value) or not 0 < value < SUPPLY:
            raise spice.SpiceError(f"{where}: copy {copy} sits at {value} V")
        if copy >= samples or copy in found:
            raise spice.SpiceError(f"{where}: copy {copy} is printed twice or does not exist")
        found[copy] = value
    if len(found) != samples:
        raise spice.SpiceError(f"{where}: {len(found)} voltages, expected {samples}")
    return np.array([found[copy] for copy in range(samples)])


def row(index, values):
    key = UNITS[index]
    size = [f"{key.w:g}", f"{key.l:g}", f"{key.stack}"] if isinstance(key, MosKey) else ["-", "-", "-"]
    return ",".join([key.device] + size + [f"{seed(index)}", f"{values.size}", f"{values.mean() * 1e3:.3f}",
                                           f"{np.std(values, ddof=1) * 1e3:.4g}"])


def table(results):
    lines = [MISMATCH_FIRST_LINE,
             f"# gate-to-source voltage of a MOS unit, or emitter-to-base voltage of a PNP unit, diode-connected "
             f"at {CURRENT:g} A: mean and sample standard deviation in mV over copies that each draw their own "
             f"mismatch",
             f"# corners {CORNER}", f"# temps {TEMP}", f"# currents {CURRENT:g}", ",".join(MISMATCH_COLUMNS)]
    lines += [row(index, values) for index, values in results.items()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m modalvref.tables.mismatch")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--folder", type=Path, default=WORK)
    parser.add_argument("--out", type=Path, default=FOLDER)
    args = parser.parse_args(argv)
    if args.samples < 2:
        parser.error("--samples must be 2 or more")
    start = time.monotonic()
    try:
        decks = {f"unit{index:02d}": deck(index, args.samples) for index in range(len(UNITS))}
        logs = spice.run_all(decks, args.folder, jobs=args.jobs, timeout=1800)
        results = {index: voltages(logs[f"unit{index:02d}"], args.samples, args.folder / f"unit{index:02d}")
                   for index in range(len(UNITS))}

        # read back through the loader before the table is copied out
        staged = args.folder / "mismatch.csv"
        staged.write_text(table(results))
        stored = read_mismatch(args.folder)
        for index, key in enumerate(UNITS):
            if not math.isclose(stored.get(key, 0.0), np.std(results[index], ddof=1), rel_tol=1e-3):
                raise TableError(f"{name(key)}: the sigma read back from {staged} differs from the run's")
    except (spice.SpiceError, TableError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    shutil.copy(staged, args.out / "mismatch.csv")
    print(f"{len(UNITS)} units of {args.samples} copies with {args.jobs} jobs; mismatch.csv written to {args.out} "
          f"in {time.monotonic() - start:.0f} s")
    for index, key in enumerate(UNITS):
        print(f"  {name(key)}: {np.std(results[index], ddof=1) * 1e3:.4g} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
