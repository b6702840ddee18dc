"""Segmented ramp at 300 MS/s: segment levels, coverage and judgement"""

import os
import subprocess
import sys

import pytest

import convert_rate
import ramp_codes
from conftest import SCRIPTS
from record import RecordError

STEP = 2 * 0.21 / 136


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
        first, last = convert_rate.segment_levels(segment)
        count = 34 + 2 * 4 + 1
        levels = ramp_pairs(first, last, count, (wrong or {}).get(segment, ()))
        pairs.append(levels[lost_start:count - lost_end])
    return pairs


def test_whole_ramp_is_one_segment():
    first, last = convert_rate.segment_levels(0, segments=1, overlap=0)
    assert first == pytest.approx(-0.21)
    assert last == pytest.approx(0.21)


def test_segments_overlap_by_their_margins():
    # a step is 3.09 mV; each segment is 34 conversions plus 4 at each end
    assert STEP == pytest.approx(3.0882e-3, rel=1e-4)
    first, _ = convert_rate.segment_levels(1)
    assert first == pytest.approx(-0.21 + 30 * STEP)
    for segment in range(4):
        first, last = convert_rate.segment_levels(segment)
        assert last - first == pytest.approx(42 * STEP)
    for segment in range(3):
        _, last = convert_rate.segment_levels(segment)
        next_first, _ = convert_rate.segment_levels(segment + 1)
        assert last - next_first == pytest.approx(8 * STEP)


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
        first, last = convert_rate.segment_levels(segment, overlap=0)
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
