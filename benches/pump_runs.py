"""Runs of the analog core at a fixed phase error, from filter nodes preset to a chosen vctrl.

The charge per cycle is read from an ammeter between the pump output and the filter, because C1 and C2
move by 10% at the corners and their voltages would misstate it.
"""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from measure import MeasureError, charge, read_wrdata

FREF = 156.25e6
PERIOD = 1 / FREF
FIRST_EDGE = 2e-9
ENABLE_AT = FIRST_EDGE + 0.6 * PERIOD
ROOT = Path(__file__).resolve().parent.parent


PROBES = ("v(vctrl)", "i(vsense)", "v(xcore.xcp.dump)")
# the VCO's input capacitance on vctrl
VCO_LOAD = 200e-15

BIAS_INPUT = """* bias input: the chip's 10 uA at 0.5 V, with 1 MOhm and 0.5 pF of output impedance to vss, fed
* from its own supply so that it stops when the macro opens the pin; vbias_pin reads the current
* into the macro
bbias vsupply ibias_source i = 10.5u*tanh(max(v(vsupply) - v(ibias_source), 0)/0.05)
rbias ibias_source 0 1meg
cbias ibias_source 0 0.5p
vbias_pin ibias_source ibias 0
"""


# span about each ref edge where the pump's charge flows, widened by the phase error
TIGHT_BEFORE = 0.4e-9
TIGHT_AFTER = 1.8e-9
# Runs with tight spans may take steps of up to 200 ps outside them. Their quiet parts carry under
# 0.1 fC a cycle, and the 50 ps cap alone set half of a loose cycle's time points.
TIGHT_RUN_MAX_STEP = 200e-12


def tight_windows(cycles, tight_cycles, phase):
    """Start and end of the spans of the last tight_cycles cycles that run at the tight tolerance."""
    edges = cycle_edges(cycles)[-tight_cycles:]
    return [(edge + min(phase, 0) - TIGHT_BEFORE, edge + max(phase, 0) + TIGHT_AFTER) for edge in edges]


def configured_reltol(header):
    """The reltol that the configuration's header sets."""
    found = re.findall(r"^\s*\.options?\b.*?\breltol\s*=\s*([-+0-9.eE]+)", header, re.M | re.I)
    if not found:
        raise MeasureError("the configuration's header sets no reltol to return to between tight spans")
    return float(found[-1])


def tolerance_steps(windows, reltol, loose):
    """Control lines that run the transient at loose, and at reltol inside each window."""
    lines = []
    for start, end in windows:
        lines += [f"stop when time > {start:.6g}", "resume" if lines else "run", "delete all", f"option reltol={reltol:g}",
                  f"stop when time > {end:.6g}", "resume", "delete all", f"option reltol={loose:g}"]
    return "\n".join(lines + ["resume"])


def circuit(vdda, vddd, phase, detector_enabled=True):
    """The core with its supplies, bias input, clock drivers, enables, ammeter and VCO load, fb lagging ref by phase (s)."""
    enable = f"pwl(0 0 {ENABLE_AT} 0 {ENABLE_AT + 50e-12} {vddd})" if detector_enabled else "0"
    return f"""vdda vdda 0 {vdda}
vddd vddd 0 {vddd}
vdrive vdrive 0 {vddd}
vsupply vsupply 0 {vdda}

{BIAS_INPUT}
vrefin refin 0 pulse(0 {vddd} {FIRST_EDGE} 50p 50p {PERIOD / 2 - 50e-12} {PERIOD})
xrefdrive ref refin vdrive 0 sg13g2_buf_2
vfbin fbin 0 pulse(0 {vddd} {FIRST_EDGE + phase} 50p 50p {PERIOD / 2 - 50e-12} {PERIOD})
xfbdrive fb fbin vdrive 0 sg13g2_buf_2

* enables held as at lock; the detector is released after the first ref edge
vpfden pfd_en 0 {enable}
vbiasen bias_en 0 {vddd}
vkick bias_kick 0 0
vbufen buf_en 0 {vddd}
vpreset preset_en 0 0

xcore ref fb pfd_en bias_en bias_kick buf_en preset_en ibias vcp vctrl vdda vddd 0 spacp_core
vsense vcp vctrl 0
cvco vctrl 0 {VCO_LOAD * 1e15:g}f
"""


def deck(vdda, vddd, vctrl, phase, cycles, data, probes=PROBES, reltol=None, tight_cycles=None, max_step=None):
    """A transient of the core with fb lagging ref by phase (s), ending after the given cycles.

    reltol, where given, overrides the configuration's for this run only. With tight_cycles as well,
    the run keeps the configuration's reltol except about the pump pulses of the last tight_cycles
    cycles, which run at reltol. max_step, where given, lifts the 50 ps cap on the time step.
    """
    saved = " ".join(probes)
    tolerance = "" if reltol is None or tight_cycles else f"\n.options reltol={reltol:g}"
    stop = FIRST_EDGE + (cycles + 1.5) * PERIOD
    run, max_step = "run", "" if max_step is None else f" 0 {max_step:g}"
    if tight_cycles:
        if reltol is None or not 0 < tight_cycles <= cycles:
            raise MeasureError(f"{tight_cycles} tight cycles need a reltol and at most {cycles} cycles")
        # The transient is stopped and resumed about every measured pulse, because only there does the
        # charge move with the time steps. Each stop must be deleted before the resume, or ngspice stops
        # again at the next time point.
        loose = configured_reltol(Path(os.environ["SIGNOFF_HEADER"]).read_text())
        run = tolerance_steps(tight_windows(cycles, tight_cycles, phase), reltol, loose)
        max_step = f" 0 {TIGHT_RUN_MAX_STEP:g}"
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    return f"""* spacp core at a fixed phase error
.include "{header}"
.include "{netlist}"
.include "{ROOT}/cells/spacp_core.spice"{tolerance}

{circuit(vdda, vddd, phase)}
.ic v(vctrl)={vctrl} v(xcore.vc1)={vctrl}
.tran 50p {stop}{max_step}
.control
save {saved}
{run}
wrdata {data} {saved}
quit
.endc
.end
"""


def simulate(folder, name, text):
    """Run one deck in folder; any ngspice error raises MeasureError."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=3600)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if line.lower().startswith(("error", "fatal")) or "Timestep too small" in line or "aborted" in line]
    if done.returncode or bad:
        raise MeasureError(f"ngspice failed on {name}: {(bad or ['exit code %d' % done.returncode])[0]}")
    return log


def core_run(folder, name, vdda, vddd, vctrl, phase, cycles, probes=PROBES, reltol=None, tight_cycles=None,
             max_step=None):
    """Time and a dict of the probed signals of one run of the core."""
    data = f"{name}.txt"
    # an old file of the same name must not stand in for a run that wrote nothing
    (Path(folder) / data).unlink(missing_ok=True)
    simulate(folder, name, deck(vdda, vddd, vctrl, phase, cycles, data, probes, reltol, tight_cycles, max_step))
    time, signals = read_wrdata(Path(folder) / data, len(probes))
    return time, dict(zip(probes, signals))


def cycle_edges(cycles):
    """The ref source edges of the whole cycles of a run."""
    return FIRST_EDGE + PERIOD * np.arange(1, cycles + 1)


def charges_per_cycle(time, current, cycles):
    """Charge of current in each whole reference cycle, each window centred between ref edges."""
    return np.array([charge(time, current, edge - PERIOD / 2, edge + PERIOD / 2) for edge in cycle_edges(cycles)])


def cycle_charges(folder, name, vdda, vddd, vctrl, phase, cycles):
    """Charge into the filter in each whole reference cycle, with the time, vctrl and dump."""
    time, signals = core_run(folder, name, vdda, vddd, vctrl, phase, cycles)
    charges = charges_per_cycle(time, signals["i(vsense)"], cycles)
    return charges, time, signals["v(vctrl)"], signals["v(xcore.xcp.dump)"]
