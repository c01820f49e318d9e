PNP array
=========

``vref_pnp_array`` holds the two PTAT diodes of the reference. Q1 and the ten
Q2 units are the kit's fixed-layout ``sky130_fd_pr__rf_pnp_05v5_W0p68L0p68``
cell, instanced from the PDK when the layout is built. Base and collector of
every unit are tied to VSS, which is also the substrate.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - R
     - met2, top edge
     - emitter of Q1 (10 I)
   * - S
     - met2, bottom edge
     - emitters of the ten Q2 units (I)
   * - VSS
     - met1, bottom segment of the guard ring
     - bases and collectors, guard ring, dummies

Floorplan
---------

The units sit on a 3.98 um placement grid in 7 columns and 5 rows. The
active units fill the middle three rows in rows of 3, 5 and 3, with Q1 at
the centre of the row of 5, so the centroid of Q1 and the centroid of the Q2
units coincide. The remaining 24 places hold dummy units with emitter, base
and collector tied to VSS on li1, which netgen drops as shorted devices.

Neighbouring units abut at their psdm edge. Their collector taps are then
260 nm apart, under the 270 nm tap spacing, so every gap between units is
filled with tap and li1. The fill turns the collector rings into one
substrate mesh. Inside each unit the base ring is strapped to the collector
ring on li1.

Emitters are joined by met1 along the rows and by met2 along the columns
that hold a Q2 unit in every active row (columns 2 and 4). Q1 leaves on its
own met2 column. A substrate guard ring of ptap, 0.68 um wide, surrounds the
array 1 um away from the outer collector taps. It is tied to the mesh on li1
only, so its tap stays a closed ring of its own.

Sizing record
-------------

The generator reads the ``[pnp]`` table and the ``[[ring]]`` entries of
``design/vref_bandgap.toml``. The unit count must satisfy
``q2_rows`` = Q1 + Q2 with an odd, widest middle row, and the dummy count
must equal the places left over in the array with its border. The ring width
must be a whole number of 170 nm tap-grid steps.

Checks
------

.. list-table::
   :header-rows: 1

   * - Check
     - What fails it
   * - ``signoff run`` drc, lvs, pex
     - any violation of the kit's KLayout deck or Magic's full rules, a device
       or port mismatch with ``netlists/vref_pnp_array.spice``
   * - guard-ring check (``make check-rings``)
     - a ring of the record that is missing, not closed around the PNP units,
       narrower than its width, or with a point more than 1 um from a licon
       covered by li1
   * - implant check (``make check-implants``)
     - diffusion or tap enclosed by its nsdm or psdm by less than 0.125 um
       off a butting edge, or outside both (n/psd.5a, n/psd.5b), which
       neither deck of ``signoff run`` holds
   * - array check (``modalvref.checks.pnp_array``, run by pytest)
     - unit counts other than the record's, a Q1 centroid a placement step or
       more from the Q2 centroid, a gap in the dummy ring, or an emitter that
       reaches no port

The planted fault ``guard_ring_deleted`` removes one ring segment from the
built GDS, and the guard-ring check must report the ring as not closed.
