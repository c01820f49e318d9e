Testbenches
===========

The testbenches of ``vref_bandgap`` and ``vref_bias`` are plain ngspice decks
in ``benches/``, one for each kind of figure. The same decks are run by the
sizing tool, under a header of its own, and by ``signoff run`` on the
extracted netlists at the corners tt, ss, ff, sf and fs, with the temperatures
and supply ends that each specification row adds. Of the benches of the table
below ``op``, ``temp``, ``line``, ``noise``, ``psrr``, ``startup``, ``mc``,
``rout`` and ``loop`` are written, and all but ``loop`` are a ``[[bench]]`` of
the sign-off. ``bias`` is not written yet. ``loop``, ``follower`` and the
tool benches ``core_op`` and ``core_ac`` are run by the sizing tool alone.

Common set-up
-------------

Every deck starts with a title line and instantiates the cell by name. The
rest of the set-up is the same for every bench:

* VDD is fed from ``{vdd}``.
* VDD_START is tied to VDD, and VSS_START to ground, each through a zero-volt
  source of its own (``vdd_start``, ``vss_start``), so the start-up current
  can be measured on the extracted netlist, and VDD_START follows VDD in a
  supply sweep or ramp.
* VREF is loaded with 10 pF unless a row sets the load (``{cload}``).
* IBIAS is loaded with the input of the bias block or an equivalent NMOS diode
  to VSS, so the supply current includes the 2 I of M13 (design review, second
  review of the plan, case 4).
* Figures are printed as ``name = value``.

Guard
-----

A circuit that rests in one of its zero states must miss a row, not pass it.
A dead core has no supply gain, no noise and no drift, so it would meet a lone
maximum or minimum with room to spare. Every bench therefore prints its
figures as nan unless VREF lies between 0.5 V and 1.2 V where the bench reads
it (design review, finding DR-6, and second review of the plan, case 1).

The band lies between the states that the schematic can rest in, not at the
limits of the vref row, which judges the level on its own. A mismatch sample
at 0.98 V is live, and its drift is a figure. The states were found with
operating points of the committed schematic, and of copies with one node held,
at every corner, at 0 C and 100 C and at 1.4 V, 1.6 V and 1.95 V:

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - State
     - How it is held
     - VREF
   * - live
     - the committed schematic
     - 1.023 V to 1.044 V
   * - dead
     - the PMOS mirror off (G held at VDD), or a core without its start-up
       path after a step of the supply from 0 V
     - 0.12 V, and 0.002 V to 0.02 V
   * - latched
     - the start-up path held on (K held at VDD_START)
     - 1.31 V to 1.89 V, about 70 mV below VDD
   * - latched
     - start-up injectors off, sense and latch in place, from a node set near
       VDD
     - 1.47 V to 1.60 V at 1.95 V

The lower edge is half the live level, and the upper edge lies between the
highest live value with four sigma of mismatch (about 1.12 V) and the lowest
latched one. Below about 1.2 V of supply the core is starved and VREF follows
VDD within 20 mV (0.88 V at 0.9 V, tt and 27 C), which the band takes for live
between 0.5 V and 1.2 V of supply. No bench runs there, because the rows start
at 1.4 V, so the band has no edge on VDD - VREF. ``tests/test_supply.py`` holds the dead and the first latched
state on the schematic at tt, 27 C and 1.8 V, shows that each lies outside the
band, and that ``op``, ``mc``, ``temp``, ``line``, ``noise`` and ``psrr`` all
read nan there and a figure on the committed schematic.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Bench
     - VREF held to 0.5 V to 1.2 V
   * - op, mc, core_op
     - at the operating point
   * - temp
     - at every point of the sweep
   * - line
     - at every point of the range of each figure, each figure on its own
   * - noise, psrr, core_ac
     - at the operating point solved before the noise or AC run
   * - startup, ramp, collapse, cycle
     - at the end of the run, the value that settling is counted against
   * - rout
     - at the settled value ahead of the step and at the end of each edge
   * - follower
     - at the operating point solved before the AC runs
   * - loop
     - at the crossing (section Loop crossings)

Node sets
---------

The DC benches ``op``, ``mc``, ``temp``, ``line``, ``noise`` and ``psrr``, and
the operating point that ``rout`` starts its transient from, start their
solve from the dead state of the core. Each holds one ``.nodeset`` line with
0 V on N, P, R, S, X, G6 and VREF, and with G at the supply, where the diode
M9 rests when it carries nothing. A node set acts on the first point of a
sweep, which the later points continue from, so ``line`` sets G to 1.4 V, the
supply of its first point. The noise or AC run of ``noise`` and ``psrr``
solves its own operating point from the same set.

The set alone does not make a reference without a working start-up path read
nan. ngspice's Newton iteration finds the live state of the schematic without
the start-up path too, with or without the set (``op`` at tt, 27 C and 1.8 V
reads VREF 1.0362 V in both cases). Each DC bench therefore ends with a start
check. Once its figures are taken, it solves the operating point again with
ngspice's ``optran``: a transient from the zero state, the supplies ramped
from 0 V over 10 us and run to 100 us, whose last point is the operating
point. Unless VREF then lies in the live band, every figure of the bench reads
nan. A reference that cannot start stays dead in that transient, so the DC
entries of the planted fault ``startup_disabled`` can catch it. In ``signoff
run`` the line entry catches it on the schematic, where 12 of the row's 15
points read no value, and the drift entry waits for the drift row to pass.

The check comes last because ngspice leaves every source scaled to zero after
a ramped ``optran`` until the next ``reset``, which would void a later solve.
It also sets ``optran`` back to ngspice's default (Newton first, then Gmin and
source stepping), which the next trial of the batch runner needs. The check
changes no figure of a live reference: ``op`` and ``noise`` at sf, 100 C and
1.6 V print the same digits with and without it, and two trials of the
batch runner at sf, at 0 C and 100 C, print the digits of single runs
(``tests/test_supply.py``).

Without the start-up path, ``op`` reads nan at every corner at 0 C and 27 C,
at 1.6 V and 1.95 V, and at ss and sf at 100 C. At tt, ff and fs at 100 C the
core comes up from the ramp by itself and the bench reads a live VREF, so the
fault can be caught only at the other points (``tests/test_supply.py``, which
runs ``op`` at those points and every DC bench at tt, 27 C and 1.8 V).

The nodes N, P, R, S, X, G6 and G must be labelled in the top cell of the
layout of ``vref_bandgap``, so that the extracted netlist keeps them as
``xdut.N`` and so on. ngspice drops a node set on a missing node with a
warning alone, so each DC bench reads every node of the set after its analysis
(``let labelled``), and a missing label voids the run.

G follows ``{vdd}``, and ngspice evaluates the set again after ``alterparam``
and ``reset``, so a trial of the batch runner that sets vdd starts from its
own supply.

No bench holds an initial condition (``.ic``) or ``uic``. ``startup`` ramps
from 0 V and needs neither. The tool benches ``core_op`` and ``core_ac`` hold
no node set, because the prediction comparison wants the live state of a
circuit with its start-up path, and ``loop`` holds none, because its outer
loop is broken.

Stand-ins
---------

The measurement code of each bench is tested with the reference replaced by
a cell ``vref_stand_in`` of sources of known behaviour. The cell has the pins
of the reference and holds the nodes of the node set, each tied to VSS
through 1 GOhm, so the benches run unchanged. A bistable stand-in, whose live
state is the one ngspice finds from zero and whose dead state has G at VDD,
reads nan in every DC bench with the node set and a figure without it.

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 10 34 56

   * - Bench
     - Analysis
     - Figures
   * - op
     - operating point
     - ``vref`` (V), ``idd_ua`` (VDD and VDD_START together)
   * - temp
     - ``.dc temp`` from 0 C to 100 C
     - ``vref_pp_mv``
   * - line
     - ``.dc`` of VDD
     - ``dvref_line_mv`` (1.6 V to 1.95 V), ``dvref_low_mv`` (1.8 V down to
       1.4 V)
   * - noise
     - ``.noise``
     - ``vn_100hz_uv`` (uV/rtHz at 100 Hz)
   * - psrr
     - ``.ac`` with the AC source on VDD
     - ``psrr_1khz_db``
   * - startup
     - ``.tran``, VDD ramps from 0 V in 10 us from a discharged chip and
       again after each of three short power-downs
     - ``t_settle_us``, the slowest of the four starts, ``isu_na`` (current
       in VDD_START and VSS_START, averaged over the last 10 us)
   * - rout
     - ``.tran``, 0.2 uA drawn from VREF at 5 us and released at 25 us, load
       ``{cload}`` (10 pF unless a row sets it)
     - ``rout_ohm``, ``overshoot_pct``, ``ring_pct``, each the worse of the
       two edges, and the same per edge (``_on`` where the load is drawn,
       ``_off`` where it is released) with ``peak_on_uv`` and ``peak_off_uv``
   * - loop
     - ``.dc`` of the broken outer loop
     - return ratio and V(P) at the crossing, number of crossings
   * - follower
     - ``.ac`` from 1 kHz to 1 GHz twice, with a voltage and then a current
       injected at the gate of M7 in a broken copy of the cell
     - ``follower.txt`` with both runs; the tool prints the loop gain's
       phase margin (Output stage and compensation, section Phase margin)
   * - mc
     - operating point of one mismatch sample (signoff's 40 fixed seeds in CI)
     - ``vref`` (V); the budget's sigma is printed beside the Monte Carlo
       sigma by ``make mc``, not by the bench (Mismatch budget)
   * - bias
     - ``.dc`` of each output, with the reference instantiated
     - ``isink_ua``, ``isource_ua``, ``ratio_error_pct``, ``droop_pct``,
       ``rout_sink_mohm``

Noise
~~~~~

``noise`` runs ``.noise`` of V(VREF) against the AC source on VDD from 10 Hz to
1 kHz with one point a decade and prints ``vn_100hz_uv``, the total output
density at 100 Hz. The guard reads VREF at the operating point before the
noise run. The bench also writes the noise plot, with the contribution of
every device, to ``noise_devices.raw`` in its run folder, where the noise
budget comparison reads it.

Supply rejection
~~~~~~~~~~~~~~~~

``psrr`` solves the operating point, then runs ``.ac`` at 1 kHz alone with an
AC source of 1 V on VDD, and prints ``psrr_1khz_db``, which is
-20 log10 abs(V(VREF)) in dB. The magnitude of the transfer is taken, not its
real part. VDD_START follows VDD, so the start-up path sees the same ripple.
The figure is nan unless VREF at the operating point lies in the window of the
guard, which matters most here, because a dead core has no supply gain and
would meet the row's minimum by any margin.

At sf, 100 C and 1.6 V, where the psrr row is tightest, the supply transfer is
flat within 0.05 dB from 1 Hz to 30 kHz, with 0.13 degrees of phase at 1 kHz,
so PSRR at 1 kHz is the DC slope dVREF/dVDD. A test holds the bench at that
point against the slope of a ``.dc`` run of VDD 10 mV either side of 1.6 V
within 1 dB, which catches a factor of two (50.002 dB against 50.001 dB).

Operating point, temperature and line
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``op`` prints ``vref`` and ``idd_ua``, the current of the VDD source, which
carries the VDD_START current too. ``temp`` sweeps ``.dc temp`` from 0 C to
100 C in 5 C steps and prints the peak-to-peak ``vref_pp_mv``. ``line`` sweeps
the VDD source from 1.4 V to 1.95 V in 10 mV steps and prints the peak to peak
of VREF over 1.6 V to 1.95 V as ``dvref_line_mv`` and over 1.4 V to 1.8 V as
``dvref_low_mv``. Each figure of ``line`` has its own guard over its own range,
so a VREF that leaves the window only below 1.6 V voids ``dvref_low_mv`` alone.

Settling time
~~~~~~~~~~~~~

``startup`` ramps VDD from 0 V to ``{vdd}`` in 10 us four times in one
transient of 1026 us in 0.1 us steps. The first ramp starts from a discharged
chip. Each later one follows a power-down of the settled reference, a fall to
0 V and a short time at 0 V, which leaves charge on the core and the start-up
path that a discharged chip does not have.

.. list-table::
   :header-rows: 1
   :widths: 22 18 18 18 24

   * - Start
     - Fall
     - Time at 0 V
     - Ramp starts
     - Figure
   * - from a discharged chip
     - -
     - -
     - 0 us
     - ``t_start_us``
   * - first power-down
     - 1 us
     - 1 us
     - 252 us
     - ``t_restart1_us``
   * - second power-down
     - 1 us
     - 10 us
     - 513 us
     - ``t_restart2_us``
   * - third power-down
     - 10 us
     - 3 us
     - 776 us
     - ``t_restart3_us``

Each start is timed in its own window, from the start of its ramp to the next
fall, at least 250 us later. Its figure counts from the start of the ramp
until VREF stays within 1% of its final value, the value at the end of the
run, which the guard checks. A start whose window ends outside the band has
not settled and reads nan. ``t_settle_us`` is the slowest of the four, and
nan when any start has not settled or the reference ends outside the band, so
it misses the settle row. A core that has not started by the end rests below
0.5 V. The settle row names no earlier state of the chip, so it holds for a
ramp that follows a short power-down as well as for one from a discharged
chip.

A stand-in that starts again from 0 V at each ramp with a time constant of its
own tests the windows. The slowest start is the figure whether it is the first,
the third or the fourth, and a start that has not settled by the next fall
reads nan and voids ``t_settle_us``.

The tool bench ``cycle`` holds one power-down for ``python -m modalvref.ramp
--cycle``. VDD ramps up in 10 us, falls at 60 us in ``fall_time``, stays at
0 V for ``off_time`` and ramps back in 10 us. ``t_cycle_us`` counts from the
start of the ramp back, against the value at the end of the run, 300 us after
that start. It reads nan unless VREF ends in the band and has left its 1%
band after the power-down. Stand-ins test both.

``isu_na`` is the start-up current once settled. ``meas tran ... avg``
averages the current of ``vdd_start`` and of ``vss_start`` over the last 10 us
of the run (1016 us to 1026 us), and the two magnitudes are summed, so a leak
from VDD_START to VSS_START counts twice. The last point alone is not read,
because the trapezoidal rule leaves a ringing that alternates in sign from
point to point long after the ramp (design review, finding DR-13). The two
``meas`` lines also print ``isu_vdd_start`` and ``isu_vss_start`` in A, ahead
of the guard, and no row reads them. At sf, 0 C and 1.6 V on the schematic
with S7 the bench and a second run of it under the gear method read:

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Reading
     - Start-up current (nA)
   * - last point, trapezoidal rule
     - 0.0136
   * - average over 1016 us to 1026 us, trapezoidal rule (``isu_na``)
     - 0.0149
   * - last point, ``.option method=gear``
     - 0.0149

A stand-in with 0.5 nA into VDD_START, 0.5 nA out of VSS_START and 10 fF on
VDD_START, driven by a ramp that stops between breakpoints, rings by 1.2 nA to
the end of the run. The test holds ``isu_na`` within 5% of the stand-in's own
operating-point current of 1.0 nA, and the last point of the same run misses it
by more than that (1.2 nA).

Load step
~~~~~~~~~

``rout`` solves the operating point from the node set of the dead state, then
runs 45 us of transient with a largest step of 2 ns, because the follower
rings at up to 12.5 MHz with 1 pF and no compensation. A current source behind
the 0 V source ``vload`` draws 0.2 uA from VREF at 5 us and releases it at
25 us, each edge in 1 ns. The deck prints no figure. It writes time, V(VREF)
and the load current to ``rout.txt`` with ``wrdata``, and the sign-off's
``post`` command, ``python -m modalvref.sim.step``, reads that file in the
run folder and prints the figures.

The measure finds both edges from the load current itself and takes the step
from it. Each edge starts at the first point where the load has left its level
by 1% of the step.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Figure
     - Value on each edge
   * - settled value
     - time average of VREF over the last 2 us of the edge's interval, and
       over the 1 us ahead of the first edge for the value before it
   * - ``rout_*_ohm``
     - settled change of VREF over the change of load current, positive when
       VREF falls while the load is drawn
   * - ``peak_*_uv``
     - deviation of the first peak, the lowest VREF after the load is drawn
       or the highest after it is released, from the edge's settled value
   * - ``overshoot_*_pct``
     - largest swing past the settled value to the opposite side after the
       first peak, over the first peak's deviation, and 0 when VREF reaches
       its settled value without passing it
   * - ``ring_*_pct``
     - second swing over the first, from the first three extremes after the
       first peak with a hysteresis of 1% of the first peak's deviation

``overshoot_pct`` and ``ring_pct`` are the larger of the two edges.
``rout_ohm`` is the larger of the two when both are positive and the smaller
otherwise, so a wrong sense on one edge is never hidden. Every figure prints
nan when VREF still moves by more than 2% of the first peak's deviation (or of
the settled change, for an edge without a first peak) over the last 2 us of
any interval, when a settled value lies outside the band of the guard, or when
VREF does not move at all. A file that is missing, has a wrong header or a
short or non-numeric row, has fewer than 100 points, or holds no single rise
and fall of the load current cannot be read, and the command exits with 2.

For a second-order response the first swing past the settled value over the
first peak's deviation is exp(-pi zeta / sqrt(1 - zeta^2)), so the 25% limit of
the stability row is a damping of about 0.4 (design review, second review of
the plan, case 3). The response of the reference is not second order. A slow
tail of about 1 us, which the follower's phase margin does not show, can hold
VREF on one side of its settled value while the follower rings, and
``overshoot_pct`` then reads the ring low: without CC at tt, 27 C and 10 pF it
read 0% while the ring's own decrement was 24%. ``ring_pct`` takes the
decrement of the first two swings, which the tail moves little, and the
compensation is sized to hold both (Output stage and compensation).

A stand-in with a source resistance of 1 kOhm reads 1000 Ohm, and a dead one
reads nan. On the committed schematic at tt, 27 C and 1.8 V, ``rout_on_ohm``
and ``rout_off_ohm`` are held within 1% of the change of VREF between two
operating points, without and with the 0.2 uA drawn (a ``.dc`` run,
``tests/test_rout.py``).

Loop crossings
~~~~~~~~~~~~~~

The loop benches break the outer loop, inject a current and count the points
where the return ratio T crosses 1. The loop is broken in two places, at the
drain of M1 and at G. A sizing passes only with one clean crossing with
dT/dI < 0 and M4 saturated at both breaks, at every corner and at 0 C, 27 C
and 100 C. The weak-inversion screen of the design equations is not enough,
because a fold in T(I) can pass it (the design review of the plan, finding
DR-10).

Each break is made in a copy of the netlists of its own in the run folder, and
the committed netlists are left as they are. The copy adds a cell that is
``vref_bandgap`` with the drain of one device moved to a new pin and the node
that it left brought out as a pin. A VCVS holds the new pin at the voltage of
that node, so that the moved device works at its own drain voltage, and the
current that it returns is read through that source. The rest of the loop
works as in the closed loop. Both benches have the common set-up and run under
the tool's header like the tool benches. They are not ``[[bench]]`` entries of
the sign-off, since they instantiate a broken cell.

.. list-table::
   :header-rows: 1
   :widths: 16 22 22 40

   * - Break
     - Moved drain
     - New pin and cell
     - Forced and read
   * - M1
     - every M1 instance on N
     - NM1, ``vref_bandgap_loop``
     - Ix into N, the diode M3; T = I(M1) / Ix
   * - G
     - every MC6 instance on G, or M6 in a record without MC6
     - GM6, ``vref_bandgap_loop_g``
     - Ix out of G, which the diode M9 carries; T = I(MC6) / Ix

At M1 the bench ``loop`` forces a test current Ix of 10^v(lx) A and sweeps lx
by ``.dc`` from log10(2 nA) to log10(4 uA) in 330 steps. It writes
``loop.txt`` with ``wrdata``, each vector after its scale lx.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Vector
     - Value at each point
   * - ``ix``
     - test current Ix (A)
   * - ``ratio``
     - return ratio T
   * - ``v(xdut.P)``
     - V(P)
   * - ``vdsat4``
     - vdsat of M4 from the model, read from the single device ``xm4``; a
       sizing that splits M4 into several instances is refused
   * - ``v(N)``
     - V(N)
   * - ``v(VREF)``
     - V(VREF)

The break at G is needed because MC6 carries the current of M6 into G, and the
start-up path senses that leg (Supply path and start-up, section Start-up
path). The bench ``loop_g`` draws Ix out of G, so the PMOS mirror and the
start-up sense device S3 follow Ix, and MC6 returns its current into GM6
through the 0 V source ``vreturn``. The conveyor keeps its own inner loop at
this break, so a point can have more than one DC state. The live state ends at
a fold 19 % to 56 % below the crossing current, below which the circuit rests
with M4 in triode and T above 1.7. Above the fold the start-up path can also
rest with K high, since S3 sees Ix and not the current that MC6 returns. A
``.dc`` sweep of Ix falls into these states wherever Newton fails or finds
another root, and every jump across T = 1 counts as a crossing. On the
recorded sizing a sweep from 2 nA upward gave no clean crossing at any of
the 15 points, and sweeps outward from the closed loop's own state still left
the live state at single points between 1.1 uA and 2.2 uA at five of them.

The bench at G is therefore run twice at each point, and ramps Ix instead of
sweeping it. The tool puts ``closed``, ``lx_index`` and the ``.nodeset`` lines
after the title line.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Run
     - What it does
   * - ``closed=1``
     - The CCCS ``fclose`` draws the current of ``vreturn`` out of G and the
       test current is off, so the loop is closed. The bench takes the
       operating point and prints every node of the cell, V(G), V(VREF), the
       returned current ``loop_current`` and the grid.
   * - ``closed=0``
     - ``lx_index`` is the grid point at or just above ``loop_current``, and a
       ``.nodeset`` holds the printed voltages. From the operating point at
       that grid point, two transients ramp lx down to log10(2 nA) and up to
       log10(4 uA) at one grid point per millisecond, with the gear method,
       and ``linearize`` samples them at the grid points.

The grid is that of the break at M1. The ramps follow the live state
continuously down to its fold, where the circuit falls into the triode state.
They are slow against every node of the cell. Ramps ten times faster or slower
moved the crossing by under 0.02 % and P - vdsat4 by under 0.02 mV at tt and
27 C, ss and 0 C and sf and 100 C. The closed run must rest with VREF inside
the window of the guard, and its current must lie on an inner grid point, or
the point could not run. The bench writes ``loop_down.txt`` and
``loop_up.txt``, each holding ``v(lx)`` and then the vectors of ``loop.txt``
(with ``v(xdut.N)`` for V(N)), each after its scale, the time of the ramp.
The check joins the two ramps at their common first point into one sweep in
rising Ix. Two ramps that do not start at one point, or a down ramp whose lx
does not fall, fail the point like a garbled table.

The check reads the sweep of each break at each corner and temperature at
1.8 V. A missing, ragged or garbled table, a value that is not finite, fewer
than 20 points in all or 20 a decade, or an Ix that does not rise from point
to point fails the point. A crossing lies where T changes side between
neighbouring points and is placed by linear interpolation in log Ix. A point
exactly at 1 is one crossing if its neighbours lie on opposite sides of 1, and
a touch otherwise. A crossing is falling when dT/dI < 0. The current, V(P),
P - vdsat4 and VREF at a crossing are interpolated in the same way, and its
slope is dT/d ln Ix between the two neighbours.

A point passes with exactly one crossing, falling, with P - vdsat4 >= 0 and
VREF inside the window of the guard at the crossing, and with no touch. M4
must also be saturated at both neighbours of the crossing, because a crossing
between a saturated and a triode point is a jump between two DC states. The
guard is applied at the crossing, because VREF follows Ix along the sweep. The
worst point of a break is a failing point if there is one, and otherwise the
passing point with the least P - vdsat4. ``python -m modalvref.sizing.loop``
(``make check-loop``, part of ``make test``) runs both breaks, 45 ngspice runs
with at most three at once. It prints one line for each break and point and
the worst point of each break, and exits non-zero if any point of either break
fails or could not run, or if a break has no point. Ix at the crossing at M1
is the core current I, the current of M3. At G it is the current of M9 and
MC6 in the closed loop, which is 3 % to 6 % below I because M6 sits below N.

The first break is at M1 and not at M6, because with a current forced into
M6's place the conveyor has a second DC state below about 1 uA. In it M4 is in
triode with P below about 80 mV, M1 takes nearly all of the current of M11, and
T stays above 3. With the current forced into M3, M4 and M2 carry Ai Ix
whatever M1 does, and each point has one state, so a ``.dc`` sweep serves.

Tool benches
------------

``core_op`` is the operating point of the schematic for the prediction
comparison (Sizing, section Prediction against ngspice). It has the common set-up and the guard, and
prints ``vref``, ``i_core_ua`` (the current of M3, the core current I),
``idd_ua`` and the core nodes ``v_r``, ``v_s``, ``v_p``, ``v_n``, ``v_x`` and
``v_g``. It probes devices by name, so it is not a ``[[bench]]`` of the
sign-off. The tool runs it under a header of its own: the model library at the corner, the
temperature, ``.param vdd`` and the netlists of ``vref_pnp_array`` and
``vref_bandgap``.

``core_ac`` runs ``.ac`` at 100 Hz with the same set-up and
prints the real and imaginary parts of V(VREF) in V/uA as
``transfer_v_per_ua`` and ``transfer_im_v_per_ua``. The tool runs it on a copy
of the netlist with a 1 A ac test current inside ``vref_bandgap``, from the
drain of one device to its source, to check the transfer of the noise budget
(Noise budget, section Comparison with ngspice).

Batch runner
------------

The refinement of the sizing evaluates rounds of about ten trials. A trial is
a set of values of ``.param`` parameters of a deck, such as ``vdd`` or a device
multiplier written as ``m={m5}`` in a copy of a netlist. Since the model
library takes seconds to load, the batch runner evaluates every trial of a
round at one corner in one ngspice process, which loads the library once. A
round is run by ``modalvref.sim.batch.run_round`` with the bench, the trials, the
corners and the figures to read.

Each corner has its own ngspice process on one thread, in a run folder of its
own, and up to ``jobs`` processes run side by side. The deck is the bench with
its title line, under the runner's header (the model library at the corner,
the temperature and ``.param vdd``), with the netlists of ``vref_pnp_array``
and ``vref_bandgap`` included. The header is the tool's own by default, and
the mixed-corner header can be given instead. The control section of the bench
is repeated once for each trial, in this order:

#. ``echo batch_trial N begin``, where N counts the trials from 0
#. ``alterparam NAME=VALUE`` for each parameter of the trial
#. ``reset``
#. the bench's own control body
#. ``destroy all``
#. ``echo batch_trial N end``

After the last trial the deck prints ``batch_round end`` and quits. The quit is
needed because ngspice reports that no simulation was run and exits with 1 when
the last analysis of the control section has failed, so a last trial that does
not converge would otherwise look like a crash.

Every trial of a round sets the same parameters to finite numbers, and a round
that does not is refused before it starts. An ``alterparam`` stays in force
through later resets, so a parameter that one trial left out would keep the
value of the trial before it. The header sets ``vdd`` to the supply of the
round, and a trial may set it again.

ngspice writes the log itself (option ``-o``), with stderr on the descriptor of
a line-buffered stdout. Through a pipe the two streams arrive out of order and
an error message can appear several trials away from the trial that caused it.

Scoring
~~~~~~~

The lines between the two markers of a trial belong to that trial alone. A
trial passes when they hold no fault line and every figure that the caller
asks for is printed exactly once as ``name = value`` with a finite value. A
trial that fails any of this is a miss, with the reason below, and carries no
figures. The other trials of the round still count.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Between the markers of a trial
     - Reason of the miss
   * - a fault line of the analysis that did not converge
     - ``did not converge:`` and the first fault lines
   * - any other fault line, such as a parameter that the deck does not
       define
     - ``ngspice:`` and the first fault lines
   * - no line of a figure, or more than one
     - ``printed no vref``, ``printed vref 2 times``
   * - a value that is not a number
     - ``vref = '1.0x' is not a number``
   * - a complex value, which is how the guard's ``sqrt(-1)`` prints
     - ``vref = 0.0000000000e+00,1.0000000000e+00, complex, the nan of the
       guard``
   * - a value of nan or inf
     - ``vref = nan``

A fault line is one that the tool's own runs also treat as a fault, such as an
``Error:`` line, ``simulation(s) aborted``, ``timestep too small`` or a vector
that is not available.

When the operating point inside the control section does not converge, ngspice
prints the failed gmin and source stepping notes, ``Error: Transient op failed,
timestep too small``, ``Error: The operating point could not be simulated
successfully.``, the table of last node voltages under ``DC solution failed``,
and ``op simulation(s) aborted``. The control body then goes on, and each
``let`` or ``print`` that reads a node prints ``Error: RHS ... invalid`` or
``vector ... is not available or has zero length``. The process does not stop,
and the next trial runs from its own ``reset``. A trial at the supply of the
round after a trial that did not converge gives the same figures as in a
process of its own.

Each corner returns one outcome for each trial.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Field
     - Value
   * - ``index``
     - number of the trial in the round, from 0
   * - ``corner``
     - corner of the process
   * - ``parameters``
     - the parameters of the trial and their values
   * - ``figures``
     - the figures asked for, each a finite number, empty for a miss
   * - ``reason``
     - why the trial missed, none for a pass
   * - ``passes``
     - true when ``reason`` is none

Failed rounds
~~~~~~~~~~~~~

A fault of the process cannot be tied to one trial, so it fails the round at
that corner with ngspice's message. The other corners run to the end, and the
round then raises ``RoundError`` with the message of each failed corner and the
outcomes of the corners that finished. A corner fails when

* ngspice exits with a code other than 0, is killed or does not finish within
  the time limit (900 s by default),
* ngspice is not installed or writes no log,
* the markers of the log are missing, repeated or out of order, including a log
  that ends before ``batch_round end``,
* a fault line lies outside every trial, before the first marker, between two
  trials, after the last trial or on the console.

A load error of the deck, such as an unknown subcircuit, stops ngspice before
the first trial and fails the round in this way.

Benchmark
~~~~~~~~~

``python -m modalvref.sim.batch --benchmark --jobs N`` runs one round of
``core_op``, twelve trials of ``vdd`` from 1.6 V to 1.95 V at tt and ss and
27 C, once with the batch runner and once with one process for each trial, and
prints the trials per minute of each, the speed-up and the number of cores.
Both sides use the tool's own header. The figures are kept in the record Batch
runner benchmark.
