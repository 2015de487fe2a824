import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

from datasheet import figures, in_band_noise_dbc, mismatch_band, spur_from_microvolts, worst, write  # noqa: E402
from measure import MeasureError  # noqa: E402


def write_log(folder, text, name="run.log"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    return folder


def test_a_deck_printing_a_name_three_times_keeps_all_three(tmp_path):
    write_log(tmp_path, "error_mv = 0.2\nnoise\nerror_mv = 0.26\nerror_mv = 0.1\n")
    assert figures(tmp_path)["error_mv"] == [0.2, 0.26, 0.1]


def test_a_command_log_stands_alone(tmp_path):
    write_log(tmp_path, "ripple_mv = 0.5\n", "command.log")
    write_log(tmp_path, "ripple_mv = 9\n")
    assert figures(tmp_path) == {"ripple_mv": [0.5]}


def test_an_aligned_measure_line_is_read_and_a_windowed_one_is_not(tmp_path):
    write_log(tmp_path, "ia                  =  -9.217808e-07 from=  5.000000e-07 to=  1.000000e-06\n"
                        "current_ua          =  1.60225e+00\n")
    assert figures(tmp_path) == {"current_ua": [1.60225]}


def test_a_folder_without_a_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        figures(tmp_path)


def test_a_garbled_number_fails(tmp_path):
    write_log(tmp_path, "pm_deg = 6.7.0\n")
    with pytest.raises(MeasureError):
        figures(tmp_path)


@pytest.mark.parametrize("values", [(67.0, 71.5, 80.2), (80.2, 71.5, 67.0)])
def test_worst_phase_margin_is_the_least_in_either_order(tmp_path, values):
    for vctrl, margin in zip(("0.4", "0.55", "0.7"), values):
        write_log(tmp_path / "bufpm" / f"tt_vctrl_{vctrl}", f"pm_deg = {margin}\n")
    assert worst(tmp_path, "bufpm", "tt", "pm_deg", min) == 67.0
    assert worst(tmp_path, "bufpm", "tt", "pm_deg") == 80.2


def test_worst_fails_at_a_corner_that_did_not_run(tmp_path):
    write_log(tmp_path / "bufpm" / "tt_vctrl_0.4", "pm_deg = 70\n")
    with pytest.raises(MeasureError):
        worst(tmp_path, "bufpm", "ss_hot", "pm_deg")


def test_mismatch_band_is_mean_and_three_sigma(tmp_path):
    samples = [-1.0, 0.0, 1.0, 2.0]
    for index, sample in enumerate(samples, 1):
        write_log(tmp_path / "mismatch" / f"ss_hot_sample_{index}", f"mismatch_pct = {sample}\n")
    low, high, count = mismatch_band(tmp_path, "ss_hot")
    spread = 3 * np.std(samples, ddof=1)
    assert (low, high, count) == (pytest.approx(0.5 - spread), pytest.approx(0.5 + spread), 4)


def test_spur_of_a_known_fundamental():
    # 1 mV at 500 MHz/V is 0.5 MHz of deviation, against 2 x 156.25 MHz
    assert spur_from_microvolts(1000) == pytest.approx(20 * math.log10(0.5e6 / 312.5e6))
    assert spur_from_microvolts(100) == pytest.approx(spur_from_microvolts(1000) - 20)


def test_in_band_noise_of_a_known_density():
    # 10 pA/rtHz on for 5% of the time: 2.236 pA/rtHz, 1.405e-7 rad/rtHz at the input, x64 at the output
    expected = 20 * math.log10(64 * math.sqrt(0.05) * 10e-12 * 2 * math.pi / 100e-6) - 10 * math.log10(2)
    assert in_band_noise_dbc(10e-12, 0.05) == pytest.approx(expected)
    assert in_band_noise_dbc(10e-12, 0.2) == pytest.approx(expected + 10 * math.log10(4))


def test_write_replaces_only_the_results(tmp_path):
    sheet = tmp_path / "sheet.rst"
    sheet.write_text("head\n.. results begin\nold\n.. results end\ntail\n")
    write(sheet, [".. results begin", "new", ".. results end"])
    assert sheet.read_text() == "head\n.. results begin\nnew\n.. results end\ntail\n"


def test_write_fails_without_the_markers(tmp_path):
    sheet = tmp_path / "sheet.rst"
    sheet.write_text("head\n.. results begin\nold\n")
    with pytest.raises(MeasureError):
        write(sheet, ["x"])
