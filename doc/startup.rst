Supply path and start-up
========================

The supply reaches VREF mainly through the drain of M6. Without a cascode that
drain sits at G, one VSG below VDD, so the current of M6 rises with VDD, the
PMOS mirror copies the rise into Q1 and Q2, and VBE2 and VREF follow it. The
cascode MC6 holds the drain of M6 at a node of its own, G6, and the start-up
path releases the zero states of the core, including the one that MC6 adds.
Both are part of ``vref_bandgap`` and are written from the sizing record
(``design/vref_bandgap.toml``) like every other device.

Cascode of M6
-------------

MC6 is ten units of the sink unit of M3 to M6 (nfet_01v8, W = 2 um,
L = 2 um), with its drain on G, its source on G6, its body on VSS and its
gate on R. R sits one VBE above VSS (0.67 V to 0.81 V over the corners and
0 C to 100 C), so G6 sits one VGS of MC6 below R, at 0.18 V to 0.28 V, against
0.40 V to 0.52 V at N. M6 is then saturated with a lower drain voltage than
M3 and carries a few percent less current. That moves the gain of the
reference, so the count of M5 was chosen again with MC6 in place (44 units,
m = 4.4). The gate bias is made from a node of the reference itself and no
ideal source is left in the block.

The loop solver holds MC6 in the operating point and prints the saturation
margins of M6 and MC6 beside the other headroom margins (Sizing, section
Headroom).

Start-up path
-------------

The dead state of the reference has no current anywhere. In it G sits at the
supply, N, R, S, P, X and VREF at VSS, and MC6, whose gate is R, is off. The
conveyor has a second zero state in which P floats up with R and S through the
gate capacitance of M1 and M2, so that M1 is off while R is high. The start-up
path releases both. It draws from VDD_START and returns to VSS_START alone,
wells and bodies included, so that the startup bench can measure it through
its own sources. The netlist writer refuses a start-up device with a terminal
on VDD or VSS.

.. list-table::
   :header-rows: 1
   :widths: 8 30 30 32

   * - Device
     - Kit device, size
     - Drain, gate, source, body
     - Role
   * - S1
     - nfet_01v8, W = 0.42 um, L = 1 um
     - VDD_START, K, N, VSS_START
     - injects into N, so that M4 pulls P down and M1 conducts
   * - S2
     - nfet_01v8, W = 0.42 um, L = 1 um
     - VDD_START, K, R, VSS_START
     - injects into R, which lifts the gate of MC6 and the source of M1
   * - S3
     - one unit of the PMOS mirror (pfet_01v8_lvt, W = 1 um, L = 4 um)
     - Z, G, VDD_START, VDD_START
     - copies half the current that MC6 passes into M9
   * - S4
     - nfet_01v8, W = 0.42 um, L = 4 um
     - Z, K, N, VSS_START
     - pulls Z down with about a quarter of the current that S1 injects
   * - S5
     - pfet_01v8, W = 1 um, L = 0.5 um
     - K, Z, VDD_START, VDD_START
     - inverter from Z to K, pull-up
   * - S6
     - nfet_01v8, W = 0.42 um, L = 8 um
     - K, Z, VSS_START, VSS_START
     - inverter from Z to K, pull-down
   * - S7
     - nfet_01v8, four units of W = 4 um, L = 4 um
     - VSS_START, Z, VSS_START, VSS_START
     - gate capacitance from Z to VSS_START, holds Z low while VDD ramps

While VDD ramps, Z rests low and K follows VDD_START. S1 and S2 inject until
the current of M6 passes MC6 and M9 pulls G down. The path senses that
current in S3, a copy of M9, and not the current of M3, which S1 itself holds
up. S4 carries a copy of the injection, so Z rises only once the mirror
carries more than a fixed share of what is injected. Z then turns the inverter
over, K falls to VSS_START, S1, S2 and S4 turn off with their gates below their
sources, and the path holds its state through S3 alone. Once settled the path
carries only the leakage of its off devices.

Z rests low during the ramp only while S3 is off, and S3 is off only if G
starts the ramp at VSS. A power-down of a few microseconds does not leave G
there. The fall couples G, K, X, G6 and P below VSS, and at 0 C the charge
stays through the time at 0 V. On the ramp back G then lags VDD by about
0.2 V and S3 conducts with no current in the core. S7 puts 64 um2 of gate on
Z, which holds Z low through a 10 us ramp against that current, so K follows
VDD_START and S4 latches Z low on every ramp from 0 V. With the loop closed,
the current of S3 still lifts Z within about 1 us. S7 carries no DC current.

With the loop closed, M9 carries about the whole current of N (M6 mirrors M3,
which takes the current of M1 and all that S1 and S4 inject), and S3 carries
half of it, while S4 carries a quarter of what S1 injects. S3 then wins at
every level of K, so the path has no balanced state in which a DC solve could
rest with K part way up. A fixed reference current in place of S4 left such a
state, and a ``.dc temp`` sweep landed in it 300 mV to 400 mV above the live
VREF. Four units in S3 against a full copy of S1 in S4 left no such state, but
the larger leakage of S3 lifted Z during a 100 us ramp at fs, 0 C and 1.6 V,
and the reference did not start. S6 is long so that the inverter turns over
well above the level at which S4 holds Z.

S1, S2, S4, S6 and S7 have their bodies on VSS_START. In the layout they need a
p-well isolated from the substrate (deep n-well), because a body on the
substrate is VSS and two grounds that tap the substrate are shorted in
extraction.

Limits of the path
------------------

The path is set by the supply ramp. It arms on every 10 us ramp from 0 V,
from a discharged chip and after a short power-down alike. The startup bench
starts the reference once from a discharged chip and three times after a
power-down at each of the settle row's 20 points, and ``python -m
modalvref.ramp --cycle`` runs 24 power-downs at ff and fs, 0 C. In the
``signoff run`` of the change that added S7 every start settled within 8.2 us
to 14.3 us of the start of its ramp, and the 24 power-downs within 9.9 us to
12.8 us (section Checks).

Once K is low it stays low while VDD stays up, so a core that collapses later
restarts only by the growth of its own loop. With the mirror held off for 2 us
after settling, the reference restarts within 24 us at fs, 0 C and at ff,
100 C, but takes 201 us to 224 us to settle within 1% at ss and sf, 0 C
(``python -m modalvref.ramp --collapse``). That is a listed miss.

An operating point, a ``.dc`` or an ``.ac`` run of the schematic finds the
live state with or without the start-up path, so only a ramp transient shows
that the reference starts (Testbenches, section Settling time). Each DC bench
therefore ends with a transient operating point from the zero state with the
supplies ramped over 10 us, and reads nan unless VREF is then live
(Testbenches, section Node sets). Without the start-up path the core stays
dead in it at every corner at 0 C and 27 C and at ss and sf at 100 C, and
comes up by itself at tt, ff and fs at 100 C (``tests/test_supply.py``).

Checks
------

The settle and startup_current rows judge the startup bench at every corner,
at 0 C and 100 C and at 1.6 V and 1.95 V, a 10 us ramp from a discharged chip
and three ramps that each follow a short power-down (Testbenches, section
Settling time). ``make check-ramp`` (``python -m modalvref.ramp --cycle``,
part of ``make test``) also starts the reference from 1 us, 10 us and 1 ms
ramps at ss, sf and fs at 0 C and 1.6 V and at ff at 100 C and 1.95 V, the
points of the architecture's section Start-up, and fails when VREF has not
settled within 1% by 100 us after the end of the ramp. ``--cycle`` adds a
power-down at ff and fs, 0 C, 1.6 V and 1.95 V, with falls of 1 us and 10 us
and 1 us, 3 us or 10 us at 0 V, and holds the settling from the start of the
10 us ramp back to the settle row's 100 us (bench ``cycle``). ``--collapse`` adds the
restart after the mirror is held off, and ``--ramp`` takes other ramp times.
The benches ``ramp``, ``cycle`` and ``collapse`` run under the tool's header
and are not benches of the sign-off. The figures before and after the change,
at every corner and supply, are in the record Supply path and start-up
(``runs/supply_path.md``).
