Sizing
======

The reference is sized from one record, ``design/vref_bandgap.toml``. The
record gives every device of ``vref_bandgap`` as a whole number of units of a
few unit devices, and the ratios of the design equations follow from the
counts: Ai = M4 / M3, n = M2 / M1, m = M5 / M3 and r = M8 / M1. The netlist
writer builds ``netlists/vref_bandgap.spice`` from the same record.

Design equations
----------------

``modalvref.equations`` holds the equations of the current-conveyor bandgap
paper as sympy expressions, evaluated with numpy. They give the worked example
and a first guess. They are not held to the stated tolerances, because the kit
does not follow the square law at the currents of this design.

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - Quantity
     - Expression
     - Source
   * - PTAT voltage
     - Vptat = Vt ln(area ratio x current ratio)
     - paper, eq. (3)
   * - conveyor factor
     - alpha = 1 - sqrt(Ai / n), keff = k / alpha^2, I = keff Vptat^2
     - paper, eq. (6)
   * - gain
     - A = (sqrt(m / r) - sqrt(Ai / n)) / alpha, VREF = VBE2 + A Vptat
     - derived from eq. (4) to (8)
   * - gain as printed
     - (sqrt(m / r) - 1 / sqrt(n)) / alpha
     - paper, eq. (7), shown for comparison only
   * - NIC stability
     - r1 > Ai r2, that is I > 4 k Vt^2 (Ai - 0.1)^2 / alpha^2
     - paper, eq. (9) to (12)
   * - weak-inversion screen
     - ns ln(n / Ai) < ln(J1 / J2)
     - this design
   * - outer loop
     - 11 gn / (gn + gd), gn = 2 sqrt(k I), gd = 10 I / Vt
     - paper, section V

The derived gain and the printed one agree only at Ai = 1. The derived form is
confirmed by a second simulation: ``modalvref.level1`` writes the whole core
with level-1 square-law devices (no body effect, no channel-length modulation)
and diodes for Q1 and Q2, and ``tests/test_level1.py`` holds the simulated gain
(V(VREF) - V(S)) / (V(R) - V(S)) within 0.1% of the derived form at two
sizings, where the printed form misses by 2.4% and 3.8%.

``modal-vref paper`` prints the sizes of the paper's Table I and its 0.56 uA
beside the recorded sizing and the current that the loop solver predicts at
tt and 27 C. The two columns are printed for comparison and are not a pass
mark.

Loop solver
-----------

``modalvref.solver`` finds the DC operating point of the whole reference on
the device tables of the kit (``doc/tables.rst``) at one corner, temperature
and supply. It breaks the outer loop at the current I in M1 and M3. For a
given I it solves the diode M3 (node N), the mirror M6 and M9 (node G), Q1 fed
by M11 (node R), and the conveyor M4, M2 and Q2 fed by M10 (nodes P and S),
each device at its own drain voltage. The current that M1 then returns, over
I, is the return ratio. The live state is the crossing where the return ratio
falls through 1, found on a scan of I from 2 nA to 4 uA and refined by
root-finding. The follower (M5, M8, M7 and M12, nodes X and VREF) is solved
last, since it does not act on the loop. M13 is loaded by a diode of twenty
units of M3's unit, as in the testbenches.

A sizing whose return ratio never falls through 1 on the scan has no
operating point, and the solver raises an error. More than one crossing is
reported beside the point. The check of one clean crossing on the transistor
netlist is the loop bench's, not the solver's.

Headroom
--------

The margins of the architecture's headroom section are computed from the
solved node voltages and the saturation voltages of the tables (2 I / gm of
the unit, diode-connected). A margin must be at least 50 mV.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Margin
     - Expression
     - Meaning
   * - H-M3
     - VBE1 - VGS3 - VSDsat1
     - M1 saturated above the diode M3
   * - H-M2
     - V(P) - VDSsat4
     - M4 saturated below the diode M2
   * - H-M5 low
     - V(X) - VDSsat5
     - M5 saturated
   * - H-M5 high
     - VREF - V(X) - VSDsat8
     - M8 saturated
   * - H-VDD
     - VDD - max(VREF + VSDsat12, VBE1 + VSDsat11, VBE2 + VSDsat10, VSG9 + VDSsat6)
     - the PMOS mirror and M6 saturated

``modal-vref size`` solves the recorded sizing at the five corners and at
0 C, 27 C and 100 C with VDD at 1.8 V. It prints I, VREF, P, the supply
current and every margin, marks each margin under 50 mV with ``<``, and names
the smallest margin. It also prints the span of VREF over the three
temperatures of each corner, which is only a rough view of the drift row, and
the weak-inversion screen at tt and 27 C, and then the noise budget (Noise
budget). It exits with 1 when a margin is short or a point has no solution.

Prediction against ngspice
--------------------------

``modal-vref compare`` solves the recorded sizing at tt, 27 C and 1.8 V and
runs the bench ``benches/core_op.sp`` on the schematic at the same point. The
bench has the common set-up of the testbenches, and prints the node
voltages, the current of M3 (I) and the supply current. The start-up path
brings it to the live state. The stated tolerances are 1% on VREF, 10% on I and 25% on the
noise density at 100 Hz. The noise density is predicted by the noise budget
and held against the noise testbench at the same point, and the transfer of
the budget against an ``.ac`` run (Noise budget, section Comparison with
ngspice).

Feasibility study
-----------------

``modal-vref study`` searches the core for the sizing with the smallest
untrimmed drift at the worst corner. It runs a study testbench of the core in
ngspice, in which Q1, Q2, M1 to M8 are kit devices and the PMOS mirror M9 to
M12 is a set of ideal sources driven by the current of M6. The loop is broken
at the drain of M1: a current swept from 4 uA down to 20 nA is forced into M3,
M1 returns its current into a copy of node N, and the operating point is the
crossing where the returned current equals the forced one. Each temperature
from 0 C to 100 C in 10 C steps is its own sweep, so no sweep can rest in a
zero state. The drain of M6 is held at VDD - 0.58 V, where M9 would hold it,
which is the only place where the supply enters the study.

The follower does not act on the loop, so it is solved apart, at each
crossing's N, P and M6 current, with m swept from 1.0 to 9.9 in steps of 0.1
(M3 is ten units). M5 is one unit whose current a controlled source multiplies
by 10 m - 1, which is what 10 m units at the same terminals carry; a test holds
this within 0.1 mV of a follower with 50 whole units. For each candidate the m
with the smallest worst-corner span of VREF over 0 C to 100 C is chosen. A
candidate is kept only where every crossing is single with dT/dI < 0, H-M2 and
H-M3 hold with 50 mV of margin (2 I / gm of M1 and M4 from the kit tables),
25.5 I stays under 20 uA and VREF stays in 1.0 V to 1.3 V at that m.

The study deck loads the models through a library written by
``modalvref.mixed``, which can put the MOS devices at one corner and the PNP at
another. The drift is split into its causes with it: the curvature that tt has
by itself, what the PNP corner adds (MOS at tt) and what the MOS corner adds
(PNP at tt). The report is ``runs/feasibility.md``.

Start-up path
-------------

The core has two zero states: the conveyor with M1 off and the outer loop
with no current at all. Any current in the PMOS mirror turns M1 on, because
VBE1 - VBE2 plus VSG2 then lies across M1, so one path that puts current into
the loop releases both. The start-up path is three devices of the record:

.. list-table::
   :header-rows: 1
   :widths: 10 30 30 30

   * - Device
     - Kit device and size
     - Drain, gate, source, body
     - Role
   * - S1
     - nfet_01v8, W = 0.42 um, L = 1 um
     - VDD_START, K, N, VSS
     - injects current into the diode M3 while K is high
   * - S2
     - pfet_01v8, W = 0.42 um, L = 20 um
     - K, VREF, VDD, VDD
     - pulls K up while VREF is low
   * - S3
     - the sink unit, ten units
     - K, N, VSS, VSS
     - a copy of M3 that pulls K down once the core runs

With the core off, VREF and N are at 0 V, S2 holds K at VDD and S1 feeds N
from VDD_START. Once the core runs, S3 can sink about the core current, while
S2, with VDD - VREF of 0.6 V to 0.9 V on its gate, supplies a small fraction of
it, so K falls to within 2 mV of VSS and S1 ends with its gate 0.4 V to 0.5 V
below its source. The start-up pins then carry only what ngspice's gmin and
S1's leakage give (at most 2 pA in the operating point at every corner, 0 C
and 100 C, 1.6 V and 1.95 V). The current of S2 and S3 flows from VDD to VSS, where the
supply current counts it, and not through the start-up pins. VSS_START is
not used inside the cell, and touches no substrate tap. The path acts in DC:
``.op`` and ``.dc`` reach the live state without node sets. The solver and the
noise budget leave the three devices out, since S1 is off and S2 and S3 reach
VREF only through the gate of S1.

Recorded sizing
---------------

The record holds the point of the feasibility study with the smallest
worst-corner drift: a single lvt device of W = 1 um and L = 4 um for M1 (four
units) and M2 (twelve), a sink unit of W = 2 um and L = 2 um with M3 of ten
units, M8 as one lvt device of W = 1 um and L = 2 um, Ai = 0.5, n = 3, m = 3.9
and r = 0.25. The study report, ``runs/feasibility.md``, gives its drift at every
corner and supply, its prediction against ngspice (VREF 1.0188 V and I =
0.3102 uA at tt and 27 C, within 0.04%) and the margins that it leaves short
at 100 C, which are listed on ``signoff/pending``.

The first sizing, made before the study, had a stack of three lvt devices of
W = 0.42 um and L = 0.35 um as its conveyor unit, with Ai = 0.5, n = 2.5, m = 5
and r = 0.5. Its prediction is in ``runs/prediction.md`` (commit 484a89b), and
it is kept as a test input in ``tests/cases/records/first_sizing.toml``.
