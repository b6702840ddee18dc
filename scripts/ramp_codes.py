#!/usr/bin/env python3
"""Ramp codes"""

import argparse
import os
import sys

LSB = 0.05
HALF_LSB = 0.025
THRESHOLDS = [(k - 4) * LSB for k in range(1, 8)]
CODES = 8


class RecordError(Exception):
    pass


def ideal_code(vin):
    return sum(1 for threshold in THRESHOLDS if vin > threshold)


def accepted_codes(vin):
    return range(ideal_code(vin - HALF_LSB), ideal_code(vin + HALF_LSB) + 1)


def read_record(path):
    """Read columns time vin trk cko d0 d1 d2 as written by ngspice wrdata."""
    if not os.path.isfile(path):
        raise RecordError(f"no record at {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise RecordError(f"{path}:{number}: not a number in '{line.strip()}'")
            # wrdata repeats the time column before every vector
            if len(values) == 12:
                values = values[1::2]
                values.insert(0, float(fields[0]))
            if len(values) != 7:
                raise RecordError(f"{path}:{number}: {len(fields)} columns, expected 7 or 12")
            rows.append(values)
    if len(rows) < 2:
        raise RecordError(f"{path}: too few rows")
    for before, after in zip(rows, rows[1:]):
        if after[0] < before[0]:
            raise RecordError(f"{path}: time runs backwards at {after[0]:g}")
    return rows


def crossings(rows, column, level, rising):
    times = []
    for before, after in zip(rows, rows[1:]):
        a, b = before[column], after[column]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            fraction = (level - a) / (b - a)
            times.append(before[0] + fraction * (after[0] - before[0]))
    return times


def value_at(rows, column, time):
    low, high = 0, len(rows) - 1
    if time < rows[0][0] or time > rows[-1][0]:
        raise RecordError(f"time {time:g} outside the record")
    while high - low > 1:
        middle = (low + high) // 2
        if rows[middle][0] <= time:
            low = middle
        else:
            high = middle
    t0, t1 = rows[low][0], rows[high][0]
    if t1 == t0:
        return rows[low][column]
    fraction = (time - t0) / (t1 - t0)
    return rows[low][column] + fraction * (rows[high][column] - rows[low][column])


def samples(rows, vdd, start):
    """Pair each sampling edge with the code that the register shows for it."""
    level = vdd / 2
    sample_edges = [t for t in crossings(rows, 2, level, rising=False) if t >= start]
    register_edges = crossings(rows, 3, level, rising=True)
    pairs = []
    for edge in sample_edges:
        following = [t for t in register_edges if t > edge]
        # read the code halfway between the loading edge and the next one
        if len(following) < 2:
            break
        read_time = (following[0] + following[1]) / 2
        vin = value_at(rows, 1, edge)
        bits = [value_at(rows, column, read_time) for column in (4, 5, 6)]
        for bit in bits:
            if level * 0.4 < bit < level * 1.6:
                raise RecordError(f"output bit at {bit:.3f} V is no logic level at {read_time:g}")
        code = sum((1 << index) for index, bit in enumerate(bits) if bit > level)
        pairs.append((vin, code))
    return pairs


def judge(pairs):
    errors = sum(1 for vin, code in pairs if code not in accepted_codes(vin))
    seen = {code for _, code in pairs}
    missing = sum(1 for code in range(CODES) if code not in seen)
    return errors, missing


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", nargs="?", help="wrdata file; default $SIGNOFF_DIR/ramp.txt")
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--start", type=float, default=0.0, help="first sampling edge judged, s")
    parser.add_argument("--min-samples", type=int, default=128)
    parser.add_argument("--prefix", default="")
    arguments = parser.parse_args()

    record = arguments.record
    if record is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("ramp_codes: no record given and SIGNOFF_DIR unset", file=sys.stderr)
            return 2
        record = os.path.join(folder, "ramp.txt")
    vdd = arguments.vdd
    if vdd is None:
        vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))

    try:
        rows = read_record(record)
        pairs = samples(rows, vdd, arguments.start)
    except RecordError as error:
        print(f"ramp_codes: {error}", file=sys.stderr)
        return 2
    if len(pairs) < arguments.min_samples:
        print(f"ramp_codes: {len(pairs)} samples, fewer than {arguments.min_samples}", file=sys.stderr)
        return 2

    errors, missing = judge(pairs)
    print(f"ramp_codes: {len(pairs)} samples read from {record}", file=sys.stderr)
    print(f"{arguments.prefix}samples = {len(pairs)}")
    print(f"{arguments.prefix}code_errors = {errors}")
    print(f"{arguments.prefix}missing_codes = {missing}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
