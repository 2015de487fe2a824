import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasureError  # noqa: E402
from pump_runs import cycle_charges  # noqa: E402


@pytest.fixture
def silent_simulator(tmp_path, monkeypatch):
    """An ngspice on PATH that exits cleanly and writes nothing."""
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\nexit 0\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    run = tmp_path / "run"
    run.mkdir()
    return run


def test_an_old_data_file_does_not_stand_in_for_a_silent_run(silent_simulator):
    time = np.linspace(0, 100e-9, 1001)
    columns = np.column_stack([time, np.full_like(time, 0.55), time, np.full_like(time, 1e-6), time, np.full_like(time, 0.55)])
    np.savetxt(silent_simulator / "phase+0.txt", columns)
    with pytest.raises(MeasureError):
        cycle_charges(silent_simulator, "phase+0", 1.2, 1.2, 0.55, 0.0, 6)
    assert not (silent_simulator / "phase+0.txt").exists()
