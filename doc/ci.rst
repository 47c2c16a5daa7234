CI run time
===========

CI runs ``.ci/run``, which installs the Debian packages that the build calls
and runs ``make test``: ``make`` with one job a core, the tcltest suite and
``signoff run signoff/foxtdc.toml``. The architecture counts the cost of CI in
processor minutes (user and system time of every process), because a machine
with 2 cores must still finish within 120 minutes. Release 1 may take 140
processor minutes, so that Release 2 has the 60 that its characterisation and
benches need within the whole budget of 200.

``.ci/run`` prints its own processor and wall minutes as its last line on
every run, whether it passes or fails::

    ci time: 139.2 processor minutes, 28.1 wall minutes

The processor minutes are those that bash's ``times`` gives for every child
of the script that has ended, which is every process that the run started.

Profile
-------

The table gives the processor minutes of every stage of CI in two runs on
clean clones, on the 8-core build machine (Intel Xeon at 2.0 GHz) with
nothing else running, both on 2026-12-20. The first is the profile at commit
52b3109, before the changes below. The second is ``.ci/run`` at commit
2464ba1, whose last line read 139.2 processor minutes and 28.1 wall
minutes. Their parts were measured as follows.

* ``make`` ran with a shell that timed every recipe with ``/usr/bin/time``
  (``SHELL`` given to make, and through ``MAKEFLAGS`` in the second run), so
  each line below is the user and system time of one group of recipes and
  every process they started.
* The tcltest suite and ``signoff run`` were timed the same way.
* The checks of signoff other than spec and faults were each run again alone
  with ``signoff run --only CHECK``, logic with the cells but not the column,
  whose bench stands in for its logic. Each such run includes about 2 s of
  signoff's own start.
* The benches print their own processor time (``cpu_minutes``), which counts
  every process that they start.
* The faults were taken from Linux process accounting over the part of the
  run in which signoff planted them, each fault by the processes that its
  build and check started.

.. list-table:: Processor minutes of each stage of CI
   :header-rows: 1
   :widths: 52 16 16

   * - Stage
     - 52b3109
     - 2464ba1
   * - paint, LEF, extraction, tiling, floorplan, routing and GDS of the block
     - 0.75
     - 0.73
   * - cut-down model library
     - 0.05
     - 0.04
   * - tap edges, five corners
     - 1.01
     - 0.18
   * - foxtdc__sampff_1 delay
     - 5.78
     - 5.48
   * - foxtdc__sampff_1 clear
     - 3.70
     - 3.56
   * - foxtdc__sampff_1 hold_rise
     - 3.16
     - 3.10
   * - foxtdc__sampff_1 reset_low
     - 2.72
     - 2.69
   * - foxtdc__sampff_1 setup_fall
     - 2.59
     - 2.56
   * - foxtdc__sampff_1 clock_low
     - 2.43
     - 2.29
   * - foxtdc__sampff_1 clock_high
     - 2.36
     - 2.24
   * - foxtdc__sampff_1 setup_rise
     - 1.67
     - 1.64
   * - foxtdc__sampff_1 hold_fall
     - 1.56
     - 1.49
   * - foxtdc__sampff_1 removal
     - 1.49
     - 1.48
   * - foxtdc__sampff_1 leakage
     - 1.44
     - 1.25
   * - foxtdc__sampff_1 recovery
     - 1.37
     - 1.32
   * - foxtdc__th2oh_1 delay and leakage
     - 2.68
     - 2.59
   * - foxtdc__dlytap_1 delay and leakage
     - 0.79
     - 0.76
   * - foxtdc__tie leakage, Liberty and Verilog writers
     - 0.03
     - 0.04
   * - aperture study, five corners
     - 13.47
     - 6.46
   * - column study, five corners
     - 2.04
     - 1.07
   * - drift study, five corners
     - 0.90
     - 0.11
   * - ``make -j8 all`` in all (7.3 and 5.8 minutes of wall time)
     - 52.0
     - 41.2
   * - tcltest
     - 0.47
     - 0.31
   * - signoff lock, original, rebuilt, lef and liberty
     - 0.24
     - 0.25
   * - signoff lvs and pex
     - 0.33
     - 0.34
   * - signoff drc and abutment
     - 0.56
     - 0.58
   * - signoff routed
     - 0.27
     - 0.30
   * - signoff arcs
     - 1.30
     - 1.35
   * - signoff logic of the cells
     - 0.60
     - 0.55
   * - tdc_function at tt_n40C_1v80
     - 32.00
     - 19.90
   * - tdc_function at tt_125C_1v80
     - 31.02
     - 18.49
   * - tdc_function at ss_n40C_1v60 (with the bisection, and after the change the readings in sessions)
     - 35.99
     - 30.41
   * - tdc_function at ss_125C_1v60
     - 28.48
     - 18.33
   * - tdc_encoder at tt_n40C_1v80
     - 4.89
     - 3.17
   * - fault encoder_inputs_swapped
     - 4.8
     - 3.4
   * - faults fall_edge_from_rise_shape, block_slices_from_mag, dlytap_label_off_stub and onehot_t_off_q_stub
     - 1.5
     - 1.0
   * - ``signoff run`` in all (26.1 and 21.9 minutes of wall time)
     - 141.9
     - 97.7
   * - CI in all (the last line of .ci/run after the change: 28.1 minutes of wall time)
     - 194.4
     - 139.2

The function bench took 127.5 processor minutes over its four corners in the
first run, against 112 at the same commit in the earlier clean-clone run
quoted by the architecture, and 87.1 in the second. The four corners and the
encoder bench run side by side with two ngspice processes each, so ten
processes share the eight cores while the benches run, and the same job
takes longer under that load than alone (a session deck of the bench took
126 s alone and 143 s under load). Processor minutes of one run are
therefore good to about 15 %.

Release 1 came to 139.2 processor minutes, within the 140 that leave 60 for
Release 2. A second clean-clone run of ``.ci/run`` at commit 83f86ba, whose
bench printed the same figures, took 142.4 processor minutes and 29.7 wall
minutes, so the 140 is met in one run and missed by 2.4 in the other, well
inside the scatter above. The function bench is still past its 75 minutes,
by 12 in both runs (87.1 and 87.5). TDC column and its function bench,
section Run time, gives its profile and what sets its floor.

Where the time went
-------------------

Two thirds of CI was the function bench. TDC column and its function bench,
section Run time, gives its profile: the cost of a case is set by the device
evaluation of about 600 transistors at every Newton iteration, and the
number of time points by the 5 ps step limit during most of each case. Far
cases now run at looser settings with STOP lowered once every Q has settled,
and near cases alone at the settings of before.

The studies that run in every CI loaded the whole model library of the kit,
which took longer than most of their simulations. With the cut-down library
the tap edges went from 12 s to 2 s a corner, the drift study from 11 s to
1.4 s and the column study from 24 s to 10 s to 14 s (the two runs of the
table). Their reports and the edge data were identical to the last digit,
and the edge data are held to the committed ones by signoff rebuilt. The
aperture study searches from start values in place of bisecting
(Characterisation, section Aperture and capture offset), which halved it.
The flop's characterisation groups were not changed. Their share, 29
processor minutes, is set by their transients, which the searches of the
constraint jobs already cut by half.

``make`` used to re-extract and recharacterise every corner whenever
signoff/foxtdc.toml changed, about 75 processor minutes for a new bench.
The extraction now depends on build/extraction.toml, which
tcl/extraction.tcl writes from the parts of the configuration that
``signoff extract`` reads (the includes with their kind and kit, and the
tables library, cell, vars and spice) and rewrites only when they change.

After the repair of the model's accuracy
----------------------------------------

The clean-clone run of ``.ci/run`` at commit ab233a4 on 2026-12-21 ended
with::

    ci time: 127.8 processor minutes, 23.2 wall minutes

The function bench took 74.7 processor minutes over its four corners (TDC
column and its function bench, section Run time), 12.4 less than at 2464ba1
with the same cases, because STOP is now the model's 61.24 ps edge from
20 % to 50 % (about 150 ps from 20 % to 80 %) and every Q settles sooner.
Characterisation grew by 24.3 s at tt_027C_1v80, one job at a time, about
2.0 processor minutes over the five corners (Characterisation, section Run
count and time). A second clean-clone run at commit 784fbba, with the same
figures, ended with 123.1 processor minutes and 22.8 wall minutes, and its
bench took 76.3 processor minutes (17.69, 16.26, 25.86 and 16.45). Release 1
is within its 140 in both runs. The bench is within its 75 by 0.3 in the
first and past it by 1.3 in the second, inside the scatter of one run, so it
stays in signoff/pending as a comment. make's stages were not profiled
again.

The kit comparison
------------------

The clean-clone run of ``.ci/run`` at commit 3a078f8 on 2026-12-21, which
added the kit_delay bench and moved the aperture study to the kit's
extracted flop, ended with::

    ci time: 132.7 processor minutes, 23.8 wall minutes

The kit_delay bench took 1.93 processor minutes over the five corners
(0.41, 0.43, 0.39, 0.34 and 0.37 in the order of the limits file, as it
prints them), of the 30 that the architecture's budget table gives the
benches other than the function proof. The aperture study grew by about
6 s a corner with the kit's extracted flop (Characterisation, section Run
count and time), about 0.5 processor minutes over the five corners, and
``make`` extracts the kit's two cells in about 3 s. A clean ``make`` at
commit 8102a29 took 5.8 minutes of wall time and 40.2 processor minutes.

The function bench took 83.2 processor minutes over its four corners in
that run (19.21 at tt_n40C_1v80, 18.40 at tt_125C_1v80, 27.40 at
ss_n40C_1v60 and 18.14 at ss_125C_1v60), with the same figures as at
784fbba, against 74.7 and 76.3 in the two runs before. That is 11 % above
the first, inside the scatter of one run, and the kit_delay bench ran beside
it for about half a minute. The function bench stays past its 75 as a
comment in signoff/pending. ``make`` runs one job a core by default now,
which the recursive ``make`` of ``make test`` did before, so CI's
processor time is not changed by it.

