import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from measure import (MeasureError, charge, crossings, detrended_peak_to_peak, edge_differences, fundamental,  # noqa: E402
                     lock_held, lock_time, lock_figures, read_wrdata, slope_error_pct, spur_dbc)

PERIOD = 6.4e-9


def square(time, delay, edge=50e-12, high=1.2):
    """A clock with linear edges whose rising crossings of high/2 fall at delay + k * PERIOD."""
    phase = np.mod(time - delay + edge / 2, PERIOD)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - PERIOD / 2) / edge, 0, 1)
    return high * (rising - falling)


def timeline(cycles, step=5e-12):
    return np.arange(0, cycles * PERIOD, step)


def write_columns(path, time, *signals):
    columns = []
    for signal in signals:
        columns += [time, signal]
    np.savetxt(path, np.column_stack(columns))


# edges

def test_rising_and_falling_crossings_are_told_apart():
    time = timeline(3)
    clock = square(time, 1e-9)
    rising = crossings(time, clock, 0.6)
    falling = crossings(time, clock, 0.6, rising=False)
    assert rising[:3] == pytest.approx([1e-9, 1e-9 + PERIOD, 1e-9 + 2 * PERIOD], abs=0.2e-12)
    assert falling[0] == pytest.approx(1e-9 + PERIOD / 2, abs=0.2e-12)


def test_edge_difference_is_fb_minus_ref():
    ref = np.array([1, 2, 3]) * PERIOD
    assert edge_differences(ref, ref + 30e-12, PERIOD) == pytest.approx([30e-12] * 3)
    assert edge_differences(ref, ref - 30e-12, PERIOD) == pytest.approx([-30e-12] * 3)


def test_edge_difference_needs_edges():
    with pytest.raises(MeasureError):
        edge_differences(np.array([]), np.array([1e-9]), PERIOD)


# lock

def lock_case(offsets, vctrl_volts, cycles=120):
    time = timeline(cycles)
    ref = square(time, 1e-9)
    fb = np.zeros_like(time)
    for k, offset in enumerate(offsets):
        start, stop = (k - 0.5) * PERIOD + 1e-9, (k + 0.5) * PERIOD + 1e-9
        inside = (time >= start) & (time < stop)
        fb[inside] = square(time[inside], 1e-9 + offset)
    vctrl = np.full_like(time, vctrl_volts)
    return lock_figures(time, ref, fb, vctrl, PERIOD, 0.6, 0.6)


def test_a_steady_offset_is_locked_and_reported_with_its_sign():
    figures = lock_case([20e-12] * 121, 0.601)
    assert figures["locked"] == 1
    assert figures["phase_offset_ps"] == pytest.approx(20, abs=0.3)
    assert figures["vctrl_error_mv"] == pytest.approx(1, abs=0.01)
    assert lock_case([-20e-12] * 121, 0.6)["phase_offset_ps"] == pytest.approx(-20, abs=0.3)


def test_spread_drift_and_vctrl_each_break_lock():
    jitter = [20e-12 + 4e-12 * (k % 2) - 2e-12 for k in range(121)]
    assert lock_case(jitter, 0.6)["edge_spread_ps"] == pytest.approx(4, abs=0.3)
    assert lock_case(jitter, 0.6)["locked"] == 1
    wide = [20e-12 + 7e-12 * (k % 2) for k in range(121)]
    assert lock_case(wide, 0.6)["locked"] == 0
    ramp = [k * 0.04e-12 for k in range(121)]
    figures = lock_case(ramp, 0.6)
    assert figures["edge_drift_ps"] == pytest.approx(2.0, abs=0.2)
    steps = [0] * 70 + [3e-12] * 51
    assert lock_case(steps, 0.6)["locked"] == 0
    assert lock_case([0] * 121, 0.607)["locked"] == 0
    assert lock_case([0] * 121, 0.593)["locked"] == 0


def test_lock_needs_a_long_enough_run():
    with pytest.raises(MeasureError):
        lock_case([0] * 60, 0.6, cycles=50)


# ripple and charge

def test_detrended_ripple_of_a_sine_on_a_ramp():
    time = np.linspace(0, 200e-9, 20001)
    value = 0.55 + 2e3 * time + 1e-3 * np.sin(2 * math.pi * time / PERIOD)
    ripple, slope = detrended_peak_to_peak(time, value, 200e-9 - 20 * PERIOD)
    assert ripple == pytest.approx(2e-3, rel=0.02)
    assert slope == pytest.approx(2e3, rel=0.01)


@pytest.mark.parametrize("phase", [0.0, 1.0, -2.5])
def test_fundamental_of_a_sine_with_known_amplitude_and_phase(phase):
    time = np.linspace(0, 21 * PERIOD, 21 * 200 + 1)
    value = 0.55 + 500e-6 * np.cos(2 * math.pi * time / PERIOD + phase)
    amplitude, found = fundamental(time, value, 1 / PERIOD, 0.0)
    assert amplitude == pytest.approx(500e-6, rel=1e-3)
    assert math.remainder(found - phase, 2 * math.pi) == pytest.approx(0, abs=2e-3)


def test_fundamental_ignores_an_offset_a_drift_and_a_harmonic_on_uneven_samples():
    rng = np.random.default_rng(3)
    time = np.sort(np.concatenate(([0, 21 * PERIOD], rng.uniform(0, 21 * PERIOD, 6000))))
    value = 0.4 + 3e3 * time + 200e-6 * np.sin(2 * math.pi * time / PERIOD) + 1e-3 * np.cos(4 * math.pi * time / PERIOD)
    amplitude, found = fundamental(time, value, 1 / PERIOD, 0.0)
    assert amplitude == pytest.approx(200e-6, rel=5e-3)
    assert found == pytest.approx(-math.pi / 2, abs=5e-3)


def test_fundamental_of_short_pulses_is_twice_their_area_over_the_period():
    # 2 mV for 100 ps each cycle: 2 * 2e-13 V s / 6.4 ns, times sinc of the width, 62.4 uV
    time = np.arange(0, 20 * PERIOD, 1e-12)
    value = np.where(np.mod(time, PERIOD) < 100e-12, 2e-3, 0.0)
    amplitude, _ = fundamental(time, value, 1 / PERIOD, 0.0)
    width = math.pi * 100e-12 / PERIOD
    assert amplitude == pytest.approx(2 * 2e-3 * 100e-12 / PERIOD * math.sin(width) / width, rel=5e-3)


def test_fundamental_needs_a_whole_period_and_sound_samples():
    time = np.linspace(0, 21 * PERIOD, 4201)
    with pytest.raises(MeasureError):
        fundamental(time, np.zeros_like(time), 1 / PERIOD, 20.5 * PERIOD)
    with pytest.raises(MeasureError):
        fundamental(time, np.full_like(time, np.nan), 1 / PERIOD, 0.0)
    with pytest.raises(MeasureError):
        fundamental(time, np.zeros(10), 1 / PERIOD, 0.0)
    with pytest.raises(MeasureError):
        fundamental(np.array([]), np.array([]), 1 / PERIOD, 0.0)


def test_charge_of_a_pulse():
    time = np.linspace(0, 10e-9, 10001)
    current = np.where((time > 2e-9) & (time < 3e-9), 100e-6, 0.0)
    assert charge(time, current, 1e-9, 5e-9) == pytest.approx(100e-15, rel=0.01)
    assert charge(time, -current, 1e-9, 5e-9) == pytest.approx(-100e-15, rel=0.01)
    with pytest.raises(MeasureError):
        charge(time, current, 5e-9, 12e-9)


# slope

PHASES = np.array([-500, -250, -100, -10, 0, 10, 100, 250, 500]) * 1e-12


def test_an_ideal_pump_has_no_slope_error():
    error, _, slopes = slope_error_pct(PHASES, 100e-6 * PHASES + 3e-15, 100e-6)
    assert error == pytest.approx(0, abs=1e-6)
    assert slopes == pytest.approx([100e-6] * 8)


def test_a_half_current_pump_is_50_percent_off():
    error, _, _ = slope_error_pct(PHASES, 50e-6 * PHASES, 100e-6)
    assert error == pytest.approx(50)


@pytest.mark.parametrize("low_first", [True, False])
def test_the_worst_segment_is_found_in_either_order(low_first):
    charges = 100e-6 * PHASES
    low, high = (2, 6) if low_first else (6, 2)
    charges[low + 1:] -= 0.08 * 100e-6 * (PHASES[low + 1] - PHASES[low])
    charges[high + 1:] += 0.15 * 100e-6 * (PHASES[high + 1] - PHASES[high])
    error, segment, _ = slope_error_pct(PHASES, charges, 100e-6)
    assert error == pytest.approx(15, rel=1e-6)
    assert segment == pytest.approx((PHASES[high], PHASES[high + 1]))


def test_a_dead_zone_shows_at_ten_picoseconds():
    charges = 100e-6 * PHASES
    charges[3:6] = 0
    error, segment, _ = slope_error_pct(PHASES, charges, 100e-6)
    assert error == pytest.approx(100)
    assert -10e-12 <= segment[0] < segment[1] <= 10e-12


def test_the_slope_needs_distinct_phases():
    with pytest.raises(MeasureError):
        slope_error_pct([0, 0], [1e-15, 2e-15], 100e-6)


# spur

def test_spur_of_one_millivolt():
    assert spur_dbc(1e-3, 500e6, 156.25e6) == pytest.approx(20 * math.log10(1.6e-3))
    assert spur_dbc(2e-3, 500e6, 156.25e6) - spur_dbc(1e-3, 500e6, 156.25e6) == pytest.approx(6.0206, abs=1e-3)
    with pytest.raises(MeasureError):
        spur_dbc(0, 500e6, 156.25e6)


# files

def test_wrdata_is_read_column_by_column(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_columns(tmp_path / "run.txt", time, 2 * time, -time)
    read, (first, second) = read_wrdata(tmp_path / "run.txt", 2)
    assert read == pytest.approx(time)
    assert first == pytest.approx(2 * time)
    assert second == pytest.approx(-time)


def test_missing_garbled_or_misshapen_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt", 1)
    (tmp_path / "garbled.txt").write_text("0 1\n1e-9 x\n")
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "garbled.txt", 1)
    (tmp_path / "short.txt").write_text("0 1 0\n1e-9 1 1e-9\n")
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "short.txt", 2)
    (tmp_path / "nan.txt").write_text("0 1\n1e-9 nan\n")
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "nan.txt", 1)


# time to lock

def settling_case(offsets, cycles):
    time = timeline(cycles)
    ref = square(time, 1e-9)
    fb = np.zeros_like(time)
    for k, offset in enumerate(offsets):
        start, stop = (k - 0.5) * PERIOD + 1e-9, (k + 0.5) * PERIOD + 1e-9
        inside = (time >= start) & (time < stop)
        fb[inside] = square(time[inside], 1e-9 + offset)
    return time, ref, fb, np.full_like(time, 0.6)


def test_lock_is_shown_once_the_window_has_passed_the_last_jump():
    # 20 ps steps until cycle 80, then a steady offset: the first clean 100-cycle window ends near cycle 181
    offsets = [20e-12 * (k % 2) if k < 80 else 5e-12 for k in range(240)]
    time, ref, fb, vctrl = settling_case(offsets, 240)
    found = lock_time(time, ref, fb, vctrl, PERIOD, 0.6, 0.6)
    assert found is not None
    assert 175 * PERIOD <= found <= 195 * PERIOD


def test_a_loop_still_moving_at_the_end_shows_no_lock():
    offsets = [5e-12 if k < 120 else 5e-12 + (k - 120) * 0.5e-12 for k in range(240)]
    time, ref, fb, vctrl = settling_case(offsets, 240)
    assert lock_time(time, ref, fb, vctrl, PERIOD, 0.6, 0.6) is None


def test_a_later_unlock_moves_the_lock_time_past_it():
    early = [5e-12] * 240
    late = [5e-12] * 120 + [25e-12] + [5e-12] * 119
    time, ref, fb, vctrl = settling_case(early, 240)
    steady = lock_time(time, ref, fb, vctrl, PERIOD, 0.6, 0.6)
    time, ref, fb, vctrl = settling_case(late, 240)
    upset = lock_time(time, ref, fb, vctrl, PERIOD, 0.6, 0.6)
    assert steady < 110 * PERIOD
    assert upset > 215 * PERIOD


# stopping the run once lock has held

def test_lock_must_hold_before_the_run_may_stop():
    # the first clean window ends near cycle 181, so 20 cycles of hold are there at 240 cycles and 80 are not
    offsets = [20e-12 * (k % 2) if k < 80 else 5e-12 for k in range(240)]
    time, ref, fb, vctrl = settling_case(offsets, 240)
    assert lock_held(time, ref, fb, vctrl, PERIOD, 0.6, 0.6, 20 * PERIOD)
    assert not lock_held(time, ref, fb, vctrl, PERIOD, 0.6, 0.6, 80 * PERIOD)


def test_a_run_shorter_than_the_window_or_unlocked_may_not_stop():
    time, ref, fb, vctrl = settling_case([5e-12] * 90, 90)
    assert not lock_held(time, ref, fb, vctrl, PERIOD, 0.6, 0.6, PERIOD)
    offsets = [5e-12 if k < 120 else 5e-12 + (k - 120) * 0.5e-12 for k in range(240)]
    time, ref, fb, vctrl = settling_case(offsets, 240)
    assert not lock_held(time, ref, fb, vctrl, PERIOD, 0.6, 0.6, PERIOD)


def test_a_hold_of_nothing_is_refused():
    time, ref, fb, vctrl = settling_case([5e-12] * 240, 240)
    with pytest.raises(MeasureError):
        lock_held(time, ref, fb, vctrl, PERIOD, 0.6, 0.6, 0)
