import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import slope  # noqa: E402
from measure import MeasureError  # noqa: E402
from pump_runs import FIRST_EDGE, configured_reltol, cycle_edges, deck, tight_windows  # noqa: E402
from slope import (AVERAGED, GATES, NEAR_CYCLES, NEAR_TIGHT_CYCLES, bias_shift, charges_at, locate_gates,  # noqa: E402
                   near_settling, settled, settling_pct, steering_skews, steering_times)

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


# near-zero runs

def ideal_cycles(phases_ps, cycles=12, offset=-1.3e-15):
    return [np.full(cycles, 100e-6 * phase * 1e-12 + offset) for phase in phases_ps]


def test_settled_is_the_mean_of_the_last_cycles():
    runs = [np.arange(12) * 1e-15, -np.arange(12) * 1e-15]
    assert settled(runs) == pytest.approx([9.5e-15, -9.5e-15])
    assert settled(runs, averaged=2) == pytest.approx([10.5e-15, -10.5e-15])


def test_runs_that_drift_together_are_settled():
    runs = [charges + np.linspace(0, -0.3e-15, 12) for charges in ideal_cycles([-10, 0, 10])]
    assert settling_pct([-10, 0, 10], runs) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("first, second", [(0.09e-15, 0.03e-15), (0.03e-15, 0.09e-15)])
def test_settling_is_the_worst_segment_change(sign, first, second):
    # 0.01 fC more in 10 ps at 100 uA moves a segment by 1% of Icp
    runs = ideal_cycles([-10, 0, 10])
    runs[0][-4:] += sign * first
    runs[2][-4:] += sign * second
    assert settling_pct([-10, 0, 10], runs) == pytest.approx(9, rel=1e-6)


def test_settling_reads_the_split_pair():
    runs = ideal_cycles([-10, 10])
    runs[1][-4:] += 0.04e-15
    assert settling_pct([-10, 10], runs) == pytest.approx(2, rel=1e-6)


def test_settling_needs_two_averages_of_cycles():
    with pytest.raises(MeasureError):
        settling_pct([-10, 0, 10], ideal_cycles([-10, 0, 10], cycles=7))


def test_unsettled_near_runs_give_no_figure():
    settled_runs = ([-10, 10], ideal_cycles([-10, 10]))
    assert near_settling(settled_runs, ([-10, 0, 10], ideal_cycles([-10, 0, 10]))) == pytest.approx(0, abs=1e-9)
    moving = ideal_cycles([-10, 0, 10])
    moving[1][-4:] += 0.02e-15
    with pytest.raises(MeasureError):
        near_settling(settled_runs, ([-10, 0, 10], moving))
    moving[1][-4:] -= 0.01e-15
    assert near_settling(settled_runs, ([-10, 0, 10], moving)) == pytest.approx(1, rel=1e-6)


def test_garbled_or_missing_near_runs_give_no_figure():
    garbled = ideal_cycles([-10, 0, 10])
    garbled[2][-1] = np.nan
    with pytest.raises(MeasureError):
        near_settling(([-10, 0, 10], garbled))
    with pytest.raises((MeasureError, ValueError)):
        near_settling()


def test_charges_at_passes_cycles_and_tolerance_to_each_run(monkeypatch, tmp_path):
    calls = []

    def fake_run(folder, name, vdda, vddd, vctrl, phase, cycles, probes, reltol, tight_cycles):
        calls.append((name, phase, cycles, reltol, tight_cycles))
        time = np.arange(0, FIRST_EDGE + (cycles + 1.5) * PERIOD, 5e-12)
        # 1 uA from the first edge on: 6.4 fC in each whole cycle
        return time, {"i(vsense)": np.where(time > FIRST_EDGE, 1e-6, 0.0)}

    monkeypatch.setattr(slope, "core_run", fake_run)
    found, probed = charges_at(tmp_path, "phase", 1.08, 1.08, 0.55, [-10, 10], 14, 1e-6, tight_cycles=8)
    assert [call[1:] for call in calls] == [(-10e-12, 14, 1e-6, 8), (10e-12, 14, 1e-6, 8)]
    assert [call[0] for call in calls] == ["phase-10", "phase+10"]
    assert [len(charges) for charges in found] == [14, 14]
    assert np.concatenate(found) == pytest.approx(6.4e-15, rel=1e-3)
    assert probed is None


def test_a_run_tolerance_follows_the_includes(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    lines = deck(1.08, 1.08, 0.55, 0.0, 12, "out.txt", reltol=1e-6).splitlines()
    assert ".options reltol=1e-06" in lines
    assert lines.index(".options reltol=1e-06") > max(i for i, line in enumerate(lines) if line.startswith(".include"))
    assert not any(line.startswith(".option") for line in deck(1.08, 1.08, 0.55, 0.0, 12, "out.txt").splitlines())


# tolerance switched during a run

@pytest.fixture
def header(monkeypatch, tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* tt\n.option seed=1 method=gear reltol=3e-4\n.temp 27\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return path


def control_lines(text):
    lines = text.splitlines()
    return lines[lines.index(".control") + 1:lines.index(".endc")]


def test_a_run_tightens_its_tolerance_about_each_measured_pulse(header):
    text = deck(1.08, 1.08, 0.55, 0.0, 14, "out.txt", reltol=1e-6, tight_cycles=8)
    assert not any(line.startswith(".option") for line in text.splitlines())
    control = control_lines(text)
    steps = control[1:control.index("wrdata out.txt v(vctrl) i(vsense) v(xcore.xcp.dump)")]
    assert steps[:8] == ["stop when time > 4.64e-08", "run", "delete all", "option reltol=1e-06",
                         "stop when time > 4.86e-08", "resume", "delete all", "option reltol=0.0003"]
    assert steps[-1] == "resume"
    assert steps.count("option reltol=1e-06") == 8 and steps.count("option reltol=0.0003") == 8
    assert steps.count("delete all") == steps.count("run") + steps.count("resume") - 1
    times = [float(line.split(">")[1]) for line in steps if line.startswith("stop when time >")]
    assert times == sorted(times) and len(times) == 16


def test_every_tight_span_covers_one_pulse_of_the_compared_cycles():
    edges = cycle_edges(14)
    windows = tight_windows(14, 8, 0.0)
    assert len(windows) == 8
    for edge, (start, end) in zip(edges[-8:], windows):
        assert start < edge and end > edge + 1.2e-9 and end - start < PERIOD / 2
    assert all(start > edges[5] + PERIOD / 2 for start, _ in windows)


@pytest.mark.parametrize("phase", [-10e-12, 10e-12])
def test_a_tight_span_widens_with_the_phase_error(phase):
    (start, end), = tight_windows(14, 1, phase)
    (start0, end0), = tight_windows(14, 1, 0.0)
    assert start0 - start == pytest.approx(max(-phase, 0), abs=1e-15)
    assert end - end0 == pytest.approx(max(phase, 0), abs=1e-15)


def test_the_loose_tolerance_is_the_configuration_one():
    assert configured_reltol(".option seed=1 method=gear reltol=1e-4\n") == 1e-4
    assert configured_reltol(".OPTIONS RELTOL = 2e-5\n.option reltol=5e-4\n") == 5e-4
    with pytest.raises(MeasureError):
        configured_reltol(".option seed=1 method=gear\n* reltol=1e-4\n")


@pytest.mark.parametrize("reltol, tight_cycles", [(None, 8), (1e-6, 15), (1e-6, -1)])
def test_a_switch_without_a_tolerance_or_cycles_to_tighten_fails(header, reltol, tight_cycles):
    with pytest.raises(MeasureError):
        deck(1.08, 1.08, 0.55, 0.0, 14, "out.txt", reltol=reltol, tight_cycles=tight_cycles)


def test_a_header_without_a_reltol_fails(header):
    header.write_text("* tt\n.option seed=1 method=gear\n")
    with pytest.raises(MeasureError):
        deck(1.08, 1.08, 0.55, 0.0, 14, "out.txt", reltol=1e-6, tight_cycles=8)


def test_the_near_runs_compare_only_tight_cycles():
    assert NEAR_TIGHT_CYCLES >= 2 * AVERAGED
    assert NEAR_CYCLES > NEAR_TIGHT_CYCLES


def test_a_check_that_reaches_into_loose_cycles_fails():
    runs = ([-10, 0, 10], ideal_cycles([-10, 0, 10], cycles=14))
    assert near_settling(runs, tight_cycles=8) == pytest.approx(0, abs=1e-9)
    with pytest.raises(MeasureError):
        near_settling(runs, tight_cycles=6)
