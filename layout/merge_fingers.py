#!/usr/bin/env python3
"""Writes an extracted netlist with every group of parallel MOS fingers merged into one device.

Magic lists each finger of a drawn device as a device of its own. The kit's MOS subcircuits
describe a multi-finger device as one instance with ng fingers and the finger sums of w, as, ad,
ps and pd, and they divide the gate's outer fringe by ng, so separate fingers read as ng times
that fringe. Fingers merge when they share model, gate, bulk, drain and source (either way
round), length, finger width and every other parameter. Everything else passes through.

    merge_fingers.py EXTRACTED OUTPUT
"""

import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "as", "ad", "ps", "pd")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$", re.I)


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(text):
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line.rstrip()))
    return lines


def passes(line):
    """True for a capacitor with a value or another subcircuit instance, which stay as they are."""
    words = line.split()
    if words[0][0] in "cC":
        if len(words) != 4:
            return False
        value(words[3])
        return True
    if words[0][0] in "xX":
        positional = [word for word in words if "=" not in word]
        return len(positional) >= 3 and all("=" in word for word in words[len(positional):])
    return False


def parse_mos(number, line):
    words = line.split()
    if len(words) < 6 or words[5].lower() not in MOS_MODELS:
        return None
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"line {number}: no parameter in '{word}'")
        key, text = word.split("=", 1)
        params[key.lower()] = text
    missing = [key for key in SUMMED + ("l",) if key not in params]
    if missing:
        raise NetlistError(f"line {number}: {words[0]} has no {', '.join(missing)}")
    if params.get("ng", "1") != "1" or params.get("m", "1") != "1":
        raise NetlistError(f"line {number}: {words[0]} is already more than one finger")
    numbers = {key: value(params[key]) for key in SUMMED + ("l",)}
    drain, gate, source, bulk = words[1:5]
    return dict(name=words[0], drain=drain, gate=gate, source=source, bulk=bulk,
                model=words[5].lower(), values=numbers,
                others=tuple(sorted((key, text) for key, text in params.items()
                                    if key not in SUMMED + ("l",))))


def group_key(device):
    return (device["model"], device["gate"], device["bulk"],
            frozenset((device["drain"], device["source"])),
            round(device["values"]["l"] * 1e9, 3), round(device["values"]["w"] * 1e9, 3),
            device["others"])


def merge(devices):
    first = devices[0]
    sums = dict.fromkeys(SUMMED, 0.0)
    for device in devices:
        swapped = device["drain"] != first["drain"]
        for key in SUMMED:
            if swapped and key in ("as", "ad", "ps", "pd"):
                key_from = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}[key]
            else:
                key_from = key
            sums[key] += device["values"][key_from]
    return dict(first, values=dict(sums, l=first["values"]["l"]), ng=len(devices))


def mos_line(device):
    values = device["values"]
    words = [device["name"], device["drain"], device["gate"], device["source"], device["bulk"],
             device["model"], f"w={values['w'] * 1e6:.6g}u", f"l={values['l'] * 1e6:.6g}u",
             f"ng={device['ng']}", f"as={values['as'] * 1e12:.6g}p", f"ad={values['ad'] * 1e12:.6g}p",
             f"ps={values['ps'] * 1e6:.6g}u", f"pd={values['pd'] * 1e6:.6g}u"]
    words += [f"{key}={text}" for key, text in device["others"]]
    return " ".join(words)


def merge_netlist(text, source="the extracted netlist"):
    """Returns the merged netlist and the numbers of MOS devices before and after."""
    body, groups, order = [], {}, []
    inside = False
    fingers = merged = 0
    for number, line in logical_lines(text):
        stripped = line.strip()
        lowered = stripped.lower()
        if not stripped or stripped.startswith("*"):
            body.append(line)
        elif lowered.startswith(".subckt"):
            if inside:
                raise NetlistError(f"line {number}: .subckt inside a subcircuit")
            inside = True
            body.append(line)
        elif lowered.startswith(".ends"):
            if not inside:
                raise NetlistError(f"line {number}: .ends with no .subckt")
            for key in order:
                body.append(mos_line(merge(groups[key])))
            merged += len(order)
            groups, order = {}, []
            inside = False
            body.append(line)
        elif not inside:
            raise NetlistError(f"line {number}: '{stripped}' outside a subcircuit")
        elif (device := parse_mos(number, stripped)) is not None:
            fingers += 1
            key = group_key(device)
            if key not in groups:
                groups[key] = []
                order.append(key)
            groups[key].append(device)
        elif passes(stripped):
            body.append(line)
        else:
            raise NetlistError(f"line {number}: cannot read '{stripped}'")
    if inside:
        raise NetlistError("the last subcircuit has no .ends")
    if fingers == 0:
        raise NetlistError("no MOS device found")
    header = [f"* generated by layout/merge_fingers.py from {source}, do not edit",
              f"* {fingers} MOS fingers merged into {merged} devices"]
    return "\n".join(header + body) + "\n", fingers, merged


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    source, output = Path(argv[1]), Path(argv[2])
    try:
        text, fingers, merged = merge_netlist(source.read_text(), str(source))
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"merge_fingers: {fingers} fingers into {merged} devices, wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
