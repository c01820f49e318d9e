Kit device tables
=================

The loop solver predicts VREF, the core current and the output noise from
tables of the kit's own devices instead of from the closed forms of the
current-conveyor bandgap paper. The tables hold the drain current of every MOS
unit that the sizing may use and the emitter current of the two PNP units, as
ngspice computes them with the sky130A models at the corners tt, ss, ff, sf and
fs and at 0 C, 27 C, 50 C, 75 C and 100 C, together with the noise coefficients
of both. They are committed in ``modalvref/tables/sky130A/`` beside the
script that made them, ``modalvref/tables/sweep.py``, and are read and
interpolated by ``modalvref.tables``.

Units
-----

A MOS unit has its body tied to its source. A stack is a series chain of equal
devices with all gates tied and every body on the source at the top of the
chain, as in one n-well. The nfet_01v8 units also have a body-effect table
for a cascode whose source sits above its body (section Body effect).

.. list-table::
   :header-rows: 1

   * - Kit device
     - W (um)
     - L (um)
     - Stack
   * - ``sky130_fd_pr__pfet_01v8_lvt``
     - 0.42
     - 0.35, 0.5, 1, 2, 4
     - 1
   * - ``sky130_fd_pr__pfet_01v8_lvt``
     - 0.42
     - 0.35, 0.5
     - 2, 3
   * - ``sky130_fd_pr__pfet_01v8_lvt``
     - 1.0
     - 0.35, 1, 2, 4
     - 1
   * - ``sky130_fd_pr__pfet_01v8``
     - 1.0
     - 1, 2, 4
     - 1
   * - ``sky130_fd_pr__nfet_01v8``
     - 1.0, 2.0
     - 0.5, 1, 2, 4
     - 1
   * - ``sky130_fd_pr__nfet_01v8_lvt``
     - 1.0, 2.0
     - 0.5, 1, 2
     - 1
   * - ``sky130_fd_pr__pnp_05v5_W0p68L0p68``
     - fixed layout
     -
     -
   * - ``sky130_fd_pr__pnp_05v5_W3p40L3p40``
     - fixed layout
     -
     -

Grid
----

Every voltage and current is a magnitude, so PMOS and NMOS units are handled
alike. A negative VGS holds the gate beyond the source in the direction that
turns the unit off.

.. list-table::
   :header-rows: 1

   * - Table
     - Grid
     - Stored value
   * - drain current
     - VGS from at least -0.49 V to at most 1.61 V in 70 mV steps, VDS at
       0.005, 0.01, 0.015, 0.025, 0.035, 0.05, 0.075, 0.1, 0.15, 0.2, 0.3,
       0.45, 0.55, 0.65, 0.95, 1.35 and 1.95 V
     - log10 of the current in A, 4 decimals
   * - noise
     - diode-connected, drain currents of 10 nA, 30 nA, 100 nA, 300 nA, 1 uA,
       3 uA and 10 uA
     - gm, gamma and the flicker density of the drain current at 10 Hz,
       100 Hz and 1 kHz, 5 digits
   * - emitter current
     - VBE in 10 mV steps
     - log10 of the current in A, 5 decimals
   * - emitter current noise
     - emitter currents of 10 nA to 10 uA as for the MOS noise
     - gd, the shot factor and the flicker density of the emitter current at
       10 Hz, 100 Hz and 1 kHz, 5 digits

The VGS range of each unit and corner starts at the largest step at which the
current is at most 1 nA at every temperature and VDS, or at -0.49 V, and ends
at the first step at which it reaches 20 uA with 0.45 V of VDS at every
temperature, or at 1.61 V. No biased unit of the reference has more than the
lowest supply, 1.6 V, between gate and source. The VBE range of each PNP and
corner spans 1 nA to 100 uA at every temperature.

The range reaches below 0 V only for lvt units, and furthest for the short
ones at fs. The leakiest, the W = 0.42 um, L = 0.35 um single unit at fs
and 100 C, carries 0.76 uA at VGS = 0 with 1.95 V of VDS and needs -0.46 V to
come down to 1 nA, so every unit reaches 1 nA within the range. The reverse
steps also keep the VGS at a fixed VDS defined just above the diode voltage
of a leaky unit, where the current at VGS = 0 already exceeds the diode
current, so that a search for VGS = VDS along the table finds a change of
sign.

The lowest VDS points reach down to 5 mV for the diode-connected voltage of the
leaky units, which carry tens of nA at a few tens of mV. Near VDS = 0 the
current goes as 1 - exp(-VDS / Vt), which is smooth in log(VDS), the axis that
the table interpolates along.

A noise current is kept for a unit and corner only if the diode-connected unit
carries it at every temperature with a VGS between 50 mV and 1.61 V. gamma is
the thermal density of the drain current divided by 4 k T gm, where the
thermal density is everything that is left of the total once the flicker
components of the unit's devices are taken off.

The PNP noise is that of the emitter current with base and collector at ground
and the emitter held at its bias, as in the reference. Both units reach every
noise current at every corner and temperature, so ``pnp_noise.csv`` has no
gaps. The white density is what is left of the total at 1 kHz once the
``1overf`` component is taken off, and it is stored as a multiple of the full
shot noise 2 q I of the emitter current.

.. list-table::
   :header-rows: 1

   * - Column of ``pnp_noise.csv``
     - Content
   * - ``device``
     - kit device of the unit
   * - ``corner``, ``temp``
     - corner and temperature (C)
   * - ``current``
     - emitter current (A)
   * - ``gd``
     - dIe/dVBE of the unit at that current (S)
   * - ``shot``
     - white density of the emitter current divided by 2 q I
   * - ``flicker_10hz``, ``flicker_100hz``, ``flicker_1khz``
     - flicker density of the emitter current (A^2/Hz)

Files
-----

.. list-table::
   :header-rows: 1

   * - File
     - Rows
     - Size
   * - ``sky130_fd_pr__pfet_01v8_lvt.csv``
     - one per unit, corner, temperature and VDS, currents along VGS
     - 1195 kB
   * - ``sky130_fd_pr__pfet_01v8.csv``
     - as above
     - 197 kB
   * - ``sky130_fd_pr__nfet_01v8.csv``
     - as above
     - 470 kB
   * - ``noise.csv``
     - one per unit, corner, temperature and current, for every MOS unit
     - 384 kB
   * - ``pnp.csv``
     - one per unit, corner and temperature, currents along VBE
     - 29 kB
   * - ``pnp_noise.csv``
     - one per unit, corner, temperature and current
     - 34 kB
   * - ``body.csv``
     - one per nfet_01v8 unit, corner, temperature and current, shifts along
       VSB
     - 105 kB
   * - ``mismatch.csv``
     - one per unit, at tt and 27 C (section Mismatch)
     - 2 kB

Each file starts with the line that names the script, a description and the
grid as comment lines (``# corners``, ``# temps``, ``# vds``, ``# vgs_step``,
``# vbe_step``, ``# currents``, ``# frequencies``, ``# vsb``), then a column
line.

Interpolation
-------------

Along VGS or VBE the log of the current is a cubic spline through the stored
points. Along log(VDS) and along temperature it is a cubic spline as well,
applied as weights of the neighbouring rows, so that a table row is reproduced
exactly at a grid point. The inverse functions solve the cubic of the one VGS
or VBE interval that holds the current. The diode-connected functions find the
VGS with VDS = VGS from the diagonal of the table and then take gm at fixed
VDS there. The diagonal is taken from the interpolated table every 2.5 mV from
the larger of 5 mV and the first stored VGS up to 1.61 V or the last stored
VGS, and is itself a cubic spline between those points. Its lowest current is
the floor of the diode-connected functions. Noise coefficients are cubic
splines of their logs along log(I) and temperature.

.. list-table::
   :header-rows: 1

   * - Call
     - Result
   * - ``tables.load(folder=None)``
     - the tables of ``folder``, by default ``modalvref/tables/sky130A``, read
       once for every version of the files
   * - ``kit.units()``
     - every tabulated unit, as ``MosKey(device, w, l, stack)`` and
       ``PnpKey(device)``
   * - ``kit.mos(device, w, l, stack=1)``
     - the MOS unit
   * - ``unit.current(vgs, vds, corner, temp)``
     - drain current of one unit (A)
   * - ``unit.vgs(current, vds, corner, temp)``
     - VGS that gives the current at this VDS (V)
   * - ``unit.gm(current, vds, corner, temp)``,
       ``unit.gds(current, vds, corner, temp)``
     - dI/dVGS and dI/dVDS at that point (S)
   * - ``unit.diode(current, corner, temp)``
     - VGS = VDS of the unit diode-connected at this current (V)
   * - ``unit.slope(current, corner, temp)``
     - I / (gm Vt), diode-connected
   * - ``unit.vdsat(current, corner, temp)``
     - 2 I / gm, diode-connected (V)
   * - ``unit.noise(current, corner, temp)``
     - ``gm``, ``gamma``, ``flicker_10hz``, ``flicker_100hz``,
       ``flicker_1khz`` (A^2/Hz)
   * - ``kit.pnp(device)``
     - the PNP unit
   * - ``pnp.vbe(current, corner, temp)``, ``pnp.current(vbe, corner, temp)``
     - VBE of one unit at this emitter current and its inverse
   * - ``pnp.noise(current, corner, temp)``
     - ``gd`` (S), ``shot``, ``flicker_10hz``, ``flicker_100hz``,
       ``flicker_1khz`` (A^2/Hz), the names of ``tables.PNP_NOISE_NAMES``
   * - ``kit.body(device, w, l)``
     - the body effect of an nfet_01v8 unit, read from ``body.csv`` on first
       use
   * - ``body.shift(vsb, current, corner, temp)``
     - the shift of VGS (V) at this drain current of one unit with its source
       vsb above its body, and its slope dVGS/dVSB, which is gmb / gm
   * - ``kit.mismatch(device, w, l, stack=1)``
     - standard deviation of the gate offset of one MOS unit (V), read from
       ``mismatch.csv`` on first use
   * - ``kit.pnp_mismatch(device)``
     - standard deviation of the VEB of one PNP unit at a fixed emitter
       current (V)

Arguments may be numbers or numpy arrays. A call at a grid temperature takes
about 15 us, and up to about 60 us at a temperature and VDS not seen before. Every
fault raises ``tables.TableError`` with a message that names it: a missing
folder or file, a short, garbled or repeated line, a value that is not a finite
number, a unit, size or corner that is not tabulated, a temperature outside
0 C to 100 C, and a current, VGS, VBE, VDS or VSB outside the table at that
point. Nothing is extrapolated and no nearest unit is substituted. A missing
or garbled ``body.csv`` fails only the first call of ``kit.body``, so a
sizing without a cascode solves without it.

Sweeps
------

``sweep.py`` writes one deck for each corner and runs the five side by side.
Each deck loads ``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`` at
its corner once and steps the temperature with ``option temp`` in its control
section. It holds four sets of circuits:

* A copy of every MOS unit with its own zero-volt probe is swept with a
  ``.dc`` of VGS from -0.49 V to 1.61 V in 5 mV steps at each VDS of the grid
  and at the check points. PMOS sources are at ground, and gate and drain are
  driven below ground by inverting E sources.
* A second copy of every unit has gate and drain on one swept node, the gate
  through its own AC source and the drain through a probe whose current a
  unity transresistance turns into an output voltage. A ``.dc`` of that node
  from 0 V to 1.61 V in 5 mV steps is kept as the diode-connected sweep.
  ``meas`` finds the diode bias of each noise current on it, and a ``.noise``
  at that bias gives gm as the ratio of output to input noise and the
  per-device ``1overf`` components.
* Both PNP units have base and collector at ground and the emitter driven
  through a probe, swept from 0.2 V to 1.0 V in 1 mV steps.
* A second copy of each PNP unit has its emitter on one more swept node
  through its own AC source and probe, with a unity transresistance on the
  probe. ``meas`` finds the emitter bias of each noise current on a sweep of
  that node over the same range, and a ``.noise`` at that bias gives gd as
  the ratio of output to input noise and the ``1overf`` component of the
  kit's inner device. The node is returned to 0 V after these runs, so the
  copies are off during every other sweep.

The thermal and white parts of the noise are taken inside ngspice, because
the flicker part can be thousands of times larger even at 1 kHz and ``echo``
prints six digits. A log line that reports an error or a failed measurement,
a missing sweep file or row, and a unit that cannot be simulated stop the
script with an error. A flicker vector that ngspice does not have is such an
error line. The stored tables are then written to the run folder and read
back through ``modalvref.tables``, compared with the fine sweeps, the 40 C
sweeps and the check VDS points that were never stored (7, 12.5, 20, 30 and
60 mV, 0.125, 0.25, 0.4, 0.8, 1.15 and 1.6 V), and copied out only if they
hold the limits of the next section.

Body effect
-----------

The cascode MC6 has its body on VSS and its source 0.18 V to 0.28 V above
it, where the tables of a unit with its body on its source do not reach.
``body.csv`` holds, for every nfet_01v8 unit, the shift of VGS at a fixed
drain current when the source sits VSB above the body, with the drain held
0.95 V above the source:

.. list-table::
   :header-rows: 1

   * - Axis
     - Grid
   * - VSB
     - 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5 and 0.6 V, with no shift at 0 V
   * - drain current of one unit
     - 1 nA, 10 nA, 100 nA, 1 uA and 10 uA
   * - corner and temperature
     - as the other tables

The shift is stored in V with 5 decimals and is a cubic spline along VSB,
log(I) and temperature. At 0.2 V and 30 nA the W = 2 um, L = 2 um unit
shifts by 48 mV to 50 mV, and its gmb / gm is 0.23. The loop solver adds
the shift to the VGS of MC6 (Sizing, section Body effect of the cascode), and
the noise budget takes gmb from its slope.

``sweep.py`` makes the table from a deck of its own for each corner. Every
nfet_01v8 unit has its body at ground, its source on a node held at VSB and
its drain 0.95 V above that node, and a ``.dc`` of VGS from -0.49 V to 1.61 V
in 5 mV steps is run at each VSB of the grid and at 0.25 V, at every
temperature of the grid and at 40 C. The VGS of each current is interpolated
in log(I) between the sweep's points, and the shift is its difference from
the VGS at VSB = 0. The table is read back and held against the sweeps at the
grid points and between them (0.25 V, 40 C, 30 nA and 300 nA), with a limit of
0.5 mV.

.. list-table::
   :header-rows: 1

   * - Check
     - Limit
     - Largest
   * - shift from the table against the sweep at the grid points
     - 0.5 mV
     - 0.005 mV
   * - the same between the grid points
     - 0.5 mV
     - 0.143 mV (W = 1 um, L = 1 um, ss, 0 C, 0.6 V, 300 nA)

``body.csv`` was made by ``sweep.py --body-only --jobs 3`` with the other
defaults, which runs the five body decks alone (11 s) and writes only
``body.csv``, after checking it against the MOS tables already in ``--out``.
A run without ``--body-only`` makes every table, ``body.csv`` included, and
has not been run since the body-effect table was added.

Mismatch
--------

``mismatch.csv`` holds the random offset of every unit of the tables at tt
and 27 C, as the kit's own mismatch model draws it, for the mismatch budget.
For a MOS unit it is the standard deviation of VGS at a fixed drain current,
which is the gate offset of the unit. For a PNP unit it is the standard
deviation of VEB at a fixed emitter current. The start-up devices are off at
the operating point and outside the budget, but their units are tabulated as
well, at every length that the refinement can give the injector, replica and
pulldown (nfet_01v8, W = 0.42 um, L = 0.5 um to 16 um), for the pullup
(pfet_01v8, W = 1 um, L = 0.5 um) and for the hold capacitor (nfet_01v8,
W = 4 um, L = 4 um), so that every unit of a sizing record has a row.

The kit draws one threshold shift for every MOS instance, with a standard
deviation of sw_mm_vth0 / sqrt(W L mult), W and L in um. For nfet_01v8 the
draw is multiplied by the geometry factor of delvto, which is 1.13 at
W = 2 um and L = 2 um. For pfet_01v8 and pfet_01v8_lvt it is added to delvto
without that factor. The PNP models have no threshold. They draw is and bf
with standard deviations of sw_mm_is / sqrt(mult) and sw_mm_bf / sqrt(mult),
which W3p40L3p40 scales by 0.13 and 0.45. VEB at a fixed emitter current
then moves by about VT times the relative is draw. Note that the kit leaves
mult at 1 under m=, so a device written with m=10 alone draws as one unit.
The netlist writer therefore gives a single-device unit mult= equal to m=.

.. list-table::
   :header-rows: 1

   * - Kit constant (sky130A)
     - Value
   * - sw_mm_vth0 of nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt
     - 3.356 mV um, 5.456 mV um, 5.856 mV um, 10.89 mV um
   * - sw_mm_is and sw_mm_bf of the PNP
     - 1.662 % and 5.537 %

``mismatch.py`` writes one deck for each unit. The deck loads the tt_mm
section of the library with ``.option seed`` set to the unit's place in the
table plus one, and holds 400 copies of the unit. The nfet_01v8_lvt units
were added after the first table and take the seeds after the PNP units, and
the start-up units, added last, take the seeds after those, so that the rows
already tabulated keep theirs. Every copy is
diode-connected and fed 100 nA by its own current source. NMOS sources and
the PNP base and collector are at ground, and PMOS sources are on a 1.8 V
node. A stack is drawn as in the sweeps, with every body on the source at the
end of the chain. Every instance draws its own sample, so the operating point
of one deck is a Monte Carlo run of 400 units. ngspice prints each copy's
voltage with ten digits. A missing, garbled, repeated, non-finite or
out-of-range value, or fewer values than copies, stops the script. The table
is written to the work folder, read back through ``modalvref.tables`` and
only then copied out.

.. list-table::
   :header-rows: 1

   * - Column of ``mismatch.csv``
     - Content
   * - ``device``
     - kit device of the unit
   * - ``w``, ``l``, ``stack``
     - size of the MOS unit (um), ``-`` for a PNP unit
   * - ``seed``
     - seed of the unit's deck
   * - ``samples``
     - copies in the deck
   * - ``mean``
     - mean VGS or VEB magnitude (mV)
   * - ``sigma``
     - sample standard deviation of VGS or VEB (mV, 4 significant digits)

The sample standard deviation of 400 draws is uncertain by about 3.5 %. The
table against the closed form of the kit, with VT = 25.86 mV:

.. list-table::
   :header-rows: 1

   * - Unit
     - Closed form (mV)
     - Table (mV)
   * - nfet_01v8, W = 2 um, L = 2 um
     - 3.356 / 2 x 1.024 x 1.0875 x 1.013 = 1.893
     - 1.984
   * - pfet_01v8_lvt, W = 1 um, L = 4 um
     - 10.89 / 2 = 5.445
     - 4.873
   * - pfet_01v8_lvt, W = 1 um, L = 2 um
     - 10.89 / sqrt(2) = 7.700
     - 7.072
   * - pnp_05v5_W0p68L0p68
     - 25.86 x 1.662 % = 0.4299
     - 0.4466
   * - pnp_05v5_W3p40L3p40
     - 25.86 x 0.13 x 1.662 % = 0.0559
     - 0.0632

The nfet_01v8 and pfet_01v8 units of the sweeps lie within 8 % of the closed
form, and the start-up units within 11 % (0.90 times for W = 0.42 um and
L = 2 um). The lvt
units lie 8 % to 22 % below it, because the lvt model moves VGS at 100 nA by
only 0.79 to 0.89 of its threshold shift. That ratio is the slope of VGS
against the device's own ``vth`` over 40 copies of each unit, and it is 0.99
to 1.00 for the other devices. For the lvt unit of W = 1 um and L = 4 um it is
0.86 both diode-connected and with 0.6 V of VDS. A stack of k devices lies
within 5 % of its single device divided by sqrt(k). VEB also moves with the
bf draw, because at a fixed emitter current the base current, one part in 14
at 100 nA, takes its share. This and the emission coefficient of
W0p68L0p68 (1.028) add about 5 % to its closed form, and the bf draw adds
about a fifth for W3p40L3p40, whose is draw is the smaller. The is and bf
draws of one instance are independent.

.. list-table::
   :header-rows: 1

   * - Test in ``tests/test_mismatch_tables.py``
     - Limit
   * - every single-device MOS unit against sw_mm_vth0 / sqrt(W L) with the
       kit's delvto factor, both read from ``$PDK_ROOT``
     - 0.75 to 1.15 times
   * - every stack against its single device divided by sqrt(k)
     - 20 %
   * - both PNP units against VT times the kit's relative is draw
     - 0.9 to 1.3 times
   * - the deck of W0p68L0p68 run again gives its row of the table
     - exact
   * - every unit of the sizing record, and every start-up unit that the
       refinement can name, has a row, and a copy of the table without the
       row of the pullup, the replica or the pulldown of L = 16 um is found
       short of exactly that unit
     - present
   * - 200 nfet_01v8 W = 2 um, L = 2 um devices of ten units from the netlist
       writer (``m=10 mult=10``) at 1 uA, against the unit's sigma divided by
       sqrt(10), and 200 of the same without mult= against the unit's sigma
       (0.618 mV and 2.057 mV, against 0.627 mV and 1.984 mV)
     - 20 %

The limits catch a factor of 2 or sqrt(2) either way. A missing or damaged
``mismatch.csv`` fails only the calls of ``kit.mismatch`` and
``kit.pnp_mismatch``. A wrong first or column line, a short, garbled or
empty field, a value that is not positive, a PNP row with a size, a repeated
unit and a unit that is not in the table raise ``tables.TableError``.

The table is made by::

   .venv/bin/python -m modalvref.tables.mismatch [--samples N] [--jobs N] [--folder FOLDER] [--out FOLDER]

``--samples`` is the number of copies (400), ``--jobs`` the number of ngspice
processes (3), ``--folder`` the work folder (``build/tables/mismatch``) and
``--out`` the table folder (``modalvref/tables/sky130A``). With the defaults
the first 26 decks ran in 41 s on this machine, and 45 s in a second run that
wrote the same file byte for byte. The 32 decks of the table before the
start-up units ran in 26 s with ``--jobs 8``, and the 26 rows of the first
table came out unchanged. The 39 decks of the table before the hold
capacitor ran in 96 s with ``--jobs 2``, and the 40 decks of today's table in
71 s with ``--jobs 8``, in which the 39 rows already tabulated came out
unchanged.

Regenerating
------------

::

   .venv/bin/python -m modalvref.tables.sweep [--jobs N] [--out FOLDER] [--work FOLDER] [--body-only]

``--jobs`` is the number of ngspice processes (5 by default, one for each
corner), ``--out`` the table folder (``modalvref/tables/sky130A``) and
``--work`` the run folder (``build/tables``). Each ngspice process uses one
thread. The script prints the largest difference of every check, the units
that carry more than 1 nA at the first VGS of the sweep, and the units whose
diode-connected range falls short of 1 nA to 20 uA.

The committed tables were made on 2026-12-25 by this command with its
defaults. The five corners ran side by side in 148 s, and the whole run took
156 s. An earlier run of the same decks into another folder wrote the same
files byte for byte, and the three MOS tables, ``noise.csv`` and ``pnp.csv``
are byte for byte those of the decks without the PNP noise copies. The six
files hold 2.31 MB.

Accuracy
--------

The VGS accuracy is held where 2 I / gm is at most 0.5 V and the unit is
saturated, with VDS at least 50 mV above 2 I / gm. Elsewhere, in triode and at
large overdrive, a small error in current moves VGS a long way, and the current
error is the figure that counts. Below 25 mV of VDS the same VGS limit holds
without the saturation margin. There the current goes as
1 - exp(-VDS / Vt) and still rises with VGS at the weak-inversion slope, so a
VGS error at fixed VDS means as much as in saturation. A diode-connected
unit's voltage moves less than that, because its current rises with VDS as
well, and it is checked on its own against the diode-connected sweep at every
5 mV from the first point of the diagonal.

.. list-table::
   :header-rows: 1

   * - Check, run by ``sweep.py`` over every unit and corner
     - Limit
     - Largest
   * - VGS from the table against the 5 mV sweep, grid VDS and temperature
     - 0.5 mV
     - 0.19 mV
   * - the same at the check VDS points
     - 0.5 mV
     - 0.21 mV
   * - the same at 40 C, grid and check VDS
     - 0.5 mV
     - 0.18 mV
   * - the same below 25 mV of VDS, at 5, 10 and 15 mV
     - 0.5 mV
     - 0.32 mV
   * - the same below 25 mV of VDS, at the check points 7, 12.5 and 20 mV
     - 0.5 mV
     - 0.36 mV
   * - the same below 25 mV of VDS at 40 C
     - 0.5 mV
     - 0.26 mV
   * - diode-connected VGS from the table against the diode-connected sweep,
       from 25 mV up
     - 0.5 mV
     - 0.17 mV, 0.13 mV at 40 C
   * - the same from 5 mV to 20 mV
     - 0.5 mV
     - 0.008 mV
   * - diode-connected table between its 2.5 mV points against the diagonal
       of the table
     - 0.5 mV
     - 0.011 mV
   * - diode-connected VGS against the ``meas`` bias of the noise runs
     - 0.5 mV
     - 0.14 mV
   * - current from the table, anywhere from 1 nA to 20 uA
     -
     - 0.45 %, 0.24 % below 25 mV of VDS
   * - gm from the table against the gm of the noise runs
     -
     - 1.4 %
   * - noise coefficients at 40 C against the 40 C noise runs
     -
     - 0.45 %
   * - VBE from the table against the 1 mV sweep, 1 nA to 100 uA
     - 0.1 mV
     - 0.001 mV, 0.054 mV at 40 C
   * - gd of the PNP noise runs against dIe/dVBE of the stored emitter current
     - 2 %
     - 0.03 %, 0.20 % at 40 C
   * - PNP noise coefficients at 40 C against the 40 C noise runs
     -
     - 0.03 %

The largest VGS differences below 25 mV of VDS are those of the nfet
W = 2 um, L = 0.5 um unit in strong-inversion triode at ss and 0 C, near
VGS = 0.885 V. The largest diode-connected differences below 25 mV, and the
largest between the points of the diode-connected table, are those of the
leaky lvt units at ff and fs.

.. list-table::
   :header-rows: 1

   * - Test in ``tests/test_tables.py``, against a direct ngspice operating point
     - Limit
   * - VBE(5 uA) - VBE(0.05 uA) of W0p68L0p68 against Q1 at 5 uA and ten Q2
       units at 0.5 uA, tt and 27 C (128.55 mV in both)
     - 1 mV
   * - VGS of an lvt W = 0.42 um, L = 1 um unit, an lvt stack of three
       W = 0.42 um, L = 0.35 um devices and an nfet W = 1 um, L = 2 um at
       50 nA and 2 uA with VDS = 0.6 V, sf, 0 C and 40 C
     - 0.5 mV
   * - diode-connected VGS of the lvt stack of three W = 0.42 um,
       L = 0.35 um devices at 30 nA and 60 nA, fs and 100 C, from
       ``unit.diode`` and from VGS(I, VDS) = VDS on the table (33.83 mV and
       61.70 mV in ngspice, within 1 uV in the table)
     - 0.5 mV
   * - gm and gds of the single units against ``@m[gm]`` and ``@m[gds]``
     - 3 % and 5 %
   * - slope factor of the lvt W = 1 um, L = 4 um unit at 1 nA against
       I / (``@m[gm]`` Vt)
     - 2 %
   * - 2 I / gm of an nfet W = 2 um, L = 0.5 um diode at 20 uA against
       VGS - ``@m[vth]``
     - 25 %

Kit behaviour
-------------

* The short lvt units leak. At fs and ff and high temperature they carry more
  than 1 nA at VGS = 0, and diode-connected they carry tens of nA at a few
  tens of mV. The stack of three W = 0.42 um, L = 0.35 um devices at fs and
  100 C carries 4.0 nA at the 5 mV floor of the diode-connected table, 30 nA
  at 33.8 mV and 60 nA at 61.7 mV. In ngspice it carries 1 nA at 1.3 mV,
  below the floor, where the table raises. The W = 1 um, L = 0.35 um unit
  has the highest floor, 19 nA at fs and 100 C.
* The lvt and regular PMOS units have a weak-inversion slope factor of 1.7 to
  2.1 at 1 nA and 27 C, against 1.4 to 1.55 for the NMOS units. The lvt
  W = 1 um, L = 4 um unit gives 1.86 in the table and in ngspice.
* The long and narrow PMOS units and the stacks do not reach 20 uA within
  1.61 V (the lvt W = 0.42 um, L = 4 um unit stops near 3.2 uA at sf), and
  their noise rows stop at the last listed current that they reach.
* In the combined library the PNP saturation current is the same at every
  corner, and only its beta follows the corner. With 0.05 uA in one
  W0p68L0p68 unit at 50 C, VBE is 0.3 mV above tt at ss, 0.3 mV below at ff,
  1.3 mV below at sf and 0.6 mV above at fs. The corner libraries under
  ``libs.tech/ngspice`` give 6.3 mV above tt at ss, 6.5 mV below at ff and
  the tt PNP at sf and fs.
* The PNP shot factor is within 0.3 % of 1 up to 100 nA. At 10 uA it is 1.06
  to 1.10 for W0p68L0p68 and 1.04 to 1.06 for W3p40L3p40, because the base and
  emitter resistances of the model add thermal noise that outweighs the shot
  noise they degenerate. For W0p68L0p68 at tt, 27 C and 10 uA the junction
  shot noise is 0.87 of 2 q I and the two resistances add 0.22.
* The two PNP models have the same kf, and W3p40L3p40 has the lower af, 1.30
  against 1.61. At the same emitter current the large unit therefore has
  several hundred times the flicker density of the small one, 335 times at
  100 nA, tt and 27 C.
