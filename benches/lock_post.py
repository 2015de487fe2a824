#!/usr/bin/env python3
"""Lock figures of the lock bench, from the edges and vctrl that the deck wrote."""

import os
import re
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

# near lock, where the deck tightens the pulses: the last 50 cycles within 20 ps, vctrl within 5 mV
NEAR_CYCLES = 50
NEAR_SPREAD = 20e-12
NEAR_VCTRL = 5e-3

# The deck's tight spans reach from 0.5 ns before to 1.9 ns after each ref edge, which holds the whole
# pump pulse only while fb is within about 0.3 ns of ref.
SPANNED = 0.25e-9


def lock_voltage(vdda):
    return RATIO * vdda + START_OFFSET_HZ / KVCO


def tight_start(path):
    """Start of the tight part, from the line 'tight_from = T' that the deck printed."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    found = re.fullmatch(r"\s*tight_from\s*=\s*(\S+)\s*", path.read_text())
    if not found:
        raise MeasureError(f"{path} does not hold one tight_from line")
    try:
        return float(found.group(1))
    except ValueError:
        raise MeasureError(f"{path}: {found.group(1)} is not a time") from None


def tight_part(time, signals, start):
    """The samples from start on."""
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"the tight part's start of {start:g} s lies outside the run")
    kept = time >= start
    return time[kept], [signal[kept] for signal in signals]


# The deck calls these while it runs and acts once they print 1. Anything else they print voids the run.
def near(arguments):
    if len(arguments) != 3:
        sys.exit("lock_post: --near needs FILE VDD VDDD")
    try:
        vdda, vddd = float(arguments[1]), float(arguments[2])
        time, (ref, fb, vctrl) = read_wrdata(arguments[0], 3)
        if time[-1] - time[0] <= NEAR_CYCLES / FREF:
            print(0)
            return
        figures = lock_figures(time, ref, fb, vctrl, 1 / FREF, vddd / 2, lock_voltage(vdda), NEAR_CYCLES)
    except (ValueError, MeasureError) as error:
        sys.exit(f"lock_post: {error}")
    print(int(figures["edge_spread_ps"] <= NEAR_SPREAD * 1e12 and abs(figures["vctrl_error_mv"]) <= NEAR_VCTRL * 1e3))


def held(arguments):
    if len(arguments) != 4:
        sys.exit("lock_post: --held needs FILE TIGHT VDD VDDD")
    try:
        vdda, vddd = float(arguments[2]), float(arguments[3])
        time, signals = read_wrdata(arguments[0], 3)
        time, (ref, fb, vctrl) = tight_part(time, signals, tight_start(arguments[1]))
        done = lock_held(time, ref, fb, vctrl, 1 / FREF, vddd / 2, lock_voltage(vdda), HOLD)
    except (ValueError, MeasureError) as error:
        sys.exit(f"lock_post: {error}")
    print(int(done))


def main():
    if sys.argv[1:2] == ["--near"]:
        near(sys.argv[2:])
        return
    if sys.argv[1:2] == ["--held"]:
        held(sys.argv[2:])
        return
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdda = float(os.environ["SIGNOFF_VDD"])
        vddd = float(os.environ.get("SIGNOFF_VDDD", vdda))
        time, signals = read_wrdata(folder / "lock.txt", 3)
        start = tight_start(folder / "lock_tight.txt")
        time, (ref, fb, vctrl) = tight_part(time, signals, start)
        vlock = lock_voltage(vdda)
        figures = lock_figures(time, ref, fb, vctrl, 1 / FREF, vddd / 2, vlock)
        if figures["locked"] and abs(figures["phase_offset_ps"]) > SPANNED * 1e12:
            raise MeasureError(f"a lock at {figures['phase_offset_ps']:.4g} ps puts the pulses outside the tight spans")
        locked_from = lock_time(time, ref, fb, vctrl, 1 / FREF, vddd / 2, vlock)
    except (KeyError, ValueError, MeasureError) as error:
        sys.exit(f"lock_post: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"vctrl_target = {vlock:.6g}")
    print(f"tight_from_us = {start * 1e6:.4g}")
    # the end of the first 100-cycle window that shows lock, counted from the start of the run
    if locked_from is not None:
        print(f"lock_shown_us = {locked_from * 1e6:.4g}")


if __name__ == "__main__":
    main()
