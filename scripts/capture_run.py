#!/usr/bin/env python3
"""Capture bench in two passes side by side"""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import capture
from record import RecordError
from spice_run import Run, SimulationError

CASES_EACH = 12
# pass 0 searches and tests the threshold after +200 mV, pass 1 after -200 mV
PASSES = {0: "threshold_high_mv", 1: "threshold_low_mv"}


def printed_threshold(log):
    """The threshold that a pass's deck printed, mV."""
    with open(log) as handle:
        for line in handle:
            match = re.match(r"\s*threshold_mv\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)", line)
            if match:
                return float(match.group(1))
    raise SimulationError(f"no threshold_mv in {log}")


def simulate_pass(run, number):
    """Run one pass in a folder of its own and return its record and threshold."""
    folder = os.path.join(run.folder, f"pass{number}")
    os.makedirs(folder, exist_ok=True)
    part = Run(folder=folder, header=run.header, netlist=run.netlist)
    sign = "+" if number == 0 else "-"
    record = part.simulate("capture", f"capture: vanishing inputs about threshold 4 after {sign}200 mV",
                           "benches/capture.inc", {"prior_pass": number}, output="capture.txt")
    return record, printed_threshold(os.path.join(folder, "capture.log"))


def main():
    try:
        run = Run()
        with ThreadPoolExecutor(max_workers=len(PASSES)) as pool:
            results = list(pool.map(lambda number: simulate_pass(run, number), sorted(PASSES)))
        cases = capture.judge_records([record for record, _ in results], run.vdd, CASES_EACH)
        capture.report(cases)
    except (SimulationError, RecordError) as error:
        print(f"capture: {error}", file=sys.stderr)
        return 2
    for number, (_, threshold) in zip(sorted(PASSES), results):
        print(f"{PASSES[number]} = {threshold:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
