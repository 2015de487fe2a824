import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import dump_lead  # noqa: E402
from measure import MeasureError  # noqa: E402
from pump_runs import FIRST_EDGE, PERIOD  # noqa: E402


def run_of(per_cycle, cycles):
    """A current that carries per_cycle(k) coulombs in the window around the k-th ref edge."""
    time = np.linspace(0, FIRST_EDGE + (cycles + 1.5) * PERIOD, 20001)
    index = np.floor((time - FIRST_EDGE + PERIOD / 2) / PERIOD).astype(int)
    current = np.array([per_cycle(k) / PERIOD for k in index])
    return time, current


# settling

def test_settled_charge_of_a_steady_current():
    time, current = run_of(lambda k: 50e-15, 12)
    value, change = dump_lead.settled_charge(time, current, 12)
    assert value == pytest.approx(50e-15, rel=1e-3)
    assert abs(change) < 0.01e-15


def test_settled_charge_sees_a_run_still_moving_up_or_down():
    time, rising = run_of(lambda k: k * 1e-15, 12)
    _, change = dump_lead.settled_charge(time, rising, 12)
    assert change == pytest.approx(4e-15, rel=0.01)
    time, falling = run_of(lambda k: -k * 1e-15, 12)
    _, change = dump_lead.settled_charge(time, falling, 12)
    assert change == pytest.approx(-4e-15, rel=0.01)


# the mismatch stand-in

def test_plus_feeds_the_down_reference_and_minus_draws_from_it():
    plus = dump_lead.skewed_core(dump_lead.MISMATCH_AMPS["plus"])
    minus = dump_lead.skewed_core(dump_lead.MISMATCH_AMPS["minus"])
    assert "imismatch vss iref_n dc 4e-07" in plus
    assert "imismatch vss iref_n dc -4e-07" in minus
    assert ".subckt spacp_core_skewed " in plus and ".ends spacp_core_skewed" in plus
    assert plus.count("imismatch") == 1


def test_four_percent_of_the_reference():
    assert dump_lead.MISMATCH_AMPS["plus"] == pytest.approx(0.04 * 10e-6)
    assert dump_lead.MISMATCH_AMPS["minus"] == pytest.approx(-0.04 * 10e-6)


def test_a_core_of_another_form_fails(tmp_path, monkeypatch):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "spacp_core.spice").write_text(".subckt spacp_core a b\n.ends\n")
    monkeypatch.setattr(dump_lead, "ROOT", tmp_path)
    with pytest.raises(MeasureError):
        dump_lead.skewed_core(0.4e-6)


def test_a_missing_core_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(dump_lead, "ROOT", tmp_path)
    with pytest.raises(MeasureError):
        dump_lead.skewed_core(0.4e-6)
