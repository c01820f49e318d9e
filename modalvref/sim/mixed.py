import os
import re
import threading
from pathlib import Path

from .. import ROOT
from . import spice

FOLDER = ROOT / "build" / "mixed"

# Both pnp subcircuits of continuous/models_bjt.spice read these two corner parameters and the three mos
# devices read neither. The W3p40L3p40 emitter capacitance also reads sw_psd_nw_cj, which stays with the
# mos corner because the pfet junctions read it too; it does not change any dc value.
PNP_PARAMETERS = ("sw_nw_rs_mult", "sw_nw_pw_cj")

_INCLUDE = re.compile(r'^\s*\.inc(lude)?\s+"?([^"\s]+)"?\s*$', re.I)


def _section(text, corner):
    match = re.search(rf"(?ims)^\.lib\s+{corner}\s*$(.*?)^\.endl\s+{corner}\s*$", text)
    if not match:
        raise spice.SpiceError(f"no section {corner} in the model library")
    return match[1].splitlines()


def _parameter_lines(path, names):
    if not path.is_file():
        raise spice.SpiceError(f"no parameter file {path}")
    text = path.read_text()
    lines = []
    for name in names:
        found = re.findall(rf"(?im)^\.param\s+{name}\s*=.*$", text)
        if len(found) != 1:
            raise spice.SpiceError(f"{path}: {len(found)} lines set {name}, expected one")
        lines.append(found[0])
    return lines


def library(mos_corner, pnp_corner, folder=FOLDER, kit="sky130A", pdk_root=None):
    """write a model library whose mos devices follow mos_corner and whose pnp follows pnp_corner; returns
    its path and section"""
    for corner in (mos_corner, pnp_corner):
        if corner not in spice.CORNERS:
            raise spice.SpiceError(f"corner {corner!r} is not one of {', '.join(spice.CORNERS)}")
    source = spice.kit_root(kit, pdk_root) / spice.LIBRARY
    base = source.parent
    parameters = f"continuous/parameters_fet_{mos_corner}.spice"

    # mos section with absolute includes
    lines, swapped = [], 0
    for line in _section(source.read_text(), mos_corner):
        if re.match(r"^\s*\.lib\b", line, re.I):
            raise spice.SpiceError(f"{source}: a .lib line inside section {mos_corner}")
        match = _INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        lines.append(f'.include "{base / match[2]}"')

        # pnp lines from the other corner
        # They follow the mos corner's parameter file, so they replace its values before
        # models_global.spice derives anything from them; ngspice keeps the last .param of a name.
        if match[2] == parameters:
            lines += _parameter_lines(base / f"continuous/parameters_fet_{pnp_corner}.spice", PNP_PARAMETERS)
            swapped += 1
    if swapped != 1:
        raise spice.SpiceError(f"{source}: section {mos_corner} includes {parameters} {swapped} times")

    # write, then rename
    section = f"mos_{mos_corner}_pnp_{pnp_corner}"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"sky130_{section}.lib.spice"
    text = "\n".join([f".lib {section}", *lines, f".endl {section}"]) + "\n"
    scratch = folder / f".{path.name}.{os.getpid()}.{threading.get_ident()}"
    scratch.write_text(text)
    os.replace(scratch, path)
    return path.resolve(), section


def header(mos_corner, pnp_corner, temp, vdd=None, folder=FOLDER, kit="sky130A", pdk_root=None):
    """model, temperature and supply lines of a deck with the mos devices at one corner and the pnp at another"""
    path, section = library(mos_corner, pnp_corner, folder, kit, pdk_root)
    lines = [f".lib {path} {section}", f".temp {temp:g}"]
    if vdd is not None:
        lines.append(f".param vdd={vdd:g}")
    return "\n".join(lines) + "\n"
