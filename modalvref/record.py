import os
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
class Record:
    path: Path
    kit: str
    pdk_root: Path
    pnp: Pnp
    rings: tuple

    @property
    def kit_path(self):
        return self.pdk_root / self.kit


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


def _ring(table, index):
    where = f"ring[{index}]"
    name = _need(table, "name", str, where)
    cell = _need(table, "cell", str, where)
    kind = _need(table, "kind", str, where)
    if kind not in ("ptap", "ntap"):
        raise RecordError(f"{where}: field 'kind' must be ptap or ntap, not {kind!r}")
    encloses = _need(table, "encloses", str, where)
    if encloses != "pnp":
        raise RecordError(f"{where}: field 'encloses' must be pnp, not {encloses!r}")
    width = _need(table, "width_um", float, where)
    if not 0.3 <= width <= 5.0:
        raise RecordError(f"{where}: field 'width_um' must lie between 0.3 and 5.0, not {width}")
    return Ring(name, cell, kind, encloses, width)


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
    return Record(path, kit, pdk_root, pnp, rings)
