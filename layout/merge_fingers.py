#!/usr/bin/env python3
"""Merges the parallel fingers of Magic's flat extraction into one device each, keeping every parasitic."""

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
JUNCTION = ("ad", "as", "pd", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.I)


class NetlistError(Exception):
    pass


def value(text):
    """A SPICE number with an optional scale suffix (8u, 1.52p, 2.5meg)."""
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(text):
    """Lines with SPICE continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_mos(line):
    """(name, nets, model, params) of a MOS instance line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or words[0][0] not in "xX":
        return None
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) != 5 or plain[-1].lower() not in MOS_MODELS:
        return None
    if words[1:6] != plain:
        raise NetlistError(f"parameters before the model in {words[0]}")
    params = {}
    for word in words[6:]:
        key, _, text = word.partition("=")
        if not key or not text:
            raise NetlistError(f"garbled parameter {word!r} in {words[0]}")
        params[key.lower()] = text
    missing = [key for key in ("w", "l") + JUNCTION if key not in params]
    if missing:
        raise NetlistError(f"{words[0]} has no {', '.join(missing)}")
    return words[0], plain[:4], plain[4], params


def finger_key(nets, model, params):
    """What parallel fingers of one device share, with drain and source in a fixed order.

    Returns the key and whether the finger's drain and source were swapped to reach that order.
    """
    drain, gate, source, bulk = nets
    if value(params.get("ng", "1")) != 1:
        raise NetlistError("expected one finger a device, found ng=" + params["ng"])
    swapped = source < drain
    ends = (source, drain) if swapped else (drain, source)
    rest = tuple(sorted((key, text) for key, text in params.items() if key not in JUNCTION + ("w", "l", "m", "ng")))
    size = (round(value(params["w"]) * 1e9, 3), round(value(params["l"]) * 1e9, 3))
    return (model.lower(), ends, gate, bulk, size, rest), swapped


def merge(text, source_name="the extraction"):
    """The netlist with each group of parallel fingers as one device, and the counts before and after."""
    lines = logical_lines(text)
    opens = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(opens) != 1 or len(ends) != 1 or ends[0] < opens[0]:
        raise NetlistError("expected exactly one .subckt with its .ends")

    groups, order, kept, dropped, before = {}, [], [], 0, 0
    for line in lines[opens[0] + 1:ends[0]]:
        mos = parse_mos(line)
        if mos is None:
            kept.append(line)
            continue
        name, nets, model, params = mos
        copies = value(params.get("m", "1"))
        if copies < 1 or copies != int(copies):
            raise NetlistError(f"m of {params['m']} in {name}")
        before += int(copies)

        # a dummy with every terminal on one net carries no current and no charge
        if len(set(nets)) == 1:
            dropped += int(copies)
            continue

        key, swapped = finger_key(nets, model, params)
        junction = {key_name: value(params[key_name]) * copies for key_name in JUNCTION}
        if swapped:
            junction["ad"], junction["as"] = junction["as"], junction["ad"]
            junction["pd"], junction["ps"] = junction["ps"], junction["pd"]
        if key not in groups:
            groups[key] = {"name": name, "w": params["w"], "l": params["l"], "m": 0, **{k: 0.0 for k in JUNCTION}}
            order.append(key)
        group = groups[key]
        group["m"] += int(copies)
        for key_name in JUNCTION:
            group[key_name] += junction[key_name]
    if before == 0:
        raise NetlistError("no MOS device in the netlist")

    # One device with m copies of the mean finger simulates as the fingers do, but with one mismatch
    # draw for all of them. The kit's ng form with the summed width reads about 10% less gate and up to
    # 25% less drain capacitance.
    devices = []
    for key in order:
        group = groups[key]
        model, (drain, source), gate, bulk, _, rest = key
        params = [f"w={group['w']}", f"l={group['l']}", f"m={group['m']}"]
        params += [f"{name}={group[name] / group['m']:.8g}" for name in JUNCTION]
        params += [f"{name}={text}" for name, text in rest]
        devices.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} {' '.join(params)}")

    header = [f"* generated by layout/merge_fingers.py from {source_name}, do not edit",
              f"* {before} MOS fingers merged into {len(devices)} devices, {dropped} shorted dummies dropped"]
    body = lines[:opens[0] + 1] + devices + kept + lines[ends[0]:]
    return "\n".join(header + body) + "\n", before, len(devices), dropped


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extraction", type=Path)
    parser.add_argument("out", type=Path)
    args = parser.parse_args()
    try:
        text, before, after, dropped = merge(args.extraction.read_text(), str(args.extraction))
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"{args.out}: {before} fingers into {after} devices, {dropped} shorted dummies dropped")


if __name__ == "__main__":
    main()
