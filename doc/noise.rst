Noise budget
============

The output noise of ``vref_bandgap`` is the sum over its devices of each
device's noise current times the square of its transfer to VREF. The budget is
taken at the operating point that the loop solver finds on the kit tables, at
any corner, temperature and supply, and is printed by ``modal-vref size``.

Method
------

Every MOS device is a noise current between its drain and source, and Q1 and
Q2 are noise currents between their emitter and VSS. The current of one unit
is read from the noise tables at the unit's current (Kit device tables,
section Tables): thermal noise as 4 k T gamma gm and flicker noise at 10 Hz,
100 Hz and 1 kHz for a MOS unit, and shot noise as a multiple of 2 q I plus the
flicker noise of the base current for a PNP unit. A device of N units carries
N times the density of one unit at 1 / N of its current. A stack is tabulated
as a whole, so the flicker noise of its inner devices is included.

The transfer of each device is found on a small-signal model of the whole
reference at the solved operating point. Every device enters the nodal
matrix of the nodes R, S, P, N, X, G, VREF and IBIAS, and G6 when the record
holds the cascode MC6, with its gm and gds from the tables at its own current
and drain voltage, Q1 and Q2 with their conductance dIe/dVBE, and IBIAS with
the NMOS diode of the testbenches. The devices are connected as the netlist
writer connects them, so M6 drains into G6 with the cascode and into G
without it. VDD and VSS are quiet. A unit current from drain to source of
one device then gives its transfer in V/A. The model holds no capacitance, so
it is the transfer at low frequency. At 100 Hz the imaginary part of the M3
transfer is at most 0.03% of its real part in ngspice in the first sizing and
0.05% in the recorded one, so this costs nothing at the frequencies of the
budget.

MC6 is the one device whose source sits above its body, and it also gets a
body transconductance gmb = gm dVGS/dVSB, from the slope of the threshold
shift in the body-effect table (Kit device tables, section Body effect). At
tt and 27 C the table gives gmb / gm = 0.222 for MC6, as does ngspice
(gmbs / gm). Leaving gmb out changes the transfer of MC6 by a fifth and the
total by 0.003%, because MC6 passes the noise of M6 on to G whatever its
source impedance.

The start-up devices, the names S1, S2 and so on of the record, are off at
the operating point and are left out of the budget, which lists them as left
out. ngspice's per-device noise of the same devices is read with the rest,
and is below 1e-7 uV/rtHz at tt and 27 C.

Some short lvt units leak so much at ff and fs that, diode-connected, they
never carry the lowest currents of the noise table. Where a unit runs below
its lowest tabulated current, but not below a tenth of it, its noise is scaled
from that current as for weak inversion (thermal noise as I and flicker noise
as I^2), and ``size`` prints a note. M2 of the first sizing needs this at
ff, 0 C and at fs, and M2 of the recorded sizing at every corner at 0 C. A
current further below the table is an error.

Gate area for a target
----------------------

``size --noise-target`` (10 uV/rtHz by default, the limit of the noise row)
prints the gate area of each device group, the unit of the sizing record,
that meets the target at every corner and temperature with the least total
area. Flicker noise of a group is taken to fall as 1 / (W L) when W and L
grow together at a fixed current, which keeps gm and the transfers. Thermal
noise and the PNP do not move. With Fg the flicker power of group g at the
output and Ag its area, the least total area gives group g the area
sqrt(Fg Ag) times the sum of sqrt(Fh Ah) over all groups, divided by the
target squared less the fixed part. The largest area over the points is
printed. The law is held against the tables: nfet_01v8 of W = 2 um and
L = 4 um has 1/3.93 of the flicker density of W = 1 um and L = 2 um at equal
current.

Budget of the first sizing
--------------------------

The tables of this section and the next are those of the first sizing, made
before the feasibility study, at tt, 27 C and 1.8 V, from the run of the report
Noise budget of the first sizing. The solver and budget give the first sizing
the same total with the cascode in the model, since it has no MC6.

The recorded sizing (W = 2 um, L = 2 um sink unit, with MC6) gives
7.832 uV/rtHz at tt and 27 C against 7.831 uV/rtHz from the noise testbench,
with M3 and M4 at 94% of the power and MC6 below 0.001 uV/rtHz. Over the
corners at 0 C, 27 C and 100 C the budget gives 6.403 uV/rtHz (fs, 100 C) to
8.465 uV/rtHz (ss, 0 C) and agrees with the noise testbench within 1.91% (sf,
100 C). The testbench gives at most 8.474 uV/rtHz (ss, 0 C). These figures
come from ``modal-vref compare`` and from ``compare.noise_points``, the
function behind ``compare --corners``, run with three ngspice processes.

.. list-table::
   :header-rows: 1

   * - Device
     - Group
     - Transfer (V/uA)
     - 10 Hz (uV/rtHz)
     - 100 Hz (uV/rtHz)
     - 1 kHz (uV/rtHz)
     - Share at 100 Hz
   * - M3
     - sink
     - -2.101
     - 19.28
     - 7.365
     - 2.889
     - 45.6%
   * - M4
     - sink
     - 2.624
     - 16.68
     - 6.372
     - 2.501
     - 34.1%
   * - M1
     - conveyor
     - -2.043
     - 11.12
     - 4.045
     - 1.494
     - 13.7%
   * - M2
     - conveyor
     - 2.243
     - 6.115
     - 2.231
     - 0.839
     - 4.2%
   * - M5
     - sink
     - 0.152
     - 3.170
     - 1.211
     - 0.475
     - 1.2%
   * - M8
     - conveyor
     - 0.155
     - 2.723
     - 0.989
     - 0.361
     - 0.8%
   * - M6
     - sink
     - 0.108
     - 1.113
     - 0.425
     - 0.166
     - 0.2%
   * - M10
     - source
     - 0.381
     - 1.082
     - 0.402
     - 0.171
     - 0.1%
   * - Q1
     - pnp
     - -0.059
     - 0.528
     - 0.176
     - 0.078
     - below 0.1%
   * - M11
     - source
     - -0.059
     - 0.451
     - 0.168
     - 0.071
     - below 0.1%
   * - Q2
     - pnp
     - 0.381
     - 0.318
     - 0.152
     - 0.124
     - below 0.1%
   * - M7, M9, M12, M13
     - shunt, source
     - 0.108 or less
     - 0.35 or less
     - 0.133 or less
     - 0.051 or less
     - below 0.1%
   * - Total
     -
     -
     - 28.84
     - 10.91
     - 4.241
     -

In the first sizing the sink unit (nfet_01v8, W = 1 um, L = 2 um) of M3 and M4
gives 80% of the output power. M1 and M3 share node N, and M2 and M4 node P, so each pair
reaches VREF with about the same transfer. M13 feeds only IBIAS and has no
transfer.

Over the corners the budget gives 6.18 uV/rtHz (fs, 100 C) to 12.08 uV/rtHz
(sf, 0 C) at 100 Hz, and 8 of the 15 points of the noise row are above
10 uV/rtHz. For 10 uV/rtHz at every point the least total area asks for
191 um^2 of the sink unit against 150 um^2 now and 16.7 um^2 of the conveyor
unit against 3.5 um^2, while the source and shunt units could shrink. The
conveyor unit is the stack that sets the headroom at sf, so its area is
resized together with the headroom in the feasibility study.

Comparison with ngspice
-----------------------

``modal-vref compare`` runs the noise testbench on the schematic at tt, 27 C
and 1.8 V (Testbenches, section Benches) and reads ngspice's per-device
output noise, summing the instances of a device (the units and stack links of
M1, the ten units of Q2). A device of the netlist that the budget does not
know fails the comparison, as does a set of device densities that does not
add up to ngspice's total. The stated tolerance is 25% at 100 Hz.

.. list-table::
   :header-rows: 1

   * - Rank
     - Budget
     - Density (uV/rtHz)
     - Share
     - ngspice
     - Density (uV/rtHz)
     - Share
   * - 1
     - M3
     - 7.365
     - 45.6%
     - M3
     - 7.378
     - 45.9%
   * - 2
     - M4
     - 6.372
     - 34.1%
     - M4
     - 6.402
     - 34.6%
   * - 3
     - M1
     - 4.045
     - 13.7%
     - M1
     - 3.917
     - 12.9%
   * - 4
     - M2
     - 2.231
     - 4.2%
     - M2
     - 2.235
     - 4.2%
   * - 5
     - M5
     - 1.211
     - 1.2%
     - M5
     - 1.209
     - 1.2%

The total is 10.912 uV/rtHz against 10.887 uV/rtHz from ngspice (+0.23%).
``compare --corners`` holds the budget against the noise testbench at every
corner and at 0 C, 27 C and 100 C as well. The largest error is +1.96% (ss,
100 C), and the points where M2 is scaled below its noise table agree within
0.9%.

The transfer is checked by a second simulation. ``compare`` adds a 1 A ac
current source inside a copy of the netlist from the drain of M3 to VSS and
runs ``.ac`` at 100 Hz (tool bench ``core_ac``). ngspice gives
-2.1027 V/uA against -2.1013 V/uA from the model, and the stated tolerance of
10% on the signed value catches a factor of 2 or a wrong sign.
