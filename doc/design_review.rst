Design review
=============

The architecture was examined for failure before any slice was drawn: in
ordinary operation, at its limits and mode changes, and against its budgets.
Each finding changed the architecture as stated, and names the test or
sign-off run that holds the fix. Findings 12 and 13 came from trying the first
fixes on a drawn template, and finding 14 was found while the first slices of
this library were painted. Findings 15 to 21 came from a later review of the
revised plan.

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
       ``slice-*`` in tests/draw.test). signoff routed runs LVS on
       foxtdc_monitor, but in Release 1 the block holds one table, so rows
       from different tables first meet in Release 2.
   * - 2
     - Icarus samples at the clock edge, while the flop captures only when D
       leads CLK by about half a tap, so midway cases read one bin apart.
       A straight-ramp characterisation made taps 5 % to 8 % fast.
     - critical
     - Capture offset characterised and carried in the Verilog model, cases
       midway between capture points, tap-shaped input edge, SDF with each
       tap's own load, 17 cases.
     - tdc_onehot_match, tdc_onehot_cases and tdc_decode_rate at four
       corners, run by benches/tdc_function.tcl on the extracted column and
       its Verilog model with an SDF and a flop model of each corner. The
       figures in TDC column and its function bench come from the clean-clone run of .ci/run at
       7721cba.
       tdc_decode_rate is not met at every corner (TDC column and its
       function bench, section Results), because the model's taps are still
       slower than the column's.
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
     - block/route.tcl makes the tracks, and every H route of foxtdc_monitor
       runs straight down its stub's track. The test ``block-pins-tracks``
       and signoff routed.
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
     - signoff drc of each slice and of foxtdc__tdc16, and signoff routed of
       foxtdc_monitor, whose GDS takes the slices read-only from the
       painter's GDS. The fault block_slices_from_mag assembles the block
       from the saved .mag files, and signoff routed must fail on it.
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

Review of the revised plan
--------------------------

Findings 15 to 21 came from one reviewer who was given only the requirements
and the revised plan, and who worked the arrays, the routed block and the
Release 2 oscillator row through step by step, and from a run of OpenROAD on
three abutted delay taps. Each finding changed the architecture as stated. The
routed block now holds the TDC column. The oscillator row and the
bank are not built yet, and each is listed in signoff/pending until it lands.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - RET runs left from div2 through the dcotaps and reaches rostage at its
       right edge, but rostage's A was placed on its left edge, which faces
       nothing. The ring never closes.
     - major
     - A is placed on the RET track at the right edge of foxtdc__rostage_1,
       and the left edge is kept clear on that track.
     - signoff lvs of foxtdc__osc, Release 2. Not built yet. The pin
       placement is carried in the rostage line of signoff/pending.
   * - 16
     - The decoder took only A[1:0] and S[i] drove the EN of row i, so the
       block's EN reached no cell and, with A = 00, row 0 ran from power-up
       with its divider never reset. Wiring EN to every row instead would
       put four enabled trisels on Z.
     - major
     - The decoder takes EN, and S[i] = EN AND (A = i). While EN is low no
       ring runs and every divider is held in reset.
     - signoff logic of foxtdc__dec2to4_1, and the oscillator bench, which
       lowers EN between addresses. Release 2, not built yet. The enable is
       carried in the dec2to4 line of signoff/pending.
   * - 17
     - The TDC table ends in an R0 row with its VPWR rail at y = 12.24 um.
       A one-row oscillator table stacked above it in R0 puts its VGND rail
       on the same line, which shorts the supplies and clashes taps and
       implants. tcl/table.tcl refuses neighbouring rows of one orientation
       only within one table.
     - major
     - The flattener counts rows from the bottom of the block and places
       mirrored (every row flipped, row order reversed) any table whose
       first row would land on the wrong parity.
     - The tests ``block-place-stacked``, ``block-place-stacked-y`` and
       ``block-place-even`` in tests/block.test, and signoff routed of
       foxtdc_monitor, which in Release 1 holds one table.
   * - 18
     - Codes 3 and 4 are one trim step apart. With a 60 ps tap and a 10 %
       trim span, swapping them moves an address by about 1.4 %, inside the
       2 % window, and LVS cannot see the swap because the routing and the
       block netlist come from the same tables.
     - major
     - One trim step moves the ring frequency by at least 5 % at every
       corner. Each address is compared with the bare ring of every code in
       the bank and must lie nearer its own code's ring than any other.
     - The locked rows osc_divided_frequency and osc_address_match (the
       latter added to the locked limits), both pending until
       benches/osc_frequency.tcl is written, and the unit load of
       foxtdc__dcotap_1, sized for the 5 % step. Release 2, not built yet.
   * - 19
     - Four rows of one length with tied trims give four fixed frequencies,
       not a coarse/fine DCO. With rows of c taps, the step from (c, 7) to
       (c + 1, 0) turns negative once the ring's fine span exceeds one tap.
     - minor
     - The later release builds rows of different lengths with TRIM at pins.
       Its own review decides whether the code is kept monotonic or free of
       gaps.
     - The later release's own design review. Carried as a comment line in
       signoff/pending.
   * - 20
     - OpenROAD 26Q2 does not take CLASS CORE slices as joined by abutment.
       It laid a 0.34 um met1 segment over the pin metal at each abutment,
       with no violation. Marking such a net special keeps the router off
       it, but a net that also has a block pin (STOP, RESET_B) would then
       never reach that pin.
     - minor
     - Before routing, the block scripts mark special each net that
       abutment joins and that has no block pin. Nets with a block pin
       (STOP, RESET_B) stay ordinary.
     - block/route.tcl marks special the 34 nets inside the column, which
       the router leaves unwired, and routes STOP and RESET_B with one
       0.34 um segment on the pins at each abutment. Test
       ``block-netlist-abutted`` and signoff routed.
   * - 21
     - Between a VPWR and a VGND strap (0.88 um apart), the 0.28 um met2 pad
       of a via2 must be centred between 1.20 um and 1.52 um, but the tracks
       are at 1.19 um and 1.53 um, 0.13 um from a strap against 0.14 um.
       A met3 block pin at the edge of the column still left one m2 spacing
       violation after 64 routing iterations.
     - major
     - Block pins are on met2 at the block boundary, and met3 routes land
       in a routing channel around the arrays, outside the slices.
     - The block pins are on met2 (test ``block-pins-column``), and signal
       routing in foxtdc_monitor is held to met1 and met2, so no via2 is
       placed. signoff routed and build/block/route.txt, with no router
       violation.

Characterisation review
-----------------------

Finding C1 was found when the first Liberty files were checked against a tap
in a chain of taps. It changed the plan, which stated one tap-shaped edge as
``[models] waveform``. The changed plan was then examined in the same way as
the architecture, by a reviewer who had no part in it and got the
requirements, the plan and the change, and who worked cases on a copy of the
characteriser. C2 to C5 are that reviewer's findings, and the cases that held
are listed below the table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - signoff mirrors the one rising shape of ``[models] waveform`` for
       every falling edge, but a tap's falling output (23 ps at tt) has no
       long upper tail. Tables made that way put the fall delay of a
       chained tap 4.2 ps to 9.3 ps slow, against a budget of 2.3 ps to
       3.6 ps (half a tap over 16 taps).
     - major
     - The rising and the falling shape are stored apart and written into
       each Liberty file as ``normalized_driver_waveform`` groups named by
       ``driver_waveform_rise`` and ``driver_waveform_fall``, which signoff
       re-simulates with. ``[models] waveform`` is not set.
     - ``budget-*`` and ``chain-against-table`` in tests/drift.test, and the
       [[fault]] fall_edge_from_rise_shape, which ``make check-drift``
       catches.
   * - C2
     - With the typical shapes at every corner, the rise drift at
       ss_n40C_1v60 was 3.30 ps of 3.63 ps, of which 1.49 ps came from the
       shape and 1.84 ps from the lumped pin capacitance.
     - minor
     - Each corner's decks and Liberty file use that corner's own tap
       edges. The rise drift at ss_n40C_1v60 is now 2.42 ps.
     - ``budget-ss_n40C_1v60`` and the drift reports of every corner.
   * - C3
     - Nothing failed on a wrong or stale shape. The drift report said "no"
       and exited 0, the shapes were committed with no rule to rebuild
       them, and signoff's arcs passed with a mirrored falling shape,
       because it re-simulates with whatever the Liberty states.
     - major
     - ``make`` rebuilds the edges of every corner from the extracted tap,
       [[rebuilt]] holds the committed copies, and a test fails when any
       corner's drift is past its budget.
     - ``budget-*``, ``chain-against-edges``, the [[rebuilt]] entry of
       char/edges and the [[fault]] fall_edge_from_rise_shape.
   * - C4
     - A cell naming a waveform that its library lacks is silently driven
       by a straight ramp in signoff, and OpenSTA and Yosys print nothing.
     - minor
     - The Liberty writer refuses a waveform name that the library does not
       define.
     - ``driver-waveform-names`` and ``driver-waveform-names-typo`` in
       tests/views.test.
   * - C5
     - With the kit's dfrtp_1 standing in for the sampling flop, a
       tap-shaped CLK moved the D-to-CLK flip point by up to 2.7 ps at
       ss_n40C_1v60 against a ramp of equal slew, and a CLK slew of 150 ps
       in place of 53 ps moved it by 22 ps there. A function bench that drives STOP with another shape
       than Liberty's would add that to every case.
     - minor
     - The function bench drives START with the corner's tap edges and STOP
       with the corner's rising tap shape at the 122.5 ps slew at which the
       model reads its sampling delay, and finds the flip point with that
       STOP edge (finding 23).
     - tdc_onehot_match and ``stop_slew_ps`` at the four corners, printed
       by the bench in the clean-clone run of .ci/run at 7721cba.

Four cases held:

- signoff reads a falling Liberty waveform as the fraction of the transition
  completed, as the decks do, and its arcs check passed with every table
  within 0.1 ps of ngspice.
- OpenSTA 3.1.0 and Yosys 0.69 read normalized_driver_waveform groups of 15
  voltage points with no message.
- Two runs of the characteriser gave byte-identical Liberty files.
- The delays of the one-hot slice enter no proof, because its code is
  compared once it has settled.

Flop review
-----------

Finding F1 was found while foxtdc__sampff_1 was drawn, by working the reset of
the stick plan through both levels of CLK. A transistor-level model of the
stick plan (schematic, tt 27 C, D = 0) then rose to Q = 1.8 V when RESET_B
was released with CLK high.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The stick plan put RESET_B into a forward NAND of each latch. Reset
       drives both NAND outputs high, but those two nodes carry opposite
       senses of the stored bit. With CLK high the slave copies a master
       that reads as 1, so Q rises as soon as RESET_B is released.
     - major
     - The master takes RESET_B in its clocked feedback NAND, which holds
       the master at 0 while CLK is high, and its forward stage is an
       inverter. The slave keeps its forward NAND.
     - signoff logic of foxtdc__sampff_1 at the five corners, and its
       recovery and removal arcs.

Function proof review
---------------------

Findings 22 to 26 came from one reviewer who was given the requirements, the
plan and the work item of the TDC function proof, and who worked the bench's
cases through the built column, its Liberty and its Verilog model by reading,
with small interpolations of the Liberty tables. Finding 27 was found
afterwards by reading the extracted column beside the Liberty.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - The flop model delays D by a constant read from the tt_027C_1v80
       Liberty (61.4 ps for a rising D), outside its specify block, so no
       SDF changes it. At ss_125C_1v60 the flop's flip point is about
       115 ps, so every capture point of the model would lie about 50 ps
       early against a bin of about 125 ps.
     - major
     - ``char/verilog.tcl -corner NAME`` writes the models from any
       corner's Liberty, and the bench writes the models of its own corner
       into its run folder.
     - Test ``tdc-model-corner`` (the ss_125C_1v60 model samples later than
       61.4 ps), and model_offset_max_ps and tdc_decode_rate at the four
       corners, printed by the bench in the clean-clone run of .ci/run at
       7721cba.
   * - 23
     - The model reads its sampling delay at a CLK slew of 122.5 ps, but a
       tap-shaped STOP at tt_n40C_1v80 rises in 36 ps, where the window
       centre lies 23 ps from the one at 122.5 ps. This is C5.
     - major
     - STOP is an ideal source with the corner's rising tap shape scaled to
       122.5 ps, in the arrival run, the flip-point search and every case.
       TDC column and its function bench, section Operation, states the STOP
       slew that the model assumes.
     - ``stop_slew_ps`` of 122.5 ps and tdc_onehot_match at the four
       corners, printed by the bench in the clean-clone run of .ci/run at
       7721cba.
   * - 24
     - (17 + 48) cases at four corners are 260 transients of the column, at
       26 s to 39 s each about 140 core-minutes, which would take a 2-core
       machine past the 120 minutes after which a run does not land.
     - critical
     - Six cases run in one transient (RESET_B low and START and STOP
       pulsed again between them), each read once its H have settled,
       sessions spread over the cores with one thread each, and the cases
       integrated with trapezoidal integration, which the arrival run
       compares with the characteriser's settings
       (``case_integration_ps``).
     - The bench's processor time, 95.3 minutes at the four corners in the
       clean-clone run of .ci/run at 58c725e (TDC column and its function
       bench, section Run time). It is past the 60 core-minutes of the
       architecture's budget table, and that run took 26 minutes on 8 cores.
   * - 25
     - At tt_125C_1v80 a flip point found with a falling D moves bit 8's
       capture point by 10.2 ps, inside a tolerance of a tenth of a bin, so
       a second simulation there cannot catch a swapped D edge.
     - major
     - The bisection of STOP on the whole column runs at ss_n40C_1v60,
       where the two edges' flip points lie about 55 ps apart, with its
       probes spread over the cores.
     - The spec row tdc_capture_bisection of signoff/foxtdc.toml, met with
       0.014 LSB in the clean-clone run of .ci/run at 6cf0b5b.
   * - 26
     - signoff counts a fault command as caught only when it exits non-zero,
       and the bench exits 0 with mismatches printed. Making the bench exit
       on mismatches would make it the judge of its own row.
     - major
     - The short case list is its own [[bench]] (tdc_encoder) with its own
       spec row (tdc_encoder_match, no mismatch), and the [[fault]]
       encoder_inputs_swapped names that row.
     - signoff faults, which caught it in the clean-clone run of .ci/run at
       6cf0b5b. In a ``signoff sim`` of tdc_encoder on a patched working
       copy, 4 of its 5 cases differed.
   * - 27
     - The tap output net arrival5 carries 3.1 fF of capacitors in the
       extracted column, the slices' own wiring, which the Liberty pin
       capacitances (A 3.63 fF, D 2.39 fF) already hold because they were
       measured on extracted slices. Adding both would put about 12 ps on
       every tap and fail every upper midpoint.
     - major
     - OpenSTA writes the SDF from the column's structural netlist and the
       corner's Liberty, with no parasitics, so a net's load is the pin
       capacitances on it.
     - model_offset_max_ps at the four corners, printed by the bench in the
       clean-clone run of .ci/run at 7721cba.
   * - 33
     - Found later: no section that a model user reads said that the committed
       flop model keeps the typical capture offset under any SDF.
     - major
     - Characterisation (Verilog models) and TDC column (Operation) now say
       so.
     - Not covered.

Review of the accuracy and cost repairs
---------------------------------------

Findings 28 to 32 came from one reviewer who was given the requirements, the
plan and the two repair work items that followed the function proof (the
bench's cost and the model's accuracy), and who worked them through the
built column, its runs and its Liberty by reading, with small runs of
ngspice and OpenSTA on one core.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - A session loads the model header and the column's operating point in
       about 3.5 s, so fewer sessions save under a minute, and a case read
       at its normal time costs about 22 s. 260 cases cost about 96
       processor minutes at the settings of the arrival run, past the 60 of
       the budget table.
     - critical
     - The bench's budget is 75 processor minutes. Cases farther than a
       tenth of an LSB from every capture point run at looser integration
       settings, whose error on the arrival run must stay under a third of
       that distance, and a far case lowers STOP once every Q has settled.
       CI prints its own processor minutes.
     - The spec row tdc_case_integration at the four corners, the bench's
       ``cpu_minutes`` and the last line of .ci/run (CI run time, and TDC
       column and its function bench, section Run time), in the clean-clone
       run of .ci/run at 2464ba1.
   * - 29
     - At ss_n40C_1v60 a flop alone, with D 0.5 ps past its flip point,
       shows Q at -0.011 V at the normal read and ends at 1.6 V, so a case
       re-read only when its H is unsettled would read one bin low.
     - major
     - The 6 ns read stays triggered by the distance from a capture point
       (a tenth of an LSB), never by an unsettled H.
     - Tests ``tdc-schedule-near``, ``tdc-near-inside`` and
       ``tdc-near-outside``.
   * - 30
     - At ss_n40C_1v60 generated2, 0.05 ps past bit 8's capture point, read
       bin 7 after generated7 in its session and bin 8 alone.
     - major
     - Every near case, every bisection probe and the flip-point search run
       from the operating point, alone. At ss_n40C_1v60 the near cases are
       also read in their sessions, and the largest difference is printed
       (``history_bins_max``) and checked once by a second simulation.
     - The spec row tdc_history_check, and tests ``tdc-column-bookkeeping``,
       ``tdc-history-worst`` and ``tdc-history-nearest``. In the
       clean-clone run of .ci/run at 2464ba1 three near cases read one bin
       apart in their sessions and alone.
   * - 31
     - A CCS view does not move OpenSTA 3.1.0's SDF, so it cannot bring the
       model's capture points within 5 % of a bin.
     - major
     - The slew part is solved in the NLDM view.
     - Transitions over the first half of each edge with the edges of a tap
       in the column (Characterisation, section Tap in the column), the
       column check at five corners and tdc_model_offset_mean at four.
   * - 32
     - A D slew entry at the column's slew would put the Verilog writer's
       falling read points below the constraint tables' index and stop
       ``make``.
     - major
     - The D constraint tables get their own index from the writer's read
       slews.
     - tests/readpoints.test, at every corner with a case just outside, and
       ``make``.

Review of the model's operating point
-------------------------------------

Findings R24-1 to R24-14 came from one reviewer with no part in the change,
given the requirements, the plan, the design review and the change that
brought the Verilog model's capture points within 5 % of a bin: slew
thresholds of 20 % and 50 %, input edges of a tap in the column, tap table
entries at the column's point, a D index at the column's slew and the
flop's measured capture offset as a Liberty attribute. The reviewer read
the change, the manuals and the parts of signoff that handle thresholds,
driver waveforms and [[rebuilt]], and ran small ngspice, OpenSTA and Yosys
experiments on a copy of the tree on two cores. signoff run, the function
bench and the Release 2 cells were not part of the review. The review saw
the tree before the model's CLK slew moved to 0.06124 ns and the slew index
was halved. Each finding was
handled as stated.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24-1
     - The aperture study drove D at 53.13 ps, now a 20 % to 50 % time, while
       the capture offset is taken at the column's D slew of about 20 ps.
       The flip point moves 0.79 ps a ps of D slew, so ``make
       check-aperture`` failed by 27 ps to 31 ps.
     - critical
     - The aperture study takes each D edge at its slew in the column.
     - ``make check-aperture`` and tests/aperture.test.
   * - R24-2
     - Test fixtures carried no capture offset, and the capture job and the
       attribute writer had no test.
     - major
     - Fixtures and cases for a missing, garbled and out-of-window offset.
     - tests/views.test, tests/capture.test.
   * - R24-3
     - OpenSTA converts slews between the kit's 20 % to 80 % and these
       thresholds as a straight ramp, a factor of 2, where the real ratio is
       2.4 to 2.5. An inv_1 of the kit driving a tap is timed 3.0 ps slow
       at tt_125C_1v80, and a port's transition is read in the units of the
       first library read.
     - major
     - Stated in Characterisation, section Thresholds and input edges, as a
       limit of mixed-library timing.
     - Not covered by a test. The routed block reads no Liberty.
   * - R24-4
     - With CLK at 0.1225 ns from 20 % to 50 % the model assumed a STOP of
       about 300 ps from 20 % to 80 %, against the 122.5 ps of the manual.
     - major
     - The slew index is halved to 0.005 ns to 0.75 ns, so that it spans the
       edges it spanned from 20 % to 80 %, and the model's CLK slew is its
       entry 0.06124 ns (about 150 ps from 20 % to 80 %). The TDC manual
       states it.
     - ``stop_slew_ps`` of the function bench at four corners.
   * - R24-5
     - The D index 0.01, S, 0.2823 ns had no middle entry, so a setup at a
       D of 0.1225 ns read 16 ps short.
     - major
     - Not taken. A fourth D entry would cost a third more of the four D
       jobs, past the 3 processor minutes that the repair may add to
       characterisation. The D index is 0.005 ns, S and 0.1411 ns, and the
       limit is stated in Characterisation, section Constraints.
     - Not covered.
   * - R24-6
     - The capture attribute bypassed every check that the setup and hold
       tables had, so an offset in ps, of the wrong sign or of the other
       edge would pass.
     - major
     - The writer refuses an offset outside its edge's window from minus
       the hold to the setup, at the same slews.
     - tests/views.test (doubled, negated and ps offsets). Swapped offsets
       lie inside both windows at tt_125C_1v80, a listed miss.
   * - R24-7
     - The Verilog model points are table indexes, so the added entries and
       the new thresholds changed what they mean.
     - minor
     - The tap's specify delays are taken at the column's point. The flop's
       and the one-hot slice's model points are 61.24 ps and 26.56 ps.
     - tests/views.test.
   * - R24-8
     - An added entry next to a grid entry can stop the slew iteration,
       with a slope of noise between two close runs.
     - minor
     - An added entry within 0.5 ps or 0.5 fF of another is left out.
     - tests/point.test.
   * - R24-9
     - RESET_B driven by a tap (about 20 ps) lies below the recovery and
       removal index, so OpenSTA extrapolates.
     - minor
     - The halved slew index starts the constraint index at 11.52 ps,
       below a tap's edge.
     - Not covered by a test.
   * - R24-10
     - ``max_transition`` 1.5 ns now admits edges 2 to 2.45 times slower
       than the kit's limit, and the greatest-load reasons quote 20 % to
       80 % times.
     - minor
     - The slew index is halved, so ``max_transition`` is 0.75 ns from 20 %
       to 50 %, about the kit's 1.5 ns from 20 % to 80 %.
     - Not covered.
   * - R24-11
     - [[rebuilt]] compares the capture attribute within 1 %, finer than a
       0.32 ps bisection step.
     - minor
     - The capture search bisects to 0.1 ps.
     - The [[rebuilt]] entries of signoff.
   * - R24-12
     - Characterisation grows by the capture job and the tap's extra
       points, in a stage already past its share of the budget.
     - minor
     - Measured one job at a time (Characterisation, section Run count and
       time).
     - doc/ci.rst.
   * - R24-13
     - The manuals described the old model.
     - minor
     - Rewritten for the new thresholds, with the study.
     - This manual set. The plan's characterisation paragraph is not a
       project file and still says that thresholds follow the kit.
   * - R24-14
     - Release 2 inherits the column's choices without the column: the
       writer requires a capture offset of every flop, and ring stages get
       no entries at their own operating point.
     - minor
     - Left to the review of Release 2, which must decide the model of a
       flop with no column (foxtdc__div2_1) and the ring stages' entries.
     - Not covered.

