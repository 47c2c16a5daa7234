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
     - Set by the sampling flop (see "The sampling flop" below) and shared by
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

A slice draws at least the strap pair of its first group. The tap, the tie
and the welltap draw a pair in every group, and the flop in every group but
its last (see "The sampling flop").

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
   * - foxtdc__sampff_1
     - 32 P
     - D on a met2 stub at x = 9.69 um on the bottom edge, Q on a met2 stub
       at x = 4.25 um (group 3, 0.5 P) on the top edge, RESET_B on met1
       track 3 and CLK on met1 track 8, both through the slice
     - clock buffers nfet_01v8 0.84 and pfet_01v8 1.0, the other 12
       nfet_01v8 0.42 and 12 pfet_01v8 0.64
   * - foxtdc__th2oh_1
     - 32 P
     - T labelled on a met2 stub at x = 4.25 um on the top edge, with a
       second shape on met1 track 3 at the left edge. TN on met1 track 3 at
       the right edge. H on a met2 stub at x = 6.97 um (group 5, 0.5 P) on
       the bottom edge.
     - inverter nfet_01v8 0.42, pfet_01v8_hvt 0.64; NOR nfet_01v8 0.42
       twice, pfet_01v8_hvt 0.84 twice in series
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
   * - foxtdc__sampff_1
     - 44.39
     - 11.8 times (1.8 times sky130_fd_sc_hd__dfrtp_1, 25.02 um²)
   * - foxtdc__th2oh_1
     - 44.39
     - 11.8 times (7.1 times sky130_fd_sc_hd__nor2b_1, 6.26 um²)
   * - foxtdc__welltap
     - 5.55
     - 1.5 times
   * - foxtdc__tie
     - 11.10
     - 3.0 times

The delay tap holds two inverters on a slice as wide as the flop, so most of
its area is empty. That is the price of pitch matching the TDC column, which
keeps every net of the array made by abutment.

The one-hot slice
-----------------

foxtdc__th2oh_1 computes H = T AND NOT TN as NOR(NOT T, TN), the priority
encoder of the structured design methodology (Maurya, "A Structured Design
Methodology for High Performance VLSI Arrays", section 5.1.4) reduced to one
column. Its six devices sit between x = 4.4 um and 6.9 um, and the rest of the
slice holds only the template. H is static once STOP has sampled the line, so
the slice uses pfet_01v8_hvt for low leakage, with the two NOR pfets in series
at 0.84 um.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Net
     - Route
   * - T
     - met2 stub from the top edge down to a via on track 3, then met1 along
       track 3 from the left edge to the inverter's gate contact
   * - TN
     - met1 on track 3 from the right edge to the TN gate pad at x = 6.37 um
   * - TB
     - li1 from the inverter's drain column to the TB gate pad, 0.1 um below
       track 7 so that its poly contact keeps 0.235 um from the pfet strip
   * - H
     - li1 between the nfet and pfet drains on track 5, then met1 to a via
       on the stub at x = 6.97 um, down to the bottom edge

In the array the left-edge shape of T meets the TN pin of the slice to its
left, and the last slice's TN meets the tie's LO. The TN gate sits 0.34 um from
the slots on both sides of it, so its pad clears their li1. The x of every
stub that the TDC column joins (tap_flop_stub, flop_onehot_stub and
onehot_out_stub) is set once in tech/slice.tcl, and the tap, the flop and the
one-hot slice are drawn from it.

The sampling flop
-----------------

foxtdc__sampff_1 is a master-slave D flip-flop that takes D on the rising
edge of CLK, with an asynchronous active-low RESET_B. The master is
transparent while CLK is low. Each latch closes through a clocked gate that
is off while its transmission gate is on, so the two never fight. RESET_B acts
in the forward NAND of the slave and in the clocked feedback NAND of the
master, so a reset held over a rising CLK leaves both latches at 0 and the
flop keeps Q = 0 when RESET_B is released, whatever the level of CLK. D drives
one inverter, so the tap that feeds it sees a small gate load.

The clock buffers are nfet_01v8 with W = 0.84 um and pfet_01v8 with
W = 1.0 um. Every other nfet is nfet_01v8 with W = 0.42 um (y = 0.40 to
0.82 um) and every other pfet is pfet_01v8 with W = 0.64 um (y = 3.04 to
3.68 um), so neighbouring devices of a strip share their contacts. The 28
devices sit in four diffusion strips and 14 gate columns. The master's
transmission gate closes only when CLKP has risen, so a falling D that
arrives within the two buffer delays after CLK still reaches the master. The
wider buffers bring CLKP to half swing 108 ps after CLK at tt 27 C (from
162 ps with 0.42 um and 0.64 um devices), which shortens the hold time of a
falling D. Both figures come from one ngspice run of each extracted flop,
with a straight 70 ps ramp on CLK and 5 fF on Q.

.. list-table::
   :header-rows: 1
   :widths: 12 30 30 28

   * - Gate x (um)
     - Stage
     - nfet gate
     - pfet gate
   * - 0.62, 1.05
     - clock buffers
     - CLK, CLKN
     - CLK, CLKN
   * - 2.29, 2.885
     - slave NAND, SN = NAND(S, RESET_B)
     - RESET_B, S (series)
     - RESET_B, S (parallel)
   * - 3.315
     - output inverter, Q = NOT SN
     - SN
     - SN
   * - 4.43, 4.86
     - slave clocked feedback inverter
     - SN, CLKN (series)
     - SN, CLKP (series)
   * - 5.79
     - slave transmission gate, MD to S
     - CLKP
     - CLKN
   * - 6.64
     - master inverter, MD = NOT M
     - M
     - M
   * - 7.63, 8.06, 8.65
     - master clocked feedback NAND
     - RESET_B, MD, CLKP (series)
     - RESET_B and MD (parallel), CLKN (series)
   * - 9.58
     - master transmission gate, DN to M
     - CLKN
     - CLKP
   * - 10.26
     - D input inverter, DN = NOT D
     - D
     - D

Gate contacts lie in the channel between the rows. A column whose nfet and
pfet take different clocks splits its poly there, with the nfet contact at
y = 1.19 um and the pfet contact at y = 2.55 um. Where the two clocks of a
column would cross, the contacts are set 0.17 um to either side of the gate
and each is joined by li1 to its own spine. Outputs that join both rows run
as li1 columns through the channel, at least 0.34 um from a neighbouring gate
contact.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - met1 track
     - Use
   * - 2
     - D, from its via to the input inverter
   * - 3
     - RESET_B, through the slice from edge to edge
   * - 4
     - CLKN spine
   * - 5
     - SN (slave) and M (master)
   * - 6
     - CLKP spine
   * - 7
     - S (slave) and MD (master)
   * - 8
     - CLK, through the slice from edge to edge
   * - 9
     - Q to its via, and the node of the master feedback pfets

An mcon pad is 0.23 um tall, so pads on neighbouring tracks are kept at
least 0.38 um apart in x. The flop draws its strap pairs in groups 0 to 6.
Group 7 has none, because the via of the D stub sits 0.08 um from where its
VGND bus via would be.

D arrives on the stub at x = 9.69 um on the bottom edge, which faces the
delay tap's Y stub across VGND when the flop row is placed MX. Q leaves on the
stub at x = 4.25 um on the top edge, which faces foxtdc__th2oh_1 across VPWR.
Both x values are set once in tech/slice.tcl (tap_flop_stub and
flop_onehot_stub), and the tap and the flop are drawn from them.
