import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

from datasheet_plots import FIRST_EDGE, PERIOD, charge_curve, mismatch_samples, plot_ripple, worst_ripple  # noqa: E402
from measure import MeasureError  # noqa: E402
from test_measure import write_columns  # noqa: E402


def write_log(folder, text, name="command.log"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    return folder


# charge against phase

def test_charge_curve_signs_and_orders_the_phases(tmp_path):
    write_log(tmp_path, "charge_p100ps_fc = 9.5\ncharge_m100ps_fc = -10.5\ncharge_p0ps_fc = -0.5\n"
                        "charge_m500ps_fc = -50.5\nslope_error_pct = 3\n")
    phases, charges = charge_curve(tmp_path)
    assert list(phases) == pytest.approx([-500e-12, -100e-12, 0, 100e-12])
    assert list(charges) == pytest.approx([-50.5e-15, -10.5e-15, -0.5e-15, 9.5e-15])


def test_charge_curve_needs_three_points(tmp_path):
    write_log(tmp_path, "charge_p100ps_fc = 9.5\ncharge_m100ps_fc = -10.5\n")
    with pytest.raises(MeasureError):
        charge_curve(tmp_path)


# worst ripple and mismatch samples

@pytest.mark.parametrize("values", [(0.4, 0.97, 0.6), (0.97, 0.6, 0.4)])
def test_worst_ripple_is_the_largest_in_either_order(tmp_path, values):
    for corner, value in zip(("tt", "ss_cold", "ff_hot"), values):
        write_log(tmp_path / "ripple" / f"{corner}_vctrl_0.4", f"ripple_mv = {value}\n")
    folder, ripple = worst_ripple(tmp_path)
    assert ripple == 0.97
    assert folder.name == {0: "tt", 1: "ss_cold"}[values.index(0.97)] + "_vctrl_0.4"


def test_worst_ripple_fails_without_runs(tmp_path):
    with pytest.raises(MeasureError):
        worst_ripple(tmp_path)


def test_mismatch_samples_are_grouped_by_corner(tmp_path):
    for name, value in (("ss_hot_sample_1", -3.1), ("ss_hot_sample_2", 1.0), ("tt_sample_1", 0.5)):
        write_log(tmp_path / "mismatch" / name, f"mismatch_pct = {value}\n", "run.log")
    assert mismatch_samples(tmp_path) == {"ss_hot": [-3.1, 1.0], "tt": [0.5]}


def test_mismatch_sample_without_its_figure_fails(tmp_path):
    write_log(tmp_path / "mismatch" / "tt_sample_1", "something else = 1\n", "run.log")
    with pytest.raises(MeasureError):
        mismatch_samples(tmp_path)


def test_ripple_plot_reads_the_worst_run(tmp_path):
    folder = write_log(tmp_path / "ripple" / "tt_vctrl_0.7", "ripple_mv = 0.5\n")
    write_log(tmp_path / "ripple" / "tt_vctrl_0.4", "ripple_mv = 0.3\n")
    time = np.arange(0, FIRST_EDGE + 101.5 * PERIOD, 10e-12)
    vctrl = 0.7 + 0.25e-3 * np.sin(2 * np.pi * time / PERIOD)
    write_columns(folder / "final.txt", time, vctrl, np.zeros_like(time), vctrl)
    assert plot_ripple(tmp_path, tmp_path / "ripple.png", "test") == "tt_vctrl_0.7"
    assert (tmp_path / "ripple.png").read_bytes()[:4] == b"\x89PNG"


def test_the_script_fails_on_a_missing_run(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "tools/datasheet_plots.py"), str(tmp_path), str(tmp_path),
                           "--label", "test"], capture_output=True, text=True)
    assert done.returncode != 0
    assert not list(tmp_path.glob("*.png"))
