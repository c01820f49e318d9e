import math
from bisect import bisect_right
from collections import namedtuple
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from ..sizing import equations

FOLDER = Path(__file__).parent / "sky130A"
FIRST_LINE = "# written by modalvref/tables/sweep.py from the sky130A models under $PDK_ROOT; do not edit"
MISMATCH_FIRST_LINE = "# written by modalvref/tables/mismatch.py from the sky130A models under $PDK_ROOT; do not edit"

BOLTZMANN = float(equations.BOLTZMANN)
CHARGE = float(equations.CHARGE)
KELVIN = 273.15
LN10 = math.log(10)

MosKey = namedtuple("MosKey", "device w l stack")
PnpKey = namedtuple("PnpKey", "device")

MOS_COLUMNS = ("w", "l", "stack", "corner", "temp", "vds", "vgs0", "log10_id")
NOISE_COLUMNS = ("device", "w", "l", "stack", "corner", "temp", "current",
                 "gm", "gamma", "flicker_10hz", "flicker_100hz", "flicker_1khz")
PNP_COLUMNS = ("device", "corner", "temp", "vbe0", "log10_ie")
PNP_NOISE_COLUMNS = ("device", "corner", "temp", "current",
                     "gd", "shot", "flicker_10hz", "flicker_100hz", "flicker_1khz")
BODY_COLUMNS = ("device", "w", "l", "corner", "temp", "current", "shift")
MISMATCH_COLUMNS = ("device", "w", "l", "stack", "seed", "samples", "mean", "sigma")
NOISE_NAMES = NOISE_COLUMNS[7:]
PNP_NOISE_NAMES = PNP_NOISE_COLUMNS[4:]
FREQUENCIES = ("10", "100", "1000")

# the diode-connected table samples the diagonal vds = vgs this finely, because near vds = 0 the current
# goes as 1 - exp(-vds / Vt), and a 5 mV step already puts 0.07 mV of error in the lowest interval
DIODE_STEP = 0.0025


class TableError(ValueError):
    pass


def thermal_voltage(temp):
    return BOLTZMANN * (temp + KELVIN) / CHARGE


SCALARS = (int, float, str, np.integer, np.floating)


def _each(function, *args):
    """function of scalars, taken element by element when an argument is an array"""
    if all(isinstance(arg, SCALARS) for arg in args):
        return function(*args)
    arrays = np.broadcast_arrays(*[np.asarray(arg, dtype=object) for arg in args])
    results = [function(*values) for values in zip(*[array.ravel() for array in arrays])]
    shape = arrays[0].shape
    if results and isinstance(results[0], dict):
        return {name: np.reshape([result[name] for result in results], shape) for name in results[0]}
    return np.reshape(np.array(results, dtype=float), shape)


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{where}: {text.strip()!r} is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{where}: {text.strip()!r} is not a finite number")
    return value


def _value(value, what, where, signed=False):
    """value as a float that is positive, or finite where signed; where is called only to name a fault"""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise TableError(f"{where()}: {what} {value!r} is not a number") from None
    if signed and not math.isfinite(number):
        raise TableError(f"{where()}: {what} {value!r} is not a finite number")
    if not (signed or number > 0):
        raise TableError(f"{where()}: {what} {value!r} is not a positive number")
    return number


class Axis:
    """cubic-spline weights of fixed nodes, so that a table is interpolated along the axis by a dot product"""

    def __init__(self, name, nodes, unit, log=False):
        self.name, self.unit, self.log = name, unit, log
        self.nodes = [float(node) for node in nodes]
        self.size = len(self.nodes)
        self.low, self.high = self.nodes[0], self.nodes[-1]
        self._places = [math.log(node) for node in self.nodes] if log else self.nodes
        if self.size > 1:
            self._coefficients = CubicSpline(self._places, np.eye(self.size)).c
        self.weights = lru_cache(maxsize=4096)(self._weights)

    def check(self, value, where):
        """value as a float inside the axis; where is called only to name a fault"""
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise TableError(f"{where()}: {self.name} {value!r} is not a number") from None
        if not self.low <= number <= self.high:
            raise TableError(f"{where()}: {self.name} {value!r}{self.unit} is outside the table "
                             f"({self.low:g}{self.unit} to {self.high:g}{self.unit})")
        return number

    def _weights(self, value):
        """weights of the nodes at value, their derivatives in value, and the one node that value sits on"""
        if self.size == 1:
            return np.ones(1), np.zeros(1), 0
        place = math.log(value) if self.log else value
        index = min(max(bisect_right(self._places, place) - 1, 0), self.size - 2)
        step = place - self._places[index]
        c = self._coefficients[:, index, :]
        slopes = (3 * c[0] * step + 2 * c[1]) * step + c[2]
        if self.log:
            slopes = slopes / value
        node = index if step == 0 else index + 1 if place == self._places[index + 1] else None
        if node is None:
            return ((c[0] * step + c[1]) * step + c[2]) * step + c[3], slopes, None
        weights = np.zeros(self.size)
        weights[node] = 1.0
        return weights, slopes, node


def _solve(poly, target, step):
    """x in [0, step] with poly(x) = target, for poly rising through target on that interval"""
    a, b, c, d = poly
    low, high = 0.0, step
    top = ((a * step + b) * step + c) * step + d
    x = step * (target - d) / (top - d) if top > d else 0.5 * step
    for _ in range(50):
        if not low <= x <= high:
            x = 0.5 * (low + high)
        value = ((a * x + b) * x + c) * x + d - target
        if value < 0:
            low = x
        else:
            high = x
        if abs(value) < 1e-13 or high - low < 1e-13:
            break
        slope = (3 * a * x + 2 * b) * x + c
        x = x - value / slope if slope > 0 else 0.5 * (low + high)
    return x


class Sweep:
    """log10 of a current on a uniform voltage grid at every temperature and, for MOS, every vds;
    along the voltage it is a cubic spline, along temperature and vds the spline weights of Axis"""

    def __init__(self, name, corner, temps, vds, start, step, values):
        self.name, self.corner, self.temps, self.vds = name, corner, temps, vds
        self.start, self.step, self.values = start, step, values
        self.size = values.shape[-1]
        self.stop = start + step * (self.size - 1)
        spline = CubicSpline(np.arange(self.size) * step, values, axis=-1)
        # (temperature, [vds,] interval, power) with the highest power first
        self.coefficients = np.moveaxis(spline.c, (0, 1), (-1, -2))
        self._flat = self.values.reshape(temps.size, -1)
        self._temp = lru_cache(maxsize=256)(self._at_temp)

    def where(self, temp, vds=None):
        text = f"{self.name} at {self.corner}, {temp:g} C"
        return text if vds is None else f"{text}, vds {vds:g} V"

    def _at_temp(self, temp):
        weights, _, node = self.temps.weights(temp)
        if node is not None:
            return self.values[node], weights, node
        return (weights @ self._flat).reshape(self.values.shape[1:]), weights, node

    def _poly(self, index, state, vds_weights):
        """spline coefficients of one interval at the temperature and vds weights"""
        _, weights, node = state
        block = self.coefficients[..., index, :]
        block = block[node] if node is not None else (weights @ block.reshape(len(weights), -1)).reshape(block.shape[1:])
        return block if vds_weights is None else vds_weights @ block

    def _column(self, temp, vds):
        state = self._temp(temp)
        if vds is None:
            return state[0], state, None, None
        weights, slopes, node = self.vds.weights(vds)
        column = state[0][node] if node is not None else weights @ state[0]
        return column, state, weights, slopes

    def _evaluate(self, index, x, state, weights, slopes):
        a, b, c, d = self._poly(index, state, weights).tolist()
        value, derivative = ((a * x + b) * x + c) * x + d, (3 * a * x + 2 * b) * x + c
        if slopes is None:
            return value, derivative, None
        a, b, c, d = self._poly(index, state, slopes).tolist()
        return value, derivative, ((a * x + b) * x + c) * x + d

    def log_current(self, voltage, temp, vds=None, what="voltage"):
        """log10 of the current at voltage, its derivative in voltage and, for MOS, its derivative in vds"""
        if not self.start - 1e-9 <= voltage <= self.stop + 1e-9:
            raise TableError(f"{self.where(temp, vds)}: {what} {voltage:g} V is outside the table "
                             f"({self.start:g} V to {self.stop:g} V)")
        index = min(max(int((voltage - self.start) // self.step), 0), self.size - 2)
        _, state, weights, slopes = self._column(temp, vds)
        return self._evaluate(index, voltage - self.start - index * self.step, state, weights, slopes)

    def solve(self, current, temp, vds=None, what="current"):
        """voltage at which the current flows, with the derivatives of log10 of the current there"""
        target = math.log10(current)
        column, state, weights, slopes = self._column(temp, vds)
        if not column[0] <= target <= column[-1]:
            side = "below" if target < column[0] else "above"
            raise TableError(f"{self.where(temp, vds)}: {what} {current:.4g} A is {side} the table "
                             f"({10 ** column[0]:.4g} A to {10 ** column[-1]:.4g} A)")
        index = min(max(int(np.searchsorted(column, target)) - 1, 0), self.size - 2)
        x = _solve(self._poly(index, state, weights).tolist(), target, self.step)
        _, derivative, vds_derivative = self._evaluate(index, x, state, weights, slopes)
        return self.start + index * self.step + x, derivative, vds_derivative

    def diagonal(self, voltages):
        """log10 of the current with vds = vgs at voltages inside both ranges, one row per grid temperature"""
        voltages = np.asarray(voltages, dtype=float)
        index = np.clip(((voltages - self.start) // self.step).astype(int), 0, self.size - 2)
        x = voltages - self.start - index * self.step
        a, b, c, d = np.moveaxis(self.coefficients[:, :, index, :], -1, 0)
        rows = ((a * x + b) * x + c) * x + d
        weights = np.array([self.vds.weights(min(max(float(voltage), self.vds.low), self.vds.high))[0]
                            for voltage in voltages])
        return np.einsum("gd,tdg->tg", weights, rows)

    def forward(self, voltages, temp, vds=None):
        """log10 of the current and its derivative at many voltages inside the table"""
        voltages = np.asarray(voltages, dtype=float)
        _, state, weights, _ = self._column(temp, vds)
        index = np.clip(((voltages - self.start) // self.step).astype(int), 0, self.size - 2)
        x = voltages - self.start - index * self.step
        polys = np.array([self._poly(interval, state, weights) for interval in range(self.size - 1)])
        a, b, c, d = polys[index].T
        return ((a * x + b) * x + c) * x + d, (3 * a * x + 2 * b) * x + c


class Corner:
    """the interpolation arrays of one unit at one corner, built on first use"""

    def __init__(self, unit, corner):
        kit = unit.kit
        if isinstance(unit, Mos):
            start, step, values = kit.mos_tables[unit.key, corner]
            self.sweep = Sweep(unit.name, corner, kit.temps, kit.vds, start, step, values)
            self.diode = self._diode()
            self.noise = np.log(kit.noise_tables[unit.key, corner][1])
            self.currents = Axis("current", kit.levels(unit.key, corner), " A", log=True)
        else:
            start, step, values = kit.pnp_tables[unit.key, corner]
            self.sweep = Sweep(unit.name, corner, kit.temps, None, start, step, values)
            self.noise = np.log(kit.pnp_noise_tables[unit.key, corner])
            self.currents = Axis("current", kit.currents, " A", log=True)

    def _diode(self):
        """log10 of the current with vds = vgs, in steps of DIODE_STEP over the vgs range inside the vds range"""
        sweep = self.sweep
        first = math.ceil(max(sweep.start, sweep.vds.low) / DIODE_STEP - 1e-6) * DIODE_STEP
        size = math.floor((min(sweep.stop, sweep.vds.high) - first) / DIODE_STEP + 1e-6) + 1
        if size < 4:
            raise TableError(f"{sweep.name} at {sweep.corner}: too few vgs points inside the vds range")
        voltages = np.round(first + DIODE_STEP * np.arange(size), 9)
        values = sweep.diagonal(voltages)
        if np.any(np.diff(values, axis=-1) <= 0):
            raise TableError(f"{sweep.name} at {sweep.corner}: the diode-connected current does not rise with vgs")
        return Sweep(f"{sweep.name}, diode-connected", sweep.corner, sweep.temps, None,
                     float(voltages[0]), DIODE_STEP, values)


class Unit:
    def __init__(self, kit, key):
        self.kit, self.key = kit, key
        self._corners = {}

    def __repr__(self):
        return f"<{type(self).__name__} {self.name}>"

    def _at(self, corner, temp):
        table = self._corners.get(corner)
        if table is None:
            if corner not in self.kit.corners:
                raise TableError(f"{self.name}: corner {corner!r} is not tabulated ({', '.join(self.kit.corners)})")
            table = self._corners[corner] = Corner(self, corner)
        return table, self.kit.temps.check(temp, lambda: f"{self.name} at {corner}")

    def noise(self, current, corner, temp):
        return _each(self._noise, current, corner, temp)

    def _noise(self, current, corner, temp):
        table, temp = self._at(corner, temp)
        where = lambda: f"{self.name} noise at {corner}, {temp:g} C"  # noqa: E731
        current = table.currents.check(_value(current, "current", where), where)
        weights = self.kit.temps.weights(temp)[0]
        logs = np.einsum("t,i,tin->n", weights, table.currents.weights(current)[0], table.noise)
        return dict(zip(self.noise_names, np.exp(logs).tolist()))


class Mos(Unit):
    """one tabulated MOS unit; every voltage, current and conductance is a magnitude"""

    noise_names = NOISE_NAMES

    def __init__(self, kit, key):
        super().__init__(kit, key)
        self.name = f"{key.device} w={key.w:g} l={key.l:g} stack={key.stack}"

    def _point(self, value, what, vds, corner, temp, signed=False):
        table, temp = self._at(corner, temp)
        sweep = table.sweep
        vds = sweep.vds.check(vds, lambda: sweep.where(temp))
        return sweep, _value(value, what, lambda: sweep.where(temp, vds), signed), vds, temp

    def current(self, vgs, vds, corner, temp):
        return _each(self._current, vgs, vds, corner, temp)

    def _current(self, vgs, vds, corner, temp):
        sweep, vgs, vds, temp = self._point(vgs, "vgs", vds, corner, temp, signed=True)
        return 10 ** sweep.log_current(vgs, temp, vds, "vgs")[0]

    def vgs(self, current, vds, corner, temp):
        return _each(self._vgs, current, vds, corner, temp)

    def _vgs(self, current, vds, corner, temp):
        sweep, current, vds, temp = self._point(current, "current", vds, corner, temp)
        return sweep.solve(current, temp, vds)[0]

    def gm(self, current, vds, corner, temp):
        return _each(self._gm, current, vds, corner, temp)

    def _gm(self, current, vds, corner, temp):
        sweep, current, vds, temp = self._point(current, "current", vds, corner, temp)
        return current * LN10 * sweep.solve(current, temp, vds)[1]

    def gds(self, current, vds, corner, temp):
        return _each(self._gds, current, vds, corner, temp)

    def _gds(self, current, vds, corner, temp):
        sweep, current, vds, temp = self._point(current, "current", vds, corner, temp)
        return current * LN10 * sweep.solve(current, temp, vds)[2]

    def diode(self, current, corner, temp):
        return _each(self._diode, current, corner, temp)

    def _diode(self, current, corner, temp):
        table, temp = self._at(corner, temp)
        current = _value(current, "current", lambda: table.diode.where(temp))
        return table.diode.solve(current, temp)[0]

    def _diode_gm(self, current, corner, temp):
        table, temp = self._at(corner, temp)
        current = _value(current, "current", lambda: table.diode.where(temp))
        vgs = table.diode.solve(current, temp)[0]
        _, derivative, _ = table.sweep.log_current(vgs, temp, min(max(vgs, table.sweep.vds.low), table.sweep.vds.high))
        return current * LN10 * derivative, current, temp

    def slope(self, current, corner, temp):
        return _each(self._slope, current, corner, temp)

    def _slope(self, current, corner, temp):
        gm, current, temp = self._diode_gm(current, corner, temp)
        return current / (gm * thermal_voltage(temp))

    def vdsat(self, current, corner, temp):
        return _each(self._vdsat, current, corner, temp)

    def _vdsat(self, current, corner, temp):
        gm, current, _ = self._diode_gm(current, corner, temp)
        return 2 * current / gm


class Pnp(Unit):
    """one tabulated PNP unit with base and collector at ground; the current is the emitter current"""

    noise_names = PNP_NOISE_NAMES

    def __init__(self, kit, key):
        super().__init__(kit, key)
        self.name = key.device

    def vbe(self, current, corner, temp):
        return _each(self._vbe, current, corner, temp)

    def _vbe(self, current, corner, temp):
        table, temp = self._at(corner, temp)
        current = _value(current, "current", lambda: table.sweep.where(temp))
        return table.sweep.solve(current, temp)[0]

    def current(self, vbe, corner, temp):
        return _each(self._current, vbe, corner, temp)

    def _current(self, vbe, corner, temp):
        table, temp = self._at(corner, temp)
        vbe = _value(vbe, "vbe", lambda: table.sweep.where(temp))
        return 10 ** table.sweep.log_current(vbe, temp, None, "vbe")[0]



class Body:
    """the shift of vgs at a fixed drain current of one nfet unit whose source sits vsb above its body"""

    def __init__(self, kit, key, values, currents, vsb):
        self.kit, self.key, self.values = kit, key, values
        self.currents, self.vsb = currents, vsb
        self.name = f"{key.device} w={key.w:g} l={key.l:g} body effect"

    def shift(self, vsb, current, corner, temp):
        """shift in V and its derivative in vsb, the ratio gmb / gm, at one unit's drain current"""
        where = lambda: f"{self.name} at {corner}, {temp:g} C"  # noqa: E731
        if (self.key, corner) not in self.values:
            raise TableError(f"{self.name}: corner {corner!r} is not tabulated ({', '.join(self.kit.corners)})")
        temp = self.kit.temps.check(temp, where)
        current = self.currents.check(_value(current, "current", where), where)
        vsb = self.vsb.check(vsb, where)
        values = self.values[self.key, corner]
        temps, currents = self.kit.temps.weights(temp)[0], self.currents.weights(current)[0]
        weights, slopes, _ = self.vsb.weights(vsb)
        return (float(np.einsum("t,i,v,tiv->", temps, currents, weights, values)),
                float(np.einsum("t,i,v,tiv->", temps, currents, slopes, values)))


class Table:
    """one table file, read and split into its grid lines and data rows"""

    GRID = ("corners", "temps", "vds", "vgs_step", "vbe_step", "currents", "frequencies", "vsb")

    def __init__(self, folder, name, columns, first_line=FIRST_LINE):
        self.path = Path(folder) / name
        if not self.path.is_file():
            raise TableError(f"no table {name} in {folder}")
        lines = self.path.read_text().splitlines()
        if not lines or lines[0] != first_line:
            raise TableError(f"{self.path}:1: the first line is not that of {first_line.split()[3]}")
        self.grid, self.rows, heading = {}, [], False
        for number, line in enumerate(lines[1:], 2):
            if line.startswith("#"):
                words = line[1:].split()
                if words and words[0] in self.GRID:
                    self.grid[words[0]] = words[1:]
            elif not heading:
                if tuple(line.split(",")) != columns:
                    raise TableError(f"{self.path}:{number}: columns {line!r}, expected {','.join(columns)}")
                heading = True
            else:
                self.rows.append((number, line.split(",")))
        if not heading:
            raise TableError(f"{self.path}: no column line")

    def where(self, number):
        return f"{self.path}:{number}"

    def words(self, key):
        if not self.grid.get(key):
            raise TableError(f"{self.path}: no '# {key}' grid line")
        return self.grid[key]

    def numbers(self, key):
        values = [_number(word, f"{self.path}: {key}") for word in self.words(key)]
        if any(later <= earlier for earlier, later in zip(values, values[1:])):
            raise TableError(f"{self.path}: the {key} grid does not rise")
        return values

    def fields(self, number, fields, size, exact=True):
        if len(fields) < size or (exact and len(fields) != size):
            raise TableError(f"{self.where(number)}: {len(fields)} fields, expected {size}{'' if exact else ' or more'}")
        if any(not field.strip() for field in fields):
            raise TableError(f"{self.where(number)}: empty field")
        return fields


class Kit:
    """the device tables of one folder: noise.csv lists the MOS units, each kit device has its own sweep file,
    and pnp_noise.csv holds the noise of the PNP units of pnp.csv"""

    def __init__(self, folder):
        self.folder = Path(folder)
        if not self.folder.is_dir():
            raise TableError(f"no table folder {self.folder}")
        noise = Table(self.folder, "noise.csv", NOISE_COLUMNS)
        pnp = Table(self.folder, "pnp.csv", PNP_COLUMNS)
        pnp_noise = Table(self.folder, "pnp_noise.csv", PNP_NOISE_COLUMNS)
        self.corners = tuple(noise.words("corners"))
        self.temps = Axis("temperature", noise.numbers("temps"), " C")
        self.currents = noise.numbers("currents")
        if tuple(noise.words("frequencies")) != FREQUENCIES:
            raise TableError(f"{noise.path}: flicker frequencies {' '.join(noise.words('frequencies'))}, "
                             f"expected {' '.join(FREQUENCIES)}")
        self.noise_tables = self._noise(noise)

        self.mos_tables, self.vds = {}, None
        for device in dict.fromkeys(key.device for key, _ in self.noise_tables):
            table = Table(self.folder, f"{device}.csv", MOS_COLUMNS)
            self._same_grid(table, noise)
            vds = Axis("vds", table.numbers("vds"), " V", log=True)
            if self.vds is not None and vds.nodes != self.vds.nodes:
                raise TableError(f"{table.path}: the vds grid differs from the other MOS tables")
            self.vds = vds
            self.mos_tables.update(self._sweeps(table, device))
        if set(self.mos_tables) != set(self.noise_tables):
            key, corner = sorted(set(self.mos_tables) ^ set(self.noise_tables))[0]
            raise TableError(f"{self.folder}: {key.device} w={key.w:g} l={key.l:g} stack={key.stack} at {corner} "
                             f"is in only one of noise.csv and {key.device}.csv")

        self._same_grid(pnp, noise)
        self.pnp_tables = self._sweeps(pnp, None)

        self._same_grid(pnp_noise, noise)
        if pnp_noise.numbers("currents") != self.currents or tuple(pnp_noise.words("frequencies")) != FREQUENCIES:
            raise TableError(f"{pnp_noise.path}: currents or flicker frequencies differ from {noise.path.name}")
        self.pnp_noise_tables = self._pnp_noise(pnp_noise)
        if set(self.pnp_noise_tables) != set(self.pnp_tables):
            key, corner = sorted(set(self.pnp_tables) ^ set(self.pnp_noise_tables))[0]
            raise TableError(f"{self.folder}: {key.device} at {corner} is in only one of pnp.csv and pnp_noise.csv")
        self._units = {}
        self._body = None
        self._mismatch = None

    def _same_grid(self, table, noise):
        if tuple(table.words("corners")) != self.corners or table.numbers("temps") != self.temps.nodes:
            raise TableError(f"{table.path}: corners or temperatures differ from {noise.path.name}")

    def _corner_temp(self, table, number, corner, temp):
        if corner not in self.corners:
            raise TableError(f"{table.where(number)}: corner {corner!r} is not on the grid")
        temp = _number(temp, table.where(number))
        if temp not in self.temps.nodes:
            raise TableError(f"{table.where(number)}: temperature {temp:g} C is not on the grid")
        return self.temps.nodes.index(temp)

    def _mos_key(self, table, number, device, fields):
        where = table.where(number)
        stack = _number(fields[2], where)
        if stack < 1 or stack != int(stack):
            raise TableError(f"{where}: stack {fields[2]!r} is not a whole number")
        return MosKey(device, _number(fields[0], where), _number(fields[1], where), int(stack))

    def _sweeps(self, table, device):
        """{(key, corner): (first voltage, step, values)} of a MOS table (device given) or of pnp.csv"""
        step = _number(table.words("vbe_step" if device is None else "vgs_step")[0], f"{table.path}: step")
        fixed = 4 if device is None else 7
        shape = (self.temps.size,) if device is None else (self.temps.size, self.vds.size)
        found = {}
        for number, fields in table.rows:
            table.fields(number, fields, fixed + 4, exact=False)
            where = table.where(number)
            if device is None:
                key, corner, temp = PnpKey(fields[0]), fields[1], fields[2]
                place = (self._corner_temp(table, number, corner, temp),)
            else:
                key, corner = self._mos_key(table, number, device, fields), fields[3]
                vds = _number(fields[5], where)
                if vds not in self.vds.nodes:
                    raise TableError(f"{where}: vds {vds:g} V is not on the grid")
                place = (self._corner_temp(table, number, corner, fields[4]), self.vds.nodes.index(vds))
            start = _number(fields[fixed - 1], where)
            values = [_number(field, where) for field in fields[fixed:]]
            if any(later <= earlier for earlier, later in zip(values, values[1:])):
                raise TableError(f"{where}: the current does not rise with the voltage")
            entry = found.setdefault((key, corner), {"start": start, "size": len(values), "rows": {}})
            if start != entry["start"] or len(values) != entry["size"]:
                raise TableError(f"{where}: the voltage grid differs from the other rows of {key.device} at {corner}")
            if place in entry["rows"]:
                raise TableError(f"{where}: repeats row {entry['rows'][place][0]}")
            entry["rows"][place] = (number, values)
        tables = {}
        for (key, corner), entry in found.items():
            if len(entry["rows"]) != int(np.prod(shape)):
                raise TableError(f"{table.path}: {key.device} at {corner} has {len(entry['rows'])} rows, "
                                 f"expected {int(np.prod(shape))}")
            values = np.empty(shape + (entry["size"],))
            for place, (_, row) in entry["rows"].items():
                values[place] = row
            tables[key, corner] = (entry["start"], step, values)
        self._every_corner(table, tables)
        return tables

    def _every_corner(self, table, tables):
        for key in {key for key, _ in tables}:
            for corner in self.corners:
                if (key, corner) not in tables:
                    raise TableError(f"{table.path}: no rows of {key.device} at {corner}")

    def _noise_row(self, table, number, fields, found, key, corner):
        """one row of noise.csv or pnp_noise.csv, with the temperature and current after the key and corner"""
        where = table.where(number)
        temp = self._corner_temp(table, number, corner, fields[0])
        current = _number(fields[1], where)
        level = [index for index, value in enumerate(self.currents) if math.isclose(current, value, rel_tol=1e-6)]
        if not level:
            raise TableError(f"{where}: current {current:g} A is not on the grid")
        values = [_number(field, where) for field in fields[2:]]
        if any(value <= 0 for value in values):
            raise TableError(f"{where}: a noise value is not positive")
        rows = found.setdefault((key, corner), {})
        if (temp, level[0]) in rows:
            raise TableError(f"{where}: repeats row {rows[temp, level[0]][0]}")
        rows[temp, level[0]] = (number, values)

    def _noise(self, table):
        found = {}
        for number, fields in table.rows:
            table.fields(number, fields, len(NOISE_COLUMNS))
            key = self._mos_key(table, number, fields[0], fields[1:4])
            self._noise_row(table, number, fields[5:], found, key, fields[4])
        tables = {}
        for (key, corner), rows in found.items():
            levels = sorted({level for _, level in rows})
            if (len(levels) < 2 or levels != list(range(levels[0], levels[-1] + 1))
                    or len(rows) != self.temps.size * len(levels)):
                raise TableError(f"{table.path}: {key.device} w={key.w:g} l={key.l:g} stack={key.stack} at {corner} "
                                 f"does not have the same two or more neighbouring currents at every temperature")
            values = np.empty((self.temps.size, len(levels), len(NOISE_NAMES)))
            for (temp, level), (_, row) in rows.items():
                values[temp, level - levels[0]] = row
            tables[key, corner] = (levels[0], values)
        self._every_corner(table, tables)
        return tables

    def _pnp_noise(self, table):
        """{(key, corner): values} of pnp_noise.csv, every current of the grid at every temperature"""
        found = {}
        for number, fields in table.rows:
            table.fields(number, fields, len(PNP_NOISE_COLUMNS))
            self._noise_row(table, number, fields[2:], found, PnpKey(fields[0]), fields[1])
        tables = {}
        for (key, corner), rows in found.items():
            expected = self.temps.size * len(self.currents)
            if len(rows) != expected:
                raise TableError(f"{table.path}: {key.device} at {corner} has {len(rows)} rows, expected {expected}")
            values = np.empty((self.temps.size, len(self.currents), len(PNP_NOISE_NAMES)))
            for (temp, level), (_, row) in rows.items():
                values[temp, level] = row
            tables[key, corner] = values
        self._every_corner(table, tables)
        return tables

    def units(self):
        """every tabulated unit, MOS first"""
        return sorted({key for key, _ in self.mos_tables}) + sorted({key for key, _ in self.pnp_tables})

    def levels(self, key, corner):
        """the noise currents tabulated for the unit at the corner"""
        first, values = self.noise_tables[key, corner]
        return self.currents[first:first + values.shape[1]]

    def mos(self, device, w, l, stack=1):
        keys = {key for key, _ in self.mos_tables}
        for key in keys:
            if key.device == device and key.stack == stack and math.isclose(key.w, w) and math.isclose(key.l, l):
                if key not in self._units:
                    self._units[key] = Mos(self, key)
                return self._units[key]
        sizes = sorted(f"w={key.w:g} l={key.l:g} stack={key.stack}" for key in keys if key.device == device)
        if not sizes:
            raise TableError(f"MOS device {device!r} is not tabulated")
        raise TableError(f"{device} w={w:g} l={l:g} stack={stack} is not tabulated ({'; '.join(sizes)})")

    def body(self, device, w, l):
        """the body effect of an nfet unit, read from body.csv on first use"""
        if self._body is None:
            self._body = self._read_body()
        values, currents, vsb = self._body
        for key, _ in values:
            if key.device == device and math.isclose(key.w, w) and math.isclose(key.l, l):
                return Body(self, key, values, currents, vsb)
        raise TableError(f"{device} w={w:g} l={l:g} has no body effect in {self.folder / 'body.csv'}")

    def _read_body(self):
        """{(key, corner): shifts by temperature, current and vsb}, with vsb = 0 and no shift put first"""
        table = Table(self.folder, "body.csv", BODY_COLUMNS)
        if tuple(table.words("corners")) != self.corners or table.numbers("temps") != self.temps.nodes:
            raise TableError(f"{table.path}: corners or temperatures differ from noise.csv")
        currents = Axis("current", table.numbers("currents"), " A", log=True)
        vsb = table.numbers("vsb")
        if vsb[0] <= 0:
            raise TableError(f"{table.path}: the vsb grid must start above 0 V")
        vsb = Axis("vsb", [0.0] + vsb, " V")
        found = {}
        for number, fields in table.rows:
            table.fields(number, fields, 6 + vsb.size - 1)
            where = table.where(number)
            key = MosKey(fields[0], _number(fields[1], where), _number(fields[2], where), 1)
            temp = self._corner_temp(table, number, fields[3], fields[4])
            current = _number(fields[5], where)
            level = [index for index, value in enumerate(currents.nodes) if math.isclose(current, value, rel_tol=1e-6)]
            if not level:
                raise TableError(f"{where}: current {current:g} A is not on the grid")
            rows = found.setdefault((key, fields[3]), {})
            if (temp, level[0]) in rows:
                raise TableError(f"{where}: repeats row {rows[temp, level[0]][0]}")
            rows[temp, level[0]] = (number, [0.0] + [_number(field, where) for field in fields[6:]])
        values = {}
        for (key, corner), rows in found.items():
            if len(rows) != self.temps.size * currents.size:
                raise TableError(f"{table.path}: {key.device} w={key.w:g} l={key.l:g} at {corner} has {len(rows)} "
                                 f"rows, expected {self.temps.size * currents.size}")
            values[key, corner] = np.empty((self.temps.size, currents.size, vsb.size))
            for place, (_, row) in rows.items():
                values[key, corner][place] = row
        self._every_corner(table, values)
        if not values:
            raise TableError(f"{table.path}: no rows")
        return values, currents, vsb

    def mismatch(self, device, w, l, stack=1):
        """sigma in V of the gate offset of one MOS unit at tt and 27 C, read from mismatch.csv on first use"""
        for key, sigma in self._mismatch_table().items():
            if (isinstance(key, MosKey) and key.device == device and key.stack == stack
                    and math.isclose(key.w, w) and math.isclose(key.l, l)):
                return sigma
        raise TableError(f"{device} w={w:g} l={l:g} stack={stack} has no threshold mismatch in "
                         f"{self.folder / 'mismatch.csv'}")

    def pnp_mismatch(self, device):
        """sigma in V of the VEB of one PNP unit at a fixed emitter current, tt and 27 C"""
        sigma = self._mismatch_table().get(PnpKey(device))
        if sigma is None:
            raise TableError(f"PNP device {device!r} has no mismatch in {self.folder / 'mismatch.csv'}")
        return sigma

    def _mismatch_table(self):
        if self._mismatch is None:
            self._mismatch = read_mismatch(self.folder)
        return self._mismatch

    def pnp(self, device):
        key = PnpKey(device)
        if (key, self.corners[0]) not in self.pnp_tables:
            raise TableError(f"PNP device {device!r} is not tabulated")
        if key not in self._units:
            self._units[key] = Pnp(self, key)
        return self._units[key]


def read_mismatch(folder):
    """{key: sigma in V} of the mismatch.csv of folder; a PNP row has no size, so its w, l and stack are '-'"""
    table = Table(folder, "mismatch.csv", MISMATCH_COLUMNS, MISMATCH_FIRST_LINE)
    found = {}
    for number, fields in table.rows:
        table.fields(number, fields, len(MISMATCH_COLUMNS))
        where = table.where(number)
        pnp = "__pnp_" in fields[0]
        if pnp and fields[1:4] != ["-", "-", "-"]:
            raise TableError(f"{where}: a PNP row must have '-' for w, l and stack")
        values = [_number(field, where) for field in fields[4 if pnp else 1:]]
        if any(value <= 0 for value in values):
            raise TableError(f"{where}: a value is not positive")
        if not pnp and values[2] != int(values[2]):
            raise TableError(f"{where}: stack {fields[3]!r} is not a whole number")
        if values[-4] != int(values[-4]):
            raise TableError(f"{where}: seed {fields[4]!r} is not a whole number")
        if values[-3] != int(values[-3]) or values[-3] < 2:
            raise TableError(f"{where}: sample count {fields[5]!r} is not a whole number of 2 or more")
        key = PnpKey(fields[0]) if pnp else MosKey(fields[0], values[0], values[1], int(values[2]))
        if key in found:
            raise TableError(f"{where}: repeats row {found[key][0]}")
        found[key] = (number, values[-1] * 1e-3)
    if not found:
        raise TableError(f"{table.path}: no rows")
    return {key: sigma for key, (_, sigma) in found.items()}


_kits = {}


def load(folder=None):
    """the tables of folder (by default the committed sky130A tables), read once for every version of the files"""
    folder = Path(folder) if folder is not None else FOLDER
    if not folder.is_dir():
        raise TableError(f"no table folder {folder}")
    stamp = tuple(sorted((path.name, path.stat().st_mtime_ns, path.stat().st_size) for path in folder.glob("*.csv")))
    cached = _kits.get(folder.resolve())
    if cached is None or cached[0] != stamp:
        cached = _kits[folder.resolve()] = (stamp, Kit(folder))
    return cached[1]
