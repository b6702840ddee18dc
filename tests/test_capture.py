"""Capture stage measurement"""

import math
import os
import subprocess
import sys

import pytest

import capture
from record import RecordError, read_record

from conftest import CASES, SCRIPTS

SCRIPT = os.path.join(SCRIPTS, "capture.py")
VDD = 1.2
PERIOD = 5e-9
STEP = 0.02e-9


def write_record(path, cases, cko_delay=0.2e-9, first=1):
    """A record of cases, each a full-scale period A and then a case period B.

    Each case is (distance, prior, decision, t_change, glitch). LE is high
    from 0.3 to 0.8 of each period and CKO rises cko_delay after LE falls.
    The full-scale decision sets T to prior at 0.4 of A. In B, which carries
    the case mark, the latch splits towards decision (LP high for 1) at 0.6
    of the period, or never for None; T moves to the decision at t_change
    periods after LE rises; glitch (start, end) inverts T over that span,
    in the same measure.
    """
    events = []
    for number, (_, prior, decision, t_change, glitch) in enumerate(cases):
        a = (1 + 2 * number) * PERIOD
        b = a + PERIOD
        events.append((a + 0.4 * PERIOD, "set", prior))
        if t_change is not None:
            events.append((b + (0.3 + t_change) * PERIOD, "set", decision))
        if glitch:
            events.append((b + (0.3 + glitch[0]) * PERIOD, "flip", None))
            events.append((b + (0.3 + glitch[1]) * PERIOD, "flip", None))
    events.sort(key=lambda event: event[0])

    steps = int(round(PERIOD / STEP))
    t_value, inverted, pending = cases[0][1], False, list(events)
    with open(path, "w") as handle:
        for index in range((2 * len(cases) + 2) * steps):
            time = index * STEP
            while pending and pending[0][0] <= time:
                _, kind, value = pending.pop(0)
                if kind == "set":
                    t_value = value
                else:
                    inverted = not inverted
            period, phase = divmod(index, steps)
            phase /= steps
            le = VDD if 0.3 <= phase < 0.8 else 0.0
            late = 0.8 + cko_delay / PERIOD
            cko = VDD if late <= phase < late + 0.4 else 0.0
            lp = ln = VDD
            case_mark, distance = 0.0, 0.0
            number, in_case = (period - 1) // 2, (period - 1) % 2 == 1
            if 0 <= number < len(cases) and in_case:
                distance, _, decision, _, _ = cases[number]
                case_mark = number + first
                if 0.3 <= phase < 0.8:
                    if decision is None or phase < 0.6:
                        lp = ln = 0.5
                    else:
                        lp, ln = (VDD, 0.0) if decision else (0.0, VDD)
            bit = (1 - t_value) if inverted else t_value
            values = [le, cko, bit * VDD, lp, ln, VDD, case_mark, distance]
            fields = []
            for value in values:
                fields += [time, value]
            handle.write(" ".join(f"{value:.9e}" for value in fields) + "\n")


def judge(path, count):
    rows = read_record(str(path), capture.COLUMNS)
    spans = capture.case_spans(rows)
    assert len(spans) == count
    return [capture.judge_case(rows, VDD, span) for span in spans]


def test_clean_decisions_have_no_glitch(tmp_path):
    path = tmp_path / "capture.txt"
    write_record(path, [(-1e-3, 1, 0, 0.35, None), (1e-3, 0, 1, 0.35, None)])
    cases = judge(path, 2)
    assert [case["glitches"] for case in cases] == [0, 0]
    assert all(case["captured"] for case in cases)
    figures = capture.summarize(cases)
    assert figures["capture_glitches"] == 0
    # T changes at 0.35 of a period after LE rises, CKO 0.5 + 0.04 later
    assert figures["t_change_after_cko_ps"] == pytest.approx(-(0.5 - 0.35 + 0.04) * PERIOD * 1e12, abs=30)


def test_dip_and_return_counts_one_glitch(tmp_path):
    path = tmp_path / "capture.txt"
    write_record(path, [(1e-6, 1, 1, None, (0.1, 0.2)), (1e-3, 0, 1, 0.3, None)])
    cases = judge(path, 2)
    assert [case["glitches"] for case in cases] == [2, 0]


def test_change_after_a_wrong_pulse_counts_two(tmp_path):
    path = tmp_path / "capture.txt"
    write_record(path, [(-1e-3, 0, 0, None, None), (-1e-3, 1, 0, 0.3, (0.1, 0.15))])
    cases = judge(path, 2)
    # the pulse swings T the other way and back before the decision moves it
    assert cases[1]["glitches"] in (2, 3)
    assert cases[0]["glitches"] == 0


def test_undecided_latch_is_not_captured(tmp_path):
    path = tmp_path / "capture.txt"
    write_record(path, [(1e-3, 0, 1, 0.35, None), (1e-9, 1, None, None, None)])
    cases = judge(path, 2)
    assert cases[1]["undecided"] and not cases[1]["captured"]
    figures = capture.summarize(cases)
    assert figures["missed_max_v"] == pytest.approx(1e-9)
    assert figures["captured_min_v"] == pytest.approx(1e-3)


def test_change_after_cko_is_late_and_missed(tmp_path):
    path = tmp_path / "capture.txt"
    # decision lands 0.55 of a period after LE rises: after LE falls and CKO rises
    write_record(path, [(-1e-6, 1, 0, 0.55, None), (1e-3, 0, 1, 0.3, None)], cko_delay=0.1e-9)
    cases = judge(path, 2)
    assert not cases[0]["captured"] and cases[1]["captured"]
    figures = capture.summarize(cases)
    assert figures["t_change_after_cko_ps"] == pytest.approx((0.55 - 0.5 - 0.02) * PERIOD * 1e12, abs=30)
    assert figures["missed_max_v"] == pytest.approx(1e-6)


def test_worst_is_taken_in_either_order(tmp_path):
    first, second = (1e-5, 0, 1, 0.2, None), (-1e-4, 1, 0, 0.4, None)
    late = []
    for order, name in (((first, second), "a.txt"), ((second, first), "b.txt")):
        path = tmp_path / name
        write_record(path, list(order))
        late.append(capture.summarize(judge(path, 2))["t_change_after_cko_ps"])
    assert late[0] == pytest.approx(late[1], abs=30)
    assert late[0] == pytest.approx(-(0.5 - 0.4 + 0.04) * PERIOD * 1e12, abs=30)


def regenerating(tau, at_1mv):
    """Cases whose T changes tau later for each e-fold less input, both signs."""
    cases = []
    for sign in (1, -1):
        for magnitude in (1e-3, 1e-4, 1e-5):
            delay = at_1mv + tau * math.log(1e-3 / magnitude) / PERIOD
            cases.append((sign * magnitude, 1 if sign < 0 else 0, 0 if sign < 0 else 1, delay, None))
    return cases


def test_regeneration_time_and_limit(tmp_path):
    path = tmp_path / "capture.txt"
    tau = 150e-12
    write_record(path, regenerating(tau, 0.1))
    found_tau, limit = capture.regeneration(judge(path, 6))
    assert found_tau == pytest.approx(tau, rel=0.05)
    # T at 1 mV changes 0.1 of a period after LE rises, CKO 0.54 of a period after it
    expected = 1e-3 * math.exp(-(0.54 - 0.1) * PERIOD / tau)
    assert limit == pytest.approx(expected, rel=0.3)


def test_regeneration_keeps_the_slower_sign(tmp_path):
    fast = [case for case in regenerating(100e-12, 0.1) if case[0] > 0]
    slow = [case for case in regenerating(200e-12, 0.1) if case[0] < 0]
    taus = []
    for order, name in (((fast, slow), "a.txt"), ((slow, fast), "b.txt")):
        path = tmp_path / name
        write_record(path, order[0] + order[1])
        taus.append(capture.regeneration(judge(path, 6))[0])
    assert taus[0] == pytest.approx(200e-12, rel=0.05)
    assert taus[1] == pytest.approx(200e-12, rel=0.05)


def test_regeneration_needs_two_inputs(tmp_path):
    path = tmp_path / "capture.txt"
    write_record(path, [(1e-3, 0, 1, 0.1, None), (-1e-9, 1, 0, 0.3, None)])
    with pytest.raises(RecordError):
        capture.regeneration(judge(path, 2))


def test_script_prints_figures(tmp_path):
    path = tmp_path / "capture.txt"
    write_record(path, regenerating(150e-12, 0.1))
    result = subprocess.run([sys.executable, SCRIPT, str(path), "--vdd", "1.2", "--cases", "6"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "capture_glitches = 0" in result.stdout
    assert "regeneration_ps = 15" in result.stdout


def test_wrong_case_count_fails(tmp_path):
    path = tmp_path / "capture.txt"
    write_record(path, [(1e-3, 1, 0, 0.35, None)])
    result = subprocess.run([sys.executable, SCRIPT, str(path), "--vdd", "1.2"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "capture_glitches" not in result.stdout


def test_missing_record_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.txt"), "--vdd", "1.2"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "capture_glitches" not in result.stdout


def test_garbled_record_fails():
    result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, "capture_garbled.txt"),
                             "--vdd", "1.2", "--cases", "1"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "capture_glitches" not in result.stdout


def test_no_decision_anywhere_fails(tmp_path):
    path = tmp_path / "capture.txt"
    write_record(path, [(1e-9, 1, None, None, None)])
    with pytest.raises(RecordError):
        capture.summarize(judge(path, 1))


def test_large_input_deciding_against_its_sign_fails(tmp_path):
    path = tmp_path / "capture.txt"
    # +1 mV decided low: the threshold that the deck searched is wrong
    write_record(path, [(1e-3, 1, 0, 0.35, None)])
    rows = read_record(str(path), capture.COLUMNS)
    with pytest.raises(RecordError):
        capture.judge_case(rows, VDD, capture.case_spans(rows)[0])


def test_records_of_both_passes_are_judged_together(tmp_path):
    # the pass after +200 mV carries cases 1 to 3, the one after -200 mV 4 to 6
    high, low = tmp_path / "high.txt", tmp_path / "low.txt"
    cases = regenerating(150e-12, 0.1)
    write_record(high, cases[:3])
    write_record(low, cases[3:], first=4)
    for order in ([high, low], [low, high]):
        judged = capture.judge_records([str(path) for path in order], VDD, 3)
        assert [case["case"] for case in judged] == [1, 2, 3, 4, 5, 6]
    result = subprocess.run([sys.executable, SCRIPT, str(high), str(low), "--vdd", "1.2", "--cases", "3"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "regeneration_ps = 15" in result.stdout


def test_repeated_case_numbers_fail(tmp_path):
    high, low = tmp_path / "high.txt", tmp_path / "low.txt"
    cases = regenerating(150e-12, 0.1)
    write_record(high, cases[:3])
    write_record(low, cases[3:])
    with pytest.raises(RecordError, match="repeat"):
        capture.judge_records([str(high), str(low)], VDD, 3)
