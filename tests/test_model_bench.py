import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = model.PERIOD


# block runs

def test_currents_take_the_mean_alone_and_the_difference_together():
    up, dn = model.pump_currents([101e-6, 102e-6], [99e-6, 100e-6], [3e-6, -1e-6])
    assert up == pytest.approx([101.5e-6, 100.5e-6])
    assert dn == pytest.approx([98.5e-6, 101.5e-6])


def test_a_thevenin_path_is_read_from_its_line():
    volts = np.linspace(0.4, 0.7, 7)
    open_circuit, resistance = model.thevenin(volts, (volts - 0.55) / 2500)
    assert open_circuit == pytest.approx(0.55)
    assert resistance == pytest.approx(2500)
    with pytest.raises(MeasureError):
        model.thevenin(volts, np.zeros_like(volts))


def test_points_missing_from_a_sweep_fail():
    sweep = np.array([0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7])
    assert model.at_points(sweep, 10 * sweep) == pytest.approx([4, 5.5, 7])
    with pytest.raises(MeasureError):
        model.at_points(sweep[:-1], sweep[:-1])


def filter_response(resistance, c1, c2, frequency, hold=model.HOLD_RESISTANCE):
    s = 2j * math.pi * frequency
    branch = 1 / (resistance + 1 / (s * c1))
    z_vctrl = 1 / (s * (c2 + model.VCO_LOAD) + branch + 1 / hold)
    return z_vctrl, z_vctrl * (1 / (s * c1)) / (resistance + 1 / (s * c1))


def test_the_filter_is_read_from_its_ac_response():
    z_vctrl, z_vc1 = filter_response(8.06e3, 79.6e-12, 5.25e-12, model.AC_FREQUENCY)
    resistance, c1, c2 = model.filter_values(z_vctrl, z_vc1, model.AC_FREQUENCY)
    assert resistance == pytest.approx(8.06e3, rel=1e-6)
    assert c1 == pytest.approx(79.6e-12, rel=1e-6)
    assert c2 == pytest.approx(5.25e-12, rel=1e-6)


def test_a_filter_with_the_capacitors_swapped_reads_so():
    z_vctrl, z_vc1 = filter_response(8e3, 5e-12, 80e-12, model.AC_FREQUENCY)
    _, c1, c2 = model.filter_values(z_vctrl, z_vc1, model.AC_FREQUENCY)
    assert c1 == pytest.approx(5e-12, rel=1e-6)
    assert c2 == pytest.approx(80e-12, rel=1e-6)


def test_a_dead_filter_response_fails():
    with pytest.raises(MeasureError):
        model.filter_values(0j, 0j, model.AC_FREQUENCY)
    with pytest.raises(MeasureError):
        model.filter_values(1j, 1j, model.AC_FREQUENCY)


# detector and steering

def square(time, rises, width, high=1.2, edge=20e-12):
    value = np.zeros_like(time)
    for rise in rises:
        value += high * np.clip((time - rise + edge / 2) / edge, 0, 1) * np.clip((rise + width - time + edge / 2) / edge, 0, 1)
    return value


def test_pulses_and_detector_timing_of_a_known_pair():
    edges = 2e-9 + PERIOD * np.arange(1, 5)
    time = np.arange(0, 6 * PERIOD, 2e-12)
    # fb 40 ps late: up rises 150 ps after ref and dn 160 ps after fb, both fall 330 ps after dn's rise
    up = model.pulses(time, square(time, edges + 150e-12, 40e-12 + 10e-12 + 330e-12), 0.6, edges)
    dn = model.pulses(time, square(time, edges + 200e-12, 330e-12), 0.6, edges)
    timing = model.detector_timing(up, dn, edges, 40e-12)
    assert timing["t_ref_up"] == pytest.approx(150e-12, abs=0.1e-12)
    assert timing["t_fb_dn"] == pytest.approx(160e-12, abs=0.1e-12)
    assert timing["separation"] == pytest.approx(50e-12, abs=0.1e-12)
    assert timing["t_reset_up"] == pytest.approx(330e-12, abs=0.1e-12)
    assert timing["t_reset_dn"] == pytest.approx(330e-12, abs=0.1e-12)
    assert timing["up_width"] == pytest.approx(380e-12, abs=0.1e-12)
    assert timing["dn_width"] == pytest.approx(330e-12, abs=0.1e-12)


def test_a_cycle_without_its_pulse_fails():
    edges = 2e-9 + PERIOD * np.arange(1, 5)
    time = np.arange(0, 6 * PERIOD, 2e-12)
    with pytest.raises(MeasureError):
        model.pulses(time, square(time, edges[:-1] + 150e-12, 330e-12), 0.6, edges)
    with pytest.raises(MeasureError):
        model.pulses(time, square(time, np.sort(np.concatenate((edges, edges + 1e-9))) + 150e-12, 330e-12), 0.6, edges)


def test_steering_delays_follow_the_gate_crossings():
    edges = 2e-9 + PERIOD * np.arange(1, 3)
    time = np.arange(0, 4 * PERIOD, 2e-12)
    up = np.array([[edge + 150e-12, edge + 480e-12] for edge in edges])
    dn = np.array([[edge + 160e-12, edge + 490e-12] for edge in edges])
    # the output gate goes one way and the idle gate the other, 200 ps (up) and 220 ps (dn) after the pulse edges
    up_on = square(time, up[:, 0] + 200e-12, 330e-12)
    dn_on = square(time, dn[:, 0] + 220e-12, 330e-12)
    signals = {"pout": 1.2 - up_on, "pidle": up_on, "nout": dn_on, "nidle": 1.2 - dn_on}
    gates = {"up": ("pout", "pidle", -1), "dn": ("nout", "nidle", 1)}
    delays = model.steering_delays(time, signals, gates, up, dn, edges)
    assert delays["tau_up_on"] == pytest.approx(200e-12, abs=0.5e-12)
    assert delays["tau_up_off"] == pytest.approx(200e-12, abs=0.5e-12)
    assert delays["tau_dn_on"] == pytest.approx(220e-12, abs=0.5e-12)
    assert delays["tau_dn_off"] == pytest.approx(220e-12, abs=0.5e-12)


# charge fitting

def test_interpolation_weights_match_the_models_lookup():
    grid = [330e-12, 380e-12, 630e-12]
    assert model.interpolation_weights(grid, 300e-12) == pytest.approx([1, 0, 0])
    assert model.interpolation_weights(grid, 355e-12) == pytest.approx([0.5, 0.5, 0])
    assert model.interpolation_weights(grid, 505e-12) == pytest.approx([0, 0.5, 0.5])
    assert model.interpolation_weights(grid, 700e-12) == pytest.approx([0, 0, 1])


STEERING = {"tau_up_on": 210e-12, "tau_up_off": 205e-12, "tau_dn_on": 200e-12, "tau_dn_off": 215e-12}
UP_WIDTHS = [332e-12, 368e-12, 620e-12]
DN_WIDTHS = [333e-12, 368e-12, 619e-12]


def synthetic_points(q_up, q_dn, icp_up=101e-6, icp_dn=99e-6):
    """Runs at -300, -50, 0, +50 and +300 ps of a pump whose charges at turn-off are q_up and q_dn."""
    widths = [(316e-12, 619e-12), (317e-12, 368e-12), (332e-12, 333e-12), (368e-12, 318e-12), (620e-12, 316e-12)]
    points = []
    for up_width, dn_width in widths:
        up = icp_up * (up_width + STEERING["tau_up_off"] - STEERING["tau_up_on"])
        up += np.interp(up_width, UP_WIDTHS, q_up)
        dn = icp_dn * (dn_width + STEERING["tau_dn_off"] - STEERING["tau_dn_on"])
        dn += np.interp(dn_width, DN_WIDTHS, q_dn)
        points.append({"charge": up - dn, "up_width": up_width, "dn_width": dn_width})
    return points


def test_edge_charges_are_recovered_from_net_charges():
    # the two first-width charges are equal and opposite, as the split assumes
    q_up, q_dn = [-0.6e-15, -1.1e-15, -1.3e-15], [0.6e-15, 0.9e-15, 0.2e-15]
    up, dn = model.edge_charges(synthetic_points(q_up, q_dn), 101e-6, 99e-6, STEERING, UP_WIDTHS, DN_WIDTHS)
    assert up == pytest.approx(q_up, abs=1e-21)
    assert dn == pytest.approx(q_dn, abs=1e-21)


def test_edge_charges_tell_the_sides_apart():
    # a charge at the down side's long width only, of either sign, lands there and nowhere else
    for sign in (1, -1):
        up, dn = model.edge_charges(synthetic_points([0, 0, 0], [0, 0, sign * 2e-15]), 101e-6, 99e-6, STEERING,
                                    UP_WIDTHS, DN_WIDTHS)
        assert up == pytest.approx([0, 0, 0], abs=1e-21)
        assert dn == pytest.approx([0, 0, sign * 2e-15], abs=1e-21)


def test_a_wrong_current_moves_the_charges_by_its_share():
    points = synthetic_points([0, 0, 0], [0, 0, 0])
    up, _ = model.edge_charges(points, 2 * 101e-6, 99e-6, STEERING, UP_WIDTHS, DN_WIDTHS)
    assert up[2] - up[0] == pytest.approx(-101e-6 * (620e-12 - 332e-12), rel=1e-3)


def test_runs_that_do_not_fix_the_charges_fail():
    points = synthetic_points([0, 0, 0], [0, 0, 0])
    with pytest.raises(MeasureError):
        model.edge_charges(points[:3], 101e-6, 99e-6, STEERING, UP_WIDTHS, DN_WIDTHS)


# model runs and figures

def test_model_charges_are_read_only_from_a_whole_run():
    output = "charge 1 -1.0e-14\ncharge 2 -1.2e-14\ndone\n"
    assert model.model_charges(0, output, 2) == pytest.approx([-1e-14, -1.2e-14])
    with pytest.raises(MeasureError):
        model.model_charges(0, "charge 1 -1.0e-14\ndone\n", 2)
    with pytest.raises(MeasureError):
        model.model_charges(0, "charge 1 -1.0e-14\ncharge 2 -1.2e-14\n", 2)
    with pytest.raises(MeasureError):
        model.model_charges(1, output, 2)
    with pytest.raises(MeasureError):
        model.model_charges(0, "charge 1 -1.0e-14\ncharge 2 x\ndone\n", 2)
    with pytest.raises(MeasureError):
        model.model_charges(0, "charge 1 nan\ncharge 2 1\ndone\n", 2)


def test_the_pumps_charges_are_read_apart_from_the_leakage():
    output = "charge 1 -1.0e-14\npump 1 -0.9e-14\ncharge 2 -1.2e-14\npump 2 -1.1e-14\ndone\n"
    assert model.model_charges(0, output, 2, "pump") == pytest.approx([-0.9e-14, -1.1e-14], abs=1e-21)
    assert model.model_charges(0, output, 2) == pytest.approx([-1.0e-14, -1.2e-14], abs=1e-21)
    with pytest.raises(MeasureError):
        model.model_charges(0, "charge 1 -1.0e-14\ncharge 2 -1.2e-14\ndone\n", 2, "pump")


@pytest.mark.parametrize("order", [1, -1])
def test_charge_error_is_the_worst_point_in_either_order(order):
    model_q = [-11.8e-15, 8.3e-15][::order]
    transistor_q = [-12.4e-15, 8.2e-15][::order]
    assert model.charge_error_pct(model_q, transistor_q) == pytest.approx(100 * 0.6 / 12.4)


def test_charge_error_catches_a_doubled_or_reversed_charge():
    assert model.charge_error_pct([20e-15], [10e-15]) == pytest.approx(100)
    assert model.charge_error_pct([-10e-15], [10e-15]) == pytest.approx(200)


def test_charge_error_needs_matching_points_with_charge():
    with pytest.raises(MeasureError):
        model.charge_error_pct([1e-15], [1e-15, 2e-15])
    with pytest.raises(MeasureError):
        model.charge_error_pct([1e-15], [0.0])
    with pytest.raises(MeasureError):
        model.charge_error_pct([], [])


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_spur_is_the_highest_in_either_order(order):
    points = [(0.4, -91.0), (0.55, -62.5), (0.7, -80.0)][::order]
    assert model.worst_spur(dict(points)) == (0.55, -62.5)
    with pytest.raises(MeasureError):
        model.worst_spur({})


def window(amplitude_first, amplitude_second):
    start = 1e-9
    time = np.arange(start, start + model.WINDOW_CYCLES * PERIOD + 1e-15, 2e-12)
    amplitude = np.where(time < start + model.WINDOW_CYCLES // 2 * PERIOD, amplitude_first, amplitude_second)
    return time, 0.55 + amplitude * np.cos(2 * math.pi * (time - start) / PERIOD), start


def test_a_settled_ripple_passes():
    time, volts, start = window(20e-6, 20.1e-6)
    model.check_settled(time, volts, start)


@pytest.mark.parametrize("amplitudes", [(20e-6, 25e-6), (25e-6, 20e-6)])
def test_a_ripple_still_moving_fails(amplitudes):
    time, volts, start = window(*amplitudes)
    with pytest.raises(MeasureError):
        model.check_settled(time, volts, start)


def test_a_written_parameter_file_runs_in_the_model(tmp_path):
    # an ideal 100 uA pump, 100 ps ahead: 10 fC a cycle once the model has read the file that the bench writes
    parameters = {"vdda": 1.2, "R": 8e3, "C1": 80e-12, "C2": 5e-12, "Cvco": 200e-15,
                  "reset_separations": [-300e-12, 0.0, 300e-12], "t_reset_up": [330e-12] * 3,
                  "t_reset_dn": [330e-12] * 3, "vctrl_points": model.VCTRL_POINTS,
                  "Icp_up": np.full(3, 100e-6), "Icp_dn": np.full(3, 100e-6),
                  "up_widths": [330e-12, 630e-12], "dn_widths": [330e-12, 630e-12],
                  "q_up": [0.0] * 6, "q_dn": [0.0] * 6}
    path = tmp_path / "spacp_model.params"
    model.write_parameters(path, parameters, "tt")
    charges = model.model_run(model.compile_model(tmp_path), path, 0.55, 100e-12, 4)
    assert charges == pytest.approx([10e-15] * 4, rel=1e-6)
    doubled = dict(parameters, Icp_up=np.full(3, 200e-6))
    model.write_parameters(path, doubled, "tt")
    assert model.model_run(tmp_path / "model.vvp", path, 0.55, 100e-12, 4)[-1] > 40e-15


# lags

def test_the_fundamental_of_a_delayed_cosine_turns_back_by_its_delay():
    start, delay = 2e-9, 80e-12
    time = np.arange(start, start + 4 * PERIOD + 1e-15, 2e-12)
    angle = 2 * math.pi * model.FREF * (time - start - delay)
    found = model.phasor(time, 0.55 + 30e-6 * np.cos(angle + 0.4) + 1e3 * (time - start) * 1e-6, start)
    assert abs(found) == pytest.approx(30e-6, rel=1e-4)
    assert found / abs(found) == pytest.approx(np.exp(1j * (0.4 - 2 * math.pi * model.FREF * delay)), abs=1e-4)


RUN_VCTRL = np.repeat(model.VCTRL_POINTS, 5)


def fundamentals(lags_up, lags_dn):
    """Fundamentals of one side alone at five runs for each vctrl point, and of both with lags linear in vctrl."""
    rng = np.random.default_rng(7)
    up = 1e-3 * (rng.normal(size=15) + 1j * rng.normal(size=15))
    dn = 1e-3 * (rng.normal(size=15) + 1j * rng.normal(size=15))
    omega = 2 * math.pi * model.FREF
    lag_up = np.interp(RUN_VCTRL, model.VCTRL_POINTS, lags_up)
    lag_dn = np.interp(RUN_VCTRL, model.VCTRL_POINTS, lags_dn)
    return up, dn, up * np.exp(-1j * omega * lag_up) + dn * np.exp(-1j * omega * lag_dn)


@pytest.mark.parametrize("lags", [
    ((77e-12, 77e-12, 77e-12), (55e-12, 55e-12, 55e-12)),
    ((55e-12, 55e-12, 55e-12), (77e-12, 77e-12, 77e-12)),
    ((61e-12, 66e-12, 71e-12), (59e-12, 56.5e-12, 54e-12)),
    ((-10e-12, -10e-12, -10e-12), (30e-12, 40e-12, 50e-12)),
])
def test_known_lags_are_recovered_in_either_order(lags):
    up, dn, measured = fundamentals(*lags)
    found_up, found_dn = model.fit_lags(up, dn, measured, RUN_VCTRL)
    assert found_up == pytest.approx(lags[0], abs=0.01e-12)
    assert found_dn == pytest.approx(lags[1], abs=0.01e-12)


def test_a_side_twice_as_strong_does_not_fit_the_same_lags():
    up, dn, measured = fundamentals((77e-12,) * 3, (55e-12,) * 3)
    found_up, found_dn = model.fit_lags(2 * up, dn, measured, RUN_VCTRL)
    assert max(np.max(np.abs(found_up - 77e-12)), np.max(np.abs(found_dn - 55e-12))) > 5e-12


def test_lags_need_both_sides_matching_runs_and_two_vctrl_points():
    up, dn, measured = fundamentals((77e-12,) * 3, (55e-12,) * 3)
    with pytest.raises(MeasureError):
        model.fit_lags(np.zeros(15), dn, measured, RUN_VCTRL)
    with pytest.raises(MeasureError):
        model.fit_lags(up, dn, measured[:-1], RUN_VCTRL)
    with pytest.raises(MeasureError):
        model.fit_lags(up, dn, measured, np.full(15, 0.55))
    with pytest.raises(MeasureError):
        model.fit_lags([], [], [], [])


def test_one_side_takes_out_only_the_other_sides_current_and_charge():
    parameters = {"Icp_up": np.full(3, 101e-6), "Icp_dn": np.full(3, 99e-6), "q_up": [1e-15] * 9, "q_dn": [2e-15] * 9,
                  "tau_up_on": 200e-12}
    alone = model.one_side(parameters, "up")
    assert list(alone["Icp_up"]) == [101e-6] * 3 and list(alone["q_up"]) == [1e-15] * 9
    assert list(alone["Icp_dn"]) == [0] * 3 and list(alone["q_dn"]) == [0] * 9
    assert alone["tau_up_on"] == 200e-12
    assert list(model.one_side(parameters, "dn")["Icp_up"]) == [0] * 3


def test_a_lag_in_the_model_turns_a_sides_fundamental_by_its_lag(tmp_path):
    # the premise of the lags' fit, on the model itself: the up side alone, 100 ps ahead, with and without 60 ps of lag
    parameters = {"vdda": 1.2, "R": 8e3, "C1": 80e-12, "C2": 5e-12, "Cvco": 200e-15, "tau_up_on": 200e-12,
                  "tau_up_off": 200e-12, "tau_dn_on": 200e-12, "tau_dn_off": 200e-12,
                  "vctrl_points": model.VCTRL_POINTS, "Icp_up": np.full(3, 100e-6), "Icp_dn": np.zeros(3),
                  "up_widths": [330e-12, 630e-12], "dn_widths": [330e-12, 630e-12],
                  "q_up": [-1e-15] * 6, "q_dn": [0.0] * 6}
    program = model.compile_model(tmp_path)
    found = []
    for lag in (0.0, 60e-12):
        path = tmp_path / f"lag_{lag * 1e12:.0f}.params"
        model.write_parameters(path, dict(parameters, lag_up=[lag] * 3), "tt")
        found.append(model.model_fundamental(program, path, 0.55, 100e-12, tmp_path))
    assert abs(found[0]) > 1e-3
    assert found[1] / found[0] == pytest.approx(np.exp(-2j * math.pi * model.FREF * 60e-12), abs=2e-3)
