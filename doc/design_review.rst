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
       nan when VREF leaves the live band at any point (0.5 V to 1.2 V, set
       between the dead and latched states, Testbenches, section Guard). A planted fault
       disables the start-up path and must fail drift and line, not only
       settle.
     - Every DC bench has the guard, its solve starts from the node sets of
       the dead state, and it ends with a transient operating point from the
       zero state with the supplies ramped over 10 us, which voids every
       figure unless VREF is then live (Testbenches, section Node sets).
       Without the start-up path ``op`` reads nan at every corner at 0 C and
       27 C and at ss and sf at 100 C, and every DC bench reads nan at tt,
       27 C and 1.8 V, while Newton alone still finds the live state there
       (``tests/test_supply.py``). At tt, ff and fs at 100 C the core comes
       up by itself. The fault startup_disabled is planted by ``signoff run``
       with three entries, and settle and line catch it on the schematic
       (line at 12 of its 15 points). The drift entry is judged once the
       drift row passes (``vref:faults:startup_disabled_drift`` on the
       pending list).
   * - DR-7
     - The super source follower rings with 10 pF on VREF (damping 0.18 to
       0.3, ringing near 2.9 MHz), and no bench would show it. A 1 uA load
       step switches M7 off at fs and 0 C, where it idles at 0.98 uA.
     - medium
     - A MIM capacitor of 3 pF to 5 pF from X to VREF compensates the
       follower (damping 0.5 to 0.6 in the same model). The load step is
       0.2 uA, and a binding stability row limits the overshoot to 25% with
       1 pF and 10 pF of load.
     - The ``rout`` bench judges the stability row at its 20 points in
       ``signoff run``. CC, three MIM units of 20 um by 20 um (about
       2.4 pF), is sized by ``python -m modalvref.sizing.compensation``, and
       the worst overshoot on the schematic is 15.5% at ss, 0 C and 10 pF,
       against 43.5% without CC at ss, 0 C and 1 pF. The phase margin from
       the follower's loop gain (53.9 to 54.6 degrees with 10 pF) predicts
       the overshoot within 1.4 points at tt, 27 C and fs, 0 C
       (``tests/test_compensation.py``). M7 carries 0.831 uA at its least
       during the step at fs and 0 C (``runs/load_step.md``,
       ``doc/follower.rst``).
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
     - ``tests/test_refine.py``: a search of 25 trials runs in rounds of 10,
       10 and 5, numbered in order
       (``test_rounds_of_ten_and_a_short_last_round``), each trial is asked
       only once every earlier round is told
       (``test_each_round_is_told_before_the_next_is_asked``), and with the
       same seed TPE in rounds of ten beats an equal count of random trials
       (``test_tpe_beats_an_equal_count_of_random_trials``). The run of the
       report Refinement of the reference asked and told its 1000 trials in
       rounds of 10.
   * - DR-10
     - The weak-inversion screen passed n / Ai = 8 with 40% margin, while the
       broken loop at tt showed a fold in which P jumps from 0.02 V to
       0.31 V within a 15% step of current.
     - medium
     - The screen gives only a first guess. The loop bench decides, and a
       sizing needs one clean crossing with dT/dI < 0 and M4 saturated at
       every corner and temperature.
     - The loop bench with the loop broken at the drain of M1 and at G, and
       its check, which gates ``make test`` on the committed sizing at every
       corner and at 0 C, 27 C and 100 C (``make check-loop``,
       ``tests/test_loop.py``).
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
figures as nan unless VREF lies in its live band at the operating point or at
the end of the transient. The band was first the 1.0 V to 1.3 V of the vref
row, and is now 0.5 V to 1.2 V, between the dead and latched states of the
schematic, so that a live mismatch sample below 1.0 V still has a drift.

Status: built. The op, mc, temp, line, noise, psrr, startup and rout benches
and the tool benches print nan outside the band (``tests/test_benches.py``,
``tests/test_rout.py``).

Case 2. Single loop crossing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop bench rejects points only in the feasibility study. Refinement can
later move n (for example from 2.5 to 4, where a fold was seen) and still pass
every row, while the shipped circuit has a second crossing. One clean crossing
T = 1 with dT/dI < 0 and M4 saturated, at all five corners and at 0 C, 27 C
and 100 C, is a pass condition of every refinement result, and a project check
gates CI on the committed sizing.

Status: built. ``make check-loop`` gates ``make test`` on the committed sizing
with the loop broken at the drain of M1 and at G (finding DR-10 and DR-14).

Case 3. Base of the overshoot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The overshoot had no stated base. Taken as a percentage of the settled change,
a sound follower with a damping of about 0.4 would fail by thousands of
percent, and taken as a percentage of VREF, a ringing follower would pass.
``overshoot_pct`` is the first swing past the settled value to the opposite
side, divided by the deviation of the first peak from the settled value, so
the 25% limit corresponds to a damping of about 0.4.

Status: built in the measure of the ``rout`` bench (``modalvref.sim.step``,
``tests/test_rout.py``). On the reference the base has one weakness. A slow
tail of about 1 us can hold VREF on one side of its settled value while the
follower rings, so ``overshoot_pct`` read 0% without compensation at 0 C and
10 pF at every corner, while each swing of the ring was still 28% to 32% of
the one before. The bench therefore also
prints ``ring_pct``, the decrement of the first two swings, and CC is sized to
hold both figures (Output stage and compensation). The stability row judges
``overshoot_pct`` alone.

Case 4. Load on IBIAS
~~~~~~~~~~~~~~~~~~~~~

A bench that leaves IBIAS open misses the 2 I of M13 in the supply current
(19.7 uA printed against 21.4 uA in use at I = 0.84 uA), which hides a miss of
the 20 uA supply_current row. Every reference bench loads IBIAS with the input
of the bias block or an equivalent NMOS diode to VSS, so ``idd_ua`` includes
the current of M13.

Status: every bench of the reference loads IBIAS with twenty units of an
nfet_01v8 diode (W = 1 um, L = 2 um). The bias bench, which will load it with
the bias block itself, is not written yet (``modal:bench:ibias_load``).

Third revision: supply path, start-up and mismatch
--------------------------------------------------

The first measurements of the whole reference on the schematic found that the
supply reaches VREF through the drain of M6, and the review of the revised
plan found that its start-up path could not be judged by the benches of the
time. DR-12 to DR-15 are covered by the cascode MC6 and the new start-up path
(Supply path and start-up). DR-16 is covered by the netlist writer and the
mismatch budget (Mismatch budget), and DR-17 by the refinement (Sizing,
section Refinement).

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 34 20

   * - ID
     - Finding
     - Severity
     - Change in the design
     - Covered by
   * - DR-12
     - The supply reaches VREF through the drain of M6, which sits at G and
       follows VDD one for one. At sf, 100 C and 1.6 V the PSRR at 1 kHz was
       37.1 dB against the 40 dB row and the line change 4.74 mV against
       5 mV. Longer M6 or PMOS mirror devices gain under 1 dB.
     - high
     - MC6, ten sink units with the gate on R, holds the drain of M6 at G6,
       0.18 V to 0.28 V above VSS. m was chosen again with MC6 in place.
     - The psrr bench judges the psrr row at its 20 points in ``signoff run``
       (50.0 dB at worst, sf, 100 C, 1.6 V) and the line bench the line row
       (1.01 mV at worst). ``tests/test_supply.py`` holds the PSRR at 1 kHz
       against the slope of a ``.dc`` run at sf, 100 C and 1.6 V within
       1 dB. The figures before and after are in the record Supply path and
       start-up.
   * - DR-13
     - The start-up current was read at the last time point, where the
       trapezoidal rule rings with alternating sign: 0.222 nA at sf, 0 C and
       1.6 V against 0.0016 nA with the gear method.
     - medium
     - The startup bench averages the currents of VDD_START and VSS_START
       over the last 10 us of the run.
     - A test on a deck whose last points ring holds the averaged reading
       within 5% of the operating point's current (``tests/test_benches.py``).
   * - DR-14
     - With MC6 biased from VREF the reference never started from a 10 us
       ramp, while the operating point, PSRR, line and loop bench all looked
       live. The old path sensed N, which its own injector held up.
     - high
     - MC6 takes its gate from R. The start-up path injects into N and R and
       senses the current that MC6 passes into the mirror (a copy of M9),
       against a copy of the injection, and the loop bench is broken at G as
       well as at the drain of M1.
     - The settle row at its 20 points in ``signoff run``; ``make
       check-ramp`` starts the reference from 1 us, 10 us and 1 ms ramps at
       ss, sf and fs at 0 C and 1.6 V and at ff at 100 C and 1.95 V, and a
       sizing without the start-up path fails it (``tests/test_ramp.py``);
       ``make check-loop`` with both breaks. The refinement runs the 10 us
       ramp at the same four points on each round's best before it can be
       written, and a sizing that does not start is never chosen
       (``tests/test_refine.py``). A collapse of the core while VDD stays
       up is not restarted by the path (``modal:startup:restart_after_collapse``).
   * - DR-15
     - The start-up leg S2 to S3 drew 16.1 nA from VDD to VSS at ff, 100 C
       and 1.95 V once settled, which the startup bench could not see
       because only S1 was on VDD_START.
     - high
     - Every start-up device takes its supply from VDD_START and returns to
       VSS_START, bodies and wells included, and the netlist writer refuses
       a record whose start-up device touches VDD or VSS. No start-up device
       conducts once settled.
     - ``tests/test_netlist.py`` (records with a start-up device on VDD and
       with a body on VSS fail); the startup_current row at its 20 points in
       ``signoff run``; the largest drain current of any start-up device at
       the operating point in the record Supply path and start-up (16.1 nA
       before, 0.0034 nA after, at ff, 100 C and 1.95 V), held against the
       same leg moved onto VDD_START (``tests/test_supply_report.py``).
   * - DR-16
     - The kit scales its mismatch draw by 1 / sqrt(l w mult) and mult stays
       1 under m=, so a ten-unit device gets the offset of one unit.
     - high
     - The netlist writer gives every single-device kit unit mult= equal to
       m=, as the layout will be extracted (netgen's LVS with the kit's setup
       deletes mult, so the line matches four laid-out units). The mismatch
       budget divides each unit's sigma by the square root of its count for
       every core device, M8 and M9 to M13 included.
     - ``test_ten_unit_device_draws_a_tenth_of_the_variance`` in
       ``tests/test_mismatch_tables.py`` (0.618 mV against 0.627 mV for ten
       units of nfet_01v8 2/2, and the unit's own sigma with mult= removed);
       ``tests/test_netlist.py`` (mult= equals m= on every kit device);
       ``tests/test_lvs_mult.py`` (netgen on a laid-out cell of four units);
       the budget against the sign-off's 40 samples within 25% in
       ``tests/test_mismatch.py`` (22.44 mV against 20.14 mV, and 43.76 mV
       before the change, Mismatch budget).
   * - DR-17
     - A stretch row inside the refinement's feasibility test would let the
       search chase spread ahead of drift.
     - medium
     - Feasibility holds the binding rows other than drift, the headroom, one
       loop crossing and the ramp start-up; drift is the objective and sigma
       only breaks near-ties.
     - ``tests/test_refine.py``: every sigma scaled by 100 or reversed leaves
       the search and the chosen trial unchanged, and within 0.2 mV of the
       least drift the lower sigma is chosen in either order; the run of
       runs/refine.md reports the sigma of every simulated trial.

Fourth revision: the layout of both blocks
------------------------------------------

The fourth revision of the plan covers the layout of both blocks and the
fault and extraction lines of the verification. Its review ran small
extraction and LVS experiments through the sign-off. The MOS templates and
the two mirror banks are built (Mirror banks), and the conveyor row, the
start-up cell, the assembly of ``vref_bandgap`` and the bias block are not
yet.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 34 20

   * - ID
     - Finding
     - Severity
     - Change in the design
     - Covered by
   * - DR-18
     - The Q2-dropped fault cannot be planted in the sizing record, because
       every row of the array holds an odd count, and turning a Q2 place of
       the 3-5-3 array into a dummy leaves other emitters floating unless the
       place lies in the column of Q1.
     - high
     - The fault is a patch to a copy of the array generator and the netlist
       writer that makes a Q2 unit in the column of Q1 a dummy on VSS; LVS of
       the copy must pass and drift must fail.
     - Not covered yet: the fault is not written, and it can be judged only
       once the drift row passes (``modal:fault:q2_dropped``,
       ``modal:review:DR-11``).
   * - DR-19
     - M7 may be nfet_01v8_lvt, and the plan had no lvt NMOS template; a
       column drawn without lvtn fails LVS against an lvt schematic.
     - medium
     - nmos_lvt template with lvtn at the kit's width and spacing; the record
       refuses a device that no template draws.
     - ``tests/test_record.py`` (a unit of nfet_g5v0d10v5 is refused) and
       ``tests/test_mos_templates.py`` (every flavour the record accepts has
       a template, lvtn on the lvt flavours alone). LVS of a row of three
       nmos_lvt units between dummies passed, and the same layout against an
       nfet_01v8 schematic failed ("nfet_01v8_lvt: 1 in the layout, 0 in the
       schematic"), in a run of the sign-off on a test cell. ``vref_nmirror``
       built from a copy of the record with M7 as nfet_01v8_lvt passed DRC
       and LVS (6 devices and 8 ports) in a run of the sign-off on that copy.
       CI repeats neither run, and signs the bank off with M7 as nfet_01v8,
       the record's flavour (``modal:review:DR-19``).
   * - DR-20
     - The specification asks for Magic RC extraction, and the sign-off's
       default is capacitance alone.
     - medium
     - ``parasitics = "rc"`` on every cell that holds a MOS device, "c" on
       the PNP array.
     - ``signoff/vref.toml`` sets "rc" on ``vref_nmirror`` and
       ``vref_pmirror``, whose extraction passes in ``signoff run``; the
       PNP array keeps the default.
   * - DR-21
     - Nothing checked that a ring is tied to its net; LVS cannot see a
       contacted ring tied to nothing.
     - medium
     - The ring check traces each ring's tap with klayout.db to a label of
       the net that the record names for it.
     - ``tests/test_guard_ring.py``: the PNP array and both banks fail with
       their rail port moved off the ring although the ring is closed and
       contacted; synthetic ntap and ptap rings tied through metal pass and
       untied ones fail. The deep n-well ring of the start-up cell waits for
       that cell (``modal:layout:startup_cell``).
   * - DR-22
     - The bias block had no layout in the plan, so its binding rows could
       never be judged after extraction.
     - medium
     - ``vref_bias`` in the layout plan, with interdigitated mirrors, dummies,
       cascodes, a ring and a schematic of its own.
     - Not covered yet: the bias block is not built
       (``modal:layout:vref_bias``).
   * - DR-23
     - A short power-down left G below VSS, so S3 lifted Z during the ramp
       back and the path did not arm.
     - high
     - S7, gate capacitance from Z to VSS_START.
     - The startup bench's three power-downs; ``tests/test_ramp.py``.
