#!/usr/bin/env python3
"""The datasheet's plots, from the run folders of a sign-off run."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from measure import MeasureError, read_wrdata  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from datasheet import figures, value  # noqa: E402

ICP = 100e-6
PERIOD = 1 / 156.25e6
FIRST_EDGE = 2e-9
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
MISMATCH_LIMIT = 4
PHASE_FIGURE = re.compile(r"^charge_([mp])(\d+)ps_fc$")


def run_folder(spec, bench, corner, vctrl=None):
    name = corner if vctrl is None else f"{corner}_vctrl_{vctrl}"
    folder = Path(spec) / bench / name
    if not folder.is_dir():
        raise MeasureError(f"{folder} is missing")
    return folder


def charge_curve(folder):
    """Phase errors (s) and charges per cycle (C) that a slope run printed, in phase order."""
    points = []
    for name, values in figures(folder).items():
        match = PHASE_FIGURE.match(name)
        if match:
            phase = int(match.group(2)) * (-1 if match.group(1) == "m" else 1)
            points.append((phase * 1e-12, values[-1] * 1e-15))
    if len(points) < 3:
        raise MeasureError(f"{folder} printed {len(points)} charges, too few for a curve")
    points.sort()
    return np.array([p for p, _ in points]), np.array([q for _, q in points])


def plot_slope(spec, out, label, vctrl="0.55", bench="slope"):
    figure, (full, near) = plt.subplots(1, 2, figsize=(9, 3.6))
    for corner in CORNERS:
        phases, charges = charge_curve(run_folder(spec, bench, corner, vctrl))
        full.plot(phases * 1e12, charges * 1e15, ".-", label=corner, linewidth=0.8)
        close = np.abs(phases) <= 100e-12
        near.plot(phases[close] * 1e12, charges[close] * 1e15, ".-", label=corner, linewidth=0.8)
    for axis, span in ((full, 500e-12), (near, 100e-12)):
        line = np.array([-span, span])
        axis.plot(line * 1e12, ICP * line * 1e15, "k--", linewidth=0.6, label="Icp x phase")
        axis.set_xlabel("phase error, fb lagging ref (ps)")
        axis.grid(True, alpha=0.3)
    full.set_ylabel("net charge per cycle (fC)")
    near.legend(fontsize=7)
    figure.suptitle(f"Charge per cycle against phase error, vctrl {vctrl} V\n{label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def worst_ripple(spec):
    """Folder of the ripple run with the largest ripple, and that ripple in mV."""
    runs = sorted((Path(spec) / "ripple").glob("*_vctrl_*"))
    if not runs:
        raise MeasureError(f"{spec}/ripple holds no run")
    ripples = [(value(folder, "ripple_mv"), folder) for folder in runs]
    worst = max(ripples, key=lambda item: item[0])
    return worst[1], worst[0]


def plot_ripple(spec, out, label):
    folder, ripple = worst_ripple(spec)
    time, (vctrl, current, dump) = read_wrdata(folder / "final.txt", 3)
    cycles = int(round((time[-1] - FIRST_EDGE) / PERIOD - 1.5))
    start = FIRST_EDGE + (cycles - 19.5) * PERIOD
    window = time >= start
    t, v = time[window], vctrl[window]
    slope, offset = np.polyfit(t - t[0], v, 1)
    last_edge = FIRST_EDGE + cycles * PERIOD
    edge = (time >= last_edge - 1e-9) & (time <= last_edge + 3e-9)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5))
    top.plot((t - t[0]) * 1e9, (v - offset - slope * (t - t[0])) * 1e3, linewidth=0.8)
    top.set_xlabel("time in the last 20 cycles (ns)")
    top.set_ylabel("vctrl, drift removed (mV)")
    top.set_title(f"Ripple at the null, {folder.name} ({ripple:.3g} mV peak to peak)\n{label}", fontsize=9)
    top.grid(True, alpha=0.3)
    bottom.plot((time[edge] - last_edge) * 1e12, current[edge] * 1e6, linewidth=0.8)
    bottom.set_xlabel("time from the last ref edge (ps)")
    bottom.set_ylabel("current into the filter (uA)")
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    return folder.name


def mismatch_samples(spec):
    """Mismatch of each sample, by corner."""
    found = {}
    for folder in sorted((Path(spec) / "mismatch").glob("*_sample_*")):
        corner = folder.name.rsplit("_sample_", 1)[0]
        found.setdefault(corner, []).append(value(folder, "mismatch_pct"))
    if not found:
        raise MeasureError(f"{spec}/mismatch holds no sample")
    return found


def plot_mismatch(spec, out, label):
    samples = mismatch_samples(spec)
    corners = [corner for corner in CORNERS if corner in samples]
    figure, axis = plt.subplots(figsize=(7, 3.6))
    for index, corner in enumerate(corners):
        values = np.array(samples[corner])
        spread = 3 * values.std(ddof=1) if len(values) > 1 else 0.0
        axis.plot(np.full(len(values), index), values, "o", markersize=3, alpha=0.6)
        axis.errorbar(index + 0.25, values.mean(), yerr=spread, fmt="s", color="k", markersize=4, capsize=3)
    for limit in (-MISMATCH_LIMIT, MISMATCH_LIMIT):
        axis.axhline(limit, color="r", linewidth=0.8, linestyle="--")
    axis.set_xticks(range(len(corners)), corners)
    axis.set_ylabel("up/down mismatch, worst over vctrl (%)")
    axis.set_title(f"Mismatch samples, with mean and 3 sigma\n{label}", fontsize=9)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def plot_wake(spec, out, label, corners=CORNERS):
    figure, axis = plt.subplots(figsize=(7, 3.6))
    for corner in corners:
        folder = run_folder(spec, "wake", corner)
        for data, style in (("wake_from_vss.txt", "-"), ("wake_from_vdda.txt", "--")):
            time, (vctrl, ready) = read_wrdata(folder / data, 2)
            axis.plot(time * 1e9, vctrl, style, linewidth=0.8, label=f"{corner}, {data[10:-4]}")
    axis.axvline(210, color="k", linewidth=0.6)
    axis.set_xlabel("time (ns), pd falls at 10 ns")
    axis.set_ylabel("vctrl (V)")
    axis.set_title(f"Wake-up from power-down, filter nodes from either rail\n{label}", fontsize=9)
    axis.legend(fontsize=6, ncol=2)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="the run's spec folder, such as build/signoff/spacp/spec")
    parser.add_argument("out", help="folder for the PNG files")
    parser.add_argument("--label", required=True, help="the run that made the data, printed on each plot")
    parser.add_argument("--only", nargs="*", default=["slope", "ripple", "mismatch", "wake"])
    arguments = parser.parse_args()
    out = Path(arguments.out)
    makers = {
        "slope": lambda: plot_slope(arguments.spec, out / "slope.png", arguments.label),
        "ripple": lambda: plot_ripple(arguments.spec, out / "ripple_worst.png", arguments.label),
        "mismatch": lambda: plot_mismatch(arguments.spec, out / "mismatch.png", arguments.label),
        "wake": lambda: plot_wake(arguments.spec, out / "wake.png", arguments.label),
    }
    try:
        for name in arguments.only:
            if name not in makers:
                raise MeasureError(f"no plot named {name}")
            makers[name]()
    except MeasureError as error:
        sys.exit(f"datasheet_plots: {error}")


if __name__ == "__main__":
    main()
