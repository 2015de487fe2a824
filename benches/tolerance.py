#!/usr/bin/env python3
"""Charge error and cost of the lock bench's tolerance settings, on fixed-phase runs of the core."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, read_wrdata  # noqa: E402
from pump_runs import FIRST_EDGE, PERIOD, charges_per_cycle, cycle_edges, deck  # noqa: E402

CYCLES = 20
TIGHT_CYCLES = 12
COMPARED = 8
PROBES = ("i(vsense)", "v(vctrl)", "v(xcore.vc1)")

# the lock deck's own settings outside the spans
LOOSE = "reltol=1e-3 trtol=7 chgtol=1e-14 method=gear"
SOLVER = "klu"
STEP = "100p"

# spans about each ref source edge, as in the lock deck
SPAN_BEFORE = 0.5e-9
SPAN_AFTER = 1.9e-9

# filter charge from its nodes, nominal values
C1 = 80e-12
C2 = 5.2e-12

# name, options outside and inside the spans, and a step cap where it differs from the step
REFERENCE = ("reference", "reltol=1e-6", None, None)
CANDIDATES = [
    ("loose", LOOSE, None, None),
    ("span_1e6", LOOSE, "reltol=1e-6", None),
    ("span_1e5", LOOSE, "reltol=1e-5", None),
    ("span_3e5", LOOSE, "reltol=3e-5", None),
    ("span_1e4", LOOSE, "reltol=1e-4", None),
    ("span_1e3_trtol1", LOOSE, "trtol=1", None),
    ("span_1e4_trtol1", LOOSE, "reltol=1e-4 trtol=1", None),
    ("span_1e3_chgtol", LOOSE, "chgtol=1e-16", None),
    ("span_1e4_chgtol", LOOSE, "reltol=1e-4 chgtol=1e-16", None),
    ("span_1e4_trap", LOOSE, "reltol=1e-4 method=trap", None),
    ("span_1e5_trap", LOOSE, "reltol=1e-5 method=trap", None),
    ("span_1e5_cap200p", LOOSE, "reltol=1e-5", "200p"),
    ("span_1e5_cap1n", LOOSE, "reltol=1e-5", "1n"),
    ("span_1e5_trap_cap1n", LOOSE, "reltol=1e-5 method=trap", "1n"),
    ("span_1e3_chgtol15", LOOSE, "chgtol=1e-15", None),
    ("span_1e4_trtol07", LOOSE, "reltol=1e-4 trtol=0.7", None),
    ("span_1e3_trtol007", LOOSE, "trtol=0.07", None),
    ("span_1e3_trtol007_trap", LOOSE, "trtol=0.07 method=trap", None),
    ("span_1e4_trtol1_trap", LOOSE, "reltol=1e-4 trtol=1 method=trap", None),
]
JOBS = 2


def spans(cycles, tight_cycles):
    """Start and end of the tight span about each ref edge of the last tight_cycles cycles."""
    if not 0 < tight_cycles <= cycles:
        raise MeasureError(f"{tight_cycles} tight cycles do not fit in {cycles}")
    return [(edge - SPAN_BEFORE, edge + SPAN_AFTER) for edge in cycle_edges(cycles)[-tight_cycles:]]


def span_steps(windows, tight, loose):
    """Control lines that run at the loose options and switch to the tight ones inside each window."""
    lines = []
    for start, end in windows:
        lines += [f"stop when time > {start:.6g}", "resume" if lines else "run", "delete all", f"option {tight}",
                  f"stop when time > {end:.6g}", "resume", "delete all", f"option {loose}"]
    return "\n".join(lines + ["resume"])


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise MeasureError(f"the core deck holds {text.count(old)} copies of {old!r}, not one")
    return text.replace(old, new)


def setting_deck(vdda, vddd, vctrl, phase, data, loose, tight, cap=None):
    """The fixed-phase core deck run at the lock deck's loose options, tightened inside the spans where tight is given."""
    text = deck(vdda, vddd, vctrl, phase, CYCLES, data, PROBES)
    stop = FIRST_EDGE + (CYCLES + 1.5) * PERIOD
    tran = f".tran {STEP} {stop}" + (f" 0 {cap}" if cap else "")
    text = replace_once(text, f"\n.tran 50p {stop}\n", f"\n.options {loose} {SOLVER}\n{tran}\n")
    if tight:
        text = replace_once(text, "\nrun\n", "\n" + span_steps(spans(CYCLES, TIGHT_CYCLES), tight, loose) + "\n")
    return replace_once(text, "\nquit\n", "\nrusage traniter\nquit\n")


def simulate(folder, name, text):
    """Run one deck and return its CPU seconds and Newton iterations; an ngspice error raises MeasureError."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    with open(Path(folder) / f"{name}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = (Path(folder) / f"{name}.log").read_text()
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "Timestep too small" in line or "aborted" in line]
    if process.returncode or bad:
        raise MeasureError(f"ngspice failed on {name}: {(bad or ['exit code %d' % process.returncode])[0]}")
    iterations = re.findall(r"^Transient iterations = (\d+)\s*$", text, re.M)
    if len(iterations) != 1:
        raise MeasureError(f"{name} gives {len(iterations)} counts of its iterations, not one")
    return usage.ru_utime + usage.ru_stime, int(iterations[0])


def filter_charge(time, vctrl, vc1, at):
    """Charge held by the filter's capacitors at the given times."""
    return C1 * np.interp(at, time, vc1) + C2 * np.interp(at, time, vctrl)


def setting_run(folder, setting, vdda, vddd, vctrl, phase):
    """Charges of the compared cycles, the filter's charge gained over them, and the cost of one setting."""
    name, loose, tight, cap = setting
    data = f"{name}.txt"
    (Path(folder) / data).unlink(missing_ok=True)
    seconds, iterations = simulate(folder, name, setting_deck(vdda, vddd, vctrl, phase, data, loose, tight, cap))
    time, (current, volts, vc1) = read_wrdata(Path(folder) / data, len(PROBES))
    charges = charges_per_cycle(time, current, CYCLES)[-COMPARED:]
    edges = cycle_edges(CYCLES)[-COMPARED:]
    ends = np.array([edges[0] - PERIOD / 2, edges[-1] + PERIOD / 2])
    if ends[-1] > time[-1]:
        raise MeasureError(f"{name} ended at {time[-1]:g} s, before its last compared cycle")
    held = np.diff(filter_charge(time, volts, vc1, ends))[0]
    return charges, held, (seconds, len(time), iterations)


def errors(charges, held, reference_charges, reference_held):
    """Mean and worst cycle's charge error, and the error of the filter's charge a cycle, against the reference."""
    charges, reference_charges = np.asarray(charges), np.asarray(reference_charges)
    if charges.shape != reference_charges.shape or len(charges) == 0:
        raise MeasureError("the setting and the reference compare different cycles")
    difference = charges - reference_charges
    worst = difference[np.argmax(np.abs(difference))]
    return difference.mean(), worst, (held - reference_held) / len(charges)


def print_cost(name, seconds, points, iterations):
    print(f"{name}_cpu_s = {seconds:.4g}")
    print(f"{name}_points = {points}")
    print(f"{name}_iterations = {iterations}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdda = float(os.environ["SIGNOFF_VDD"])
        vddd = float(os.environ.get("SIGNOFF_VDDD", vdda))
        vctrl = float(os.environ["SIGNOFF_VCTRL"])
        phase = float(os.environ["SIGNOFF_PHASE"]) * 1e-12
        settings = [REFERENCE] + CANDIDATES
        with ThreadPoolExecutor(JOBS) as pool:
            runs = list(pool.map(lambda setting: setting_run(folder, setting, vdda, vddd, vctrl, phase), settings))
    except (KeyError, ValueError, OSError, MeasureError) as error:
        sys.exit(f"tolerance: {error}")
    (reference_charges, reference_held, cost), *others = runs
    print(f"reference_charge_fc = {reference_charges.mean() * 1e15:.5g}")
    print_cost("reference", *cost)
    for (name, *_), (charges, held, cost) in zip(CANDIDATES, others):
        mean, worst, state = errors(charges, held, reference_charges, reference_held)
        print(f"{name}_error_fc = {mean * 1e15:.4g}")
        print(f"{name}_worst_fc = {worst * 1e15:.4g}")
        print(f"{name}_state_error_fc = {state * 1e15:.4g}")
        print_cost(name, *cost)


if __name__ == "__main__":
    main()
