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

The run was cut as follows, keeping every corner: the control block ends with ``quit``, the deck sets
reltol 1e-3 and the KLU solver, and the run lasts 3.4 us in place of 4.5 us. A linear model of the loop,
started 25 MHz low with the phase that the sequencer's 307 ns of wake-up leaves, settles to 1.8 ps of phase
error 2 us after release and 0.13 ps 3 us after it, so the last 100 cycles of a 3.4 us run fall well after
settling. The sequencer was not cut further, because its 26 cells already hold the fewest flip-flops that
count 48 cycles with a synchroniser and a falling-edge release.

LOCK_TIMING

CI
--

CI_TIMING
