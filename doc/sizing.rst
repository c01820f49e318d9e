Sizing
======

The reference is sized from one record, ``design/vref_bandgap.toml``. The
record gives every device of ``vref_bandgap`` as a whole number of units of a
few unit devices, and the ratios of the design equations follow from the
counts: Ai = M4 / M3, n = M2 / M1, m = M5 / M3 and r = M8 / M1. The netlist
writer builds ``netlists/vref_bandgap.spice`` from the same record.

Design equations
----------------

``modalvref.sizing.equations`` holds the equations of the current-conveyor bandgap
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
confirmed by a second simulation: ``modalvref.sizing.level1`` writes the whole core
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

``modalvref.sizing.solver`` finds the DC operating point of the whole reference on
the device tables of the kit (``doc/tables.rst``) at one corner, temperature
and supply. It breaks the outer loop at the current I in M1 and M3. For a
given I it solves the diode M3 (node N), the mirror leg of M6 and M9 (node G),
Q1 fed by M11 (node R), and the conveyor M4, M2 and Q2 fed by M10 (nodes P and
S), each device at its own drain voltage. The current that M1 then returns,
over I, is the return ratio. The live state is the crossing where the return
ratio falls through 1, found on a scan of I from 2 nA to 4 uA and refined by
root-finding. The follower (M5, M8, M7 and M12, nodes X and VREF) is solved
last, since it does not act on the loop. M13 is loaded by a diode of twenty
units of M3's unit, as in the testbenches.

When the record holds the cascode MC6, M6 sinks at its own drain G6 and MC6
(gate on R, source on G6, body on VSS) passes the same current on into G.
For each current of the leg the solver finds the G6 at which MC6, with its
gate on R, carries what M6 sinks at that drain voltage. The gate of MC6 sits
on R, which the mirror feeds, so the leg current, G and R are settled
together. The solved point carries node G6 and the current of MC6. A record
without MC6 has M6 draining into G and solves as before the cascode was added.

A sizing whose return ratio never falls through 1 on the scan has no
operating point, and the solver raises an error. More than one crossing is
reported beside the point. The check of one clean crossing on the transistor
netlist is the loop bench's, not the solver's.

Body effect of the cascode
~~~~~~~~~~~~~~~~~~~~~~~~~~

The tables hold every unit with its body on its source, but the source of MC6
sits 0.18 V to 0.28 V above its body in the recorded sizing. The solver
therefore adds to the VGS of MC6 the threshold shift of the body-effect table
(Kit device tables, section Body effect), taken at V(G6) and at the current
of one unit. Without the shift the error in G6 would move H-M6 and H-MC6 by
more than 40 mV, so the shift is part of the model.

The error was measured against an ngspice operating point of the schematic
of the recorded sizing at 1.8 V (deck ``tests/cases/benches/cascode_op.sp``,
which prints V(G6) and both margins with 2 I / gm from ngspice's own operating
point of M6 and MC6). Errors are the solver's figure less ngspice's.

.. list-table::
   :header-rows: 1

   * - Point
     - V(G6) in ngspice
     - G6 error, without and with the shift
     - I error, without and with
     - VREF error, without and with
     - H-M6 and H-MC6 error with the shift
   * - tt, 27 C
     - 0.2434 V
     - +57.4 mV, below 0.1 mV
     - -0.35%, -0.04%
     - +0.08 mV, -0.04 mV
     - -0.1 mV, -2.2 mV
   * - sf, 100 C
     - 0.2220 V
     - +53.2 mV, below 0.1 mV
     - +0.21%, +0.04%
     - +0.92 mV, +0.03 mV
     - -0.1 mV, -2.5 mV
   * - fs, 100 C
     - 0.1784 V
     - +43.6 mV, below 0.1 mV
     - +0.00%, +0.01%
     - +0.72 mV, +0.05 mV
     - -0.1 mV, -2.0 mV

Without the shift H-M6 is 43 mV to 57 mV too large and H-MC6 47 mV to 61 mV
too small. The 2 mV left in H-MC6 is the saturation voltage of MC6, which the
solver takes from the table with the body on the source, and which is about
2 mV above 2 I / gm of MC6 in ngspice. ``tests/test_solver.py`` holds G6
within 2 mV, I within 0.5%, VREF within 1 mV, H-M6 within 3 mV and H-MC6
within 5 mV of the deck at these three points, and checks that the solver
without the shift misses G6 by more than 20 mV at each.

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
   * - H-M6
     - V(G6) - VDSsat6, or V(G) - VDSsat6 without MC6
     - M6 saturated at its own drain
   * - H-MC6
     - V(G) - V(G6) - VDSsatC6
     - MC6 saturated between G and G6; only with MC6
   * - H-VDD
     - VDD - max(VREF + VSDsat12, VBE1 + VSDsat11, VBE2 + VSDsat10,
       VSG9 + Vleg)
     - the PMOS mirror saturated, and room below G for the leg of M6

Vleg is what the leg of M6 needs below G: V(G6) + VDSsatC6 with the cascode,
and VDSsat6 without it. With MC6 the drain of M6 no longer sits at
VDD - VSG9, so its room is H-M6 at G6, and the last term of H-VDD is H-MC6
seen from the supply. Both margins then read a shortfall of MC6 at once. In
the recorded sizing H-MC6 is 0.70 V to 1.14 V, so that term does not bind.
Without MC6 the last term of H-VDD is H-M6 seen from the supply.

``modal-vref size`` solves the recorded sizing at the five corners and at
0 C, 27 C and 100 C with VDD at 1.8 V. It prints I, VREF, P, the supply
current and every margin, marks each margin under 50 mV with ``<``, and names
the smallest margin. H-MC6 is a column only when a solved point has it, and a
solved point that lacks a margin which another point has counts as short. It
also prints the span of VREF over the three temperatures of each corner,
which is only a rough view of the drift row, and the weak-inversion screen at
tt and 27 C, and then the noise budget (Noise budget). It exits with 1 when a
margin is short or a point has no solution.

In the recorded sizing H-M6 is 75 mV to 204 mV, least at fs and 100 C, and
H-MC6 is 0.70 V to 1.14 V, so both hold at every point. 14 margins are short
and stand on the pending list: H-M3 at tt, ss, ff and fs at 100 C, H-M2 at sf
at every temperature and at ss at 100 C, and H-M5 high at every corner at
100 C and at fs at 27 C. The smallest are H-M5 high at -70.4 mV (fs, 100 C),
H-M2 at -27.5 mV (sf, 100 C) and H-M3 at -13.2 mV (fs, 100 C).

Prediction against ngspice
--------------------------

``modal-vref compare`` solves the recorded sizing at tt, 27 C and 1.8 V and
runs the bench ``benches/core_op.sp`` on the schematic at the same point. The
bench has the common set-up of the testbenches, and prints the node
voltages, the current of M3 (I) and the supply current. ngspice's operating
point finds the live state of the schematic. The stated tolerances are 1% on
VREF, 10% on I and 25% on the noise density at 100 Hz. The noise density is
predicted by the noise budget and held against the noise testbench at the
same point, and the transfer of the budget against an ``.ac`` run (Noise
budget, section Comparison with ngspice).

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
``modalvref.sim.mixed``, which can put the MOS devices at one corner and the PNP at
another. The drift is split into its causes with it: the curvature that tt has
by itself, what the PNP corner adds (MOS at tt) and what the MOS corner adds
(PNP at tt). The report is ``runs/feasibility.md``.

Start-up path
-------------

The start-up path is the set of devices S1, S2 and so on of the record, each
with its own drain, gate, source and body on VDD_START, VSS_START and the
nodes of the core (Supply path and start-up, section Start-up path). It is
off at the operating point, so the loop solver and the noise budget leave it
out. An operating point, a ``.dc`` or an ``.ac`` run finds the live state of
this schematic with or without the path, so the solver's single live crossing
says nothing about start-up, which only the ramp of the startup testbench
shows.

Refinement
----------

``python -m modalvref.sizing.refine``, or ``modal-vref refine`` with the same
options, searches the sizing with Optuna's TPE sampler, a fixed seed and a
fixed trial count, in rounds of ten trials. A round is asked of the sampler,
simulated together and told before the next round is asked. Trial 0 is the
recorded sizing.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Variable
     - Range
   * - conveyor, follower and source units (pfet_01v8_lvt)
     - every lvt unit of the kit tables, series stacks of two and three
       included
   * - sink unit (nfet_01v8)
     - every nfet_01v8 unit of the kit tables
   * - shunt unit of M7
     - every nfet_01v8 and nfet_01v8_lvt unit of the kit tables
   * - Ai
     - 1/4, 1/3, 1/2, 2/3 or 3/4, with M3 and M4 whole multiples of its
       denominator and numerator (M3 at least 2 units)
   * - m
     - 1.5 to 9, M5 the nearest whole count below 10 M3
   * - M1 and n
     - 2 to 8 units, n from 1.5 to 6 (M2 at least M1 + 1)
   * - MC6, M7, M8
     - 2 to 20, 1 to 4 and 1 to 4 units
   * - start-up lengths
     - S1 and S2 0.5, 1 or 2 um, S4 2, 4 or 8 um, S6 4, 8 or 16 um

M9 takes the denominator of Ai, so that M10 = M9 (1 + Ai), M11 = 11 M9,
M12 = 10 M9 and M13 = 2 M9 are whole, and M6 = M3. The units come from the
kit tables alone, so that the loop solver and both budgets can read every
trial. The mirrors M3 to M6 stay nfet_01v8. V(X) is VGS7, so the flavour of
M7 sets the drain room of M8 (H-M5 high): at fs, 100 C an lvt M7 of the
recorded size moves that margin from -70.4 mV to +24.7 mV on the tables. The
gate of MC6 stays on R, because with its gate on VREF the reference did not
start from a 10 us ramp (design review, finding DR-14), so MC6's bias is set
by its size alone.

A trial is first solved on the kit tables at every corner at 0 C and 100 C.
One that does not solve with one clean falling crossing everywhere is not
simulated. Every other trial runs the temp bench at 1.6 V, 1.8 V and 1.95 V,
the line bench at 0 C, 27 C and 100 C, the psrr bench at 0 C and 100 C and
1.6 V and 1.95 V, and the noise and op benches at 0 C, 27 C and 100 C, at all
five corners. Each corner and bench is one ngspice process on the batch
runner, which loads the models once and sets each trial's sizes with
``alterparam`` and ``reset``, and its temperature with ``option temp`` after
the reset. The netlist of the trials has every count, W and L as a parameter.
A stackable unit is drawn as three links with a resistor across each link
beyond the stack's depth (1 mOhm across, 1 TOhm otherwise), and equal chains
share their inner nodes, so the netlist holds every stack depth at once. M7
is drawn once in each flavour, each with a resistor in series with its drain
(1 mOhm for the trial's flavour, 1 POhm for the other). With
the recorded sizing it gives VREF 0.03 mV from the writer's own netlist at tt,
27 C and 1.8 V. Its drift at sf and 1.95 V is 5.879 mV against 5.839 mV on the
writer's own netlist, on the batch runner and in a process of its own alike.
The switched M7 moves it by less than 0.001 mV, so the 0.040 mV come from the
stackable units drawn as three links with bypasses (Refinement of the
reference, section Chosen sizing).

A trial is feasible when the line, psrr, noise, supply_current and vref rows
hold at every point run, every headroom margin of the solver is at least
50 mV, and every point has one clean crossing. Its infeasibility is the smallest normalised margin: the
distance to each row over the row's limit, and each headroom margin less
50 mV over 50 mV. A loop that does not solve with one clean crossing ranks
below any headroom shortfall, by the share of points that fail. A trial
that ngspice cannot run, or whose guard reads nan, is a miss. The sampler is
told the worst drift of a feasible trial, and a penalty above every drift
for the others. The mismatch budget's sigma at tt and 27 C is kept for every
trial. It never makes a trial infeasible, because spread is a stretch row,
and it decides only between feasible trials within 0.2 mV of the least drift
(design review, finding DR-17).

No DC analysis shows that a circuit starts (finding DR-14), so the best trial
of each round, where it would replace the best that started so far, is run
through the 10 us ramp of ``make check-ramp`` at ss, sf and fs at 0 C and
1.6 V and at ff at 100 C and 1.95 V, with the netlist writer's own netlist.
One that does not settle is a miss and the next best is tried, up to three a
round. Only a trial that started can be written. Where no trial is feasible,
the run's best is the trial with the least drift among those that meet every
binding row with one clean crossing, whatever their headroom, run through the
same ramp when the report is written and passed over where it does not
start. The largest margin decides only where no such trial starts, because
the least infeasible trial of a search that cannot meet the headroom margins
chases those margins alone and can miss the rows that the record meets.

``--report`` writes ``runs/refine.md`` from the run's results, with the
recorded and the chosen sizing simulated again on their own netlists at every
corner and supply and the chosen drift split into its causes as in the
feasibility study, and ``--write`` writes the chosen sizing over the record.
The report's last section, Proposal for attempt 3, is written by hand, and
``--report`` carries it over unchanged from the report it replaces.
``tests/test_refine.py`` holds the search on analytic objectives: it beats an
equal count of random trials with the same seed, a change of every sigma does
not move the chosen point, and a sizing that does not start is never chosen.

The run of ``runs/refine.md`` (1000 trials, seed 15, 97 minutes on eight
processes) found no feasible trial. Its best margin is -0.099, and the four
trials that hold every headroom margin run the conveyor at n of about 6 and
miss the noise, vref and psrr rows with over 120 mV of drift. The recorded
sizing and one other trial meet every binding row, and the recorded sizing
has the less drift, so it stays. The report splits its drift and proposes the
change of the core for the third attempt at the drift row.

Recorded sizing
---------------

The record holds the point of the feasibility study with the smallest
worst-corner drift, with the cascode added: a single lvt device of W = 1 um
and L = 4 um for M1 (four units) and M2 (twelve), a sink unit of W = 2 um and
L = 2 um with M3, M6 and MC6 of ten units each, M8 as one lvt device of
W = 1 um and L = 2 um, Ai = 0.5, n = 3, m = 4.4 and r = 0.25. The gate of MC6
is on R (Supply path and start-up, section Cascode of M6). In the solver M6
carries 3% to 6% less than M3 at 1.8 V. The report Feasibility study of the
core gives the drift of the study's point before the cascode, and the short
margins are on the pending list.

``modal-vref compare`` on this sizing gives VREF 1.0362 V against 1.0362 V
from ngspice and I = 0.32041 uA against 0.32055 uA (-0.04%) at tt and 27 C,
and a 100 Hz noise density of 7.832 uV/rtHz against 7.831 uV/rtHz (Noise
budget, section Comparison with ngspice).

The first sizing, made before the study, had a stack of three lvt devices of
W = 0.42 um and L = 0.35 um as its conveyor unit, with Ai = 0.5, n = 2.5, m = 5
and r = 0.5, and no cascode. Its prediction is in ``runs/prediction.md``
(commit 484a89b), and it is kept as a test input in
``tests/cases/records/first_sizing.toml``. The solver gives it the same I, VREF
and margins as before the cascode was added, with H-M6 beside them.
