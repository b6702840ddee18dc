"""Segmented ramp at 300 MS/s: coverage and judgement"""

import os
import subprocess
import sys

import pytest

import convert_rate
import ramp_codes
from conftest import SCRIPTS
from record import RecordError

STEP = 2 * 0.21 / 136


def segment_range(segment, overlap=4):
    """First and last level of a rising segment, as benches/ramp_stimulus.inc sets them."""
    return (-0.21 + (segment * 34 - overlap) * STEP, -0.21 + ((segment + 1) * 34 + overlap) * STEP)


def ramp_pairs(first, last, count, wrong=()):
    """Ideal (input, code) pairs on a ramp, with the codes at the given indexes off by 2."""
    pairs = []
    for index in range(count):
        vin = first + (last - first) * index / (count - 1)
        code = ramp_codes.ideal_code(vin)
        if index in wrong:
            code = (code + 2) % 8
        pairs.append((vin, code))
    return pairs


def segment_pairs(lost_start=1, lost_end=3, wrong=None):
    """Pairs of each segment, less the samples a run loses at its ends."""
    pairs = []
    for segment in range(4):
        first, last = segment_range(segment)
        count = 34 + 2 * 4 + 1
        levels = ramp_pairs(first, last, count, (wrong or {}).get(segment, ()))
        pairs.append(levels[lost_start:count - lost_end])
    return pairs


def test_largest_gap_in_either_order():
    inputs = [-0.21, -0.1, 0.0, 0.02, 0.21]
    assert convert_rate.largest_gap(inputs) == pytest.approx(0.19)
    assert convert_rate.largest_gap(list(reversed(inputs))) == pytest.approx(0.19)
    # the ends of the ramp count as gaps too
    assert convert_rate.largest_gap([0.0]) == pytest.approx(0.21)


def test_ideal_segments_give_no_error():
    samples, errors, missing = convert_rate.judge_segments(segment_pairs())
    assert samples == 4 * 39
    assert errors == 0
    assert missing == 0


@pytest.mark.parametrize("wrong", [{0: (5,)}, {3: (20,)}, {1: (3,), 2: (30,)}])
def test_wrong_codes_are_counted_in_any_segment(wrong):
    _, errors, _ = convert_rate.judge_segments(segment_pairs(wrong=wrong))
    assert errors == sum(len(indexes) for indexes in wrong.values())


def test_segment_with_too_few_samples_fails():
    pairs = segment_pairs()
    pairs[2] = pairs[2][:20]
    with pytest.raises(RecordError):
        convert_rate.judge_segments(pairs)


def test_unjudged_stretch_fails():
    # segments without their overlap lose the samples at each boundary
    pairs = []
    for segment in range(4):
        first, last = segment_range(segment, overlap=0)
        pairs.append(ramp_pairs(first, last, 35)[1:-3] * 2)
    with pytest.raises(RecordError):
        convert_rate.judge_segments(pairs)


def test_no_samples_fail():
    with pytest.raises(RecordError):
        convert_rate.largest_gap([])


def test_script_without_a_run_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(SCRIPTS, "convert_rate.py")],
                            capture_output=True, text=True, cwd=tmp_path, env=environment)
    assert result.returncode == 2
    assert "SIGNOFF_DIR" in result.stderr
