#!/usr/bin/env python3
"""Capture stage behaviour on vanishing inputs"""

import argparse
import math
import sys

from record import RecordError, crossings, read_record, record_path, supply, value_at

COLUMNS = 8
LE, CKO, T, LP, LN, VDDD, CASE, DISTANCE = range(1, COLUMNS + 1)


def case_spans(rows):
    """Start and end time and number of each case, from the case mark column."""
    spans = []
    current, start = 0, None
    for row in rows:
        number = int(round(row[CASE]))
        if number != current:
            if current:
                spans.append((start, row[0], current))
            current, start = number, row[0]
    if current:
        spans.append((start, rows[-1][0], current))
    return spans


def judge_case(rows, vdd, span):
    """Glitches, latch state at LE fall and T's last change against CKO for one case.

    The case's decision runs from the first LE rise after its level was set to
    the next LE rise. A change of T to where it ends that window is its
    decision; every other change, or a swing of T beyond a quarter of the
    supply that returns, is a glitch. The decision is captured when the latch
    nodes are at least half the supply apart as LE falls and T holds their
    sign where CKO rises; otherwise the register loads the T of before.
    """
    start, end, number = span
    level = vdd / 2
    rises = [t for t in crossings(rows, LE, level, rising=True) if t > start]
    if len(rises) < 2:
        raise RecordError(f"case {number}: LE does not rise twice after {start:g} s")
    window_start, window_end = rises[0], rises[1]
    falls = [t for t in crossings(rows, LE, level, rising=False) if window_start < t < window_end]
    loads = [t for t in crossings(rows, CKO, level, rising=True) if window_start < t < window_end]
    if not falls or not loads:
        raise RecordError(f"case {number}: no LE fall or CKO rise in its window")

    inside = [row for row in rows if window_start <= row[0] < window_end]
    if len(inside) < 2:
        raise RecordError(f"case {number}: too few points in its window")
    first, last = inside[0][T], inside[-1][T]
    for value, where in ((first, "starts"), (last, "ends")):
        if 0.25 * vdd < value < 0.75 * vdd:
            raise RecordError(f"case {number}: T {where} at {value:.3f} V, no logic level")
    changes = [t for t in crossings(inside, T, level, rising=True) + crossings(inside, T, level, rising=False)]
    changed = (first > level) != (last > level)
    glitches = len(changes) - (1 if changed else 0)
    if not changes:
        rail = vdd if first > level else 0.0
        if max(abs(row[T] - rail) for row in inside) > 0.25 * vdd:
            glitches += 1

    split = value_at(rows, LP, falls[0]) - value_at(rows, LN, falls[0])
    distance = value_at(rows, DISTANCE, (start + end) / 2)
    late = max(changes) - loads[0] if changes else None
    loaded = value_at(rows, T, loads[0]) > level
    if abs(distance) >= 1e-4 and abs(split) >= 0.5 * vdd and (split > 0) != (distance > 0):
        raise RecordError(f"case {number}: {distance:+.3g} V decided against its sign, so the threshold is off")
    return {"case": number, "distance": distance, "glitches": glitches,
            "undecided": abs(split) < 0.5 * vdd, "late": late,
            "captured": abs(split) >= 0.5 * vdd and loaded == (split > 0)}


def regeneration(cases, smallest=1e-5):
    """Regeneration time constant and the input that T reaches only at CKO.

    The cases that changed T, grouped by the sign of their input, give the
    time of that change against the log of the input; a straight line through
    the inputs of at least smallest (below them the simulator's own error
    takes over) gives the time constant, and where it meets CKO the input
    whose decision CKO just misses. The group with the larger input is kept.
    """
    worst = None
    for sign in (1, -1):
        points = [(math.log(abs(case["distance"])), case["late"]) for case in cases
                  if case["late"] is not None and case["distance"] * sign >= smallest]
        if len({x for x, _ in points}) < 2:
            continue
        count = len(points)
        mean_x = sum(x for x, _ in points) / count
        mean_y = sum(y for _, y in points) / count
        slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / sum((x - mean_x) ** 2 for x, _ in points)
        if slope >= 0:
            raise RecordError(f"T changes no earlier for larger inputs of sign {sign:+d}")
        tau = -slope
        limit = math.exp(mean_x + mean_y / tau)
        if worst is None or limit > worst[1]:
            worst = (tau, limit)
    if worst is None:
        raise RecordError(f"no sign has two changes of T at different inputs of {smallest:g} V or more")
    return worst


def summarize(cases):
    """Figures over every case."""
    if not cases:
        raise RecordError("no case in the record")
    missed = [abs(case["distance"]) for case in cases if not case["captured"]]
    captured = [abs(case["distance"]) for case in cases if case["captured"]]
    lates = [case["late"] for case in cases if case["late"] is not None]
    if not lates:
        raise RecordError("T changed in no case, so the record shows no decision")
    return {
        "capture_glitches": sum(case["glitches"] for case in cases),
        "missed_max_v": max(missed) if missed else 0.0,
        "captured_min_v": min(captured) if captured else 0.0,
        "t_change_after_cko_ps": max(lates) * 1e12,
    }


def judge_records(records, vdd, cases_each):
    """Cases of every record, each of which must hold cases_each of them."""
    cases = []
    for record in records:
        rows = read_record(record, COLUMNS)
        spans = case_spans(rows)
        if len(spans) != cases_each:
            raise RecordError(f"{len(spans)} cases in {record}, expected {cases_each}")
        cases += [judge_case(rows, vdd, span) for span in spans]
    numbers = [case["case"] for case in cases]
    if len(set(numbers)) != len(numbers):
        raise RecordError(f"case numbers repeat across the records: {sorted(numbers)}")
    return sorted(cases, key=lambda case: case["case"])


def report(cases):
    """Print each case as it was read, then the figures."""
    figures = summarize(cases)
    tau, limit = regeneration(cases)
    for case in cases:
        state = "captured" if case["captured"] else "undecided" if case["undecided"] else "not yet in T"
        late = "T unchanged" if case["late"] is None else f"T last changed {case['late'] * 1e12:+.0f} ps from CKO"
        print(f"capture: case {case['case']:2d}, {case['distance']:+.3g} V, {state} at CKO, "
              f"{case['glitches']} glitches, {late}", file=sys.stderr)
    print(f"capture_glitches = {figures['capture_glitches']}")
    print(f"missed_max_v = {figures['missed_max_v']:.3g}")
    print(f"captured_min_v = {figures['captured_min_v']:.3g}")
    print(f"t_change_after_cko_ps = {figures['t_change_after_cko_ps']:.1f}")
    print(f"regeneration_ps = {tau * 1e12:.1f}")
    print(f"undecided_below_v = {limit:.3g}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("records", nargs="*", help="wrdata files of time le cko t lp ln vddd case distance; "
                        "default $SIGNOFF_DIR/capture.txt")
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--cases", type=int, default=12, help="number of cases each record must hold")
    arguments = parser.parse_args()

    try:
        records = arguments.records or [record_path(None, "capture.txt")]
        cases = judge_records(records, supply(arguments.vdd), arguments.cases)
        report(cases)
    except RecordError as error:
        print(f"capture: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
