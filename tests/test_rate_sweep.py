"""Rate sweep bisection and verdicts"""

import os

import pytest

import rate_sweep
from rate_sweep import SweepError

from test_ramp_codes import synthetic_record


def counting(limit):
    """A converter that is clean up to limit MS/s, and the rates it was asked."""
    asked = []

    def clean_at(rate):
        asked.append(rate)
        return rate <= limit
    return clean_at, asked


@pytest.mark.parametrize("limit", [312.0, 437.5, 590.0, 301.0])
def test_bisection_brackets_the_limit(limit):
    clean_at, asked = counting(limit)
    best, failing = rate_sweep.bisect(clean_at, 300.0, 600.0, 25.0)
    assert best <= limit < failing
    assert failing - best <= 25.0
    assert len(asked) <= 2 + 4


def test_clean_high_rate_ends_the_search():
    clean_at, asked = counting(700.0)
    assert rate_sweep.bisect(clean_at, 300.0, 600.0, 25.0) == (600.0, None)
    assert asked == [300.0, 600.0]


def test_failing_low_rate_gives_no_clean_rate():
    clean_at, asked = counting(250.0)
    assert rate_sweep.bisect(clean_at, 300.0, 600.0, 25.0) == (None, 300.0)
    assert asked == [300.0]


def test_empty_range_fails():
    clean_at, _ = counting(400.0)
    with pytest.raises(SweepError):
        rate_sweep.bisect(clean_at, 600.0, 300.0, 25.0)


def make_run(folder, ramp_levels, settle_mv, margins):
    """Fake folders of the three rate benches."""
    for bench in ("rate_ramp", "rate_step"):
        os.makedirs(folder / "spec" / bench / "tt_period_2.5n", exist_ok=True)
    os.makedirs(folder / "phases" / "spec" / "rate_phases" / "tt_period_2.5n", exist_ok=True)
    if ramp_levels is not None:
        synthetic_record(folder / "spec" / "rate_ramp" / "tt_period_2.5n" / "ramp.txt", ramp_levels)
    with open(folder / "spec" / "rate_step" / "tt_period_2.5n" / "run.log", "w") as handle:
        if settle_mv is not None:
            handle.write(f"settle_error_mv = {settle_mv}\n")
    with open(folder / "phases" / "spec" / "rate_phases" / "tt_period_2.5n" / "run.log", "w") as handle:
        for name, value in margins.items():
            handle.write(f"{name} = {value}\n")


IDEAL = [(k - 4) * 0.05 for k in range(1, 8)]
MARGINS = {"trk_le_margin_ns": 0.35, "le_cko_margin_ns": 0.2, "order_margin_ns": 0.07}
BROKEN = {"trk_le_margin_ns": 0.35, "le_cko_margin_ns": -0.1}


def test_clean_run(tmp_path):
    make_run(tmp_path, IDEAL, 3.1, MARGINS)
    clean, findings = rate_sweep.judge_run(str(tmp_path), 1.2)
    assert clean
    assert findings == ["tightest phase le_cko_margin_ns 0.200 ns"]


def test_moved_threshold_fails_and_is_named(tmp_path):
    levels = list(IDEAL)
    levels[6] += 0.04
    make_run(tmp_path, levels, 3.1, MARGINS)
    clean, findings = rate_sweep.judge_run(str(tmp_path), 1.2)
    assert not clean
    assert any("transition 7" in finding for finding in findings)


@pytest.mark.parametrize("settle_mv, clean", [(11.9, True), (12.1, False)])
def test_step_error_against_its_limit(tmp_path, settle_mv, clean):
    make_run(tmp_path, IDEAL, settle_mv, MARGINS)
    assert rate_sweep.judge_run(str(tmp_path), 1.2)[0] is clean


def test_broken_phase_order_is_not_clean(tmp_path):
    make_run(tmp_path, IDEAL, 3.1, BROKEN)
    clean, findings = rate_sweep.judge_run(str(tmp_path), 1.2)
    assert not clean
    assert "phase order broken" in findings


def test_missing_step_figure_fails(tmp_path):
    make_run(tmp_path, IDEAL, None, MARGINS)
    with pytest.raises(SweepError):
        rate_sweep.judge_run(str(tmp_path), 1.2)


def test_missing_ramp_fails(tmp_path):
    make_run(tmp_path, None, 3.1, MARGINS)
    with pytest.raises(SweepError):
        rate_sweep.judge_run(str(tmp_path), 1.2)


def test_missing_phase_margins_fail(tmp_path):
    make_run(tmp_path, IDEAL, 3.1, {"order_margin_ns": 0.1})
    with pytest.raises(SweepError):
        rate_sweep.judge_run(str(tmp_path), 1.2)
