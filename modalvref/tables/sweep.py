import argparse
import math
import shutil
import sys
import time
from pathlib import Path

import numpy as np

from .. import ROOT
from ..sim import spice
from . import (BODY_COLUMNS, BOLTZMANN, CHARGE, FIRST_LINE, FOLDER, KELVIN, LN10, MOS_COLUMNS, NOISE_COLUMNS,
               NOISE_NAMES, PNP_COLUMNS, PNP_NOISE_COLUMNS, PNP_NOISE_NAMES, MosKey, PnpKey, TableError, load)

LVT = "sky130_fd_pr__pfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"

MOS = (
    [MosKey(LVT, 0.42, length, 1) for length in (0.35, 0.5, 1, 2, 4)]
    + [MosKey(LVT, 0.42, length, stack) for length in (0.35, 0.5) for stack in (2, 3)]
    + [MosKey(LVT, 1.0, length, 1) for length in (0.35, 1, 2, 4)]
    + [MosKey(PFET, 1.0, length, 1) for length in (1, 2, 4)]
    + [MosKey(NFET, width, length, 1) for width in (1.0, 2.0) for length in (0.5, 1, 2, 4)]
    + [MosKey(NFET_LVT, width, length, 1) for width in (1.0, 2.0) for length in (0.5, 1, 2)]
)
PNP = [PnpKey("sky130_fd_pr__pnp_05v5_W0p68L0p68"), PnpKey("sky130_fd_pr__pnp_05v5_W3p40L3p40")]

TEMPS = (0, 27, 50, 75, 100)
VDS = (0.005, 0.01, 0.015, 0.025, 0.035, 0.05, 0.075, 0.1, 0.15, 0.2, 0.3, 0.45, 0.55, 0.65, 0.95, 1.35, 1.95)
NOISE_CURRENTS = (1e-8, 3e-8, 1e-7, 3e-7, 1e-6, 3e-6, 1e-5)
NOISE_FREQUENCIES = (10, 100, 1000)

# simulated only to check the stored grid
CHECK_TEMPS = (40,)
CHECK_VDS = (0.007, 0.0125, 0.02, 0.03, 0.06, 0.125, 0.25, 0.4, 0.8, 1.15, 1.6)

# vgs is swept in fine steps and stored in coarse ones; no biased unit of the reference
# sees more than the lowest supply, 1.6 V, between gate and source, so noise is only taken below it too;
# the short lvt units carry about 1 uA at vgs = 0 when hot at fs, and need a reverse vgs of up to
# 0.46 V to come down to 1 nA, so the sweep starts at the next whole stored step below that
SWEEP_STEP = 0.005
VGS_STEP = 0.07
VGS_BOTTOM = -0.49
VGS_TOP = 1.61
VBE_SWEEP = (0.2, 1.0, 0.001)
VBE_STEP = 0.01

# ngspice finds no crossing in the first steps of a sweep, and a diode bias this low is leakage anyway
DIODE_START = 0.05

# every stored range reaches past these currents where VGS_TOP allows; the top is found at a vds of
# 0.45 V rather than 1.95 V, because a diode or a unit near saturation needs a higher vgs for 20 uA
MOS_WINDOW = (1e-9, 20e-6)
TOP_VDS = 0.45
PNP_WINDOW = (1e-9, 100e-6)

# accuracy the stored grid must hold against the fine sweeps; vgs is held where 2 I / gm is at most
# VDSAT_LIMIT and the unit is saturated (vds at least SATURATED above 2 I / gm) or vds is below LOW_VDS,
# the current everywhere else; below LOW_VDS the current still goes as 1 - exp(-vds / Vt), and those
# points are reported apart
MOS_RANGE = (1e-9, 20e-6)
PNP_RANGE = (1e-9, 100e-6)
VGS_ERROR = 0.5e-3
VBE_ERROR = 0.1e-3
GD_ERROR = 0.02
SATURATED = 0.05
VDSAT_LIMIT = 0.5
LOW_VDS = 0.025
LIMITS = {"mos vgs": VGS_ERROR, "diode vgs against the bias sweep": VGS_ERROR,
          "diode vgs against the diode sweep": VGS_ERROR, "diode table vgs against the diagonal": VGS_ERROR,
          "pnp vbe": VBE_ERROR, "pnp gd against the noise run": GD_ERROR}
GROUPS = {"mos vgs": ("grid", "temp", "grid vds", "temp vds", "grid low", "temp low", "grid vds low", "temp vds low"),
          "diode vgs against the bias sweep": ("grid", "temp"),
          "diode vgs against the diode sweep": ("grid", "temp", "grid low", "temp low"),
          "diode table vgs against the diagonal": ("between points",),
          "pnp vbe": ("grid", "temp"), "pnp gd against the noise run": ("grid", "temp")}

WORK = ROOT / "build" / "tables"

# body effect of the nfet_01v8 units, for a cascode whose source sits above its body: the shift of vgs at
# a fixed drain current against the source-to-body voltage, with the drain held BODY_VDS above the source
BODY = [key for key in MOS if key.device == NFET]
BODY_VSB = (0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6)
BODY_CURRENTS = (1e-9, 1e-8, 1e-7, 1e-6, 1e-5)
BODY_VDS = 0.95
BODY_CHECK_VSB = (0.25,)
BODY_CHECK_CURRENTS = (3e-8, 3e-7)
BODY_ERROR = 0.5e-3


def is_pmos(key):
    return "pfet" in key.device


def unit_name(key):
    return f"{key.device} w={key.w:g} l={key.l:g} stack={key.stack}"


def subckt(index, key):
    lines = [f".subckt unit{index} d g s"]
    nodes = ["s"] + [f"n{link}" for link in range(1, key.stack)] + ["d"]
    for link in range(key.stack):
        lines.append(f"xm{link + 1} {nodes[link + 1]} g {nodes[link]} s {key.device} w={key.w:g} l={key.l:g}")
    lines.append(".ends")
    return lines


def netlist(corner):
    lines = [f"* kit device sweeps at {corner}", spice.header(corner, 27).rstrip("\n")]
    for index, key in enumerate(MOS):
        lines += subckt(index, key)

    # dc copies, pmos with the source at ground and gate and drain driven below it
    lines += ["vgs g 0 dc 0", "vds d 0 dc 0.1", "egn gn 0 g 0 -1", "edn dn 0 d 0 -1"]
    for index, key in enumerate(MOS):
        if is_pmos(key):
            lines += [f"xdc{index} dd{index} gn 0 unit{index}", f"vdc{index} dd{index} dn 0"]
        else:
            lines += [f"xdc{index} dd{index} g 0 unit{index}", f"vdc{index} d dd{index} 0"]

    # noise copies: gate and drain sit on one swept node, the gate through its own ac source and
    # the drain through its own probe, which a unity transresistance turns into an output voltage
    lines += ["vdiode dq 0 dc 0", "edq dqn 0 dq 0 -1"]
    for index, key in enumerate(MOS):
        common = "dqn" if is_pmos(key) else "dq"
        probe = f"vno{index} nd{index} {common} 0" if is_pmos(key) else f"vno{index} {common} nd{index} 0"
        lines += [f"xno{index} nd{index} ng{index} 0 unit{index}", probe,
                  f"vin{index} ng{index} {common} dc 0 ac 1", f"hno{index} out{index} 0 vno{index} 1"]

    lines += ["vbe be 0 dc 0.6"]
    for index, key in enumerate(PNP):
        lines += [f"vq{index} be e{index} 0", f"xq{index} 0 0 e{index} {key.device}"]

    # pnp noise copies: the emitter sits on a swept node through its own ac source and probe; the node
    # rests at 0 V outside the pnp noise runs, so that the other sweeps see these copies off
    lines += ["vqe qe 0 dc 0"]
    for index, key in enumerate(PNP):
        lines += [f"vqin{index} qe qa{index} dc 0 ac 1", f"vnq{index} qa{index} qn{index} 0",
                  f"xnq{index} 0 0 qn{index} {key.device}", f"hnq{index} qout{index} 0 vnq{index} 1"]
    return lines


def flicker_vector(index, key):
    """ngspice's name of the 1/f output noise of the kit's inner device in the PNP noise copy xnq{index}"""
    return f"onoise_q.xnq{index}.q{key.device.lower()}_1overf"


def control():
    probes = " ".join(f"i(vdc{index})" for index in range(len(MOS)))
    diodes = " ".join(f"i(vno{index})" for index in range(len(MOS)))
    emitters = " ".join(f"i(vq{index})" for index in range(len(PNP)))
    lines = [".control", "set wr_singlescale"]
    for temp in TEMPS + CHECK_TEMPS:
        lines.append(f"option temp={temp}")
        for step, vds in enumerate(sorted(VDS + CHECK_VDS)):
            lines += [f"alter vds dc = {vds:g}", f"dc vgs {VGS_BOTTOM:g} {VGS_TOP:g} {SWEEP_STEP:g}",
                      f"wrdata mos_t{temp}_d{step}.txt {probes}", "destroy all"]
        lines += [f"dc vbe {VBE_SWEEP[0]:g} {VBE_SWEEP[1]:g} {VBE_SWEEP[2]:g}",
                  f"wrdata pnp_t{temp}.txt {emitters}", "destroy all"]

        # diode-connected sweep, kept to check the diagonal of the tables, and the diode bias of every noise
        # point the unit reaches within the vgs range, then one noise run each; a point out of reach, above
        # the top of the sweep or below the current at DIODE_START, keeps the bias -1
        lines += [f"dc vdiode 0 {VGS_TOP:g} {SWEEP_STEP:g}", f"wrdata diode_t{temp}.txt {diodes}"]
        for index in range(len(MOS)):
            lines += bias_search(f"i(vno{index})", round(DIODE_START / SWEEP_STEP), f"bias{index}",
                                 f"bias {temp}", index)
        lines.append("destroy all")

        # the thermal part is taken inside ngspice, because the flicker part can be thousands of times
        # larger even at 1 kHz and echo prints six digits
        for index, key in enumerate(MOS):
            for step, current in enumerate(NOISE_CURRENTS):
                name = f"bias{index}_{step}"
                tag = f"noise {temp} {current:g} {index}"
                lines += [f"if ${name} > 0", f"alter vdiode dc = ${name}",
                          f"noise v(out{index}) vin{index} dec 1 {NOISE_FREQUENCIES[0]} {NOISE_FREQUENCIES[-1]} 1",
                          "setplot noise1", "let gain = onoise_spectrum / inoise_spectrum",
                          "let thermal = onoise_spectrum * onoise_spectrum", f"echo {tag} gm $&gain"]
                for link in range(key.stack):
                    lines += [f"let flicker = onoise.m.xno{index}.xm{link + 1}.m{key.device}.1overf",
                              "let thermal = thermal - flicker * flicker", f"echo {tag} flicker{link} $&flicker"]
                lines += [f"echo {tag} thermal $&thermal", "destroy all", "end"]
        lines += pnp_noise_runs(temp)
    lines += [".endc", ".end"]
    return lines


def bias_search(probe, first, prefix, tag, index):
    """control lines that set {prefix}_{step} to the swept voltage where probe reaches each noise current,
    or to -1 where the sweep from point first on does not reach it, and echo it"""
    lines = [f"let top = vecmax({probe})", f"let bottom = {probe}[{first}]"]
    for step, current in enumerate(NOISE_CURRENTS):
        name = f"{prefix}_{step}"
        lines += [f"set {name} = -1", f"if top > {current:g}", f"if bottom < {current:g}",
                  f"meas dc {name} when {probe}={current:g}", f"set {name} = $&{name}", "end", "end",
                  f"echo {tag} {current:g} {index} ${name}"]
    return lines


def pnp_noise_runs(temp):
    """control lines of the emitter bias and noise of the PNP noise copies at one temperature"""
    lines = [f"dc vqe {VBE_SWEEP[0]:g} {VBE_SWEEP[1]:g} {VBE_SWEEP[2]:g}"]
    for index in range(len(PNP)):
        lines += bias_search(f"i(vnq{index})", 0, f"qbias{index}", f"pnp_bias {temp}", index)
    lines.append("destroy all")

    for index, key in enumerate(PNP):
        for step, current in enumerate(NOISE_CURRENTS):
            name = f"qbias{index}_{step}"
            tag = f"pnp_noise {temp} {current:g} {index}"
            lines += [f"if ${name} > 0", f"alter vqe dc = ${name}",
                      f"noise v(qout{index}) vqin{index} dec 1 {NOISE_FREQUENCIES[0]} {NOISE_FREQUENCIES[-1]} 1",
                      "setplot noise1", "let gain = onoise_spectrum / inoise_spectrum",
                      f"let flicker = {flicker_vector(index, key)}",
                      "let white = onoise_spectrum * onoise_spectrum - flicker * flicker",
                      f"echo {tag} gd $&gain", f"echo {tag} flicker $&flicker", f"echo {tag} white $&white",
                      "destroy all", "end"]
    lines.append("alter vqe dc = 0")
    return lines


def deck(corner):
    return "\n".join(netlist(corner) + control()) + "\n"


def grid(start, stop, step):
    return np.round(np.arange(start, stop + step / 2, step), 6)


def read(folder, corner):
    """sweeps, diode bias and noise of one corner's run; anything missing or failed raises SpiceError"""
    folder = Path(folder) / corner
    log = (folder / f"{corner}.log").read_text()

    # ngspice reports a failed measurement or a missing vector without stopping, sometimes mid-line
    for line in log.splitlines():
        if "error" in line.lower() or "failed" in line.lower():
            raise spice.SpiceError(f"{folder / corner}.log: {line.strip()[:160]}")

    result = {"corner": corner, "vgs": grid(VGS_BOTTOM, VGS_TOP, SWEEP_STEP), "vdiode": grid(0, VGS_TOP, SWEEP_STEP),
              "vbe": grid(*VBE_SWEEP), "mos": {}, "diode": {}, "pnp": {}, "bias": {}, "noise": {},
              "pnp_bias": {}, "pnp_noise": {}}
    for temp in TEMPS + CHECK_TEMPS:
        for step, vds in enumerate(sorted(VDS + CHECK_VDS)):
            result["mos"][temp, vds] = _columns(folder / f"mos_t{temp}_d{step}.txt", result["vgs"], len(MOS))
        result["diode"][temp] = _columns(folder / f"diode_t{temp}.txt", result["vdiode"], len(MOS))
        result["pnp"][temp] = _columns(folder / f"pnp_t{temp}.txt", result["vbe"], len(PNP))

    found = {"noise": {}, "pnp_noise": {}}
    for line in log.splitlines():
        words = line.split()
        if len(words) < 5 or words[0] not in ("bias", "noise", "pnp_bias", "pnp_noise"):
            continue
        try:
            key = (int(words[1]), float(words[2]), int(words[3]))
            if words[0] in ("bias", "pnp_bias"):
                result[words[0]][key] = float(words[4])
            else:
                found[words[0]].setdefault(key, {})[words[4]] = [float(word) for word in words[5:]]
        except ValueError:
            raise spice.SpiceError(f"{folder}: {line.strip()!r} is not a row of numbers") from None

    for temp in TEMPS + CHECK_TEMPS:
        for current in NOISE_CURRENTS:
            for index, key in enumerate(MOS):
                bias = result["bias"].get((temp, current, index))
                if bias is None:
                    raise spice.SpiceError(f"{folder}: no diode bias of {unit_name(key)} at {temp} C and {current:g} A")
                values = found["noise"].get((temp, current, index), {})
                if bias < 0:
                    if values:
                        raise spice.SpiceError(f"{folder}: noise of {unit_name(key)} at {temp} C and {current:g} A "
                                               f"without a bias point")
                    continue
                names = ["thermal", "gm"] + [f"flicker{link}" for link in range(key.stack)]
                if sorted(values) != sorted(names) or any(len(values[name]) != len(NOISE_FREQUENCIES) for name in names):
                    raise spice.SpiceError(f"{folder}: noise of {unit_name(key)} at {temp} C and {current:g} A "
                                           f"is incomplete ({', '.join(sorted(values)) or 'nothing'})")
                result["noise"][temp, current, index] = noise_point(values, key, temp)

            # every noise current lies inside the span that pnp_window demands of the vbe sweep
            for index, key in enumerate(PNP):
                where = f"{key.device} at {temp} C and {current:g} A"
                bias = result["pnp_bias"].get((temp, current, index))
                if bias is None or bias < 0:
                    raise spice.SpiceError(f"{folder}: no emitter bias of {where}")
                values = found["pnp_noise"].get((temp, current, index), {})
                names = ["flicker", "gd", "white"]
                if sorted(values) != names or any(len(values[name]) != len(NOISE_FREQUENCIES) for name in names):
                    raise spice.SpiceError(f"{folder}: noise of {where} is incomplete "
                                           f"({', '.join(sorted(values)) or 'nothing'})")
                result["pnp_noise"][temp, current, index] = pnp_noise_point(values, where, current)
    return result


def _columns(path, scale, count):
    columns = spice.table(path)
    if len(columns) != count + 1 or len(columns[0]) != len(scale) or not np.allclose(columns[0], scale, atol=1e-9):
        raise spice.SpiceError(f"{path}: expected {len(scale)} rows of {count} currents against the sweep")
    values = np.array(columns[1:])
    if not np.all(np.isfinite(values)):
        raise spice.SpiceError(f"{path}: a current is not a finite number")
    return values


def noise_point(values, key, temp):
    """gm, gamma and flicker densities of one unit; ngspice gives each device's flicker noise in A/rtHz
    through the unity transresistance, and the thermal part as what is left of the total in A^2/Hz"""
    flicker = sum(np.square(values[f"flicker{link}"]) for link in range(key.stack))
    gm, thermal = values["gm"][-1], values["thermal"][-1]
    if gm <= 0 or thermal <= 0 or np.any(flicker <= 0):
        raise spice.SpiceError(f"{unit_name(key)} at {temp} C: gm {gm:g} S, thermal {thermal:g} A^2/Hz, "
                               f"flicker {flicker} A^2/Hz")
    gamma = thermal / (4 * BOLTZMANN * (temp + KELVIN) * gm)
    return [gm, gamma] + list(flicker)


def pnp_noise_point(values, where, current):
    """gd, shot factor and flicker densities of one PNP unit; the white part is what is left of the total
    at the highest frequency once the flicker part is taken off"""
    flicker = np.square(values["flicker"])
    gd, white = values["gd"][-1], values["white"][-1]
    if gd <= 0 or white <= 0 or np.any(flicker <= 0):
        raise spice.SpiceError(f"{where}: gd {gd:g} S, white {white:g} A^2/Hz, flicker {flicker} A^2/Hz")
    return [gd, white / (2 * CHARGE * current)] + list(flicker)


def _crossing(voltages, currents, level, rising):
    hits = np.nonzero(currents >= level if rising else currents <= level)[0]
    if not hits.size:
        return None
    return voltages[hits[0]] if rising else voltages[hits[-1]]


def _ratio(step):
    ratio = round(step / SWEEP_STEP)
    if abs(ratio * SWEEP_STEP - step) > 1e-9:
        raise ValueError(f"stored step {step} is not a multiple of the sweep step {SWEEP_STEP}")
    return ratio


def mos_window(results, index):
    """first and last stored vgs of one unit, shared by the corners of results and by every temperature and vds"""
    low, high = [], []
    for result in results:
        vgs = result["vgs"]
        for temp in TEMPS:
            for vds in VDS:
                crossing = _crossing(vgs, result["mos"][temp, vds][index], MOS_WINDOW[0], False)
                low.append(vgs[0] if crossing is None else crossing)
            high.append(_crossing(vgs, result["mos"][temp, TOP_VDS][index], MOS_WINDOW[1], True) or VGS_TOP)
    first = math.floor(min(low) / VGS_STEP + 1e-9) * VGS_STEP
    last = min(math.ceil(max(high) / VGS_STEP - 1e-9) * VGS_STEP, VGS_TOP)
    return round(first, 6), round(last, 6)


def pnp_window(results, index):
    low, high = [], []
    for result in results:
        vbe = result["vbe"]
        for temp in TEMPS:
            currents = result["pnp"][temp][index]
            crossing = _crossing(vbe, currents, PNP_WINDOW[0], False)
            top = _crossing(vbe, currents, PNP_WINDOW[1], True)
            if crossing is None or top is None:
                raise TableError(f"{PNP[index].device} at {result['corner']}, {temp} C does not span "
                                 f"{PNP_WINDOW[0]:g} A to {PNP_WINDOW[1]:g} A between {vbe[0]:g} V and {vbe[-1]:g} V")
            low.append(crossing)
            high.append(top)
    first = math.floor(min(low) / VBE_STEP + 1e-9) * VBE_STEP
    last = math.ceil(max(high) / VBE_STEP - 1e-9) * VBE_STEP
    return round(first, 6), round(last, 6)


def _logs(currents, where, decimals):
    if np.any(currents <= 0):
        raise TableError(f"{where}: a current is not positive")
    logs = np.round(np.log10(currents), decimals)
    if np.any(np.diff(logs) <= 0):
        raise TableError(f"{where}: the current does not rise with the voltage")
    return [f"{value:.{decimals}f}" for value in logs]


def _head(description, grid_lines, columns):
    return [FIRST_LINE, f"# {description}"] + [f"# {name} {' '.join(values)}" for name, values in grid_lines] + [
        ",".join(columns)]


def noise_levels(results, index):
    """the noise currents that the unit reaches within the vgs table at every corner of results and every temperature"""
    reached = [current for current in NOISE_CURRENTS
               if all(0 < result["bias"][temp, current, index] <= VGS_TOP for result in results for temp in TEMPS)]
    if len(reached) < 2:
        raise TableError(f"{unit_name(MOS[index])} reaches fewer than two noise currents below {VGS_TOP:g} V")
    return reached


def tables(results):
    """{file name: text} of every table"""
    corners = [result["corner"] for result in results]
    common = [("corners", corners), ("temps", [f"{temp:g}" for temp in TEMPS])]
    files = {}

    mos_grid = common + [("vds", [f"{vds:g}" for vds in VDS]), ("vgs_step", [f"{VGS_STEP:g}"])]
    ratio = _ratio(VGS_STEP)
    for device in dict.fromkeys(key.device for key in MOS):
        lines = _head(f"log10 of the drain current in A of one {device} unit (magnitudes, body on the source) "
                      f"against vgs from vgs0 in steps of vgs_step, one row per vds", mos_grid, MOS_COLUMNS)
        for index, key in enumerate(MOS):
            if key.device != device:
                continue
            for result in results:
                first, last = mos_window([result], index)
                offset = round((first - result["vgs"][0]) / SWEEP_STEP)
                picks = slice(offset, offset + round((last - first) / SWEEP_STEP) + 1, ratio)
                for temp in TEMPS:
                    for vds in VDS:
                        where = f"{unit_name(key)} at {result['corner']}, {temp} C, vds {vds:g} V"
                        values = _logs(result["mos"][temp, vds][index][picks], where, 4)
                        lines.append(",".join([f"{key.w:g}", f"{key.l:g}", f"{key.stack}", result["corner"],
                                               f"{temp:g}", f"{vds:g}", f"{first:g}"] + values))
        files[f"{device}.csv"] = "\n".join(lines) + "\n"

    noise_grid = common + [("currents", [f"{current:g}" for current in NOISE_CURRENTS]),
                           ("frequencies", [f"{frequency:g}" for frequency in NOISE_FREQUENCIES])]
    lines = _head("drain current noise of one unit, diode-connected with the drain held, at the listed currents "
                  "that the unit reaches within the vgs tables; gamma = thermal density / (4 k T gm), "
                  "flicker densities in A^2/Hz", noise_grid, NOISE_COLUMNS)
    for index, key in enumerate(MOS):
        for result in results:
            reached = noise_levels([result], index)
            for temp in TEMPS:
                for current in reached:
                    values = result["noise"][temp, current, index]
                    lines.append(",".join([key.device, f"{key.w:g}", f"{key.l:g}", f"{key.stack}", result["corner"],
                                           f"{temp:g}", f"{current:g}"] + [f"{value:.5g}" for value in values]))
    files["noise.csv"] = "\n".join(lines) + "\n"

    pnp_grid = common + [("vbe_step", [f"{VBE_STEP:g}"])]
    lines = _head("log10 of the emitter current in A of one unit, base and collector at ground, "
                  "against vbe from vbe0 in steps of vbe_step", pnp_grid, PNP_COLUMNS)
    ratio = round(VBE_STEP / VBE_SWEEP[2])
    for index, key in enumerate(PNP):
        for result in results:
            first, last = pnp_window([result], index)
            offset = round((first - VBE_SWEEP[0]) / VBE_SWEEP[2])
            picks = slice(offset, offset + round((last - first) / VBE_SWEEP[2]) + 1, ratio)
            for temp in TEMPS:
                where = f"{key.device} at {result['corner']}, {temp} C"
                values = _logs(result["pnp"][temp][index][picks], where, 5)
                lines.append(",".join([key.device, result["corner"], f"{temp:g}", f"{first:g}"] + values))
    files["pnp.csv"] = "\n".join(lines) + "\n"

    lines = _head("emitter current noise of one unit, base and collector at ground and the emitter held, at the "
                  "listed currents; gd = dIe/dvbe in S, shot = white density / (2 q I), flicker densities in A^2/Hz",
                  noise_grid, PNP_NOISE_COLUMNS)
    for index, key in enumerate(PNP):
        for result in results:
            for temp in TEMPS:
                for current in NOISE_CURRENTS:
                    values = result["pnp_noise"][temp, current, index]
                    lines.append(",".join([key.device, result["corner"], f"{temp:g}", f"{current:g}"]
                                          + [f"{value:.5g}" for value in values]))
    files["pnp_noise.csv"] = "\n".join(lines) + "\n"
    return files


def check(results, kit):
    """largest differences between the stored tables and the fine sweeps, grid and check points apart"""
    found = {}

    def note(name, value, where):
        if value > found.get(name, (-1.0, ""))[0]:
            found[name] = (float(value), where)

    for result in results:
        corner, vgs, vbe = result["corner"], result["vgs"], result["vbe"]
        for index, key in enumerate(MOS):
            sweep = kit.mos(*key)._at(corner, TEMPS[0])[0].sweep
            inside = (vgs >= sweep.start - 1e-9) & (vgs <= sweep.stop + 1e-9)
            for temp in TEMPS + CHECK_TEMPS:
                for vds in VDS + CHECK_VDS:
                    currents = result["mos"][temp, vds][index]
                    table, slope = sweep.forward(vgs[inside], temp, vds)
                    error = np.abs(table - np.log10(currents[inside]))
                    slope = np.maximum(slope, 1e-12)
                    vdsat = 2 / (math.log(10) * slope)
                    used = (currents[inside] >= MOS_RANGE[0]) & (currents[inside] <= MOS_RANGE[1])
                    held = used & (vdsat <= VDSAT_LIMIT) & ((vds >= vdsat + SATURATED) | (vds < LOW_VDS))
                    group = (("temp" if temp in CHECK_TEMPS else "grid") + (" vds" if vds in CHECK_VDS else "")
                             + (" low" if vds < LOW_VDS else ""))
                    where = f"{unit_name(key)} at {corner}, {temp} C, vds {vds:g} V"
                    if held.any():
                        worst = np.argmax(np.where(held, error / slope, 0))
                        note(f"mos vgs, {group}", (error / slope)[worst], f"{where}, vgs {vgs[inside][worst]:.3f} V")
                    if used.any():
                        worst = np.argmax(np.where(used, error, 0))
                        note(f"mos current, {group}", (10 ** error[worst] - 1),
                             f"{where}, vgs {vgs[inside][worst]:.3f} V")

            # on the points of the diode sweep the diode table is the diagonal of the stored table
            unit = kit.mos(*key)
            diode = unit._at(corner, TEMPS[0])[0].diode
            vdiode = result["vdiode"]
            inside = (vdiode >= diode.start - 1e-9) & (vdiode <= diode.stop + 1e-9)
            for temp in TEMPS + CHECK_TEMPS:
                currents = result["diode"][temp][index][inside]
                used = (currents >= MOS_RANGE[0]) & (currents <= MOS_RANGE[1])
                table, slope = diode.forward(vdiode[inside], temp)
                slope = np.maximum(slope, 1e-12)
                error = np.abs(table - np.log10(np.where(used, currents, 1.0))) / slope
                used &= 2 / (math.log(10) * slope) <= VDSAT_LIMIT
                for low in (False, True):
                    held = used & ((vdiode[inside] < LOW_VDS) == low)
                    if held.any():
                        worst = np.argmax(np.where(held, error, 0))
                        group = ("temp" if temp in CHECK_TEMPS else "grid") + (" low" if low else "")
                        note(f"diode vgs against the diode sweep, {group}", error[worst],
                             f"{unit_name(key)} at {corner}, {temp} C, vgs {vdiode[inside][worst]:.3f} V")

            # the sweep falls on the diode table's own points, so its spline is held to the diagonal between them
            middles = diode.start + diode.step * (np.arange(diode.size - 1) + 0.5)
            diagonal = sweep.diagonal(middles)
            for place, temp in enumerate(TEMPS):
                table, slope = diode.forward(middles, temp)
                slope = np.maximum(slope, 1e-12)
                currents = 10 ** diagonal[place]
                held = ((currents >= MOS_RANGE[0]) & (currents <= MOS_RANGE[1])
                        & (2 / (math.log(10) * slope) <= VDSAT_LIMIT))
                if held.any():
                    error = np.abs(table - diagonal[place]) / slope
                    worst = np.argmax(np.where(held, error, 0))
                    note("diode table vgs against the diagonal, between points", error[worst],
                         f"{unit_name(key)} at {corner}, {temp} C, vgs {middles[worst]:.4f} V")

            for temp in TEMPS + CHECK_TEMPS:
                for current in kit.levels(key, corner):
                    bias = result["bias"][temp, current, index]
                    if bias < 0:
                        continue
                    where = f"{unit_name(key)} at {corner}, {temp} C, {current:g} A"
                    group = "temp" if temp in CHECK_TEMPS else "grid"
                    try:
                        table = unit.vgs(current, bias, corner, temp)
                        gm = unit.gm(current, bias, corner, temp)
                    except TableError:
                        continue
                    if 2 * current / gm <= VDSAT_LIMIT:
                        note(f"diode vgs against the bias sweep, {group}", abs(table - bias), where)
                    note(f"gm against the noise run, {group}", abs(gm / result["noise"][temp, current, index][0] - 1),
                         where)
                    if temp in CHECK_TEMPS:
                        noise = unit.noise(current, corner, temp)
                        for name, value in zip(NOISE_NAMES, result["noise"][temp, current, index]):
                            note(f"noise {name}, temp", abs(noise[name] / value - 1), where)

        for index, key in enumerate(PNP):
            unit = kit.pnp(key.device)
            sweep = unit._at(corner, TEMPS[0])[0].sweep
            inside = (vbe >= sweep.start - 1e-9) & (vbe <= sweep.stop + 1e-9)
            for temp in TEMPS + CHECK_TEMPS:
                currents = result["pnp"][temp][index][inside]
                table, slope = sweep.forward(vbe[inside], temp)
                used = (currents >= PNP_RANGE[0]) & (currents <= PNP_RANGE[1])
                error = np.abs(table - np.log10(currents)) / slope
                worst = np.argmax(np.where(used, error, 0))
                group = "temp" if temp in CHECK_TEMPS else "grid"
                note(f"pnp vbe, {group}", error[worst], f"{key.device} at {corner}, {temp} C, vbe {vbe[inside][worst]:.3f} V")

                # gd of the noise run against the slope of the stored emitter current
                for current in NOISE_CURRENTS:
                    values = result["pnp_noise"][temp, current, index]
                    where = f"{key.device} at {corner}, {temp} C, {current:g} A"
                    gd = current * LN10 * sweep.solve(current, temp)[1]
                    note(f"pnp gd against the noise run, {group}", abs(gd / values[0] - 1), where)
                    if temp in CHECK_TEMPS:
                        noise = unit.noise(current, corner, temp)
                        for name, value in zip(PNP_NOISE_NAMES, values):
                            note(f"pnp noise {name}, temp", abs(noise[name] / value - 1), where)
    return found


def body_vsb():
    return (0.0,) + tuple(sorted(BODY_VSB + BODY_CHECK_VSB))


def body_deck(corner):
    lines = [f"* body effect sweeps at {corner}", spice.header(corner, 27).rstrip("\n"),
             "vsb sb 0 dc 0", "vgs g sb dc 0", f"vds d sb dc {BODY_VDS:g}"]
    for index, key in enumerate(BODY):
        lines += [f"vbd{index} d dd{index} 0", f"xb{index} dd{index} g sb 0 {key.device} w={key.w:g} l={key.l:g}"]
    probes = " ".join(f"i(vbd{index})" for index in range(len(BODY)))
    lines += [".control", "set wr_singlescale"]
    for temp in TEMPS + CHECK_TEMPS:
        lines.append(f"option temp={temp}")
        for step, vsb in enumerate(body_vsb()):
            lines += [f"alter vsb dc = {vsb:g}", f"dc vgs {VGS_BOTTOM:g} {VGS_TOP:g} {SWEEP_STEP:g}",
                      f"wrdata body_t{temp}_s{step}.txt {probes}", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_body(folder, corner):
    """drain currents of every body unit against vgs at each temperature and vsb of one corner's run"""
    folder = Path(folder) / f"body_{corner}"
    for line in (folder / f"body_{corner}.log").read_text().splitlines():
        if "error" in line.lower() or "failed" in line.lower():
            raise spice.SpiceError(f"{folder}/body_{corner}.log: {line.strip()[:160]}")
    vgs = grid(VGS_BOTTOM, VGS_TOP, SWEEP_STEP)
    currents = {}
    for temp in TEMPS + CHECK_TEMPS:
        for step, vsb in enumerate(body_vsb()):
            currents[temp, vsb] = _columns(folder / f"body_t{temp}_s{step}.txt", vgs, len(BODY))
    return {"corner": corner, "vgs": vgs, "body": currents}


def level_vgs(vgs, currents, level, where):
    """vgs at which the current first reaches level, interpolated in log10 of the current"""
    above = np.nonzero(currents >= level)[0]
    if not above.size or above[0] == 0 or currents[above[0] - 1] <= 0:
        raise TableError(f"{where}: {level:g} A is not inside the sweep")
    index = above[0]
    low, high = math.log10(currents[index - 1]), math.log10(currents[index])
    return vgs[index - 1] + (vgs[index] - vgs[index - 1]) * (math.log10(level) - low) / (high - low)


def body_shift(result, index, temp, vsb, current):
    vgs, where = result["vgs"], f"{unit_name(BODY[index])} at {result['corner']}, {temp} C"
    return (level_vgs(vgs, result["body"][temp, vsb][index], current, f"{where}, vsb {vsb:g} V")
            - level_vgs(vgs, result["body"][temp, 0.0][index], current, f"{where}, vsb 0 V"))


def body_table(results):
    grid_lines = [("corners", [result["corner"] for result in results]),
                  ("temps", [f"{temp:g}" for temp in TEMPS]), ("vsb", [f"{vsb:g}" for vsb in BODY_VSB]),
                  ("currents", [f"{current:g}" for current in BODY_CURRENTS]), ("vds", [f"{BODY_VDS:g}"])]
    lines = _head("shift in V of the gate-to-source voltage of one nfet unit at the listed drain currents when "
                  "its source sits vsb above its body, drain held vds above the source; 0 at vsb = 0",
                  grid_lines, BODY_COLUMNS)
    for index, key in enumerate(BODY):
        for result in results:
            for temp in TEMPS:
                for current in BODY_CURRENTS:
                    shifts = [body_shift(result, index, temp, vsb, current) for vsb in BODY_VSB]
                    lines.append(",".join([key.device, f"{key.w:g}", f"{key.l:g}", result["corner"], f"{temp:g}",
                                           f"{current:g}"] + [f"{shift:.5f}" for shift in shifts]))
    return "\n".join(lines) + "\n"


def check_body(results, kit):
    """largest difference of the stored shift from the sweeps, on the grid and between its points"""
    found = {}
    for result in results:
        for index, key in enumerate(BODY):
            unit = kit.body(key.device, key.w, key.l)
            for temp in TEMPS + CHECK_TEMPS:
                for vsb in BODY_VSB + BODY_CHECK_VSB:
                    for current in BODY_CURRENTS + BODY_CHECK_CURRENTS:
                        between = temp in CHECK_TEMPS or vsb in BODY_CHECK_VSB or current in BODY_CHECK_CURRENTS
                        name = f"body shift, {'between' if between else 'grid'}"
                        error = abs(unit.shift(vsb, current, result["corner"], temp)[0]
                                    - body_shift(result, index, temp, vsb, current))
                        if error > found.get(name, (-1.0, ""))[0]:
                            found[name] = (error, f"{unit_name(key)} at {result['corner']}, {temp} C, "
                                                  f"vsb {vsb:g} V, {current:g} A")
    return found


def body_failures(found):
    lines = []
    for name in ("body shift, grid", "body shift, between"):
        if name not in found:
            lines.append(f"{name}: no point checked")
        elif not found[name][0] <= BODY_ERROR:
            lines.append(f"{name}: {found[name][0] * 1e3:.3f} mV, above {BODY_ERROR * 1e3:g} mV")
    return lines


def failures(found):
    """the checks of found that exceed their limit or that found nothing to check, as lines of text"""
    lines = []
    for prefix, limit in LIMITS.items():
        scale, unit = (1e3, "mV") if "vgs" in prefix or "vbe" in prefix else (100, "%")
        for group in GROUPS[prefix]:
            name = f"{prefix}, {group}"
            if name not in found:
                lines.append(f"{name}: no point checked")
            elif not found[name][0] <= limit:
                lines.append(f"{name}: {found[name][0] * scale:.3f} {unit}, above {limit * scale:g} {unit}")
    return lines


def coverage(results, kit):
    """the diode-connected current range of every unit that falls short of MOS_RANGE somewhere, as lines of text"""
    lines = []
    for key in MOS:
        unit = kit.mos(*key)
        ends = []
        for result in results:
            for temp in TEMPS:
                diode = unit._at(result["corner"], temp)[0].diode
                bottom, top = 10 ** diode.forward([diode.start, diode.stop], temp)[0]
                ends.append((bottom, top, f"{result['corner']} {temp} C"))
        highest = max(ends, key=lambda end: end[0])
        lowest = min(ends, key=lambda end: end[1])
        if highest[0] > MOS_RANGE[0] or lowest[1] < MOS_RANGE[1]:
            lines.append(f"{unit_name(key)}: from {highest[0]:.3g} A ({highest[2]}) up to {lowest[1]:.3g} A ({lowest[2]})")
    return lines


def leaking(results):
    """the units that carry more than the bottom of MOS_WINDOW at the first vgs of the sweep somewhere, so that
    their stored range starts there, as lines of text"""
    lines = []
    for index, key in enumerate(MOS):
        found = [(result["mos"][temp, vds][index][0], f"{result['corner']} {temp} C, vds {vds:g} V")
                 for result in results for temp in TEMPS for vds in VDS]
        worst = max(found, key=lambda item: item[0])
        if worst[0] > MOS_WINDOW[0]:
            lines.append(f"{unit_name(key)}: {worst[0]:.3g} A ({worst[1]})")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m modalvref.tables.sweep")
    parser.add_argument("--jobs", type=int, default=len(spice.CORNERS))
    parser.add_argument("--out", type=Path, default=FOLDER)
    parser.add_argument("--work", type=Path, default=WORK)
    parser.add_argument("--body-only", action="store_true",
                        help="remake body.csv alone, checked against the other tables of --out")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        decks = {f"body_{corner}": body_deck(corner) for corner in spice.CORNERS}
        if not args.body_only:
            decks.update({corner: deck(corner) for corner in spice.CORNERS})
        spice.run_all(decks, args.work, jobs=args.jobs, timeout=3600)
        simulated = time.monotonic() - start
        bodies = [read_body(args.work, corner) for corner in spice.CORNERS]

        # the tables are checked where they are written, and copied out only if they pass
        staged = args.work / "tables"
        shutil.rmtree(staged, ignore_errors=True)
        staged.mkdir(parents=True)
        if args.body_only:
            for path in args.out.glob("*.csv"):
                shutil.copy(path, staged / path.name)
            written = {"body.csv": body_table(bodies)}
        else:
            results = [read(args.work, corner) for corner in spice.CORNERS]
            written = dict(tables(results), **{"body.csv": body_table(bodies)})
        for name, text in written.items():
            (staged / name).write_text(text)
        kit = load(staged)
        found = check_body(bodies, kit)
        if not args.body_only:
            found.update(check(results, kit))
    except (spice.SpiceError, TableError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"{len(spice.CORNERS)} corners simulated in {simulated:.0f} s with {args.jobs} jobs")
    print("largest differences from the fine sweeps:")
    for name, (value, where) in sorted(found.items()):
        shown = f"{value * 1e3:.3f} mV" if "vgs" in name or "vbe" in name or "body" in name else f"{value * 100:.2f} %"
        print(f"  {name}: {shown} ({where})")
    failed = body_failures(found)
    if not args.body_only:
        leaks = leaking(results)
        if leaks:
            print(f"units above {MOS_WINDOW[0]:g} A at vgs {results[0]['vgs'][0]:g} V, the first stored point:")
            for line in leaks:
                print(f"  {line}")
        short = coverage(results, kit)
        if short:
            print(f"diode-connected units that do not span {MOS_RANGE[0]:g} A to {MOS_RANGE[1]:g} A at every corner "
                  f"and temperature within vgs {VGS_TOP:g} V:")
            for line in short:
                print(f"  {line}")
        failed += failures(found)
    if failed:
        for line in failed:
            print(f"error: {line}", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    for name in sorted(written):
        shutil.copy(staged / name, args.out / name)
    total = sum((args.out / name).stat().st_size for name in written)
    print(f"{', '.join(sorted(written))} written to {args.out} ({total / 1e6:.2f} MB) "
          f"in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
