#!/usr/bin/env python3
"""Comparator threshold from a ramp"""

import argparse
import sys

from record import RecordError, crossings, read_record, record_path, sampled_words, supply, value_at


def threshold(pairs):
    """Input at which the decision turns from 0 to 1, from the count of zeros.

    Counting the zeros of a monotonic ramp tolerates a stray decision near the
    threshold, where the first change of the output would not.
    """
    if len(pairs) < 4:
        raise RecordError(f"{len(pairs)} samples, too few for a threshold")
    ordered = sorted(pairs)
    zeros = sum(1 for _, bit in ordered if bit == 0)
    if zeros == 0 or zeros == len(ordered):
        raise RecordError("the threshold lies outside the ramp")
    return (ordered[zeros - 1][0] + ordered[zeros][0]) / 2


def tap_difference(rows, times):
    """Mean of the comparator's own tap difference at the given times."""
    if not times:
        raise RecordError("no sample to read the taps at")
    return sum(value_at(rows, 5, time) - value_at(rows, 6, time) for time in times) / len(times)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", nargs="?", help="wrdata file of time vin trk cko t high low, where t is "
                        "the capture stage that the CKO register loads and high and low are the "
                        "comparator's two ladder taps; default $SIGNOFF_DIR/threshold.txt")
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--start", type=float, default=0.0, help="first sampling edge judged, s")
    parser.add_argument("--name", default="offset_mv")
    arguments = parser.parse_args()

    try:
        record = record_path(arguments.record, "threshold.txt")
        rows = read_record(record, 6)
        vdd = supply(arguments.vdd)
        pairs = sampled_words(rows, vdd, arguments.start, input_column=1,
                              sample_column=2, load_column=3, bit_columns=(4,), read="load")
        value = threshold(pairs)
        edges = [t for t in crossings(rows, 2, vdd / 2, rising=False) if t >= arguments.start]
        nominal = tap_difference(rows, edges)
    except RecordError as error:
        print(f"threshold: {error}", file=sys.stderr)
        return 2
    print(f"threshold: {len(pairs)} samples read from {record}", file=sys.stderr)
    print(f"threshold: taken against {nominal * 1e3:.3f} mV", file=sys.stderr)
    print(f"{arguments.name} = {(value - nominal) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
