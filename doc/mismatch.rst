Mismatch budget
===============

The untrimmed spread of VREF in ``vref_bandgap`` comes from the random
threshold offsets of its devices and the VEB offsets of its PNP units. The
kit models threshold mismatch alone for MOS devices, so the budget is the
root sum of squares over devices of each device's sensitivity times the
standard deviation of its offset. It is taken at the operating point that the
loop solver finds at tt, 27 C and 1.8 V, where the sign-off draws its
mismatch samples, and is printed by ``modal-vref size`` and by
``python -m modalvref.sizing.mismatch``.

Netlist
-------

The kit scales its mismatch draw by 1 / sqrt(L W mult) and leaves mult at 1
under m=, so a device written as one instance with m=10 alone draws the offset
of one unit. The netlist writer gives every single-device kit unit mult= equal
to m=, which draws the variance of N units, as the layout will be extracted
with one device a unit. netgen's LVS with the kit's setup deletes mult before it
compares, so such a line matches a laid-out cell of N separate units, as one
instance per unit does (``tests/test_lvs_mult.py``, four units of nfet_01v8
drawn and extracted with Magic). LVS therefore cannot see a mult= that differs
from m=, and ``tests/test_netlist.py`` holds the two equal on every kit device.
A stack is written as one instance per link and chain, so each unit draws its
own offsets.

Method
------

A device of N units draws N independent offsets, so its offset has the
standard deviation of one unit divided by sqrt(N). The unit's standard
deviation is read from the kit's mismatch table (Kit device tables, section
Mismatch), which holds the gate offset of every tabulated MOS unit and the VEB
offset of both PNP units, measured by Monte Carlo of the kit's own model.

The sensitivity of VREF to a device is taken on the same small-signal model
as the noise budget (Noise budget, section Method). An offset v in series
with the gate moves the drain current from drain to source by gm v, so the
sensitivity is gm times the device's transfer from a drain current to VREF.
An offset in series with the emitter of Q1 or Q2 moves its emitter current by
the junction's conductance dIe/dVBE times v. Every core device is included,
M8 and M9 to M13 among them. The start-up devices are off at the operating
point and are left out.

``python -m modalvref.sizing.mismatch --check`` holds the sensitivities against
ngspice on the schematic at tt, 27 C and 1.8 V. A copy of the netlists gets a
source of value ``{offset_NAME}`` in series with the gate of every core
device (every chain of a stack) and with the emitters of Q1 and Q2. The mc
bench then runs once with each offset at plus and minus 1 mV alone, in one
ngspice process on the batch runner, and the sensitivity is the difference
over 2 mV. The five largest must agree within 10%, which
``tests/test_mismatch.py`` also checks.

Figures
-------

Budget and sensitivities of the committed sizing (``python -m
modalvref.sizing.mismatch --check``, on the netlists of this document's commit):

.. list-table::
   :header-rows: 1

   * - Device
     - dVREF/dV, solver
     - dVREF/dV, ngspice
     - Unit sigma (mV)
     - Units
     - Sigma of VREF (mV)
     - Share of variance
   * - M1
     - -6.235
     - -6.233
     - 4.873
     - 4
     - 15.19
     - 45.8%
   * - M3
     - -12.877
     - -12.859
     - 1.984
     - 10
     - 8.08
     - 13.0%
   * - M4
     - 8.815
     - 8.799
     - 1.984
     - 5
     - 7.82
     - 12.1%
   * - M2
     - 5.149
     - 5.148
     - 4.873
     - 12
     - 7.24
     - 10.4%
   * - M8
     - 0.965
     - 0.965
     - 7.072
     - 1
     - 6.82
     - 9.2%
   * - M10
     - 2.032
     - 2.032
     - 4.873
     - 3
     - 5.72
     - 6.5%
   * - Q1
     - -6.310
     - -6.309
     - 0.447
     - 1
     - 2.82
     - 1.6%
   * - others
     -
     -
     -
     -
     - 2.6 together
     - 1.4%
   * - total
     -
     -
     -
     -
     - 22.44
     -

The budget gives 22.44 mV, 2.17% of VREF, against the 1.3333% of the spread
row. The conveyor device M1 carries nearly half of the variance, because the
lvt unit has the largest offset of any unit and only four units, and the loop
multiplies it by six. M3 and M4, whose ratio sets Ai, come next, and the
single-unit follower M8 and the mirror leg M10 follow.

The kit's lvt model moves VGS by only 0.79 to 0.89 of its own threshold shift
at 100 nA, so the table holds offsets 8% to 22% below sw_mm_vth0 / sqrt(W L)
for the lvt units. The budget reads the table, not the closed form.

Against Monte Carlo
-------------------

The sign-off's 40 mismatch samples at tt (seeds 1 to 40, the mc bench) give a
sigma of VREF of 20.14 mV about a mean of 1.0330 V, 1.95% (row spread on the
schematic in ``signoff run signoff/vref.toml``, and the same 40 seeds through
the tool's own header). ``make mc`` runs the mc and temp benches over 300 samples with the same header
(runs/mc.md), whose sigma of 21.83 mV the budget meets within 2.8%. The
sign-off draws its mismatch samples at the typical corner alone, so ``make
mc`` runs tt by default, and ``python -m modalvref.mc --corner`` adds others. The budget's 22.44 mV is 11.4% above it, inside the 25% that
``tests/test_mismatch.py`` allows, because the sigma of 40 draws is itself
uncertain by about 11%.

Before the netlist writer gave kit devices mult= equal to m=, every device
drew the offset of one unit, and the same 40 samples gave 43.76 mV (the mc
bench on a copy of the netlists with mult= removed, run with the tool's own
header and the same seeds). The design review's finding DR-16 has the cause.

Gate area for the spread row
----------------------------

``size`` and ``python -m modalvref.sizing.mismatch`` print the gate area of each
device group, the unit of the sizing record, with which the budget meets the
spread row at tt and 27 C with the least total area. The row allows
13.82 mV at VREF = 1.0362 V. A group's variance is taken to scale as
1 / (W L) at a fixed W / L and current, which keeps every sensitivity, and the
PNP array is fixed. Group g then needs sqrt(Vg Ag) times the sum over groups
of sqrt(Vh Ah), divided by the room left by the PNP, where V is the group's
variance now and A its area now.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Gate area now (um^2)
     - Needed (um^2)
   * - conveyor
     - M1, M2
     - 64.0
     - 319.5
   * - sink
     - M3, M4, M5, M6, MC6
     - 316.0
     - 477.1
   * - follower
     - M8
     - 2.0
     - 22.9
   * - source
     - M9 to M13
     - 204.0
     - 207.0
   * - shunt
     - M7
     - 4.0
     - 0.6

The spread row is a stretch row and is not met (``modal:stretch:spread``).
About 5 times the conveyor area and 11 times that of M8 would meet it at
today's sensitivities. The refinement (Sizing, section Refinement) takes the
budget's sigma at tt and 27 C for every trial on the kit tables. The sigma
never rejects a trial, because spread is a stretch row, and it only breaks
ties between trials whose worst drift lies within 0.2 mV of the least. The
refinement's report gives the sigma of every simulated trial against its
drift (Refinement of the reference, section Drift against sigma).
