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
