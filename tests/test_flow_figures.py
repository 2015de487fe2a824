import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

from flow_figures import route_violations, worst_slacks  # noqa: E402

CORNERS = ["slow", "fast"]


def route_log(counts=(24, 3), antenna=(0, 1), done=True):
    lines = ["[INFO DRT-0194] Start detail routing."]
    for count in counts:
        lines += ["    Completing 100% with 5 violations.", f"[INFO DRT-0199]   Number of violations = {count}."]
    if done:
        lines.append("[INFO DRT-0198] Complete detail routing.")
    lines += [f"[INFO ANT-0002] Found {count} net violations." for count in antenna]
    return "\n".join(lines) + "\n"


def path(corner, slack, status="MET"):
    return f"""Startpoint: count[4]$_DFF_PP0_ (rising edge-triggered flip-flop clocked by ref)
Endpoint: pfd_en$_DFFE_NP0P_ (rising edge-triggered flip-flop clocked by ref')
Path Group: ref
Path Type: max
Corner: {corner}

-----------------------------------------------------------------------------
                                  3.37   data required time
                                 -1.69   data arrival time
-----------------------------------------------------------------------------
{slack:>38}   slack ({status})

"""


def section(title, paths):
    rule = "=" * 74
    return f"\n{rule}\nfinish {title}\n{'-' * 74}\n" + "".join(paths)


def finish_report(setup, hold, corners=CORNERS):
    text = section("report_worst_slack", ["worst slack max 1.56\n"])
    text += section("report_checks -path_delay min", [path(*item) for item in hold])
    text += section("report_checks -path_delay max", [path(*item) for item in setup])
    text += section("report_power", [f"Corner: {corner}\n" for corner in corners])
    return text


def test_the_last_count_of_the_router_and_the_antenna_check_are_read():
    assert route_violations(route_log()) == (3, 1)
    assert route_violations(route_log(counts=(3, 0), antenna=(2, 0))) == (0, 0)


def test_worst_setup_and_hold_come_from_either_corner_in_either_order():
    setup = [("slow", "1.56"), ("fast", "2.31")]
    hold = [("slow", "0.40"), ("fast", "0.14")]
    for order in (1, -1):
        worst = worst_slacks(finish_report(setup[::order], hold[::order]), CORNERS)
        assert worst == {"setup": (1.56, "slow"), "hold": (0.14, "fast")}
    worst = worst_slacks(finish_report([("fast", "0.90"), ("slow", "1.20")], [("slow", "0.05"), ("fast", "0.30")]),
                         CORNERS)
    assert worst == {"setup": (0.90, "fast"), "hold": (0.05, "slow")}


def test_a_negative_slack_keeps_its_sign():
    worst = worst_slacks(finish_report([("slow", "-0.25", "VIOLATED"), ("fast", "1.00")], [("fast", "0.14")]), CORNERS)
    assert worst["setup"] == (-0.25, "slow")


@pytest.mark.parametrize("log", [route_log(counts=()), route_log(antenna=()), route_log(done=False), ""])
def test_a_route_log_without_its_counts_fails(log):
    with pytest.raises(ValueError):
        route_violations(log)


@pytest.mark.parametrize("setup, hold, corners", [
    ([("slow", "-0.00", "VIOLATED")], [("fast", "0.14")], CORNERS),
    ([("slow", "0.50", "VIOLATED")], [("fast", "0.14")], CORNERS),
    ([("slow", "-0.50")], [("fast", "0.14")], CORNERS),
    ([("slow", "1.5x")], [("fast", "0.14")], CORNERS),
    ([("slow", "1.56")], [], CORNERS),
    ([("slow", "1.56")], [("slow", "0.14")], ["slow"]),
    ([("typical", "1.56")], [("fast", "0.14")], CORNERS + ["typical"]),
])
def test_a_garbled_or_partial_report_fails(setup, hold, corners):
    with pytest.raises(ValueError):
        worst_slacks(finish_report(setup, hold, corners), CORNERS)


def test_a_report_without_the_checks_fails():
    text = finish_report([("slow", "1.56")], [("fast", "0.14")])
    with pytest.raises(ValueError):
        worst_slacks(text.replace("report_checks -path_delay max", "report_checks -unconstrained"), CORNERS)


def test_the_script_prints_the_figures_and_fails_on_a_missing_file(tmp_path):
    log = tmp_path / "5_2_route.log"
    report = tmp_path / "6_finish.rpt"
    log.write_text(route_log())
    report.write_text(finish_report([("slow", "1.45"), ("fast", "2.00")], [("fast", "0.14")]))
    script = ROOT / "flow" / "flow_figures.py"
    done = subprocess.run([sys.executable, script, log, report], capture_output=True, text=True)
    assert done.returncode == 0
    assert "route_violations = 4\nsetup_slack_ns = 1.45\nhold_slack_ns = 0.14\n" in done.stdout
    missing = subprocess.run([sys.executable, script, log, tmp_path / "none.rpt"], capture_output=True, text=True)
    assert missing.returncode != 0
    assert "slack_ns" not in missing.stdout
