Run times
=========

Every figure here is wall time on the 8-core machine that runs CI, with one ngspice thread a run. The
table of each bench's minutes is written by ``tools/run_times.py`` from the run folders of a whole run.

Whole CI run
------------

The whole run of commit 7004e72 (``.ci/run`` in a fresh clone with an empty HOME, nothing else on the
machine, ``/usr/bin/time -v``) took 69.5 minutes from start to exit and 483 CPU minutes, and ended in
SIGNOFF PASS for both configurations: the macro's spec check 60.4 minutes (3622 s), its faults 5.4
minutes (325 s), the rest about 3.7 minutes. Every figure that its benches printed equals that of the run
of 45f94ff below, digit for digit (the logs' ``name = value`` lines compared, ``cpu_minutes`` left out).
Its only change in the benches is the model bench's four core runs at a time: the sink mirror fault's
reruns took 2.1 minutes at most each, where they took 7.3. Its spec check ran 13 minutes faster than that
of 45f94ff on the same runs, and summed 453 minutes of one core over its run folders against 540: the
same work ran faster on this machine that time, as two whole runs of one design did before (below).
Minutes of each bench over its run folders, from ``tools/run_times.py``:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes, summed
     - Longest run, minutes
   * - lock
     - 5
     - 172.8
     - 36.2
   * - slope
     - 15
     - 85.9
     - 6.8
   * - wake
     - 5
     - 69.2
     - 14.8
   * - ripple
     - 15
     - 65.5
     - 5.7
   * - model (four core runs at a time, so not one core's minutes)
     - 5
     - 18.3
     - 3.9
   * - range
     - 5
     - 10.6
     - 2.6
   * - mismatch
     - 150
     - 9.6
     - 0.1
   * - dump_lead
     - 1
     - 7.0
     - 7.0
   * - pdown
     - 2
     - 6.3
     - 3.9
   * - slope_drawn
     - 1
     - 6.0
     - 6.0
   * - seq_flow
     - 1
     - 1.1
     - 1.1
   * - seq_bench
     - 1
     - 0.4
     - 0.4
   * - bufpm
     - 15
     - 0.3
     - 0.0
   * - seq_reset
     - 1
     - 0.0
     - 0.0

The whole run of commit 45f94ff (``.ci/run`` in a fresh clone with an empty HOME, nothing else on the
machine, ``/usr/bin/time -v``) took 96.5 minutes from start to exit and 576 CPU minutes, and ended in
SIGNOFF PASS for both configurations. The build, the unit tests and the drawn core's own configuration
took about 3 minutes, the macro's spec check 73.2 minutes (4393 s) and its faults 20.3 minutes (1219 s).
The spec check is bound by the cores: its runs summed 540 minutes of one core, 67.5 minutes on 8 cores,
while its longest run, a lock run, took 41.2 minutes. Minutes of one core for each bench, from
``tools/run_times.py`` over the run's folders (``build/signoff/spacp/spec``):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes, summed
     - Longest run, minutes
   * - lock
     - 5
     - 195.0
     - 41.2
   * - slope
     - 15
     - 111.5
     - 8.8
   * - ripple
     - 15
     - 82.8
     - 7.4
   * - wake
     - 5
     - 67.6
     - 14.3
   * - model
     - 5
     - 34.0
     - 7.8
   * - range
     - 5
     - 15.4
     - 3.5
   * - dump_lead
     - 1
     - 9.2
     - 9.2
   * - mismatch
     - 150
     - 8.5
     - 0.1
   * - slope_drawn
     - 1
     - 8.0
     - 8.0
   * - pdown
     - 2
     - 6.0
     - 3.3
   * - seq_flow
     - 1
     - 1.6
     - 1.6
   * - bufpm
     - 15
     - 0.4
     - 0.0
   * - seq_bench
     - 1
     - 0.4
     - 0.4
   * - seq_reset
     - 1
     - 0.0
     - 0.0
   * - all
     - 222
     - 540.4
     -

Of the faults, the buffer compensation fault (``make layout extracted`` on its copy, then bufpm at every
corner) and the sequencer steps fault (seq_bench) ended within 26 s. The sink mirror fault reran the
model bench at five corners, two at a time as signoff runs a fault's rows, in 7.1 to 7.3 CPU minutes each
(34.7 in all), so the phase took 20 minutes on a machine with six cores idle. The model bench now runs
its core runs four at a time (see Model bench below), which at tt gave the same figures in 2.2 minutes of
wall time instead of about 7.

The run of ec0aba7, before the model, the sequencer's bench and flow and the tight lock spans, took 83.2
minutes and 591 CPU minutes; that of eb21f76 77.5 minutes and 558 CPU minutes, with the same figures:
two whole runs of the same design differed by 5.7 minutes on this machine. The project's CI, on its own
machine, ran commit a2f49a9 into its faults phase in about 62 minutes (3727 s to its failure there, see
the design notes, "Two layout builds at once"), where this machine took 76 minutes to the same point of
45f94ff.

signoff starts the runs in the order of the rows of the locked limits, so the lock runs start first and
the other benches share the cores that they leave. A 2-core machine can't run the whole sign-off within
CI's 120 minutes.

Sequencer flow
--------------

The seq_flow bench runs the stock OpenROAD flow up to its final report, without the GDS, with two
threads for detailed routing. At commit 483c800, ``signoff sim signoff/spacp.toml seq_flow`` took 69 s
of wall time and 1.5 CPU minutes on an otherwise shared machine, and the two equivalence proofs took under
a second each.

Lock bench
----------

The lock bench's VCO and divider run freely from t = 0, so fb meets the detector at release with
whatever phase the wake left, 2.35 ns late at tt. The loop pulls in within about 1 us of release. The
run then has two parts:

- The coarse part runs at reltol 1e-3. From 1 us on, every 0.1 us, the deck asks ``lock_post.py
  --near`` whether the last 50 cycles' edge differences lie within 20 ps of each other with vctrl
  within 5 mV of its target. It ends there, or at 4.3 us at the latest.
- The tight part starts at the next ref edge. Each pump pulse, from 0.5 ns before to 1.9 ns after each
  ref edge, runs with trapezoidal steps at reltol 1e-4 and trtol 1, and the rest of each cycle as in
  the coarse part. Every 10 cycles the deck asks ``lock_post.py --held`` whether the lock criterion has
  been met on the tight part alone and held for 0.25 us past the end of its first locked 100-cycle
  window.

``lock_post.py`` judges the last 100 cycles and finds the lock time within the tight part only, and it
fails the run if those cycles reach back into the coarse part, or if a lock lies more than 0.25 ns
from zero, where the spans would no longer hold the whole pulse. 5.5 us stays as the cap. Each stop
adds a breakpoint, so a stopped run is not identical to an uninterrupted one, and a resume after a
failed step would start the run again from zero, so the deck quits where its data end short of a stop
and the bench fails.

Tolerance of the pump pulses
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At reltol 1e-3 the lock settled at false equilibria (see the design notes). The settings below were run
on the core at a fixed phase error near the null, with ``benches/tolerance.py`` (``signoff sim
benches/tolerance.toml tolerance --corner ss_cold --at vctrl=0.4 --at phase=28``, and the same at tt
with ``--at vctrl=0.6 --at phase=17``, commit 678408d). Each run takes 20 cycles at the lock deck's
reltol 1e-3 and 100 ps step cap, with the setting in the spans about the last 12 ref edges. The error is
the mean charge of the last 8 cycles less that of a run at reltol 1e-6 throughout, which read +0.309 fC
a cycle at ss_cold and -0.073 fC at tt. The filter's own charge (vctrl and vc1 on their nominal
capacitors) gave errors within 0.05 fC of these for every setting under 0.05 fC. The cost is the run's
Newton iterations, since they set the lock run's time. The run at 1e-6 throughout took 81579 iterations
at ss_cold and 76123 at tt.

.. list-table::
   :header-rows: 1

   * - Setting in the spans
     - Error at ss_cold, fC
     - Error at tt, fC
     - Iterations at ss_cold
     - Iterations at tt
   * - none, reltol 1e-3 throughout
     - +0.926
     - +0.289
     - 10819
     - 10833
   * - reltol 1e-6
     - +0.026
     - +0.021
     - 37457
     - 35157
   * - reltol 1e-5
     - -0.038
     - +0.015
     - 23385
     - 23554
   * - reltol 3e-5
     - -0.127
     - +0.032
     - 18711
     - 18540
   * - reltol 1e-4
     - -0.375
     - +0.062
     - 14934
     - 14607
   * - reltol 1e-4, trtol 1
     - -0.040
     - +0.028
     - 21363
     - 20526
   * - trtol 0.07
     - -0.039
     - +0.014
     - 21451
     - 21535
   * - chgtol 1e-16
     - -0.075
     - +0.081
     - 18147
     - 18093
   * - reltol 1e-4, trapezoidal
     - -0.287
     - +0.024
     - 12775
     - 12677
   * - reltol 1e-5, trapezoidal
     - -0.014
     - +0.037
     - 19668
     - 19520
   * - reltol 1e-4, trtol 1, trapezoidal
     - -0.010
     - +0.029
     - 17907
     - 17698
   * - reltol 1e-5, with a step cap of 1 ns throughout
     - -0.035
     - +0.005
     - 22429
     - 22065

The error comes from the step sizes within the pulses and not from Newton's tolerance: trtol 1 at reltol
1e-4, and trtol 0.07 at reltol 1e-3, read as reltol 1e-5 does. The deck takes trapezoidal steps at reltol
1e-4 and trtol 1, the cheapest setting under 0.05 fC at both corners. A pulse then costs about twice the
iterations of a pulse at 1e-3. A 1 ns step cap made the core cheaper, but with it the lock run at tt
stopped 0.33 us into the run with "timestep too small" at the bias source's node, so the deck keeps its
100 ps cap.

In closed loop the setting agrees with a tighter one. At tt the lock run with reltol 1e-5 and
trapezoidal steps in the spans (a hand run of commit 9653b6f's deck with the spans' option line
changed) locked at 19.088 ps with lock shown at 3.369 us, and the deck as committed at 19.105 ps, also at
3.369 us.

Run times
~~~~~~~~~

Each run below was the only lock run on the 8-core machine, with none to three simulations of other
workers beside it, and each held one core for its whole time (CPU time equal to wall time within 1%).

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Stopped at
     - Lock shown at
     - Phase offset
     - Minutes
   * - commit 67bb4d6, reltol 1e-3 throughout
     - tt
     - 5.0 us
     - 4.68 us
     - +15.4 ps
     - 29.9
   * - commit 67bb4d6, reltol 1e-3 throughout
     - ss_cold
     - 3.2 us
     - 2.88 us
     - +46.0 ps
     - 17.7
   * - commit 9653b6f, tight part from 1.90 us
     - tt
     - 3.63 us
     - 3.37 us
     - +19.1 ps
     - 31.4
   * - commit 9653b6f, tight part from 2.40 us
     - ss_cold
     - 3.93 us
     - 3.68 us
     - +32.5 ps
     - 34.6

(``signoff sim signoff/spacp.toml lock --corner tt`` and the same at ss_cold.) A tight cycle takes about
1.9 times as long as a coarse one. At tt the run is about as long as before, because the coarse part now
ends near lock at 1.9 us where the old run waited until 5.0 us for its wandering offset to hold still.
At ss_cold it takes twice as long. The old run stopped at its false equilibrium of +46 ps, while the
tight part has to follow the loop from there towards the null, and the last picoseconds settle with a
time constant of about 0.6 us before a 100-cycle window and its hold fit (+40.7 ps at 2.5 us, +36.2 ps
at 3.0 us, +31.7 ps at 3.8 us). That tail is the loop's own, so it takes as long at any tolerance, and
only its cost per cycle can change.

The five corners together (``signoff sim signoff/spacp.toml lock --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot -j 3``, commit 9653b6f), three at a time beside other workers' runs,
took 63 minutes from start to end and 160 minutes of one core. Every corner locked, with the figures of
the runs above where they overlap:

.. list-table::
   :header-rows: 1

   * - Corner
     - Tight part from
     - Stopped at
     - Lock shown at
     - Phase offset
     - vctrl error
     - Minutes
   * - tt
     - 1.90 us
     - 3.63 us
     - 3.37 us
     - +19.1 ps
     - -0.07 mV
     - 33.7
   * - ss_cold
     - 2.40 us
     - 3.93 us
     - 3.68 us
     - +32.5 ps
     - +0.08 mV
     - 33.6
   * - ss_hot
     - 2.30 us
     - 3.84 us
     - 3.58 us
     - +17.7 ps
     - +0.08 mV
     - 30.2
   * - ff_cold
     - 2.00 us
     - 3.34 us
     - 3.09 us
     - +23.2 ps
     - -0.04 mV
     - 32.3
   * - ff_hot
     - 1.90 us
     - 3.37 us
     - 3.11 us
     - +6.4 ps
     - -0.05 mV
     - 29.6

The active power at tt read 0.702 mW, against 0.703 mW at reltol 1e-3 throughout.

A profile of the first 1.2 us at tt (``rusage all``, an earlier design) put 735 of 804 s in device
evaluation, at 4.0 Newton iterations a point. The sequencer holds 434 of the macro's 664 transistors
(352 in its eleven kit flip-flops), so it costs about 60% of every lock run although its clock is gated
off after release. A step cap of 1 ns on that piece was only 7% faster, and moved vctrl by 3 mV at the
end of the pull-in.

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
vctrl points, on the merged extraction. It runs four of them at a time, each in an ngspice of one thread
(``CORE_JOBS``), because a planted fault reruns the bench two corners at a time with most of the cores
idle; ``signoff sim signoff/spacp.toml model --corner tt`` then printed the figures of the whole run of
45f94ff digit for digit in 2.2 minutes of wall time and 6.4 CPU minutes. Each runs 5 cycles and averages the last 3, with the time step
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
