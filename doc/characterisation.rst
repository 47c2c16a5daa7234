Characterisation
================

The timing and power views of every slice come from the project's own ngspice
45 runs on the netlist that ``signoff extract`` writes
(build/extracted/CELL.spice, with wiring capacitance). The characteriser in
char/ writes one Liberty file a corner into lib/, and the Verilog models are
written from the Liberty of the typical corner. Both are committed and held
equal to a fresh build by the [[rebuilt]] entries of signoff/foxtdc.toml.

Corners
-------

The corners are those of the locked limits file (signoff/foxtdc.limits.toml),
read by tech/corners.tcl. Models come from
``libs.tech/combined/sky130.lib.spice`` at the corner's process section.

The characterisation jobs read that library cut down to the devices of the
slices, build/models/foxtdc.lib.spice, which ``tclsh char/models.tcl OUT
NETLIST...`` writes from the kit's own files before any job runs. It is never
committed. For each process of the corners it holds the kit's section with
every parameter and option of the section and of the files that it
includes, and of the device definitions only the subcircuits that the
extracted netlists call (sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8
and sky130_fd_pr__pfet_01v8_hvt). ngspice loads it in about 0.15 s, against
about 6 s for the whole library. A missing kit file, a device that the
section does not define or defines twice, an unparsed line and an unclosed
subcircuit or section each stop the writer. The tap edges, the aperture job
and the benches read the kit's whole library, and so does the arcs check of
signoff, which would show any difference between the two.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
   * - tt_027C_1v80
     - tt
     - 1.80 V
     - 27 C
   * - tt_n40C_1v80
     - tt
     - 1.80 V
     - -40 C
   * - tt_125C_1v80
     - tt
     - 1.80 V
     - 125 C
   * - ss_n40C_1v60
     - ss
     - 1.60 V
     - -40 C
   * - ss_125C_1v60
     - ss
     - 1.60 V
     - 125 C

Thresholds and input edges
--------------------------

Delays are taken at 50 % of the swing. Transitions are taken over the first
half of each edge, from 20 % to 50 % of its swing (Liberty
``slew_lower_threshold_pct_rise`` 20 and ``slew_upper_threshold_pct_rise``
50, ``slew_lower_threshold_pct_fall`` 50 and ``slew_upper_threshold_pct_fall``
80), with ``slew_derate_from_library`` 1.0. Pin capacitance is the charge up to
the input's 50 % point (see "Measurements"), so a capacitor of the receivers'
pin capacitances and the receivers themselves take the same charge over that
half, and the driver's edge into either is the same there. Over the upper
half the receiving stages switch and take more charge, so a real edge is
slower there than the edge into a capacitor, and a transition measured to
80 % would put the next stage's input edge short. Every slew of this manual
is a 20 % to 50 % time unless it says otherwise.

The kit's Liberty measures from 20 % to 80 %. OpenSTA converts a slew from
one library to the other as a straight ramp, a factor of 2, where a tap's
rising edge takes 2.4 times as long from 20 % to 80 % as from 20 % to 50 %
and an inv_1 of the kit 2.5 times. A kit cell driving a slice, or a slice
driving a kit cell, is therefore timed a few picoseconds off (3 ps too slow
for an inv_1 driving a tap at tt_125C_1v80, review finding R24-3 in
doc/design_review.rst). A port's ``set_input_transition`` is read in the
units of the first library that OpenSTA reads.

No input edge is a straight ramp. Each has the shape of a delay tap's output
in the TDC column at the same corner. ``tclsh char/waveform.tcl CORNER OUT``
runs six chained extracted foxtdc__dlytap_1, each with an extracted
foxtdc__sampff_1 on its output (STOP low, RESET_B high), takes the rising and
the falling output edge of the third, and writes them as the fraction of the
transition completed against time, from 0.5 % to 99.5 %, into
build/edges/CORNER.data. ``make`` does this for every corner before any deck
of that corner runs, so a redrawn tap or flop changes the edges, and ``make
views`` copies them into char/edges, where the [[rebuilt]] entry holds them.
A rising input takes the shape of the tap's rising output and a falling
input that of its falling output, each scaled so that its 20 % to 50 % time
equals the table's slew and its 50 % point falls on the edge's time. A tap's
falling output is not the mirror image of its rising one, because the pfet
leaves a long upper tail, so the two edges are stated apart. The figures
below are from build/edges of ``make -j8 all`` on 2026-12-21 (commit 3749c4d).

.. list-table::
   :header-rows: 1

   * - Corner
     - Rising tap output, 20 % to 50 % (ps)
     - Same, 20 % to 80 % (ps)
     - Falling tap output, 20 % to 50 % (ps)
     - Same, 20 % to 80 % (ps)
   * - tt_027C_1v80
     - 20.12
     - 48.58
     - 14.78
     - 28.75
   * - tt_n40C_1v80
     - 20.74
     - 49.49
     - 13.68
     - 26.45
   * - tt_125C_1v80
     - 19.81
     - 48.45
     - 16.34
     - 32.34
   * - ss_n40C_1v60
     - 31.03
     - 71.39
     - 18.32
     - 35.65
   * - ss_125C_1v60
     - 26.17
     - 62.32
     - 21.68
     - 43.10

Every Liberty file carries the two shapes of its corner as
``normalized_driver_waveform`` groups (``foxtdc_tap_rise`` and ``foxtdc_tap_fall``, one row for each slew
index), and every cell with an input names them in ``driver_waveform_rise``
and ``driver_waveform_fall``. signoff's arcs check re-simulates with these
waveforms, so the tables and the check see the same edges. The configuration
states no ``[models] waveform``, because that key would put one rising shape,
mirrored, on both edges, and one shape on every corner. A cell that named a
waveform missing from its library would be driven by a straight ramp, so the
Liberty writer refuses such a name.

Table indexes
-------------

Delay, transition and internal power tables are 7 by 7, input slew by output
load. The slew index is geometric from 0.005 ns to 0.75 ns (0.005, 0.01152,
0.02656, 0.06124, 0.1411, 0.3254 and 0.75 ns), and ``max_transition`` of
every input is 0.75 ns, both as 20 % to 50 % times. Those edges take about
2.4 times as long from 20 % to 80 %, so the index spans about the edges of
the index 0.01 ns to 1.5 ns that the tables had from 20 % to 80 %. A slower
index would lengthen every run of the slowest entries, and the kit's own
limit of 1.5 ns from 20 % to 80 % lies near its top. The load index of each output
is geometric from 0.5 fF to a greatest load set from its drive, which is
also its ``max_capacitance``. The reasons in the table below quote the
transition from 20 % to 80 %, from the runs that set the loads before the
thresholds moved.

.. list-table::
   :header-rows: 1

   * - Output
     - Greatest load
     - Reason
   * - foxtdc__dlytap_1 Y
     - 0.25 pF
     - The second inverter (Wn = 1.0 um, Wp = 1.46 um) reaches a 1.4 ns rise
       transition there, close to the top of the slew index.
   * - foxtdc__sampff_1 Q
     - 0.11 pF
     - The output inverter (Wn = 0.42 um, Wp = 0.64 um) reaches a 1.4 ns rise
       transition there at tt_027C_1v80.
   * - foxtdc__th2oh_1 H
     - 0.055 pF
     - The two pfet_01v8_hvt in series (W = 0.84 um) reach a 1.4 ns rise
       transition there at tt_027C_1v80, and 2.8 ns at ss_n40C_1v60.

foxtdc__dlytap_1 has 9 by 8 tables. Each carries three more entries at the
point where the TDC column reads them (see "Tap in the column"): a load
entry at the load of the next tap's A and the flop's D (the mean of their
rise and fall capacitances), and a slew entry at each edge's slew in the
column, where the tap's transition table into that load gives back its input
slew. ``char/point.tcl`` finds that point from the tables of the 7 by 7 pass
and the two pin capacitances, and the delay job then runs the 23 points that
the new entries add. It therefore waits for the delay job of
foxtdc__sampff_1, which measures D. An added entry within 0.5 ps or 0.5 fF of
another is left out, because two runs that close would put a slope of
numerical noise between them. The entries of ``make -j8 all`` on 2026-12-21
(commit 3749c4d) are below.

.. list-table:: Entries at the column's point
   :header-rows: 1

   * - Corner
     - Rising slew (ps)
     - Falling slew (ps)
     - Load (fF)
   * - tt_027C_1v80
     - 19.914
     - 14.411
     - 5.3836
   * - tt_n40C_1v80
     - 20.553
     - 13.373
     - 5.2949
   * - tt_125C_1v80
     - 19.597
     - 16.040
     - 5.4907
   * - ss_n40C_1v60
     - 30.982
     - 18.114
     - 5.0629
   * - ss_125C_1v60
     - 25.966
     - 21.252
     - 5.2943

The tie and the well tap have no arcs. The tie's outputs are constants, and
the well tap has no device and no signal pin, so it is written with its area
and ``dont_use``.

Runs
----

One ngspice process runs one group of arcs of one cell at one corner, with
one thread. The delay tables, internal power and pin capacitance of a cell
form one group, and the leakage of every input state another. Each
constraint of the sampling flop is a group of its own (see
"foxtdc__sampff_1" below). ``make -j`` spreads the groups over the cores,
each as its own job in build/char/run/CORNER/CELL.GROUP.

Each point of a delay group is one transient. The input rises, the output
settles, the input falls, and the output settles again, so one run gives the
rise and the fall of an arc. The time left to settle is 0.5 ns plus six times
the output's rough resistance (4 kohm for the tap, 40 kohm for the one-hot
slice, whose rising H settles slowly through its series hvt pfets at
ss_n40C_1v60) times the load, and the
output must be within 1 % of its rail before the next edge and at the end, or
the job fails. Runs use gear integration, ``reltol`` 1e-4, a maximum step of
5 ps, ``trtol`` 1 and seed 1, and every limit is a count.

Measurements
------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Measured as
   * - cell_rise, cell_fall
     - input 50 % to output 50 %, on the output's first crossing after the
       input edge starts
   * - rise_transition, fall_transition
     - the output's 20 % to 50 % time of its swing around that crossing
   * - rise_power, fall_power
     - energy from VPWR over the window of each edge, less the current still
       flowing at the window's end times its length; the rising edge also
       less the load's C V²
   * - rise_capacitance, fall_capacitance
     - charge delivered by the input source from the start of the edge to
       its 50 % point, over half the swing, at a slew of 26.56 ps (index 2,
       nearest a tap's own edge) into the lightest load; ``capacitance`` is
       the greater of the two
   * - leakage_power
     - static power from VPWR at the operating point of each input state,
       with ``gmin`` 1e-15 S and ``abstol`` 1e-18 A;
       ``cell_leakage_power`` is the mean of the states

A leakage within 1e-15 W of zero is written as zero, and a leakage further
below zero fails the job. The tie is the only such cell: each of its devices
has its drain and source on one rail once settled, so it draws no static
current, and its operating point is started from the levels of its function
because its outputs are held by feedback. Where an input sees several side
states, each table entry is taken from the slowest of them, with the
transition and energy of that same state.

Pin capacitance
~~~~~~~~~~~~~~~

A driver's 50 % delay is set by the charge that its load takes up to half
the swing, so the pin capacitance is measured over that part of the edge.
The receiving stage starts to switch before its input reaches half swing,
and the charge through its gate-drain overlap grows as its output moves, so
the charge over the whole swing overstates the load that sets the delay.
The charge up to the 50 % point also grows with the edge time, because the
receiving stage moves further before its input reaches half swing. It is
taken at 26.56 ps from 20 % to 50 %, the entry of the slew index nearest a
tap's own edge in the column (20 ps to 31 ps rising and 13 ps to 22 ps
falling). Until the thresholds moved to 20 % and 50 % it was taken at the
entry 53.13 ps, then a 20 % to 80 % time. At tt_027C_1v80 the input of
foxtdc__dlytap_1 took 3.22 fF at a 10 ps edge and 3.30 fF at 53 ps (20 % to
80 %) on a rise. The flop's D, CLK fall and RESET_B rise edges of the delay
groups run at the same entry for the same reason.

In a chain of extracted taps, each loaded by the next tap and a flop's D,
the charge that the loads took up to the output's 50 % point matched these
figures within 0.03 fF, and a lone tap driving a capacitor of that value
gave the chained tap's delay within 0.06 ps at tt_027C_1v80 (a study run on
2026-12-20 at commit ab49717, not kept). With the charge over the whole
swing, the capacitor was 0.6 fF larger and the delay 2.3 ps longer.

.. list-table:: Pin capacitance, rise and fall (fF), before (commit ab49717) and after (this measurement)
   :header-rows: 1

   * - Corner
     - dlytap A, before
     - dlytap A, after
     - sampff D, before
     - sampff D, after
     - th2oh T, before
     - th2oh T, after
     - th2oh TN, before
     - th2oh TN, after
   * - tt_027C_1v80
     - 3.63, 3.62
     - 3.30, 3.27
     - 2.39, 2.39
     - 2.10, 2.07
     - 3.18, 3.18
     - 2.92, 2.79
     - 2.86, 2.86
     - 2.50, 2.32
   * - tt_n40C_1v80
     - 3.57, 3.56
     - 3.27, 3.20
     - 2.35, 2.35
     - 2.07, 2.03
     - 3.14, 3.14
     - 2.90, 2.76
     - 2.81, 2.81
     - 2.47, 2.28
   * - tt_125C_1v80
     - 3.70, 3.70
     - 3.34, 3.36
     - 2.44, 2.44
     - 2.13, 2.13
     - 3.23, 3.23
     - 2.95, 2.85
     - 2.93, 2.93
     - 2.52, 2.38
   * - ss_n40C_1v60
     - 3.44, 3.44
     - 3.15, 3.05
     - 2.27, 2.26
     - 1.98, 1.94
     - 3.05, 3.05
     - 2.79, 2.70
     - 2.71, 2.71
     - 2.37, 2.23
   * - ss_125C_1v60
     - 3.61, 3.61
     - 3.25, 3.22
     - 2.37, 2.37
     - 2.05, 2.05
     - 3.15, 3.15
     - 2.87, 2.77
     - 2.83, 2.83
     - 2.44, 2.29

The CLK of foxtdc__sampff_1 takes 4.58 fF to 4.87 fF and RESET_B 5.29 fF to
5.66 fF. signoff's arcs check compares each pin capacitance with the charge
over the whole swing within a factor of 1.35. Against the whole-swing
figures of the table, the greatest ratio is 1.24, for a falling TN of
foxtdc__th2oh_1 at ss_125C_1v60.

A missing or cut-short log, an error line in it, a missing or garbled value,
a NaN, a missing crossing, an output that has not settled and an index that
does not rise each fail the job, with the cell, corner and arc named.

Verilog models
--------------

``char/verilog.tcl`` writes cells/CELL/CELL.v from lib/foxtdc__tt_027C_1v80.lib.
The flop model's sampling delay is the capture offset of that Liberty. It
lies outside the specify block, so an SDF does not change it. For another
corner, ``tclsh char/verilog.tcl -corner NAME LIB OUT_DIR`` writes the models
from that corner's Liberty, as the function bench does.
Each model assigns its outputs from the Liberty function and carries one
specify path for each arc, whose rise and fall delays are cell_rise and
cell_fall at the cell's model point. foxtdc__dlytap_1 takes them where the
TDC column reads its tables (see "Tap in the column"), each edge at its own
slew in the column and the load of a tap's A and a flop's D. For
foxtdc__sampff_1 the model point is slew index 3 and load index 2 (61.24 ps
and 3.02 fF, counted from 0), STOP's edge as the model takes it into one
one-hot slice. For foxtdc__th2oh_1 it is slew index 2 and load index 2
(26.56 ps and 2.4 fF), a flop's Q into the next slice. The flop's model is
described with its characterisation below.

foxtdc__dlytap_1 at its model point
-----------------------------------

From the Liberty files written by ``make -j8 all`` on 2026-12-21 (commit 3749c4d).
Each edge is read at the column's point, as the Verilog model reads it
(``verilog::column_slew`` and ``verilog::column_load``). The load is the
next tap's A and the flop's D at the capacitances of that edge, and the slew
is the one at which the tap's transition table into that load gives back its
input slew, so rise_transition and fall_transition repeat the slews of the
point. Slews are 20 % to 50 % times. The point is found in the 9 by 8 tables
with a load for each edge, so it lies up to 0.12 ps and 0.08 fF from the
entries added for it (see "Table indexes"), and the figures are interpolated
there.

.. list-table:: Column's point of each edge
   :header-rows: 1

   * - Corner
     - Rise slew (ps)
     - Rise load (fF)
     - Fall slew (ps)
     - Fall load (fF)
   * - tt_027C_1v80
     - 19.820
     - 5.4266
     - 14.511
     - 5.3406
   * - tt_n40C_1v80
     - 20.493
     - 5.3627
     - 13.429
     - 5.2271
   * - tt_125C_1v80
     - 19.494
     - 5.4913
     - 16.097
     - 5.4900
   * - ss_n40C_1v60
     - 30.930
     - 5.1349
     - 18.175
     - 4.9909
   * - ss_125C_1v60
     - 25.853
     - 5.3169
     - 21.349
     - 5.2718

.. list-table::
   :header-rows: 1

   * - Corner
     - cell_rise (ps)
     - cell_fall (ps)
     - rise_transition (ps)
     - fall_transition (ps)
     - A rise capacitance (fF)
     - Leakage (nW)
   * - tt_027C_1v80
     - 88.1
     - 82.9
     - 19.8
     - 14.5
     - 3.31
     - 0.614
   * - tt_n40C_1v80
     - 87.8
     - 82.6
     - 20.5
     - 13.4
     - 3.28
     - 0.0041
   * - tt_125C_1v80
     - 89.1
     - 83.9
     - 19.5
     - 16.1
     - 3.35
     - 58.3
   * - ss_n40C_1v60
     - 137.9
     - 127.2
     - 30.9
     - 18.2
     - 3.15
     - 0.00036
   * - ss_125C_1v60
     - 127.0
     - 120.1
     - 25.9
     - 21.3
     - 3.26
     - 8.79

At tt_027C_1v80 the two delays are those of the specify block of
cells/foxtdc__dlytap_1/foxtdc__dlytap_1.v (88.004 ps and 82.855 ps). The
leakage comes from the pfet_01v8 of the timing path, which the specification
requires, and rises about 14,000 times from -40 C to 125 C at tt.

foxtdc__th2oh_1 at its model point
----------------------------------

From the Liberty files written by ``make -j8 all`` on 2026-12-21 (commit 3749c4d).
The figures are the entries at slew index 2 and load index 2 of H (26.56 ps
and 2.40 fF, counted from 0), a flop's Q driving the next slice, with slews
as 20 % to 50 % times. T rises with TN low, and TN falls with T high, for a
rising H.

.. list-table::
   :header-rows: 1

   * - Corner
     - T to H rise (ps)
     - T to H fall (ps)
     - TN to H rise (ps)
     - TN to H fall (ps)
     - H rise transition from T (ps)
     - T, TN rise capacitance (fF)
     - Leakage (nW)
   * - tt_027C_1v80
     - 167.8
     - 129.9
     - 118.1
     - 58.6
     - 50.1
     - 2.93, 2.51
     - 0.0027
   * - tt_n40C_1v80
     - 175.8
     - 131.8
     - 130.1
     - 56.0
     - 55.4
     - 2.90, 2.49
     - 0.0027
   * - tt_125C_1v80
     - 159.3
     - 129.0
     - 105.2
     - 61.8
     - 44.8
     - 2.96, 2.54
     - 0.117
   * - ss_n40C_1v60
     - 310.9
     - 221.4
     - 233.2
     - 80.2
     - 106.3
     - 2.80, 2.38
     - 0.00051
   * - ss_125C_1v60
     - 248.7
     - 195.4
     - 162.2
     - 89.7
     - 71.0
     - 2.88, 2.45
     - 0.041

The path from T runs through the inverter before the NOR, so it is the slower
one. H is read after STOP has sampled the line, so its delay adds to the
time before the code is valid and not to the TDC's resolution. The
pfet_01v8_hvt keep the slice's leakage about 230 times below the delay tap's
at tt_027C_1v80.

foxtdc__sampff_1
----------------

The sampling flop takes D on the rising edge of CLK, and RESET_B low clears
it. Its Liberty cell holds an ``ff`` group (IQ, IQN) clocked on CLK, with
next state D and clear ``!RESET_B``, and Q has the function IQ. Twelve jobs
characterise it at each corner.

.. list-table::
   :header-rows: 1

   * - Group
     - Liberty entries
   * - delay
     - CLK to Q ``rising_edge`` (cell_rise, cell_fall, both transitions and
       both energies), the capacitance of CLK and D
   * - clear
     - RESET_B to Q ``clear`` (cell_fall, fall_transition, fall_power), the
       capacitance of RESET_B
   * - leakage
     - ``leakage_power`` of every stored state
   * - setup_rise, setup_fall
     - ``setup_rising`` of D, rise_constraint and fall_constraint
   * - hold_rise, hold_fall
     - ``hold_rising`` of D, rise_constraint and fall_constraint
   * - recovery, removal
     - ``recovery_rising`` and ``removal_rising`` of RESET_B, rise_constraint
   * - clock_high, clock_low
     - ``min_pulse_width`` of CLK, rise_constraint (high pulse) and
       fall_constraint (low pulse)
   * - reset_low
     - ``min_pulse_width`` of RESET_B, fall_constraint (low pulse)

The delay and clear groups each run one transient for each of the 49
points. In the delay group Q rises and falls from CLK at the point's slew. In
the clear group a fast clock edge sets Q, which then falls from RESET_B at
the point's slew, with CLK high. The edges of D, the falling CLK and the
rising RESET_B of the clear group run at 26.56 ps, and the charges of the
edges at that slew give the pin capacitances. The first RESET_B rise of the
delay group runs at the least slew of the index. Q is given 1 ns plus six
times 12 kohm times the load to settle after each of its edges, because the
drawn flop's clock-to-Q alone reaches 0.5 ns at ss_n40C_1v60. The two arcs
are two jobs because each takes two edges of Q at every point, and one job
holding both ran for 54 s to 74 s alone at tt_027C_1v80 on the first drawing
of the flop.

Leakage is given for the twelve stored states, every level of CLK, D and
RESET_B with both levels of Q where RESET_B is high (``when`` names all four
pins). A transient leaves twelve copies of the cell in their states, and an
operating point, started from the node voltages at the end of that transient
(``.nodeset``), gives each state's power from VPWR, with ``gmin`` 1e-15 S and
``abstol`` 1e-15 A. With the 1e-18 A of the other cells, ss_n40C_1v60 fell
back to gmin stepping, which starts afresh and lost the stored states. A log
that shows gmin or source stepping fails the job, and so does a copy whose Q
has left its state. ``wrnodev`` leaves out
nodes whose names hold a ``#``, so the netlist is copied with ``#`` written
as ``_h`` first.

Constraints
~~~~~~~~~~~

Setup, hold, recovery and removal tables have the constrained pin's slew as
``variable_1`` and the clock's slew as ``variable_2``, and pulse widths are
tables of the pin's own slew. The clock index is 0.01152, 0.06124 and
0.1411 ns, where 0.06124 ns is STOP's edge as the Verilog model takes it
(about 150 ps from 20 % to 80 %). The D index of setup and hold is 0.005
and 0.1411 ns with the slew of that D edge in the column between them, the
point at which the Verilog writer reads them. Between that slew and
0.1411 ns the table is linear, so a D much slower than a tap's is given a
setup that can be some picoseconds short (review finding R24-5). A fourth
entry would cost a third more of the four D jobs, which the budget of
characterisation does not hold.
``char/point.tcl`` finds that slew from the delay results of the tap and the
flop before the flop's constraint jobs run (``make`` orders them so). The
RESET_B index of recovery and removal is that of the clock, which holds a
RESET_B driven by a tap (about 20 ps). Every
constraint is found with 0.5 fF on Q, the least load of its index, which is
also the load at which the arcs check of signoff tests it.

A constraint is the time between the 50 % points of its two edges. It is met
when Q reaches 50 % within the clock-to-Q delay plus 10 % and ends, 1 ns
after the last edge, within 10 % of the swing of its rail. The clock-to-Q
delay is that of the same trial with the constraint 2 ns, at the same slews
and load. Where Q must keep its value through the trial (removal), it must
stay within 10 % of the swing of its rail throughout. Q is timed by its last
50 % crossing, so a Q that reaches its level in time and then loses it
fails.

The arcs check of signoff reads the cell as working at a constraint when Q
ends at its level with no glitch past half the swing, and as disturbed when Q
is pushed out by more than 1 %, moves further, or ends wrong. A trial that meets
the criterion here works in that sense, and one that fails it is disturbed,
so each table value works at itself and is disturbed 30 % short of it as long
as Q worsens steadily as the constraint shrinks. The arcs check of the run
under "Figures" found both at every corner.

.. list-table::
   :header-rows: 1

   * - Group
     - First edge
     - Second edge, the constraint later
     - Q
   * - setup_rise, setup_fall
     - D rises or falls
     - CLK rises
     - takes the new D, timed from CLK
   * - hold_rise, hold_fall
     - CLK rises
     - D rises or falls
     - takes the old D, timed from CLK
   * - recovery
     - RESET_B rises (D high)
     - CLK rises
     - rises, timed from CLK
   * - removal
     - CLK rises (D high)
     - RESET_B rises
     - stays low
   * - clock_high
     - CLK rises
     - CLK falls
     - takes D, timed from the rise
   * - clock_low
     - CLK falls
     - CLK rises
     - takes D, timed from the rise
   * - reset_low
     - RESET_B falls
     - RESET_B rises
     - falls and stays low, timed from the fall

Each trial starts with Q at the level opposite to the one it must reach, or
at the level it must keep, which quick edges (50 ps) before the trial set
up. They leave 1 ns after a rise of CLK or a fall of RESET_B, and 0.4 ns
after any other edge. A clock pulse is found with Q rising and with Q
falling, and the low pulse of RESET_B with CLK low and with CLK high, and each
table entry is the greater of the two. Edges are the tap-shaped edges of the
corner. Where a pulse is shorter than its
edges, the two edges are added, as signoff does.

Each entry is the value that a bisection to 1 ps of the bracket -0.5 to
1 ns (0 to 1 ns for a pulse) gives. That bisection halves the bracket 11
times (10 for a pulse), so its values lie on a grid of 2048 steps of
0.732 ps (1024 steps of 0.977 ps). The search probes only points of that
grid, each computed by the same halvings, and stops at a failing step next to
a passing one. The table value is the passing step. Where Q worsens steadily
as the constraint shrinks, it is the value of the bisection to the last bit.

Each search starts from a value and a first bracket around it. The plane
through the three neighbours found before the entry (the entry before it in
its row, the one above and the one diagonally between) gives a bracket of 2
steps. Where the three are not all found, the one neighbour in its row, or
else in its column, gives a bracket of 32 steps, and the first entry of a
table starts from zero with 32 steps, since every constraint of the flop
lies within 0.6 ns of it. Rows are the constrained pin's slew and columns
the related pin's, and for a pulse rows are the slew and columns the case.
Where the slope of the margin is known from the entry searched before, the
start's own step is probed first, and the other end of the bracket is
placed where the line through the start's margin with that slope crosses
zero.

An end that does not hold is a known pass or fail, so it becomes the other
end of the next bracket. The first such move goes to just past where the
line through the two margins crosses zero, or doubles the bracket where that
line is unknown, and every later move doubles it, up to the ends of the
whole bracket, where the upper end must pass and the lower end must fail.
The bracket is then narrowed to one step. Each probe goes where the line
through the last two margins crosses zero, and to the middle where the
margins are unknown, where two steps running have not halved the bracket, or
where halving could not finish within the count.

The margin of a trial is the log of Q's push-out over the 10 % allowed, so
it is below zero for a pass. Push-out grows about exponentially as a
constraint shrinks towards the flop's window, so the margin runs nearly
straight against the constraint. A Q no later than the settled delay, a Q
that did not cross and a standing Q (removal), whose glitch jumps from nothing
to the whole swing within a picosecond or two, give no margin, and neither
does a margin whose sign disagrees with the verdict. Margins only choose the
next probe. Every verdict is the criterion's.

A bracket that reaches an end of the whole bracket that does not hold, a
search that has moved its bracket 10 times, and a search that has not
converged in 16 narrowing steps each fail the job with the group, the table
point and the corner named.

One ngspice process runs the whole search of a job. It is started in pipe
mode (``ngspice -p``), loads the models and the netlist once, and then takes
each trial as commands on its input: the new sources (``alter``), a
transient, ``wrdata`` of Q and ``destroy all``, then an ``echo`` of a
marker. Every line it prints up to the marker is checked as a log is, and
output that ends before a line holding only the marker fails the job. In
the run under "Run count and time" a trial took 0.3 s to 0.7 s at
tt_027C_1v80, against about 0.15 s to load the cut-down models.

Verilog model
~~~~~~~~~~~~~

The model stores D on the rising CLK and clears on RESET_B low. Icarus
ignores ``$setuphold``, so D reaches the sampling point through a delay equal
to the lead over CLK at which the flop just takes it, its capture offset. A
D rise and a D fall have their own delay (``assign #(rise, fall)``), so a D
edge that leads CLK by more than its offset is taken.

The capture offset is characterised directly. The group ``capture``
(char/capture.tcl) bisects, to 0.1 ps, the lead of D's 50 % point over CLK's
at which the flop stores the new value, for a rising and a falling D, with D
at that edge's slew in the column, CLK at 0.06124 ns and 5 fF on Q (the T
and TN pins that Q drives). A trial runs 5 ns past the clock edge and Q must
then stand within 10 % of a rail for its last 0.5 ns. A Q between the rails
fails the job. The offsets are written on the D pin as the library's own
attributes ``foxtdc_capture_offset_rise`` and ``foxtdc_capture_offset_fall``
(in ns, declared with ``define``), which OpenSTA and Yosys read without a
message and ignore. The writer refuses a missing or garbled offset, and one
that lies outside its edge's window from minus the hold to the setup, read
at the same slews, so that an offset of the wrong unit or sign stops the
build. The two edges' windows overlap at tt_027C_1v80 and tt_125C_1v80, so
offsets swapped between the edges pass there (the listed miss
``verilog-offsets-committed-swapped``).

The window's centre, which the model carried before, lies up to 10.6 ps
before the capture offset of a rising D at 125 C, because the hold side of
the window is the wider there. With the tables read at the column's slews,
the centre less the capture offset is -0.49, +1.15, -3.70, -6.06 and
-10.55 ps at tt_027C_1v80, tt_n40C_1v80, tt_125C_1v80, ss_n40C_1v60 and
ss_125C_1v60 (Liberty of commit 3749c4d). A falling D's hold side is stretched
further by the master, which closes only once CLKP has risen after two
buffer delays.

The setup and hold tables are read at a CLK slew of 0.06124 ns and at the
slew of a tap's output in the column, a tap loaded by the next tap and by
the flop's D. That slew is where the tap's transition table into the two pin
capacitances repeats itself, found by iteration (at most 50 steps, to
0.1 fs), for each edge from that library. At tt_027C_1v80 it is 19.82 ps on
a rise and 14.51 ps on a fall. A capture offset can lie after the clock
edge. The model then delays CLK by the later offset and D by its own offset
plus that amount. The specify block carries CLK to Q, RESET_B to Q and a
``$setuphold`` whose limits are the greater of the rise and fall entries at
the same slews.

Figures
~~~~~~~

From the Liberty files written by ``make -j8 all`` on 2026-12-21 (commit 3749c4d).
The delays to Q are at the model point, slew index 3 and load index 2
(61.24 ps and 3.02 fF, counted from 0). Constraints are the middle entries.
In the setup and hold tables of D these are the D slew S at index 1, the
column's slew of that edge given under "foxtdc__dlytap_1 at its model
point", and a CLK slew of 61.24 ps at index 1. The other constraints and the
pulse widths are read at 61.24 ps, and every slew is a 20 % to 50 % time. A
capture offset is D's lead over CLK and is positive before the clock edge.

.. list-table::
   :header-rows: 1

   * - Figure (ps)
     - tt_027C_1v80
     - tt_n40C_1v80
     - tt_125C_1v80
     - ss_n40C_1v60
     - ss_125C_1v60
   * - CLK to Q rise
     - 355.5
     - 357.3
     - 352.7
     - 609.9
     - 550.5
   * - CLK to Q fall
     - 362.6
     - 363.6
     - 360.8
     - 593.4
     - 546.1
   * - RESET_B to Q fall
     - 166.9
     - 174.6
     - 157.1
     - 276.0
     - 231.3
   * - setup, D rise
     - 80.8
     - 78.6
     - 83.7
     - 154.8
     - 151.9
   * - setup, D fall
     - 69.1
     - 75.7
     - 62.5
     - 189.9
     - 134.3
   * - hold, D rise
     - -34.9
     - -33.4
     - -32.0
     - -51.8
     - -57.6
   * - hold, D fall
     - 22.9
     - 20.8
     - 29.5
     - 22.2
     - 35.4
   * - recovery
     - -158.0
     - -164.6
     - -150.6
     - -279.5
     - -247.3
   * - removal
     - 241.2
     - 250.7
     - 231.0
     - 399.4
     - 326.9
   * - CLK high pulse
     - 190.4
     - 189.5
     - 194.3
     - 299.8
     - 263.7
   * - CLK low pulse
     - 224.6
     - 237.3
     - 210.0
     - 394.5
     - 310.5
   * - RESET_B low pulse
     - 251.0
     - 272.5
     - 225.6
     - 434.6
     - 324.2
   * - capture offset, D rise
     - 58.3
     - 54.9
     - 61.6
     - 109.3
     - 115.3
   * - capture offset, D fall
     - 49.7
     - 55.1
     - 42.3
     - 137.6
     - 89.4

The recovery is negative because the master is reset only through its
clocked feedback NAND, which acts once CLK is high, so RESET_B may rise well
after CLK and Q still takes D. The removal is correspondingly long. The
capture offsets are the ``foxtdc_capture_offset_rise`` and
``foxtdc_capture_offset_fall`` attributes of D, measured with each D edge at
the column's slew and CLK at 61.24 ps, and each lies between minus the hold
and the setup of its edge in the table. The Verilog model now delays D by
the capture offset in place of a point derived from the centre of the setup
and hold window, so the table no longer gives that point.

Tap in a chain
--------------

``tclsh char/drift.tcl CORNER LIB REPORT`` runs a chain of eight extracted
taps and compares the fourth with its own Liberty tables, read at the chain's
input slew and at the next tap's input capacitance from Liberty. The
difference, table less chain, is the per-tap drift that the TDC function proof
must stay within. Sixteen taps of it must stay under half a tap, so the budget
is the tap delay over 32. ``make`` writes the report of every corner into
build/reports/tap_drift_CORNER.txt. The figures below are from
``make -j8 all`` on 2026-12-21 (commit 3749c4d). The input edges are now those of a
tap in the column, whose upper half is slower than that of a tap that drives
a tap alone, so a chain without flops runs faster than its table by about
1 % on a rise. With the edges of a chain without flops and the 20 % to 80 %
thresholds (``make -j6 all`` on 2026-12-20) the drifts were -0.34 ps to
0.53 ps.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rise drift (ps)
     - Fall drift (ps)
     - Budget (ps)
   * - tt_027C_1v80
     - 0.94
     - 0.56
     - 2.33
   * - tt_n40C_1v80
     - 0.79
     - 0.56
     - 2.32
   * - tt_125C_1v80
     - 1.00
     - 0.52
     - 2.37
   * - ss_n40C_1v60
     - 1.12
     - 0.18
     - 3.63
   * - ss_125C_1v60
     - 1.43
     - 0.76
     - 3.39

With the charge over the whole swing, every drift was positive and most of
it came from the lumped pin capacitance. A tap loaded by a 3.6256 fF
capacitor in place of the next tap was 1.6 ps slower on the rise and 1.4 ps on
the fall at tt_027C_1v80 (one run, not kept). With the falling shape mirrored
from the rising one, as a single ``[models] waveform`` would give, the fall
drift was 4.2 ps to 9.3 ps, past the budget at every corner, and with the
typical shapes at every corner the rise drift at ss_n40C_1v60 was 3.30 ps.

Three tests hold these figures. ``budget-CORNER`` in tests/drift.test fails
when a report of ``make`` is past its budget or missing. ``chain-against-table``
repeats the comparison at tt_027C_1v80 and fails if any delay or transition
lies more than 5 % from the chain, which a doubled table, swapped edges or a
mirrored falling shape (the planted fault ``fall_edge_from_rise_shape``)
exceeds. ``make check-drift`` makes the same comparison on a Liberty file of
the tap alone (build/lib/tap), so the fault's build runs only the tap's two
jobs of tt_027C_1v80. ``chain-against-edges`` checks that the stored typical
edges are the transitions of a tap in a chain with flops within 0.5 ps.

Tap in the column
-----------------

In the TDC column each tap drives the next tap and a flop's D, and the
Verilog model carries the slew from tap to tap through the tap's transition
table. ``tclsh char/column.tcl CORNER LIB REPORT`` runs eight extracted taps,
each with an extracted foxtdc__sampff_1 on its output (STOP low, RESET_B
high), and compares the fourth tap's delay with the Liberty table read where
the model reads it: at A plus D of that edge and at the slew where the
tap's transition table into that load repeats itself
(``verilog::column_slew``). Sixteen taps may drift a tenth of a bin, so the
bound is 0.6 %. ``make`` writes build/reports/tap_column_CORNER.txt, and
``column-CORNER`` in tests/column.test fails when a report is past the
bound or missing.

Every table that the column's model reads is measured where the column
reads it. Transitions are taken over the first half of each edge and input
edges are a tap's edges in the column (see "Thresholds and input edges"), the
tap's tables carry entries at the column's load and slews (see "Table
indexes"), the flop's D setup and hold tables carry an entry at the column's
D slews, and the flop model samples D at its capture offset measured at
those slews (see "Verilog model" under foxtdc__sampff_1). The tables below
are from the reports of ``make -j8 all`` on 2026-12-21 (commit 3749c4d, after) and
of the clean-clone run of .ci/run at 24f4245 (before), both against the
same column.

.. list-table:: Tap delay in the column
   :header-rows: 1

   * - Corner
     - Column rise (ps)
     - Model rise before (ps)
     - Error before
     - Model rise after (ps)
     - Error after
     - Fall error before
     - Fall error after
   * - tt_027C_1v80
     - 87.97
     - 86.80
     - -1.34 %
     - 88.11
     - +0.15 %
     - -0.76 %
     - +0.21 %
   * - tt_n40C_1v80
     - 87.64
     - 86.59
     - -1.20 %
     - 87.79
     - +0.17 %
     - -0.85 %
     - +0.26 %
   * - tt_125C_1v80
     - 89.00
     - 87.64
     - -1.53 %
     - 89.15
     - +0.16 %
     - -0.66 %
     - +0.17 %
   * - ss_n40C_1v60
     - 137.63
     - 136.01
     - -1.18 %
     - 137.92
     - +0.21 %
     - -0.86 %
     - -0.18 %
   * - ss_125C_1v60
     - 126.86
     - 125.00
     - -1.47 %
     - 127.02
     - +0.12 %
     - -0.71 %
     - +0.12 %

Every corner now lies inside 0.6 %, and the five ``column-CORNER`` cases
pass.

Two kinds of figure are new, and each was checked once by a second
simulation. The table entry at the column's point was compared with a lone
extracted tap at tt_027C_1v80, driven by one rising edge of the stored shape
scaled to the entry's 19.914 ps and loaded by a 5.3836 fF capacitor, with a
step of at most 1 ps (2026-12-21, commit 3749c4d, not kept). The lone tap gave
88.000 ps and a 19.711 ps transition, against 88.023 ps and 19.726 ps in
the table. A transition from 20 % to 50 % into a capacitor is compared with
the column's own in every column report (``model slew`` against ``slew``),
for instance 19.82 ps against 20.13 ps on a rise at tt_027C_1v80.

Study of the levers
~~~~~~~~~~~~~~~~~~~

The rule above was chosen from a study of each lever alone and together,
run on 2026-12-21 on the working tree before commit 3749c4d and not kept. A lone
extracted tap was driven by a scaled edge and loaded as the lever says, and
its output slew was fed back as its input until it repeated (1 to 5
steps), which is where a table with an entry at that point is read, so the
interpolation between entries is removed in every row. Its delay there is
compared with the fourth tap of the column above. The capacitor is A plus
D from the Liberty of 24f4245.

.. list-table:: Rising tap delay at its own fixed point, against the column
   :header-rows: 1

   * - Lever
     - tt_027C_1v80
     - tt_n40C_1v80
     - tt_125C_1v80
     - ss_n40C_1v60
     - ss_125C_1v60
   * - none (table at 24f4245, interpolated)
     - -1.34 %
     - -1.20 %
     - -1.53 %
     - -1.18 %
     - -1.47 %
   * - entries at the column's point only: chained-tap edge, 20 % to 80 %,
       capacitor
     - -0.98 %
     - -0.87 %
     - -1.13 %
     - -0.60 %
     - -1.07 %
   * - and (a) the edge of a tap in the column
     - -0.54 %
     - -0.47 %
     - -0.68 %
     - -0.19 %
     - -0.56 %
   * - and (c) transitions from 20 % to 50 %
     - -0.79 %
     - -0.70 %
     - -0.90 %
     - -0.51 %
     - -0.95 %
   * - and (a) with (c)
     - -0.02 %
     - +0.03 %
     - -0.01 %
     - +0.15 %
     - -0.00 %
   * - and (d) transition into one extracted tap and flop, delay into the
       capacitor
     - -0.10 %
     - -0.09 %
     - -0.12 %
     - -0.15 %
     - -0.18 %
   * - and (d) with (a)
     - +0.33 %
     - +0.31 %
     - +0.34 %
     - +0.26 %
     - +0.33 %

Both (d) and (a) with (c) bring the tap inside 0.2 %. (d) was not taken,
because its transition into the receivers lies 4 % to 5 % above the same
cell driving a capacitor, within a hair of the 5 % at which signoff's arcs
check, which re-simulates into a capacitor, would fail the table, and
because a load entry below A plus D cannot hold a receiver. (a) with (c)
keeps every table a capacitor's, so the arcs check and the tables see the
same edges. Built with the entries and the halved slew index, the tables
give +0.12 % to +0.21 % on a rise, against -0.02 % to +0.15 % in the study.
The index halving moved them by about +0.1 %, from +0.03 % to +0.14 % with
the index of before.

The flop was studied from the setup and hold tables of commit 3749c4d read at the
column's D slew. The window's centre lay 1.2 ps after to 10.6 ps before the
capture offset (see "Verilog model" under foxtdc__sampff_1), and the
capture offset was taken. The model offsets that the function bench computes
from its arrival run and flip point, for the Verilog model written from
each Liberty, are below (study runs of the bench's arrival run, flip-point
search and model on 2026-12-21, not kept, and the clean-clone run of
.ci/run at 2464ba1 for before).

.. list-table:: Model capture points against the column's, in share of an LSB
   :header-rows: 1

   * - Liberty
     - tt_125C_1v80 mean
     - tt_125C_1v80 greatest
     - ss_125C_1v60 mean
     - ss_125C_1v60 greatest
   * - before (2464ba1)
     - 19.87 %
     - 31.81 %
     - 21.54 %
     - 32.98 %
   * - tap levers, D tables at the column's slew, window centre (CLK at
       0.1225 ns from 20 % to 50 %)
     - 5.98 %
     - 6.12 %
     - 9.21 %
     - 9.38 %
   * - the same with the capture offset
     - 1.00 %
     - 1.13 %
     - 0.72 %
     - 0.88 %
   * - the same with CLK at 0.05313 ns from 20 % to 50 %
     - 0.82 %
     - 0.96 %
     - 1.03 %
     - 1.20 %
   * - 3749c4d (slew index halved, CLK at 0.06124 ns)
     - 0.40 %
     - 0.88 %
     - 0.24 %
     - 0.54 %

After the tap levers the tap's error in the bench is -0.02 % at both
corners, and what remained was the flop's, -5.08 ps and -11.11 ps. The
model's CLK slew then moved from 0.1225 ns to 0.06124 ns, because 0.1225 ns
from 20 % to 50 % is a STOP of about 300 ps from 20 % to 80 %, 2.5 times
slower than the 122.5 ps (20 % to 80 %) that the model had assumed, and
because a trial of the kit's flop at that edge stood between the rails for
4.5 ns at ss_n40C_1v60 in the aperture study. 0.06124 ns is about 150 ps
from 20 % to 80 %, and the slew index was halved with it (see "Table
indexes").

A CCS view was not a lever. OpenSTA 3.1.0 ignores receiver capacitances and
uses output currents only on nets with a resistive parasitic, and the
column's SDF carries pin loads only (finding 27). Finding 31 of the design
review ("Review of the accuracy and cost repairs") showed it with this
experiment: a buffer library with ``output_current`` and ``receiver_capacitance1`` and
``2`` tables, chained three deep with pin loads only, gave byte-identical
SDFs under ``dmp_ceff_elmore``, ``ccs_ceff`` and ``prima`` with the receiver
capacitances times 10 or the currents halved, and with a 50 ohm parasitic
the currents were used and the receiver capacitances still were not. That
experiment was not repeated here.

Run count and time
------------------

.. list-table::
   :header-rows: 1

   * - Group
     - ngspice processes a corner
     - Analyses a corner
   * - tap edges
     - 1
     - 1 transient
   * - foxtdc__dlytap_1 delay
     - 2
     - 49 transients, then 23 at the column's point
   * - foxtdc__dlytap_1 leakage
     - 1
     - 2 operating points
   * - foxtdc__th2oh_1 delay
     - 1
     - 98 transients
   * - foxtdc__th2oh_1 leakage
     - 1
     - 4 operating points
   * - foxtdc__tie leakage
     - 1
     - 1 operating point
   * - foxtdc__sampff_1 delay, clear
     - 1 each
     - 49 transients each
   * - foxtdc__sampff_1 leakage
     - 2
     - 1 transient, 1 operating point
   * - foxtdc__sampff_1 setup_rise, setup_fall, hold_rise, hold_fall, recovery
     - 1 each
     - 44 to 59 transients each
   * - foxtdc__sampff_1 removal
     - 1
     - 58 to 60 transients
   * - foxtdc__sampff_1 clock_high, clock_low, reset_low
     - 1 each
     - 43 to 66 transients each
   * - foxtdc__sampff_1 capture
     - 1
     - 2 bisections of 10 to 12 transients each

The repair of the model's accuracy added the capture job, the tap's 23
points at the column's point and a flop on each tap of the edge chain, and
halved the slew index. Each job of tt_027C_1v80 was run one at a time on
2026-12-21, first on a clean clone of 24f4245 and then on the tree of commit 3749c4d,
job by job, so that both saw the same load, with ``/usr/bin/time``. The jobs
took 345.1 s before and 369.4 s after, 24.3 s more (capture 13.6 s, tap
edges 5.2 s, clear 5.1 s, reset_low 3.0 s, tap delay 1.7 s, the other jobs
within a few seconds of before either way), which is about 2.0 processor
minutes over the five corners.

The counts of the flop's constraint jobs are the least and the greatest over
the five corners of ``make -j3 liberty`` at 2ea7fc2 on 2026-12-20. A
constraint job runs one settled trial at each point and case (removal none)
and the trials of its searches. At tt_027C_1v80 the nine jobs ran 463
transients, where the bisection before them ran 981 (126 in each of the
first five, 117 in removal and 78 in each pulse width). The flop's leakage
runs two ngspice processes one after the other, the transient and the
operating point. The cut-down model library is written once for every
corner, in about 2 s of tclsh.

The processor time of each job at tt_027C_1v80 is the user and system time
of tclsh and its ngspice processes, from ``/usr/bin/time``. Both columns come
from one run on 2026-12-20 on a shared machine with 8 cores (Intel Xeon at
2.0 GHz), one job at a time, in which each job ran at ab49717 and then at
2ea7fc2, so that both saw the same load. Other work shared the machine, and
the same job took up to 1.6 times as long in one such run as in another.
The third column is a later run of the same kind at 23fef37, which also
measures pin capacitance over half the swing, with nothing else running
(load average 0.5). Its results were identical to those of ``make`` to the
last digit.

.. list-table::
   :header-rows: 1

   * - Job
     - ab49717, 2026-12-20, one job at a time (s)
     - 2ea7fc2, 2026-12-20, one job at a time (s)
     - 23fef37, 2026-12-20, one job at a time, idle machine (s)
   * - foxtdc__dlytap_1.delay
     - 11.9
     - 6.1
     - 9.2
   * - foxtdc__dlytap_1.leakage
     - 5.7
     - 0.3
     - 0.4
   * - foxtdc__sampff_1.delay
     - 66.8
     - 54.5
     - 53.9
   * - foxtdc__sampff_1.clear
     - 42.8
     - 40.9
     - 31.1
   * - foxtdc__sampff_1.leakage
     - 31.2
     - 13.3
     - 9.9
   * - foxtdc__sampff_1.setup_rise
     - 63.1
     - 21.2
     - 16.6
   * - foxtdc__sampff_1.setup_fall
     - 83.4
     - 27.0
     - 23.9
   * - foxtdc__sampff_1.hold_rise
     - 86.8
     - 34.5
     - 27.8
   * - foxtdc__sampff_1.hold_fall
     - 48.7
     - 15.3
     - 15.6
   * - foxtdc__sampff_1.recovery
     - 43.4
     - 15.4
     - 13.3
   * - foxtdc__sampff_1.removal
     - 35.2
     - 19.7
     - 14.8
   * - foxtdc__sampff_1.clock_high
     - 43.8
     - 23.3
     - 21.0
   * - foxtdc__sampff_1.clock_low
     - 54.5
     - 24.7
     - 19.3
   * - foxtdc__sampff_1.reset_low
     - 46.6
     - 31.8
     - 24.5
   * - foxtdc__th2oh_1.delay
     - 29.9
     - 28.9
     - 28.1
   * - foxtdc__th2oh_1.leakage
     - 8.4
     - 0.3
     - 0.4
   * - foxtdc__tie.leakage
     - 9.1
     - 0.3
     - 0.2
   * - foxtdc__sampff_1, twelve jobs
     - 646.0
     - 321.6
     - 271.7
   * - the other five jobs
     - 65.0
     - 35.8
     - 38.3

After the merge at 23fef37, ``make -j8 all`` rebuilt every characterisation
job of the five corners, the tap edges, the Liberty files, the drift and
column reports and the five aperture runs in 5.8 minutes and 44.7 processor
minutes on the idle machine.

The cut-down model library saves about 6 s of each ngspice process, which
the leakage jobs show almost alone. The delay and clear jobs of the flop and
the delay jobs of the other cells gain little more, since their transients
are those of before. The searches make the rest of the flop's saving. They
run about half the trials of the bisection, and those trials lie near the
criterion, so they are also shorter than the trials at the ends of the
bracket.

The aperture job of a corner runs 34 to 40 transients in one ngspice process,
where bisection ran 82, and took 74 s to 90 s of processor time against 160 s
to 180 s with bisection in the runs of 2026-12-20 that the section Aperture
and capture offset describes. With the kit's flop extracted from its layout
the job took 81.5 s of processor time at tt_027C_1v80 and 77.8 s at
ss_n40C_1v60 (commit 8102a29), against 73.3 s and 72.1 s with its schematic
netlist (commit 1034fe5), one run of each, one after another on the idle
machine on 2026-12-21. The run at ss_n40C_1v60 includes one transient run
again to 20 ns.

Aperture and capture offset
---------------------------

The sampling flop is judged by two figures at each corner. Its aperture is
the width of the window around the rising CLK in which a D edge makes Q late
or wrong, and its capture offset is the lead of D over CLK at which Q just
takes the new value. ``tclsh char/aperture.tcl CORNER OUT`` finds both for
the extracted foxtdc__sampff_1 and, in the same ngspice session, for the
kit's sky130_fd_sc_hd__dfrtp_1. Both netlists are extracted from layout.
``make`` runs ``signoff extract`` on the kit's two cells that the project
compares with, sky130_fd_sc_hd__inv_1 and sky130_fd_sc_hd__dfrtp_1, which
writes their netlists from the kit's GDS into build/extracted beside those
of the slices. In the deck VNB is on VGND and VPB on VPWR. Each flop has its
own D and CLK sources with equal edges and its own Q load, and RESET_B of
both is held high. ``make aperture`` runs one job a corner and
gathers the corners into build/reports/aperture.txt, which ``make`` also
builds.

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
     - Reason
   * - D slew
     - each edge's slew in the column, 13 ps to 31 ps
     - the D slews at which the Verilog model reads the flop
       (``point::data_slews`` from the corner's delay results)
   * - CLK slew
     - 61.24 ps
     - the CLK slew of the same model, STOP along sixteen flops
   * - Q load
     - 5 fF
     - Q of flop i drives T of one-hot slice i and TN of slice i - 1.
   * - Edge shape
     - the tap's edges in the column at the corner
     - as in every other deck

A first rising CLK at 0.2 ns sets Q to the old value, the trial's rising CLK
comes at 3.0 ns, and the run ends at 8.0 ns. Q is judged from 1.8 ns on.
Near its flip point Q can still lie between the rails 2 ns after CLK at
ss_n40C_1v60 (a run at commit 42268e70e5cc that ended at 5.5 ns), so the run
leaves 5 ns after CLK for the flop to decide. In its flip trial of a
falling D at 143.65 ps at ss_n40C_1v60, the extracted kit's flop held Q at
the old level until 7.96 ns, and Q was still falling through 1.36 V at the
end of the run. A transient that leaves the Q of
any flop with a trial in it between the rails over its last 0.5 ns is run
once more to 20 ns. A trial whose Q still lies between the rails at the end
of that run fails the job.

.. list-table::
   :header-rows: 1

   * - Figure
     - Measured as
   * - clock to Q
     - CLK 50 % to Q 50 %, with D moved 0.8 ns before CLK
   * - setup
     - the least lead of a D edge over CLK for which Q reaches 50 % within
       the clock-to-Q delay plus 10 % and ends within 10 % of its rail, the
       criterion of the constraint tables
   * - hold
     - the least time after CLK at which D may take its edge while Q still
       takes the level that D held at CLK, on the same criterion; D takes
       that level 1 ns before CLK
   * - aperture
     - setup plus hold of the same D edge
   * - window centre
     - (setup - hold) / 2, the capture offset that the Verilog model
       carried until the capture job was added
   * - flip point
     - the least lead of a D edge over CLK for which Q ends at the new
       value, judged on the stored value alone. Q must stand within 10 % of
       one rail over the last 0.5 ns of the run.

Every search is ``constraint::search`` from -0.5 ns to 0.8 ns. Its trials
lie on the grid of ``constraint::bisect`` over the same bracket, 0.63 ps, so
where Q worsens steadily with the lead it ends on the value that bisection
gives. The searches of the two flops run in lockstep as Tcl coroutines, so one
transient serves a trial of each, and a corner runs as many transients as the
flop with the more trials needs, in one ngspice process. The deck loads the
kit's full model library, because the kit's flop also uses
sky130_fd_pr__special_nfet_01v8, which the cut-down library does not hold. A
rising D is the edge that the TDC samples, because the flops are cleared and
START rises through non-inverting taps.

Each flop first runs its four settled trials, in one order for both flops, so
that a settled trial always shares its transient with the other flop's
settled trial of the same kind and edge. The time steps of a transient follow
both flops, and next to another trial the clock-to-Q delay of
foxtdc__sampff_1 moved by up to 0.05 ps at tt_027C_1v80. Setup and hold of a
rising and then a falling D follow, and the two flip points come last. A
search starts from the first entry of the table below that is known, with a
first bracket of the given number of grid steps around it. A setup or hold
search also takes the slope of the margin that the search before it found, as
the constraint jobs do. A trial that a flop has already run is not run again.
A setup trial and a flip trial at the same lead are the same transient, so a
flip search that starts between setup trials runs no transient at either end
of its bracket.

.. list-table:: Start of each search
   :header-rows: 1

   * - Search
     - Start
     - Grid steps
   * - setup, hold
     - for foxtdc__sampff_1, the committed Liberty of the corner
       (lib/foxtdc__CORNER.lib), read at the slews above
     - 16
   * - setup
     - the setup of the other D edge
     - 128
   * - hold
     - the hold of the other D edge
     - 16
   * - hold
     - minus the setup of the same edge as the lower end, since the window is
       never empty
     - 128
   * - flip point
     - the greatest lead at which Q kept the old value and the least at
       which it took the new, over the setup trials of the same edge, where
       they lie at most 64 steps apart
     - their distance
   * - flip point
     - the setup less half the narrower window of the two edges, where the
       Verilog model places D
     - 16
   * - every search
     - zero
     - 128

A start outside the bracket is replaced by zero. The committed Liberty is
read rather than build/lib, so that the aperture jobs need not wait for the
characterisation. A stale Liberty costs trials but moves no figure, and make
does not track it. A missing Liberty, one without foxtdc__sampff_1 or its pin
D, or a table that cannot be read fails the job. A flip trial whose Q is
undecided gives no bound to a start, and fails the job if the search comes to
it.

The table below compares ``tclsh char/aperture.tcl CORNER OUT`` with
bisection at 52b3109 and with the searches on the working tree of 52b3109
(figures files marked 52b3109ad97a-dirty), both on 2026-12-20. The processor
time is the user and system time of tclsh and its ngspice process, from
``/usr/bin/time``. The runs shared the machine with 8 cores with each other,
up to five at a time, and with other work (load average 4 to 11). The
figures files of all five corners were identical to those of bisection apart
from the commit line, and so was the report that ``-report`` gathers from
them. A second pair of runs at tt_027C_1v80 and ss_n40C_1v60, with both
versions running side by side, took 164.0 s and 160.2 s with bisection and
87.4 s and 82.7 s with the searches, with identical figures again.

.. list-table:: Aperture runs with bisection and with searches
   :header-rows: 1

   * - Corner
     - Transients, bisection
     - Transients, searches
     - Processor time, bisection (s)
     - Processor time, searches (s)
   * - tt_027C_1v80
     - 82
     - 40
     - 171.2
     - 85.2
   * - tt_n40C_1v80
     - 82
     - 40
     - 179.6
     - 90.1
   * - tt_125C_1v80
     - 82
     - 34
     - 174.6
     - 74.3
   * - ss_n40C_1v60
     - 82
     - 39
     - 168.2
     - 82.3
   * - ss_125C_1v60
     - 82
     - 39
     - 163.5
     - 87.4
   * - five corners
     - 410
     - 192
     - 857.1
     - 419.3

Note that a flip point can lie within the numerical noise of a grid step. At
tt_n40C_1v80 the flip trial of foxtdc__sampff_1 at 59.23 ps kept the old
value next to 4 of 10 trials of the kit's flop and took the new next to the
other 6, so that flip point (59.23 ps in both runs above) can move by one
grid step, 0.63 ps, whenever the order of trials changes. ``make all`` was
not run with the searches. tests/aperture.test passed on their figures
files, with the committed Liberty of tt_027C_1v80 in place of the one that
make builds.

The figures below are from build/reports/aperture.txt of ``make`` on a
clean clone at commit 8102a29 on 2026-12-21, all edges as 20 % to 50 %
times. Both flops are extracted from layout.

.. list-table:: Aperture and capture offset (ps)
   :header-rows: 1

   * - Corner
     - Cell
     - Clock to Q, Q rise
     - Setup, D rise
     - Hold, D rise
     - Aperture, D rise
     - Flip point, D rise
     - Setup, D fall
     - Hold, D fall
     - Aperture, D fall
     - Flip point, D fall
   * - tt_027C_1v80
     - foxtdc__sampff_1
     - 375.31
     - 78.91
     - -35.99
     - 42.92
     - 58.59
     - 68.12
     - 21.78
     - 89.90
     - 49.71
   * - tt_027C_1v80
     - sky130_fd_sc_hd__dfrtp_1
     - 402.68
     - 48.44
     - -23.93
     - 24.51
     - 31.93
     - 72.56
     - 8.45
     - 81.01
     - 58.59
   * - tt_n40C_1v80
     - foxtdc__sampff_1
     - 376.02
     - 76.37
     - -34.72
     - 41.65
     - 55.42
     - 73.83
     - 18.60
     - 92.43
     - 55.42
   * - tt_n40C_1v80
     - sky130_fd_sc_hd__dfrtp_1
     - 404.01
     - 46.53
     - -20.12
     - 26.41
     - 29.39
     - 77.00
     - 10.35
     - 87.35
     - 63.04
   * - tt_125C_1v80
     - foxtdc__sampff_1
     - 371.09
     - 81.45
     - -33.45
     - 48.00
     - 61.77
     - 60.50
     - 28.12
     - 88.62
     - 42.72
   * - tt_125C_1v80
     - sky130_fd_sc_hd__dfrtp_1
     - 399.59
     - 50.98
     - -26.46
     - 24.52
     - 35.11
     - 66.21
     - 10.99
     - 77.20
     - 54.15
   * - ss_n40C_1v60
     - foxtdc__sampff_1
     - 639.19
     - 150.63
     - -67.09
     - 83.54
     - 109.38
     - 187.45
     - 19.24
     - 206.69
     - 137.94
   * - ss_n40C_1v60
     - sky130_fd_sc_hd__dfrtp_1
     - 708.93
     - 127.15
     - -55.03
     - 72.12
     - 78.91
     - 179.20
     - 17.97
     - 197.17
     - 143.65
   * - ss_125C_1v60
     - foxtdc__sampff_1
     - 579.25
     - 148.73
     - -65.82
     - 82.91
     - 115.72
     - 130.96
     - 32.57
     - 163.53
     - 89.70
   * - ss_125C_1v60
     - sky130_fd_sc_hd__dfrtp_1
     - 661.02
     - 114.45
     - -64.55
     - 49.90
     - 83.35
     - 143.65
     - -1.71
     - 141.94
     - 115.09

The widest aperture of foxtdc__sampff_1 is 206.69 ps, for a falling D at
ss_n40C_1v60. For a rising D it is 83.54 ps, at the same corner. The largest
capture offset is 137.94 ps, for a falling D at ss_n40C_1v60, and 115.72 ps
for a rising D, at ss_125C_1v60. The time steps of a transient follow both
flops, so the figures of foxtdc__sampff_1 move a little with the kit's
netlist beside it. In runs of ``tclsh char/aperture.tcl`` at 1034fe5 (the
schematic netlist) and at 8102a29 on the same day, its setup, hold and flip
points were the same to the last digit at tt_027C_1v80 and its clock-to-Q
delays moved by 0.05 ps. At ss_n40C_1v60 its clock-to-Q delays moved by up
to 2.78 ps (641.97 ps for a rising Q before) and its setup for a falling D
by 0.63 ps, one grid step.

Against the kit's flop, foxtdc__sampff_1 has 0.88 to 0.93 times the
clock-to-Q delay for a rising Q and 0.76 to 0.87 times for a falling Q. Its
aperture is 1.16 to 1.96 times the kit's for a rising D and 1.05 to 1.15
times for a falling D. The hold for a falling D is positive in both flops
(18.60 ps to 32.57 ps in foxtdc__sampff_1, 8.45 ps to 17.97 ps in the kit's
flop, which has -1.71 ps at ss_125C_1v60), because each master closes only
after the clock has passed its own buffers.

The kit's schematic netlist (sky130_fd_sc_hd.spice) holds no diffusion
areas and no wiring, so it runs well ahead of the kit's layout. The table
gives the kit's flop from both netlists, the schematic from the run at
3749c4d and the extracted netlist from the run above.

.. list-table:: sky130_fd_sc_hd__dfrtp_1 from its schematic and from its layout (ps)
   :header-rows: 1

   * - Corner
     - Clock to Q, Q rise, schematic
     - Clock to Q, Q rise, extracted
     - Aperture, D rise, schematic
     - Aperture, D rise, extracted
     - Aperture, D fall, schematic
     - Aperture, D fall, extracted
   * - tt_027C_1v80
     - 248.26
     - 402.68
     - 11.18
     - 24.51
     - 41.65
     - 81.01
   * - tt_n40C_1v80
     - 248.91
     - 404.01
     - 11.18
     - 26.41
     - 43.56
     - 87.35
   * - tt_125C_1v80
     - 247.52
     - 399.59
     - 10.54
     - 24.52
     - 39.75
     - 77.20
   * - ss_n40C_1v60
     - 421.58
     - 708.93
     - 30.23
     - 72.12
     - 105.76
     - 197.17
   * - ss_125C_1v60
     - 397.93
     - 661.02
     - 22.61
     - 49.90
     - 74.66
     - 141.94

The extracted flop's clock-to-Q delay is 1.61 to 1.68 times that of its
schematic at this clock slew. Against the
schematic, foxtdc__sampff_1 had 1.4 to 1.5 times the kit's clock-to-Q delay
and 2.8 to 4.6 times its aperture for a rising D, so that comparison
flattered the kit. Every ratio in this section now compares one extracted
netlist with another.

For a rising D the window centre of foxtdc__sampff_1 lies within 8.45 ps
(7.3 %) of the flip point at every corner, and that of the kit's flop within
12.18 ps (15.4 %). For a falling D the centre of foxtdc__sampff_1 lies 26.5 ps
to 53.8 ps short of the flip point, and that of the kit's flop 26.5 ps to
63.0 ps short. The Verilog model therefore takes the capture offset
measured by the capture job rather than a point of the window.

Capture offset from Liberty
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make check-aperture`` takes the capture offset of foxtdc__sampff_1 from
build/lib/foxtdc__tt_027C_1v80.lib as the Verilog writer does, each edge
checked against its window at its own slew, and compares it with the flip
point of the run above at that corner, for each D edge. The offset must lie
within 25 % of the flip point. A halved offset lies 50 % from the true one,
a doubled one 100 % and one of the wrong sign 200 %, so any tolerance under
50 % fails all three.

Each corner's Liberty of commit 3749c4d against the aperture figures of that corner
gives the table below (``tclsh char/aperture.tcl -liberty`` at each corner),
and ``liberty-live-rise`` and ``liberty-live-fall`` of tests/aperture.test
pass.

.. list-table:: Capture offset from Liberty against the flip point (ps)
   :header-rows: 1

   * - Corner
     - D rise, Liberty
     - D rise, flip point
     - D fall, Liberty
     - D fall, flip point
   * - tt_027C_1v80
     - 58.35
     - 58.59
     - 49.71
     - 49.71
   * - tt_n40C_1v80
     - 54.88
     - 55.42
     - 55.12
     - 55.42
   * - tt_125C_1v80
     - 61.56
     - 61.77
     - 42.27
     - 42.72
   * - ss_n40C_1v60
     - 109.33
     - 109.38
     - 137.59
     - 137.94
   * - ss_125C_1v60
     - 115.29
     - 115.72
     - 89.38
     - 89.70

Every offset lies within 0.54 ps of the flip point (tt_n40C_1v80, D rise).
The two are found by separate searches in separate decks (the capture job's
bisection on the cut-down models, and the aperture study's search beside the
kit's flop on the whole model library, on a grid of 0.63 ps), so the table
is the second simulation of the capture offset. The two edges' offsets lie
within 25 % of each other at tt_027C_1v80 and tt_n40C_1v80, so this check
would pass a Liberty with the edges swapped there. The function bench's
``flop_offset_error_ps`` would show such a swap at its four corners.

The comparison itself is tested on the Liberty fixtures of
tests/cases/aperture, and with synthetic offsets just inside and just
outside 25 %, halved, doubled and negated. The searches are tested on
synthetic flops whose flip point, setup and hold are known, including one
that leaves Q between the rails, and the choice of the worst corner is
tested with the worst corner read first and last.

Delay beside the kit
--------------------

benches/kit_delay.tcl sets the delay tap and the sampling flop beside the
kit's cells of the same job, sky130_fd_sc_hd__inv_1 (two in series make a
non-inverting stage) and sky130_fd_sc_hd__dfrtp_1. signoff runs it at every
corner as the bench ``kit_delay``, and its ratios are the stretch rows
tap_vs_inv1_pair and clkq_vs_dfrtp. Every netlist in the comparison is
extracted from layout: the tap is the netlist that signoff hands the bench,
foxtdc__sampff_1 comes from build/extracted, and the two kit cells come from
build/extracted as ``signoff extract`` writes them from the kit's GDS.

One deck a corner holds both comparisons, in one transient with a step
limit of 5 ps and the characteriser's options.

.. list-table::
   :header-rows: 1

   * - Part
     - Circuit
   * - delay lines
     - six foxtdc__dlytap_1 in series beside six pairs of inv_1, each line
       ending in a seventh stage as a dummy load. One source with a 40 ps
       ramp drives both lines, rising at 0.2 ns and falling at 3.2 ns.
   * - stage load
     - every stage output carries the next stage and a capacitor equal to
       the D pin capacitance of foxtdc__sampff_1 in that corner's Liberty,
       which is a tap's load in the TDC column (1.98 fF to 2.11 fF)
   * - measured stages
     - the third and fourth of each line, 50 % to 50 %, rise and fall. The
       third stage of each line draws from its own supply source for its
       energy.
   * - flops
     - two delay taps shape the clock onto one net that carries the CLK
       pins of both flops, so that both see the same edge. D comes from an
       ideal source and changes 1.5 ns before each rising edge of the clock
       source, RESET_B is
       high, and each Q carries the T and TN pin capacitances of
       foxtdc__th2oh_1 from that corner's Liberty (5.17 fF to 5.44 fF),
       which is Q's load in the column. Q falls at the second rising CLK
       and rises at the third.

The delay of a side is the mean of its two measured stages over rise and
fall, and the clock-to-Q delay of a flop the mean of its rise and fall,
each from the CLK pin's 50 % to Q's 50 %. The ratios are foxtdc's figure
over the kit's. The energy of one transition is the supply energy that the
third stage draws over its rising edge and over its falling edge, less
the current it still draws at the end of each window times the window,
averaged over the two edges. It includes the charge of the stage's load.
Areas are the SIZE of each macro in the committed LEF of the slice and in
the kit's sky130_fd_sc_hd.lef.

With a pair of taps for each flop, as first built, the larger CLK pin of
foxtdc__sampff_1 slowed its own edge to 18.40 ps from 20 % to 50 % against
11.71 ps at the kit's flop (one run at tt_027C_1v80 before commit 8102a29,
not kept), so the flops share the clock net. Each delay line carries its
own edges, as it would in a TDC built from it, so the input slew of a
measured stage differs between the lines (19.92 ps at the third tap against 26.69 ps at the third inv_1 pair,
rising at tt_027C_1v80). The bench prints those slews.

A second deck runs the same circuit with the kit's two cells taken from its
schematic netlist, sky130_fd_sc_hd.spice, and gives inv1_pair_schematic_ps
and dfrtp_schematic_clkq_ps. These are printed beside the extracted figures
and enter no ratio.

The figures below are from the clean-clone run of ``.ci/run`` at commit
3a078f8 on 2026-12-21 (build/signoff/foxtdc/spec/kit_delay/CORNER/command.log).

.. list-table:: kit_delay at each corner
   :header-rows: 1

   * - Figure
     - tt_027C_1v80
     - tt_n40C_1v80
     - tt_125C_1v80
     - ss_n40C_1v60
     - ss_125C_1v60
   * - foxtdc__dlytap_1, rise (ps)
     - 87.29
     - 86.94
     - 88.32
     - 136.47
     - 125.84
   * - foxtdc__dlytap_1, fall (ps)
     - 82.66
     - 82.33
     - 83.64
     - 127.21
     - 119.65
   * - foxtdc__dlytap_1, mean (ps)
     - 84.98
     - 84.63
     - 85.98
     - 131.84
     - 122.74
   * - two inv_1, rise (ps)
     - 98.46
     - 101.73
     - 95.97
     - 174.56
     - 146.01
   * - two inv_1, fall (ps)
     - 88.78
     - 89.04
     - 89.61
     - 147.95
     - 134.62
   * - two inv_1, mean (ps)
     - 93.62
     - 95.38
     - 92.79
     - 161.26
     - 140.32
   * - tap_ratio
     - 0.9076
     - 0.8873
     - 0.9266
     - 0.8176
     - 0.8748
   * - foxtdc__sampff_1 clock to Q, rise (ps)
     - 349.45
     - 351.69
     - 346.95
     - 614.02
     - 548.11
   * - foxtdc__sampff_1 clock to Q, fall (ps)
     - 349.83
     - 349.89
     - 349.92
     - 585.42
     - 538.17
   * - foxtdc__sampff_1 clock to Q, mean (ps)
     - 349.64
     - 350.79
     - 348.44
     - 599.72
     - 543.14
   * - dfrtp_1 clock to Q, rise (ps)
     - 372.38
     - 373.16
     - 371.01
     - 677.16
     - 624.34
   * - dfrtp_1 clock to Q, fall (ps)
     - 408.59
     - 413.03
     - 404.30
     - 776.31
     - 688.17
   * - dfrtp_1 clock to Q, mean (ps)
     - 390.48
     - 393.10
     - 387.65
     - 726.73
     - 656.25
   * - clkq_ratio
     - 0.8954
     - 0.8924
     - 0.8988
     - 0.8252
     - 0.8276
   * - energy of a tap transition (fJ)
     - 24.075
     - 23.619
     - 24.813
     - 18.448
     - 19.340
   * - energy of an inv_1 pair transition (fJ)
     - 17.384
     - 17.047
     - 17.903
     - 13.210
     - 13.904
   * - input slew of the third tap, rise (ps)
     - 19.92
     - 20.55
     - 19.61
     - 30.83
     - 25.93
   * - input slew of the third tap, fall (ps)
     - 14.67
     - 13.62
     - 16.21
     - 18.35
     - 21.50
   * - input slew of the third inv_1 pair, rise (ps)
     - 26.69
     - 28.71
     - 24.81
     - 47.10
     - 35.55
   * - input slew of the third inv_1 pair, fall (ps)
     - 14.94
     - 13.73
     - 16.89
     - 19.30
     - 22.47
   * - CLK slew at both flops, rise (ps)
     - 22.25
     - 23.12
     - 21.64
     - 34.53
     - 28.63
   * - two inv_1 from the schematic netlist, mean (ps)
     - 71.09
     - 72.17
     - 70.84
     - 119.24
     - 104.96
   * - dfrtp_1 from the schematic netlist, clock to Q mean (ps)
     - 230.75
     - 229.97
     - 232.04
     - 403.10
     - 376.93
   * - processor minutes of the bench
     - 0.414
     - 0.425
     - 0.390
     - 0.337
     - 0.366

The areas are 44.39 um^2 for the tap against 7.51 um^2 for two inv_1
(5.9 times), and 44.39 um^2 for foxtdc__sampff_1 against 25.02 um^2 for
dfrtp_1 (1.8 times). Both slices are 32 tracks wide on the 12-track slice,
the height of the TDC bit, where the kit's cells sit on its 2.72 um row.

The tap's delay is 0.82 to 0.93 times that of two inv_1 under the same
load, and it draws 1.39 to 1.40 times their energy a transition, because its
devices are wider (1.46 um of pfet_01v8 and 1.0 um of nfet_01v8 in its output
stage, against 1.0 um of pfet_01v8_hvt and 0.65 um of nfet_01v8 in inv_1).
The flop's clock to Q is 0.83 to 0.90 times that of dfrtp_1, and its rise
and fall lie within 29 ps of each other where those of dfrtp_1 differ by
33 ps to 99 ps. Both ratios are under 1 at every corner, so both stretch rows are
met. From its schematic netlist the kit's pair ran 1.31 to 1.35 times and its
flop 1.67 to 1.80 times faster than from its layout, which is why no ratio
is taken against the schematic.

At tt_027C_1v80 the bench also compares its own figures with that corner's
Liberty, each at the input slew and load that the bench measured, in three
rows of the project's configuration with a limit of 5 %:

.. list-table::
   :header-rows: 1

   * - Row
     - Compared
     - Worst difference
   * - kit_delay_tap_liberty
     - each of the two measured taps, rise and fall, with cell_rise and
       cell_fall of foxtdc__dlytap_1 at A's capacitance plus the D
       capacitor
     - 1.03 % (tap 3, rise)
   * - kit_delay_clkq_liberty
     - the flop's clock to Q, rise and fall, with its CLK to Q tables at
       the CLK slew and Q load of the bench
     - 0.38 % (fall)
   * - kit_delay_energy_liberty
     - the third tap's supply energy over a rise and a fall with
       rise_power plus fall_power plus the load's CV squared
     - 2.21 %

The tap's rise and fall differ by 6 % at that corner, so the tap's edges
swapped lie 5.0 % and 6.3 % from the table and fail the row, and a doubled
delay lies near 100 %. The flop's rise and fall differ by 0.4 ps, so its row
cannot tell its edges apart and catches a factor of 2 only. Leaving out
the load's CV squared moves the energy by over 30 %.

A missing measure line, a garbled value, a kit cell that was not extracted,
a kit library that is not on the machine (the made-up name nokit) and a
ratio of unequal delays in both orders are tcltest cases of tests/kit.test.
