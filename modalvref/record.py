import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path


class RecordError(ValueError):
    pass


@dataclass(frozen=True)
class Ring:
    name: str
    cell: str
    kind: str
    encloses: str
    width_um: float
    net: str


@dataclass(frozen=True)
class Pnp:
    device: str
    layout: str
    reason: str
    q1: int
    q2: int
    q2_rows: tuple
    dummies: int

    @property
    def columns(self):
        return max(self.q2_rows) + 2

    @property
    def rows(self):
        return len(self.q2_rows) + 2


@dataclass(frozen=True)
class Unit:
    name: str
    device: str
    w: float
    l: float
    stack: int


@dataclass(frozen=True)
class Device:
    name: str
    unit: Unit
    count: int
    nodes: tuple = None


@dataclass(frozen=True)
class Capacitor:
    device: str
    w: float
    l: float
    count: int
    reason: str


@dataclass(frozen=True)
class Ratios:
    ai: float
    n: float
    m: float
    r: float


@dataclass(frozen=True)
class Record:
    path: Path
    kit: str
    pdk_root: Path
    pnp: Pnp
    rings: tuple
    units: dict
    devices: dict
    reason: str
    compensation: Capacitor = None

    @property
    def kit_path(self):
        return self.pdk_root / self.kit

    def count(self, name):
        return self.devices[name].count

    @property
    def startup(self):
        """names of the start-up devices, in the record's order"""
        return tuple(name for name in self.devices if is_startup(name))

    @property
    def ratios(self):
        """Ai = M4 / M3, n = M2 / M1, m = M5 / M3 and r = M8 / M1, in units"""
        count = self.count
        return Ratios(count("M4") / count("M3"), count("M2") / count("M1"),
                      count("M5") / count("M3"), count("M8") / count("M1"))


def _need(table, key, kind, where):
    if key not in table:
        raise RecordError(f"{where}: field '{key}' is missing")
    value = table[key]
    if kind is int:
        if isinstance(value, bool) or not isinstance(value, int):
            raise RecordError(f"{where}: field '{key}' must be a whole number, not {value!r}")
    elif kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise RecordError(f"{where}: field '{key}' must be a number, not {value!r}")
        value = float(value)
    elif not isinstance(value, kind):
        raise RecordError(f"{where}: field '{key}' must be a {kind.__name__}, not {value!r}")
    return value


def _pnp(table, kit_path, where="pnp"):
    device = _need(table, "device", str, where)
    layout = _need(table, "layout", str, where)
    reason = _need(table, "reason", str, where).strip()
    if not reason:
        raise RecordError(f"{where}: field 'reason' is empty")
    q1 = _need(table, "q1", int, where)
    q2 = _need(table, "q2", int, where)
    dummies = _need(table, "dummies", int, where)
    rows = _need(table, "q2_rows", list, where)
    for count in rows:
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise RecordError(f"{where}: field 'q2_rows' must hold whole numbers of 1 or more, not {count!r}")

    model = kit_path / "libs.ref" / "sky130_fd_pr" / "spice" / f"{device}.model.spice"
    if "pnp_05v5" not in device or not model.is_file():
        raise RecordError(f"{where}: field 'device' names {device!r}, which is not a pnp_05v5 device of {kit_path}")
    if layout != device.replace("__pnp_", "__rf_pnp_"):
        raise RecordError(f"{where}: field 'layout' names {layout!r}, which is not the fixed layout of {device}")

    # q1 sits alone at the centre of the middle row
    if q1 != 1:
        raise RecordError(f"{where}: field 'q1' must be 1, not {q1}")
    if len(rows) % 2 != 1:
        raise RecordError(f"{where}: field 'q2_rows' needs an odd number of rows")
    if sum(rows) != q2 + q1:
        raise RecordError(f"{where}: field 'q2_rows' holds {sum(rows)} places for {q2} Q2 units and Q1")
    width = max(rows)
    if any((width - count) % 2 for count in rows):
        raise RecordError(f"{where}: field 'q2_rows' cannot be centred in {width} columns")
    if rows[len(rows) // 2] != width or width % 2 != 1:
        raise RecordError(f"{where}: field 'q2_rows' must have its widest, odd row in the middle")
    ring = (width + 2) * (len(rows) + 2) - q1 - q2
    if dummies != ring:
        raise RecordError(f"{where}: field 'dummies' is {dummies}, the array holds {ring}")
    return Pnp(device, layout, reason, q1, q2, tuple(rows), dummies)


# what each kind of ring may enclose: a substrate tie around the PNP units or NMOS devices, a well tie around the
# PMOS devices of its well
ENCLOSES = {"ptap": ("pnp", "nfet"), "ntap": ("pfet",)}
NET = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")


def _ring(table, index):
    where = f"ring[{index}]"
    name = _need(table, "name", str, where)
    cell = _need(table, "cell", str, where)
    kind = _need(table, "kind", str, where)
    if kind not in ENCLOSES:
        raise RecordError(f"{where}: field 'kind' must be ptap or ntap, not {kind!r}")
    encloses = _need(table, "encloses", str, where)
    if encloses not in ENCLOSES[kind]:
        raise RecordError(f"{where}: field 'encloses' of a {kind} ring must be {' or '.join(ENCLOSES[kind])}, "
                          f"not {encloses!r}")
    net = _need(table, "net", str, where)
    if not NET.match(net):
        raise RecordError(f"{where}: field 'net' must name a port, not {net!r}")
    width = _need(table, "width_um", float, where)
    if not 0.3 <= width <= 5.0:
        raise RecordError(f"{where}: field 'width_um' must lie between 0.3 and 5.0, not {width}")
    return Ring(name, cell, kind, encloses, width, net)


DEVICES = ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8", "M9", "M10", "M11", "M12", "M13")

# the cascode of M6; a record without it has M6 draining into G
CASCODE = "MC6"

# the start-up path is the designers' own: S1, S2 and so on, each with its drain, gate, source and body
STARTUP = re.compile(r"^S[1-9][0-9]?$")
TERMINALS = ("drain", "gate", "source", "body")

# devices that must be built from one unit, after the architecture's device table; M8 may have a unit of its own
SHARED = (("M1", "M2"), ("M3", "M4", "M5", "M6"), ("M9", "M10", "M11", "M12", "M13"))
POLARITY = {"M1": "pfet", "M3": "nfet", "M7": "nfet", "M9": "pfet"}


def is_startup(name):
    return bool(STARTUP.match(name))


def _unit(table, name, kit_path):
    where = f"unit.{name}"
    if not isinstance(table, dict):
        raise RecordError(f"{where} must be a table")
    unknown = set(table) - {"device", "w", "l", "stack"}
    if unknown:
        raise RecordError(f"{where}: unknown field {sorted(unknown)[0]!r}")
    device = _need(table, "device", str, where)
    w = _need(table, "w", float, where)
    l = _need(table, "l", float, where)
    stack = table.get("stack", 1)
    if isinstance(stack, bool) or not isinstance(stack, int) or not 1 <= stack <= 3:
        raise RecordError(f"{where}: field 'stack' must be 1, 2 or 3, not {stack!r}")
    model = kit_path / "libs.ref" / "sky130_fd_pr" / "spice" / f"{device}.pm3.spice"
    if not device.startswith("sky130_fd_pr__") or ("fet" not in device) or not model.is_file():
        raise RecordError(f"{where}: field 'device' names {device!r}, which is not a MOS device of {kit_path}")
    if not (0.15 <= l <= 20 and 0.42 <= w <= 100):
        raise RecordError(f"{where}: W = {w} um and L = {l} um lie outside the kit's sizes")

    # a unit that no template draws could never be laid out
    from .layout.sky130a.templates import TemplateError, mos_sizes, template_of
    try:
        mos_sizes(template_of(device), w, l, stack)
    except TemplateError as error:
        raise RecordError(f"{where}: {error}") from None
    return Unit(name, device, w, l, stack)


def _devices(data, units, where):
    table = data.get("devices")
    if not isinstance(table, dict):
        raise RecordError(f"{where}: table 'devices' is missing")
    unknown = [name for name in table if name not in DEVICES and name != CASCODE and not is_startup(name)]
    if unknown:
        raise RecordError(f"{where}: devices.{sorted(unknown)[0]} is not a device of the reference")
    startup = [name for name in table if is_startup(name)]
    optional = [CASCODE] if CASCODE in table else []
    devices = {}
    for name in DEVICES + tuple(optional) + tuple(startup):
        if name not in table:
            raise RecordError(f"{where}: devices.{name} is missing")
        entry = table[name]
        if not isinstance(entry, dict):
            raise RecordError(f"devices.{name} must be a table")
        fields = {"unit", "count", "nodes"} if is_startup(name) else {"unit", "count"}
        extra = set(entry) - fields
        if extra:
            raise RecordError(f"devices.{name}: unknown field {sorted(extra)[0]!r}")
        unit = _need(entry, "unit", str, f"devices.{name}")
        if unit not in units:
            raise RecordError(f"devices.{name}: unit {unit!r} is not defined")
        count = _need(entry, "count", int, f"devices.{name}")
        if count < 1:
            raise RecordError(f"devices.{name}: field 'count' must be 1 or more, not {count}")
        nodes = None
        if is_startup(name):
            nodes = _need(entry, "nodes", list, f"devices.{name}")
            if len(nodes) != len(TERMINALS) or not all(isinstance(node, str) and node.strip() for node in nodes):
                raise RecordError(f"devices.{name}: field 'nodes' must name the {', '.join(TERMINALS)}, "
                                  f"not {nodes!r}")
            nodes = tuple(node.strip() for node in nodes)
        devices[name] = Device(name, units[unit], count, nodes)

    for group in SHARED:
        if len({devices[name].unit.name for name in group}) != 1:
            raise RecordError(f"devices {', '.join(group)} must share one unit")
    for name, polarity in POLARITY.items():
        if name not in devices:
            continue
        device = devices[name].unit.device
        if not device.startswith(f"sky130_fd_pr__{polarity}"):
            raise RecordError(f"devices.{name}: unit {devices[name].unit.name} is a {device}, not a {polarity}")
    for name in ("M1", "M8"):
        if devices[name].unit.device != "sky130_fd_pr__pfet_01v8_lvt":
            raise RecordError(f"devices.{name}: unit {devices[name].unit.name} must be a sky130_fd_pr__pfet_01v8_lvt")
    if CASCODE in devices and devices[CASCODE].unit.device != "sky130_fd_pr__nfet_01v8":
        raise RecordError(f"devices.{CASCODE}: unit {devices[CASCODE].unit.name} must be a sky130_fd_pr__nfet_01v8")

    # whole-unit mirror: M9 : M10 : M11 : M12 = 1 : (1 + Ai) : 11 : 10, M13 = 2, M6 = M3
    count = {name: device.count for name, device in devices.items()}
    if count["M6"] != count["M3"]:
        raise RecordError(f"devices.M6 has {count['M6']} units, M3 has {count['M3']}; M9 must carry I")
    checks = (("M10", count["M9"] * (count["M3"] + count["M4"]), count["M3"], "1 + Ai"),
              ("M11", 11 * count["M9"], 1, "11"), ("M12", 10 * count["M9"], 1, "10"), ("M13", 2 * count["M9"], 1, "2"))
    for name, numerator, denominator, ratio in checks:
        if count[name] * denominator != numerator:
            raise RecordError(f"devices.{name} has {count[name]} units, which is not {ratio} times M9 in whole units")
    if not count["M4"] < count["M3"]:
        raise RecordError("devices.M4 must have fewer units than M3 (Ai < 1)")
    if not count["M5"] < 10 * count["M3"]:
        raise RecordError("devices.M5 must have fewer than ten times the units of M3, so M7 carries current")
    return devices


# CC, the follower's compensation from X to VREF, in units of the kit's MIM capacitor; a unit stays within the
# 2 um to 30 um square that Magic's device generator draws
MIM = "sky130_fd_pr__cap_mim_m3_1"
MIM_SIDE_UM = (2.0, 30.0)
MIM_UNITS = 16


def _compensation(table, kit_path, where="compensation"):
    if not isinstance(table, dict):
        raise RecordError(f"{where} must be a table")
    unknown = set(table) - {"device", "w", "l", "count", "reason"}
    if unknown:
        raise RecordError(f"{where}: unknown field {sorted(unknown)[0]!r}")
    device = _need(table, "device", str, where)
    model = kit_path / "libs.ref" / "sky130_fd_pr" / "spice" / f"{device}.model.spice"
    if device != MIM or not model.is_file():
        raise RecordError(f"{where}: field 'device' names {device!r}, which is not the MIM capacitor {MIM} "
                          f"of {kit_path}")
    w = _need(table, "w", float, where)
    l = _need(table, "l", float, where)
    low, high = MIM_SIDE_UM
    if not (low <= w <= high and low <= l <= high):
        raise RecordError(f"{where}: W = {w} um and L = {l} um lie outside the {low:g} um to {high:g} um of a unit")
    count = _need(table, "count", int, where)
    if not 1 <= count <= MIM_UNITS:
        raise RecordError(f"{where}: field 'count' must lie between 1 and {MIM_UNITS}, not {count}")
    reason = _need(table, "reason", str, where).strip()
    if not reason:
        raise RecordError(f"{where}: field 'reason' is empty")
    return Capacitor(device, w, l, count, reason)


def load(path, pdk_root=None):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such sizing record")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{path}: {error}") from None

    pdk_root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    kit = _need(data, "kit", str, str(path))
    if not (pdk_root / kit / "libs.ref" / "sky130_fd_pr").is_dir():
        raise RecordError(f"{path}: field 'kit' names {kit!r}, which is not under {pdk_root}")
    if "pnp" not in data or not isinstance(data["pnp"], dict):
        raise RecordError(f"{path}: table 'pnp' is missing")
    pnp = _pnp(data["pnp"], pdk_root / kit)
    rings = tuple(_ring(table, index) for index, table in enumerate(data.get("ring", [])))
    if not rings:
        raise RecordError(f"{path}: no [[ring]] is given")
    names = [ring.name for ring in rings]
    if len(set(names)) != len(names):
        raise RecordError(f"{path}: ring {next(name for name in names if names.count(name) > 1)!r} is given twice")
    tables = data.get("unit")
    if not isinstance(tables, dict) or not tables:
        raise RecordError(f"{path}: no [unit.NAME] is given")
    units = {name: _unit(table, name, pdk_root / kit) for name, table in tables.items()}
    devices = _devices(data, units, str(path))
    core = data.get("core")
    if not isinstance(core, dict):
        raise RecordError(f"{path}: table 'core' is missing")
    reason = _need(core, "reason", str, "core").strip()
    if not reason:
        raise RecordError("core: field 'reason' is empty")
    compensation = None
    if "compensation" in data:
        compensation = _compensation(data["compensation"], pdk_root / kit)
    return Record(path, kit, pdk_root, pnp, rings, units, devices, reason, compensation)


def load_text(path, text, pdk_root=None):
    """the record that text would give if written over path, loaded from a staged copy beside it"""
    staged = Path(path).with_suffix(".staged.toml")
    staged.write_text(text)
    try:
        return load(staged, pdk_root)
    finally:
        staged.unlink(missing_ok=True)
