#!/usr/bin/env python3
"""Converter on the slow ramp at 300 MS/s, in segments run side by side

The 136-conversion ramp of benches/ramp_stimulus.inc is cut into equal
segments at the same slope, each lengthened by a few conversions at both ends
so that the samples that one run loses at its start and end are converted by
its neighbour. Each segment is one ngspice run on one thread, in a folder of
its own, and the segments run at the same time. The ramp moves about 3 mV a
conversion, so a sample's previous sample is as close in a segment as in the
whole ramp; each segment starts after the same 40 ns of settling at its first
level.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

import ramp_codes
from record import RecordError
from spice_run import Run, SimulationError

PERIOD = "3.333n"
CONVERSIONS = 136
SPAN = 0.21
SEGMENTS = 4
OVERLAP = 4
RAMP_START = 42e-9
TRIM_CODE = 0


def largest_gap(inputs, low=-SPAN, high=SPAN):
    """Widest stretch of [low, high] that no judged sample input falls in, V."""
    if not inputs:
        raise RecordError("no samples to judge")
    levels = sorted(inputs)
    gaps = [levels[0] - low, high - levels[-1]]
    gaps += [after - before for before, after in zip(levels, levels[1:])]
    return max(gaps)


def judge_segments(segment_pairs, conversions=CONVERSIONS, segments=SEGMENTS, span=SPAN):
    """Code errors and missing codes over every segment's (input, code) pairs.

    Each segment must give at least its share of the conversions, and the
    judged inputs together must leave no stretch of the ramp wider than two
    conversions' steps unjudged.
    """
    share = conversions // segments
    for index, pairs in enumerate(segment_pairs):
        if len(pairs) < share:
            raise RecordError(f"segment {index} gave {len(pairs)} samples, fewer than {share}")
    pairs = [pair for segment in segment_pairs for pair in segment]
    gap = largest_gap([vin for vin, _ in pairs], -span, span)
    step = 2 * span / conversions
    if gap > 2 * step:
        raise RecordError(f"the segments leave {gap * 1e3:.2f} mV of the ramp unjudged")
    errors, missing = ramp_codes.judge(pairs)
    return len(pairs), errors, missing


def simulate_segment(run, segment):
    folder = os.path.join(run.folder, f"segment{segment}")
    os.makedirs(folder, exist_ok=True)
    part = Run(folder=folder, header=run.header, netlist=run.netlist)
    # benches/ramp_stimulus.inc computes the segment's levels
    record = part.simulate("convert_300",
                           f"convert_300: ramp segment {segment} of {SEGMENTS} at 300 MS/s, "
                           f"trim code {TRIM_CODE}",
                           "benches/ramp_stimulus.inc",
                           {"direction": 1, "period": PERIOD, "trim_code": TRIM_CODE,
                            "segment": segment, "segments": SEGMENTS, "overlap": OVERLAP},
                           output="ramp.txt")
    rows = ramp_codes.read_ramp(record)
    return ramp_codes.samples(rows, run.vdd, RAMP_START)


def main():
    try:
        run = Run()
        with ThreadPoolExecutor(max_workers=SEGMENTS) as pool:
            segment_pairs = list(pool.map(lambda segment: simulate_segment(run, segment),
                                          range(SEGMENTS)))
        samples, errors, missing = judge_segments(segment_pairs)
    except (SimulationError, RecordError) as error:
        print(f"convert_300: {error}", file=sys.stderr)
        return 2
    print(f"segments = {SEGMENTS}")
    print(f"samples = {samples}")
    print(f"code_errors = {errors}")
    print(f"missing_codes = {missing}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
