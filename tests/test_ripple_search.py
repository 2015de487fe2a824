import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import ripple  # noqa: E402
from measure import MeasureError  # noqa: E402


def counted(function):
    calls = []

    def measured(phase):
        calls.append(phase)
        return function(phase)

    return measured, calls


def test_a_linear_pump_is_nulled_in_two_runs():
    net_charge, calls = counted(lambda phase: 100e-6 * (phase + 12e-12))
    phase, residual = ripple.null_phase(net_charge)
    assert phase == pytest.approx(-12e-12, abs=0.01e-12)
    assert abs(residual) < ripple.TOLERANCE
    assert len(calls) == 2


def test_a_pump_stronger_or_weaker_than_icp_needs_a_secant_step():
    for slope, null in ((130e-6, 25e-12), (70e-6, -40e-12)):
        net_charge, calls = counted(lambda phase: slope * (phase - null))
        phase, _ = ripple.null_phase(net_charge)
        assert phase == pytest.approx(null, abs=0.01e-12)
        assert len(calls) == 3


def test_a_curved_pump_converges_within_the_run_count():
    net_charge, calls = counted(lambda phase: 100e-6 * (phase - 8e-12) + 2e5 * (phase - 8e-12) ** 2)
    phase, residual = ripple.null_phase(net_charge)
    assert phase == pytest.approx(8e-12, abs=0.5e-12)
    assert len(calls) <= ripple.SEARCH_STEPS


def test_a_pump_that_does_not_respond_fails():
    with pytest.raises(MeasureError):
        ripple.null_phase(lambda phase: 3e-15)


def test_a_search_left_far_from_the_null_fails():
    # a dead zone: no charge moves until 50 ps, so the search can't reach zero in its runs
    def dead(phase):
        return 100e-6 * (phase - 50e-12) if phase > 50e-12 else 100e-6 * (phase - 50e-12) * 0.01 - 2e-15
    with pytest.raises(MeasureError):
        ripple.null_phase(dead)


def test_the_fundamental_is_read_over_the_ripple_window():
    # a large disturbance early in the run lies outside the window, and 300 uV at fref on a slow drift inside it
    cycles = 30
    time = np.linspace(0, ripple.FIRST_EDGE + (cycles + 1.5) * ripple.PERIOD, 40001)
    volts = 0.55 + 1e3 * time + 300e-6 * np.sin(2 * np.pi * ripple.FREF * time + 1.0)
    volts[time < ripple.FIRST_EDGE + 5 * ripple.PERIOD] += 0.01
    peak_to_peak, drift, amplitude = ripple.window_figures(time, volts, cycles)
    assert amplitude == pytest.approx(300e-6, rel=2e-3)
    # the straight line fitted for the peak to peak takes a little of the sine with it
    assert peak_to_peak == pytest.approx(600e-6, rel=0.05)
    assert drift == pytest.approx(1e3, rel=0.25)


def test_a_run_shorter_than_its_window_fails():
    time = np.linspace(0, 10 * ripple.PERIOD, 2001)
    with pytest.raises(MeasureError):
        ripple.window_figures(time, 0.55 + 0 * time, cycles=100)
