import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

from lock_post import tight_part, tight_start  # noqa: E402
from measure import MeasureError  # noqa: E402
from test_measure import PERIOD, square, timeline, write_columns  # noqa: E402

VLOCK = 0.458 * 1.2 + 0.05


def lock_run(folder, cycles, offset=12e-12, vctrl=VLOCK, tight_from=None, wobble=0.0):
    """lock.txt of a run whose fb steps by wobble every other cycle, and lock_tight.txt where tight_from is given."""
    time = timeline(cycles)
    ref = square(time, 1e-9)
    fb = square(time, 1e-9 + offset)
    if wobble:
        odd = np.floor((time - 1e-9) / PERIOD + 0.5) % 2 == 1
        fb[odd] = square(time[odd], 1e-9 + offset + wobble)
    write_columns(folder / "lock.txt", time, ref, fb, np.full_like(time, vctrl))
    if tight_from is not None:
        (folder / "lock_tight.txt").write_text(f"tight_from = {tight_from:.12e}\n")
    return folder / "lock.txt"


def post(folder, vdd="1.2"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd, SIGNOFF_VDDD=vdd)
    return subprocess.run([sys.executable, str(ROOT / "benches/lock_post.py")], env=environment, capture_output=True,
                          text=True)


def mode(name, *values):
    arguments = [sys.executable, str(ROOT / "benches/lock_post.py"), name, *map(str, values)]
    return subprocess.run(arguments, capture_output=True, text=True)


# tight part

def test_the_tight_start_is_read_from_the_deck_line(tmp_path):
    (tmp_path / "tight.txt").write_text("tight_from = 2.345600000000e-06\n")
    assert tight_start(tmp_path / "tight.txt") == pytest.approx(2.3456e-6)


def test_a_missing_or_garbled_tight_start_fails(tmp_path):
    with pytest.raises(MeasureError):
        tight_start(tmp_path / "tight.txt")
    for text in ["", "tight_from = soon\n", "tight_from = 1e-6\ntight_from = 2e-6\n", "from = 1e-6\n"]:
        (tmp_path / "tight.txt").write_text(text)
        with pytest.raises(MeasureError):
            tight_start(tmp_path / "tight.txt")


def test_the_tight_part_keeps_the_samples_from_its_start():
    time = np.arange(10) * 1e-9
    kept, (signal,) = tight_part(time, [time * 2], 4e-9)
    assert kept[0] == pytest.approx(4e-9)
    assert signal[0] == pytest.approx(8e-9)
    assert len(kept) == 6
    with pytest.raises(MeasureError):
        tight_part(time, [time], 12e-9)
    with pytest.raises(MeasureError):
        tight_part(time, [time], -1e-9)


# the post

def test_the_post_reads_a_locked_tight_part(tmp_path):
    lock_run(tmp_path, 240, tight_from=100 * PERIOD)
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "locked = 1" in done.stdout
    assert "phase_offset_ps = 12" in done.stdout
    assert "tight_from_us = 0.64" in done.stdout
    assert f"vctrl_target = {VLOCK:.6g}" in done.stdout


def test_the_post_fails_without_its_data(tmp_path):
    done = post(tmp_path)
    assert done.returncode != 0 and "lock.txt" in done.stderr
    lock_run(tmp_path, 240)
    done = post(tmp_path)
    assert done.returncode != 0 and "lock_tight.txt" in done.stderr


def test_a_window_reaching_before_the_tight_part_fails(tmp_path):
    # 60 tight cycles are too few for the 100-cycle window
    lock_run(tmp_path, 240, tight_from=180 * PERIOD)
    assert post(tmp_path).returncode != 0


def test_a_lock_outside_the_spans_fails(tmp_path):
    lock_run(tmp_path, 240, offset=300e-12, tight_from=100 * PERIOD)
    assert post(tmp_path).returncode != 0
    lock_run(tmp_path, 240, offset=-300e-12, tight_from=100 * PERIOD)
    assert post(tmp_path).returncode != 0
    lock_run(tmp_path, 240, offset=-200e-12, tight_from=100 * PERIOD)
    assert post(tmp_path).returncode == 0


# deck checks while it runs

def test_near_lock_takes_a_spread_of_20_ps_and_vctrl_within_5_mv(tmp_path):
    path = lock_run(tmp_path, 80, wobble=15e-12)
    assert mode("--near", path, 1.2, 1.2).stdout.strip() == "1"
    lock_run(tmp_path, 80, wobble=25e-12)
    assert mode("--near", path, 1.2, 1.2).stdout.strip() == "0"
    lock_run(tmp_path, 80, vctrl=VLOCK + 0.004)
    assert mode("--near", path, 1.2, 1.2).stdout.strip() == "1"
    lock_run(tmp_path, 80, vctrl=VLOCK - 0.006)
    assert mode("--near", path, 1.2, 1.2).stdout.strip() == "0"
    # the same file read as a 1.08 V run is 55 mV off
    lock_run(tmp_path, 80)
    assert mode("--near", path, 1.08, 1.08).stdout.strip() == "0"


def test_near_lock_waits_for_its_window(tmp_path):
    path = lock_run(tmp_path, 40)
    assert mode("--near", path, 1.2, 1.2).stdout.strip() == "0"


def test_held_is_judged_on_the_tight_part_alone(tmp_path):
    # the whole run holds lock, but only 150 of its cycles are tight: a window, 10 cycles of its steps and 40 of hold
    path = lock_run(tmp_path, 240, tight_from=90 * PERIOD)
    assert mode("--held", path, tmp_path / "lock_tight.txt", 1.2, 1.2).stdout.strip() == "1"
    lock_run(tmp_path, 240, tight_from=160 * PERIOD)
    assert mode("--held", path, tmp_path / "lock_tight.txt", 1.2, 1.2).stdout.strip() == "0"


def test_the_checks_fail_on_missing_or_garbled_input(tmp_path):
    path = tmp_path / "lock.txt"
    tight = tmp_path / "lock_tight.txt"
    for name, values in [("--near", (path, 1.2, 1.2)), ("--held", (path, tight, 1.2, 1.2))]:
        done = mode(name, *values)
        assert done.returncode != 0 and done.stdout == ""
    lock_run(tmp_path, 240)
    done = mode("--held", path, tight, 1.2, 1.2)
    assert done.returncode != 0 and done.stdout == ""
    tight.write_text("tight_from = 1e-6\n")
    assert mode("--held", path, tight, 1.2).returncode != 0
    assert mode("--held", path, tight, "one", 1.2).returncode != 0
    assert mode("--near", path, 1.2).returncode != 0
    path.write_text("0 1 0 1\n")
    assert mode("--near", path, 1.2, 1.2).returncode != 0
