Run times
=========

Every figure here is wall time on the 8-core machine that runs CI, with one ngspice thread a run. The
table of each bench's minutes is written by ``tools/run_times.py`` from the run folders of a whole run.

Whole CI run
------------

The whole run of commit 60894c8 (``.ci/run`` in a fresh clone with an empty HOME) started at 12:05. The
build, with the layout's PCells made from scratch, and the unit tests took about 3 minutes, and the drawn
core's own configuration about a minute (SIGNOFF PASS). In the macro's configuration the five lock runs
started at 12:08 and ended 53 (ss_hot), 57 (ss_cold), 60 (ff_hot), 62 (tt) and 70 minutes (ff_cold)
later, while the other benches shared the three remaining cores: mismatch took about 5 minutes for its
150 runs and each ripple point about 10 minutes. The whole run ended at 13:34, after 89 minutes and 592
CPU minutes, in SIGNOFF OPEN. Two other workers' simulations ran beside it at low priority for most of
that time. 89 minutes is at the edge of the 90 that the run must stay under, with no room for the model
and the sequencer's flow. The lock runs, at 5.5 us each, now
need about five hours of one core, against 2.5 hours before the free-running start, and they bound the
run however the rest is cut.

signoff starts the runs in the order of the rows of the locked limits, not of the ``[[bench]]`` entries: the
lock runs first, then mismatch, ripple, slope and bufpm, and the wake runs only after those. The lock runs
are the long pole, so the other benches share the three cores that the five lock runs leave free.

A 2-core machine can't run the whole sign-off within CI's 120 minutes: the five lock runs alone are about
five hours of one core.

Lock bench
----------

The lock bench's VCO and divider now run freely from t = 0, so fb meets the detector at release with
whatever phase the wake left, 2.35 ns late at tt. Lock then shows 4.7 us into the run at tt (the end of the
first 100-cycle window that meets the lock criterion), so the runs last 5.5 us. The loop pulls in within
about 1 us of release and then settles along the filter's slow zero, from -38 ps at 2 us to -10 ps at
5 us. A 5.5 us run at tt took 56 minutes beside three other workers (schematic, detector of the range
bench and the earlier pump).

Two settings were tried on a 1.2 us piece of the run at tt and not taken:

.. list-table::
   :header-rows: 1

   * - Setting
     - Points
     - Wall time
     - Outcome
   * - ``.tran 100p``, which caps the step at 100 ps
     - 23023
     - 895 s
     - reference
   * - a TMAX of 1 ns
     - 16844
     - 834 s
     - 7% faster, and vctrl differs by 3 mV at the end of the pull-in

The edges, not the step cap, set the cost, and the sequencer's kit flip-flops are still two thirds of each
Newton iteration.

Ripple bench
------------

The null search used to run 10-cycle runs and left 0.1 to 0.6 fC a cycle at the null it found, because
the charge per cycle was still settling. It now takes a first step from Icp and secant steps after it, on
16-cycle runs whose last 4 cycles are averaged. At tt the charge per cycle settles to 0.01 fC within 8
cycles, and the search agreed with the 100-cycle run within 0.001 fC (24-cycle search, 8.5 minutes for
the whole bench at one point).

Extracted core
--------------

The extraction of spacp_cp holds 233 devices where the schematic holds 72, because the common-centroid
mirrors and the interleaved input pairs are drawn finger by finger. A ripple run on the extracted core
took 2.3 to 2.7 minutes for each 17-cycle search run and 12.3 minutes for the 100-cycle run, about 2.5
times the schematic's, and a whole run with the extracted core in every bench was on course for well over
two hours. The macro's configuration therefore simulates the schematic core, and the drawn core signs off
in its own configuration. An extraction with the parallel fingers merged is listed as an open item.
