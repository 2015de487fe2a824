#!/usr/bin/env python3
"""Routing violations and worst slacks of the sequencer's flow run, from the flow's own reports."""
import argparse
import re
import sys

DRC_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ANTENNA_COUNT = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$")
ROUTING_DONE = "[INFO DRT-0198] Complete detail routing."
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)$")
CORNER = re.compile(r"^Corner: (\S+)$")


def route_violations(text):
    """DRC violations left by the detailed router plus antenna nets of the check after it."""
    lines = text.splitlines()
    if ROUTING_DONE not in lines:
        raise ValueError("the route log does not show detailed routing completed")
    drc = [int(match.group(1)) for line in lines if (match := DRC_COUNT.match(line))]
    antenna = [int(match.group(1)) for line in lines if (match := ANTENNA_COUNT.match(line))]
    if not drc:
        raise ValueError("no violation count from the detailed router")
    if not antenna:
        raise ValueError("no antenna check after routing")
    return drc[-1], antenna[-1]


def section(text, title):
    """Lines of one titled section of an OpenROAD metrics report."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.strip() == title:
            body = []
            for following in lines[index + 2:]:
                if following.startswith("======"):
                    break
                body.append(following)
            return body
    raise ValueError(f"no section '{title}' in the report")


def path_slacks(lines):
    """(corner, slack) of each path in a report_checks section."""
    slacks = []
    corner = None
    for line in lines:
        if line.startswith("Startpoint:"):
            corner = None
        elif match := CORNER.match(line):
            corner = match.group(1)
        elif "slack" in line:
            match = SLACK.match(line)
            if not match:
                raise ValueError(f"unread slack line: {line.strip()}")
            value, status = float(match.group(1)), match.group(2)
            if corner is None:
                raise ValueError(f"slack {value} without a corner")
            # The report rounds to 10 ps, so a small violation reads -0.00.
            if status == "VIOLATED" and value >= 0:
                raise ValueError(f"slack {match.group(1)} marked VIOLATED")
            if status == "MET" and value < 0:
                raise ValueError(f"negative slack {value} marked MET")
            slacks.append((corner, value))
    if not slacks:
        raise ValueError("a report_checks section holds no path")
    return slacks


def worst_slacks(text, corners):
    """Worst setup and hold slack in ns over every corner, each with the corner it came from."""
    named = {match.group(1) for line in text.splitlines() if (match := CORNER.match(line))}
    missing = [corner for corner in corners if corner not in named]
    if missing:
        raise ValueError(f"the report does not time corner {', '.join(missing)}")
    worst = {}
    for check, title in (("setup", "finish report_checks -path_delay max"),
                         ("hold", "finish report_checks -path_delay min")):
        slacks = path_slacks(section(text, title))
        strange = {corner for corner, _ in slacks} - set(corners)
        if strange:
            raise ValueError(f"paths at unexpected corner {', '.join(sorted(strange))}")
        corner, value = min(slacks, key=lambda item: item[1])
        worst[check] = (value, corner)
    return worst


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("route_log", help="5_2_route.log of the flow")
    parser.add_argument("finish_report", help="6_finish.rpt of the flow")
    parser.add_argument("--corners", nargs="+", default=["slow", "fast"])
    arguments = parser.parse_args()
    try:
        with open(arguments.route_log) as handle:
            drc, antenna = route_violations(handle.read())
        with open(arguments.finish_report) as handle:
            worst = worst_slacks(handle.read(), arguments.corners)
    except (OSError, ValueError) as error:
        sys.exit(f"flow_figures: {error}")

    print(f"detailed routing left {drc} DRC violations, antenna check {antenna} nets")
    for check, (value, corner) in worst.items():
        print(f"worst {check} slack {value:.2f} ns at the {corner} corner")
    print(f"route_violations = {drc + antenna}")
    print(f"setup_slack_ns = {worst['setup'][0]:.2f}")
    print(f"hold_slack_ns = {worst['hold'][0]:.2f}")


if __name__ == "__main__":
    main()
