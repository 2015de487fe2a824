#!/usr/bin/env python3
"""Charge per cycle against phase error, and the worst deviation of its slope from Icp."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, crossings, slope_error_pct  # noqa: E402
from pump_runs import ENABLE_AT, FIRST_EDGE, PERIOD, PROBES, charges_per_cycle, core_run, cycle_edges  # noqa: E402

ICP = 100e-6
PHASES_PS = [-500, -250, -100, -10, 0, 10, 100, 250, 500]
SPLIT_PHASES_PS = [-10, 10]
CYCLES = 6
AVERAGED = 4
# At +-10 ps a 0.25 fC error moves the figure by 25%, and at reltol 1e-4 the charge near zero was off by up
# to 0.07 fC and still settling after 6 cycles. These runs are longer and tighter than the wide ones.
NEAR_ZERO_PS = 10
NEAR_ZERO_CYCLES = 10
NEAR_ZERO_RELTOL = 1e-5
SUPPLY_RANGE = (1.08, 1.32)

GATE_NETS = {"up": ("gate_pout", "gate_pidle", -1), "dn": ("gate_nout", "gate_nidle", 1)}
BIASES = {"vcasp": "v(xcore.vcasp)", "vcasn": "v(xcore.vcasn)"}


def gate_probes(prefix):
    return {side: (f"v({prefix}{output})", f"v({prefix}{idle})", sign) for side, (output, idle, sign) in GATE_NETS.items()}


GATES = gate_probes("xcore.xcp.xpump.")


def locate_gates(netlist):
    """The cascode gates' probes: hierarchical in the schematic, flattened as xpump_NET in an extraction."""
    if re.search(r"^\s*\.subckt\s+spacp_pump\b", netlist, re.M | re.I):
        return GATES
    nets = [net for output, idle, _ in GATE_NETS.values() for net in (output, idle)]
    if all(re.search(rf"\bxpump_{net}\b", netlist, re.I) for net in nets):
        return gate_probes("xcore.xcp.xpump_")
    raise MeasureError("the pump's cascode gates are in neither a schematic nor an extracted spacp_cp")


def steering_probes(gates):
    return PROBES + tuple(name for pair in gates.values() for name in pair[:2]) + tuple(BIASES.values())


def steering_times(time, output_gate, idle_gate, sign, start, stop):
    """Turn-on and turn-off of one side between start and stop.

    The two cascodes of a side share their source and size, so the current splits evenly where their
    gates cross. sign is +1 for NMOS cascodes (on when the gate is high) and -1 for PMOS ones.
    """
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 3:
        raise MeasureError(f"no samples between {start:g} and {stop:g} s")
    t = time[inside]
    lead = sign * (output_gate[inside] - idle_gate[inside])
    turn_on = crossings(t, lead, 0.0)
    turn_off = crossings(t, lead, 0.0, rising=False)
    if len(turn_on) != 1 or len(turn_off) != 1 or turn_off[0] <= turn_on[0]:
        raise MeasureError(f"expected one steering pulse between {start:g} and {stop:g} s, "
                           f"found {len(turn_on)} turn-ons and {len(turn_off)} turn-offs")
    return turn_on[0], turn_off[0]


def steering_skews(time, signals, edges, gates=GATES):
    """Mean dn minus up steering time at turn-on and at turn-off, over the cycles around the given ref edges."""
    missing = [name for pair in gates.values() for name in pair[:2] if name not in signals]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} in the run")
    on, off = [], []
    for edge in edges:
        window = (edge - PERIOD / 2, edge + PERIOD / 2)
        up = steering_times(time, signals[gates["up"][0]], signals[gates["up"][1]], gates["up"][2], *window)
        dn = steering_times(time, signals[gates["dn"][0]], signals[gates["dn"][1]], gates["dn"][2], *window)
        on.append(dn[0] - up[0])
        off.append(dn[1] - up[1])
    return float(np.mean(on)), float(np.mean(off))


def mean_over(time, value, start, stop):
    """Time average of value from start to stop."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError(f"no samples between {start:g} and {stop:g} s")
    return np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def bias_shift(time, value, static, switching):
    """Mean of value over the switching window less its mean over the static window."""
    return mean_over(time, value, *switching) - mean_over(time, value, *static)


def run_settings(phase):
    """Cycles and reltol (None for the configuration's) of the run at a phase error in ps."""
    if abs(phase) <= NEAR_ZERO_PS:
        return NEAR_ZERO_CYCLES, NEAR_ZERO_RELTOL
    return CYCLES, None


def charges_at(folder, tag, vdda, vddd, vctrl, phases, probed_phase=None, gates=GATES):
    """Mean charge per cycle at each phase error (ps), the signals and cycles of the run at probed_phase, and
    the largest change of a near-zero run's average against the cycles just before it."""
    found, probed, settling = [], None, 0.0
    for phase in phases:
        cycles, reltol = run_settings(phase)
        probes = steering_probes(gates) if phase == probed_phase else PROBES
        time, signals = core_run(folder, f"{tag}{phase:+d}", vdda, vddd, vctrl, phase * 1e-12, cycles, probes, reltol)
        charges = charges_per_cycle(time, signals["i(vsense)"], cycles)
        found.append(charges[-AVERAGED:].mean())
        if abs(phase) <= NEAR_ZERO_PS:
            settling = max(settling, abs(found[-1] - charges[-2 * AVERAGED:-AVERAGED].mean()))
        if phase == probed_phase:
            probed = time, signals, cycles
    return found, probed, settling


def steering_figures(time, signals, cycles, gates=GATES):
    """Steering skews and cascode bias shifts from a run of the given cycles near zero phase error."""
    edges = cycle_edges(cycles)[-AVERAGED:]
    skew_on, skew_off = steering_skews(time, signals, edges, gates)
    # the detector is held off until ENABLE_AT, so the biases are static before it
    static = (FIRST_EDGE, ENABLE_AT)
    switching = (edges[0] - PERIOD / 2, edges[-1] + PERIOD / 2)
    shifts = {name: bias_shift(time, signals[probe], static, switching) for name, probe in BIASES.items()}
    return skew_on, skew_off, shifts


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdda = float(os.environ["SIGNOFF_VDD"])
        vddd = float(os.environ.get("SIGNOFF_VDDD", vdda))
        vctrl = float(os.environ["SIGNOFF_VCTRL"])
        gates = locate_gates(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
        charges, probed, settling = charges_at(folder, "phase", vdda, vddd, vctrl, PHASES_PS, probed_phase=0, gates=gates)
        error, segment, _ = slope_error_pct([p * 1e-12 for p in PHASES_PS], charges, ICP)
        other = SUPPLY_RANGE[0] if abs(vddd - SUPPLY_RANGE[1]) < abs(vddd - SUPPLY_RANGE[0]) else SUPPLY_RANGE[1]
        split, _, split_settling = charges_at(folder, "split", vdda, other, vctrl, SPLIT_PHASES_PS)
        split_error, *_ = slope_error_pct([p * 1e-12 for p in SPLIT_PHASES_PS], split, ICP)
        skew_on, skew_off, shifts = steering_figures(*probed, gates)
    except (KeyError, ValueError, OSError, MeasureError) as error:
        sys.exit(f"slope: {error}")
    for phase, value in zip(PHASES_PS, charges):
        print(f"charge_{'m' if phase < 0 else 'p'}{abs(phase)}ps_fc = {value * 1e15:.5g}")
    print(f"worst_segment_ps = {segment[0] * 1e12:.4g}")
    print(f"near_zero_settling_fc = {max(settling, split_settling) * 1e15:.3g}")
    print(f"split_supply_vddd = {other:.3g}")
    print(f"split_slope_error_pct = {split_error:.4g}")
    print(f"steer_skew_on_ps = {skew_on * 1e12:.3g}")
    print(f"steer_skew_off_ps = {skew_off * 1e12:.3g}")
    for name, shift in shifts.items():
        print(f"{name}_shift_mv = {shift * 1e3:.3g}")
    print(f"slope_error_pct = {max(error, split_error):.4g}")


if __name__ == "__main__":
    main()
