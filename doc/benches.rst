Testbenches
===========

The testbenches of ``vref_bandgap`` and ``vref_bias`` are plain ngspice decks
in ``benches/``, one for each kind of figure. The same decks are run by the
sizing tool, under a header of its own, and by ``signoff run`` on the
extracted netlists at the corners tt, ss, ff, sf and fs, with the temperatures
and supply ends that each specification row adds. Of the benches of the table
below ``op``, ``temp``, ``line``, ``noise``, ``startup`` and ``loop`` are
written, and all but ``loop`` are a ``[[bench]]`` of the sign-off. ``psrr``,
``rout``, ``mc`` and ``bias`` are not written yet. ``loop`` and the tool
benches ``core_op`` and ``core_ac`` are run by the sizing tool alone. No bench
holds a node set or an initial condition; the start-up path of the reference
brings every analysis to the live state.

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
Every bench (DC, AC, noise and transient) prints its figures as nan unless
VREF lies between 1.0 V and 1.3 V at every point of a DC sweep, at the
operating point of an AC or noise run, and at the end of a transient (design
review, finding DR-6, and second review of the plan, case 1).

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
     - ``.tran``, VDD ramps from 0 V in 10 us
     - ``t_settle_us``, ``isu_na`` (current in VDD_START and VSS_START after
       settling)
   * - rout
     - ``.tran``, 0.2 uA load step on VREF with load ``{cload}``
     - ``rout_ohm``, ``overshoot_pct``
   * - loop
     - ``.dc`` of the broken outer loop
     - return ratio and V(P) at the crossing, number of crossings
   * - mc
     - operating point over mismatch samples (40 fixed seeds in CI)
     - ``vref``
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

``startup`` ramps VDD from 0 V to ``{vdd}`` in 10 us and runs 200 us in
0.1 us steps. ``t_settle_us`` counts from the start of the ramp until VREF
stays within 1% of its final value, the value at the end of the run, which the
guard checks. A core that has not started by the end rests below 1.0 V and
prints nan, so it misses the settle row. A VREF still outside the 1% band at
the last step but one prints a time near 200 us, past the 100 us of the row.
``isu_na`` is the current in VDD_START and VSS_START together at the end of
the run. The measurement code of each bench is tested on stand-in sources of a
known VREF in place of the reference.

Overshoot
~~~~~~~~~

``overshoot_pct`` is the first swing past the settled value to the opposite
side, divided by the deviation of the first peak from the settled value. The
25% limit of the stability row therefore corresponds to a damping of about
0.4.

Loop crossings
~~~~~~~~~~~~~~

The loop bench breaks the outer loop, injects a current and counts the points
where the return ratio T crosses 1. A sizing passes only with one clean
crossing with dT/dI < 0 and M4 saturated, at every corner and at 0 C, 27 C
and 100 C. The weak-inversion screen of the design equations is not enough,
because a fold in T(I) can pass it (the design review of the plan, finding
DR-10).

The loop is broken in a copy of the netlists made in the run folder, and the
committed netlists are left as they are. The copy adds the cell
``vref_bandgap_loop``, which is ``vref_bandgap`` with the drain of every M1
instance on N moved to a new pin NM1 and with N brought out as a pin. The bench
``loop`` forces a test current Ix of 10^v(lx) A into N, the diode M3, and
sweeps lx by ``.dc`` from log10(2 nA) to log10(4 uA) in 330 steps. A VCVS
holds NM1 at the voltage of N, so that M1 works at its own drain voltage, and
the current that M1 returns is read through that source. The return ratio is
T = I(M1) / Ix, and the PMOS mirror, M6 and the conveyor work as in the closed
loop. The bench has the common set-up and runs under the tool's header like
the tool benches. It is not a ``[[bench]]`` of the sign-off, since it
instantiates the broken cell. It writes ``loop.txt`` with ``wrdata``, each
vector after its scale lx.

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

The check reads the table of each corner and temperature at 1.8 V. A missing,
ragged or garbled table, a value that is not finite, fewer than 20 points in
all or 20 a decade, or an Ix that does not rise from point to point fails the
point. A crossing lies where T changes side between neighbouring points and is
placed by linear interpolation in log Ix. A point exactly at 1 is one crossing
if its neighbours lie on opposite sides of 1, and a touch otherwise. A crossing
is falling when dT/dI < 0. The current, V(P), P - vdsat4 and VREF at a crossing
are interpolated in the same way, and its slope is dT/d ln Ix between the two
neighbours.

A point passes with exactly one crossing, falling, with P - vdsat4 >= 0 and
VREF inside the window of the guard at the crossing, and with no touch. The
guard is applied at the crossing, because VREF follows Ix along the sweep. The
worst point is a failing point if there is one, and otherwise the passing point
with the least P - vdsat4. ``python -m modalvref.loop`` (``make check-loop``,
part of ``make test``) prints one line for each point and the worst point, and
exits non-zero if any point fails or could not run. Ix at the crossing is the
core current I of the closed loop.

The loop is broken at M1 and not at M6, because with a current forced into
M6's place the conveyor has a second DC state below about 1 uA. In it M4 is in
triode with P below about 80 mV, M1 takes nearly all of the current of M11, and
T stays above 3. A ``.dc`` sweep then jumps between the two states where Newton
fails, and every jump across T = 1 counts as a crossing. With the current
forced into M3, M4 and M2 carry Ai Ix whatever M1 does, and each point has one
state.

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
round is run by ``modalvref.batch.run_round`` with the bench, the trials, the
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

``python -m modalvref.batch --benchmark --jobs N`` runs one round of
``core_op``, twelve trials of ``vdd`` from 1.6 V to 1.95 V at tt and ss and
27 C, once with the batch runner and once with one process for each trial, and
prints the trials per minute of each, the speed-up and the number of cores.
Both sides use the tool's own header. The figures are kept in the record Batch
runner benchmark.
