"""Runs of the analog core at a fixed phase error, from filter nodes preset to a chosen vctrl.

The charge per cycle is read from an ammeter between the pump output and the filter, because C1 and C2
move by 10% at the corners and their voltages would misstate it.
"""

import os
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


def deck(vdda, vddd, vctrl, phase, cycles, data, probes=PROBES, reltol=None):
    """A transient of the core with fb lagging ref by phase (s), ending after the given cycles.

    reltol, where given, overrides the configuration's for this run.
    """
    saved = " ".join(probes)
    options = f".options reltol={reltol:g}\n" if reltol else ""
    stop = FIRST_EDGE + (cycles + 1.5) * PERIOD
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    return f"""* spacp core at a fixed phase error
.include "{header}"
.include "{netlist}"
.include "{ROOT}/cells/spacp_core.spice"

vdda vdda 0 {vdda}
vddd vddd 0 {vddd}
vdrive vdrive 0 {vddd}
vsupply vsupply 0 {vdda}

* bias input: the chip's 10 uA at 0.5 V, with 1 MOhm and 0.5 pF of output impedance to vss, fed
* from its own supply so that it stops when the macro opens the pin; vbias_pin reads the current
* into the macro
bbias vsupply ibias_source i = 10.5u*tanh(max(v(vsupply) - v(ibias_source), 0)/0.05)
rbias ibias_source 0 1meg
cbias ibias_source 0 0.5p
vbias_pin ibias_source ibias 0

vrefin refin 0 pulse(0 {vddd} {FIRST_EDGE} 50p 50p {PERIOD / 2 - 50e-12} {PERIOD})
xrefdrive ref refin vdrive 0 sg13g2_buf_2
vfbin fbin 0 pulse(0 {vddd} {FIRST_EDGE + phase} 50p 50p {PERIOD / 2 - 50e-12} {PERIOD})
xfbdrive fb fbin vdrive 0 sg13g2_buf_2

* enables held as at lock; the detector is released after the first ref edge
vpfden pfd_en 0 pwl(0 0 {ENABLE_AT} 0 {ENABLE_AT + 50e-12} {vddd})
vbiasen bias_en 0 {vddd}
vkick bias_kick 0 0
vbufen buf_en 0 {vddd}
vpreset preset_en 0 0

xcore ref fb pfd_en bias_en bias_kick buf_en preset_en ibias vcp vctrl vdda vddd 0 spacp_core
vsense vcp vctrl 0
cvco vctrl 0 200f

.ic v(vctrl)={vctrl} v(xcore.vc1)={vctrl}
{options}.tran 50p {stop}
.control
save {saved}
run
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


def core_run(folder, name, vdda, vddd, vctrl, phase, cycles, probes=PROBES, reltol=None):
    """Time and a dict of the probed signals of one run of the core."""
    data = f"{name}.txt"
    # an old file of the same name must not stand in for a run that wrote nothing
    (Path(folder) / data).unlink(missing_ok=True)
    simulate(folder, name, deck(vdda, vddd, vctrl, phase, cycles, data, probes, reltol))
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
