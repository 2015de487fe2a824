#!/usr/bin/env python3
"""Minutes of each bench in a signoff output folder, from the first and last file times of each run folder."""

import argparse
import sys
from pathlib import Path


def run_minutes(run):
    """Wall minutes of one run folder: from its oldest file to its newest."""
    times = [path.stat().st_mtime for path in run.rglob("*") if path.is_file()]
    if len(times) < 2:
        raise ValueError(f"{run} holds fewer than two files")
    return (max(times) - min(times)) / 60


def bench_minutes(spec):
    """{bench: (runs, summed minutes, longest run's minutes)} for every bench folder under spec/."""
    spec = Path(spec)
    if not spec.is_dir():
        raise ValueError(f"{spec} is not a folder")
    found = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [run_minutes(run) for run in sorted(bench.iterdir()) if run.is_dir()]
        if runs:
            found[bench.name] = (len(runs), sum(runs), max(runs))
    if not found:
        raise ValueError(f"{spec} holds no run folders")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="the spec/ folder of a signoff run, such as build/signoff/spacp/spec")
    arguments = parser.parse_args()
    try:
        found = bench_minutes(arguments.spec)
    except (OSError, ValueError) as error:
        sys.exit(f"run_times: {error}")
    print("| Bench | Runs | Minutes, summed | Longest run, minutes |")
    print("|---|---|---|---|")
    for name, (runs, total, longest) in sorted(found.items(), key=lambda item: -item[1][1]):
        print(f"| {name} | {runs} | {total:.1f} | {longest:.1f} |")
    print(f"| all | {sum(r for r, _, _ in found.values())} | {sum(t for _, t, _ in found.values()):.1f} | |")


if __name__ == "__main__":
    main()
