import math

from ..sim import spice
from . import equations

TEMPERATURE = 27.0
VDD = 1.8

# level-1 square-law cards, no body effect and no channel-length modulation
KP_P = 50e-6
KP_N = 100e-6
VTO_P = -0.3
VTO_N = 0.3
IS = 1e-16

# unit devices (W, L in um)
CONVEYOR_UNIT = (2.0, 2.0)
NMOS_UNIT = (4.0, 1.0)
MIRROR_UNIT = (4.0, 1.0)

FIGURES = ("gain", "vptat", "vref", "vp", "vx", "id1")


def _k(kp, unit):
    width, length = unit
    return kp / 2 * width / length


def _check(ai, n, m, r):
    equations.conveyor_alpha(ai, n)
    equations.derived_gain(m, r, ai, n)
    if not m < 10:
        raise ValueError(f"m = {m} leaves no current for M7 out of the 10 I of M12")


def operating_point(ai, n, m, r):
    """square-law node voltages of the live state, used to seed the solver"""
    _check(ai, n, m, r)
    vt = equations.thermal(TEMPERATURE + 273.15)
    k1 = _k(KP_P, CONVEYOR_UNIT)
    k3 = _k(KP_N, NMOS_UNIT)
    k9 = _k(KP_P, MIRROR_UNIT)
    vptat = vt * math.log(100)
    current = equations.core_current(k1, ai, n, vptat)
    vs = vt * math.log(current / (10 * IS))
    vp = vs + VTO_P - math.sqrt(ai * current / (n * k1))
    vn = VTO_N + math.sqrt(current / k3)
    return {
        "current": current,
        "r": vt * math.log(10 * current / IS),
        "s": vs,
        "p": vp,
        "n": vn,
        "x": vn,
        "vref": vp - VTO_P + math.sqrt(m * current / (r * k1)),
        "g": VDD + VTO_P - math.sqrt(current / k9),
    }


def deck(ai, n, m, r):
    point = operating_point(ai, n, m, r)
    wp, lp = CONVEYOR_UNIT
    wn, ln = NMOS_UNIT
    wm, lm = MIRROR_UNIT
    nodeset = " ".join(f"v({node})={point[node]:.6f}" for node in ("r", "s", "p", "n", "x", "vref", "g"))
    return f"""* level-1 square-law core, written by modalvref/sizing/level1.py (Ai={ai:g} n={n:g} m={m:g} r={r:g})
.model plvl1 pmos level=1 vto={VTO_P} kp={KP_P} gamma=0 lambda=0
.model nlvl1 nmos level=1 vto={VTO_N} kp={KP_N} gamma=0 lambda=0
.model dunit d is={IS} n=1
.options reltol=1e-6 abstol=1e-15 vntol=1e-9
.temp {TEMPERATURE:g}

vdd vdd 0 {VDD}

* diodes in place of Q1 and Q2
d1 r 0 dunit area=1
d2 s 0 dunit area=10

* conveyor
m1 n p r r plvl1 w={wp}u l={lp}u
m2 p p s s plvl1 w={n * wp:g}u l={lp}u
m3 n n 0 0 nlvl1 w={wn}u l={ln}u
m4 p n 0 0 nlvl1 w={ai * wn:g}u l={ln}u

* super source follower
m5 x n 0 0 nlvl1 w={m * wn:g}u l={ln}u
m7 vref x 0 0 nlvl1 w={(10 - m) * wn:g}u l={ln}u
m8 x p vref vref plvl1 w={r * wp:g}u l={lp}u

* pmos mirror
m6 g n 0 0 nlvl1 w={wn}u l={ln}u
m9 g g vdd vdd plvl1 w={wm}u l={lm}u
m10 s g vdd vdd plvl1 w={(1 + ai) * wm:g}u l={lm}u
m11 r g vdd vdd plvl1 w={11 * wm:g}u l={lm}u
m12 vref g vdd vdd plvl1 w={10 * wm:g}u l={lm}u

* The loop also rests with no current at all, so every node is seeded near
* the live state with .nodeset, from the square-law solution of the same sizing.
.nodeset {nodeset}

.control
op
let gain = (v(vref) - v(s)) / (v(r) - v(s))
let vptat = v(r) - v(s)
let vref = v(vref)
let vp = v(p)
let vx = v(x)
let id1 = abs(@m1[id])
print gain vptat vref vp vx id1
.endc
.end
"""


def simulate(ai, n, m, r, folder):
    log = spice.run(deck(ai, n, m, r), folder, name="level1")
    return spice.need(spice.values(log), FIGURES, where=f"level-1 core in {folder}")
