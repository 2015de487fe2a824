#!/usr/bin/env python3
"""Charge per cycle against phase error, and the worst deviation of its slope from Icp."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, slope_error_pct  # noqa: E402
from pump_runs import cycle_charges  # noqa: E402

ICP = 100e-6
PHASES_PS = [-500, -250, -100, -10, 0, 10, 100, 250, 500]
SPLIT_PHASES_PS = [-10, 10]
CYCLES = 6
AVERAGED = 4
SUPPLY_RANGE = (1.08, 1.32)


def charges_at(folder, tag, vdda, vddd, vctrl, phases):
    found = []
    for phase in phases:
        charges, *_ = cycle_charges(folder, f"{tag}{phase:+d}", vdda, vddd, vctrl, phase * 1e-12, CYCLES)
        found.append(charges[-AVERAGED:].mean())
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdda = float(os.environ["SIGNOFF_VDD"])
        vddd = float(os.environ.get("SIGNOFF_VDDD", vdda))
        vctrl = float(os.environ["SIGNOFF_VCTRL"])
        charges = charges_at(folder, "phase", vdda, vddd, vctrl, PHASES_PS)
        error, segment, _ = slope_error_pct([p * 1e-12 for p in PHASES_PS], charges, ICP)
        other = SUPPLY_RANGE[0] if abs(vddd - SUPPLY_RANGE[1]) < abs(vddd - SUPPLY_RANGE[0]) else SUPPLY_RANGE[1]
        split = charges_at(folder, "split", vdda, other, vctrl, SPLIT_PHASES_PS)
        split_error, *_ = slope_error_pct([p * 1e-12 for p in SPLIT_PHASES_PS], split, ICP)
    except (KeyError, ValueError, MeasureError) as error:
        sys.exit(f"slope: {error}")
    for phase, value in zip(PHASES_PS, charges):
        print(f"charge_{'m' if phase < 0 else 'p'}{abs(phase)}ps_fc = {value * 1e15:.5g}")
    print(f"worst_segment_ps = {segment[0] * 1e12:.4g}")
    print(f"split_supply_vddd = {other:.3g}")
    print(f"split_slope_error_pct = {split_error:.4g}")
    print(f"slope_error_pct = {max(error, split_error):.4g}")


if __name__ == "__main__":
    main()
