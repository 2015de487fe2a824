#!/usr/bin/env python3
"""Charge slope at +-500 ps with 4% up/down mismatch of either sign, each run long enough for dump to settle."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, charge, read_wrdata, slope_error_pct  # noqa: E402
from pump_runs import FIRST_EDGE, PERIOD, ROOT, deck, simulate  # noqa: E402

ICP = 100e-6
PHASES_PS = [-500, 0, 500]
CYCLES = 30
AVERAGED = 4
# a run counts as settled when its last cycles carry the same charge as the ones before, within 1% of Icp x 500 ps
SETTLED_FC = 0.5
# 0.4 uA on the down mirror's 10 uA reference is 4% on the sink
MISMATCH_AMPS = {"plus": 0.4e-6, "minus": -0.4e-6}


def skewed_core(amps):
    """spacp_core as drawn, renamed, with a bench current into the down mirror's reference node.

    The current stands for a 4% draw of mismatch between the sides. It is the only element added.
    """
    try:
        text = (ROOT / "cells" / "spacp_core.spice").read_text()
    except OSError as error:
        raise MeasureError(f"the core netlist can't be read: {error}") from None
    if ".include spacp_cp.spice" not in text or ".subckt spacp_core " not in text or ".ends spacp_core" not in text:
        raise MeasureError("cells/spacp_core.spice no longer has the form this bench edits")
    text = text.replace(".include spacp_cp.spice", f'.include "{ROOT}/cells/spacp_cp.spice"')
    text = text.replace(".subckt spacp_core ", ".subckt spacp_core_skewed ")
    return text.replace(".ends spacp_core", f"imismatch vss iref_n dc {amps:.6g}\n.ends spacp_core_skewed")


def skewed_deck(vdda, vddd, vctrl, phase, data, amps):
    text = deck(vdda, vddd, vctrl, phase, CYCLES, data)
    include = f'.include "{ROOT}/cells/spacp_core.spice"'
    if include not in text or text.count(" spacp_core\n") != 1:
        raise MeasureError("the core deck no longer has the form this bench edits")
    return text.replace(include, skewed_core(amps)).replace(" spacp_core\n", " spacp_core_skewed\n")


def settled_charge(time, current, cycles):
    """Mean charge of the last cycles, and its change against the cycles just before them."""
    edges = FIRST_EDGE + PERIOD * np.arange(1, cycles + 1)
    charges = np.array([charge(time, current, edge - PERIOD / 2, edge + PERIOD / 2) for edge in edges])
    last = charges[-AVERAGED:].mean()
    before = charges[-2 * AVERAGED:-AVERAGED].mean()
    return last, last - before


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdda = float(os.environ["SIGNOFF_VDD"])
        vddd = float(os.environ.get("SIGNOFF_VDDD", vdda))
        vctrl = float(os.environ["SIGNOFF_VCTRL"])
        results = {}
        for sign, amps in MISMATCH_AMPS.items():
            charges, dump_offsets = [], []
            for phase in PHASES_PS:
                name = f"{sign}{phase:+d}"
                data = folder / f"{name}.txt"
                data.unlink(missing_ok=True)
                simulate(folder, name, skewed_deck(vdda, vddd, vctrl, phase * 1e-12, data.name, amps))
                time, (volts, current, dump) = read_wrdata(data, 3)
                value, change = settled_charge(time, current, CYCLES)
                if abs(change) > SETTLED_FC * 1e-15:
                    raise MeasureError(f"{name}: charge per cycle still moves by {change * 1e15:.3g} fC")
                window = time >= time[-1] - AVERAGED * PERIOD
                dump_offsets.append(np.max(np.abs(dump[window] - volts[window])))
                charges.append(value)
            error, _, slopes = slope_error_pct([p * 1e-12 for p in PHASES_PS], charges, ICP)
            results[sign] = (error, slopes, max(dump_offsets))
    except (KeyError, ValueError, MeasureError) as error:
        sys.exit(f"dump_lead: {error}")
    for sign, (error, slopes, offset) in results.items():
        print(f"{sign}_down_slope_ua = {slopes[0] * 1e6:.4g}")
        print(f"{sign}_up_slope_ua = {slopes[1] * 1e6:.4g}")
        print(f"{sign}_dump_offset_mv = {offset * 1e3:.4g}")
    print(f"slope_error_pct = {max(error for error, *_ in results.values()):.4g}")


if __name__ == "__main__":
    main()
