#!/usr/bin/env python3
"""Control ripple at lock: null-charge search on settled runs, then a 100-cycle run at the null."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, detrended_peak_to_peak, fundamental  # noqa: E402
from pump_runs import FIRST_EDGE, FREF, PERIOD, cycle_charges  # noqa: E402

ICP = 100e-6
SEARCH_CYCLES = 16
SEARCH_AVERAGED = 4
SEARCH_STEPS = 4
FINAL_CYCLES = 100
WINDOW_CYCLES = 20
TOLERANCE = 0.05e-15
# a search left further than this from the null measures the ripple of a ramp, not of lock
CONVERGED = 0.5e-15


def null_phase(net_charge, icp=ICP, steps=SEARCH_STEPS, tolerance=TOLERANCE):
    """Phase error whose net charge per cycle is zero.

    The first step takes the pump's slope as Icp, and later ones are secant steps. Returns the best
    point found as (phase, charge).
    """
    points = [(0.0, net_charge(0.0))]
    if abs(points[0][1]) >= tolerance:
        first = -points[0][1] / icp
        points.append((first, net_charge(first)))
    while len(points) < steps and abs(points[-1][1]) >= tolerance:
        (p0, q0), (p1, q1) = points[-2], points[-1]
        if q1 == q0:
            raise MeasureError("the net charge does not move with phase error")
        phase = p1 - q1 * (p1 - p0) / (q1 - q0)
        points.append((phase, net_charge(phase)))
    best = min(points, key=lambda point: abs(point[1]))
    if abs(best[1]) > CONVERGED:
        raise MeasureError(f"the null search ended {best[1] * 1e15:.3g} fC a cycle from zero")
    return best


def search_charge(folder, vdda, vddd, vctrl):
    """Net charge per cycle at a phase error, from runs long enough for the bias and dump to settle."""
    runs = []

    def net_charge(phase):
        charges, *_ = cycle_charges(folder, f"search{len(runs)}", vdda, vddd, vctrl, phase, SEARCH_CYCLES)
        runs.append(phase)
        return charges[-SEARCH_AVERAGED:].mean()

    return net_charge


def window_figures(time, volts, cycles=FINAL_CYCLES, window=WINDOW_CYCLES):
    """Peak to peak, drift and fundamental amplitude of vctrl from the middle of the last window cycles to the run's end."""
    start = FIRST_EDGE + (cycles + 0.5 - window) * PERIOD
    ripple, drift = detrended_peak_to_peak(time, volts, start)
    amplitude, _ = fundamental(time, volts, FREF, start)
    return ripple, drift, amplitude


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdda = float(os.environ["SIGNOFF_VDD"])
        vddd = float(os.environ.get("SIGNOFF_VDDD", vdda))
        vctrl = float(os.environ["SIGNOFF_VCTRL"])
        phase, residual = null_phase(search_charge(folder, vdda, vddd, vctrl))
        charges, time, volts, dump = cycle_charges(folder, "final", vdda, vddd, vctrl, phase, FINAL_CYCLES)
        ripple, drift, amplitude = window_figures(time, volts)
    except (KeyError, ValueError, MeasureError) as error:
        sys.exit(f"ripple: {error}")
    print(f"null_phase_ps = {phase * 1e12:.4g}")
    print(f"search_residual_fc = {residual * 1e15:.4g}")
    print(f"final_charge_fc = {charges[-WINDOW_CYCLES:].mean() * 1e15:.4g}")
    print(f"drift_mv_per_us = {drift * 1e-3:.4g}")
    print(f"fundamental_uv = {amplitude * 1e6:.4g}")
    print(f"ripple_mv = {ripple * 1e3:.4g}")


if __name__ == "__main__":
    main()
