#!/usr/bin/env python3
"""Write the results section of doc/datasheet.rst from the run folders of sign-off runs."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from measure import MeasureError, spur_dbc  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
VCTRLS = ("0.4", "0.55", "0.7")
KVCO = 500e6
FREF = 156.25e6
ICP = 100e-6
RATIO = 64
SLOPE_LIMIT_PCT = 10
BEGIN = ".. results begin"
END = ".. results end"
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(folder):
    """Every name = value line that a run printed, as lists, since a deck may print a name more than once."""
    folder = Path(folder)
    logs = [folder / "command.log"] if (folder / "command.log").is_file() else \
        [log for log in (folder / "run.log", folder / "post.log") if log.is_file()]
    if not logs:
        raise MeasureError(f"{folder} holds no log")
    found = {}
    for log in logs:
        for line in log.read_text().splitlines():
            match = FIGURE.match(line.strip())
            if match:
                try:
                    found.setdefault(match.group(1), []).append(float(match.group(2)))
                except ValueError:
                    raise MeasureError(f"{log}: {line.strip()} is not a number") from None
    return found


def value(folder, name, pick=max):
    found = figures(folder).get(name)
    if not found:
        raise MeasureError(f"{folder} prints no {name}")
    return pick(found)


def runs(spec, bench, corner):
    """Run folders of a bench at a corner: the corner's own, or one for each vctrl."""
    base = Path(spec) / bench
    own = base / corner
    if own.is_dir():
        return [own]
    found = sorted(base.glob(f"{corner}_vctrl_*"))
    if not found:
        raise MeasureError(f"{base} holds no run at {corner}")
    return found


def worst(spec, bench, corner, name, pick=max):
    return pick(value(folder, name, pick) for folder in runs(spec, bench, corner))


def mismatch_band(spec, corner):
    """Mean minus and plus 3 sigma of the mismatch samples at a corner, in percent."""
    folders = sorted((Path(spec) / "mismatch").glob(f"{corner}_sample_*"))
    if len(folders) < 2:
        raise MeasureError(f"{spec}/mismatch holds {len(folders)} samples at {corner}")
    samples = np.array([value(folder, "mismatch_pct") for folder in folders])
    spread = 3 * samples.std(ddof=1)
    return samples.mean() - spread, samples.mean() + spread, len(samples)


def spur_from_microvolts(amplitude_uv):
    return spur_dbc(amplitude_uv * 1e-6, KVCO, FREF)


def in_band_noise_dbc(density, duty):
    """Phase noise at the output, in band, from the pump's noise density (A/rtHz) on for duty of the time."""
    phase = math.sqrt(duty) * density * 2 * math.pi / ICP
    return 20 * math.log10(RATIO * phase) - 10 * math.log10(2)


def cell(text):
    return text if text else " "


def table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        for index, entry in enumerate(row):
            lines.append(("   * - " if index == 0 else "     - ") + cell(entry).rstrip())
    return lines


def main_table(spec, drawn, label):
    rows = []

    def add(name, limit, corner, schematic="", extracted="", model=""):
        rows.append([name, limit, corner, schematic, extracted, model])

    for corner in CORNERS:
        low, high, count = mismatch_band(spec, corner)
        add("up/down mismatch, mean -/+ 3 sigma (%)", "+-4", corner, extracted=f"{low:.2f} / {high:+.2f} ({count})")
    for corner in CORNERS:
        model_ripple = max(value(runs(spec, "model", corner)[0], f"model_ripple_uv_{v.replace('.', 'p')}")
                           for v in VCTRLS) / 1e3
        add("ripple at lock, worst vctrl (mV pp)", "2", corner, extracted=f"{worst(spec, 'ripple', corner, 'ripple_mv'):.3g}",
            model=f"{model_ripple:.3g}")
    for corner in CORNERS:
        fundamental = worst(spec, "ripple", corner, "fundamental_uv")
        add("reference spur, worst vctrl (dBc)", "-55", corner, extracted=f"{spur_from_microvolts(fundamental):.1f}",
            model=f"{value(runs(spec, 'model', corner)[0], 'spur_dbc'):.1f}")
    for corner in CORNERS:
        add("model against transistors, charge at +-100 ps (%)", "5", corner,
            model=f"{value(runs(spec, 'model', corner)[0], 'charge_error_pct'):.2f}")
    for corner in CORNERS:
        drawn_slope = worst(drawn, 'slope_drawn', corner, 'slope_error_pct')
        add("charge slope, -500 to +500 ps, worst vctrl (%)", "10", corner,
            schematic=f"{worst(spec, 'slope', corner, 'slope_error_pct'):.2f}",
            extracted=f"{drawn_slope:.2f}" + (" (miss)" if drawn_slope > SLOPE_LIMIT_PCT else ""))
    for corner in CORNERS:
        add("buffer phase margin, least vctrl (deg)", "55", corner,
            extracted=f"{worst(spec, 'bufpm', corner, 'pm_deg', min):.1f}")
    for corner in CORNERS:
        folder = runs(spec, "lock", corner)[0]
        locked = value(folder, "locked", min)
        shown = figures(folder).get("lock_shown_us")
        offset = figures(folder).get("phase_offset_ps")
        text = ("locked" if locked >= 1 else "not locked") + (f" at {offset[-1]:+.1f} ps" if offset else "") + \
            (f", shown at {shown[-1]:.2f} us" if shown else "")
        add("wakes, releases and locks", "locked", corner, extracted=text)
    for corner in CORNERS:
        add("control node 200 ns after wake, worst case (mV)", "5", corner,
            extracted=f"{worst(spec, 'wake', corner, 'error_mv'):.3g}")
    add("active power at lock (mW)", "1.0", "tt", extracted=f"{value(runs(spec, 'lock', 'tt')[0], 'power_mw'):.3g}")
    for folder in sorted((Path(spec) / "pdown").glob("ff_hot*")):
        note = "" if folder.name == "ff_hot" else f" ({folder.name[len('ff_hot_'):].replace('_', ' ')} V)"
        add(f"power-down current{note} (uA)", "2", "ff_hot", extracted=f"{value(folder, 'current_ua'):.3g}")
    for corner in CORNERS:
        add("detector range error, fb 1 to 5 ns either way (ps)", "50", corner,
            extracted=f"{worst(spec, 'range', corner, 'width_error_ps'):.3g}")
    for folder in sorted((Path(spec) / "dump_lead").glob("*")):
        add("slope with 4% mismatch at +-500 ps (%)", "10", folder.name.split("_vctrl_")[0],
            schematic=f"{value(folder, 'slope_error_pct'):.2f}")
    lines = [f"Figures of {label}. The extracted column simulates the drawn core from its extraction, with the "
             "other blocks and the sequencer as schematics. The extracted slope comes from the second run named "
             "below the table.", ""]
    return lines + table(["Row", "Limit", "Corner", "Schematic", "Extracted core", "Model"], rows, [34, 8, 9, 14, 20, 15])


def ripple_table(spec):
    rows = []
    for corner in CORNERS:
        model = runs(spec, "model", corner)[0]
        for vctrl in VCTRLS:
            folder = Path(spec) / "ripple" / f"{corner}_vctrl_{vctrl}"
            key = vctrl.replace(".", "p")
            rows.append([corner, vctrl, f"{value(folder, 'null_phase_ps'):.1f}", f"{value(folder, 'ripple_mv') * 1e3:.0f}",
                         f"{value(folder, 'fundamental_uv'):.0f}", f"{value(model, f'model_ripple_uv_{key}'):.0f}",
                         f"{value(model, f'model_fundamental_uv_{key}'):.0f}"])
    return table(["Corner", "vctrl (V)", "null phase (ps)", "transistors, pp (uV)", "transistors, fundamental (uV)",
                  "model, pp (uV)", "model, fundamental (uV)"], rows)


def lock_table(spec):
    rows = []
    for corner in CORNERS:
        folder = runs(spec, "lock", corner)[0]
        target = value(folder, "vctrl_target")
        nulls = [value(Path(spec) / "ripple" / f"{corner}_vctrl_{vctrl}", "null_phase_ps") for vctrl in VCTRLS]
        null = float(np.interp(target, [float(vctrl) for vctrl in VCTRLS], nulls))
        offset = value(folder, "phase_offset_ps", lambda found: found[-1])
        rows.append([corner, f"{target:.3f}", f"{offset:+.1f}", f"{null:.1f}", f"{offset - null:+.1f}"])
    return table(["Corner", "lock vctrl (V)", "lock phase offset (ps)", "ripple bench's null (ps)", "difference (ps)"],
                 rows)


def noise_table(noise, spec):
    rows = []
    for corner in CORNERS:
        folder = runs(noise, "noise", corner)[0]
        overlap = value(runs(spec, "range", corner)[0], "lag1_dn_ps") * 1e-12
        duty = overlap * FREF
        density = value(folder, "pump_noise_pa_1mhz") * 1e-12
        rows.append([corner, f"{value(folder, 'pump_noise_pa_100khz'):.1f}", f"{density * 1e12:.1f}", f"{overlap * 1e12:.0f}",
                     f"{100 * duty:.1f}", f"{math.sqrt(duty) * density * 1e12:.2f}", f"{in_band_noise_dbc(density, duty):.1f}",
                     f"{value(folder, 'resistor_noise_pa_1mhz'):.2f}"])
    return table(["Corner", "pump, both on, 100 kHz (pA/rtHz)", "same, 1 MHz", "overlap (ps)", "duty (%)",
                  "at the filter, 1 MHz (pA/rtHz)", "in-band phase noise at 10 GHz (dBc/Hz)", "filter R, 1 MHz (pA/rtHz)"],
                 rows)


def section(spec, drawn, noise, label, drawn_label, noise_label):
    lines = [BEGIN, "", f".. Written by tools/datasheet.py from the run folders of {label}, {drawn_label} and "
             f"{noise_label}. Do not edit by hand.", "", "Results", "-------", ""]
    lines += main_table(spec, drawn, label)
    lines += ["", f"The extracted slope is from {drawn_label}, a run outside CI. The specification holds the slope "
              "on the schematic, where every corner meets it. On the drawn core the fast corners miss it near zero "
              "phase error, where the up side steers 13 to 15 ps after the down side; that repair is open "
              "(signoff/pending, slope_drawn_fast_corners).", "",
              "Lock offset beside the null", "---------------------------", "",
              "The lock bench's static phase offset against the ripple bench's null phase, interpolated between its "
              f"points at 0.4, 0.55 and 0.7 V to the lock's vctrl ({label}). The null search runs at the "
              "configuration's reltol of 1e-4 and the lock's tight part at trapezoidal steps, reltol 1e-4 and "
              "trtol 1 (doc/timing.rst), so each is known to a few ps.", ""]
    lines += lock_table(spec)
    lines += ["", "Ripple and spur, model beside transistors",
              "-----------------------------------------", "",
              "The transistors' ripple comes from the ripple bench's 100-cycle run at its null phase error on the "
              "extracted core, and the model's from the model bench, whose parameters come from short runs of the "
              f"same netlist at the same corner ({label}). The spur follows from the fundamental. The model's "
              "fundamental agrees with the transistors' within 3 dB at most points, but its peak to peak is not "
              "the transistors', and at ss_hot the ripple bench's own fundamental is not settled at reltol 1e-4 "
              "(signoff/pending, model_ripple_shape).", ""]
    lines += ripple_table(spec)
    lines += ["", "Noise estimate", "--------------", "",
              "ngspice has no periodic noise analysis, so this is an estimate. The pump's output noise is taken from "
              ".noise with both sides held steered into vctrl at 0.55 V, on the extracted core, and scaled by the "
              "share of each reference period in which both sides steer into the filter, the detector's reset "
              "overlap (the down pulse with fb 1 ns late, range bench). The phase noise is that current referred to "
              "the detector's input through Icp and multiplied by 64. The last column shows that the kit's rppd "
              "resistor makes noise in .noise (4kT/R of 8 kOhm at 27 C is 1.44 pA/rtHz).",
              f"Noise from {noise_label}, overlaps from {label}.", ""]
    lines += noise_table(noise, spec)
    return lines + ["", END]


def write(datasheet, lines):
    text = Path(datasheet).read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise MeasureError(f"{datasheet} must hold one '{BEGIN}' and one '{END}' line")
    head, rest = text.split(BEGIN)
    tail = rest.split(END)[1]
    Path(datasheet).write_text(head + "\n".join(lines) + tail)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="spec folder of the macro's sign-off run")
    parser.add_argument("drawn", help="spec folder of the run of make slope-drawn")
    parser.add_argument("noise", help="spec folder of the run of make noise")
    parser.add_argument("--label", required=True, help="the sign-off run, as the text names it")
    parser.add_argument("--drawn-label", required=True)
    parser.add_argument("--noise-label", required=True)
    parser.add_argument("--datasheet", default=str(Path(__file__).resolve().parent.parent / "doc/datasheet.rst"))
    arguments = parser.parse_args()
    try:
        lines = section(arguments.spec, arguments.drawn, arguments.noise, arguments.label, arguments.drawn_label,
                        arguments.noise_label)
        write(arguments.datasheet, lines)
    except MeasureError as error:
        sys.exit(f"datasheet: {error}")


if __name__ == "__main__":
    main()
