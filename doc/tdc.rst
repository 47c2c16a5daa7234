TDC column and its function bench
=================================

foxtdc__tdc16 measures the time from a rising START to a rising STOP in
steps of one tap delay. START runs down a chain of 16 foxtdc__dlytap_1 (a
dummy seventeenth tap loads the last one), and STOP clocks 16
foxtdc__sampff_1 whose D pins are the tap outputs. Once STOP has risen, the
flops hold a thermometer code, and 16 foxtdc__th2oh_1 slices turn it into a
one-hot code on H[15:0]. doc/arrays.rst gives the placement of the slices.

Operation
---------

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Function
   * - START
     - input
     - rising edge starts the interval; it must stay high until STOP has
       risen
   * - STOP
     - input
     - rising edge ends the interval; it clocks every flop
   * - RESET_B
     - input
     - low clears every flop, so every H is low
   * - H[15:0]
     - output
     - H[i] is high when flop i holds 1 and flop i + 1 holds 0; H[15] is
       high when flop 15 holds 1

RESET_B is released before START rises. Flop i stores a 1 when STOP rises
at least its capture point after START, which is the arrival of START at
tap i's output plus the flop's flip point (the least lead of D over CLK at
which the flop takes a rising D). With the interval between the capture
points of bits i and i + 1, H[i] is high. Below the first capture point every
H stays low (underflow), and beyond the last H[15] is high (overflow). The
code is valid once the flops and the one-hot slices have settled, about one
clock-to-Q delay and one one-hot delay after STOP. A new measurement starts
with RESET_B low, and START's falling edge must have left the line before the
next STOP rises.

The capture points depend on the edge at the CLK pins. The Verilog model
reads the flop's sampling delay at a CLK slew of 122.5 ps (20 % to 80 %),
with the rising shape of a tap output, because STOP reaches sixteen CLK pins.
A STOP driven with another slew moves every capture point: at ss_n40C_1v60 a
CLK slew of 150 ps in place of 53 ps moved the flip point by 22 ps (finding
C5 of doc/design_review.rst). The bench below drives STOP with that edge.

Function bench
--------------

``benches/tdc_function.tcl`` is a [[bench]] that signoff runs at
tt_n40C_1v80, tt_125C_1v80, ss_n40C_1v60 and ss_125C_1v60 on the netlist
that it extracts from the tiled column. The extracted netlist holds
capacitors and no resistors, and it keeps the net names of the function
netlist (arrival3, sampled8). At one corner the bench does the following.

1. START is an ideal source with the corner's rising and falling tap edge
   from char/edges. STOP is an ideal source with the corner's rising tap
   shape scaled to 122.5 ps, in every run of the bench.
2. The arrival run drives one rising START and a STOP after the whole
   line, and measures at each flop's D the 50 % time and the 20 % to 80 %
   slew of the tap output, the falling edge's arrival, STOP's 50 % time and
   slew (every CLK pin is on the STOP net), and the time by which H[15] has
   settled.
3. The flip point of the extracted foxtdc__sampff_1 alone is found by
   bisection to 0.5 ps, with D rising at the median D slew of the column and
   CLK as STOP, and Q loaded with the T and TN pin capacitances of
   foxtdc__th2oh_1 from the corner's Liberty.
4. The capture point of bit i is D's arrival at flop i plus the flip point.
   From the capture points come the LSB (the distance between the first and
   the last over 15), the DNL and the INL against the line through the end
   points.
5. The cases are underflow half an LSB before the first capture point, the
   15 midpoints between neighbouring capture points, overflow half an LSB
   after the last, and 48 spacings drawn uniformly from half an LSB before
   the first capture point to half an LSB after the last, with Tcl's own
   generator from the seed 1414.
6. Every case is simulated on the extracted column. The cases run six to a
   transient, in sessions spread over the cores with one thread each. The
   schedule of a case is set by the arrival run: START falls 0.1 ns after
   STOP, H is read twice the measured settling time after STOP, STOP falls
   and RESET_B is low for 0.3 ns from the read, and the next STOP rises only
   once START's falling edge has left the line. A case within a tenth of an
   LSB of a capture point waits 6 ns for its read, because its flop may
   stay near balance for nanoseconds. An H is read from its least and
   greatest value over the 50 ps before the read. Both must lie within 10 %
   of one rail, or the run fails.
7. The same cases run in Icarus on the column's structural Verilog, with the
   corner's cell models and an SDF of the corner. char/verilog.tcl writes the
   models from the corner's Liberty into the bench's run folder, so the
   flop's sampling delay is that corner's. OpenSTA reads the corner's
   Liberty and the column's netlist, with input transitions equal to the
   slews that the bench drives, and writes the SDF. Each net's load is the
   sum of the Liberty pin capacitances on it, with no wire, because the
   column is abutted and the pin capacitances were measured on extracted
   slices. The cell models keep their delays to 1 fs, so that sixteen
   chained taps are not rounded to the picosecond.
8. The codes of the column and of the model are compared case by case.

The cases use trapezoidal integration at ngspice's default truncation
tolerance, which takes less than half the time points of the characteriser's
settings (gear integration with trtol = 1). The arrival run is made with both
settings, and ``case_integration_ps`` is the largest difference between
them over every rising and falling arrival. The capture points come from the
characteriser's settings.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Figure
     - Meaning
   * - mismatches
     - of the 17 cases (underflow, midpoints, overflow), those whose code
       differs between column and model; tdc_onehot_match
   * - cases
     - the count of those cases; tdc_onehot_cases
   * - correct_pct
     - the share of the 48 generated spacings whose codes agree;
       tdc_decode_rate
   * - lsb_ps, dnl_max_lsb, inl_max_lsb
     - from the column's capture points
   * - model_offset_max_ps
     - the largest distance between a capture point of the model (the SDF's
       rising tap delays summed, plus the flop model's sampling delay) and
       one of the column
   * - flip_ps, stop_slew_ps
     - the flop's flip point and STOP's slew
   * - case_integration_ps
     - see above
   * - check_distance_lsb
     - at ss_n40C_1v60 only, see Second simulation

Every generated spacing whose codes differ is a miss. The bench prints each
miss with its corner, spacing, the column's code and the model's code, and
writes it into build/reports/tdc_misses.txt, which holds the misses of every
corner (each corner's run replaces its own lines).

Second simulation
-----------------

At ss_n40C_1v60 the capture point of bit 8 is also found by a bisection of
STOP on the whole extracted column. The bracket is half an LSB each side of
the capture point, and each round runs two probes side by side, one per
session, which split it into three. Six rounds bring it below 0.5 ps. Each
probe reads flop 8's Q, and a probe within a tenth of an LSB of the capture
point waits 6 ns for it. The spec row tdc_capture_bisection of signoff/foxtdc.toml holds
the distance between the bisection's result and the bench's capture point
to a tenth of an LSB (``check_distance_lsb``). At that corner a falling D's
flip point lies about 55 ps from a rising D's, so a falling D taken for a
rising one, a missing flip point or a doubled tap would fail it.

Encoder fault
-------------

The [[bench]] tdc_encoder runs the same script with ``-short`` at
tt_n40C_1v80 on underflow, the midpoints after bits 0, 7 and 14, and
overflow, and its spec row tdc_encoder_match allows no mismatch. The
[[fault]] encoder_inputs_swapped exchanges the wiring inside
foxtdc__th2oh_1, with its schematic and LEF to match, so that the column
computes T(i + 1) AND NOT T(i), which is zero for every thermometer code.
LVS and DRC pass on that copy, and signoff judges the patched column by
that row.
