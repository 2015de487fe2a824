import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasureError  # noqa: E402
from pump_runs import FIRST_EDGE, PERIOD  # noqa: E402
from tolerance import (C1, C2, CYCLES, LOOSE, errors, filter_charge, replace_once, setting_deck, setting_run,  # noqa: E402
                       span_steps, spans)


@pytest.fixture
def kit(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return tmp_path


def test_spans_sit_about_the_last_ref_edges():
    found = spans(20, 12)
    assert len(found) == 12
    last = FIRST_EDGE + 20 * PERIOD
    assert found[-1] == pytest.approx((last - 0.5e-9, last + 1.9e-9))
    assert found[0][0] == pytest.approx(FIRST_EDGE + 9 * PERIOD - 0.5e-9)
    with pytest.raises(MeasureError):
        spans(8, 12)
    with pytest.raises(MeasureError):
        spans(8, 0)


def test_each_span_is_tightened_and_loosened_again():
    lines = span_steps([(1e-9, 2e-9), (5e-9, 6e-9)], "reltol=1e-5", "reltol=1e-3").splitlines()
    assert lines[:8] == ["stop when time > 1e-09", "run", "delete all", "option reltol=1e-5",
                         "stop when time > 2e-09", "resume", "delete all", "option reltol=1e-3"]
    assert lines[8:10] == ["stop when time > 5e-09", "resume"]
    assert lines[-2:] == ["option reltol=1e-3", "resume"]
    assert lines.count("option reltol=1e-5") == 2


def test_the_deck_runs_at_the_lock_settings(kit):
    stop = FIRST_EDGE + (CYCLES + 1.5) * PERIOD
    loose = setting_deck(1.2, 1.2, 0.6, 17e-12, "out.txt", LOOSE, None)
    assert f"\n.options {LOOSE} klu\n.tran 100p {stop}\n" in loose
    assert "\nrun\n" in loose and "option" not in loose.split(".control")[1]
    assert "\nrusage traniter\nquit\n" in loose
    tight = setting_deck(1.2, 1.2, 0.6, 17e-12, "out.txt", LOOSE, "reltol=1e-5", "1n")
    assert f"\n.tran 100p {stop} 0 1n\n" in tight
    assert tight.count("option reltol=1e-5") == 12


def test_a_deck_line_found_other_than_once_fails():
    with pytest.raises(MeasureError):
        replace_once("run\nrun\n", "run", "resume")
    with pytest.raises(MeasureError):
        replace_once("run\n", "tran", "resume")


def test_filter_charge_weighs_each_node_by_its_capacitor():
    time = np.array([0.0, 1e-9])
    charge = filter_charge(time, np.array([0.5, 0.6]), np.array([0.4, 0.45]), np.array([0.0, 1e-9]))
    assert charge == pytest.approx([C1 * 0.4 + C2 * 0.5, C1 * 0.45 + C2 * 0.6])


@pytest.mark.parametrize("sign", [1, -1])
def test_errors_keep_the_sign_of_the_worst_cycle(sign):
    reference = np.array([1.0, 2.0, 3.0]) * 1e-15
    offsets = sign * np.array([0.01, -0.05, 0.02]) * 1e-15
    mean, worst, state = errors(reference + offsets, 2e-15, reference, 1.7e-15)
    assert mean == pytest.approx(sign * -0.02e-15 / 3 * 1.0, abs=1e-21)
    assert worst == pytest.approx(sign * -0.05e-15)
    assert state == pytest.approx(0.1e-15)
    mean, worst, _ = errors(reference[::-1] + offsets, 0, reference[::-1], 0)
    assert worst == pytest.approx(sign * -0.05e-15)


def test_errors_need_the_same_cycles():
    with pytest.raises(MeasureError):
        errors(np.ones(3), 0, np.ones(4), 0)
    with pytest.raises(MeasureError):
        errors(np.ones(0), 0, np.ones(0), 0)


def test_a_run_that_writes_nothing_fails(kit, monkeypatch):
    tools = kit / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\nexit 0\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    (kit / "loose.txt").write_text("stale\n")
    with pytest.raises(MeasureError):
        setting_run(kit, ("loose", LOOSE, None, None), 1.2, 1.2, 0.6, 17e-12)


def test_a_failing_run_fails(kit, monkeypatch):
    tools = kit / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\necho 'Error: no such device'\nexit 1\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(MeasureError):
        setting_run(kit, ("loose", LOOSE, None, None), 1.2, 1.2, 0.6, 17e-12)


def test_a_run_without_its_iteration_count_fails(kit, monkeypatch):
    tools = kit / "tools"
    tools.mkdir()
    time = np.arange(0, FIRST_EDGE + (CYCLES + 1.5) * PERIOD, 10e-12)
    columns = np.column_stack([time, np.zeros_like(time), time, np.full_like(time, 0.6), time, np.full_like(time, 0.6)])
    np.savetxt(kit / "data.txt", columns)
    fake = tools / "ngspice"
    fake.write_text(f"#!/bin/sh\ncp {kit / 'data.txt'} loose.txt\necho \"$COUNT\"\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("COUNT", "Transient iterations = 1234")
    *_, cost = setting_run(kit, ("loose", LOOSE, None, None), 1.2, 1.2, 0.6, 17e-12)
    assert cost[1:] == (len(time), 1234)
    monkeypatch.setenv("COUNT", "no count")
    with pytest.raises(MeasureError):
        setting_run(kit, ("loose", LOOSE, None, None), 1.2, 1.2, 0.6, 17e-12)
