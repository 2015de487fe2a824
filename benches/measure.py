"""Edge, lock, charge and ripple figures from ngspice wrdata files."""

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path, signals):
    """Time and one array per signal from a wrdata file, which holds a time column before every signal."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} is garbled: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * signals:
        raise MeasureError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows, not {2 * signals} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not a number")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, [data[:, 2 * index + 1] for index in range(signals)]


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, interpolated linearly between points."""
    above = value >= level
    if rising:
        found = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        found = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[found], value[found + 1]
    t0, t1 = time[found], time[found + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def edge_differences(ref_edges, fb_edges, period):
    """fb minus ref for each ref edge that has an fb edge within half a period."""
    if len(ref_edges) == 0 or len(fb_edges) == 0:
        raise MeasureError("no edges to compare")
    nearest = np.searchsorted(fb_edges, ref_edges)
    differences = []
    for edge, index in zip(ref_edges, nearest):
        choices = [fb_edges[i] - edge for i in (index - 1, index) if 0 <= i < len(fb_edges)]
        best = min(choices, key=abs)
        if abs(best) < period / 2:
            differences.append(best)
    return np.array(differences)


def lock_figures(time, ref, fb, vctrl, period, level, vlock, cycles=100):
    """Figures of lock over the last cycles of a run.

    Locked means the ref to fb edge difference spreads by at most 5 ps and drifts by at most 2 ps between the
    two halves of the window, with vctrl's mean within 5 mV of vlock.
    """
    start = time[-1] - cycles * period
    if start <= time[0]:
        raise MeasureError(f"the run is shorter than {cycles} cycles")
    ref_edges = crossings(time, ref, level)
    fb_edges = crossings(time, fb, level)
    ref_edges = ref_edges[(ref_edges >= start) & (ref_edges <= time[-1] - period / 2)]
    differences = edge_differences(ref_edges, fb_edges, period)
    if len(differences) < cycles - 2:
        raise MeasureError(f"only {len(differences)} edge pairs in the last {cycles} cycles")
    half = len(differences) // 2
    window = time >= start
    mean_vctrl = np.trapezoid(vctrl[window], time[window]) / (time[window][-1] - time[window][0])
    spread = differences.max() - differences.min()
    drift = abs(differences[half:].mean() - differences[:half].mean())
    error = mean_vctrl - vlock
    locked = spread <= 5e-12 and drift <= 2e-12 and abs(error) <= 5e-3
    return {
        "locked": int(locked),
        "phase_offset_ps": differences.mean() * 1e12,
        "edge_spread_ps": spread * 1e12,
        "edge_drift_ps": drift * 1e12,
        "vctrl_mean": mean_vctrl,
        "vctrl_error_mv": error * 1e3,
    }


def lock_time(time, ref, fb, vctrl, period, level, vlock, cycles=100, step_cycles=10):
    """End of the first window of the given cycles from which every later window, stepped by step_cycles,
    meets lock_figures' criterion. None where the last window is not locked."""
    ends = time[-1] - step_cycles * period * np.arange(int((time[-1] - time[0]) / (step_cycles * period)))
    found = None
    for end in ends:
        if end - cycles * period <= time[0]:
            break
        inside = time <= end
        try:
            locked = lock_figures(time[inside], ref[inside], fb[inside], vctrl[inside], period, level, vlock, cycles)["locked"]
        except MeasureError:
            break
        if not locked:
            break
        found = end
    return found


def lock_held(time, ref, fb, vctrl, period, level, vlock, hold, cycles=100):
    """True once lock_time's window ended at least hold before the last point, so a run may stop there."""
    if hold <= 0:
        raise MeasureError(f"hold of {hold} s is not a time to wait")
    if time[-1] - time[0] <= cycles * period:
        return False
    found = lock_time(time, ref, fb, vctrl, period, level, vlock, cycles)
    return found is not None and time[-1] - found >= hold


def detrended_peak_to_peak(time, value, start):
    """Peak to peak of value after start, once a straight line fitted to it is taken away."""
    window = time >= start
    if window.sum() < 3:
        raise MeasureError("too few points after the start of the window")
    t, v = time[window], value[window]
    slope, offset = np.polyfit(t - t[0], v, 1)
    rest = v - (offset + slope * (t - t[0]))
    return rest.max() - rest.min(), slope


def fundamental(time, value, frequency, start):
    """Amplitude and phase of the component of value at frequency, over the whole periods from start.

    An offset and a straight line are fitted together with the cosine and sine, so that a drift does not leak
    into the amplitude. The samples may be spaced unevenly. The phase is that of a cosine starting at start.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or len(time) < 2 or not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("the waveform is empty, misshapen or holds a value that is not a number")
    if frequency <= 0 or start < time[0]:
        raise MeasureError(f"no window at {frequency:g} Hz from {start:g} s")
    periods = int(np.floor((time[-1] - start) * frequency + 1e-6))
    if periods < 1:
        raise MeasureError(f"the waveform holds no whole period after {start:g} s")
    stop = start + periods / frequency
    inside = (time > start) & (time < stop)
    if inside.sum() < 8 * periods:
        raise MeasureError(f"{inside.sum()} samples are too few for {periods} periods")
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, value)
    x = t - start
    angle = 2 * math.pi * frequency * x
    basis = np.array([np.ones_like(x), x, np.cos(angle), np.sin(angle)])
    gram = np.array([[np.trapezoid(a * b, t) for b in basis] for a in basis])
    projections = np.array([np.trapezoid(a * v, t) for a in basis])
    _, _, cosine, sine = np.linalg.solve(gram, projections)
    return math.hypot(cosine, sine), math.atan2(-sine, cosine)


def charge(time, current, start, stop):
    """Charge of current between start and stop, with the ends interpolated."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.interp(t, time, current)
    return np.trapezoid(i, t)


def slope_error_pct(phases, charges, icp):
    """Worst deviation, in percent of icp, of the slope between neighbouring points of charge against phase."""
    order = np.argsort(phases)
    p, q = np.asarray(phases, float)[order], np.asarray(charges, float)[order]
    if len(p) < 2 or np.any(np.diff(p) == 0):
        raise MeasureError("the slope needs two or more distinct phase errors")
    slopes = np.diff(q) / np.diff(p)
    errors = 100 * (slopes - icp) / icp
    worst = int(np.argmax(np.abs(errors)))
    return abs(errors[worst]), (p[worst], p[worst + 1]), slopes


def spur_dbc(ripple_amplitude, kvco, fref):
    """Reference spur from the amplitude of the ripple's fundamental, narrowband FM."""
    if ripple_amplitude <= 0:
        raise MeasureError("the ripple amplitude must be positive")
    return 20 * math.log10(kvco * ripple_amplitude / (2 * fref))
