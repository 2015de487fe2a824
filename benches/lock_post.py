#!/usr/bin/env python3
"""Lock figures of the lock bench, from the edges and vctrl that the deck wrote."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, lock_figures, lock_time, read_wrdata  # noqa: E402

FREF = 156.25e6
KVCO = 500e6
RATIO = 0.458
START_OFFSET_HZ = 25e6


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdda = float(os.environ["SIGNOFF_VDD"])
        vddd = float(os.environ.get("SIGNOFF_VDDD", vdda))
        time, (ref, fb, vctrl) = read_wrdata(folder / "lock.txt", 3)
        vlock = RATIO * vdda + START_OFFSET_HZ / KVCO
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
