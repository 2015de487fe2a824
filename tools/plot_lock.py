#!/usr/bin/env python3
"""Plot vctrl and the ref to fb edge difference of a lock run."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from measure import MeasureError, crossings, edge_differences, read_wrdata  # noqa: E402

PERIOD = 1 / 156.25e6


def edge_track(time, ref, fb, level):
    """Time of each ref edge and fb minus ref there, in seconds."""
    ref_edges = crossings(time, ref, level)
    fb_edges = crossings(time, fb, level)
    kept, differences = [], []
    for edge in ref_edges:
        found = edge_differences(np.array([edge]), fb_edges, PERIOD)
        if len(found):
            kept.append(edge)
            differences.append(found[0])
    return np.array(kept), np.array(differences)


def plot(data, out, title):
    time, (ref, fb, vctrl) = read_wrdata(data, 3)
    level = 0.5 * max(ref.max(), fb.max())
    edges, differences = edge_track(time, ref, fb, level)
    if len(edges) == 0:
        raise MeasureError("no ref edge has an fb edge beside it")
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    top.plot(time * 1e6, vctrl, linewidth=0.8)
    top.set_ylabel("vctrl (V)")
    top.set_title(title)
    top.grid(True, alpha=0.3)
    bottom.plot(edges * 1e6, differences * 1e12, ".", markersize=2)
    bottom.set_ylabel("fb - ref edge (ps)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    return edges, differences


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the lock bench's run folder, holding lock.txt")
    parser.add_argument("out", help="PNG to write")
    parser.add_argument("--title", required=True, help="names the run that made the data")
    arguments = parser.parse_args()
    try:
        plot(Path(arguments.run) / "lock.txt", arguments.out, arguments.title)
    except MeasureError as error:
        sys.exit(f"plot_lock: {error}")


if __name__ == "__main__":
    main()
