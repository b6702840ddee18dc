#!/usr/bin/env python3
"""Merge parallel transistor fingers of an extracted netlist"""

import argparse
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
NO_AREA = 1e-24
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


class MergeError(Exception):
    pass


def value(text, where):
    """A SPICE number with an optional scale suffix."""
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"{where}: '{text}' is not a number")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(text):
    """Lines with '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def parse_mos(line, number):
    """Instance, nets, model and parameters of a transistor line, or None for another line."""
    fields = line.split()
    if not fields or not fields[0][0] in "Xx":
        return None
    models = [i for i, field in enumerate(fields) if field.lower() in MOS_MODELS]
    if not models:
        return None
    where = f"line {number}"
    if models[0] != 5:
        raise MergeError(f"{where}: a transistor needs four nets before its model: {line.strip()}")
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise MergeError(f"{where}: '{field}' is no parameter: {line.strip()}")
        key, text = field.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"{where}: the transistor has no {key}: {line.strip()}")
    if "m" in params and value(params["m"], where) != 1:
        raise MergeError(f"{where}: m={params['m']} is not merged: {line.strip()}")
    drain, gate, source, bulk = fields[1:5]
    return {"name": fields[0], "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "model": fields[5], "params": params, "where": where}


def group_key(device):
    """Devices with equal keys are parallel fingers of one transistor."""
    others = tuple(sorted((k, v) for k, v in device["params"].items() if k not in SUMMED + ("ng", "m")))
    return (device["model"].lower(), device["gate"], device["bulk"],
            frozenset((device["drain"], device["source"])), others)


def merged_line(devices):
    """One instance line for a group of parallel fingers."""
    first = devices[0]
    swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
    present = [key for key in SUMMED if key in first["params"]]
    sums = dict.fromkeys(present, 0.0)
    fingers = 0
    for device in devices:
        params = device["params"]
        if sorted(key for key in SUMMED if key in params) != sorted(present):
            raise MergeError(f"{device['where']}: {device['name']} gives other sizes than {first['name']}")
        swapped = device["drain"] != first["drain"]
        for key in present:
            sums[key] += value(params[swap.get(key, key) if swapped else key], device["where"])
        fingers += int(value(params.get("ng", "1"), device["where"]))
    # keep Magic's areas where it gave the source none
    # The kit's model recomputes every junction area and perimeter of an
    # instance given as=0, which would add junctions that the layout lacks.
    if sums.get("as") == 0.0:
        sums["as"] = NO_AREA
    kept = [f"{k}={v}" for k, v in first["params"].items() if k not in SUMMED + ("ng", "m")]
    sized = [f"{key}={sums[key]:.6g}" for key in present]
    return " ".join([first["name"], first["drain"], first["gate"], first["source"], first["bulk"],
                     first["model"]] + sized + [f"ng={fingers}"] + kept)


def merge(text):
    """The netlist with parallel fingers merged, and the device counts before and after.

    Magic gives every finger of a kit transistor a device of its own. Fingers
    on the same four nets with the same length are joined into one instance
    with the summed width and areas and ng the finger count, as the kit's cell
    netlists write them, and every other line passes unchanged.
    """
    lines = logical_lines(text)
    out = []
    groups = {}
    before = after = 0
    inside = False
    for number, line in enumerate(lines, 1):
        lowered = line.strip().lower()
        if lowered.startswith(".subckt"):
            inside, groups = True, {}
            out.append(line)
            continue
        if lowered.startswith(".ends"):
            for index, devices in groups.values():
                out[index] = merged_line(devices)
            after += len(groups)
            inside = False
            out.append(line)
            continue
        device = parse_mos(line, number)
        if device is None:
            out.append(line)
            continue
        if not inside:
            raise MergeError(f"line {number}: a transistor outside any subcircuit")
        before += 1
        key = group_key(device)
        if key not in groups:
            groups[key] = (len(out), [])
            out.append(None)
        groups[key][1].append(device)
    if inside:
        raise MergeError("the last subcircuit has no .ends")
    if before == 0:
        raise MergeError("no transistor in the netlist")
    return "\n".join(out) + "\n", before, after


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="flat extracted netlist")
    parser.add_argument("-o", "--output", required=True, help="merged netlist to write")
    arguments = parser.parse_args()
    try:
        with open(arguments.netlist) as handle:
            text = handle.read()
        merged, before, after = merge(text)
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 2
    header = (f"* generated by scripts/merge_fingers.py from {arguments.netlist}: "
              f"{before} transistors merged into {after}\n")
    with open(arguments.output, "w") as handle:
        handle.write(header + merged)
    print(f"merge_fingers: {before} transistors in {arguments.netlist}, {after} in {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
