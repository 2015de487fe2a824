Run times
=========

Every figure here is wall time on the 8-core machine that runs CI, with one ngspice thread a run.

Lock bench
----------

The first lock run at tt simulated 4.5 us of the whole macro with reltol 1e-4 and had not finished when
the bench's 40 minutes ran out. A 40 ns piece of that run, profiled on its own, showed three causes:

* ngspice's batch mode ran the transient twice, once for the ``.tran`` line and once more after the control
  block, which did not end with ``quit``;
* reltol 1e-4 took 1106 time points in 40 ns of power-down where reltol 1e-3 takes 607;
* the sequencer's 11 kit flip-flops (about 410 transistors) are two thirds of the cost of each Newton
  iteration, which is about 7 ms with them and 2.4 ms without.

The run was cut as follows, keeping every corner: the control block ends with ``quit``, and the deck sets
reltol 1e-3 and the KLU solver. The sequencer was not cut, because its 26 cells already hold about the
fewest flip-flops that count 48 cycles behind a synchroniser with a falling-edge release.

The runs that followed, each of the lock bench alone at tt:

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
     - Outcome
   * - 4.5 us, reltol 1e-4, analysis run twice
     - over 40 min
     - stopped by the bench's time limit
   * - 3.4 us, reltol 1e-3, KLU
     - 34.5 min
     - not locked: edge spread 5.6 ps in the last 100 cycles
   * - 4.5 us, reltol 1e-3, KLU
     - 41.6 min
     - locked, spread 2.6 ps, drift 0.4 ps

The 3.4 us run missed because the loop was still creeping from -35 to -30 ps of edge difference in its
last 100 cycles. The bench VCO had run far off frequency while vctrl sat at its power-down value, so fb
lagged ref by 2.4 ns at release. The bench divider's phase deviation is now held at zero until ready
rises, so fb runs in phase with ref until release and then starts 25 MHz low, and the loop settles within about 2 us of release (see ``doc/lock_tt.png``).
With that, the bench is back to 3.4 us.

In the whole CI run, where the five lock runs share the machine with the other benches, each lock run
took 29 to 33 minutes. That is still over the 15 minutes that the plan aimed at, and the lock bench is
the long pole of CI. The sequencer's flip-flops are the larger part of that cost.

CI
--

Two whole runs of ``.ci/run`` were made, each in a fresh clone with an empty HOME, on the 8-core machine.
The first took 58 minutes and ended in SIGNOFF FAIL, because the lock bench's power measure failed (see
the note on the bias input's power in ``doc/design_notes.rst``). The second, on the fixed bench, took
64 minutes and ended in SIGNOFF OPEN with exit code 0; its first 20 minutes shared the machine with the end
of the first run. In both, the five lock runs took 29 to 33 minutes side by side, and the wake bench's
third case (740 ns of the whole macro) finished last. On a 2-core machine the same run would take roughly
three to four times as long, which is past CI's 120 minutes, so the lock bench's cost is the first thing
to cut in later work.
