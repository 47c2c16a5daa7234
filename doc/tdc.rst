TDC column and its function bench
=================================

foxtdc__tdc16 measures the time from a rising START to a rising STOP in
steps of one tap delay. START runs down a chain of 16 foxtdc__dlytap_1 (a
dummy seventeenth tap loads the last one), and STOP clocks 16
foxtdc__sampff_1 whose D pins are the tap outputs. Once STOP has risen, the
flops hold a thermometer code, and 16 foxtdc__th2oh_1 slices turn it into a
one-hot code on H[15:0]. Arrays, section The TDC column, gives the
placement of the slices.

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
C5 in Design review, section Characterisation review). The bench below
drives STOP with that edge.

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
6. Every case is simulated on the extracted column. The cases are sorted
   by spacing and run six to a transient, in sessions spread over the cores
   with one thread each. START falls 0.1 ns after STOP. H is read 1.5 times
   the settling time after STOP, which is the time flop 15 took in the
   arrival run to reach 90 % of its swing plus the one-hot slice's delay
   from the Liberty. A case within a tenth of an LSB of a capture point
   waits 6 ns for its read, because its flop may stay near balance for
   nanoseconds. STOP falls and RESET_B is low for 0.3 ns from the read. The
   next STOP rises only once START's falling edge has left the line, once
   RESET_B has been high for 0.6 ns, and once STOP has been low for 1.2 ns.
   An H is read from its least and greatest value over the 50 ps before the
   read. Both must lie within 10 % of one rail, or the run fails.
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

The waits after the read were set with the flop alone at ss_n40C_1v60,
with D rising at the column's slew. There a flop whose master held a 1 from
the case before captured a D that rose 7 ps after CLK when STOP had been low
for 0.4 ns and RESET_B had been released 0.1 ns before CLK. With RESET_B
released 0.9 ns or more before CLK and STOP low for 1.2 ns or more, its flip
point came within 2.7 ps of the flop's own (110.9 ps against 113.7 ps). A RESET_B
released 0.1 ns before CLK moved the flip point by 6 ps, 0.3 ns before by
0.4 ps, and 0.6 ns before by nothing. Within a session the cases rise in
spacing, so the flop nearest its capture point has held a 0 in the case
before, as in the flip-point search. A first version of the bench, with
0.4 ns of STOP low and RESET_B released 0.1 ns before STOP, read one case at
ss_n40C_1v60 a bin high, 47 ps before the capture point.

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
   * - model_offset_max_ps, model_offset_max_pct
     - the largest distance between a capture point of the model (the SDF's
       rising tap delays summed, plus the flop model's sampling delay) and
       one of the column, in ps and as a share of the LSB;
       tdc_model_offset_max (at most 10 %)
   * - model_offset_mean_pct
     - the mean of those distances over the 16 bits, as a share of the LSB,
       which is the expected share of misses among uniform spacings;
       tdc_model_offset_mean (at most 5 %)
   * - tap_error_pct
     - the SDF's rising delay of taps 1 to 15 against the column's (the
       difference of neighbouring arrivals), the mean of model less column
       over column
   * - flop_offset_error_ps
     - the flop model's sampling delay for a rising D less the flip point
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
that row. In a ``signoff sim`` of tdc_encoder on a patched working copy, the
column read every case as underflow, so 4 of the 5 cases differed from the
model.

Results
-------

The figures below were printed by ``signoff sim signoff/foxtdc.toml
tdc_function`` on 2026-12-20 at commit dbe5488 and again by the clean-clone
run of ``.ci/run`` at commit 28a3ffb, with the Liberty files of those
commits, whose pin capacitances are measured over half the swing
(Characterisation, section Pin capacitance). The figures before that change
are those of the clean-clone run of ``.ci/run`` at commit 7721cba. The
capture points are evenly spaced at every corner, because every tap carries
the same load, so the DNL and INL are below 0.001 LSB.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Corner
     - LSB (ps)
     - Flip point (ps)
     - Model offset (ps)
     - Mismatches of 17
     - Decode rate (%)
     - Misses of 48
   * - tt_n40C_1v80
     - 87.70
     - 57.96
     - 18.53
     - 0
     - 91.67
     - 4
   * - tt_125C_1v80
     - 89.06
     - 65.26
     - 28.33
     - 0
     - 85.42
     - 7
   * - ss_n40C_1v60
     - 137.74
     - 113.50
     - 31.82
     - 0
     - 87.50
     - 6
   * - ss_125C_1v60
     - 126.94
     - 119.85
     - 41.87
     - 0
     - 77.08
     - 11

.. list-table:: Model offset before and after
   :header-rows: 1

   * - Corner
     - Offset, greatest, before (ps)
     - Decode rate before (%)
     - Offset, mean, after (% of LSB)
     - Offset, greatest, after (% of LSB)
     - Tap error after (%)
     - Flop offset error after (ps)
   * - tt_n40C_1v80
     - 40.71
     - 72.92
     - 11.62
     - 21.13
     - -1.274
     - -1.04
   * - tt_125C_1v80
     - 32.38
     - 87.50
     - 19.87
     - 31.81
     - -1.599
     - -6.27
   * - ss_n40C_1v60
     - 51.10
     - 91.67
     - 13.72
     - 23.10
     - -1.255
     - -5.32
   * - ss_125C_1v60
     - 32.72
     - 93.75
     - 21.54
     - 32.98
     - -1.531
     - -11.97

Every midpoint, underflow and overflow case reads the same code on the column
and on the model at the four corners, so tdc_onehot_match and
tdc_onehot_cases are met. tdc_decode_rate (at least 90 %) is met at
tt_n40C_1v80 and not at the other three corners, and tdc_model_offset_mean
and tdc_model_offset_max are not met at any corner. They stand in
signoff/pending with these figures. Every miss reads one bin higher on the
model than on the column, at spacings where the model's capture point lies
earlier than the column's.

Before the change the SDF's taps were 2.3 % to 3.0 % slow and the flop
model sampled up to 15 ps early, so the two errors partly cancelled, and
the decode rate held at the ss corners although the greatest offset was
larger everywhere. Now both errors have the same sign. The greatest offset
fell at three corners and rose at ss_125C_1v60, where the flop's error is
largest, and the decode rate rose at tt_n40C_1v80 and fell at the other
three.

The bisection of STOP on the column at ss_n40C_1v60 put bit 8's capture point
at 1342.6 ps against 1344.6 ps from the arrival run and the flip point,
0.014 LSB apart, within the tenth of an LSB of tdc_capture_bisection.

Where the model offset comes from
---------------------------------

A model capture point is the sum of the SDF's rising tap delays up to that
bit plus the flop model's sampling delay, so its distance from the column's
grows along the line with the tap error, on top of the flop's error. Both
are measured by the bench and split further in Characterisation.

The tap error (-1.3 % to -1.6 %) is that of the Liberty model in the column
(Characterisation, section Tap in the column): the model's slew is 1 ps to
2.6 ps short of the column's, because a single pin capacitance cannot serve
both the delay and the upper half of the edge, and the 7 by 7 tables read
0.4 % to 0.6 % short between their entries. Tap 0 is faster than the others
in both, because START comes from an ideal source with the slew of a tap
loaded by a tap alone.

The two errors were compared at tt_n40C_1v80 with figures found apart from
the bench. The column check gives the tap's rising model 1.20 % short at
that corner, against ``tap_error_pct`` -1.274 from the SDF, and the corner's
Liberty gives a capture offset of 56.9 ps for a rising D at the model's D
slew, 1.06 ps less than the bench's flip point, against
``flop_offset_error_ps`` -1.04.

The flop's error has three parts. The model reads its window at the model's
D slew, 1 ps to 2.6 ps short of the column's. The 3 by 3 constraint tables,
whose D slew entries are 23 ps and 122.5 ps, read the window centre about
2 ps early at 53 ps (a study at tt_125C_1v80 and ss_125C_1v60 that ran the
setup and hold searches at exactly 53.13 ps, 2026-12-20, not kept). And at
125 C the centre of a rising D's window lies before the flip point even in
the aperture runs, by 3.7 ps at tt_125C_1v80 and 7.2 ps at ss_125C_1v60
(Characterisation, section Aperture and capture offset).

Run time
--------

The bench prints its processor time, with that of every process it started,
as ``cpu_minutes``. In the clean-clone run of ``.ci/run`` at commit 28a3ffb,
which printed the same figures as the tables above, it took 29.2 minutes at
tt_n40C_1v80, 27.5 at tt_125C_1v80, 33.3 at ss_n40C_1v60 (with the second
simulation) and 25.3 at ss_125C_1v60, 115.3 minutes in all. The four
corners ran beside the other checks of signoff, and in a ``signoff sim`` of
the bench alone on the same day they took 101.3 minutes. A case of the
column takes about 20 s. The budget table of the architecture gives the
bench 60 processor minutes, so the bench is past it by 40 to 55 with all 48
generated spacings at each corner. Cases cannot be shortened much further:
the next STOP must wait until START's falling edge has left the line and
until STOP has been low for 1.2 ns, so every case simulates at least the
line's length (1.4 ns to 2.1 ns) with an edge moving through it, at about
600 time points a nanosecond.

That run of ``.ci/run`` took 28.8 minutes on the 8 cores of this machine and
170.1 processor minutes (user and system time of the whole run, from
``/usr/bin/time``). A machine with 2 cores would need about 85 minutes.
