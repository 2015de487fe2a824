#!/usr/bin/env python3
"""Reference spur on the real-number model fitted to the core at this corner, and the model's agreement."""

import cmath
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, crossings, fundamental, read_wrdata, spur_dbc  # noqa: E402
from pump_runs import (BIAS_INPUT, FIRST_EDGE, FREF, PERIOD, ROOT, VCO_LOAD, charges_per_cycle, circuit,  # noqa: E402
                       core_run, cycle_edges, simulate)
from ripple import WINDOW_CYCLES, null_phase, window_figures  # noqa: E402
from slope import locate_gates, steering_times  # noqa: E402

KVCO = 500e6
VCTRL_POINTS = (0.4, 0.55, 0.7)
# Runs at these phase errors give the model's parameters, and the model must then predict the checked ones.
FIT_PHASES = (-300e-12, -50e-12, 0.0, 50e-12, 300e-12)
CHECK_PHASES = (-100e-12, 100e-12)
# Core runs that run at once, each in its own ngspice of one thread. A planted fault reruns this bench two
# corners at a time, so one run at a time would leave most of the cores idle for the faults' whole phase.
CORE_JOBS = 4
CYCLES = 5
AVERAGED = 3
# the core runs' time step is capped here instead of at 50 ps (see the run times)
MAX_STEP = 200e-12
# the sources' 50 ps ramps cross mid-supply 25 ps after they start
SOURCE_DELAY = 25e-12

# The model's runs at the fit and check phases last as long as the core runs, because vctrl drifts alike in both.
MODEL_CYCLES = 8
FINAL_CYCLES = 100
# the model's null search ends well inside the transistors' 0.5 fC, because its charge has no numerical noise
MODEL_TOLERANCE = 1e-19
MODEL_STEPS = 8
# the fundamental of the two halves of the window may differ by this much once the ripple has settled
SETTLED = 0.01
# the lags' fit stops once a step moves neither lag by more than this
LAG_STEP = 0.01e-12
LAG_ITERATIONS = 20

# the filter's admittance is read at a frequency where R, C1 and C2 each carry a fair share of it
AC_FREQUENCY = 10e6
HOLD_RESISTANCE = 100e3
SWEEP = (0.4, 0.7, 0.05)

SIDES = ("up", "dn")


# block runs

def block_deck(vdda, vddd):
    """Pump currents against vctrl with each side steered alone and both together, and the preset paths on and off."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    low, high, step = SWEEP
    sweep = f"dc vforce {low} {high + step / 100:g} {step}"
    probes = "i(vforce) i(vpreset_vctrl) i(vpreset_vc1)"
    return f"""* spacp pump currents and preset paths for the model
.include "{header}"
.include "{netlist}"

vdda vdda 0 {vdda}
vddd vddd 0 {vddd}
vsupply vsupply 0 {vdda}

{BIAS_INPUT}
vbiasen bias_en 0 {vddd}
vkick bias_kick 0 0
vbufen buf_en 0 {vddd}
vup up 0 {vdda}
vdn dn 0 0
xbias ibias bias_en bias_kick iref_p iref_n vcasp vcasn ibuf_p ibuf_n vdda 0 spacp_bias
xcp up dn vctrl iref_p iref_n vcasp vcasn ibuf_p ibuf_n buf_en vdda 0 spacp_cp
vforce vctrl 0 0.55

* preset paths, both nodes forced to vctrl through ammeters
vpreset preset_en 0 {vddd}
epreset_vctrl preset_vctrl_force 0 vctrl 0 1
vpreset_vctrl preset_vctrl_force preset_vctrl 0
epreset_vc1 preset_vc1_force 0 vctrl 0 1
vpreset_vc1 preset_vc1_force preset_vc1 0
xpreset preset_vctrl preset_vc1 preset_en vdda 0 spacp_preset

.control
{sweep}
wrdata up_alone.txt {probes}
alter vpreset dc=0
alter vup dc=0
alter vdn dc={vdda}
{sweep}
wrdata dn_alone.txt {probes}
alter vup dc={vdda}
{sweep}
wrdata both.txt {probes}
quit
.endc
.end
"""


def filter_deck(vdda, vddd, vctrl):
    """The core with its detector held off and vctrl held through HOLD_RESISTANCE, driven by 1 A of AC."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    return f"""* spacp filter admittance at vctrl for the model
.include "{header}"
.include "{netlist}"
.include "{ROOT}/cells/spacp_core.spice"

{circuit(vdda, vddd, 0.0, detector_enabled=False)}
rhold vctrl hold {HOLD_RESISTANCE:g}
vhold hold 0 {vctrl}
iprobe 0 vctrl dc 0 ac 1

.control
ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}
wrdata filter.txt v(vctrl) v(xcore.vc1)
quit
.endc
.end
"""


def at_points(sweep, values, points=VCTRL_POINTS):
    """values at each of points of a dc sweep; a point missing from the sweep fails."""
    found = []
    for point in points:
        index = np.nonzero(np.abs(sweep - point) < 1e-6)[0]
        if len(index) != 1:
            raise MeasureError(f"the dc sweep holds no point at {point} V")
        found.append(values[index[0]])
    return np.array(found)


def pump_currents(up_alone, dn_alone, both):
    """Up and down currents from each side alone and from both steered into vctrl.

    The mean comes from the single-side runs, and the difference from the run with both sides steered, where
    neither side's idle current is left on dump.
    """
    mean = (np.asarray(up_alone) + np.asarray(dn_alone)) / 2
    difference = np.asarray(both)
    return mean + difference / 2, mean - difference / 2


def thevenin(volts, current_in):
    """Open-circuit voltage and resistance of a path into which current_in flows when forced to volts."""
    slope, offset = np.polyfit(volts, current_in, 1)
    if not slope > 0:
        raise MeasureError("the preset path conducts no current")
    return -offset / slope, 1 / slope


def filter_values(z_vctrl, z_vc1, frequency, hold=HOLD_RESISTANCE, vco=VCO_LOAD):
    """R, C1 and C2 from the voltages on vctrl and vc1 for 1 A into vctrl at one frequency.

    C2 leaves out the VCO's load and the holding resistor is taken away. vc1 sees vctrl through R alone,
    so vctrl / vc1 = 1 + j w R C1, and what is left of vctrl's admittance after C2 is (1 - vc1 / vctrl) / R.
    """
    omega = 2 * math.pi * frequency
    if z_vctrl == 0 or z_vc1 == 0:
        raise MeasureError("the filter's AC response is zero")
    through = 1 - z_vc1 / z_vctrl
    admittance = 1 / z_vctrl - 1 / hold
    if not (through.real > 0 and admittance.real > 0):
        raise MeasureError("the filter's AC response has no resistive part")
    resistance = through.real / admittance.real
    c2 = (admittance.imag - through.imag / resistance) / omega - vco
    c1 = (z_vctrl / z_vc1).imag / (omega * resistance)
    if not (c1 > 0 and c2 > 0):
        raise MeasureError(f"the filter reads C1 {c1:g} F and C2 {c2:g} F")
    return resistance, c1, c2


def block_parameters(folder, vdda, vddd):
    """Pump currents, leakage and preset of the model, from DC runs of the pump, bias and preset."""
    simulate(folder, "blocks", block_deck(vdda, vddd))
    runs = {}
    for name in ("up_alone", "dn_alone", "both"):
        sweep, (pump, preset_vctrl, preset_vc1) = read_wrdata(Path(folder) / f"{name}.txt", 3)
        runs[name] = sweep, pump, preset_vctrl, preset_vc1
    sweep, pump, preset_vctrl, preset_vc1 = runs["up_alone"]
    icp_up, icp_dn = pump_currents(at_points(sweep, pump), -at_points(*runs["dn_alone"][:2]),
                                   at_points(*runs["both"][:2]))
    vctrl_open, vctrl_resistance = thevenin(sweep, preset_vctrl)
    vc1_open, vc1_resistance = thevenin(sweep, preset_vc1)
    sweep, _, leak_vctrl, leak_vc1 = runs["dn_alone"]
    return {
        "Icp_up": icp_up, "Icp_dn": icp_dn,
        "leak_vctrl": -at_points(sweep, leak_vctrl), "leak_vc1": -at_points(sweep, leak_vc1),
        "preset_ratio": (vctrl_open + vc1_open) / 2 / vdda,
        "R_preset_vctrl": vctrl_resistance, "R_preset_vc1": vc1_resistance,
    }


def filter_parameters(folder, vdda, vddd):
    (Path(folder) / "filter.txt").unlink(missing_ok=True)
    simulate(folder, "filter", filter_deck(vdda, vddd, VCTRL_POINTS[1]))
    data = np.loadtxt(Path(folder) / "filter.txt", ndmin=2)
    if data.shape != (1, 6) or not np.all(np.isfinite(data)):
        raise MeasureError(f"filter.txt holds {data.shape} values, not one frequency of two complex voltages")
    _, vctrl_re, vctrl_im, _, vc1_re, vc1_im = data[0]
    resistance, c1, c2 = filter_values(complex(vctrl_re, vctrl_im), complex(vc1_re, vc1_im), AC_FREQUENCY)
    return {"R": resistance, "C1": c1, "C2": c2, "Cvco": VCO_LOAD}


# core runs

def pulses(time, value, level, edges):
    """Rise and fall of the one pulse of value in each reference cycle centred on edges."""
    rising, falling = crossings(time, value, level), crossings(time, value, level, rising=False)
    found = []
    for edge in edges:
        rise = rising[(rising > edge - PERIOD / 2) & (rising < edge + PERIOD / 2)]
        fall = falling[(falling > edge - PERIOD / 2) & (falling < edge + PERIOD / 2)]
        if len(rise) != 1 or len(fall) != 1 or fall[0] <= rise[0]:
            raise MeasureError(f"expected one pulse in the cycle of {edge:g} s, found {len(rise)} rises and {len(fall)} falls")
        found.append((rise[0], fall[0]))
    return np.array(found)


def detector_timing(up, dn, ref_edges, phase):
    """Detector delays, reset delays and pulse widths, averaged over the cycles.

    up and dn are (rise, fall) pairs, one a cycle, and ref_edges the reference source's mid-supply crossings.
    The reset delays run from the later rise, and the separation is dn's rise less up's.
    """
    later = np.maximum(up[:, 0], dn[:, 0])
    return {
        "t_ref_up": np.mean(up[:, 0] - ref_edges),
        "t_fb_dn": np.mean(dn[:, 0] - ref_edges - phase),
        "separation": np.mean(dn[:, 0] - up[:, 0]),
        "t_reset_up": np.mean(up[:, 1] - later),
        "t_reset_dn": np.mean(dn[:, 1] - later),
        "up_width": np.mean(up[:, 1] - up[:, 0]),
        "dn_width": np.mean(dn[:, 1] - dn[:, 0]),
    }


def steering_delays(time, signals, gates, up, dn, edges):
    """Each side's turn-on and turn-off after its detector output's edges, averaged over the cycles."""
    delays = {f"tau_{side}_{end}": [] for side in SIDES for end in ("on", "off")}
    for k, edge in enumerate(edges):
        for side, pulse in (("up", up[k]), ("dn", dn[k])):
            output, idle, sign = gates[side]
            turn_on, turn_off = steering_times(time, signals[output], signals[idle], sign, edge - PERIOD / 2,
                                               edge + PERIOD / 2)
            delays[f"tau_{side}_on"].append(turn_on - pulse[0])
            delays[f"tau_{side}_off"].append(turn_off - pulse[1])
    return {name: float(np.mean(values)) for name, values in delays.items()}


def core_point(folder, vdda, vddd, vctrl, phase, gates=None):
    """Net charge per cycle and detector timing at one phase error, and the steering delays where gates are given."""
    probes = ("v(vctrl)", "i(vsense)", "v(xcore.up)", "v(xcore.dn)")
    if gates:
        probes += tuple(name for side in SIDES for name in gates[side][:2])
    name = f"core_{vctrl:g}_{phase * 1e12:+.0f}".replace(".", "p")
    time, signals = core_run(folder, name, vdda, vddd, vctrl, phase, CYCLES, probes, max_step=MAX_STEP)
    edges = cycle_edges(CYCLES)[-AVERAGED:]
    charges = charges_per_cycle(time, signals["i(vsense)"], CYCLES)
    up = pulses(time, signals["v(xcore.up)"], vdda / 2, edges)
    dn = pulses(time, signals["v(xcore.dn)"], vdda / 2, edges)
    point = {"charge": float(np.mean(charges[-AVERAGED:])), "charges": charges,
             "fundamental": phasor(time, signals["v(vctrl)"], fit_window_start())}
    point.update(detector_timing(up, dn, edges + SOURCE_DELAY, phase))
    if gates:
        point.update(steering_delays(time, signals, gates, up, dn, edges))
    return point


def fit_window_start(cycles=CYCLES, averaged=AVERAGED):
    """Start of the averaged cycles, from which the fundamental of a core run or a model run is read to its end."""
    return FIRST_EDGE + (cycles + 0.5 - averaged) * PERIOD


def phasor(time, volts, start):
    """The fundamental of volts at fref from start to the end, as a complex amplitude."""
    amplitude, phase = fundamental(time, volts, FREF, start)
    return amplitude * cmath.exp(1j * phase)


# fit

def interpolation_weights(grid, x):
    """Weights of the grid's points in the model's lookup at x: linear between points, held beyond the ends."""
    weights = np.zeros(len(grid))
    if x <= grid[0]:
        weights[0] = 1
    elif x >= grid[-1]:
        weights[-1] = 1
    else:
        i = int(np.searchsorted(grid, x)) - 1
        fraction = (x - grid[i]) / (grid[i + 1] - grid[i])
        weights[i], weights[i + 1] = 1 - fraction, fraction
    return weights


def edge_charges(points, icp_up, icp_dn, steering, up_widths, dn_widths):
    """Each side's charge at turn-off, beyond Icp over its steered time, at each width of its grid.

    points are runs with their net charge and pulse widths. Each gives one equation in the charges, read at its
    widths as the model reads them. Only the difference of the two sides is measured, so the two charges at the
    first width of each grid, which the run at zero phase error gives together, are split evenly between them.
    """
    rows, remainders = [], []
    for point in points:
        up = icp_up * (point["up_width"] + steering["tau_up_off"] - steering["tau_up_on"])
        dn = icp_dn * (point["dn_width"] + steering["tau_dn_off"] - steering["tau_dn_on"])
        remainders.append(point["charge"] - up + dn)
        rows.append(np.concatenate((interpolation_weights(up_widths, point["up_width"]),
                                    -interpolation_weights(dn_widths, point["dn_width"]))))
    split = np.zeros(len(up_widths) + len(dn_widths))
    split[0] = split[len(up_widths)] = 1
    rows.append(split)
    remainders.append(0.0)
    matrix = np.array(rows)
    if matrix.shape[0] != matrix.shape[1] or abs(np.linalg.det(matrix)) < 1e-12:
        raise MeasureError("the fit runs do not fix every charge of the width grids")
    charges = np.linalg.solve(matrix, np.array(remainders))
    return charges[:len(up_widths)], charges[len(up_widths):]


def fit(vdda, blocks, filter_found, fits):
    """The model's parameters from the block runs and, for each vctrl, the fit runs."""
    parameters = {"vdda": vdda}
    parameters.update(filter_found)
    middle = fits[VCTRL_POINTS[len(VCTRL_POINTS) // 2]]
    for name in ("t_ref_up", "t_fb_dn", "tau_up_on", "tau_up_off", "tau_dn_on", "tau_dn_off"):
        parameters[name] = middle[0.0][name]

    # The detector does not see vctrl, so its reset delays and the width grids are the means over vctrl.
    def mean(name, phase):
        return float(np.mean([fits[vctrl][phase][name] for vctrl in VCTRL_POINTS]))

    phases = sorted(FIT_PHASES)
    parameters["reset_separations"] = [mean("separation", phase) for phase in phases]
    parameters["t_reset_up"] = [mean("t_reset_up", phase) for phase in phases]
    parameters["t_reset_dn"] = [mean("t_reset_dn", phase) for phase in phases]
    up_widths = [mean("up_width", phase) for phase in phases if phase >= 0]
    dn_widths = [mean("dn_width", phase) for phase in reversed(phases) if phase <= 0]

    parameters["vctrl_points"] = VCTRL_POINTS
    for name in ("Icp_up", "Icp_dn", "leak_vctrl", "leak_vc1"):
        parameters[name] = tuple(blocks[name])
    for name in ("preset_ratio", "R_preset_vctrl", "R_preset_vc1"):
        parameters[name] = blocks[name]
    parameters["up_widths"], parameters["dn_widths"] = up_widths, dn_widths
    q_up, q_dn = [], []
    for i, vctrl in enumerate(VCTRL_POINTS):
        up, dn = edge_charges([fits[vctrl][phase] for phase in phases], blocks["Icp_up"][i], blocks["Icp_dn"][i],
                              middle[0.0], up_widths, dn_widths)
        q_up += list(up)
        q_dn += list(dn)
    parameters["q_up"], parameters["q_dn"] = q_up, q_dn
    return parameters


def fit_lags(up, dn, measured, vctrl, points=VCTRL_POINTS, frequency=FREF):
    """Lags of the up and down currents behind their cascode gates at each of points, from fundamentals of vctrl.

    up and dn are the model's fundamentals with one side alone and no lag, and measured the transistors', at runs
    whose vctrl is given. The filter is linear, so a lag d turns a side's fundamental by exp(-j w d). Each side's
    lag is a straight line in vctrl, and the two lines are the least squares fit of the turned sides to the
    transistors, found by Gauss-Newton steps from zero.
    """
    up, dn, measured = (np.asarray(values, complex) for values in (up, dn, measured))
    vctrl = np.asarray(vctrl, float)
    if not (up.shape == dn.shape == measured.shape == vctrl.shape and up.size):
        raise MeasureError("the lags need the same runs of both sides and of the transistors")
    if not (np.any(up) and np.any(dn)):
        raise MeasureError("a side alone gives the model no fundamental")
    offset = vctrl - np.mean(points)
    if np.ptp(offset) == 0:
        raise MeasureError("the lags need runs at two or more vctrl points")
    omega = 2 * math.pi * frequency
    # lag at the middle of the points and its slope in vctrl, up side then down side
    line = np.zeros(4)
    for _ in range(LAG_ITERATIONS):
        lags = (line[0] + line[1] * offset, line[2] + line[3] * offset)
        turned = [side * np.exp(-1j * omega * lag) for side, lag in zip((up, dn), lags)]
        residual = turned[0] + turned[1] - measured
        slopes = [-1j * omega * turned[0], -1j * omega * offset * turned[0],
                  -1j * omega * turned[1], -1j * omega * offset * turned[1]]
        jacobian = np.column_stack([np.concatenate((slope.real, slope.imag)) for slope in slopes])
        step = np.linalg.lstsq(jacobian, -np.concatenate((residual.real, residual.imag)), rcond=None)[0]
        line += step
        moved = np.abs(step[[0, 2]]) + np.abs(step[[1, 3]]) * np.max(np.abs(offset))
        if np.max(moved) < LAG_STEP:
            at = np.asarray(points) - np.mean(points)
            return line[0] + line[1] * at, line[2] + line[3] * at
    raise MeasureError(f"the lags did not settle within {LAG_ITERATIONS} steps")


def one_side(parameters, side):
    """The parameters with the other side's current and turn-off charge taken out."""
    other = "dn" if side == "up" else "up"
    alone = dict(parameters)
    alone[f"Icp_{other}"] = np.zeros(len(parameters[f"Icp_{other}"]))
    alone[f"q_{other}"] = np.zeros(len(parameters[f"q_{other}"]))
    return alone


def write_parameters(path, parameters, corner):
    lines = [f"# spacp_model parameters at {corner}, fitted by benches/model.py"]
    for name, value in parameters.items():
        values = value if isinstance(value, (tuple, list, np.ndarray)) else (value,)
        lines.append(f"{name} " + " ".join(f"{float(number):.9g}" for number in values))
    Path(path).write_text("\n".join(lines) + "\n")


# model runs

def compile_model(folder):
    program = Path(folder) / "model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "model/spacp_model.sv"),
                           str(ROOT / "benches/model_tb.sv")], capture_output=True, text=True)
    if done.returncode or not program.is_file():
        raise MeasureError(f"iverilog failed: {(done.stderr or done.stdout).strip()[:400]}")
    return program


def model_run(program, parameters, vctrl, phase, cycles, wave=None, window=WINDOW_CYCLES, kind="charge"):
    """Charge into the filter in each cycle of the model's run, or the pump's part of it with kind "pump", and the
    waveform of its last window cycles where asked."""
    arguments = ["vvp", "-n", str(program), f"+spacp_params={parameters}", f"+vctrl={vctrl:.6g}",
                 f"+phase_ps={phase * 1e12:.6f}", f"+cycles={cycles}"]
    if wave:
        Path(wave).unlink(missing_ok=True)
        arguments += [f"+wave={wave}", f"+window={window}"]
    done = subprocess.run(arguments, capture_output=True, text=True, timeout=600)
    return model_charges(done.returncode, done.stdout + done.stderr, cycles, kind)


def model_charges(returncode, output, cycles, kind="charge"):
    """Per-cycle charges of one kind from the model testbench's output, which must have run to its end."""
    charges = {}
    finished = False
    for line in output.splitlines():
        words = line.split()
        if words[:1] == [kind] and len(words) == 3:
            try:
                charges[int(words[1])] = float(words[2])
            except ValueError:
                raise MeasureError(f"the model printed an unreadable charge: {line}") from None
        elif words == ["done"]:
            finished = True
    if returncode or not finished or sorted(charges) != list(range(1, cycles + 1)):
        raise MeasureError(f"the model run failed: {output.strip()[-400:]}")
    values = np.array([charges[k] for k in range(1, cycles + 1)])
    if not np.all(np.isfinite(values)):
        raise MeasureError("the model gave a charge that is not a number")
    return values


def model_fundamental(program, parameters, vctrl, phase, folder):
    """The model's fundamental at a fit run, read like the core run's and timed like it.

    The model's clocks switch where the sources start, SOURCE_DELAY ahead of the core's, so its fundamental is
    turned back by that delay.
    """
    wave = Path(folder) / f"fit_{label(vctrl)}_{phase * 1e12:+.0f}.txt"
    model_run(program, parameters, vctrl, phase, CYCLES, wave, AVERAGED)
    time, (volts,) = read_wrdata(wave, 1)
    return phasor(time, volts, fit_window_start()) * cmath.exp(-2j * math.pi * FREF * SOURCE_DELAY)


def lags_from_fits(program, parameters, fits, folder, corner):
    """Each side's lag at the vctrl points, from the model's fundamentals with one side alone against the core's."""
    runs = [(vctrl, phase) for vctrl in VCTRL_POINTS for phase in FIT_PHASES]
    sides = {}
    for side in SIDES:
        path = Path(folder) / f"spacp_model_{side}.params"
        write_parameters(path, one_side(parameters, side), corner)
        sides[side] = [model_fundamental(program, path, vctrl, phase, folder) for vctrl, phase in runs]
    measured = [fits[vctrl][phase]["fundamental"] for vctrl, phase in runs]
    return fit_lags(sides["up"], sides["dn"], measured, [vctrl for vctrl, _ in runs])


def model_ripple(program, parameters, vctrl, folder):
    """Null phase of the model at vctrl, and the peak to peak and fundamental of its settled ripple."""
    def net_charge(phase):
        return model_run(program, parameters, vctrl, phase, MODEL_CYCLES)[-AVERAGED:].mean()

    phase, _ = null_phase(net_charge, steps=MODEL_STEPS, tolerance=MODEL_TOLERANCE)
    wave = Path(folder) / f"model_{vctrl:g}.txt".replace("0.", "0p")
    model_run(program, parameters, vctrl, phase, FINAL_CYCLES, wave)
    time, (volts,) = read_wrdata(wave, 1)
    ripple, _, amplitude = window_figures(time, volts, FINAL_CYCLES)
    check_settled(time, volts, FIRST_EDGE + (FINAL_CYCLES + 0.5 - WINDOW_CYCLES) * PERIOD)
    return phase, ripple, amplitude


def check_settled(time, volts, start, cycles=WINDOW_CYCLES, settled=SETTLED):
    """Fails unless the two halves of the window from start give the same fundamental."""
    half = start + cycles // 2 * PERIOD
    first, _ = fundamental(time[time <= half], volts[time <= half], FREF, start)
    second, _ = fundamental(time, volts, FREF, half)
    if abs(first - second) > settled * max(first, second):
        raise MeasureError(f"the model's fundamental moved from {first:.4g} to {second:.4g} V within the window")


def charge_error_pct(model, transistors):
    """Worst difference of the model's net charge per cycle from the transistors', in percent of theirs."""
    if len(model) != len(transistors) or not len(model):
        raise MeasureError("the model and the transistors must be compared at the same points")
    errors = []
    for predicted, measured in zip(model, transistors):
        if measured == 0:
            raise MeasureError("a checked point has no charge to compare with")
        errors.append(100 * abs(predicted - measured) / abs(measured))
    return max(errors)


def worst_spur(spurs):
    """The highest spur of a dict of vctrl to spur, with its vctrl."""
    if not spurs:
        raise MeasureError("no spur to judge")
    vctrl = max(spurs, key=lambda point: spurs[point])
    return vctrl, spurs[vctrl]


def label(vctrl):
    return f"{vctrl:g}".replace(".", "p")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    try:
        vdda = float(os.environ["SIGNOFF_VDD"])
        vddd = float(os.environ.get("SIGNOFF_VDDD", vdda))
        gates = locate_gates(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
        program = compile_model(folder)

        blocks = block_parameters(folder, vdda, vddd)
        filter_found = filter_parameters(folder, vdda, vddd)
        with ThreadPoolExecutor(CORE_JOBS) as pool:
            fits = {vctrl: {phase: pool.submit(core_point, folder, vdda, vddd, vctrl, phase, gates if phase == 0 else None)
                            for phase in FIT_PHASES} for vctrl in VCTRL_POINTS}
            checks = {vctrl: {phase: pool.submit(core_point, folder, vdda, vddd, vctrl, phase) for phase in CHECK_PHASES}
                      for vctrl in VCTRL_POINTS}
            fits = {vctrl: {phase: run.result() for phase, run in runs.items()} for vctrl, runs in fits.items()}
            checks = {vctrl: {phase: run.result() for phase, run in runs.items()} for vctrl, runs in checks.items()}
        parameters = fit(vdda, blocks, filter_found, fits)
        parameters["lag_up"], parameters["lag_dn"] = lags_from_fits(program, parameters, fits, folder, corner)
        parameter_file = folder / "spacp_model.params"
        write_parameters(parameter_file, parameters, corner)

        results, fit_residual = {}, 0.0
        for vctrl in VCTRL_POINTS:
            phase, ripple, amplitude = model_ripple(program, parameter_file, vctrl, folder)
            predicted = [model_run(program, parameter_file, vctrl, check, CYCLES, kind="pump")[-AVERAGED:].mean()
                         for check in CHECK_PHASES]
            measured = [checks[vctrl][check]["charge"] for check in CHECK_PHASES]
            refitted = [model_run(program, parameter_file, vctrl, fitted, CYCLES, kind="pump")[-AVERAGED:].mean()
                        - fits[vctrl][fitted]["charge"] for fitted in FIT_PHASES]
            results[vctrl] = phase, ripple, amplitude, predicted, measured
            fit_residual = max(fit_residual, max(abs(q) for q in refitted))
        spurs = {vctrl: spur_dbc(result[2], KVCO, FREF) for vctrl, result in results.items()}
        worst = worst_spur(spurs)
        error = charge_error_pct([q for r in results.values() for q in r[3]], [q for r in results.values() for q in r[4]])
    except (KeyError, ValueError, OSError, subprocess.SubprocessError, np.linalg.LinAlgError, MeasureError) as failure:
        sys.exit(f"model: {failure}")

    print(f"filter_r_kohm = {parameters['R'] * 1e-3:.4g}")
    print(f"filter_c1_pf = {parameters['C1'] * 1e12:.4g}")
    print(f"filter_c2_pf = {parameters['C2'] * 1e12:.4g}")
    print(f"reset_ps = {parameters['t_reset_up'][len(FIT_PHASES) // 2] * 1e12:.4g}")
    for side in SIDES:
        print(f"steer_{side}_on_ps = {parameters[f'tau_{side}_on'] * 1e12:.4g}")
        print(f"steer_{side}_off_ps = {parameters[f'tau_{side}_off'] * 1e12:.4g}")
    for vctrl, (phase, ripple, amplitude, predicted, measured) in results.items():
        i = VCTRL_POINTS.index(vctrl)
        print(f"icp_up_ua_{label(vctrl)} = {parameters['Icp_up'][i] * 1e6:.5g}")
        print(f"icp_dn_ua_{label(vctrl)} = {parameters['Icp_dn'][i] * 1e6:.5g}")
        print(f"lag_up_ps_{label(vctrl)} = {parameters['lag_up'][i] * 1e12:.4g}")
        print(f"lag_dn_ps_{label(vctrl)} = {parameters['lag_dn'][i] * 1e12:.4g}")
        print(f"model_null_ps_{label(vctrl)} = {phase * 1e12:.4g}")
        print(f"model_ripple_uv_{label(vctrl)} = {ripple * 1e6:.4g}")
        print(f"model_fundamental_uv_{label(vctrl)} = {amplitude * 1e6:.4g}")
        print(f"spur_dbc_{label(vctrl)} = {spurs[vctrl]:.4g}")
        for check, model_q, transistor_q in zip(CHECK_PHASES, predicted, measured):
            sign = "m" if check < 0 else "p"
            print(f"charge_{sign}{abs(check) * 1e12:.0f}ps_fc_{label(vctrl)} = {transistor_q * 1e15:.5g}")
            print(f"model_charge_{sign}{abs(check) * 1e12:.0f}ps_fc_{label(vctrl)} = {model_q * 1e15:.5g}")
    print(f"fit_residual_fc = {fit_residual * 1e15:.3g}")
    print(f"charge_error_pct = {error:.4g}")
    used = os.times()
    print(f"cpu_minutes = {(used.user + used.system + used.children_user + used.children_system) / 60:.3g}")
    print(f"worst_vctrl = {worst[0]:g}")
    print(f"spur_dbc = {worst[1]:.4g}")


if __name__ == "__main__":
    main()
