import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasureError  # noqa: E402
import slope  # noqa: E402
from pump_runs import FIRST_EDGE, deck  # noqa: E402
from slope import GATES, bias_shift, charges_at, locate_gates, run_settings, steering_skews, steering_times  # noqa: E402

PERIOD = 6.4e-9
STEP = 1e-12


def ramp(time, at, low, high, edge=40e-12):
    """A step from low to high centred on at, with a linear edge."""
    return low + (high - low) * np.clip((time - at) / edge + 0.5, 0, 1)


def gate_pair(time, turn_on, turn_off, on_level, off_level, edges=(0.0,)):
    """Output and idle gates of one side, pulsed from turn_on to turn_off after each edge."""
    output = np.full_like(time, off_level)
    for edge in edges:
        output += ramp(time, edge + turn_on, 0, on_level - off_level) + ramp(time, edge + turn_off, 0, off_level - on_level)
    idle = on_level + off_level - output
    return output, idle


def side_signals(time, up, dn, edges=(0.0,)):
    pout, pidle = gate_pair(time, *up, on_level=0.3, off_level=1.0, edges=edges)
    nout, nidle = gate_pair(time, *dn, on_level=0.7, off_level=0.2, edges=edges)
    return {GATES["up"][0]: pout, GATES["up"][1]: pidle, GATES["dn"][0]: nout, GATES["dn"][1]: nidle}


def test_steering_times_of_either_kind_of_side():
    time = np.arange(0, PERIOD, STEP)
    pout, pidle = gate_pair(time, 1.0e-9, 1.4e-9, 0.3, 1.0)
    nout, nidle = gate_pair(time, 1.1e-9, 1.3e-9, 0.7, 0.2)
    assert steering_times(time, pout, pidle, -1, 0, PERIOD) == pytest.approx((1.0e-9, 1.4e-9), abs=0.5e-12)
    assert steering_times(time, nout, nidle, 1, 0, PERIOD) == pytest.approx((1.1e-9, 1.3e-9), abs=0.5e-12)


def test_wrong_sign_finds_no_pulse():
    time = np.arange(0, PERIOD, STEP)
    pout, pidle = gate_pair(time, 1.0e-9, 1.4e-9, 0.3, 1.0)
    with pytest.raises(MeasureError):
        steering_times(time, pout, pidle, 1, 0, PERIOD)


def test_side_that_never_steers_fails():
    time = np.arange(0, PERIOD, STEP)
    with pytest.raises(MeasureError):
        steering_times(time, np.full_like(time, 1.0), np.full_like(time, 0.3), -1, 0, PERIOD)


def test_skews_are_dn_minus_up_at_each_edge():
    time = np.arange(0, 3 * PERIOD, STEP)
    edges = [PERIOD, 2 * PERIOD]
    signals = side_signals(time, (0.30e-9, 0.60e-9), (0.32e-9, 0.59e-9), edges)
    on, off = steering_skews(time, signals, edges)
    assert on == pytest.approx(20e-12, abs=0.5e-12)
    assert off == pytest.approx(-10e-12, abs=0.5e-12)


def test_skews_change_sign_when_the_sides_swap():
    time = np.arange(0, 2 * PERIOD, STEP)
    edge = PERIOD
    signals = side_signals(time, (edge + 0.32e-9, edge + 0.59e-9), (edge + 0.30e-9, edge + 0.60e-9))
    on, off = steering_skews(time, signals, [edge])
    assert on == pytest.approx(-20e-12, abs=0.5e-12)
    assert off == pytest.approx(10e-12, abs=0.5e-12)


def test_skews_need_every_gate():
    time = np.arange(0, 2 * PERIOD, STEP)
    signals = side_signals(time, (PERIOD + 0.3e-9, PERIOD + 0.6e-9), (PERIOD + 0.3e-9, PERIOD + 0.6e-9))
    del signals[GATES["dn"][1]]
    with pytest.raises(MeasureError):
        steering_skews(time, signals, [PERIOD])


def test_bias_shift_is_switching_less_static():
    time = np.arange(0, 40e-9, 10e-12)
    value = 0.3 + ramp(time, 10e-9, 0, 8e-3, edge=1e-9)
    assert bias_shift(time, value, (1e-9, 6e-9), (20e-9, 40e-9)) == pytest.approx(8e-3, rel=1e-3)
    assert bias_shift(time, 0.6 - value + 0.3, (1e-9, 6e-9), (20e-9, 40e-9)) == pytest.approx(-8e-3, rel=1e-3)


def test_bias_shift_needs_samples_in_both_windows():
    time = np.arange(0, 10e-9, 10e-12)
    with pytest.raises(MeasureError):
        bias_shift(time, np.zeros_like(time), (1e-9, 6e-9), (20e-9, 40e-9))


# where the gates are

def test_gates_of_the_schematic_are_hierarchical():
    netlist = ".subckt spacp_pump up dn vctrl dump\nx1 gate_pout up vss vss sg13_lv_nmos\n.ends\n"
    assert locate_gates(netlist)["up"][0] == "v(xcore.xcp.xpump.gate_pout)"


def test_gates_of_an_extraction_are_flattened():
    netlist = ".subckt spacp_cp up dn\nX0 xpump_gate_pout xpump_gate_pidle a b sg13_lv_pmos\n" \
              "X1 xpump_gate_nout xpump_gate_nidle a b sg13_lv_nmos\n.ends\n"
    gates = locate_gates(netlist)
    assert gates["up"] == ("v(xcore.xcp.xpump_gate_pout)", "v(xcore.xcp.xpump_gate_pidle)", -1)
    assert gates["dn"] == ("v(xcore.xcp.xpump_gate_nout)", "v(xcore.xcp.xpump_gate_nidle)", 1)


def test_a_netlist_without_the_gates_fails():
    with pytest.raises(MeasureError):
        locate_gates(".subckt spacp_cp up dn\nX0 xpump_gate_pout a b c sg13_lv_pmos\n.ends\n")


# run settings near zero phase error

def test_runs_near_zero_are_longer_and_tighter():
    assert run_settings(-10) == run_settings(0) == run_settings(10) == (slope.NEAR_ZERO_CYCLES, slope.NEAR_ZERO_RELTOL)
    assert run_settings(-100) == run_settings(500) == (slope.CYCLES, None)
    assert slope.NEAR_ZERO_CYCLES > slope.CYCLES and slope.NEAR_ZERO_RELTOL < 1e-4


def test_deck_overrides_reltol_only_when_asked(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    plain = deck(1.2, 1.2, 0.55, 0.0, 6, "run.txt")
    tight = deck(1.2, 1.2, 0.55, 0.0, 6, "run.txt", reltol=1e-5)
    assert "reltol" not in plain
    lines = tight.splitlines()
    option = lines.index(".options reltol=1e-05")
    # after the header, so that it overrides the configuration's
    assert option > lines.index('.include "header.spice"') and lines[option + 1].startswith(".tran")


def fake_runs(monkeypatch, per_cycle):
    """core_run answers with a current whose charge in cycle k is per_cycle(phase, k), and records its calls."""
    calls = []

    def core_run(folder, name, vdda, vddd, vctrl, phase, cycles, probes, reltol=None):
        calls.append((round(phase * 1e12), cycles, reltol))
        time = FIRST_EDGE + PERIOD * np.linspace(0, cycles + 1.5, 200 * (cycles + 2))
        current = np.zeros_like(time)
        width = PERIOD / 20
        for k in range(1, cycles + 1):
            pulse = np.exp(-0.5 * ((time - FIRST_EDGE - k * PERIOD) / width) ** 2) / (width * np.sqrt(2 * np.pi))
            current += per_cycle(phase * 1e12, k) * pulse
        return time, {"i(vsense)": current}

    monkeypatch.setattr(slope, "core_run", core_run)
    return calls


def test_charges_average_the_last_cycles_of_each_run(monkeypatch):
    # settles to 1e-16 C per ps of phase, with a first-cycle error that the average must leave out
    calls = fake_runs(monkeypatch, lambda phase, k: 1e-16 * phase + (5e-15 if k == 1 else 0))
    charges, probed, settling = charges_at(".", "phase", 1.2, 1.2, 0.55, [-500, -10, 0, 10, 500])
    assert charges == pytest.approx([-50e-15, -1e-15, 0, 1e-15, 50e-15], abs=2e-18)
    assert probed is None and settling == pytest.approx(0, abs=2e-18)
    assert calls == [(-500, 6, None), (-10, 10, 1e-5), (0, 10, 1e-5), (10, 10, 1e-5), (500, 6, None)]


def test_charges_follow_a_slow_settling_to_its_end(monkeypatch):
    # the charge creeps for 6 cycles, so a 6-cycle average reads low where the runs are short
    fake_runs(monkeypatch, lambda phase, k: 1e-15 * min(k, 6) / 6)
    charges, _, settling = charges_at(".", "phase", 1.2, 1.2, 0.55, [-100, 0])
    assert charges[1] == pytest.approx(1e-15, abs=2e-18)
    assert charges[0] == pytest.approx(18 / 24 * 1e-15, abs=2e-18)
    # cycles 3 to 6 of the near-zero run average 0.75 fC against 1 fC at its end
    assert settling == pytest.approx(0.25e-15, abs=2e-18)


def test_settling_is_the_worst_of_the_near_zero_runs(monkeypatch):
    # a creep at -10 ps only, in either order of the phases
    for phases in ([-10, 10], [10, -10]):
        fake_runs(monkeypatch, lambda phase, k: (1e-15 * min(k, 8) / 8 if phase < 0 else 0.0))
        _, _, settling = charges_at(".", "phase", 1.2, 1.2, 0.55, phases)
        # cycles 7 to 10 against 3 to 6: (7/8 + 3) / 4 - 18/32
        assert settling == pytest.approx(0.40625e-15, abs=2e-18)


def test_probed_run_comes_with_its_cycles(monkeypatch):
    fake_runs(monkeypatch, lambda phase, k: 0.0)
    _, probed, _ = charges_at(".", "phase", 1.2, 1.2, 0.55, [-500, 0, 500], probed_phase=0)
    time, signals, cycles = probed
    assert cycles == slope.NEAR_ZERO_CYCLES and time[-1] > FIRST_EDGE + cycles * PERIOD
