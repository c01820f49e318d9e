Output stage and compensation
=============================

VREF is driven by a super source follower. M12 sources 10 I into VREF, the
follower M8 passes m I from VREF to X, where M5 sinks it, and the shunt M7
takes the rest from VREF. With m = 4.4 M7 carries 5.6 I, which is 1.64 uA at
tt and 27 C and 1.08 uA at fs and 0 C. A load on VREF is taken from M7: VREF
falls, M8 passes less current into X, X falls, and M7 sinks less. The loop
runs through two high-impedance nodes, X and VREF, so it has two poles and
rings with a load capacitance on VREF (design review, finding DR-7). Its gain
at low frequency is about 41 dB at every point run.

CC, from X to VREF, compensates the loop. It is made of the kit's MIM
capacitor ``sky130_fd_pr__cap_mim_m3_1`` in three square units of 20 um by
20 um, about 0.8 pF each, in the ``[compensation]`` table of the sizing
record. The top plates are on X. The bottom plates, on metal 3, are on VREF,
where their parasitic capacitance only adds to the load. A unit is no larger
than the 30 um square that Magic's device generator draws, and the netlist
writer repeats the instance (``xcc_0`` to ``xcc_2``) as the layout will draw
it.

Sizing of CC
------------

``python -m modalvref.sizing.compensation`` runs the ``rout`` bench (Testbenches,
section Load step) at the 20 points of the stability row, every corner at 0 C
and 100 C with 1 pF and 10 pF, for MIM arrays of one to four equal square
units of 10 um to 30 um, smallest area first, and takes the first whose worst
``overshoot_pct`` and worst ``ring_pct`` both hold 20%. The target leaves
5 points of the row's 25% for the parasitics of the layout. The ring is held
as well as the overshoot because a slow tail of VREF can hide a ringing
follower from ``overshoot_pct``. ``--write`` writes the chosen array into the
record, with the search's figures in its reason, and ``--report`` writes
``runs/load_step.md`` at the recorded sizing.

In the search of ``runs/load_step.md`` the overshoot first held the row's 25%
with one unit of 25 um (625 um2, 23.1%). One unit of 30 um held 19.1% of
overshoot but left a ring of 21.1%, and three units of 20 um (1200 um2) were
the first to hold 20% of both, with 15.5% and 16.6% at ss, 0 C and 10 pF. A
small CC makes the 10 pF case worse before it makes it better: without CC
``overshoot_pct`` read 0% at 0 C and 10 pF, with the ring near 30% under the
tail, and one unit of 10 um read 28.1%.

Load step
---------

With CC in place, on the schematic (``runs/load_step.md``):

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Worst
     - At
   * - ``overshoot_pct``, stability row (at most 25%)
     - 15.5%
     - ss, 0 C, 10 pF
   * - ``ring_pct``
     - 16.6%
     - ss, 0 C, 10 pF
   * - ``overshoot_pct`` without CC
     - 43.5%
     - ss, 0 C, 1 pF
   * - ``rout_ohm``, output_resistance stretch row (at most 500 Ohm)
     - 2967 Ohm
     - fs, 27 C, 10 pF

With 1 pF the follower no longer rings at all, and the first peak is 6.0 mV to
7.2 mV at 0 C, against 3.5 mV without CC at fs, because the compensated loop
takes longer to respond. No row bounds the first peak.

The output resistance is the resistance at VREF with the loop open, set by
M12, M7 and M8 into the high impedance of X, divided by the loop gain. It
lies between 1.7 kOhm and 5.0 kOhm at every point run, against the 500 Ohm of
the stretch row, and CC leaves it as it was (2115 Ohm at tt, 27 C and 10 pF
with and without). Reaching 500 Ohm at fs and 27 C takes about six times the
loop gain or the transconductance of M7, which moves the core's currents and
headroom, so the row is a listed miss (``modal:stretch:output_resistance``).

M7 gives up the load current. At fs and 0 C, where it carries least, it
carries 1.082 uA ahead of the step, 0.884 uA settled with the 0.2 uA load, and
0.831 uA at its least during the step with 10 pF, so it stays on. The drop of
0.198 uA against the 0.2 uA step is the hand check of the figure: M12 and M8
hold their currents, so M7 must give up the whole load.

Phase margin
------------

``python -m modalvref.sizing.follower`` takes the loop gain of the follower in
a copy of the netlists whose cell ``vref_bandgap_follower`` has the gate of M7
moved from X to a new pin XM7. The bench ``follower`` puts a 0 V source with
an AC voltage between X and XM7 and a current source at the same break, and
runs ``.ac`` from 1 kHz to 1 GHz twice, once with each injection. With
Tv = -v(X) / v(XM7) from the voltage injection and Ti = -i(vinj) / i(vsense)
from the current injection, the loop gain is T = (Tv Ti - 1) / (Tv + Ti + 2),
which holds whatever the impedances on either side of the break. The gate of
M7 is not a low-impedance node on either side, and a plain voltage ratio
there was 19 degrees off on a stand-in of known gain. Exactly one falling
crossing of abs(T) = 1 is accepted. The phase margin is the angle of T from -1
the short way at that crossing, and every frequency where T passes -180
degrees with abs(T) above 1 is listed, because the broken loop can have a
right-half-plane pole pair.

The phase margin gives the damping of a second-order loop,
PM = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)), and with it the
overshoot exp(-pi zeta / sqrt(1 - zeta^2)), which is the measure of
``overshoot_pct``. Beside the load step (``runs/load_step.md``):

.. list-table::
   :header-rows: 1
   :widths: 22 16 18 22 22

   * - Point
     - Unity gain (MHz)
     - Phase margin (deg)
     - Predicted overshoot (%)
     - ``overshoot_pct`` (%)
   * - tt, 27 C, 10 pF
     - 0.641
     - 54.6
     - 13.6
     - 12.2
   * - fs, 0 C, 10 pF
     - 0.474
     - 53.9
     - 14.3
     - 14.0
   * - tt, 27 C, 1 pF
     - 4.59
     - 86.3
     - 0.0
     - 0.0
   * - fs, 0 C, 1 pF
     - 3.35
     - 86.1
     - 0.0
     - 0.0

A test holds the two within 5 points at tt, 27 C and 10 pF
(``tests/test_compensation.py``). Without CC the estimate and the load step
were further apart: at fs and 0 C the margin was 19.9 degrees with 1 pF
(57.2% predicted against a ring of 52.0% and 55.1% on the two edges of the
load step) and 37.8 degrees with 10 pF (31.6% predicted against a ring of
27.9%, while ``overshoot_pct`` read 0% because of the tail).

Other rows with CC
------------------

CC adds a path from X to VREF that matters only far above the frequencies of
the other rows. ``signoff sim`` on the schematic gives the same worst drift
(5.84 mV at sf and 1.95 V), line change (1.01 mV), PSRR at 1 kHz (50.0 dB) and
noise at 100 Hz (8.47 uV/rtHz) with CC as without it, and the start-up
current once settled is unchanged (0.0204 nA). The worst settling time from
the supply ramp moved from 13.9 us to 15.0 us, both at sf, 0 C and 1.6 V
(``runs/load_step.md``).
