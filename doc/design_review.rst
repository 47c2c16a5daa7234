Design review
=============

The architecture was examined for failure before any slice was drawn: in
ordinary operation, at its limits and mode changes, and against its budgets.
Each finding changed the architecture as stated, and names the test or
sign-off run that holds the fix. Findings 12 and 13 came from trying the first
fixes on a drawn template, and finding 14 was found while the first slices of
this library were painted.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With widths on a 0.68 um grid, a slice one site to the right of a
       slice in the next row puts its VGND strap end to end on the VPWR strap
       below, which shorts the supplies. DRC cannot see it.
     - critical
     - Site and widths are multiples of 4 P (1.36 um), with VGND on 1.5 P and
       VPWR on 2.5 P of every 4 P group.
     - The drawing procedures refuse any met2 shape at the top or bottom edge
       that is not a strap or stub on its own track (tests ``bus-*`` and
       ``slice-*`` in tests/draw.test). The routed block's LVS, with the TDC,
       not built yet.
   * - 2
     - Icarus samples at the clock edge, while the flop captures only when D
       leads CLK by about half a tap, so midway cases read one bin apart.
       A straight-ramp characterisation made taps 5 % to 8 % fast.
     - critical
     - Capture offset characterised and carried in the Verilog model, cases
       midway between capture points, tap-shaped input edge, SDF with each
       tap's own load, 17 cases.
     - tdc_onehot_match and tdc_decode_rate at four corners, with
       foxtdc__sampff_1, foxtdc__tdc16 and the function bench. Not built yet.
   * - 3
     - A TP pin on the same wire as T is dropped by Magic, and a .subckt
       cannot put two ports on one net, so a correct th2oh fails LVS.
     - major
     - TP removed. The left-edge shape is an unlabelled pin shape of T, and
       the array netlist joins TN of slice i to bit i+1.
     - lvs of foxtdc__th2oh_1 and foxtdc__tdc16. Not built yet.
   * - 4
     - Renaming T and TN moves no shape, and a Y labelled on two shapes keeps
       its name when one label moves, so neither Release 1 fault is caught.
     - major
     - The encoder fault exchanges the wiring inside the slice. Every port is
       labelled once, and its other shapes are unlabelled pin shapes.
     - The [[fault]] dlytap_label_off_stub, which lvs catches. The drawing
       procedures refuse a port with no label or two (tests ``pin-*``). The
       encoder fault comes with foxtdc__th2oh_1.
   * - 5
     - A pin reaching an edge faces a neighbour whose li1 or met2 sits at half
       spacing from the edge (0.085 um against li.3's 0.17 um).
     - major
     - On li1, met1 and met2, a shape that does not reach an edge keeps its
       full spacing from it.
     - signoff abutment, every pair and flip, and the edge check of the
       drawing procedures (tests ``edge-*``).
   * - 6
     - Three units of MSB load equal codes 1 and 2 device for device, and
       two units reverse the 3 to 4 step everywhere, so no unit count
       reverses it at one corner only.
     - major
     - The fault's MSB size is found by a sweep at the six conditions, and
       its test checks the one condition by name. If no size exists, the
       miss is listed.
     - The MSB [[fault]] with foxtdc__dcotap_1, Release 2. Not built yet.
   * - 7
     - A via1 on a strap that stops at the edge cannot be enclosed by the
       half rail, so a lone slice breaks via.4a or m2.5.
     - minor
     - The via sits inside the slice on a 0.26 um by 0.32 um met2 pad over a
       met1 tab joined to the rail.
     - signoff drc of each slice alone.
   * - 8
     - 218 cases a corner in one bench process and the flop's constraints in
       one process run past the CI limit.
     - critical
     - 17 + 48 cases a corner over parallel processes, the encoder fault on a
       short case list, one job a constraint, and a budget in core-minutes.
     - The CI time of each landing. ``make`` of this landing takes about
       3 s on 8 cores.
   * - 9
     - div2's CK pin slows the ring by 3 % to 5 % against an unloaded bare
       ring, past a 3 % limit.
     - major
     - The bare ring carries a dummy div2 clock input, and the limit is 2 %.
     - osc_divided_frequency, Release 2. Not built yet.
   * - 10
     - With the kit's met2 pitch of 0.46 um, at most one of the 16 H stubs is
       on a router track.
     - minor
     - The block makes met1 and met2 tracks on the slice grid (0.34 um).
     - The routed block and signoff routed. Not built yet.
   * - 11
     - Tap strips, two gate-contact channels and both rows at W = 1.26 um
       need 4.305 um against 4.08 um.
     - minor
     - Wn + Wp is at most 2.29 um in a column with two gate-contact
       channels. The device rows are recorded in the slice template.
     - signoff drc of foxtdc__dlytap_1, whose second inverter has
       Wn = 1.0 um and Wp = 1.46 um with one gate-contact channel.
   * - 12
     - Mirroring in x maps track 1.5 P onto 2.5 P, so 0.26 um straps of a
       mirrored neighbour sit 0.08 um apart.
     - major
     - Straps 0.14 um wide on the two middle tracks, stubs on the outer
       tracks, and the via on a pad inside the slice.
     - signoff abutment, every pair and flip.
   * - 13
     - Magic 8.3.629 drops mask hints when a .mag is saved and read back, so
       a layout handed over as .mag loses its implant bands.
     - major
     - Layouts reach signoff as the GDS written by the painting session.
       Arrays paint their slices in the session that tiles them.
     - signoff drc of each slice. The arrays and the routed block are not
       built yet.
   * - 14
     - Magic 8.3.629 wrote no psdm hints into the GDS when MASKHINTS_PSDM was
       set before MASKHINTS_NSDM, so the pfet-row band was missing.
     - major
     - The painter sets the hints in a fixed order (hvtp, nsdm, psdm).
     - signoff drc and abutment of every slice, which read that GDS. No own
       test reads the GDS back.

Two observations are not faults. The trim proof at ss and 27 C is reached
through the ``at`` temperatures of its spec row, although no Liberty corner is
at ss and 27 C. The three-row bit column takes about 133 um² a bit against
about 39 um² for the nearest kit cells, the price of per-slice taps, W of at
least 0.42 um and pitch matching.

Second review
-------------

Three cases were raised later by reading the plan and the specification, with
nothing simulated. Each holds for the plan as written. None of their parts is
built yet, so each rule below is carried in signoff/pending until the part
lands.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - No bench simulates the bank as wired. osc_frequency drives EN and TRIM
       of foxtdc__osc from its own deck, so swapped selects or trim ties in
       the routed bank pass DRC, LVS and the bench.
     - major
     - osc_frequency runs on the netlist extracted from the routed bank,
       drives only A[1:0], reads the shared Z, and compares each address with
       a bare ring at that address's trim code.
     - osc_divided_frequency, Release 2. Not built yet.
   * - R2
     - foxtdc__div2_1 has no reset. Its model stays at X, while the extracted
       latch powers up in either state, so the two never match.
     - major
     - An asynchronous active-low RESET_B, driven by the row's EN, with
       recovery and removal arcs.
     - signoff logic and arcs of foxtdc__div2_1, Release 2. Not built yet.
   * - R3
     - The tiler only abuts, and dcotap and div2 carry no EN, so trisel's EN
       floats and the row fails LVS against its netlist.
     - critical
     - EN is a met1 feed-through on one common track in foxtdc__dcotap_1 and
       foxtdc__div2_1, and the ring's return track is a dcotap pin.
     - signoff lvs of foxtdc__osc, Release 2. Not built yet.
