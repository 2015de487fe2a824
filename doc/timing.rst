Run times
=========

Every figure here is wall time on the 8-core machine that runs CI, with one ngspice thread a run. The
table of each bench's minutes is written by ``tools/run_times.py`` from the run folders of a whole run.

Whole CI run
------------

The whole run of commit ec0aba7 (``.ci/run`` in a fresh clone with an empty HOME, nothing else on the
machine) took 83.2 minutes from start to exit and 591 CPU minutes; the macro's spec check took 79.8 of
them. The build, the unit tests and the drawn core's own configuration took about 3 minutes. In the
macro's configuration the lock runs stopped once lock had held (ss_hot and ss_cold after 3.2 us, ff_hot
and ff_cold after 3.4 us, tt after 5.0 us), the longest after 46.8 minutes. Minutes of one core for each
bench, from ``tools/run_times.py`` over the run's folders (``build/signoff/spacp/spec``):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes, summed
     - Longest run, minutes
   * - lock
     - 5
     - 171.5
     - 46.8
   * - slope
     - 15
     - 157.3
     - 13.5
   * - ripple
     - 15
     - 109.8
     - 10.2
   * - wake
     - 5
     - 89.6
     - 19.1
   * - range
     - 5
     - 21.3
     - 4.6
   * - dump_lead
     - 1
     - 11.3
     - 11.3
   * - mismatch
     - 150
     - 11.0
     - 0.1
   * - slope_drawn
     - 1
     - 10.2
     - 10.2
   * - pdown
     - 2
     - 8.3
     - 4.4
   * - bufpm
     - 15
     - 0.6
     - 0.1
   * - seq_reset
     - 1
     - 0.0
     - 0.0

The run of commit eb21f76, on the same design and benches but for the lock deck's check file, took 77.5
minutes and 558 CPU minutes; the slope and wake benches took 134 and 73 minutes there against 157 and 90
here, with the same figures: two whole runs of the same design differed by 5.7 minutes on this machine.

The run before, of commit 60894c8, took 89 minutes and 592 CPU minutes with two other workers'
simulations beside it, its 5.5 us lock runs 53 to 70 minutes each. signoff starts the runs in the order
of the rows of the locked limits, so the lock runs start first and the other benches share the cores
that they leave. A 2-core machine can't run the whole sign-off within CI's 120 minutes.

Sequencer flow
--------------

The seq_flow bench runs the stock OpenROAD flow up to its final report, without the GDS, with two
threads for detailed routing. At commit 483c800, ``signoff sim signoff/spacp.toml seq_flow`` took 69 s
of wall time and 1.5 CPU minutes on an otherwise shared machine, and the two equivalence proofs took under
a second each.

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

A profile of the first 1.2 us at tt (``rusage all``) puts 735 of 804 s in device evaluation, at 4.0 Newton
iterations a point. The sequencer holds 434 of the macro's 664 transistors (352 in its eleven kit
flip-flops), so it costs about 60% of every lock run although its clock is gated off after release.

The runs now stop once lock has held. From 2 us on, every 0.2 us, the deck writes its edges and asks
``lock_post.py --held`` whether the lock criterion has been met and held for 0.25 us past the end of the
first locked 100-cycle window. 5.5 us stays as the cap for the slowest corner, and ``lock_post.py`` still
judges the last 100 cycles of whatever ran. Each stop adds a breakpoint, so a stopped run is not identical
to an uninterrupted one: over 0.6 us at tt vctrl differed by 0.23 mV at most and the edges by 0.6 ps,
except three edges of the pull-in (6.5 to 15.7 ps), far inside the lock window. At ff_cold the run
stopped at 3.6 us after 42 minutes (lock shown at 3.216 us), where the whole run of 60894c8 took 70
minutes.

Ripple bench
------------

The null search used to run 10-cycle runs and left 0.1 to 0.6 fC a cycle at the null it found, because
the charge per cycle was still settling. It now takes a first step from Icp and secant steps after it, on
16-cycle runs whose last 4 cycles are averaged. At tt the charge per cycle settles to 0.01 fC within 8
cycles, and the search agreed with the 100-cycle run within 0.001 fC (24-cycle search, 8.5 minutes for
the whole bench at one point).

Slope bench
-----------

The slope bench's points at -10, 0 and +10 ps (and the split-supply pair) need about 0.05 fC a cycle of
precision, which the configuration's reltol of 1e-4 does not give (see the design notes). Running them at
1e-6 for 12 cycles cost 13 to 16 minutes of one core a point. They now settle for 6 cycles at the
configuration's reltol and run the last 8 cycles at 1e-6 only from 0.4 ns before to 1.8 ns after each ref
edge (the span widens with the phase error), with a 200 ps step cap between the spans. The figures agreed
with the 1e-6 runs exactly at tt 0.55 V, ss_cold 0.55 V and ss_hot 0.7 V, and within 0.15 points at
ff_cold and ff_hot 0.55 V, and the charges within 0.006 fC. Each near-zero run takes 56 to 84 s instead
of 92 to 144 s, and a point about 9 minutes.

Model bench
-----------

The model bench spends almost all of its time in 21 core runs, seven phase errors at each of the three
vctrl points, on the merged extraction. Each runs 5 cycles and averages the last 3, with the time step
capped at 200 ps instead of the deck's 50 ps. The DC and AC block runs take a few seconds. The model runs
in Icarus take about 24 s in all, 30 of them the fit runs with one side alone for the lags (the bench on the
core runs of commit 52dc8be, with ngspice left out). The bench prints its own CPU minutes (``cpu_minutes``,
ngspice and Icarus included, signoff's own work not).

These settings were checked at tt against the same bench with runs of 8 cycles, the last 4 averaged, and
the 50 ps cap (a hand run of the bench's functions at commit c5ebf7e). The spur moved from -89.83 to
-90.09 dBc, the agreement from 0.74 to 0.76%, and every checked charge by 0.04 fC at most, for 7.8 CPU
minutes instead of 4.0. An earlier run of the bench with the 50 ps cap alone read -90.04 dBc and 0.64%,
in 5.2 CPU minutes by ``/usr/bin/time``.

Runs at every corner with ``-j 2``, beside the other workers' simulations, gave these CPU minutes. At
718bfa4 the model bench ran beside the ripple bench's runs. The planted sink mirror fault's run at ss_cold
took 4.51 minutes at the same commit. The
same runs differ by up to a quarter from one to the other with the load on the machine.

.. list-table::
   :header-rows: 1

   * - Corner
     - Commit c5ebf7e
     - Commit c652774
     - Commit 718bfa4
   * - tt
     - 3.96
     - 5.01
     - 4.25
   * - ss_cold
     - 3.94
     - 5.03
     - 4.56
   * - ss_hot
     - 4.28
     - 3.56
     - 4.49
   * - ff_cold
     - 4.72
     - 4.47
     - 5.14
   * - ff_hot
     - 4.12
     - 4.67
     - 4.89

The bench runs at five corners, and again at five under the planted sink mirror fault, after that fault's
``make layout extracted`` of about a minute, so it adds about 45 CPU minutes to a whole run, 6 minutes on
8 cores.

Extracted core
--------------

Magic's extraction of spacp_cp holds 233 devices where the schematic holds 72, because the
common-centroid mirrors and the interleaved input pairs are drawn finger by finger, and a run on it took
about 2.5 times as long as on the schematic. The macro's configuration simulates the extraction with
the fingers of each device merged into one instance (``layout/merge_fingers.py``), which costs what the
schematic costs: a 1.2 us piece of the lock run at tt took 798 s against 824 s, and the mismatch bench 71
against 67 s at tt.
