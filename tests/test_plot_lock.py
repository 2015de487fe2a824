import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "tests"))

from plot_lock import PERIOD, edge_track, plot  # noqa: E402
from test_measure import square, timeline, write_columns  # noqa: E402


def test_edge_track_follows_a_lagging_then_leading_fb():
    time = timeline(20)
    ref = square(time, 1e-9)
    fb = np.where(time < 10 * PERIOD, square(time, 1e-9 + 40e-12), square(time, 1e-9 - 25e-12))
    edges, differences = edge_track(time, ref, fb, 0.6)
    assert differences[2] == pytest.approx(40e-12, abs=0.5e-12)
    assert differences[-2] == pytest.approx(-25e-12, abs=0.5e-12)
    assert edges[0] == pytest.approx(1e-9, abs=0.5e-12)


def test_plot_writes_a_png(tmp_path):
    time = timeline(20)
    write_columns(tmp_path / "lock.txt", time, square(time, 1e-9), square(time, 1.01e-9), np.full_like(time, 0.6))
    plot(tmp_path / "lock.txt", tmp_path / "lock.png", "test")
    assert (tmp_path / "lock.png").read_bytes()[:4] == b"\x89PNG"


def test_plot_fails_on_a_missing_run(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "tools/plot_lock.py"), str(tmp_path), str(tmp_path / "x.png"),
                           "--title", "test"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "x.png").exists()
