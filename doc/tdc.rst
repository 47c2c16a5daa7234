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
takes the flop's capture offset at a CLK slew of 61.24 ps from 20 % to 50 %
(about 150 ps from 20 % to 80 %), with the rising shape of a tap output in
the column, because STOP reaches sixteen CLK pins.
At any corner other than tt_027C_1v80, the models must be written from that
corner's Liberty (Characterisation, section Verilog models). The committed
models sample at the typical capture offset, whatever the SDF.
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
   shape scaled to 61.24 ps from 20 % to 50 %, in every run of the bench.
2. The arrival run drives one rising START and a STOP after the whole
   line, and measures at each flop's D the 50 % time and the 20 % to 50 %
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
6. Every case is simulated on the extracted column. A case within a tenth
   of an LSB of a capture point is near, and every other case is far. The
   far cases are sorted by spacing and run six to a transient, in sessions
   spread over the cores with one thread each. Each near case runs alone,
   as a transient of its own from the operating point, so that every near
   case starts from the same state (three such transients to an ngspice
   process). START falls 0.1 ns after STOP. H is read 1.5 times the
   settling time after STOP, which is the time flop 15 took in the arrival
   run to reach 90 % of its swing plus the one-hot slice's delay from the
   Liberty. A near case waits 6 ns for its read, because its flop may stay
   near balance for nanoseconds. RESET_B is low for 0.3 ns from the read.
   STOP falls at the read in a near case, and in a far case once every Q
   has settled (1.5 times the time flop 15 took to reach 90 % of its swing
   after STOP), because a far case's flops have decided by then. The next
   STOP rises only once START's falling edge has left the line, once
   RESET_B has been high for 0.6 ns, and once STOP has been low for 1.2 ns. An H is read from its least and greatest value over
   the 50 ps before the read. Both must lie within 10 % of one rail, or the
   run fails. The jobs start longest first, so that the cores finish
   together.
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

The arrival run and the flip-point search use the characteriser's settings
(gear integration, trtol = 1, reltol = 1e-4, a 5 ps step limit). The near
cases use trapezoidal integration at reltol 1e-4 with the 5 ps step limit,
the settings with which every case ran before. The far cases use trapezoidal
integration at reltol 5e-4 with device bypass and a 7 ps step limit, which
takes about 40 % less processor time. A far case lies at least a tenth of an
LSB (8.8 ps to 13.8 ps) from every capture point, so its code cannot change
while its settings move the arrivals by less than that. The arrival run is
made again at the far settings, and ``case_integration_ps`` is the largest
difference between the two over every rising and falling arrival. The spec
row tdc_case_integration of signoff/foxtdc.toml holds it under a third of
the near distance (``integration_share`` at most 0.333).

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
   * - near_cases, near_distance_ps
     - the count of near cases, and the distance (a tenth of the LSB) within
       which a case is near
   * - case_integration_ps, integration_share
     - the far settings' largest error on the arrival run, in ps and as a
       share of the near distance; tdc_case_integration (at most 0.333)
   * - check_distance_lsb
     - at ss_n40C_1v60 only, see Second simulation
   * - history_bins_max, history_check_bins
     - at ss_n40C_1v60 only, see History of a near case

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
rising one, a missing flip point or a doubled tap would fail it. Every probe
runs alone from the operating point, at the near settings where it lies
within a tenth of an LSB of the capture point and at the far settings
otherwise.

History of a near case
----------------------

A flop near its capture point remembers the case before it. In a session of
cases sorted by spacing, generated2 at ss_n40C_1v60, 0.05 ps past bit 8's
capture point, read bin 7 after the case before it and bin 8 alone (finding
30 in Design review). The bench therefore judges every near case from its
run alone, the same start as the flip-point search and the bisection. At
ss_n40C_1v60 the near cases also run in the far sessions, in their place by
spacing, as every case ran before, and the bench prints both readings of
each. ``history_bins_max`` is the largest difference in bins between them.

This figure is checked once by a second simulation. The near case with the
largest difference (of equal differences, the one nearest a capture point)
runs again in a session of its own, after the case that came before it in
its far session. ``history_check_bins`` is the difference in bins between
that reading and its reading in the far session, and the spec row
tdc_history_check allows none. A reading taken in the wrong session, or a
case read alone where it should follow another, would fail it.

The in-session readings run at the far settings, as the sessions do, and the
second simulation does too. A difference between a case's two readings
therefore holds the far settings' error (``case_integration_ps``, 0.8 ps at
ss_n40C_1v60) as well as the history. The in-session readings are taken at
one corner only, because at every corner they would cost about 15 processor
minutes.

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

The figures below were printed by the clean-clone run of ``.ci/run`` at
commit 2464ba1 on 2026-12-20, with Liberty files whose pin capacitances are
measured over half the swing (Characterisation, section Pin capacitance).
The capture points are evenly spaced at every corner, because every tap
carries the same load, so the DNL and INL are below 0.001 LSB. The columns
before and after of the second table compare the pin capacitance of before
that change (the clean-clone run at 7721cba) with the one of now (``signoff
sim`` at dbe5488 and the clean-clone run at 28a3ffb).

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
     - 91.67
     - 4
   * - ss_125C_1v60
     - 126.94
     - 119.85
     - 41.87
     - 0
     - 81.25
     - 9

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
tt_n40C_1v80 and ss_n40C_1v60 and not at tt_125C_1v80 and ss_125C_1v60, and
tdc_model_offset_mean and tdc_model_offset_max are not met at any corner.
They stand in signoff/pending with these figures. Every miss reads one bin
higher on the model than on the column, at spacings where the model's
capture point lies earlier than the column's.

Two cases moved from miss to match at each ss corner when the near cases
began to run alone: generated2 (1344.66 ps at ss_n40C_1v60, 0.05 ps past bit
8's capture point, and 1255.86 ps at ss_125C_1v60) and generated8 (1618.96
ps and 1508.66 ps, about 1 ps past bit 10's). In their sessions, after a
case of smaller spacing, both read a bin low, because the case before moved
their flop's capture point later by more than their distance from it. Alone
they read the bin of the capture point that the flip-point search gives,
which is also the model's. No other case changed its code at any corner.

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

At ss_n40C_1v60 three of the nine near cases read one bin lower in their
sessions than alone: generated2 (0.05 ps past bit 8's capture point),
generated8 (1.1 ps past bit 10's) and generated13 (2.2 ps past bit 9's), so
``history_bins_max`` is 1. Read again after the case before it, generated2
gave the reading of its session (``history_check_bins`` 0). Before the change
generated13 read the bin of its run alone in its session at the near
settings, so at 2.2 ps the far settings and the history together decide its
reading in a session. The far settings moved no arrival by more than 0.83 ps
and no flip point of the flop alone by 0.5 ps or more (a search at the far
settings at three corners, 2026-12-20), which puts their part in the state
that the case before leaves in the flop. Every far case lies at least
13.8 ps from a capture point at that corner.

Where the model offset comes from
---------------------------------

A model capture point is the sum of the SDF's rising tap delays up to that
bit plus the flop model's sampling delay, so its distance from the column's
grows along the line with the tap error, on top of the flop's error. Both
are measured by the bench (``tap_error_pct`` and ``flop_offset_error_ps``)
and split further in Characterisation, section Tap in the column.

Before the repair of the model's accuracy the tap model was 1.3 % to 1.6 %
fast in the column, because the model's slew into a capacitor of the pin
capacitances lacked the receivers' slower upper half and the 7 by 7 tables
read short between their entries, and the flop model sampled 1 ps to 12 ps
early, from the window's centre read between the constraint tables' D
entries. Every table that the model reads is now measured where the column
reads it, and the flop model samples D at its measured capture offset.

.. list-table:: Model capture points against the column's
   :header-rows: 1

   * - Corner
     - Mean before
     - Greatest before
     - Mean after
     - Greatest after
     - ``tap_error_pct`` after
     - ``flop_offset_error_ps`` after
   * - tt_n40C_1v80
     - 11.62 %
     - 21.13 %
     - 0.39 %
     - 0.77 %
     - +0.099
     - -0.54
   * - tt_125C_1v80
     - 19.87 %
     - 31.81 %
     - 0.40 %
     - 0.88 %
     - +0.101
     - -0.52
   * - ss_n40C_1v60
     - 13.72 %
     - 23.10 %
     - 0.60 %
     - 1.41 %
     - +0.133
     - -0.36
   * - ss_125C_1v60
     - 21.54 %
     - 32.98 %
     - 0.24 %
     - 0.54 %
     - +0.060
     - -0.43

Before is the clean-clone run of .ci/run at 2464ba1, after the clean-clone
run at ab233a4. The decode rate went from 91.67, 85.42, 91.67 and 81.25 % to
97.92, 95.83, 95.83 and 97.92 % at the same corners, and the bench took
17.30, 16.17, 25.48 and 15.79 processor minutes, 74.7 in all.

Six generated cases still read another bin than the model (build/reports/
tdc_misses.txt of that run). generated2 lies 0.03 ps past bit 8's capture
point at tt_125C_1v80 and 0.04 ps at ss_n40C_1v60, where the model's point
lies 0.10 ps and 0.59 ps later. generated8 lies 0.72 ps to 1.13 ps before
bit 10's capture point at every corner, and the column, run alone at the
near settings, still takes bit 10, so at that bit the column captures about
a picosecond before the point that the bench builds from its arrival run
and the flop alone. That part lies in the bench's capture point, not in the
model, which is within 0.04 ps to 0.99 ps of the bench's point there.

The two errors are compared with figures found apart from the bench. The
tap's is the column check's (Characterisation, section Tap in the column),
+0.17 % on a rise at tt_n40C_1v80 against ``tap_error_pct`` +0.099 from
the SDF. The flop's is the capture offset of the corner's Liberty, measured
on the flop alone with 5 fF on Q at the model's D slew, against the bench's
own flip point, searched on the flop alone with the T and TN capacitances
on Q at the column's median D slew. Tap 0 is faster than the others in the
column, because START comes from an ideal source with the slew of a tap
loaded by a tap and a flop.

Run time
--------

The bench prints its processor time, with that of every process it started,
as ``cpu_minutes``. The architecture gives it 75 processor minutes over its
four corners.

Before the near and far cases were split, every case ran in a session of six
at the near settings. The session profile below comes from the decks of the
clean-clone run at 52b3109 on 2026-12-20 (doc/ci.rst), the session holding
generated28 to generated2 at each corner, run again alone with ``rusage``
and the time of every point written out. Each took two near cases, with their
6 ns reads, and four normal ones.

.. list-table:: One session of six cases at the near settings
   :header-rows: 1

   * - Figure
     - ss_n40C_1v60
     - tt_125C_1v80
   * - simulated time
     - 26.9 ns
     - 23.6 ns
   * - accepted time points (a simulated ns)
     - 7988 (297)
     - 8199 (348)
   * - rejected time points
     - 754
     - 1424
   * - Newton iterations (a simulated ns)
     - 27023 (1006)
     - 29321 (1243)
   * - time points of a normal case, and its length
     - about 1000 over 2.83 ns
     - about 1000 over 2.12 ns
   * - time points from STOP to the read, normal and near case
     - 570 and 1470
     - 450 and 1500
   * - share of the session's points in the two long reads
     - 35.8 %
     - 36.6 %
   * - processor time, of which device evaluation
     - 149 s, 106 s
     - 165 s, not read

The evaluation of about 600 transistors at each Newton iteration takes about
three quarters of the time, at 5 ms to 6 ms an iteration. The 5 ps step
limit sets most of the time points, because START's rising and falling edges
are in the line for most of every case: 2000 points of the 7.7 ns arrival run
at ss_n40C_1v60 took at least the 1540 that the limit forces. Over a corner's
65 cases the nine long reads held about 18 % of the time points.

Tried on the decks of that run, one at a time (ss_n40C_1v60 unless named):

.. list-table:: Integration settings against the characteriser's on the arrival run
   :header-rows: 1

   * - Settings
     - Largest arrival error (ps)
     - Processor time
   * - trapezoidal, reltol 1e-4, 5 ps (the near settings)
     - 0.18, 0.18 at tt_n40C_1v80
     - 42 s, 52 s at tt_n40C_1v80
   * - trapezoidal, reltol 1e-3, 5 ps
     - 0.22
     - 36 s
   * - the same with device bypass
     - 0.24, 0.92 at tt_n40C_1v80
     - 33 s, 32 s at tt_n40C_1v80
   * - trapezoidal, reltol 1e-3, bypass, 7 ps
     - 0.84, 2.18 at tt_n40C_1v80
     - 24 s
   * - trapezoidal, reltol 5e-4, bypass, 7 ps (the far settings)
     - 1.09 at tt_n40C_1v80
     - 30 s at tt_n40C_1v80
   * - trapezoidal, reltol 1e-3, 20 ps
     - 8.59
     - 22 s
   * - trapezoidal, reltol 1e-3, trtol 1, 20 ps
     - 0.74
     - 33 s
   * - gear, reltol 1e-3, trtol 1, 20 ps
     - 2.26
     - 41 s

A session of six far cases at ss_n40C_1v60 took 126 s at the near settings
and 72 s at reltol 1e-3 with bypass and a 7 ps step. The far settings were
chosen for the least error at tt_n40C_1v80 and tt_125C_1v80, where a 7 ps
step at reltol 1e-3 came within a quarter of the near distance.

The table gives ``cpu_minutes`` in the two clean-clone runs of CI run time
(doc/ci.rst): at 52b3109, where every case ran in sessions at the near
settings, and at 2464ba1.

.. list-table:: Processor minutes of the bench
   :header-rows: 1

   * - Corner
     - 52b3109
     - 2464ba1
   * - tt_n40C_1v80
     - 32.00
     - 19.90
   * - tt_125C_1v80
     - 31.02
     - 18.49
   * - ss_n40C_1v60
     - 35.99
     - 30.41
   * - ss_125C_1v60
     - 28.48
     - 18.33
   * - four corners
     - 127.49
     - 87.13
   * - tdc_encoder at tt_n40C_1v80
     - 4.89
     - 3.17

After the repair of the model's accuracy, the clean-clone run of .ci/run
at ab233a4 gave the bench 17.30, 16.17, 25.48 and 15.79 processor minutes at
tt_n40C_1v80, tt_125C_1v80, ss_n40C_1v60 and ss_125C_1v60, 74.7 in all,
within its 75 by 0.3, and a second clean-clone run at 784fbba gave it 76.3
(17.69, 16.26, 25.86 and 16.45 at the same corners) with the same figures.
In both runs STOP rose in 61.24 ps from 20 % to 50 %
where it had risen in 122.5 ps from 20 % to 80 %, so Q settled sooner and
far cases lowered STOP earlier. The scatter of one run is about 15 %
(doc/ci.rst). The paragraph below describes the run at
2464ba1.

The bench was then 12 processor minutes past its 75. Its floor at the settings,
reads and case list of today was read from jobs of the run at 2464ba1 at
ss_125C_1v60, run again one at a time on the idle machine: a session of six
far cases took 72 s (12 s a case) and a batch of three near cases 118 s
(39 s a case). A corner therefore needs about 11 minutes for its 56 far
cases, 6 for its 9 near cases and 2 for its two arrival runs, 19 in all, and
ss_n40C_1v60 adds about 7 for the bisection (12 probes, 10 of them near) and
4 for the near cases read in their sessions. Under the load of CI that is
the 87 above. What would lower the floor:

* The near cases cost a quarter of the bench, at the settings of before and
  with their 6 ns reads. Device bypass at those settings gave the same
  arrivals to 0.03 ps at ss_n40C_1v60 and took 12 % less time, but it is a
  change of the near settings. A shorter read needs a study of how long a
  flop at a given distance from its flip point takes to resolve.
* The second simulations at ss_n40C_1v60 cost 11 minutes. A bisection
  bracket of 0.14 LSB each side, which still holds every result that the
  tenth of an LSB of tdc_capture_bisection can pass, would take four rounds
  in place of six.
* The far cases cost half the bench. Their 7 ps step already puts
  ``integration_share`` at 0.23 at tt_125C_1v80, so a larger step would
  need a second kind of integration, not a looser one.
