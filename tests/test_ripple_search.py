import sys
from pathlib import Path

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
