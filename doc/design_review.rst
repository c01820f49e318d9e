Design review
=============

The reference ``vref_bandgap`` turns the PTAT voltage of two substrate PNPs
into a current with a PMOS current conveyor and turns that current back into
a voltage with a super source follower, without resistors or an op-amp. Its
bias block ``vref_bias`` copies the reference's IBIAS into cascoded 1 uA sinks
and sources. The design review of the plan covered both blocks in three parts,
which looked for faults in ordinary operation, at limits and mode changes, and
against the budgets.

Findings
--------

The changes below are part of the current architecture. A finding that is not
covered yet names the pending row that tracks it.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 34 20

   * - ID
     - Finding
     - Severity
     - Change in the design
     - Covered by
   * - DR-1
     - M4 has no drain voltage at sf, the slow corner of pfet_01v8_lvt (VSG
       143 mV above tt, against 89 mV at ss). With n = 2, Ai = 0.5 and an
       L = 2 um unit, node P = VBE1 - VSG1 is 0.02 V at 0 C and -0.03 V at
       100 C, where M4 needs about 0.15 V. Widths cannot move P.
     - high
     - Headroom is checked at all five corners at 0 C and 100 C with 50 mV
       of margin, and sf binds. The lvt unit (L and series stacks of short
       devices) is a sizing variable, and n is sized from P at ss and sf at
       100 C. A conveyor with M3 and M4 at equal drain voltage is the
       fallback.
     - ``modal-vref size`` prints P and the margin of M4 (H-M2) at every
       corner and at 0 C, 27 C and 100 C, marks a margin under 50 mV and
       exits with 1, with test cases at 49 mV and 51 mV. The loop bench
       prints V(P) and P - vdsat4 at the crossing at every corner and at
       0 C, 27 C and 100 C (``make check-loop``, ``tests/test_loop.py``).
   * - DR-2
     - The kit does not give the ratio-only gain. M1 runs in moderate
       inversion and M8 at about ten times its current density, so the gain
       bows by 2 mV to 18 mV over temperature. With m / r tuned at tt the
       drift is 4 mV to 13.5 mV at the other corners, and one unit of m
       moves every corner by about 13 mV.
     - high
     - A feasibility study on the kit comes before the layout of the whole
       reference, and M3 is split into about ten units. If no point meets
       the 3 mV drift row, that is recorded as the first attempt under the
       specification's rule for an unreachable row and the architecture goes
       back for a proposed change. Trim is left to the next release.
     - The feasibility study of the core (``modal-vref study``, report
       ``runs/feasibility.md``): no screened sizing meets 3 mV at every
       corner, and its best, 4.95 mV at sf and 1.6 V, is the first recorded
       attempt. ``size`` prints the span of VREF at every corner. The drift
       row of the sign-off waits for the temperature bench
       (``modal:review:DR-2``).
   * - DR-3
     - The core current moves 2.8 times over process and temperature
       (0.33 uA at fs and 0 C to 0.91 uA at sf and 100 C for 0.5 uA at tt
       and 27 C). The reference then draws 23.1 uA at sf and 100 C, and the
       bias outputs reach 0.65 uA to 1.81 uA. A bias bench fed from a fixed
       source would pass for the wrong reason.
     - high
     - The design value of I follows the worst corner (near 0.4 uA at tt and
       27 C). The bias rows bind the ratio error at 5% and the current at
       0.5 uA to 2.0 uA, with 2% and 0.8 uA to 1.2 uA as stretch rows. The
       bias bench instantiates the reference.
     - The op bench judges the supply_current row on the schematic at every
       corner and at 0 C, 27 C and 100 C, with IBIAS loaded by an NMOS
       diode. The bias bench with the reference instantiated is not written
       yet (``modal:review:DR-3``).
   * - DR-4
     - The start-up current cannot be measured on the extracted netlist.
       Extraction renumbers the devices, and 1 nA cannot be read from a
       13 uA supply.
     - high
     - The start-up path has pins of its own (VDD_START and VSS_START), tied
       to VDD and VSS one level up and measured through the bench's own
       sources. VSS_START touches no substrate tap.
     - The startup bench measures ``isu_na`` through the sources on
       VDD_START and VSS_START, and ``signoff run`` judges the
       startup_current row on the schematic at every corner, 0 C and
       100 C, 1.6 V and 1.95 V. The run on the extracted netlist waits for
       the layout (``modal:review:DR-4``).
   * - DR-5
     - The closed forms miss ngspice by far more than the stated tolerances.
       keff Vptat^2 gives 1.90 uA against 0.711 uA, and the derived gain
       gives 1.411 V against 1.240 V (1.362 V with the paper's printed
       1 / sqrt(n) form). The kit's dVBE is 128.5 mV at 27 C, not 119.1 mV.
     - medium
     - The gain form is settled by derivation and confirmed with level-1
       square-law devices within 0.1%. Predictions come from a loop solver
       on tables of the kit's devices. The closed forms serve the worked
       example and the first guess.
     - The derived gain form against a level-1 core in ngspice within 0.1%
       (``tests/test_level1.py``), the tabulated PTAT voltage within 1 mV of
       an ngspice operating point (``tests/test_tables.py``), and the
       predicted VREF and core current against ngspice on the schematic at tt
       and 27 C within 1% and 10%, and the noise budget against the noise
       testbench within 25% at 100 Hz (``tests/test_compare.py``).
   * - DR-6
     - A DC bench can pass on the zero-current state. A ``.dc temp`` run
       without a start-up path settled in the dead state at tt, ss and sf and
       printed 5e-8 mV peak to peak, which meets the 3 mV drift row.
     - medium
     - The start-up path acts in DC as well. A DC bench prints its figure as
       nan when VREF leaves 1.0 V to 1.3 V at any point. A planted fault
       disables the start-up path and must fail drift and line, not only
       settle.
     - Every DC bench has the guard, and the start-up path acts in DC. The
       fault startup_disabled is planted by ``signoff run`` with three
       entries: settle catches it on the schematic, while drift and line
       cannot be judged while their rows fail. On this sizing a DC bench
       finds the live state without the start-up path at every corner at
       27 C (``modal:review:DR-6``).
   * - DR-7
     - The super source follower rings with 10 pF on VREF (damping 0.18 to
       0.3, ringing near 2.9 MHz), and no bench would show it. A 1 uA load
       step switches M7 off at fs and 0 C, where it idles at 0.98 uA.
     - medium
     - A MIM capacitor of 3 pF to 5 pF from X to VREF compensates the
       follower (damping 0.5 to 0.6 in the same model). The load step is
       0.2 uA, and a binding stability row limits the overshoot to 25% with
       1 pF and 10 pF of load.
     - Not covered yet (``modal:review:DR-7``).
   * - DR-8
     - The CI budget assumed bench runs in series. About 205 runs plus 15 for
       each spec fault, with about 8 s of model loading each, take about
       33 minutes in series.
     - medium
     - Benches run side by side on the machine's cores, and each spec fault
       names the row with the fewest conditions. The wall time of the first
       full run is recorded.
     - Wall time of a full ``.ci/run``, recorded in
       ``runs/ci_wall_time.md``.
   * - DR-9
     - Refinement in batches of 200 trials per corner is a random search,
       because TPE learns only from finished trials and its first ten are
       random. A 0.05 wide window in m / r is hit about 1% of the time.
     - medium
     - Trials run in rounds of about ten, and each round is told to the
       sampler before the next is asked. ``size`` fixes the ratios found by
       the study, and ``refine`` moves the rest.
     - Not covered yet (``modal:review:DR-9``).
   * - DR-10
     - The weak-inversion screen passed n / Ai = 8 with 40% margin, while the
       broken loop at tt showed a fold in which P jumps from 0.02 V to
       0.31 V within a 15% step of current.
     - medium
     - The screen gives only a first guess. The loop bench decides, and a
       sizing needs one clean crossing with dT/dI < 0 and M4 saturated at
       every corner and temperature.
     - The loop bench with the loop broken at the drain of M1 and its check,
       which gates ``make test`` on the committed sizing at every corner and
       at 0 C, 27 C and 100 C (``make check-loop``, ``tests/test_loop.py``).
       The fold is a property of a loop broken at M6; with the current
       forced into M3 each point of the sweep has one state.
   * - DR-11
     - The planted fault of a dropped Q2 unit adds about 4 mV of tilt at tt,
       1 mV past the drift row, and cannot show a catch while drift already
       fails at ff and fs.
     - medium
     - A fault is judged only once its row passes without it, and it stays
       on the pending list until then. The design is not weakened to make a
       fault visible.
     - Not covered yet (``modal:review:DR-11``).

Second review of the plan
-------------------------

A second reading of the plan and the specification found four more cases. No
simulation was run for them.

Case 1. Settling on a dead reference
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss and 0 C a start-up path of 0.25 nA needs 2 ms to lift a 1 pF core node
by 0.5 V. The startup bench is a transient and lies outside the guard of the
DC benches, so a run of a few hundred microseconds would end with VREF flat at
its dead level, take that as the final value and report a settling time under
100 us and a start-up current under 1 nA. Every bench therefore prints its
figures as nan unless VREF lies between 1.0 V and 1.3 V at the operating point
or at the end of the transient.

Status: not built yet, tracked by ``modal:bench:guard_every_bench``.

Case 2. Single loop crossing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop bench rejects points only in the feasibility study. Refinement can
later move n (for example from 2.5 to 4, where a fold was seen) and still pass
every row, while the shipped circuit has a second crossing. One clean crossing
T = 1 with dT/dI < 0 and M4 saturated, at all five corners and at 0 C, 27 C
and 100 C, is a pass condition of every refinement result, and a project check
gates CI on the committed sizing.

Status: not built yet, tracked by ``modal:check:single_crossing``.

Case 3. Base of the overshoot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The overshoot had no stated base. Taken as a percentage of the settled change,
a sound follower with a damping of about 0.4 would fail by thousands of
percent, and taken as a percentage of VREF, a ringing follower would pass.
``overshoot_pct`` is the first swing past the settled value to the opposite
side, divided by the deviation of the first peak from the settled value, so
the 25% limit corresponds to a damping of about 0.4.

Status: not built yet, tracked by ``modal:bench:overshoot_base``.

Case 4. Load on IBIAS
~~~~~~~~~~~~~~~~~~~~~

A bench that leaves IBIAS open misses the 2 I of M13 in the supply current
(19.7 uA printed against 21.4 uA in use at I = 0.84 uA), which hides a miss of
the 20 uA supply_current row. Every reference bench loads IBIAS with the input
of the bias block or an equivalent NMOS diode to VSS, so ``idd_ua`` includes
the current of M13.

Status: not built yet, tracked by ``modal:bench:ibias_load``.
