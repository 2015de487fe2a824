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
SUPPLY_RANGE = (1.08, 1.32)

# near-zero runs
# Points 10 ps apart differ by only 1 fC a cycle. At the configuration's reltol of 1e-4 a run's charge
# moved by up to 0.15 fC with its time steps, and it settles over about 10 cycles after the detector is
# enabled. These runs therefore settle for 6 cycles at the configuration's reltol and then run 8 more
# whose pump pulses are simulated at reltol 1e-6. Both the averaged cycles and the ones the settling
# check compares them with are among these 8.
NEAR_PHASES_PS = [-10, 0, 10]
NEAR_CYCLES = 14
NEAR_TIGHT_CYCLES = 2 * AVERAGED
NEAR_RELTOL = 1e-6
# a near-zero slope may move by at most this much of Icp between the last cycles and the ones before
SETTLED_PCT = 1.0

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


def charges_at(folder, tag, vdda, vddd, vctrl, phases, cycles, reltol=None, probed_phase=None, gates=GATES,
               tight_cycles=None):
    """Charge of every cycle at each phase error (ps), and the signals of the run at probed_phase."""
    found, probed = [], None
    for phase in phases:
        probes = steering_probes(gates) if phase == probed_phase else PROBES
        time, signals = core_run(folder, f"{tag}{phase:+d}", vdda, vddd, vctrl, phase * 1e-12, cycles, probes, reltol,
                                 tight_cycles)
        found.append(charges_per_cycle(time, signals["i(vsense)"], cycles))
        if phase == probed_phase:
            probed = time, signals
    return found, probed


def settled(per_cycle, averaged=AVERAGED):
    """Mean charge of the last cycles of each run."""
    return [np.mean(charges[-averaged:]) for charges in per_cycle]


def settling_pct(phases_ps, per_cycle, icp=ICP, averaged=AVERAGED, tight_cycles=None):
    """Largest change of a segment's slope, in percent of icp, from the cycles before the last ones to the last ones."""
    if any(len(charges) < 2 * averaged for charges in per_cycle):
        raise MeasureError(f"a settling check needs {2 * averaged} cycles a run")
    if tight_cycles is not None and tight_cycles < 2 * averaged:
        raise MeasureError(f"a settling check needs {2 * averaged} cycles at the tight tolerance, not {tight_cycles}")
    phases = [phase * 1e-12 for phase in phases_ps]
    *_, last = slope_error_pct(phases, settled(per_cycle, averaged), icp)
    *_, before = slope_error_pct(phases, [np.mean(charges[-2 * averaged:-averaged]) for charges in per_cycle], icp)
    return 100 * float(np.max(np.abs(last - before))) / icp


def near_settling(*runs, tight_cycles=NEAR_TIGHT_CYCLES):
    """Worst settling_pct over (phases_ps, per_cycle) sets of runs; unsettled runs give no figure."""
    worst = max(settling_pct(phases, per_cycle, tight_cycles=tight_cycles) for phases, per_cycle in runs)
    if not worst <= SETTLED_PCT:
        raise MeasureError(f"the near-zero slope still moved by {worst:.3g}% of Icp over the last cycles")
    return worst


def steering_figures(time, signals, gates=GATES, cycles=NEAR_CYCLES):
    """Steering skews and cascode bias shifts from a run near zero phase error."""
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
        far_phases = [phase for phase in PHASES_PS if phase not in NEAR_PHASES_PS]
        far, _ = charges_at(folder, "phase", vdda, vddd, vctrl, far_phases, CYCLES)
        near, probed = charges_at(folder, "phase", vdda, vddd, vctrl, NEAR_PHASES_PS, NEAR_CYCLES, NEAR_RELTOL,
                                  probed_phase=0, gates=gates, tight_cycles=NEAR_TIGHT_CYCLES)
        found = dict(zip(far_phases + NEAR_PHASES_PS, settled(far) + settled(near)))
        charges = [found[phase] for phase in PHASES_PS]
        error, segment, _ = slope_error_pct([p * 1e-12 for p in PHASES_PS], charges, ICP)
        other = SUPPLY_RANGE[0] if abs(vddd - SUPPLY_RANGE[1]) < abs(vddd - SUPPLY_RANGE[0]) else SUPPLY_RANGE[1]
        split, _ = charges_at(folder, "split", vdda, other, vctrl, SPLIT_PHASES_PS, NEAR_CYCLES, NEAR_RELTOL,
                              tight_cycles=NEAR_TIGHT_CYCLES)
        split_error, *_ = slope_error_pct([p * 1e-12 for p in SPLIT_PHASES_PS], settled(split), ICP)
        settling = near_settling((NEAR_PHASES_PS, near), (SPLIT_PHASES_PS, split))
        skew_on, skew_off, shifts = steering_figures(*probed, gates)
    except (KeyError, ValueError, OSError, MeasureError) as error:
        sys.exit(f"slope: {error}")
    for phase, value in zip(PHASES_PS, charges):
        print(f"charge_{'m' if phase < 0 else 'p'}{abs(phase)}ps_fc = {value * 1e15:.5g}")
    print(f"worst_segment_ps = {segment[0] * 1e12:.4g}")
    print(f"split_supply_vddd = {other:.3g}")
    print(f"split_slope_error_pct = {split_error:.4g}")
    print(f"near_settling_pct = {settling:.3g}")
    print(f"steer_skew_on_ps = {skew_on * 1e12:.3g}")
    print(f"steer_skew_off_ps = {skew_off * 1e12:.3g}")
    for name, shift in shifts.items():
        print(f"{name}_shift_mv = {shift * 1e3:.3g}")
    print(f"slope_error_pct = {max(error, split_error):.4g}")


if __name__ == "__main__":
    main()
