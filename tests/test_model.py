import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"

# tests/cases/model_filter.params
R, C1, C2, CVCO, VDDA = 10e3, 20e-12, 4e-12, 1e-12, 1.1
CT = C2 + CVCO


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "model_filter.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(path), str(ROOT / "model/spacp_model.sv"),
                           str(CASES / "model_filter_tb.sv")], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return path


def run(program, *arguments):
    return subprocess.run(["vvp", "-n", str(program), *arguments], capture_output=True, text=True, timeout=60)


def samples(program, *arguments):
    done = run(program, *arguments)
    assert done.returncode == 0, done.stdout + done.stderr
    rows = [line.split()[1:] for line in done.stdout.splitlines() if line.startswith("sample ")]
    data = np.array(rows, float)
    return data[:, 0] * 1e-12, data[:, 1], data[:, 2], data[:, 3]


def filter_response(times, start, v2, v1, segments):
    """vctrl and vc1 from total charge and the decay of the difference, segment by segment.

    segments are (start, current, charge at start) in time order; the charge lands on vctrl at once.
    """
    tau = R * CT * C1 / (CT + C1)
    charge, difference = CT * v2 + C1 * v1, v2 - v1
    at, current = start, 0.0
    results = []
    events = list(segments) + [(math.inf, 0.0, 0.0)]
    for t in times:
        while events[0][0] <= t:
            begin, next_current, impulse = events.pop(0)
            span = begin - at
            limit = current * tau / CT
            charge += current * span
            difference = limit + (difference - limit) * math.exp(-span / tau)
            charge += impulse
            difference += impulse / CT
            at, current = begin, next_current
        span = t - at
        limit = current * tau / CT
        q = charge + current * span
        d = limit + (difference - limit) * math.exp(-span / tau)
        results.append(((q + C1 * d) / (CT + C1), (q - CT * d) / (CT + C1)))
    return np.array(results).T


# up steered 2.15 to 4.58 ns at 100 uA, down 4.26 to 4.79 ns at 30 uA; 3.4 fC at the up side's turn-off
# (2.4 ns wide, between the 2 and 4 fC of 1 and 3 ns) and 1 fC taken at the down side's (0.5 ns, held)
PULSE = [(2.15e-9, 100e-6, 0.0), (4.26e-9, 70e-6, 0.0), (4.58e-9, -30e-6, 3.4e-15), (4.79e-9, 0.0, -1e-15)]


def test_a_known_pulse_pair_gives_the_analytic_filter_voltages(program):
    time, vctrl, vc1, charge = samples(program, f"+spacp_params={CASES / 'model_filter.params'}", "+case=pulse")
    expected_vctrl, expected_vc1 = filter_response(time, 1e-9, 0.5, 0.5, PULSE)
    assert vctrl == pytest.approx(expected_vctrl, abs=1e-7)
    assert vc1 == pytest.approx(expected_vc1, abs=1e-7)
    assert charge[-1] == pytest.approx(100e-6 * 2.43e-9 - 30e-6 * 0.53e-9 + 3.4e-15 - 1e-15, rel=1e-6)
    # the pulse pair moves vctrl by tens of mV, far beyond the tolerance
    assert vctrl.max() - 0.5 > 0.04


def test_the_reference_solution_tells_a_doubled_current_or_a_swapped_side(program):
    time, vctrl, _, _ = samples(program, f"+spacp_params={CASES / 'model_filter.params'}", "+case=pulse")
    doubled = [(t, 2 * i, q) for t, i, q in PULSE]
    swapped = [(2.15e-9, 100e-6, 0.0), (4.26e-9, 130e-6, 0.0), (4.58e-9, 30e-6, 3.4e-15), (4.79e-9, 0.0, 1e-15)]
    for wrong in (doubled, swapped):
        wrong_vctrl, _ = filter_response(time, 1e-9, 0.5, 0.5, wrong)
        assert np.max(np.abs(vctrl - wrong_vctrl)) > 1e-3


def test_preset_drives_both_nodes_to_the_divider_ratio(program):
    time, vctrl, vc1, charge = samples(program, f"+spacp_params={CASES / 'model_filter.params'}", "+case=preset")
    g2, g1, target = 1 / 2500, 1 / 223, 0.458 * VDDA
    a = np.array([[-(1 / R + g2) / CT, 1 / (R * CT)], [1 / (R * C1), -(1 / R + g1) / C1]])
    values, vectors = np.linalg.eig(a)
    # the nodes share charge through R alone until the preset starts at 2 ns
    at_preset = filter_response([2e-9], 1e-9, 0.2, 0.9, [])[:, 0]
    start = np.linalg.solve(vectors, at_preset - target)
    on = time >= 2e-9
    expected = target + (vectors @ (start[:, None] * np.exp(np.outer(values, time[on] - 2e-9)))).T
    assert vctrl[on] == pytest.approx(expected[:, 0], abs=1e-7)
    assert vc1[on] == pytest.approx(expected[:, 1], abs=1e-7)
    assert vctrl[~on] == pytest.approx(filter_response(time[~on], 1e-9, 0.2, 0.9, [])[0], abs=1e-7)
    assert abs(vctrl[-1] - target) < 0.01 < abs(vctrl[0] - target)
    assert np.all(charge == 0)


def test_the_typical_values_apply_without_a_file(program):
    # detector 150 ps, reset 334 ps and steering 120 ps on both sides: 100 uA for 2 ns net
    time, vctrl, vc1, charge = samples(program, "+case=pulse")
    assert charge[-1] == pytest.approx(200e-15, rel=1e-6)
    stored = (5e-12 + 200e-15) * vctrl[-1] + 80e-12 * vc1[-1] - (5e-12 + 200e-15 + 80e-12) * 0.5
    assert stored == pytest.approx(200e-15, rel=1e-6)


def test_a_garbled_parameter_file_fails(program):
    done = run(program, f"+spacp_params={CASES / 'model_garbled.params'}", "+case=pulse")
    assert done.returncode != 0
    assert "C1" in done.stdout + done.stderr
    assert "sample" not in done.stdout


@pytest.mark.parametrize("change", [
    ("R 10e3", "R"),                        # a missing value
    ("R 10e3", "R 10e3 12"),                # one too many
    ("R 10e3", "Rfilter 10e3"),             # an unknown name
    ("Icp_up 100e-6 100e-6", "Icp_up 100e-6"),
    ("q_up 2e-15 4e-15 2e-15 4e-15", "q_up 2e-15 4e-15 2e-15"),
    ("up_widths 1e-9 3e-9", "up_widths 3e-9 1e-9"),
    ("C2 4e-12", "C2 4e-12\nC2 5e-12"),
    ("C2 4e-12", "C2 nan"),
    ("C2 4e-12", "C2 -4e-12"),
])
def test_every_kind_of_bad_line_fails(program, tmp_path, change):
    text = (CASES / "model_filter.params").read_text()
    old, new = change
    assert old in text
    path = tmp_path / "bad.params"
    path.write_text(text.replace(old, new, 1))
    done = run(program, f"+spacp_params={path}", "+case=pulse")
    assert done.returncode != 0
    assert "sample" not in done.stdout


def test_a_missing_parameter_file_fails(program, tmp_path):
    done = run(program, f"+spacp_params={tmp_path / 'absent.params'}", "+case=pulse")
    assert done.returncode != 0


def with_lines(tmp_path, *lines):
    path = tmp_path / "lagged.params"
    path.write_text((CASES / "model_filter.params").read_text() + "\n".join(lines) + "\n")
    return path


def test_a_lag_delays_each_sides_current_and_its_turn_off_charge(program, tmp_path):
    # up 40 ps and down 70 ps behind their gates: the same charges, each side's edges later by its own lag
    path = with_lines(tmp_path, "lag_up 40e-12 40e-12", "lag_dn 70e-12 70e-12")
    time, vctrl, vc1, charge = samples(program, f"+spacp_params={path}", "+case=pulse")
    lagged = [(2.19e-9, 100e-6, 0.0), (4.33e-9, 70e-6, 0.0), (4.62e-9, -30e-6, 3.4e-15), (4.86e-9, 0.0, -1e-15)]
    expected_vctrl, expected_vc1 = filter_response(time, 1e-9, 0.5, 0.5, lagged)
    assert vctrl == pytest.approx(expected_vctrl, abs=1e-7)
    assert vc1 == pytest.approx(expected_vc1, abs=1e-7)
    assert charge[-1] == pytest.approx(100e-6 * 2.43e-9 - 30e-6 * 0.53e-9 + 3.4e-15 - 1e-15, abs=1e-21)
    swapped = [(2.22e-9, 100e-6, 0.0), (4.30e-9, 70e-6, 0.0), (4.65e-9, -30e-6, 3.4e-15), (4.83e-9, 0.0, -1e-15)]
    assert np.max(np.abs(vctrl - filter_response(time, 1e-9, 0.5, 0.5, swapped)[0])) > 1e-4


def test_a_lag_that_puts_a_current_ahead_of_its_detector_output_fails(program, tmp_path):
    # tau_up_on is 50 ps
    done = run(program, f"+spacp_params={with_lines(tmp_path, 'lag_up 0 -60e-12')}", "+case=pulse")
    assert done.returncode != 0
    assert "sample" not in done.stdout


def test_a_lag_table_needs_a_value_for_each_vctrl_point(program, tmp_path):
    done = run(program, f"+spacp_params={with_lines(tmp_path, 'lag_up 40e-12')}", "+case=pulse")
    assert done.returncode != 0
    assert "sample" not in done.stdout


def test_the_lag_is_read_at_the_vctrl_of_each_detector_edge(program, tmp_path):
    # 40 ps at 0.4 V and 100 ps at 0.7 V give 60 ps at the up side's turn-on, where vctrl is still 0.5 V, but
    # more at its turn-off, after the pulse has raised vctrl by tens of mV
    flat = samples(program, f"+spacp_params={with_lines(tmp_path, 'lag_up 60e-12 60e-12')}", "+case=pulse")
    sloped = samples(program, f"+spacp_params={with_lines(tmp_path, 'lag_up 40e-12 100e-12')}", "+case=pulse")
    time = flat[0]
    before = time < 4.5e-9
    assert sloped[1][before] == pytest.approx(flat[1][before], abs=1e-9)
    # up falls at 4.5 ns, and its side steers that much longer
    at_fall = flat[1][np.argmin(np.abs(time - 4.5e-9))]
    longer = 40e-12 + (100e-12 - 40e-12) * (at_fall - 0.4) / 0.3 - 60e-12
    assert longer > 5e-12
    assert sloped[3][-1] - flat[3][-1] == pytest.approx(100e-6 * longer, abs=1e-19)
