import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasureError  # noqa: E402
from pump_runs import FIRST_EDGE, PERIOD, charges_per_cycle, core_run, cycle_charges, deck  # noqa: E402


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


@pytest.fixture
def stopped_simulator(tmp_path, monkeypatch):
    """An ngspice on PATH that writes the data of a run that stopped at its first tight span and never resumed."""
    tools = tmp_path / "tools"
    tools.mkdir()
    time = np.arange(0, 46.4e-9, 10e-12)
    columns = np.column_stack([time, np.full_like(time, 0.55), time, np.full_like(time, 1e-6), time, np.full_like(time, 0.55)])
    np.savetxt(tmp_path / "stopped.txt", columns)
    fake = tools / "ngspice"
    fake.write_text(f"#!/bin/sh\ncp {tmp_path / 'stopped.txt'} \"$(awk '/^wrdata/ {{print $2}}' \"$2\")\"\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    header = tmp_path / "header.spice"
    header.write_text(".option method=gear reltol=1e-4\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    run = tmp_path / "run"
    run.mkdir()
    return run


def core_run_charges(folder, cycles=14, tight_cycles=None):
    time, signals = core_run(folder, "phase+0", 1.2, 1.2, 0.55, 0.0, cycles, reltol=1e-6 if tight_cycles else None,
                             tight_cycles=tight_cycles)
    return charges_per_cycle(time, signals["i(vsense)"], cycles)


def test_a_run_that_stops_at_its_tight_span_fails(stopped_simulator):
    with pytest.raises(MeasureError):
        core_run_charges(stopped_simulator, tight_cycles=8)


def test_the_same_data_serve_a_short_run(stopped_simulator):
    # the fake's data are sound, so only the missing cycles can fail the run above
    charges = core_run_charges(stopped_simulator, cycles=4)
    assert charges == pytest.approx(6.4e-15, rel=1e-3)


def test_only_runs_with_tight_spans_lift_the_step_cap(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".option method=gear reltol=1e-4\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    tight = [line for line in deck(1.2, 1.2, 0.55, 0.0, 14, "out.txt", reltol=1e-6, tight_cycles=8).splitlines()
             if line.startswith(".tran")]
    plain = [line for line in deck(1.2, 1.2, 0.55, 0.0, 6, "out.txt").splitlines() if line.startswith(".tran")]
    assert tight == [f".tran 50p {FIRST_EDGE + 15.5 * PERIOD:g} 0 2e-10"]
    assert plain == [f".tran 50p {FIRST_EDGE + 7.5 * PERIOD:g}"]


def test_a_step_cap_of_its_own_replaces_the_50_ps_cap(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    lines = [line for line in deck(1.2, 1.2, 0.55, 0.0, 5, "out.txt", max_step=200e-12).splitlines()
             if line.startswith(".tran")]
    assert lines == [f".tran 50p {FIRST_EDGE + 6.5 * PERIOD:g} 0 2e-10"]
