#!/usr/bin/env python3
"""Control ripple at lock: null-charge search on short runs, then a long run at the null."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, detrended_peak_to_peak  # noqa: E402
from pump_runs import FIRST_EDGE, PERIOD, cycle_charges  # noqa: E402

SEARCH_CYCLES = 10
SEARCH_STEPS = 6
FINAL_CYCLES = 100
WINDOW_CYCLES = 20
TOLERANCE = 0.05e-15


def net_charge(folder, step, vdda, vddd, vctrl, phase):
    charges, *_ = cycle_charges(folder, f"search{step}", vdda, vddd, vctrl, phase, SEARCH_CYCLES)
    return charges[-SEARCH_CYCLES // 2:].mean()


def null_phase(folder, vdda, vddd, vctrl):
    """Secant search for the phase error whose net charge per cycle is zero."""
    points = [(0.0, net_charge(folder, 0, vdda, vddd, vctrl, 0.0))]
    points.append((20e-12, net_charge(folder, 1, vdda, vddd, vctrl, 20e-12)))
    for step in range(2, SEARCH_STEPS):
        (p0, q0), (p1, q1) = points[-2], points[-1]
        if abs(q1) < TOLERANCE:
            break
        if q1 == q0:
            raise MeasureError("the net charge does not move with phase error")
        phase = p1 - q1 * (p1 - p0) / (q1 - q0)
        points.append((phase, net_charge(folder, step, vdda, vddd, vctrl, phase)))
    return min(points, key=lambda point: abs(point[1]))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdda = float(os.environ["SIGNOFF_VDD"])
        vddd = float(os.environ.get("SIGNOFF_VDDD", vdda))
        vctrl = float(os.environ["SIGNOFF_VCTRL"])
        phase, residual = null_phase(folder, vdda, vddd, vctrl)
        charges, time, volts, dump = cycle_charges(folder, "final", vdda, vddd, vctrl, phase, FINAL_CYCLES)
        start = FIRST_EDGE + (FINAL_CYCLES + 0.5 - WINDOW_CYCLES) * PERIOD
        ripple, drift = detrended_peak_to_peak(time, volts, start)
    except (KeyError, ValueError, MeasureError) as error:
        sys.exit(f"ripple: {error}")
    print(f"null_phase_ps = {phase * 1e12:.4g}")
    print(f"search_residual_fc = {residual * 1e15:.4g}")
    print(f"final_charge_fc = {charges[-WINDOW_CYCLES:].mean() * 1e15:.4g}")
    print(f"drift_mv_per_us = {drift * 1e-3:.4g}")
    print(f"ripple_mv = {ripple * 1e3:.4g}")


if __name__ == "__main__":
    main()
