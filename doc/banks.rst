Mirror banks
============

The two matched banks of the reference are cells of their own, built from the
sizing record by ``python -m modalvref layout`` (``modalvref.layout.banks``)
and signed off in DRC, LVS and Magic extraction with ``parasitics = "rc"``
before the reference is assembled. ``vref_nmirror`` holds the NMOS mirror M3
to M6 with MC6 and M7, and ``vref_pmirror`` the PMOS mirror M9 to M13. A new
sizing rebuilds both without a change of code. The figures of this page come
from ``runs/layout_banks.md``.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Cell
     - Ports on met2 buses at the left, labelled at the top
     - Rail, on met1 at the bottom of the ring
   * - ``vref_nmirror``
     - N, P, X, G6, G, R, VREF
     - VSS (substrate ring, sources of M3 to M7, dummies)
   * - ``vref_pmirror``
     - G, S, R, VREF, IBIAS
     - VDD (n-well ring, sources and bodies of M9 to M13, dummies)

MOS templates
-------------

Every MOS device is drawn from layers by ``templates.mos(flavour, w, l,
stack, dummy)`` in ``modalvref/layout/sky130a``. There are four flavours, one
for each device that the sizing record may name, and the record refuses a unit
whose device has no template or whose size a template cannot draw
(``template_of``, ``mos_sizes``; design review, finding DR-19).

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Flavour
     - Device
     - Layers beyond diffusion, poly and contacts
   * - nmos
     - ``sky130_fd_pr__nfet_01v8``
     - nsdm
   * - nmos_lvt
     - ``sky130_fd_pr__nfet_01v8_lvt``
     - nsdm, lvtn
   * - pmos
     - ``sky130_fd_pr__pfet_01v8``
     - psdm, nwell
   * - pmos_lvt
     - ``sky130_fd_pr__pfet_01v8_lvt``
     - psdm, nwell, lvtn

A template is one finger column of the unit's W and L. The diffusion runs
across, the gate poly runs up through its middle to a contacted poly head, and
the source and drain contacts sit in a column at each side, brought up to met1.
A stack of two or three gates shares one diffusion. The template's width is
the unit pitch, and implants, n-well and lvtn cover the whole width, so that
units placed side by side abut with every rule met and their layers merge.
The diffusion ends 95 nm short of the pitch on the drain side, under the
125 nm by which nsdm or psdm must enclose it (n/psd.5a), so the implant runs
on 30 nm past the pitch there and the end column of a row keeps the enclosure
too.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Pin
     - Shape, on met1
   * - G
     - pad on the poly head, across the column
   * - S
     - source column, down to the bottom edge, so that a rail along the
       bottom edge ties every source
   * - D
     - drain column, one met1 space clear of the bottom edge and of the G pad
   * - RAIL
     - dummy only: a strip along the bottom edge, to which its gate, drain and
       source are tied

No template holds a body tap. The rules that the templates rely on are named
once, with the kit's rule names, in the ``[rules]`` table of ``tech.toml``,
taken from the kit's KLayout deck and Magic technology file. The npc
enclosure of a poly contact and the lvtn enclosure of a gate are checked by
neither deck outside the SRAM core, so they take the values that Magic's GDS
output and the kit's FET generator use (100 nm and 180 nm).

Placement pattern
-----------------

``modalvref.layout.pattern`` computes the rows of each bank from the record.
The matched devices are interdigitated in three rows. Every unit has a partner
of the same device at its mirror point through the bank's centre, and the odd
units of each device lie on the middle row, the smallest odd device at the
centre column, so the centroid of every matched device lies at the bank's
centre. A pattern whose centroids would miss by more than half a unit pitch is
refused, not returned. Every row ends in a dummy at both ends.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Cell
     - Interdigitated rows
     - Rows of their own
   * - ``vref_nmirror``
     - M3 : M4 : M5 : M6 in 10 : 5 : 44 : 10 units, 23 units a row
     - MC6 (10 units), M7 (2 units)
   * - ``vref_pmirror``
     - M9 : M10 : M11 : M12 in 2 : 3 : 22 : 20 units with M13's four units
       just inside the dummies, 17 units a row
     -

The pattern check holds the unit counts and the centroids, and a pattern with
two units of different devices swapped across the centre fails it
(``tests/test_pattern.py``, at m = 39, 44 and 50). ``tests/test_banks.py``
holds the same centroids on the placed layout.

Floorplan and routing
---------------------

Each row is centred on the widest row. Below every row runs a tie strip of
tap and li1 without met1, so that metal can cross it and every diffusion lies
within the 15 um of a tap that Magic's latch-up rules ask. The strips stop
short of the ring, and li1 and the implant bridge the gap, so the ring stays
one closed shape for the ring check. Above every row lies a routing channel
with one met1 track for each net that leaves the row. The gate pads of a row
are strapped on met1, the sources lie on a met1 rail along the bottom edge,
and the gate strap and every drain reach their track through a met2 jumper.
A rail of the ring's net (VSS or VDD) runs on to the ring at both ends. The
source rail of MC6, on G6, spans the active units alone and reaches its track
like a drain, and the dummies of its row are tied to the ring by stubs of
their own. The tracks run to met2 buses at the left of the rows, one for each
port. ``vref_pmirror`` has one n-well over the whole bank inside its ntap
ring.

Rings
-----

The record names a ring for each bank (``[[ring]]`` with ``encloses`` and
``net``): a ptap ring on VSS around ``vref_nmirror`` and an ntap ring on VDD
around ``vref_pmirror``. ``make check-rings`` checks every ring of the PNP
array and the two banks: present, closed around the devices (found by their
gates, poly over diffusion), contacted, as wide as the record asks, and tied.
The tie is traced with klayout.db from the ring's tap through licon, li1,
mcon, met1, via1, met2, via2 and met3 until a label of the ring's net is
reached. LVS cannot see a ring that is contacted and closed but tied to
nothing, because no device has a terminal on it (design review, finding
DR-21). A copy of each bank whose rail port is moved off the ring fails the
check (``tests/test_guard_ring.py``).

Sign-off
--------

Both banks are ``[[cell]]`` entries of ``signoff/vref.toml`` with their ports
and ``parasitics = "rc"``. The first build of both banks, and every build
since, had no violation in the kit's KLayout deck or in Magic's full rules,
and LVS matched 6 devices and 8 ports of ``vref_nmirror`` and 5 devices and
6 ports of ``vref_pmirror``. Before the banks, the templates passed both decks
and LVS at the first and last build of a test cell of twelve rows of three
units, one for each flavour and stack, in a run of the sign-off that CI does
not repeat. Neither deck holds n/psd.5a or n/psd.5b of the SkyWater SKY130
design rules (Periphery Rules, n/psd), by which nsdm or psdm must enclose
diffusion and tap by 0.125 um, except on an edge where diffusion butts tap.
``make check-implants`` (``modalvref.checks.implants``, part of ``make
test``) checks both on the flattened GDS of the PNP array and the two banks,
and reports each rule with its count and places in um. A copy of each bank
whose dummy implants are pulled in by 5 nm on the right fails it once for
each row, at the right end (``tests/test_implants.py``). The kit's older
KLayout deck, ``sky130A.lydrc``, holds both rules in a group of front-end
checks that the file leaves switched off. A copy of it with the group switched
on finds no violation in the three cells either, in a run that CI does not
repeat.

``vref_nmirror`` takes 3619 um2 (82.4 um by 43.9 um) and ``vref_pmirror``
2846 um2 (102.0 um by 27.9 um).

Extracted currents
------------------

``python -m modalvref.layout.report`` writes ``runs/layout_banks.md`` from
the built layouts and the items of ``signoff run signoff/vref.toml --only
drc,lvs,pex``. Each bank, schematic and extracted, is run alone in a bench of
its own, with every port held at the node voltages of the whole reference's
schematic at tt, 27 C and 1.8 V (``modalvref.layout.currents``). The ports P,
X and S carry the drain current of M4, M5 and M10 alone. The schematic banks
give back the currents of the same devices in the whole reference within
0.1%, which is the check of the bench (``tests/test_layout_currents.py``).
