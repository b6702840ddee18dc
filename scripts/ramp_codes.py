#!/usr/bin/env python3
"""Ramp codes"""

import argparse
import sys

from record import RecordError, read_record, record_path, sampled_words, supply

LSB = 0.05
HALF_LSB = 0.025
THRESHOLDS = [(k - 4) * LSB for k in range(1, 8)]
CODES = 8
# the encoder registers the thermometer, then the code
REGISTER_STAGES = 2


def ideal_code(vin):
    return sum(1 for threshold in THRESHOLDS if vin > threshold)


def accepted_codes(vin):
    return range(ideal_code(vin - HALF_LSB), ideal_code(vin + HALF_LSB) + 1)


def read_ramp(path):
    """Read columns time vin trk cko d0 d1 d2."""
    return read_record(path, 6)


def samples(rows, vdd, start):
    return sampled_words(rows, vdd, start, input_column=1, sample_column=2,
                         load_column=3, bit_columns=(4, 5, 6), stages=REGISTER_STAGES)


def judge(pairs):
    errors = sum(1 for vin, code in pairs if code not in accepted_codes(vin))
    seen = {code for _, code in pairs}
    missing = sum(1 for code in range(CODES) if code not in seen)
    return errors, missing


def transitions(pairs):
    """Input at each code transition k, the mean of the crossings' midpoints."""
    levels = {}
    for (vin_before, code_before), (vin_after, code_after) in zip(pairs, pairs[1:]):
        for k in range(1, CODES):
            if (code_before < k) != (code_after < k):
                levels.setdefault(k, []).append((vin_before + vin_after) / 2)
    missing = [k for k in range(1, CODES) if k not in levels]
    if missing:
        raise RecordError(f"no transition at threshold {', '.join(map(str, missing))}")
    return {k: sum(values) / len(values) for k, values in levels.items()}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", nargs="?", help="wrdata file; default $SIGNOFF_DIR/ramp.txt")
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--start", type=float, default=0.0, help="first sampling edge judged, s")
    parser.add_argument("--min-samples", type=int, default=128)
    parser.add_argument("--list", action="store_true", help="print each sample's input and code")
    parser.add_argument("--transitions", action="store_true", help="print the input at each code transition")
    arguments = parser.parse_args()

    try:
        record = record_path(arguments.record, "ramp.txt")
        rows = read_ramp(record)
        pairs = samples(rows, supply(arguments.vdd), arguments.start)
    except RecordError as error:
        print(f"ramp_codes: {error}", file=sys.stderr)
        return 2
    if len(pairs) < arguments.min_samples:
        print(f"ramp_codes: {len(pairs)} samples, fewer than {arguments.min_samples}", file=sys.stderr)
        return 2

    errors, missing = judge(pairs)
    levels = None
    if arguments.transitions:
        try:
            levels = transitions(pairs)
        except RecordError as error:
            print(f"ramp_codes: {error}", file=sys.stderr)
            return 2
    if arguments.list:
        print("input_mv code ideal")
        for vin, code in pairs:
            print(f"{vin * 1e3:8.1f} {code:4d} {ideal_code(vin):5d}")
    print(f"ramp_codes: {len(pairs)} samples read from {record}", file=sys.stderr)
    print(f"samples = {len(pairs)}")
    print(f"code_errors = {errors}")
    print(f"missing_codes = {missing}")
    if levels is not None:
        for k, level in sorted(levels.items()):
            print(f"transition{k}_mv = {level * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
