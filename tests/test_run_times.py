import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from run_times import bench_minutes, run_minutes  # noqa: E402


def run_folder(base, name, start, stop):
    """A run folder whose files were written start and stop seconds after an epoch."""
    folder = base / name
    folder.mkdir(parents=True)
    for file, moment in (("run.sp", start), ("run.log", stop)):
        path = folder / file
        path.write_text("x")
        os.utime(path, (1e9 + moment, 1e9 + moment))
    return folder


def test_a_run_lasts_from_its_first_file_to_its_last(tmp_path):
    assert run_minutes(run_folder(tmp_path, "tt", 0, 600)) == pytest.approx(10)


def test_benches_sum_their_runs_and_keep_the_longest_in_either_order(tmp_path):
    run_folder(tmp_path / "lock", "tt", 0, 3000)
    run_folder(tmp_path / "lock", "ss_cold", 0, 1200)
    run_folder(tmp_path / "wake", "ff_hot", 100, 220)
    run_folder(tmp_path / "wake", "tt", 100, 400)
    found = bench_minutes(tmp_path)
    assert found["lock"] == pytest.approx((2, 70, 50))
    assert found["wake"] == pytest.approx((2, 7, 5))


def test_an_empty_or_missing_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        bench_minutes(tmp_path)
    with pytest.raises(ValueError):
        bench_minutes(tmp_path / "absent")
    (tmp_path / "lock" / "tt").mkdir(parents=True)
    with pytest.raises(ValueError):
        bench_minutes(tmp_path)
