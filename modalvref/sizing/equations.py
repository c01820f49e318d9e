import numpy as np
import sympy as sp

# SI 2019 defining values, exact
BOLTZMANN = sp.Rational("1.380649e-23")
CHARGE = sp.Rational("1.602176634e-19")

MARGIN_TARGET = 0.050

# a difference of node voltages that sits on the target must not fail on float rounding
_ROUNDING = 1e-9

# symbols
T = sp.Symbol("T", positive=True)
Vt = sp.Symbol("V_t", positive=True)
k = sp.Symbol("k", positive=True)
I = sp.Symbol("I", positive=True)
Ai = sp.Symbol("A_i", positive=True)
n = sp.Symbol("n", positive=True)
m = sp.Symbol("m", positive=True)
r = sp.Symbol("r", positive=True)
Vptat = sp.Symbol("V_ptat", positive=True)
Vbe2 = sp.Symbol("V_BE2", positive=True)
area_ratio = sp.Symbol("area_ratio", positive=True)
current_ratio = sp.Symbol("current_ratio", positive=True)
density_ratio = sp.Symbol("J1/J2", positive=True)
ns = sp.Symbol("n_s", positive=True)

# ptat voltage, eq. (3)
thermal_voltage = BOLTZMANN * T / CHARGE
ptat = Vt * sp.log(area_ratio * current_ratio)

# conveyor, eq. (6)
alpha = 1 - sp.sqrt(Ai / n)
keff = k / alpha**2
primary_current = keff * Vptat**2

# gain and output, eq. (7) and (8)
gain = (sp.sqrt(m / r) - sp.sqrt(Ai / n)) / alpha
gain_printed = (sp.sqrt(m / r) - 1 / sp.sqrt(n)) / alpha
vref = Vbe2 + gain * Vptat

# nic stability, eq. (9) to (12); Q1 carries 10 I, Q2 carries I, M2 carries Ai I at n k
rd1 = Vt / (10 * I)
rin1 = 1 / (2 * sp.sqrt(k * I))
rd2 = Vt / I
rin2 = 1 / (2 * sp.sqrt(n * k * Ai * I))
r1 = rd1 + rin1
r2 = rd2 + rin2
nic_excess = r1 - Ai * r2
nic_current_bound = 4 * k * Vt**2 * (Ai - sp.Rational(1, 10))**2 / alpha**2
nic_ptat_bound = 2 * (Ai - sp.Rational(1, 10)) * Vt

# weak-inversion screen
weak_inversion = sp.log(density_ratio) - ns * sp.log(n / Ai)

# outer loop, section V
gn = 2 * sp.sqrt(k * I)
gd = 10 * I / Vt
beta = gn / (gn + gd)
loop_gain = 11 * beta

# The paper sets gn = gd at I = 4 k Vt^2 with gd of a diode at I, but evaluates
# its example with Q1 at 10 I. Q1 carries 10 I in this circuit, so gd = 10 I / Vt
# is used here, which puts gn = gd at 4 k Vt^2 / 100. The paper's 4 k Vt^2 is
# then the current where the loop gain 11 beta falls through 1.
equal_conductance_current = 4 * k * Vt**2 / 100
unity_loop_current = 4 * k * Vt**2

EXPRESSIONS = {
    "Vt": thermal_voltage,
    "Vptat": ptat,
    "alpha": alpha,
    "keff": keff,
    "I": primary_current,
    "A": gain,
    "A (printed eq. 7)": gain_printed,
    "VREF": vref,
    "r1": r1,
    "r2": r2,
    "NIC bound on I": nic_current_bound,
    "NIC bound on Vptat": nic_ptat_bound,
    "weak-inversion margin": weak_inversion,
    "gn": gn,
    "gd": gd,
    "beta": beta,
    "loop gain": loop_gain,
    "I at gn = gd": equal_conductance_current,
    "I at loop gain 1": unity_loop_current,
}


def listing():
    return [f"{name} = {expression}" for name, expression in EXPRESSIONS.items()]


def _numeric(expression, *symbols):
    return sp.lambdify(symbols, expression, "numpy")


_thermal_voltage = _numeric(thermal_voltage, T)
_ptat = _numeric(ptat, Vt, area_ratio, current_ratio)
_alpha = _numeric(alpha, Ai, n)
_keff = _numeric(keff, k, Ai, n)
_current = _numeric(primary_current, k, Ai, n, Vptat)
_gain = _numeric(gain, m, r, Ai, n)
_gain_printed = _numeric(gain_printed, m, r, Ai, n)
_vref = _numeric(vref, Vbe2, Vptat, m, r, Ai, n)
_nic_excess = _numeric(nic_excess, I, k, Ai, n, Vt)
_nic_current_bound = _numeric(nic_current_bound, k, Ai, n, Vt)
_nic_ptat_bound = _numeric(nic_ptat_bound, Ai, Vt)
_weak_inversion = _numeric(weak_inversion, ns, n, Ai, density_ratio)
_gn = _numeric(gn, k, I)
_gd = _numeric(gd, I, Vt)
_beta = _numeric(beta, I, k, Vt)
_loop_gain = _numeric(loop_gain, I, k, Vt)
_equal_conductance_current = _numeric(equal_conductance_current, k, Vt)
_unity_loop_current = _numeric(unity_loop_current, k, Vt)


# input checks
def _finite(name, value):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} = {value!r} is not a number") from None
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} = {value!r} is not a finite number")
    return array


def _positive(name, value):
    array = _finite(name, value)
    if np.any(array <= 0):
        raise ValueError(f"{name} = {value!r} must be positive")
    return array


def _not_negative(name, value):
    array = _finite(name, value)
    if np.any(array < 0):
        raise ValueError(f"{name} = {value!r} must not be negative")
    return array


def _ratios(ai, n):
    ai = _positive("Ai", ai)
    n = _positive("n", n)
    if np.any(ai >= n):
        raise ValueError(f"Ai = {ai} must be below n = {n}, or alpha is not positive")
    return ai, n


def _result(value):
    value = np.asarray(value, dtype=float)
    return float(value) if value.ndim == 0 else value


# ptat voltage and conveyor
def thermal(temperature):
    return _result(_thermal_voltage(_positive("temperature (K)", temperature)))


def ptat_voltage(temperature, area=10, current_ratio=10):
    area = _positive("area ratio", area)
    current_ratio = _positive("current ratio", current_ratio)
    if np.any(area * current_ratio <= 1):
        raise ValueError(f"density ratio {area * current_ratio} gives no PTAT voltage")
    return _result(_ptat(thermal(temperature), area, current_ratio))


def conveyor_alpha(ai, n):
    return _result(_alpha(*_ratios(ai, n)))


def effective_k(k, ai, n):
    return _result(_keff(_positive("k", k), *_ratios(ai, n)))


def core_current(k, ai, n, vptat):
    return _result(_current(_positive("k", k), *_ratios(ai, n), _positive("Vptat", vptat)))


# gain and output
def _gain_inputs(m, r, ai, n):
    return (_positive("m", m), _positive("r", r), *_ratios(ai, n))


def derived_gain(m, r, ai, n):
    return _result(_gain(*_gain_inputs(m, r, ai, n)))


def printed_gain(m, r, ai, n):
    return _result(_gain_printed(*_gain_inputs(m, r, ai, n)))


def reference_voltage(vbe2, vptat, m, r, ai, n):
    return _result(_vref(_positive("VBE2", vbe2), _positive("Vptat", vptat), *_gain_inputs(m, r, ai, n)))


# nic stability
def nic_excess_ohm(current, k, ai, n, temperature):
    """r1 - Ai r2 in ohm; positive when the conveyor is stable"""
    return _result(_nic_excess(_positive("I", current), _positive("k", k), *_ratios(ai, n), thermal(temperature)))


def nic_stable(current, k, ai, n, temperature):
    stable = np.asarray(nic_excess_ohm(current, k, ai, n, temperature)) > 0
    return bool(stable) if stable.ndim == 0 else stable


def nic_current_limit(k, ai, n, temperature):
    """least I of eq. (12); with Ai <= 0.1 every current is stable"""
    ai, n = _ratios(ai, n)
    bound = _nic_current_bound(_positive("k", k), ai, n, thermal(temperature))
    return _result(np.where(ai > 0.1, bound, 0.0))


def nic_ptat_limit(ai, temperature):
    ai = _positive("Ai", ai)
    return _result(np.maximum(_nic_ptat_bound(ai, thermal(temperature)), 0.0))


# headroom margins in volts, positive when the inequality holds
def headroom_m3(vbe1, vgs3, vsdsat1):
    return _result(_positive("VBE1", vbe1) - _positive("VGS3", vgs3) - _not_negative("VSDsat1", vsdsat1))


def headroom_m2(vp, vdssat4):
    return _result(_finite("V(P)", vp) - _not_negative("VDSsat4", vdssat4))


def headroom_m5_low(vgs7, vdssat5):
    return _result(_positive("VGS7", vgs7) - _not_negative("VDSsat5", vdssat5))


def headroom_m5_high(vref, vx, vsdsat8):
    return _result(_positive("VREF", vref) - _finite("V(X)", vx) - _not_negative("VSDsat8", vsdsat8))


def headroom_m6(vdrain6, vdssat6):
    """room of M6 at its own drain, G6 with the cascode and G without it"""
    return _result(_finite("V(drain of M6)", vdrain6) - _not_negative("VDSsat6", vdssat6))


def headroom_mc6(vg, vg6, vdssat_c6):
    return _result(_positive("V(G)", vg) - _finite("V(G6)", vg6) - _not_negative("VDSsatC6", vdssat_c6))


def headroom_vdd(vdd, vref, vsdsat12, vbe1, vsdsat11, vbe2, vsdsat10, vsg9, leg6):
    """leg6 is what the leg at G needs below G: VDSsat6, or V(G6) + VDSsatC6 with the cascode"""
    needs = [
        _positive("VREF", vref) + _not_negative("VSDsat12", vsdsat12),
        _positive("VBE1", vbe1) + _not_negative("VSDsat11", vsdsat11),
        _positive("VBE2", vbe2) + _not_negative("VSDsat10", vsdsat10),
        _positive("VSG9", vsg9) + _not_negative("room of the leg at G", leg6),
    ]
    return _result(_positive("VDD", vdd) - np.maximum.reduce(np.broadcast_arrays(*needs)))


def meets(margin, target=MARGIN_TARGET):
    met = _finite("margin", margin) >= _finite("target", target) - _ROUNDING
    return bool(met) if met.ndim == 0 else met


# weak-inversion screen
def current_density_ratio(area=10, current_ratio=10):
    return _result(_positive("area ratio", area) * _positive("current ratio", current_ratio))


def weak_inversion_margin(slope, n, ai, density=100):
    """ln(J1 / J2) - ns ln(n / Ai); the screen passes when positive"""
    slope = _finite("slope factor", slope)
    if np.any(slope < 1):
        raise ValueError(f"slope factor {slope} is below 1")
    density = _positive("J1 / J2", density)
    if np.any(density <= 1):
        raise ValueError(f"J1 / J2 = {density} must exceed 1")
    ai, n = _ratios(ai, n)
    return _result(_weak_inversion(slope, n, ai, density))


def weak_inversion_passes(slope, n, ai, density=100):
    passes = np.asarray(weak_inversion_margin(slope, n, ai, density)) > 0
    return bool(passes) if passes.ndim == 0 else passes


# outer loop
def loop_conductances(current, k, temperature):
    """(gn, gd) in siemens: M1's source at I, Q1 at 10 I"""
    current = _positive("I", current)
    return _result(_gn(_positive("k", k), current)), _result(_gd(current, thermal(temperature)))


def return_ratio(current, k, temperature):
    return _result(_beta(_positive("I", current), _positive("k", k), thermal(temperature)))


def outer_loop_gain(current, k, temperature):
    return _result(_loop_gain(_positive("I", current), _positive("k", k), thermal(temperature)))


def equal_conductance(k, temperature):
    return _result(_equal_conductance_current(_positive("k", k), thermal(temperature)))


def unity_loop(k, temperature):
    return _result(_unity_loop_current(_positive("k", k), thermal(temperature)))
