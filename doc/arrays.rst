Arrays
======

An array is described twice. Its logical netlist is written from the function
by ``arrays/NAME.tcl``, and its placement is a table, ``arrays/NAME.place``,
that lists the slice instances by row and column. The tiler builds the macro
from the table alone and draws no wire, so every net of the macro is made by
abutment, and signoff's LVS compares the tiled layout with the netlist. A
slice that is placed but not joined, or joined to the wrong neighbour, fails
that comparison. This follows the placement spreadsheets of the structured
design methodology (Maurya, "A Structured Design Methodology for High
Performance VLSI Arrays", chapter 3 and section 5.1.5), where the first column
is written out in full and repeated columns are copies with renumbered
instances.

The planted fault onehot_t_off_q_stub (tests/faults) draws the one-hot
slice's T stub one group to the left of the flop's Q stub. The slice alone
still passes DRC and LVS, and signoff's fault run requires the column's LVS
to fail.

Placement tables
----------------

A table is plain text with one slice a line: row, column, instance, cell and
orientation. Rows are counted from the bottom, and columns from the left of
each row. Lines that start with ``#`` and blank lines are skipped. The start of
the TDC column's table reads:

.. code-block:: text

   0 0 onehot0 foxtdc__th2oh_1 R0
   1 0 flop0 foxtdc__sampff_1 MX
   2 0 tap0 foxtdc__dlytap_1 R0
   repeat 15 0 0
   0 16 tie0 foxtdc__tie R0
   0 17 welltap0 foxtdc__welltap R0
   1 16 welltap6 foxtdc__welltap MX
   2 16 tap16 foxtdc__dlytap_1 R0
   port START tap0 A
   port H[0] onehot0 H

``repeat COUNT FROM TO`` copies every slice read above it in columns FROM to
TO, COUNT more times to the right. Copy k lands k times the span to the right,
and the trailing index of each instance name is raised by the same amount, so
tap0 becomes tap1 to tap15 above. Lines after a repeat give the columns as
they are after the copies, which is why the tie stands in column 16.
``port PORT INSTANCE PIN`` labels the array's port on a pin of one slice.
Port lines are never copied. VPWR and VGND are labelled by the tiler on the
rails of the first slice.

A slice's x is the sum of the widths of the slices to its left in its row, and
its y is the row index times the slice height (4.08 um). Widths are read from
the cell scripts themselves, run under the LEF recorder in a child
interpreter, so no second list of widths exists. Rows may hold different
numbers of slices, as long as they end at the same x. ``tcl/table.tcl`` reads
a table and stops at the first of these errors, each reported with the file
and line:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Error
     - Example
   * - garbled line
     - a missing field, a row or column that is not a non-negative integer,
       an unknown keyword, a repeat with COUNT below 1 or FROM past TO
   * - unknown cell
     - no cells/NAME/NAME.tcl, or a cell script that fails or draws no cell
   * - orientation
     - anything other than R0 or MX, a row that mixes the two, and two
       neighbouring rows of one orientation, which would face VPWR to VGND
   * - two slices in one place
     - the same row and column twice, also where a repeat lands a copy
   * - hole in a row, missing row
     - columns 0, 1, 3 in a row, or rows 0 and 2 with no row 1
   * - rows that end at different x
     - a row one site short of row 0, or one site past it
   * - instance names
     - a name used twice, a repeat whose renumbered names collide, a copied
       instance with no index, a repeat that finds no slice to copy
   * - ports
     - an unknown instance, a pin that is not a port of the slice's cell, a
       port named twice, two ports on one pin, a port on VPWR or VGND

The cases are in tests/table.test, with their tables in tests/cases/table.

Tiling
------

``tile_array`` in ``tcl/tile.tcl`` runs inside Magic. It reads the table,
paints each cell that the table names in the same session, and then places
every slice as a subcell of a new cell named after the table. A slice is
placed with ``getcell`` at its x and y, and an MX slice is placed upside down
(orientation ``v``), which keeps it in the same row. Where Magic puts each
subcell is compared with the slice's bounding box moved and flipped in the
tiler's own arithmetic, and a mismatch stops the run. The instance takes its
name from the table. Each port is labelled on a copy of the slice's labelled
shape, painted in the array cell, so the label lies on metal of the top cell.
The array's abutment box is set to the table's outline, and the macro is
written as ``build/gds/NAME.gds`` with its slices as subcells.

The slices are painted in the tiling session because Magic 8.3.629 drops
mask hints from a saved .mag, and the implant bands of every slice live in
those hints. In one session, Magic 8.3.629 also dropped the pfet-row psdm
hint of a slice painted right after a slice with hvt devices (the tie after
the one-hot slice), which left a 0.175 um psdm gap to the welltap beside the
tie and failed psdm.1 in signoff drc. The tiler therefore sets the hints of
every slice again once all of them are painted. After this change a KLayout
XOR of each slice in the macro's GDS against the slice's own GDS showed no
difference on any layer. The macro is never committed, and ``make`` tiles it
again from the table on every clean build.

The recorder writes the array's LEF (``tclsh tcl/lef.tcl -array TABLE OUT``)
from the same table: CLASS BLOCK, the table's outline as its size, each port
as the shapes of its slice pin, every rail and strap as VPWR or VGND, and all
other metal of the slices as obstruction. It is about 200 kB, so it stays in
build/arrays beside the netlist and the Verilog and is not committed.

The TDC column
--------------

foxtdc__tdc16 holds three rows of 16 bit columns, 10.88 um each, and a last
column of the same width.

.. list-table::
   :header-rows: 1
   :widths: 12 22 12 54

   * - Row
     - Slices
     - Orientation
     - Last column
   * - 2
     - foxtdc__dlytap_1
     - R0
     - foxtdc__dlytap_1 (tap16), a dummy tap whose output drives nothing
   * - 1
     - foxtdc__sampff_1
     - MX
     - eight foxtdc__welltap
   * - 0
     - foxtdc__th2oh_1
     - R0
     - foxtdc__tie, whose LO is the last slice's TN, then six foxtdc__welltap

Each tap is loaded by the A pin of the next tap and the D pin of its flop.
Without the dummy tap, tap 15 would drive flop 15 alone, so its delay would be
shorter than that of the other taps and the last bin narrower. Tap 16 gives
tap 15 the same load as every other tap. Its output (net tail) reaches no
other pin, because its Y stub faces a welltap across VGND and its right-edge
shape ends on the edge of the array.

Because rows alternate, the tap and the flop meet across VGND with their
bottom edges facing, and the flop and the one-hot slice meet across VPWR with
their top edges facing. Each net of a bit column crosses one edge:

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Net (bit i)
     - Edge
     - Shapes that meet
   * - arrival i
     - tap row, side edge
     - tap i's Y on met1 track 5 at its right edge, tap i + 1's A at its left
       edge
   * - arrival i
     - VGND between tap and flop
     - tap i's Y stub and flop i's D stub, met2 at x = 9.69 um
   * - sampled i
     - VPWR between flop and one-hot slice
     - flop i's Q stub and one-hot slice i's T stub, met2 at x = 4.25 um
   * - sampled i + 1
     - one-hot row, side edge
     - one-hot slice i's TN on met1 track 3 at its right edge, the
       unlabelled T shape of slice i + 1 at its left edge
   * - STOP, RESET_B
     - flop row, side edges
     - CLK on met1 track 8 and RESET_B on track 3, through every flop
   * - H[i]
     - bottom edge of the array
     - one-hot slice i's H stub, met2 at x = 6.97 um

The ports are START (tap0's A), STOP (flop0's CLK), RESET_B, H[15:0], VPWR
and VGND. ``arrays/foxtdc__tdc16.tcl`` writes the netlist and the structural
Verilog into build/arrays from the function: tap i drives tap i + 1 and flop
i's D, STOP clocks every flop, RESET_B clears every flop, flop i's Q is one-hot
slice i's T, TN of slice i is flop i + 1's Q, and the last TN is the tie's LO.
Tap 15 also drives tap 16, whose output tail is a net of one pin. In Verilog
tail is a scalar wire beside the vectors arrival[15:0] and sampled[15:0]. The
welltaps hold no device and are not in the netlist. The Verilog model is
run under Icarus with the slices' models in tests/arrays.test, for a STOP
before START, after every tap, and midway between the capture points of bits
0 and 1 and of bits 4 and 5.

Area
----

The macro is 184.96 um by 12.24 um, 2263.9 um², as the recorder's LEF gives
it and signoff's lef check reads it (item foxtdc__tdc16/size). signoff's
figure foxtdc__tdc16.area_um2 is 2373.0 um², the extent of every layer, which
adds the n-well beyond both sides and the top (0.18 um and 0.31 um) and the
VGND implant band below the bottom edge (0.255 um), 185.32 um by 12.805 um.
Both come from ``signoff run signoff/foxtdc.toml --only
drc,abutment,lvs,pex,lef,routed``, run after ``make arrays block`` in a
working copy of commit b4ec325 that holds the table above, and both agree
with the products above. In the same run the column passed DRC and LVS
(614 devices). The kit's areas are the SIZE lines of sky130_fd_sc_hd.lef in
the PDK.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Cells
     - One bit (um²)
     - 16 bits (um²)
     - foxtdc__tdc16 against it
   * - foxtdc__tdc16 (outline, with the last column)
     - 141.5
     - 2263.9
     - 1
   * - foxtdc__dlytap_1, foxtdc__sampff_1 and foxtdc__th2oh_1
     - 133.2
     - 2130.7
     - 1.06
   * - 2 sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__dfrtp_1 and
       sky130_fd_sc_hd__nor2b_1 (H = T AND NOT TN in one cell)
     - 38.8
     - 620.6
     - 3.6 times

The kit's rows add tap cells and leave the wiring to a router, and neither is
counted in its figures. The column is about 3.6 times the area of the kit's
nearest cells, the price of a tap strip in every slice, W of at least 0.42 um,
one bit pitch for all three slices, which leaves the tap and the one-hot
slice mostly empty, and a last column as wide as a bit.
