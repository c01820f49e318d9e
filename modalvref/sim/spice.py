import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

CORNERS = ("tt", "ss", "ff", "sf", "fs")
LIBRARY = Path("libs.tech") / "combined" / "sky130.lib.spice"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"

# a line that makes the run's figures worthless
_FAULT = re.compile(
    r"(^|\s)(error|fatal)\s*:|^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such command|could not find a valid modelname|unable to open|no convergence|"
    r"too (few|many) parameters for subcircuit|^\s*undefined parameter|unknown subckt|"
    r"is not a valid .* line|\bmeas(ure)?\b.*\bfailed|^\s*\w+\s*=\s*failed\s*$|"
    r"is not available or has zero length", re.I)
_VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


class SpiceError(RuntimeError):
    pass


def kit_root(kit="sky130A", pdk_root=None):
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / kit
    if not (root / LIBRARY).is_file():
        raise SpiceError(f"no model library {LIBRARY} under {root}")
    return root


def header(corner, temp, vdd=None, kit="sky130A", pdk_root=None, seed=None):
    """model, temperature and supply lines of a deck at one corner; with a seed, the corner's mismatch section
    of the library draws one mismatch sample, as signoff's samples do"""
    if corner not in CORNERS:
        raise SpiceError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    if seed is None:
        lines = [f".lib {kit_root(kit, pdk_root) / LIBRARY} {corner}"]
    elif isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise SpiceError(f"seed {seed!r} is not a whole number of 1 or more")
    else:
        lines = [f".lib {kit_root(kit, pdk_root) / LIBRARY} {corner}_mm", f".option seed={seed}"]
    lines.append(f".temp {temp:g}")
    if vdd is not None:
        lines.append(f".param vdd={vdd:g}")
    return "\n".join(lines) + "\n"


def faults(log):
    return [line.strip()[:200] for line in log.splitlines() if _FAULT.search(line)]


def run(deck, folder, name="run", timeout=900):
    """run one deck in batch mode in its own folder on one thread; returns the log, raises SpiceError on any fault"""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.endswith("\n") else deck + "\n")
    env = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder.resolve()))
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{path}: ngspice did not finish in {timeout} s") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = faults(log)
    if done.returncode != 0:
        found.append(f"exit code {done.returncode}")
    if found:
        raise SpiceError(f"{path}: {'; '.join(found[:3])}")
    return log


def run_all(decks, folder, jobs=None, timeout=900):
    """run {name: deck} side by side, each in a folder of its own; returns {name: log}"""
    folder = Path(folder)
    jobs = max(1, jobs or os.cpu_count() or 1)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(run, deck, folder / name, name, timeout) for name, deck in decks.items()}
        return {name: future.result() for name, future in futures.items()}


def values(log):
    """{name: value} of the 'name = number' lines of a log; a line that does not parse as a number gives nan"""
    found = {}
    for line in log.splitlines():
        match = _VALUE.match(line)
        if not match:
            continue
        try:
            found[match[1].lower()] = float(match[2])
        except ValueError:
            found[match[1].lower()] = math.nan
    return found


def need(found, names, where="ngspice"):
    """the named values, each a finite number; a missing or non-finite one raises SpiceError"""
    picked = {}
    for name in names:
        value = found.get(name.lower())
        if value is None:
            raise SpiceError(f"{where} printed no value of {name}")
        if not math.isfinite(value):
            raise SpiceError(f"{where} printed {name} = {value}")
        picked[name] = value
    return picked


def table(path):
    """the columns of a wrdata file as lists of floats; wrdata writes the scale before each vector"""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"ngspice wrote no {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise SpiceError(f"{path}:{number}: {line.strip()[:80]!r} is not a row of numbers") from None
    if not rows or len({len(row) for row in rows}) != 1:
        raise SpiceError(f"{path}: empty or ragged")
    return [list(column) for column in zip(*rows)]


def scaled(path, vectors, parts=1, error=SpiceError, what="the scale before each vector"):
    """(scale, [array]) of a wrdata file that holds its scale before each vector, each vector parts columns wide
    (2 for a complex one); a wrong count, a value that is not finite or a scale that differs raises error"""
    columns = table(path)
    width = 1 + parts
    if len(columns) != width * vectors:
        raise error(f"{path}: {len(columns)} columns, expected {width * vectors}, {what}")
    array = np.array(columns)
    bad = np.flatnonzero(~np.all(np.isfinite(array), axis=0))
    if bad.size:
        raise error(f"{path}: row {bad[0] + 1} holds a value that is not finite")
    scale = array[0::width]
    if np.any(scale != scale[0]):
        raise error(f"{path}: the scale is not the same before every vector")
    return scale[0], [array[part::width] for part in range(1, width)]


def named(path, names):
    """rows of a wrdata file written with wr_singlescale and wr_vecnames, as an array with one column for each of
    names; a missing file, another header, a short, long or non-numeric row or a value that is not finite raises"""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"ngspice wrote no {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(lines[0].lower().split()) != tuple(name.lower() for name in names):
        found = lines[0].strip()[:80] if lines else ""
        raise SpiceError(f"{path}: header {found!r}, expected {' '.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise SpiceError(f"{path}:{number}: {len(words)} values, expected {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise SpiceError(f"{path}:{number}: {line.strip()[:80]!r} is not a row of numbers") from None
    array = np.array(rows).reshape(len(rows), len(names))
    finite = np.all(np.isfinite(array), axis=1)
    if not np.all(finite):
        raise SpiceError(f"{path}: row {np.flatnonzero(~finite)[0] + 2} holds a value that is not finite")
    return array


def raw(path):
    """{name: numpy array} of a real ascii raw file that ngspice's write left; a complex or garbled file raises"""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"ngspice wrote no {path}")
    lines = path.read_text().splitlines()
    fields, names, index = {}, [], 0
    while index < len(lines) and lines[index].strip() != "Variables:":
        key, _, value = lines[index].partition(":")
        fields[key.strip()] = value.strip()
        index += 1
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SpiceError(f"{path}: no variable or point count in the header") from None
    if fields.get("Flags") != "real":
        raise SpiceError(f"{path}: flags {fields.get('Flags')!r}, only real plots are read")
    for number in range(count):
        words = lines[index + 1 + number].split() if index + 1 + number < len(lines) else []
        if len(words) < 3 or words[0] != str(number):
            raise SpiceError(f"{path}: variable {number} is missing or garbled")
        names.append(words[1])
    rest = lines[index + 1 + count:]
    if not rest or rest[0].strip() != "Values:":
        raise SpiceError(f"{path}: no Values: line after the {count} variables")
    words = " ".join(rest[1:]).split()
    if len(words) != points * (count + 1):
        raise SpiceError(f"{path}: {len(words)} numbers, expected {points * (count + 1)}")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise SpiceError(f"{path}: a value is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise SpiceError(f"{path}: the point numbers do not run from 0 to {points - 1}")
    return {name: table[:, column + 1] for column, name in enumerate(names)}
