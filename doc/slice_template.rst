Slice template
==============

Every foxtdc slice is drawn on one template, so that any slice abuts any other
on all four sides, upright or flipped. The values are set once in
tech/slice.tcl, which the Magic painter and the tclsh view writers both
source. The drawing procedures in tcl/draw.tcl paint the template with
``draw::template`` and refuse a cell that breaks its edge rules.

Grid and size
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 22 48

   * - Item
     - Value
     - Reason
   * - met1 pitch P
     - 0.34 um
     - The met1 routing pitch of the kit's technology LEF, so router tracks
       line up with slice pins.
   * - slice height
     - 12 P = 4.08 um
     - Room for a tap strip under each rail, an nfet row, a gate-contact
       channel and a pfet row with W from 0.42 um.
   * - slice width
     - a whole multiple of 4 P = 1.36 um
     - The met2 bus repeats every 4 P, so a VGND strap can only meet a VGND
       strap whatever the offset between two rows.
   * - TDC bit pitch
     - 32 P = 10.88 um
     - Set by the sampling flop (see the stick plan below) and shared by
       the delay tap and the one-hot slice.
   * - site
     - foxtdc_slice, 1.36 um by 4.08 um, CLASS CORE, SYMMETRY X
     - Rows alternate R0 and MX, so neighbouring rows share a rail.
   * - manufacturing grid
     - 0.005 um
     - Every coordinate is checked against it before it is painted.

Rails and bus
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Item
     - Value
     - Reason
   * - rails
     - met1 0.48 um wide, centred on the bottom edge (VGND) and the top edge
       (VPWR), over li1 0.34 um wide
     - Each rail is shared with the flipped neighbour.
   * - met2 bus
     - VGND at 1.5 P and VPWR at 2.5 P of every 4 P group, 0.14 um wide,
       the full slice height
     - Continuous straps through every column. The two middle tracks mirror
       onto each other, so a slice turned in x still meets strap to strap.
   * - bus via
     - one via1 per strap on a met2 pad 0.26 um by 0.32 um from y = 0.265 to
       0.585 um (VGND) or the same distance below the top edge (VPWR), over
       a met1 tab 0.26 um wide joined to the rail
     - The pad stays 0.265 um inside the slice, so it never faces a shape of
       the neighbour across an edge.
   * - stub tracks
     - x = 0.5 P and 3.5 P of every 4 P group, 0.14 um wide
     - Vertical abutment pins, 0.14 um clear of the pads.

A slice draws at least the strap pair of its first group. The cells of this
release draw a pair in every group.

Wells, implants and taps
------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Item
     - Value
     - Reason
   * - n-well
     - from y = 2.04 um (half the height) to 0.31 um above the top edge,
       0.18 um beyond each side
     - Encloses the n+ tap strip by 0.18 um. Wells of flipped and side
       neighbours merge.
   * - implant bands
     - psdm from y = -0.255 to 0.255 um, nsdm to 2.04 um, psdm to 3.825 um,
       nsdm to 4.335 um, each 0.125 um beyond both sides
     - Bands of neighbours merge, and no two bands of one kind end closer
       than 0.38 um. They are drawn as Magic mask hints because implants
       grown from diffusion leave nsdm.1 and psdm.1 gaps at an abutment.
   * - tap strips
     - p+ under VGND and n+ under VPWR, 0.26 um tall, centred on the edge
       and flush with both sides
     - Every slice carries its own well and substrate taps, so any single
       slice is latch-up safe. No device is more than 2.1 um from a tap of
       its well.
   * - tap contacts
     - licon and mcon at x = 0.34 + 0.68 k um
     - The grid mirrors onto itself, so contacts of neighbours keep their
       spacing however a slice is turned.
   * - marker
     - no standard-cell area marker (81/4)
     - Minimum W is 0.42 um for nfet_01v8, pfet_01v8 and pfet_01v8_hvt.

Device rows
-----------

The tap strips, the well edge and the implant bands leave one band for each
device type. Diffusion keeps 0.27 um from a tap strip (difftap.3), pfet
diffusion is enclosed by the n-well by 0.18 um, and nfet diffusion keeps
0.34 um from it.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Row
     - Diffusion from y to y (um)
     - Largest W with one gate-contact channel (um)
   * - nfet
     - 0.40 to 1.67
     - 1.27
   * - pfet
     - 2.22 to 3.68
     - 1.46

nfets are drawn from the bottom of their band and pfets from the top of
theirs, which leaves the gate-contact channel in the middle. A poly contact
keeps 0.19 um from diffusion (licon.14). With one channel, Wn + Wp may reach
2.29 um in a column.

Tracks and edges
----------------

Horizontal met1 tracks lie at y = (j + 0.5) P for j = 0 to 11. Tracks 0 and 11
run under the rails. The bus via tabs take part of tracks 1 and 10 in each
group that draws a strap pair, so signals use tracks 2 to 9.

Only these shapes may reach an edge: rails and their tabs, tap strips,
implant bands, the n-well, the met2 bus, and abutment pins. A horizontal
abutment pin is li1 or met1 on a met1 track at the left or right edge. A
vertical abutment pin is a met2 stub on a stub track that ends on the top or
bottom edge. On li1, met1 and met2, a shape that does not reach an edge keeps
its full spacing rule from that edge (0.17 um on li1, 0.14 um on met1 and
met2), because a neighbour's pin may reach the edge opposite it. Other layers
keep half their spacing rule. The drawing procedures refuse a metal shape that
reaches an edge without being a pin shape, a metal shape that sits closer to
an edge than its spacing rule, and any met2 shape at the top or bottom edge
that is not a strap or a 0.14 um stub on its own track.

A port is labelled once, on one shape. Its other shapes are recorded as
unlabelled pin shapes for the LEF.

Release 1 slices
----------------

.. list-table::
   :header-rows: 1
   :widths: 22 12 30 36

   * - Cell
     - Width
     - Pins
     - Devices (W in um, L = 0.15 um)
   * - foxtdc__dlytap_1
     - 32 P
     - A on met1 track 5 at the left edge. Y labelled on a met2 stub at
       x = 9.69 um (group 7, 0.5 P) on the bottom edge, with a second shape
       on met1 track 5 at the right edge.
     - first inverter nfet_01v8 0.65, pfet_01v8 1.0; second inverter
       nfet_01v8 1.0, pfet_01v8 1.46
   * - foxtdc__welltap
     - 4 P
     - VPWR, VGND
     - none
   * - foxtdc__tie
     - 8 P
     - HI on met1 track 5 and LO on met1 track 3, both at the left edge
     - nfet_01v8 0.42 (LO, gate on HI), pfet_01v8_hvt 0.42 (HI, gate on LO)

The delay tap is sized for the TDC line, where each tap drives the next
tap's A, the flop's D and about 10 um of met1 across the bit pitch. That wire
is a large share of the load, so a wider tap is a faster tap, and a faster tap
is a finer TDC bin. The first inverter is close to the kit's inv_1 in size, so
the load that one tap puts on the one before it stays near a unit gate. The
second inverter is 1.5 times stronger, with its pfet as wide as the pfet row
allows (1.46 um). The pfets are about 1.5 times the nfet width, so the rising
and falling outputs of each inverter are of similar speed. The tap's inverters
sit at the right of the slice, next to the Y stub. The stub track is where the
sampling flop, placed MX below the tap row, must put its D stub.

The tie's LO pin is on track 3, where foxtdc__th2oh_1 must put its TN pin, so
the last one-hot slice of the TDC reads LO by abutment.

Area
----

The areas below are the figures CELL.area_um2 of the run
``signoff run signoff/foxtdc.toml`` made by ``make test`` on this layout.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Cell
     - Area (um²)
     - Against sky130_fd_sc_hd__inv_1 (3.75 um²)
   * - foxtdc__dlytap_1
     - 44.39
     - 11.8 times
   * - foxtdc__welltap
     - 5.55
     - 1.5 times
   * - foxtdc__tie
     - 11.10
     - 3.0 times

The delay tap holds two inverters on a slice as wide as the flop, so most of
its area is empty. That is the price of pitch matching the TDC column, which
keeps every net of the array made by abutment.

Stick plan of the sampling flop
-------------------------------

foxtdc__sampff_1 is a master-slave D flip-flop with asynchronous active-low
RESET_B, built from nfet_01v8 and pfet_01v8. It is planned here, before it is
drawn, to show that it fits 32 P by 12 P with W of at least 0.42 um.

.. list-table::
   :header-rows: 1
   :widths: 8 30 30 32

   * - Column
     - Stage
     - nfet gate
     - pfet gate
   * - 1
     - clock inverter
     - CLK
     - CLK
   * - 2
     - second clock inverter
     - CLKN
     - CLKN
   * - 3
     - D input inverter
     - D
     - D
   * - 4
     - master transmission gate
     - CLKN
     - CLKP
   * - 5, 6
     - master NAND (M, RESET_B)
     - M, RESET_B (series)
     - M, RESET_B (parallel)
   * - 7, 8
     - master clocked feedback inverter
     - data, CLKP (series)
     - data, CLKN (series)
   * - 9
     - slave transmission gate
     - CLKP
     - CLKN
   * - 10, 11
     - slave NAND (S, RESET_B)
     - S, RESET_B (series)
     - S, RESET_B (parallel)
   * - 12, 13
     - slave clocked feedback inverter
     - data, CLKN (series)
     - data, CLKP (series)
   * - 14
     - output inverter to Q
     - slave node
     - slave node

All devices are W = 0.42 to 0.84 um, so nfets run from y = 0.40 to at most
1.24 um and pfets from at most 2.84 to 3.68 um. Columns whose nfet and pfet
gates differ (the transmission gates and the clocked inverters) split their
poly in the middle and take two gate-contact rows, the nfet gate at track 4
(y = 1.53 um) and the pfet gate at track 7 (y = 2.55 um). Each contact keeps
0.19 um from diffusion at W = 0.84 um, and the two poly ends are 0.75 um apart.

The width budget counts a diffusion strip of k gates with k + 1 contacts as
0.29 + 0.43 k um (contact 0.17 um, gate 0.15 um, licon to gate 0.055 um on
each side, diffusion 0.06 um past the end contacts). Fourteen gates in five
strips take 5 x 0.29 + 14 x 0.43 = 7.47 um, four diffusion breaks of 0.27 um
add 1.08 um, and the edge margins (diffusion 0.135 um and li1 0.17 um from
each side) about 0.4 um. The flop needs about 9.0 um of the 10.88 um bit
pitch. Series gates without a shared contact only shorten this.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - met1 track
     - Use
   * - 0, 11
     - rails
   * - 1, 10
     - bus via tabs in the groups that draw a strap pair, free elsewhere
   * - 2
     - RESET_B feed-through, both side edges
   * - 3
     - CLKP distribution
   * - 4
     - nfet gate contacts, short local links
   * - 5
     - CLK feed-through, both side edges
   * - 6
     - CLKN distribution
   * - 7
     - pfet gate contacts, short local links
   * - 8, 9
     - master and slave node links

D arrives on the met2 stub at x = 9.69 um on the flop's bottom edge, which
faces the delay tap's bottom edge across VGND when the flop row is placed MX.
Q leaves on a met2 stub on the flop's top edge, which faces the top edge of
foxtdc__th2oh_1 across VPWR. The stick plan fits, so the template holds for
the flop.
