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

Delays are taken at 50 % of the swing and transitions from 20 % to 80 %, with
``slew_derate_from_library`` 1.0, as in the kit's Liberty.

No input edge is a straight ramp. Each has the shape of a delay tap's own
output at the same corner. ``tclsh char/waveform.tcl CORNER OUT`` runs six
chained extracted foxtdc__dlytap_1, takes the rising and the falling output
edge of the third, and writes them as the fraction of the transition
completed against time, from 0.5 % to 99.5 %, into build/edges/CORNER.data.
``make`` does this for every corner before any deck of that corner runs, so a
redrawn tap changes its own edges, and ``make views`` copies them into
char/edges, where the [[rebuilt]] entry holds them. A rising input takes the
shape of the tap's rising output and a falling input that of its falling
output, each scaled so that its 20 % to 80 % time equals the table's slew and
its 50 % point falls on the edge's time. A tap's falling output is not the
mirror image of its rising one, because the pfet leaves a long upper tail, so
the two edges are stated apart.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rising tap output, 20 % to 80 % (ps)
     - Falling tap output, 20 % to 80 % (ps)
   * - tt_027C_1v80
     - 35.95
     - 23.30
   * - tt_n40C_1v80
     - 36.25
     - 21.61
   * - tt_125C_1v80
     - 36.45
     - 25.87
   * - ss_n40C_1v60
     - 53.16
     - 29.43
   * - ss_125C_1v60
     - 47.49
     - 34.70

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
load. The slew index is geometric from 0.01 ns to 1.5 ns (0.01, 0.02305,
0.05313, 0.1225, 0.2823, 0.6507 and 1.5 ns). The load index of each output is
geometric from 0.5 fF to a greatest load set from its drive, which is also its
``max_capacitance``.

.. list-table::
   :header-rows: 1

   * - Output
     - Greatest load
     - Reason
   * - foxtdc__dlytap_1 Y
     - 0.25 pF
     - The second inverter (Wn = 1.0 um, Wp = 1.46 um) reaches a 1.4 ns rise
       transition there, close to the top of the slew index.

The tie and the well tap have no arcs. The tie's outputs are constants, and
the well tap has no device and no signal pin, so it is written with its area
and ``dont_use``.

Runs
----

One ngspice process runs one group of arcs of one cell at one corner, with
one thread. The delay tables, internal power and pin capacitance of a cell
form one group, and the leakage of every input state another. ``make -j``
spreads the groups over the cores, each as its own job in
build/char/run/CORNER/CELL.GROUP.

Each point of a delay group is one transient. The input rises, the output
settles, the input falls, and the output settles again, so one run gives the
rise and the fall of an arc. The time left to settle is 0.5 ns plus six times
the output's rough resistance (4 kohm for the tap) times the load, and the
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
     - the output's 20 % to 80 % time around that crossing
   * - rise_power, fall_power
     - energy from VPWR over the window of each edge, less the current still
       flowing at the window's end times its length; the rising edge also
       less the load's C V²
   * - rise_capacitance, fall_capacitance
     - charge delivered by the input source over the edge, over the swing,
       at the fastest slew into the lightest load; ``capacitance`` is the
       greater of the two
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

A missing or cut-short log, an error line in it, a missing or garbled value,
a NaN, a missing crossing, an output that has not settled and an index that
does not rise each fail the job, with the cell, corner and arc named.

Verilog models
--------------

``char/verilog.tcl`` writes cells/CELL/CELL.v from lib/foxtdc__tt_027C_1v80.lib.
Each model assigns its outputs from the Liberty function and carries one
specify path for each arc, whose rise and fall delays are cell_rise and
cell_fall at the cell's model point. For foxtdc__dlytap_1 the model point is
slew index 2 and load index 2 (53 ps and 4.0 fF, counted from 0), the entries
nearest a tap that drives the next tap.

foxtdc__dlytap_1 at its model point
-----------------------------------

From the Liberty files written by ``make -j8 liberty`` on 2026-12-19 on the
8-core build machine.

.. list-table::
   :header-rows: 1

   * - Corner
     - cell_rise (ps)
     - cell_fall (ps)
     - rise_transition (ps)
     - fall_transition (ps)
     - A capacitance (fF)
     - Leakage (nW)
   * - tt_027C_1v80
     - 83.8
     - 88.7
     - 38.8
     - 25.1
     - 3.63
     - 0.614
   * - tt_n40C_1v80
     - 83.1
     - 91.1
     - 39.7
     - 23.4
     - 3.57
     - 0.0041
   * - tt_125C_1v80
     - 84.8
     - 86.0
     - 38.6
     - 28.0
     - 3.70
     - 58.3
   * - ss_n40C_1v60
     - 121.3
     - 133.3
     - 60.1
     - 32.1
     - 3.44
     - 0.00036
   * - ss_125C_1v60
     - 116.0
     - 118.8
     - 51.0
     - 37.5
     - 3.61
     - 8.79

The leakage comes from the pfet_01v8 of the timing path, which the
specification requires, and rises about 14,000 times from -40 C to 125 C at
tt.

Tap in a chain
--------------

``tclsh char/drift.tcl CORNER LIB REPORT`` runs a chain of eight extracted
taps and compares the fourth with its own Liberty tables, read at the chain's
input slew and at the next tap's input capacitance from Liberty. The
difference, table less chain, is the per-tap drift that the TDC function proof
must stay within. Sixteen taps of it must stay under half a tap, so the budget
is the tap delay over 32. ``make`` writes the report of every corner into
build/reports/tap_drift_CORNER.txt. The figures below are from
``make -j8 reports`` on 2026-12-19.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rise drift (ps)
     - Fall drift (ps)
     - Budget (ps)
   * - tt_027C_1v80
     - 1.21
     - 1.13
     - 2.33
   * - tt_n40C_1v80
     - 1.15
     - 0.95
     - 2.32
   * - tt_125C_1v80
     - 1.33
     - 1.29
     - 2.37
   * - ss_n40C_1v60
     - 2.42
     - 1.13
     - 3.63
   * - ss_125C_1v60
     - 2.02
     - 1.83
     - 3.39

Every drift is positive, so the tables are slow against the chain, and most of
it comes from the lumped pin capacitance. A tap loaded by a 3.6256 fF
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
exceeds. ``chain-against-edges`` checks that the stored typical edges are
the chained tap's own transitions within 0.5 ps.

Run count and time
------------------

.. list-table::
   :header-rows: 1

   * - Group
     - ngspice processes a corner
     - Analyses a corner
     - Time a corner (s)
   * - tap edges
     - 1
     - 1 transient
     - 3.5
   * - foxtdc__dlytap_1 delay
     - 1
     - 49 transients
     - 6.1
   * - foxtdc__dlytap_1 leakage
     - 1
     - 2 operating points
     - 3.3
   * - foxtdc__tie leakage
     - 1
     - 1 operating point
     - 2.9

The times are those of single jobs at tt_027C_1v80 run one at a time on
2026-12-19, the edge job from an earlier run of the same chain. Most of a short
job is the loading of the model library. The five corners take about 1.3
core-minutes, and ``make -j8`` after ``signoff extract``, from an empty
build/char, build/edges, build/lib and build/reports, took 22 s on 8 cores.

Aperture and capture offset
---------------------------

The sampling flop is judged by two figures at each corner. Its aperture is
the width of the window around the rising CLK in which a D edge makes Q late
or wrong, and its capture offset is the lead of D over CLK at which Q just
takes the new value. ``tclsh char/aperture.tcl CORNER OUT`` finds both for
the extracted foxtdc__sampff_1 and, in the same ngspice session, for the
kit's sky130_fd_sc_hd__dfrtp_1. The kit's subcircuit is copied at run time
from the kit's sky130_fd_sc_hd.spice into the run folder
build/char/run/CORNER/aperture, with VNB on VGND and VPB on VPWR. Each flop
has its own D and CLK sources with equal edges and its own Q load, and
RESET_B of both is held high. ``make aperture`` runs one job a corner and
gathers the corners into build/reports/aperture.txt, which ``make`` also
builds.

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
     - Reason
   * - D slew
     - 53.13 ps
     - A tap in the line, loaded by the next tap and its own flop, gives
       49 ps rising and 29 ps falling at tt and up to 71 ps at ss (one run,
       not kept). The value is slew index 2 of the delay tables.
   * - CLK slew
     - 53.13 ps
     - STOP has no driver in the library yet, so it is given the slew of D.
   * - Q load
     - 5 fF
     - Q of flop i drives T of one-hot slice i and TN of slice i - 1.
   * - Edge shape
     - the tap's own edges of the corner
     - as in every other deck

A first rising CLK at 0.2 ns sets Q to the old value, the trial's rising CLK
comes at 3.0 ns, and the run ends at 5.5 ns. Q is judged from 1.8 ns on.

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
     - (setup - hold) / 2, the capture offset that the Verilog writer
       carries as the delay of D
   * - flip point
     - the least lead of a D edge over CLK for which Q ends at the new
       value, judged on the stored value alone. Q must stand within 10 % of
       one rail over the last 0.5 ns of the run, and a Q between the rails
       fails the job.

Every search is ``constraint::bisect`` from -0.5 ns to 0.8 ns, which takes 13
transients and resolves 0.63 ps. One flop at one corner needs four settled
runs and six searches, 82 transients. The searches of the two flops run in
lockstep as Tcl coroutines, so one transient serves a trial of each and a
corner takes 82 transients in one ngspice process. A rising D is the edge
that the TDC samples, because the flops are cleared and START rises through
non-inverting taps.

The figures below are from ``make -j3 aperture`` at commit 859b9a978fc9 on
2026-12-20 (build/reports/aperture.txt). A run at commit 9c480255735b, after
the merge of the flop's constraint characterisation, gave the same figures.

.. list-table:: Aperture (ps)
   :header-rows: 1

   * - Corner
     - Cell
     - Clock to Q, Q rise
     - Clock to Q, Q fall
     - Setup, D rise
     - Hold, D rise
     - Aperture, D rise
     - Setup, D fall
     - Hold, D fall
     - Aperture, D fall
   * - tt_027C_1v80
     - foxtdc__sampff_1
     - 389.40
     - 411.36
     - 77.00
     - -39.79
     - 37.21
     - 55.42
     - 26.86
     - 82.28
   * - tt_027C_1v80
     - sky130_fd_sc_hd__dfrtp_1
     - 224.35
     - 232.45
     - 42.72
     - -29.64
     - 13.08
     - 87.16
     - -44.87
     - 42.29
   * - tt_n40C_1v80
     - foxtdc__sampff_1
     - 390.58
     - 413.44
     - 74.46
     - -39.16
     - 35.30
     - 63.04
     - 20.51
     - 83.55
   * - tt_n40C_1v80
     - sky130_fd_sc_hd__dfrtp_1
     - 223.89
     - 231.41
     - 42.09
     - -28.37
     - 13.72
     - 91.60
     - -45.51
     - 46.09
   * - tt_125C_1v80
     - foxtdc__sampff_1
     - 385.19
     - 407.40
     - 78.91
     - -37.26
     - 41.65
     - 45.90
     - 35.74
     - 81.64
   * - tt_125C_1v80
     - sky130_fd_sc_hd__dfrtp_1
     - 225.07
     - 233.52
     - 43.36
     - -30.91
     - 12.45
     - 80.81
     - -41.06
     - 39.75
   * - ss_n40C_1v60
     - foxtdc__sampff_1
     - 672.33
     - 700.66
     - 134.13
     - -67.72
     - 66.41
     - 135.40
     - 37.65
     - 173.05
   * - ss_n40C_1v60
     - sky130_fd_sc_hd__dfrtp_1
     - 380.08
     - 398.65
     - 83.98
     - -46.78
     - 37.20
     - 183.01
     - -55.66
     - 127.35
   * - ss_125C_1v60
     - foxtdc__sampff_1
     - 611.28
     - 637.08
     - 134.13
     - -65.82
     - 68.31
     - 82.71
     - 59.86
     - 142.57
   * - ss_125C_1v60
     - sky130_fd_sc_hd__dfrtp_1
     - 360.12
     - 375.79
     - 80.18
     - -53.13
     - 27.05
     - 148.10
     - -62.65
     - 85.45

.. list-table:: Capture offset (ps)
   :header-rows: 1

   * - Corner
     - Cell
     - Flip point, D rise
     - Window centre, D rise
     - Flip point, D fall
     - Window centre, D fall
   * - tt_027C_1v80
     - foxtdc__sampff_1
     - 57.32
     - 58.39
     - 38.92
     - 14.28
   * - tt_027C_1v80
     - sky130_fd_sc_hd__dfrtp_1
     - 36.38
     - 36.18
     - 78.91
     - 66.02
   * - tt_n40C_1v80
     - foxtdc__sampff_1
     - 54.79
     - 56.81
     - 47.80
     - 21.27
   * - tt_n40C_1v80
     - sky130_fd_sc_hd__dfrtp_1
     - 35.11
     - 35.23
     - 82.71
     - 68.55
   * - tt_125C_1v80
     - foxtdc__sampff_1
     - 60.50
     - 58.08
     - 28.12
     - 5.08
   * - tt_125C_1v80
     - sky130_fd_sc_hd__dfrtp_1
     - 37.65
     - 37.13
     - 74.46
     - 60.94
   * - ss_n40C_1v60
     - foxtdc__sampff_1
     - 99.22
     - 100.92
     - 99.22
     - 48.88
   * - ss_n40C_1v60
     - sky130_fd_sc_hd__dfrtp_1
     - 61.77
     - 65.38
     - 152.54
     - 119.33
   * - ss_125C_1v60
     - foxtdc__sampff_1
     - 102.39
     - 99.97
     - 45.90
     - 11.42
   * - ss_125C_1v60
     - sky130_fd_sc_hd__dfrtp_1
     - 66.21
     - 66.66
     - 127.15
     - 105.38

The widest aperture of foxtdc__sampff_1 is 173.05 ps, for a falling D at
ss_n40C_1v60. For a rising D it is 68.31 ps, at ss_125C_1v60. The largest
capture offset is 102.39 ps, for a rising D at ss_125C_1v60.

Against the kit's flop, foxtdc__sampff_1 has 1.7 to 1.8 times the clock-to-Q
delay, 1.8 to 3.3 times the aperture for a rising D and 1.4 to 2.1 times for
a falling D. Its hold for a falling D is positive (20.51 ps to 59.86 ps)
where the kit's is negative. The two minimum inverters of its clock buffer
drive every clocked gate, so its inner clock (clkp) reaches half swing about
170 ps after CLK at tt_027C_1v80 (one run, not kept), and the master is
still open when such an edge arrives. Note that the comparison flatters the
kit, because its netlist carries no wiring capacitance while
foxtdc__sampff_1 is extracted with it. At 10 ps slews and tt_027C_1v80 the
kit's netlist gave a clock-to-Q delay of 206 ps for a rising Q, where the
kit's own tt_025C_1v80 Liberty gives about 317 ps at that slew and load, and
setup times 18 ps to 25 ps below that Liberty (one run, not kept).

For a rising D the window centre lies within 2.42 ps (4.0 %) of the flip
point at every corner for foxtdc__sampff_1, and within 3.61 ps (5.8 %) for
the kit's flop, so the capture offset that the Verilog model carries is
close to the simulated one on the edge that the TDC samples. For a falling D the centre of foxtdc__sampff_1 lies 23 ps to
50 ps short of the flip point (51 % to 82 %), because its window reaches far
past CLK, and that of the kit's flop 13 ps to 33 ps short.

Near its flip point the flop can take long to decide. At ss_n40C_1v60 a D
edge within 1 ps of it left the master between the rails for about 1 ns
before Q moved (one run, not kept). The run leaves 2.5 ns after CLK for this.

Capture offset from Liberty
^^^^^^^^^^^^^^^^^^^^^^^^^^^

``make check-aperture`` takes the window centre of foxtdc__sampff_1 from
build/lib/foxtdc__tt_027C_1v80.lib through the Verilog writer's own
``verilog::sampling_delays``, read at the run's D and CLK slews in place of
the array's, and compares it with the flip point of the run above at that
corner, for each D edge. The centre must lie within 25 % of the flip point
(14.3 ps for a rising D). A halved offset lies 50 % from the true one, a
doubled one 100 % and one of the wrong sign 200 %, so any tolerance under
50 % fails all three. 25 % leaves room for the interpolation of the 3 by 3
constraint tables beyond the 4 % by which the centre and the flip point
differ in one simulation, and 14.3 ps is a sixth of a tap, well inside the
half tap by which the function bench's midpoint cases stand off a capture
point.

This comparison has not been run on a Liberty. With the flop's
characterisation merged, ``make build/lib/foxtdc__tt_027C_1v80.lib`` stops
in the flop's delay group, because Q lies 18.25 mV above ground 58 ps into
its first run (10 ps slew, least load), where the group allows 1 % of the
supply. The tests
``liberty-live-rise`` and ``liberty-live-fall`` of tests/aperture.test
therefore fail and are listed as misses. The constraint results of the same
build (build/char/tt_027C_1v80/foxtdc__sampff_1.setup_rise and its three
companions), interpolated in the same way, give a centre of 59.24 ps
against the flip point of 57.32 ps for a rising D, which is inside 25 %,
and 14.96 ps against 38.92 ps for a falling D, which is not.

Note that the Verilog writer reads the window at a CLK slew of 122.5 ps
(STOP along sixteen flops), not at the 53.13 ps of this run. There the same
results give a centre of 39.16 ps for a rising D and -13.49 ps for a
falling D, which the writer refuses. The CLK slew of the model and of this
run must be made one before the model's capture offset can be held to the
flip point.

The comparison itself is tested on the Liberty fixtures of
tests/cases/aperture, and with synthetic offsets just inside and just
outside 25 %, halved, doubled and negated.

The searches are tested on synthetic flops whose flip point, setup and hold
are known, including one that leaves Q between the rails, and the choice of
the worst corner is tested with the worst corner read first and last.

In the two runs of ``make -j3 aperture`` named above each corner took 57 s
to 73 s, and the five corners took 2 min 7 s to 2 min 18 s and 5.2 to 5.7
core-minutes on the 8-core build machine, shared with other work.
