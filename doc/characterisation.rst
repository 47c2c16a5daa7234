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
   * - foxtdc__sampff_1 Q
     - 0.11 pF
     - The output inverter (Wn = 0.42 um, Wp = 0.64 um) reaches a 1.4 ns rise
       transition there at tt_027C_1v80.
   * - foxtdc__th2oh_1 H
     - 0.055 pF
     - The two pfet_01v8_hvt in series (W = 0.84 um) reach a 1.4 ns rise
       transition there at tt_027C_1v80, and 2.8 ns at ss_n40C_1v60.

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
     - the output's 20 % to 80 % time around that crossing
   * - rise_power, fall_power
     - energy from VPWR over the window of each edge, less the current still
       flowing at the window's end times its length; the rising edge also
       less the load's C V²
   * - rise_capacitance, fall_capacitance
     - charge delivered by the input source from the start of the edge to
       its 50 % point, over half the swing, at a slew of 53.13 ps (index 2)
       into the lightest load; ``capacitance`` is the greater of the two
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
taken at 53.13 ps, the entry of the slew index nearest a tap's own edge
(36 ps rising and 23 ps falling alone, 48 ps to 71 ps rising in the
column). At tt_027C_1v80 the input of foxtdc__dlytap_1 takes 3.22 fF at a
10 ps edge and 3.30 fF at 53 ps on a rise. The flop's D, CLK fall and
RESET_B rise edges of the delay groups run at that slew for the same
reason.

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
Each model assigns its outputs from the Liberty function and carries one
specify path for each arc, whose rise and fall delays are cell_rise and
cell_fall at the cell's model point. For foxtdc__dlytap_1 the model point is
slew index 2 and load index 2 (53 ps and 4.0 fF, counted from 0), the entries
nearest a tap that drives the next tap. For foxtdc__sampff_1 it is slew
index 3 and load index 2 (122.5 ps and 3.0 fF), a clock edge of the array
into one one-hot slice. For foxtdc__th2oh_1 it is slew index 2 and load index
2 (53 ps and 2.4 fF), a flop's Q into the next slice. The flop's model is
described with its characterisation below.

foxtdc__dlytap_1 at its model point
-----------------------------------

From the Liberty files written by ``make -j8 liberty`` on 2026-12-19 on the
8-core build machine, with the A capacitance of the measurement under "Pin
capacitance" (2026-12-20).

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
     - 3.30
     - 0.614
   * - tt_n40C_1v80
     - 83.1
     - 91.1
     - 39.7
     - 23.4
     - 3.27
     - 0.0041
   * - tt_125C_1v80
     - 84.8
     - 86.0
     - 38.6
     - 28.0
     - 3.36
     - 58.3
   * - ss_n40C_1v60
     - 121.3
     - 133.3
     - 60.1
     - 32.1
     - 3.15
     - 0.00036
   * - ss_125C_1v60
     - 116.0
     - 118.8
     - 51.0
     - 37.5
     - 3.25
     - 8.79

The leakage comes from the pfet_01v8 of the timing path, which the
specification requires, and rises about 14,000 times from -40 C to 125 C at
tt.

foxtdc__th2oh_1 at its model point
----------------------------------

From the Liberty files written by ``make -j8 liberty`` at commit 5739b3c2b324 on the
8-core build machine, with the T and TN capacitances of the measurement under
"Pin capacitance" (2026-12-20). T rises with TN low, and TN falls with T high, for a
rising H.

.. list-table::
   :header-rows: 1

   * - Corner
     - T to H rise (ps)
     - T to H fall (ps)
     - TN to H rise (ps)
     - TN to H fall (ps)
     - H rise transition (ps)
     - T, TN capacitance (fF)
     - Leakage (nW)
   * - tt_027C_1v80
     - 164.1
     - 130.0
     - 117.8
     - 54.7
     - 117.8
     - 2.92, 2.50
     - 0.0027
   * - tt_n40C_1v80
     - 172.1
     - 131.9
     - 129.5
     - 52.3
     - 126.1
     - 2.90, 2.47
     - 0.0027
   * - tt_125C_1v80
     - 155.6
     - 128.8
     - 104.9
     - 57.8
     - 110.4
     - 2.95, 2.52
     - 0.117
   * - ss_n40C_1v60
     - 306.2
     - 221.3
     - 233.2
     - 75.4
     - 228.4
     - 2.79, 2.37
     - 0.00051
   * - ss_125C_1v60
     - 243.2
     - 194.9
     - 161.7
     - 84.0
     - 166.2
     - 2.87, 2.44
     - 0.041

The path from T runs through the inverter before the NOR, so it is the slower
one. H is read after STOP has sampled the line, so its delay adds to the
time before the code is valid and not to the TDC's resolution. The
pfet_01v8_hvt keep the slice's leakage about 200 times below the delay tap's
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
rising RESET_B of the clear group run at 53.13 ps, and the charges of the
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

Setup, hold, recovery and removal tables are 3 by 3, with the constrained
pin's slew as ``variable_1`` and the clock's slew as ``variable_2``. Pulse
widths are tables of the pin's own slew. Both use the slews 0.02305, 0.1225
and 0.2823 ns of the slew index, which bracket the edges expected in the
TDC array, roughly 50 ps to 150 ps. Every constraint is found with 0.5 fF on
Q, the least load of its index, which is also the load at which the arcs
check of signoff tests it.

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

The offset comes from the setup and hold tables. Where the master's decision
bounds both sides of a window, the flip point lies at the window's centre,
(setup - hold) / 2. That holds for a rising D, whose centre lies within
7.2 ps of the flip point at every corner. For a falling D the master closes
only once CLKP has risen after two buffer delays, which stretches the hold
side of its window (its hold is positive), while the setup side is still set
by the decision. Each edge is therefore placed half the narrower window
behind its own setup, setup - min(setup + hold) / 2 over both edges. For
the narrower window, a rising D at every corner, this is its centre.

The tables are read at a CLK slew of 0.1225 ns and at the slew of a tap's
output in the column, a tap loaded by the next tap and by the flop's D. That
slew is where the tap's transition table into the two pin capacitances
repeats itself, found by iteration (at most 50 steps, to 0.1 fs), for each
edge from that library. At tt_027C_1v80 it is 46.44 ps on a rise and
28.14 ps on a fall. A window can lie after the clock edge, as that of a D
fall did (by 13 ps) before the clock buffers were widened. The model then
delays CLK by the later offset and D by its own offset plus that amount.
The specify block carries CLK to Q, RESET_B to Q and a ``$setuphold`` whose
limits are the greater of the rise and fall entries at the same slews.

Figures
~~~~~~~

From the Liberty files written by ``make -j4 liberty`` on 2026-12-20 on the
netlist that ``signoff extract`` wrote from the drawn flop. Clock-to-Q is at
a CLK slew of 122.5 ps and 3.0 fF. Constraints are the middle entries (both
slews 122.5 ps) and a centre is positive before the clock edge.

.. list-table::
   :header-rows: 1

   * - Figure (ps)
     - tt_027C_1v80
     - tt_n40C_1v80
     - tt_125C_1v80
     - ss_n40C_1v60
     - ss_125C_1v60
   * - CLK to Q rise
     - 348.5
     - 350.7
     - 345.1
     - 601.2
     - 540.7
   * - CLK to Q fall
     - 355.3
     - 356.7
     - 353.0
     - 584.5
     - 535.9
   * - RESET_B to Q fall
     - 167.4
     - 175.6
     - 156.9
     - 276.3
     - 230.6
   * - setup, D rise
     - 112.3
     - 110.1
     - 113.8
     - 189.9
     - 189.2
   * - setup, D fall
     - 114.5
     - 126.2
     - 99.9
     - 250.0
     - 179.0
   * - hold, D rise
     - -62.0
     - -60.5
     - -58.3
     - -86.2
     - -92.0
   * - hold, D fall
     - -14.4
     - -23.2
     - -1.2
     - -28.3
     - 1.0
   * - recovery
     - -163.1
     - -168.2
     - -157.2
     - -271.5
     - -247.3
   * - removal
     - 229.5
     - 239.0
     - 219.2
     - 385.5
     - 313.7
   * - CLK high pulse
     - 182.6
     - 181.6
     - 184.6
     - 291.0
     - 252.9
   * - CLK low pulse
     - 222.7
     - 236.3
     - 208.0
     - 403.3
     - 318.4
   * - RESET_B low pulse
     - 247.1
     - 267.6
     - 221.7
     - 431.6
     - 322.3
   * - capture offset, D rise, at the model's slews
     - 58.9
     - 56.9
     - 59.0
     - 108.2
     - 107.9
   * - capture offset, D fall, at the model's slews
     - 51.8
     - 57.3
     - 42.6
     - 148.9
     - 96.5

The recovery is negative because the master is reset only through its
clocked feedback NAND, which acts once CLK is high, so RESET_B may rise well
after CLK and Q still takes D. The removal is correspondingly long. The
capture offsets are those of the Verilog model of each corner, read at the
column's D slews (46.4 ps and 28.1 ps at tt_027C_1v80, 70.2 ps and 35.1 ps
at ss_n40C_1v60) from the Liberty files of 2026-12-20.

Tap in a chain
--------------

``tclsh char/drift.tcl CORNER LIB REPORT`` runs a chain of eight extracted
taps and compares the fourth with its own Liberty tables, read at the chain's
input slew and at the next tap's input capacitance from Liberty. The
difference, table less chain, is the per-tap drift that the TDC function proof
must stay within. Sixteen taps of it must stay under half a tap, so the budget
is the tap delay over 32. ``make`` writes the report of every corner into
build/reports/tap_drift_CORNER.txt. The figures below are from
``make -j6 all`` on 2026-12-20, with the pin capacitance over half the
swing. Before that change (``make -j8 reports`` on 2026-12-19), the drifts
were 0.95 ps to 2.42 ps, all positive.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rise drift (ps)
     - Fall drift (ps)
     - Budget (ps)
   * - tt_027C_1v80
     - -0.09
     - 0.06
     - 2.33
   * - tt_n40C_1v80
     - -0.11
     - -0.08
     - 2.32
   * - tt_125C_1v80
     - -0.11
     - 0.15
     - 2.37
   * - ss_n40C_1v60
     - 0.53
     - -0.34
     - 3.63
   * - ss_125C_1v60
     - 0.16
     - 0.14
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
edges are the chained tap's own transitions within 0.5 ps.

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
bound or missing. The figures below are the rising edge, the one the TDC
samples, from ``make -j6 all`` on 2026-12-20 (after) and from the Liberty
files of commit ab49717 against the same column run (before).

.. list-table:: Tap delay in the column, rising edge
   :header-rows: 1

   * - Corner
     - Column (ps)
     - Model before (ps)
     - Error before
     - Model after (ps)
     - Error after
     - Fall error after
   * - tt_027C_1v80
     - 87.97
     - 90.42
     - +2.78 %
     - 86.80
     - -1.34 %
     - -0.76 %
   * - tt_n40C_1v80
     - 87.64
     - 90.24
     - +2.97 %
     - 86.59
     - -1.20 %
     - -0.85 %
   * - tt_125C_1v80
     - 89.00
     - 91.35
     - +2.64 %
     - 87.64
     - -1.53 %
     - -0.66 %
   * - ss_n40C_1v60
     - 137.63
     - 141.94
     - +3.13 %
     - 136.01
     - -1.18 %
     - -0.86 %
   * - ss_125C_1v60
     - 126.86
     - 130.00
     - +2.48 %
     - 125.00
     - -1.47 %
     - -0.71 %

The error is now of the other sign and about half as large, and it is past
0.6 % at every corner, so the five ``column-CORNER`` cases stand as listed
misses. A study at each corner (2026-12-20, not kept) split the rising error
by simulating a lone tap with the corner's tap-shaped edge into a capacitor
of A plus D, once at the model's slew and once at the column's.

.. list-table:: Parts of the rising error in the column
   :header-rows: 1

   * - Corner
     - Table interpolation
     - Model slew short
     - Load and edge shape
   * - tt_027C_1v80
     - -0.42 %
     - -0.83 % (46.44 against 48.60 ps)
     - -0.10 %
   * - tt_n40C_1v80
     - -0.36 %
     - -0.75 % (47.59 against 49.49 ps)
     - -0.09 %
   * - tt_125C_1v80
     - -0.47 %
     - -0.95 % (45.92 against 48.49 ps)
     - -0.11 %
   * - ss_n40C_1v60
     - -0.61 %
     - -0.41 % (70.15 against 71.40 ps)
     - -0.15 %
   * - ss_125C_1v60
     - -0.46 %
     - -0.84 % (59.88 against 62.35 ps)
     - -0.17 %

The model's figures were checked at tt_027C_1v80 by a second simulation, a
lone tap with the tap-shaped edge driving a 5.403 fF capacitor (A plus D of
a rise), its output slew fed back as its input four times (2026-12-20, not
kept). It settled at a slew of 46.3 ps and a delay of 87.13 ps, against
46.44 ps and 86.80 ps from the table, so the table's own error there is
0.33 ps and the remaining 0.84 ps against the column is the capacitor's.

One pin capacitance cannot serve both the delay and the slew. The charge up
to half the swing sets the driver's delay, but the upper half of the edge
carries more charge, because the receiving stages switch then, so the real
edge is slower than the table's into the same capacitor and the next tap
starts later. The interpolation error comes from the 7 by 7 tables, whose
load entries 3.97 fF and 11.2 fF and slew entries 23 ps, 53 ps and 122 ps
straddle the column's 5.0 fF to 5.5 fF and 26 ps to 71 ps. At a slew
entry and 6.0 fF, the table read 0.11 ps short of a lone tap on a rise
(53.13 ps) and 0.40 ps short on a fall (23.05 ps) at tt_027C_1v80 (same
study), so on a rise
most of the error lies between slew entries, and on a fall between load
entries. Closer entries in both would remove most of it, at the price of
more points in every delay job.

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
     - 1
     - 49 transients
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
and capture offset describes.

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
     - the D slew at which the Verilog model reads its sampling delay
       (``verilog::array_slews``), a tap's output in the line
   * - CLK slew
     - 122.5 ps
     - the CLK slew of the same model, STOP along sixteen flops
   * - Q load
     - 5 fF
     - Q of flop i drives T of one-hot slice i and TN of slice i - 1.
   * - Edge shape
     - the tap's own edges of the corner
     - as in every other deck

A first rising CLK at 0.2 ns sets Q to the old value, the trial's rising CLK
comes at 3.0 ns, and the run ends at 8.0 ns. Q is judged from 1.8 ns on.
Near its flip point Q can still lie between the rails 2 ns after CLK at
ss_n40C_1v60 (a run at commit 42268e70e5cc that ended at 5.5 ns), so the run
leaves 5 ns after CLK for the flop to decide. A trial whose Q still lies
between the rails at the end fails the job.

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
       carries for the narrower window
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

The figures below are from ``make -j8 aperture`` at commit c95ce58bbdc0 on
2026-12-20 (build/reports/aperture.txt), which took 1 min 43 s and 8.3
minutes of processor time for the five corners.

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
     - 368.29
     - 85.25
     - -41.06
     - 44.19
     - 63.67
     - 84.62
     - 6.54
     - 91.16
     - 66.21
   * - tt_027C_1v80
     - sky130_fd_sc_hd__dfrtp_1
     - 242.59
     - 35.11
     - -23.93
     - 11.18
     - 30.03
     - 73.19
     - -31.54
     - 41.65
     - 65.58
   * - tt_n40C_1v80
     - foxtdc__sampff_1
     - 369.34
     - 82.08
     - -39.16
     - 42.92
     - 59.23
     - 92.24
     - 1.46
     - 93.70
     - 73.19
   * - tt_n40C_1v80
     - sky130_fd_sc_hd__dfrtp_1
     - 243.24
     - 33.20
     - -20.75
     - 12.45
     - 26.86
     - 76.37
     - -32.18
     - 44.19
     - 67.48
   * - tt_125C_1v80
     - foxtdc__sampff_1
     - 363.57
     - 87.79
     - -38.53
     - 49.26
     - 66.85
     - 75.10
     - 14.79
     - 89.89
     - 56.69
   * - tt_125C_1v80
     - sky130_fd_sc_hd__dfrtp_1
     - 241.88
     - 36.38
     - -25.83
     - 10.55
     - 31.30
     - 68.75
     - -29.00
     - 39.75
     - 62.40
   * - ss_n40C_1v60
     - foxtdc__sampff_1
     - 633.22
     - 146.19
     - -60.11
     - 86.08
     - 102.39
     - 207.13
     - 3.37
     - 210.50
     - 156.98
   * - ss_n40C_1v60
     - sky130_fd_sc_hd__dfrtp_1
     - 413.18
     - 61.13
     - -30.27
     - 30.86
     - 44.63
     - 140.48
     - -31.54
     - 108.94
     - 116.36
   * - ss_125C_1v60
     - foxtdc__sampff_1
     - 569.42
     - 150.00
     - -65.82
     - 84.18
     - 115.09
     - 146.83
     - 20.51
     - 167.34
     - 103.66
   * - ss_125C_1v60
     - sky130_fd_sc_hd__dfrtp_1
     - 388.88
     - 66.21
     - -42.97
     - 23.24
     - 54.79
     - 118.90
     - -41.70
     - 77.20
     - 101.12

The widest aperture of foxtdc__sampff_1 is 210.50 ps, for a falling D at
ss_n40C_1v60. For a rising D it is 86.08 ps, at the same corner. The largest
capture offset is 156.98 ps, for a falling D at ss_n40C_1v60, and 115.09 ps
for a rising D, at ss_125C_1v60.

Against the kit's flop, foxtdc__sampff_1 has 1.5 times the clock-to-Q delay,
2.8 to 4.7 times the aperture for a rising D and 1.9 to 2.3 times for a
falling D. Its hold for a falling D is positive (1.46 ps to 20.51 ps) where
the kit's is negative, because the master closes only when CLKP has risen
after two buffer delays. Note that the comparison flatters the kit, because
its netlist carries no wiring capacitance while foxtdc__sampff_1 is
extracted with it. At 10 ps slews and tt_027C_1v80 the kit's netlist gave a
clock-to-Q delay of 206 ps for a rising Q, where the kit's own tt_025C_1v80
Liberty gives about 317 ps at that slew and load (one run on the first
drawing of the flop, not kept).

For a rising D the window centre of foxtdc__sampff_1 lies within 7.18 ps
(6.2 %) of the flip point at every corner, and that of the kit's flop within
1.07 ps (2.4 %), so the capture offset that the Verilog model carries is
close to the simulated one on the edge that the TDC samples. For a falling D
the centre of foxtdc__sampff_1 lies 26.5 ps to 55.1 ps short of the flip
point (35 % to 47 %), and that of the kit's flop 13.2 ps to 30.4 ps short,
which is why the model places a falling D from its setup instead.

Capture offset from Liberty
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make check-aperture`` takes the capture offset of foxtdc__sampff_1 from
build/lib/foxtdc__tt_027C_1v80.lib through the Verilog writer's own
``verilog::offsets``, read at the slews above, and compares it with the flip
point of the run above at that corner, for each D edge. The offset must lie
within 25 % of the flip point. A halved offset lies 50 % from the true one,
a doubled one 100 % and one of the wrong sign 200 %, so any tolerance under
50 % fails all three. 25 % leaves room for the interpolation of the 3 by 3
constraint tables, and 15.9 ps (a quarter of the rising flip point at tt)
is about a fifth of a tap.

With the window centre for both edges, the Liberty of commit c95ce58bbdc0
gave 61.36 ps for a rising D against a flip point of 63.67 ps, and 37.89 ps
for a falling D against 66.21 ps, 28.32 ps short and outside, so the test
``liberty-live-fall`` was a listed miss. With the offset above, each corner's
Liberty of 2026-12-20 against the aperture figures of that corner gives the
table below (``tclsh char/aperture.tcl -liberty`` at each corner). Both
edges now lie inside 25 % at every corner, and ``liberty-live-rise`` and
``liberty-live-fall`` of tests/aperture.test both pass.

.. list-table:: Capture offset from Liberty against the flip point (ps)
   :header-rows: 1

   * - Corner
     - D rise, Liberty
     - D rise, flip point
     - D fall, Liberty
     - D fall, flip point
   * - tt_027C_1v80
     - 61.36
     - 63.67
     - 62.02
     - 66.21
   * - tt_n40C_1v80
     - 59.02
     - 59.23
     - 70.02
     - 73.19
   * - tt_125C_1v80
     - 61.54
     - 66.85
     - 49.66
     - 56.69
   * - ss_n40C_1v60
     - 98.47
     - 102.39
     - 159.55
     - 156.98
   * - ss_125C_1v60
     - 104.35
     - 115.09
     - 101.25
     - 103.66

A falling D is placed within 7.03 ps (12.4 %) of its flip point, at
tt_125C_1v80, and a rising D within 10.74 ps (9.3 %), at ss_125C_1v60.

The comparison itself is tested on the Liberty fixtures of
tests/cases/aperture, and with synthetic offsets just inside and just
outside 25 %, halved, doubled and negated. The searches are tested on
synthetic flops whose flip point, setup and hold are known, including one
that leaves Q between the rails, and the choice of the worst corner is
tested with the worst corner read first and last.
