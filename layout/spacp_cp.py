#!/usr/bin/env python3
"""Draws spacp_cp from the kit's PCells: PMOS above a routing channel, NMOS mirrored below it."""

import argparse
import json
import os
import subprocess
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005

# GDS layers
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_TEXT = (50, 25)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

# wiring pitches
PITCH = 0.6          # straps, and the grid of drops
TRACK = 1.0          # channel tracks, wider to cut the coupling between switching nets
WIRE = 0.3
VIA = 0.19
GAP = 1.0            # between neighbouring groups

COMPLEMENTS = [("up_t", "up_f"), ("dn_t", "dn_f")]
PORTS = ["up", "dn", "vctrl", "iref_p", "iref_n", "vcasp", "vcasn", "ibuf_p", "ibuf_n", "buf_en", "vdda", "vss"]

# device table: name, kind, w, l, ng, drain, gate, source, body
# Sizes follow cells/spacp_pump.spice and cells/spacp_buf.spice, with the same names.
PUMP = [
    ("xprefc", "pmos", 1.6, 0.2, 1, "iref_p", "vcasp", "pref_s", "vdda"),
    ("xpout", "pmos", 16, 0.2, 10, "vctrl", "gate_pout", "pshare", "vdda"),
    ("xpidle", "pmos", 16, 0.2, 10, "dump", "gate_pidle", "pshare", "vdda"),
    ("xnrefc", "nmos", 4.8, 0.4, 4, "iref_n", "vcasn", "nref_s", "vss"),
    ("xnout", "nmos", 12, 0.4, 10, "vctrl", "gate_nout", "nshare", "vss"),
    ("xnidle", "nmos", 12, 0.4, 10, "dump", "gate_nidle", "nshare", "vss"),
    ("xpoffs", "pmos", 32, 2, 4, "voffp", "iref_p", "vdda", "vdda"),
    ("xpoffd", "pmos", 1, 0.2, 1, "vcasp", "vcasp", "voffp", "vdda"),
    ("xnoffd", "nmos", 0.8, 0.4, 1, "vcasn", "vcasn", "voffn", "vss"),
    ("xnoffs", "nmos", 20, 6, 4, "voffn", "iref_n", "vss", "vss"),
]

# Steering drivers. Their sizes are still moving, so they stay in one table.
DRIVERS = [
    ("xu1n", "nmos", 4, 0.13, 1, "up_f1", "up", "vss", "vss"),
    ("xu1p", "pmos", 8, 0.13, 1, "up_f1", "up", "vdda", "vdda"),
    ("xu2n", "nmos", 4, 0.13, 1, "up_t", "up_f1", "vss", "vss"),
    ("xu2p", "pmos", 8, 0.13, 1, "up_t", "up_f1", "vdda", "vdda"),
    ("xutn", "nmos", 4, 0.13, 1, "up_f", "vdda", "up_f1", "vss"),
    ("xutp", "pmos", 8, 0.13, 1, "up_f", "vss", "up_f1", "vdda"),
    ("xuxn1", "nmos", 1, 0.13, 1, "up_f", "up_t", "vss", "vss"),
    ("xuxp1", "pmos", 2, 0.13, 1, "up_f", "up_t", "vdda", "vdda"),
    ("xuxn2", "nmos", 1, 0.13, 1, "up_t", "up_f", "vss", "vss"),
    ("xuxp2", "pmos", 2, 0.13, 1, "up_t", "up_f", "vdda", "vdda"),
    ("xd1n", "nmos", 4, 0.13, 1, "dn_f1", "dn", "vss", "vss"),
    ("xd1p", "pmos", 8, 0.13, 1, "dn_f1", "dn", "vdda", "vdda"),
    ("xd2n", "nmos", 4, 0.13, 1, "dn_t", "dn_f1", "vss", "vss"),
    ("xd2p", "pmos", 8, 0.13, 1, "dn_t", "dn_f1", "vdda", "vdda"),
    ("xdtn", "nmos", 4, 0.13, 1, "dn_f", "vdda", "dn_f1", "vss"),
    ("xdtp", "pmos", 8, 0.13, 1, "dn_f", "vss", "dn_f1", "vdda"),
    ("xdxn1", "nmos", 1, 0.13, 1, "dn_f", "dn_t", "vss", "vss"),
    ("xdxp1", "pmos", 2, 0.13, 1, "dn_f", "dn_t", "vdda", "vdda"),
    ("xdxn2", "nmos", 1, 0.13, 1, "dn_t", "dn_f", "vss", "vss"),
    ("xdxp2", "pmos", 2, 0.13, 1, "dn_t", "dn_f", "vdda", "vdda"),
    ("xpon", "nmos", 2, 0.13, 1, "gate_pout", "up_t", "vcasp", "vss"),
    ("xpoff", "pmos", 5, 0.13, 1, "gate_pout", "up_t", "voffp", "voffp"),
    ("xpion", "nmos", 2, 0.13, 1, "gate_pidle", "up_f", "vcasp", "vss"),
    ("xpioff", "pmos", 5, 0.13, 1, "gate_pidle", "up_f", "voffp", "voffp"),
    ("xnon", "pmos", 8, 0.13, 1, "gate_nout", "dn_f", "vcasn", "vcasn"),
    ("xnoff", "nmos", 4, 0.13, 1, "gate_nout", "dn_f", "voffn", "vss"),
    ("xnion", "pmos", 8, 0.13, 1, "gate_nidle", "dn_t", "vcasn", "vcasn"),
    ("xnioff", "nmos", 4, 0.13, 1, "gate_nidle", "dn_t", "voffn", "vss"),
    ("xnonn", "nmos", 3, 0.13, 1, "gate_nout", "dn_t", "vcasn", "vss"),
    ("xnionn", "nmos", 3, 0.13, 1, "gate_nidle", "dn_f", "vcasn", "vss"),
]

BUFFER = [
    ("XMinv1p", "pmos", 1, 0.13, 1, "en_b", "buf_en", "vdda", "vdda"),
    ("XMinv1n", "nmos", 0.5, 0.13, 1, "en_b", "buf_en", "vss", "vss"),
    ("XMinv2p", "pmos", 1, 0.13, 1, "en", "en_b", "vdda", "vdda"),
    ("XMinv2n", "nmos", 0.5, 0.13, 1, "en", "en_b", "vss", "vss"),
    ("XMnref", "nmos", 6.4, 1, 1, "nbias", "nbias", "vss", "vss"),
    ("XMpref", "pmos", 12.8, 1, 2, "pbias", "pbias", "vdda", "vdda"),
    ("XMtail_n", "nmos", 19.2, 1, 3, "tail_n_switch", "nbias", "vss", "vss"),
    ("XMtail_n_en", "nmos", 8, 0.13, 2, "tail_n", "en", "tail_n_switch", "vss"),
    ("XMtail_p_en", "pmos", 16, 0.13, 2, "tail_p_switch", "en_b", "vdda", "vdda"),
    ("XMtail_p", "pmos", 38.4, 1, 6, "tail_p", "pbias", "tail_p_switch", "vdda"),
    ("XMtop_left", "pmos", 48, 0.5, 6, "fold_top_left", "mirror", "vdda", "vdda"),
    ("XMtop_right", "pmos", 48, 0.5, 6, "fold_top_right", "mirror", "vdda", "vdda"),
    ("XMcas_p_left", "pmos", 48, 0.5, 6, "mirror", "ibuf_n", "fold_top_left", "vdda"),
    ("XMcas_p_right", "pmos", 48, 0.5, 6, "dump", "ibuf_n", "fold_top_right", "vdda"),
    ("XMcas_n_left", "nmos", 16, 0.5, 2, "mirror", "ibuf_p", "fold_bottom_left", "vss"),
    ("XMcas_n_right", "nmos", 16, 0.5, 2, "dump", "ibuf_p", "fold_bottom_right", "vss"),
    ("XMsink_left", "nmos", 19.2, 1, 3, "fold_bottom_left", "nbias", "sink_source", "vss"),
    ("XMsink_right", "nmos", 19.2, 1, 3, "fold_bottom_right", "nbias", "sink_source", "vss"),
    ("XMsink_en", "nmos", 16, 0.13, 2, "sink_source", "en", "vss", "vss"),
    ("XMoff_nbias", "nmos", 1, 0.13, 1, "nbias", "en_b", "vss", "vss"),
    ("XMoff_cas_n", "nmos", 1, 0.13, 1, "ibuf_p", "en_b", "vss", "vss"),
    ("XMoff_pbias", "pmos", 1, 0.13, 1, "pbias", "en", "vdda", "vdda"),
    ("XMoff_cas_p", "pmos", 1, 0.13, 1, "ibuf_n", "en", "vdda", "vdda"),
    ("XMoff_mirror", "pmos", 1, 0.13, 1, "mirror", "en", "vdda", "vdda"),
]

# Matched groups, one diffusion each, finger by finger from left to right: a device's name, or None for a dummy.
# Fingers come in pairs that share a drain strip, so a pattern names pairs (a for the first device, b for the second).
def interleaved(first, second, pattern):
    return [None] + [{"a": first, "b": second}[unit] for unit in pattern for _ in range(2)] + [None]


MATCHED = {
    # mirrors in common centroid, 10 pairs of the current device around the reference's pairs
    "pmirror": dict(kind="pmos", finger_w=8, l=2, ring="vdda", source="vdda", dummy_gate="vdda",
                    devices={"xpref": ("pref_s", "iref_p"), "xpsrc": ("pshare", "iref_p")},
                    fingers=interleaved("xpref", "xpsrc", "bbbbbabbbbb")),
    "nmirror": dict(kind="nmos", finger_w=5, l=6, ring="vss", source="vss", dummy_gate="vss",
                    devices={"xnref": ("nref_s", "iref_n"), "xnsrc": ("nshare", "iref_n")},
                    fingers=interleaved("xnref", "xnsrc", "bbabbabbabbabb")),
    # input pairs in common centroid
    "ppair": dict(kind="pmos", finger_w=8, l=0.5, ring=None, source="tail_p", dummy_gate="tail_p",
                  devices={"XMin_p_plus": ("fold_bottom_left", "vctrl"), "XMin_p_minus": ("fold_bottom_right", "dump")},
                  fingers=interleaved("XMin_p_plus", "XMin_p_minus", "abbaabba")),
    "npair": dict(kind="nmos", finger_w=6, l=0.5, ring=None, source="tail_n", dummy_gate="tail_n",
                  devices={"XMin_n_plus": ("fold_top_left", "vctrl"), "XMin_n_minus": ("fold_top_right", "dump")},
                  fingers=interleaved("XMin_n_plus", "XMin_n_minus", "abba")),
}

# capacitors: top plate net, bottom plate net, side in um
CAPACITORS = {"Xcdump": ("dump", "vss", 32), "xcpoff": ("voffp", "vcasp", 26), "xcnoff": ("voffn", "vcasn", 26)}
# resistors: ends, poly width and length
RESISTORS = {"XRn": ("ibuf_p", "nbias", 0.5, 35), "XRp": ("pbias", "ibuf_n", 0.5, 31)}

# placement, left to right, with | between wells of different nets
# Each side's driver chain sits in the row of the cascodes it drives, so that its inner nets and the two gate
# nets stay on the tracks beside that row and never cross the channel.
# A tuple is a cluster of devices in one ring or well of its own.
UP_CHAIN = [("xu1p", "xu2p", "xutp", "xuxp1", "xuxp2"), "|", ("xu1n", "xu2n", "xutn", "xuxn1", "xuxn2"), ("xpon", "xpion"),
            "|", ("xpoff", "xpioff")]
DN_CHAIN = [("xd1n", "xd2n", "xdtn", "xdxn1", "xdxn2"), "|", ("xd1p", "xd2p", "xdtp", "xdxp1", "xdxp2"), ("xnon", "xnion"),
            "|", ("xnoff", "xnioff", "xnonn", "xnionn")]
TOP_ROW = ["XMinv1p", "XMinv2p", "XMoff_pbias", "XMoff_cas_p", "XMoff_mirror", "XMpref", "XMtail_p_en", "XMtail_p",
           "ppair", "XMtop_left", "XMtop_right", "XMcas_p_left", "XMcas_p_right", "xpoffs", "xpoffd",
           *UP_CHAIN, "|", "xpidle", "xpout", "xprefc", "pmirror",
           "|", "resistors"]
BOTTOM_ROW = ["XMinv1n", "XMinv2n", "XMoff_nbias", "XMoff_cas_n", "XMnref", "XMtail_n", "XMtail_n_en", "npair",
              "XMcas_n_left", "XMcas_n_right", "XMsink_left", "XMsink_right", "XMsink_en", "xnoffd", "xnoffs",
              *DN_CHAIN, "xnidle", "xnout", "xnrefc", "nmirror"]


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def um(value):
    return f"{value:g}u"


# kit PCells
def pcell(made, cache, device, params):
    """The PCell as a gdstk cell, made once for each set of parameters."""
    key = device + "_" + "_".join(f"{name}{value}" for name, value in sorted(params.items())).replace(".", "p")
    path = cache / f"{key}.gds"
    if not path.exists():
        # The kit's PCell library writes its preprocessed modules under fixed names in the temporary
        # folder and removes them after loading, so two builds at once (two faults, say) would race
        # on one file: each klayout run gets a folder of its own.
        with tempfile.TemporaryDirectory(prefix="pcell") as private:
            environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout",
                               PCELL_NAME=key, PCELL_SPEC=json.dumps([device, params]), PCELL_OUT=str(path),
                               TMPDIR=private)
            subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout/pcell.py")], env=environment, check=True)
    if key not in made:
        made[key] = [one for one in gdstk.read_gds(str(path)).cells if one.name == key][0]
    return made[key]


def shapes(cell, layer):
    return sorted({tuple(map(tuple, polygon.bounding_box())) for polygon in cell.polygons
                   if (polygon.layer, polygon.datatype) == layer})


def assign_strips(name, finger_devices, devices, source):
    """Net of every source/drain strip: sources on alternate strips, a dummy's strips on the source."""
    fingers = len(finger_devices)
    parity = 1 if finger_devices[0] is None else 0
    nets = [source if index % 2 == parity else None for index in range(fingers + 1)]
    for index, owner in enumerate(finger_devices):
        strip = index if index % 2 != parity else index + 1
        drain = source if owner is None else devices[owner][0]
        if nets[strip] not in (None, drain):
            raise ValueError(f"{name}: strip {strip} is shared by {nets[strip]} and {drain}")
        nets[strip] = drain
    return nets


class Group:
    """A placed unit in its own coordinates: its cell, outline, Metal2 straps (net, y, x0, x1) and well net."""

    def __init__(self, cell, box, straps, well, outlines=None):
        self.cell, self.box, self.straps, self.well = cell, box, straps, well
        self.outlines = outlines or {}


def mos_group(made, cache, name, kind, finger_w, l, finger_devices, devices, source, dummy_gate, ring):
    fingers = len(finger_devices)
    device = pcell(made, cache, kind, {"w": um(snap(finger_w * fingers)), "l": um(l), "ng": str(fingers)})
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(device))

    strips = [(x0 + x1) / 2 for (x0, _), (x1, _) in shapes(device, METAL1)]
    gates = [(x0 + x1) / 2 for (x0, _), (x1, _) in shapes(device, POLY)]
    top = max(box[1][1] for box in shapes(device, ACTIV))
    assert len(strips) == fingers + 1 and len(gates) == fingers, (name, len(strips), len(gates))

    strip_nets = assign_strips(name, finger_devices, devices, source)
    gate_nets = [dummy_gate if owner is None else devices[owner][1] for owner in finger_devices]

    width = max(strips) + 0.3
    slots = len(set(strip_nets)) + len(set(gate_nets)) + (1 if ring else 0)
    x0, x1 = -0.4, max(width + 0.4, (slots + 1.5) * PITCH + 0.4)

    # drain and source straps below the device
    # A mirror's source strap is wide, so that the fingers along it see the same source voltage.
    # Each strap reaches only its own strips, with room for a drop, to keep its capacitance down.
    def extent(xs):
        middle, half_width = (min(xs) + max(xs)) / 2, max((max(xs) - min(xs)) / 2 + 0.4, 1.5)
        return max(x0, middle - half_width), min(x1, middle + half_width)

    straps = []
    y = -0.4
    for net in dict.fromkeys(strip_nets):
        wide = ring and net == source
        half = 0.75 if wide else WIRE / 2
        y -= half
        xs = [x for x, strip_net in zip(strips, strip_nets) if strip_net == net]
        for x in xs:
            rect(cell, METAL1, x - 0.08, y, x + 0.08, 0.1)
            rect(cell, METAL1, x - 0.13, y - 0.155, x + 0.13, y + 0.155)
            square(cell, VIA1, x, y, VIA)
        left, right = extent(xs)
        rect(cell, METAL2, left, y - half, right, y + half)
        straps.append((net, y, left, right))
        y -= half + PITCH - WIRE + (PITCH if wide else 0)
    bottom = y + PITCH - WIRE

    # gate straps above the device, one level for each gate net
    gate_levels = list(dict.fromkeys(gate_nets))
    for level, net in enumerate(gate_levels):
        y = top + 0.45 + PITCH * level
        xs = [x for x, gate_net in zip(gates, gate_nets) if gate_net == net]
        for x in xs:
            rect(cell, POLY, x - l / 2, top, x + l / 2, y)
            rect(cell, POLY, x - max(l, 0.3) / 2, y - 0.15, x + max(l, 0.3) / 2, y + 0.15)
            square(cell, CONT, x, y, 0.16)
            square(cell, VIA1, x, y, VIA)
        rect(cell, METAL1, min(xs) - 0.2, y - 0.13, max(xs) + 0.2, y + 0.13)
        left, right = extent(xs)
        rect(cell, METAL2, left, y - WIRE / 2, right, y + WIRE / 2)
        straps.append((net, y, left, right))
    upper = top + 0.45 + PITCH * (len(gate_levels) - 1) + WIRE / 2

    box = [x0, bottom, x1, upper]
    if ring:
        box = guard_ring(cell, kind, box, ring, straps)
    well = None
    if kind == "pmos":
        well = "vdda" if ring is None else ring
    return Group(cell, box, straps, well)


def guard_ring(cell, kind, box, net, straps):
    """A tap ring around box, its bottom side strapped to net on Metal2. Returns the box with the ring."""
    x0, y0, x1, y1 = box[0] - 1.0, box[1] - 1.0 - PITCH, box[2] + 1.0, box[3] + 1.0
    sides = [(x0, y0, x1, y0 + 0.5), (x0, y1 - 0.5, x1, y1), (x0, y0 + 0.5, x0 + 0.5, y1 - 0.5), (x1 - 0.5, y0 + 0.5, x1, y1 - 0.5)]
    for side in sides:
        tap(cell, kind == "nmos", *side)
    y = y0 + 0.25
    rect(cell, METAL2, x0, y - WIRE / 2, x1, y + WIRE / 2)
    for index in range(int((x1 - x0 - 0.6) / 0.8)):
        square(cell, VIA1, x0 + 0.5 + 0.8 * index, y, VIA)
    straps.append((net, y, x0, x1))
    if kind == "pmos":
        rect(cell, NWELL, x0 - 0.31, y0 - 0.31, x1 + 0.31, y1 + 0.31)
    return [x0 - 0.35, y0 - 0.35, x1 + 0.35, y1 + 0.35]


def tap(cell, substrate, x0, y0, x1, y1):
    """Substrate (p+) or well (n+) tap with a row of contacts under Metal1."""
    rect(cell, ACTIV, x0, y0, x1, y1)
    if substrate:
        rect(cell, PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    rect(cell, METAL1, x0, y0, x1, y1)
    along = x1 - x0 >= y1 - y0
    length = (x1 - x0) if along else (y1 - y0)
    count = max(1, int((length - 0.6) / 0.4) + 1)
    for index in range(count):
        offset = 0.3 + 0.4 * index + (length - 0.6 - 0.4 * (count - 1)) / 2
        if along:
            square(cell, CONT, x0 + offset, (y0 + y1) / 2, 0.16)
        else:
            square(cell, CONT, (x0 + x1) / 2, y0 + offset, 0.16)


def single(made, cache, entry):
    name, kind, w, l, ng, drain, gate, source, _ = entry
    devices = {"m": (drain, gate)}
    return mos_group(made, cache, name, kind, w / ng, l, ["m"] * ng, devices, source, gate, None)


def cluster(made, cache, entries, members, ring):
    """Devices side by side, in one ring (NMOS) or well (PMOS) on the first one's body net where ring is set."""
    kind, body = entries[members[0]][1], entries[members[0]][8]
    cell = gdstk.Cell(members[0] + "_cluster")
    straps, outlines, x, low, high = [], {}, 0.0, 0.0, 0.0
    for member in members:
        group = single(made, cache, entries[member])
        offset = x - group.box[0]
        cell.add(gdstk.Reference(group.cell, (offset, 0)))
        for net, y, x0, x1 in group.straps:
            strap = (net, y, x0 + offset, x1 + offset)
            straps.append(strap)
            outlines[strap] = (x, x + group.box[2] - group.box[0])
        low, high = min(low, group.box[1]), max(high, group.box[3])
        x += group.box[2] - group.box[0] + PITCH
    box = [0.0, low, x - PITCH, high]
    if ring:
        box = guard_ring(cell, kind, box, body, straps)
    return Group(cell, box, straps, body if kind == "pmos" else None, outlines)


def resistors(made, cache):
    """Both rppd side by side in a substrate ring, each end strapped on Metal2."""
    cell = gdstk.Cell("resistors")
    straps, x = [], 0.0
    lower_levels, upper_levels = [], []
    for end_a, end_b, w, length in RESISTORS.values():
        device = pcell(made, cache, "rppd", {"w": um(w), "l": um(length), "b": "0"})
        cell.add(gdstk.Reference(device, (x, 0)))
        heads = shapes(device, METAL1)
        low, high = heads[0], heads[-1]
        lower_levels.append((end_a, x + (low[0][0] + low[1][0]) / 2, (low[0][1] + low[1][1]) / 2))
        upper_levels.append((end_b, x + (high[0][0] + high[1][0]) / 2, (high[0][1] + high[1][1]) / 2))
        x += 3.0
    x0, x1 = -1.0, x - 1.0
    for level, (net, xh, yh) in enumerate(lower_levels):
        y = yh - 0.6 - PITCH * level
        rect(cell, METAL1, xh - 0.13, y - 0.155, xh + 0.13, yh)
        square(cell, VIA1, xh, y, VIA)
        rect(cell, METAL2, x0, y - WIRE / 2, x1, y + WIRE / 2)
        straps.append((net, y, x0, x1))
    for level, (net, xh, yh) in enumerate(upper_levels):
        y = yh + 0.6 + PITCH * level
        rect(cell, METAL1, xh - 0.13, yh, xh + 0.13, y + 0.155)
        square(cell, VIA1, xh, y, VIA)
        rect(cell, METAL2, x0, y - WIRE / 2, x1, y + WIRE / 2)
        straps.append((net, y, x0, x1))
    bottom = min(strap[1] for strap in straps) - WIRE / 2
    top = max(strap[1] for strap in straps) + WIRE / 2
    box = guard_ring(cell, "nmos", [x0, bottom, x1, top], "vss", straps)
    return Group(cell, box, straps, None)


def build(out):
    cache = out.parent / "pcells"
    cache.mkdir(parents=True, exist_ok=True)
    made = {}
    entries = {entry[0]: entry for entry in PUMP + DRIVERS + BUFFER}

    placed = [member for name in TOP_ROW + BOTTOM_ROW for member in (name if isinstance(name, tuple) else [name])]
    if missing := sorted(set(entries) - set(placed)):
        raise SystemExit(f"not placed in a row: {missing}")

    # groups
    groups = {}
    for name in TOP_ROW + BOTTOM_ROW:
        if name == "|":
            continue
        if name in MATCHED:
            spec = MATCHED[name]
            group = mos_group(made, cache, name, spec["kind"], spec["finger_w"], spec["l"], spec["fingers"],
                              spec["devices"], spec["source"], spec["dummy_gate"], spec["ring"])
        elif name == "resistors":
            group = resistors(made, cache)
        elif isinstance(name, tuple):
            kind, body = entries[name[0]][1], entries[name[0]][8]
            ring = (kind == "pmos" and (body != "vdda" or name in BOTTOM_ROW)) or (kind == "nmos" and name in TOP_ROW)
            group = cluster(made, cache, entries, name, ring)
        else:
            group = single(made, cache, entries[name])
        # A PMOS gets a well of its own unless it is on vdda in the top row, and an NMOS in the top row a substrate ring.
        if name in entries:
            kind, body = entries[name][1], entries[name][8]
            if (kind == "pmos" and (body != "vdda" or name in BOTTOM_ROW)) or (kind == "nmos" and name in TOP_ROW):
                group.cell = gdstk.Cell(name + "_ring").add(gdstk.Reference(group.cell))
                group.box = guard_ring(group.cell, kind, group.box, body, group.straps)
                group.well = body if kind == "pmos" else None
        groups[name] = group

    # rows: x positions from the left, after a column for the tap drops
    def place(row):
        placed, x = [], 3.0
        for name in row:
            if name == "|":
                x += 2.5
                continue
            group = groups[name]
            placed.append((name, x - group.box[0]))
            x += group.box[2] - group.box[0] + GAP
        return placed, x

    top_places, top_width = place(TOP_ROW)
    bottom_places, bottom_width = place(BOTTOM_ROW)
    width = max(top_width, bottom_width)

    # net spans, to pack the tracks
    nets = {}

    def reach(net, low, high):
        old = nets.get(net, (1e9, -1e9))
        nets[net] = (min(old[0], low), max(old[1], high))

    for places in (top_places, bottom_places):
        for name, x in places:
            for net, _, x0, x1 in groups[name].straps:
                reach(net, x + x0, x + x1)
    cap_places, x = [], top_width + 2.0
    for name, (plate, bottom_plate, side) in CAPACITORS.items():
        cap_places.append((name, x, plate, bottom_plate, side))
        reach(plate, x + 3.0 - 1.0, x + 3.0 + 1.0)
        reach(bottom_plate, x + side - 2.0, x + side)
        x += side + 4.0
    reach("vss", 0.6, 0.6)
    reach("vdda", 1.8, 1.8)

    # tracks, shared by nets whose spans do not overlap: the bottom row's own nets lowest, the top row's highest
    rows, lean = {}, {}
    for row, places, sign in (("bottom", bottom_places, -1), ("top", top_places, 1)):
        for name, _ in places:
            for net, *_ in groups[name].straps:
                rows.setdefault(net, set()).add(row)
                lean[net] = lean.get(net, 0) + sign
    order = {"bottom": 0, "both": 1, "quiet": 2, "top": 3}
    quiet = {"dump": 0, "vss": 1, "vctrl": 2, "vdda": 3}
    lines = []
    for net in sorted(nets, key=lambda one: nets[one][0]):
        used = rows.get(net, {"top"})
        side = "quiet" if net in quiet else "both" if len(used) == 2 else next(iter(used))
        low, high = nets[net]
        for line in lines:
            if line["side"] == side != "quiet" and line["end"] + 1.5 < low:
                line["nets"].append(net)
                line["end"] = high
                break
        else:
            lines.append({"nets": [net], "end": high, "side": side})
    # Shared nets lie lower the more of their straps are in the bottom row, so that fewer drops cross.
    # vctrl runs between the supply tracks, and dump beside vss, away from the switching nets.
    lines.sort(key=lambda line: (order[line["side"]], quiet.get(line["nets"][0], 0),
                                 sum(lean.get(net, 0) for net in line["nets"]) / len(line["nets"])))
    # A phase splitter's two outputs swing in opposite directions, so their tracks get a quiet one between them.
    for index in range(len(lines) - 1):
        here, there = set(lines[index]["nets"]), set(lines[index + 1]["nets"])
        if not any({first, second} <= here | there and not {first, second} <= here and not {first, second} <= there
                   for first, second in COMPLEMENTS):
            continue
        if index + 2 < len(lines) and lines[index + 2]["side"] == lines[index]["side"]:
            lines[index + 1], lines[index + 2] = lines[index + 2], lines[index + 1]
        elif index > 0 and lines[index - 1]["side"] == lines[index]["side"]:
            lines[index - 1], lines[index] = lines[index], lines[index - 1]
    track_y = {net: TRACK * (index + 1) for index, line in enumerate(lines) for net in line["nets"]}
    channel_top = TRACK * (len(lines) + 1)

    top = gdstk.Cell("spacp_cp")
    top_base = channel_top - min(groups[name].box[1] for name, _ in top_places)
    bottom_base = min(groups[name].box[1] for name, _ in bottom_places) - 0.3
    for name, x in top_places:
        top.add(gdstk.Reference(groups[name].cell, (x, top_base)))
    for name, x in bottom_places:
        top.add(gdstk.Reference(groups[name].cell, (x, bottom_base), x_reflection=True))

    # drops: Metal3 from every strap to its track, in a slot that crosses no other drop
    drops = []
    spans = {net: [1e9, -1e9] for net in nets}

    def free(x, low, high, space, strict=True):
        return all(abs(x - other) >= (max(space, other_space) if strict else PITCH) - 1e-6
                   or high < other_low - 0.4 or low > other_high + 0.4
                   for other, other_low, other_high, other_space in drops)

    def drop(net, x0, x1, y, space=PITCH, outline=None):
        track = track_y[net]
        low, high = min(y, track), max(y, track)
        # Slots are on one grid for the whole block, so that a drop blocks one slot of another group at most.
        # The one nearest the strap's middle is taken, to keep a matched group's currents symmetric. Failing
        # that, the strap is lengthened to a slot elsewhere in its group's outline, and last the driver spacing
        # is given up.
        def slots(left, right):
            first = int((left + 0.25) / PITCH + 0.999)
            return sorted(range(first, int((right - 0.25) / PITCH) + 1), key=lambda slot: abs(slot * PITCH - (x0 + x1) / 2))

        candidates = slots(x0, x1) + (slots(*outline) if outline else [])
        for slot, strict in [(slot, True) for slot in candidates] + [(slot, False) for slot in candidates]:
            x = snap(slot * PITCH)
            if free(x, low, high, space, strict):
                drops.append((x, low, high, space))
                rect(top, METAL3, x - WIRE / 2, low - 0.15, x + WIRE / 2, high + 0.15)
                square(top, VIA2, x, y, VIA)
                square(top, VIA3, x, track, VIA)
                if not x0 <= x <= x1:
                    rect(top, METAL2, min(x - WIRE / 2, x0), y - WIRE / 2, max(x + WIRE / 2, x1), y + WIRE / 2)
                spans[net][0] = min(spans[net][0], x)
                spans[net][1] = max(spans[net][1], x)
                return
        raise SystemExit(f"no free drop for {net} at y {y:.2f} between x {x0:.2f} and {x1:.2f}")

    # short straps first, since they have the fewest slots
    for places, to_global in ((top_places, lambda y: top_base + y), (bottom_places, lambda y: bottom_base - y)):
        for name, x in places:
            group = groups[name]
            for net, y, x0, x1 in sorted(group.straps, key=lambda strap: strap[3] - strap[2]):
                left, right = group.outlines.get((net, y, x0, x1), group.box[::2])
                outline = (x + left + 0.3, x + right - 0.3)
                drop(net, x + x0, x + x1, to_global(y), PITCH, outline)

    # row taps: n+ along the top of each vdda well, p+ along the bottom of the NMOS row
    top_tap_y = top_base + max(groups[name].box[3] for name, _ in top_places if groups[name].well == "vdda") + 0.8
    bottom_tap_y = bottom_base - max(groups[name].box[3] for name, _ in bottom_places) - 1.3
    runs = []
    for name, x in top_places:
        group = groups[name]
        if group.well == "vdda" and runs and runs[-1][2]:
            runs[-1][1] = x + group.box[2]
        else:
            runs.append([x + group.box[0], x + group.box[2], group.well == "vdda"])
    runs = [run for run in runs if run[2]]
    runs[0][0] = 1.0
    for x0, x1, _ in runs:
        tap(top, False, x0, top_tap_y, x1, top_tap_y + 0.5)
        rect(top, NWELL, x0 - 0.5, channel_top, x1 + 0.5, top_tap_y + 1.0)
    tap(top, True, 0.1, bottom_tap_y, width, bottom_tap_y + 0.5)
    for net, x, y in (("vss", 0.6, bottom_tap_y + 0.25), ("vdda", 1.8, top_tap_y + 0.25)):
        square(top, VIA1, x, y, VIA)
        rect(top, METAL2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        drop(net, x - 0.3, x + 0.3, y)

    # capacitors right of the rows: bottom plate down on Metal5, top plate out on TopMetal1 and down through TopVia1
    cap_y = channel_top + 4.0
    for name, x, plate, bottom_plate, side in cap_places:
        device = pcell(made, cache, "cmim", {"w": um(side), "l": um(side)})
        top.add(gdstk.Reference(device, (x, cap_y)))
        lead, track = x + side - 1.0, track_y[bottom_plate]
        rect(top, METAL5, lead - 0.5, track - 0.3, lead + 0.5, cap_y)
        square(top, VIA4, lead, track, VIA)
        spans[bottom_plate] = [min(spans[bottom_plate][0], lead), max(spans[bottom_plate][1], lead)]
        lead, track = x + 3.0, track_y[plate]
        rect(top, TOPMETAL1, lead - 1.2, cap_y - 3.5, lead + 1.2, cap_y + 2.0)
        rect(top, METAL5, lead - 0.8, cap_y - 3.3, lead + 0.8, cap_y - 1.7)
        square(top, TOPVIA1, lead, cap_y - 2.5, 0.42)
        rect(top, METAL5, lead - 0.5, track - 0.3, lead + 0.5, cap_y - 2.5)
        square(top, VIA4, lead, track, VIA)
        spans[plate] = [min(spans[plate][0], lead), max(spans[plate][1], lead)]

    # tracks and port labels
    for net, (x0, x1) in spans.items():
        y = track_y[net]
        rect(top, METAL4, x0 - 0.3, y - WIRE / 2, x1 + 0.3, y + WIRE / 2)
        if net in PORTS:
            top.add(gdstk.Label(net, (snap(x0), y), layer=METAL4_TEXT[0], texttype=METAL4_TEXT[1]))

    library = gdstk.Library("spacp_cp", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"spacp_cp: {x1 - x0:.1f} x {y1 - y0:.1f} um, rows {top_width:.1f} and {bottom_width:.1f} um, {len(lines)} tracks")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=ROOT / "build/layout/spacp_cp.gds")
    build(parser.parse_args().out)
