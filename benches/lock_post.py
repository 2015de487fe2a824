#!/usr/bin/env python3
"""Lock figures of the lock bench, from the edges and vctrl that the deck wrote."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, lock_figures, lock_held, lock_time, read_wrdata  # noqa: E402

FREF = 156.25e6
KVCO = 500e6
RATIO = 0.458
START_OFFSET_HZ = 25e6

# lock must hold this long past the end of its first window before the deck stops the run
HOLD = 0.25e-6


def lock_voltage(vdda):
    return RATIO * vdda + START_OFFSET_HZ / KVCO


# The deck calls this while it runs and stops once it prints 1. Anything else it prints voids the run.
def held(arguments):
    if len(arguments) != 3:
        sys.exit("lock_post: --held needs FILE VDD VDDD")
    try:
        vdda, vddd = float(arguments[1]), float(arguments[2])
        time, (ref, fb, vctrl) = read_wrdata(arguments[0], 3)
        done = lock_held(time, ref, fb, vctrl, 1 / FREF, vddd / 2, lock_voltage(vdda), HOLD)
    except (ValueError, MeasureError) as error:
        sys.exit(f"lock_post: {error}")
    print(int(done))


def main():
    if sys.argv[1:2] == ["--held"]:
        held(sys.argv[2:])
        return
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdda = float(os.environ["SIGNOFF_VDD"])
        vddd = float(os.environ.get("SIGNOFF_VDDD", vdda))
        time, (ref, fb, vctrl) = read_wrdata(folder / "lock.txt", 3)
        vlock = lock_voltage(vdda)
        figures = lock_figures(time, ref, fb, vctrl, 1 / FREF, vddd / 2, vlock)
        locked_from = lock_time(time, ref, fb, vctrl, 1 / FREF, vddd / 2, vlock)
    except (KeyError, ValueError, MeasureError) as error:
        sys.exit(f"lock_post: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    # the end of the first 100-cycle window that shows lock, counted from the start of the run
    if locked_from is not None:
        print(f"lock_shown_us = {locked_from * 1e6:.4g}")


if __name__ == "__main__":
    main()
