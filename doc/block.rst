Routed block
============

foxtdc_monitor is the block that shows the slices routing in a real flow. In
Release 1 it holds the 16-tap TDC column with its pins. The column's slices
are placed where its placement table puts them, OpenROAD routes the block pins
to the column's ports, and the block's GDS is assembled from the routed DEF
and the slices' own GDS. ``signoff run`` checks the result (item routed): the
block uses every row cell as it is now drawn, and its GDS passes the kit's DRC
deck, Magic's full rules and LVS against the database.

.. image:: block.png
   :alt: foxtdc_monitor, the whole block

.. image:: block_left.png
   :alt: the left end of foxtdc_monitor, with the START, STOP and RESET_B
         routes and the H[0] and H[1] routes

The pictures are drawn from build/block/foxtdc_monitor.gds into doc/ by
``make picture`` (block/picture.py, KLayout with the kit's layer
properties), which is not part of ``make``.

Floorplan
---------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - die
     - 190.40 um by 20.40 um, 3884.2 um²
   * - core (the column)
     - from (5.44, 4.08) to (190.40, 16.32), 184.96 um by 12.24 um, 2263.9 um²
   * - rows
     - three rows of the site foxtdc_slice, R0, MX and R0 from the bottom
   * - left channel
     - 5.44 um (4 sites), for the START, STOP and RESET_B routes
   * - bottom channel
     - 4.08 um (one row), for the 16 H routes
   * - top channel
     - 4.08 um, room for the n-well and the rail above the column
   * - right edge
     - the column's right end, so its four rails end on the block edge
   * - block pins
     - START, STOP and RESET_B on the left edge, H[15:0] on the bottom edge,
       all on met2; VPWR and VGND on met1 at the rail ends on the right edge

The block is described in block/foxtdc_monitor.block, a plain-text file read
by block/floorplan.tcl. Lines that start with ``#`` and blank lines are
skipped.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Line
     - Meaning
   * - ``channel EDGE UM``
     - the routing channel between the arrays and the die edge (left, right,
       bottom, top); all four are needed
   * - ``layers LAYER ...``
     - the signal routing layers, lowest first
   * - ``array TABLE [PREFIX]``
     - a placement table, stacked above the arrays given before it. A prefix
       is put in front of its instance and net names (``osc0_tap3``), and
       every array after the first needs one
   * - ``net PORT NET``
     - joins a port of the array above to a block net of another name
   * - ``pin NAME EDGE``
     - a block pin on the named block net, on one edge of the die

From table to placement
-----------------------

The flattener reads each table with the same reader as the tiler
(tcl/table.tcl), so a slice lands in the block exactly where it lands in the
tiled macro, moved by the channels. Rows are counted from the bottom of the
block, and block row k is R0 when k is even, as OpenROAD makes its rows. A
table whose row 0 would land on the other orientation is placed mirrored:
its rows in reverse order and every slice flipped. This keeps the rails of
neighbouring tables facing alike (finding 17 of the design review). Only
a table of odd row count can be mended this way, so a table of even row count
on the wrong parity is refused. Every slice must land on the block's site
grid, 1.36 um by 4.08 um from the die origin, because the met1 and met2 tracks
are made from the same origin and the slices' pins lie on them.

The block netlist is written from the arrays' functions, never from the
layout. For each table, the flattener takes the instances and nets from the
array script of the same name (arrays/foxtdc__tdc16.tcl), with the instance
names of the table. Slices without signal pins (the welltaps) are added as
instances with no connections, so that OpenROAD places them. A table port
becomes the block net of its name, or the net that a ``net`` line gives.
block/floorplan.tcl writes build/block/foxtdc_monitor.v and
build/block/floorplan.tcl, the variables that the route script reads, and
stops at the first of these errors, with the file and line:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Error
     - Example
   * - garbled block file
     - an unknown keyword, a missing channel, a channel below zero, an edge
       other than the four, no layers or no array, a pin given twice, a
       second array without a prefix
   * - slice off the site grid
     - a left channel of 5 um
   * - even table on the wrong parity
     - a table of two rows above one of three
   * - instance missing from the netlist
     - a slice with signal pins that the function leaves out
   * - instance not placed
     - an instance of the function that the table does not place, or places
       as another cell
   * - pin that the netlist lacks
     - a pin on a net that is no array port (``STRAT``, or the internal net
       arrival3)
   * - port that reaches nothing
     - an array port with no pin and no other array on its net
   * - two pins on one track
     - two pins on one edge that face the same track

Each pin is placed facing the metal of its port that lies nearest its edge,
centred on the met1 or met2 track through the middle of that metal, so the
route can run straight. The pin is 0.14 um by 0.50 um of met2, reaching in
from the edge. A supply pin is placed on every rail end that lies on the left
or right edge of the die, on the rail's met1, 0.48 um square. The rails of a
block row boundary carry VGND below an R0 row and VPWR below an MX row.

Routing
-------

block/route.tcl runs in OpenROAD (``openroad -no_init -exit``) in build/block.
It reads the kit's technology LEF (sky130_fd_sc_hd__nom.tlef), the site LEF
and the slices' LEF as built into build/lef, reads the block netlist, makes
the rows with ``initialize_floorplan`` and checks that their orientations
match the flattened tables, and places every slice FIRM with ``place_inst``.
No placer runs.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Layer
     - Tracks and use
   * - met1
     - 0.34 um pitch from 0.17 um, both directions, the slice grid; signal
       routes
   * - met2
     - 0.34 um pitch from 0.17 um, both directions, the slice grid; signal
       routes and block pins
   * - li1, met3, met4, met5
     - the technology LEF's pitch; not used for routing

The kit's met2 pitch of 0.46 um would leave every H stub but one off a track
(finding 10). Signal routing is held to met1 and met2, so no via2 is ever
placed. A via2 cannot land on a met2 track inside a slice without breaking
m2 spacing to a strap (finding 21), and the block needs no third layer in
Release 1.

Every net that abutment joins and that has no block pin (arrival i, sampled
i, HI, LO and tail) is marked special before routing, so neither router
touches it. These are the nets inside an array that are no port of it. The
net tail, the output of the dummy tap tap16, has no pin other than that
output and is left alone like the others. Its right-edge shape ends on the
right edge of the die beside the rail ends. The ports that reach a block pin
(START, STOP, RESET_B and H[15:0]) stay ordinary. OpenROAD does not take
abutted CLASS CORE pins as joined, so on STOP and RESET_B it still lays a
0.34 um met1 segment over the pin metal at each of the 15 abutments between
flops (finding 20). These segments lie wholly inside the feed-through pins
and add no shape that DRC or LVS can see apart from the pins.
``global_route`` and ``detailed_route`` then run, and the script fails if
the detailed router leaves a violation. It writes
build/block/foxtdc_monitor.odb, foxtdc_monitor.def and route.txt (die,
instances, violations and the wire length by layer).

GDS
---

block/gds.tcl runs in Magic with the sky130A tech file. It reads each slice's
GDS from build/gds with ``gds readonly true``, reads the technology LEF for
the via definitions, reads the routed DEF and writes
build/block/foxtdc_monitor.gds. Read-only cells go out exactly as the painter
wrote them, with the implant bands that exist only as mask hints in the
painting session (finding 13). The planted fault block_slices_from_mag
(tests/faults) assembles the block from the slices' saved .mag files instead,
and signoff routed must fail on it: the block then holds other layouts of all
five slices, with different nsdm, psdm and hvtp shapes.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - die area
     - 3884.2 um²
   * - core area (the column)
     - 2263.9 um², 58 % of the die
   * - instances
     - 64 (16 taps and the dummy tap, 16 flops, 16 one-hot slices, the tie
       and 14 welltaps)
   * - routed nets
     - 19 (START, STOP, RESET_B and H[15:0])
   * - nets left to abutment
     - 35
   * - wire length
     - 89.0 um: 24.2 um of met1 and 64.9 um of met2
   * - vias
     - 3 (M1M2_PR, one in each left-edge route)
   * - detailed router violations
     - 0
   * - signoff routed
     - passed: the five row cells as drawn, LVS (614 devices), Magic DRC and
       the kit's KLayout DRC with no violation
   * - run time
     - 16.9 s for OpenROAD and 0.7 s for Magic, on one core

The met1 length includes the 30 segments of 0.34 um that the router lays
over the STOP and RESET_B pins at the 15 abutments between flops. Because
tail is not routed, the wire length and the vias are the same as those of
the column without the dummy tap. The figures are from
``make arrays block`` (build/block/route.txt and the routed DEF) and
``signoff run signoff/foxtdc.toml --only drc,abutment,lvs,pex,lef,routed``,
run in a working copy of commit b4ec325 that holds the TDC table with the
dummy tap. The run times were taken with time(1) on the OpenROAD and Magic
steps of ``make block`` in the same working copy, each pinned to one core.
The pictures above were drawn from that block by ``make picture``.

In the ``.ci/run`` of commit 891e589 on a clean clone, before the dummy tap,
the block added about 1 processor minute to CI: 25 s for ``make block``,
13 s for signoff routed, and 11 s for the fault block_slices_from_mag (1 s
to assemble the patched block and 10 s for signoff routed on it), each
taken from the logs of that run. That run passed in 13 min 56 s on 8 cores.
A ``make -j8`` from a clean build folder on an idle 8-core machine took
9 min 59 s and 75 processor minutes, almost all of it characterisation.

Growth
------

Release 2 stacks the oscillator rows, the decoder, decap and tap slices above
the column by adding ``array`` lines with prefixes, ``net`` lines that join
each row's EN and TRIM to the decoder and the ties, and pins for A[1:0], EN
and Z. The routes between arrays (selects, trim ties and the shared output)
need more room than met1 and met2 give between the rows, so that release
widens the channels and may add met3, with its vias kept in the channels.
The block is not yet listed as a cell with ``row = false``. That listing,
which lets signoff extract it for the oscillator bench, comes with Release 2.
