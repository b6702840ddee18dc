"""Model parameters from the block records"""

import math
import os
import re
import subprocess
import sys

import numpy
import pytest

import model_blocks
import model_run
import ramp_codes
from model_blocks import (CONVERSIONS, FIRST_PERIOD, HOLD_FIRST_PERIOD, HOLD_SIGNALS, PASS_LENGTH,
                          PERIOD, SLICE_SIGNALS, Blocks)
from record import RecordError, read_record

from conftest import SCRIPTS

SCRIPT = os.path.join(SCRIPTS, "model_blocks.py")
BENCHES = os.path.join(SCRIPTS, "..", "benches")
VDD = 1.2
EDGE = 20e-12
# each search restarts with 16 mV and halves it after every trial
LAST_STEP = 0.016 / 2 ** (PASS_LENGTH // 2 - 2)
RESOLUTION = LAST_STEP / 2 + 1e-9
SLICE_END = (FIRST_PERIOD + CONVERSIONS) * PERIOD + 3e-9

# phases of the slice record from the CLK edges, as in the timing table
TRACK_DELAY = 0.76e-9
LATCH_RISE = 0.82e-9
LATCH_FALL = 0.83e-9
REGISTER_RISE = 1.3e-9
CAPTURE_DELAY = 0.5e-9
# TRK in the hold record, after the level changes 0.3 ns after CLK rises
HOLD_TRACK_RISE = 0.75e-9
HOLD_TRACK_FALL = 3.26e-9

# latch of the slice record: resolve time at 5 mV and its slope against log overdrive
RESOLVE5 = 0.5e-9
REGENERATION = 0.06e-9

# slice thresholds and decision memories, unequal and of both signs (V)
THRESHOLDS = [-0.1535, -0.0958, -0.0502, 0.0031, 0.0525, 0.0936, 0.1611]
MEMORIES = [0.0012, -0.0023, 0.0, 0.0035, -0.0007, 0.0018, -0.0041]

# thresholds after a 1 and after a 0 in half steps from the nominal level
# Odd counts keep every trial level off them, so both searches come out exact.
GRID_OFFSETS = [(-23, -41), (-3, 35), (1, -1), (5, 15), (-5, -57), (41, 47), (45, 19)]


def grid_values(offsets):
    """Thresholds and memories of the given offsets, in V."""
    half = LAST_STEP / 2
    thresholds = [(k - 4) * 0.05 + (high + low) / 2 * half for k, (high, low) in enumerate(offsets, 1)]
    memories = [(high - low) / 2 * half for high, low in offsets]
    return thresholds, memories


GRID_THRESHOLDS, GRID_MEMORIES = grid_values(GRID_OFFSETS)


def deck_search(nominal, after_one, after_zero, last=0):
    """Trial levels and decisions of one slice through the conversions of the deck.

    The first pass puts +200 mV before each trial and the second -200 mV. A
    trial restarts at the nominal level with a 16 mV step, moves by the
    decision of the trial before it and halves the step. A level decides 1 when
    it lies above the threshold that applies after the last decision.
    """
    levels, decisions = [], []
    for conversion in range(CONVERSIONS):
        pass_start = 0 if conversion < PASS_LENGTH else PASS_LENGTH
        position = conversion - pass_start
        if position == 0:
            level, size = nominal, 0.016
        if position >= 3 and position % 2 == 1:
            level = level - size if decisions[conversion - 2] else level + size
            size /= 2
        if position % 2 == 1:
            current = level
        else:
            current = 0.2 if conversion < PASS_LENGTH else -0.2
        threshold = after_one if last else after_zero
        last = 1 if current > threshold else 0
        levels.append(current)
        decisions.append(last)
    return levels, decisions


class SearchRecord:
    """Stands in for Blocks with the trials that the deck would make."""

    def __init__(self, thresholds, memories):
        self.searches = {}
        for k, (threshold, memory) in enumerate(zip(thresholds, memories), 1):
            self.searches[k] = deck_search((k - 4) * 0.05, threshold + memory, threshold - memory)

    def trial_level(self, k, conversion):
        return self.searches[k][0][conversion]

    def decision(self, k, conversion):
        return self.searches[k][1][conversion]


def deck_numbers(name, pattern):
    with open(os.path.join(BENCHES, name)) as handle:
        found = re.findall(pattern, handle.read(), re.M)
    assert found, f"{pattern} not in {name}"
    return {float(value) for value in found}


def test_slice_deck_runs_the_search_that_the_script_reads():
    name = "model_slices.inc"
    assert deck_numbers(name, r"let stop_time = \((\d+) \+ conversion\)\*5e-9") == {FIRST_PERIOD}
    assert deck_numbers(name, r"let read_time = \((\d+) \+ conversion - 1\)") == {FIRST_PERIOD}
    assert deck_numbers(name, r"while conversion < (\d+)") == {CONVERSIONS}
    assert deck_numbers(name, r"if conversion ge (\d+)") == {PASS_LENGTH}
    assert deck_numbers(name, r"let pass_start = ([1-9]\d*)") == {PASS_LENGTH}
    assert deck_numbers(name, r"let size\$k = ([\d.]+)") == {0.016}
    # the last decision is read 2.3 ns after CLK rises in the period after the last trial
    assert deck_numbers(name, r"let read_time = \(\d+ \+ conversion - 1\)\*5e-9 \+ (\S+)$") == {2.3e-9}
    end = deck_numbers(name, r"^tran \S+ (\d+)n")
    assert min(end) * 1e-9 >= (FIRST_PERIOD + CONVERSIONS) * PERIOD + 2.3e-9


def test_hold_deck_steps_where_the_script_reads():
    name = "model_hold.inc"
    start = deck_numbers(name, r"pulse\(-0.2 0.2 ([\d.]+)n")
    assert len(start) == 1
    assert start.pop() == pytest.approx(HOLD_FIRST_PERIOD * PERIOD * 1e9 + 0.3)
    end = deck_numbers(name, r"^tran \S+ (\d+)n")
    assert min(end) * 1e-9 >= (HOLD_FIRST_PERIOD + model_blocks.HOLD_CONVERSIONS) * PERIOD


def test_search_takes_the_middle_of_the_bracket():
    trials = [(0.010, 0), (0.0125, 1), (0.0110, 0), (0.0115, 1), (0.0140, 1), (0.0050, 0)]
    assert model_blocks.search_threshold(trials) == pytest.approx(0.01125, abs=1e-12)
    assert model_blocks.search_threshold(trials[::-1]) == pytest.approx(0.01125, abs=1e-12)


def test_search_bracket_of_negative_levels():
    trials = [(-0.0530, 0), (-0.0470, 1), (-0.0510, 0), (-0.0490, 1), (-0.0505, 0)]
    assert model_blocks.search_threshold(trials) == pytest.approx(-0.04975, abs=1e-12)


@pytest.mark.parametrize("trials", [
    [(0.010, 1), (0.012, 0)],
    [(0.012, 0), (0.010, 1)],
    [(0.010, 0), (0.010, 1)],
    [(0.008, 0), (0.011, 1), (0.013, 0), (0.015, 1)],
])
def test_contradicting_decisions_fail(trials):
    with pytest.raises(RecordError):
        model_blocks.search_threshold(trials)


@pytest.mark.parametrize("trials", [[(0.01, 0), (0.02, 0)], [(0.01, 1), (-0.02, 1)], []])
def test_search_that_never_crossed_fails(trials):
    with pytest.raises(RecordError):
        model_blocks.search_threshold(trials)


def test_fit_line_recovers_a_known_line():
    points = [(x, 0.3 - 2.5 * x) for x in (0.4, -1.0, 2.0, 0.1)]
    intercept, slope = model_blocks.fit_line(points)
    assert intercept == pytest.approx(0.3, abs=1e-12)
    assert slope == pytest.approx(-2.5, abs=1e-12)


@pytest.mark.parametrize("points", [[(1.0, 2.0)], [(0.5, 1.0), (0.5, 3.0), (0.5, -1.0)]])
def test_fit_line_without_spread_fails(points):
    with pytest.raises(RecordError):
        model_blocks.fit_line(points)


def test_deck_search_steps_down_from_the_nominal_level():
    levels, decisions = deck_search(0.1, 0.1031, 0.0969)
    assert levels[:8] == pytest.approx([0.2, 0.1, 0.2, 0.116, 0.2, 0.108, 0.2, 0.104])
    assert decisions[:8] == [1, 0, 1, 1, 1, 1, 1, 1]
    assert levels[PASS_LENGTH] == -0.2 and levels[PASS_LENGTH + 1] == pytest.approx(0.1)


def check_thresholds(blocks, thresholds, memories, tolerance):
    found, after_high, after_low, passes = model_blocks.thresholds_and_memory(blocks)
    for k in range(7):
        assert found[k] == pytest.approx(thresholds[k], abs=tolerance)
        assert after_high[k] == pytest.approx(memories[k], abs=tolerance)
        assert after_low[k] == pytest.approx(-memories[k], abs=tolerance)
        searched_high, searched_low = passes[k]
        assert searched_high == pytest.approx(thresholds[k] + memories[k], abs=tolerance)
        assert searched_low == pytest.approx(thresholds[k] - memories[k], abs=tolerance)


def test_thresholds_and_memory_within_the_search_resolution():
    check_thresholds(SearchRecord(THRESHOLDS, MEMORIES), THRESHOLDS, MEMORIES, RESOLUTION)


def test_thresholds_and_memory_on_the_search_grid_are_exact():
    check_thresholds(SearchRecord(GRID_THRESHOLDS, GRID_MEMORIES), GRID_THRESHOLDS, GRID_MEMORIES, 1e-9)


def test_memory_keeps_its_sign():
    memories = [0.004, -0.004, 0.002, -0.002, 0.0005, -0.0005, 0.003]
    _, found, _, _ = model_blocks.thresholds_and_memory(SearchRecord(THRESHOLDS, memories))
    assert [math.copysign(1, value) for value in found] == [1, -1, 1, -1, 1, -1, 1]


@pytest.mark.parametrize("offset", [0.034, -0.034])
def test_threshold_beyond_the_search_fails(offset):
    thresholds = list(THRESHOLDS)
    thresholds[2] = -0.05 + offset
    with pytest.raises(RecordError):
        model_blocks.thresholds_and_memory(SearchRecord(thresholds, MEMORIES))


# synthetic records in the layout of wrdata

def write_record(path, times, columns):
    """Write each column after its own copy of the time, as wrdata does."""
    with open(path, "w") as handle:
        for index, time in enumerate(times):
            fields = []
            for column in columns:
                fields += [time, column[index]]
            handle.write(" ".join(f"{value:.12e}" for value in fields) + "\n")


def steps(initial, changes):
    """Corner points of a signal stepping to new values at the given times."""
    points = [(0.0, initial)]
    value = initial
    for time, new in sorted(changes):
        points += [(time - EDGE / 2, value), (time + EDGE / 2, new)]
        value = new
    return points


def clock_points(periods):
    """CLK high for the first half of every period from time 0."""
    changes = [(n * PERIOD, VDD) for n in range(1, periods + 1)]
    changes += [(n * PERIOD + PERIOD / 2, 0.0) for n in range(periods + 1)]
    return steps(VDD, changes)


def hold_record(path, tau, gain_error, pedestal, end=71e-9, signals=HOLD_SIGNALS, register_fall=3.8e-9):
    """Write an ideal track-and-hold in the converter on a 10 ps grid.

    hp - hn follows the step with one time constant while TRK is high. Where
    TRK falls it takes (1 + gain_error) times the tracked value plus the
    pedestal and keeps it until TRK rises. AMP closes within the tracking
    time, where the fit of the time constant must end.
    """
    grid = 10
    period = round(PERIOD * 1e12)
    times_ps = numpy.arange(0, round(end * 1e12) + 1, grid)
    times = times_ps * 1e-12
    periods = int(end / PERIOD) + 1

    # draw the clock phases and the step levels
    clock = clock_points(periods)
    track = steps(0.0, [(n * PERIOD + HOLD_TRACK_RISE, VDD) for n in range(periods + 1)]
                  + [(n * PERIOD + HOLD_TRACK_FALL, 0.0) for n in range(periods + 1)])
    amplify = steps(0.0, [(n * PERIOD + 1.64e-9, VDD) for n in range(periods + 1)]
                    + [(n * PERIOD + 0.33e-9, 0.0) for n in range(periods + 1)])
    register = steps(0.0, [(n * PERIOD + 1.3e-9, VDD) for n in range(periods + 1)]
                     + [(n * PERIOD + register_fall, 0.0) for n in range(periods + 1)])
    first_step = HOLD_FIRST_PERIOD * PERIOD + 0.3e-9
    changes = [(first_step + 2 * PERIOD * m, 0.2 if m % 2 == 0 else -0.2) for m in range(5)]
    step = steps(-0.2, changes)

    def at(points, when):
        return numpy.interp(when, [t for t, _ in points], [v for _, v in points])

    # follow the hold nodes period by period
    difference = numpy.empty(len(times))
    held = -0.2
    rise, fall = round(HOLD_TRACK_RISE * 1e12), round(HOLD_TRACK_FALL * 1e12)
    for index, time_ps in enumerate(times_ps):
        phase = time_ps % period
        start = time_ps - phase
        if rise <= phase <= fall:
            target = float(at(step, (start + rise) * 1e-12))
            difference[index] = target + (held - target) * math.exp(-(phase - rise) * 1e-12 / tau)
            if phase == fall:
                held = (1 + gain_error) * difference[index] + pedestal
        else:
            difference[index] = held

    columns = {
        "clk": at(clock, times), "trk": at(track, times), "amp": at(amplify, times),
        "cko": at(register, times),
        "vddd": numpy.full(len(times), VDD), "step": at(step, times),
        "hp": 0.85 + difference / 2, "hn": 0.85 - difference / 2,
    }
    write_record(path, times, [columns[name] for name in signals])


def read_hold(path):
    rows = read_record(str(path), len(HOLD_SIGNALS))
    return Blocks(rows, HOLD_SIGNALS, HOLD_FIRST_PERIOD)


@pytest.mark.parametrize("tau, gain_error, pedestal", [
    (0.2e-9, -0.03, 0.2e-3),
    (0.4e-9, 0.02, -0.5e-3),
    (0.1e-9, -0.01, 0.8e-3),
])
def test_track_and_hold_known_answer(tmp_path, tau, gain_error, pedestal):
    path = tmp_path / "hold.txt"
    hold_record(path, tau, gain_error, pedestal)
    found = model_blocks.track_and_hold(read_hold(path))
    assert found["tau"] == pytest.approx(tau, rel=0.02)
    assert found["gain_error"] == pytest.approx(gain_error, rel=0.02)
    assert found["pedestal"] == pytest.approx(pedestal, rel=0.02)
    # what is left of a full step after the tracking time, taken twice through the hold gain
    unsettled = (1 + gain_error) ** 2 * math.exp(-(HOLD_TRACK_FALL - HOLD_TRACK_RISE) / tau)
    assert found["residue"] == pytest.approx(unsettled, rel=0.05, abs=1e-5)


def test_register_fall_long_after_the_sample(tmp_path):
    # at ss_hot CKO falls 2 ns after CLK falls, 0.8 ns after the sample
    path = tmp_path / "hold.txt"
    hold_record(path, 0.2e-9, -0.03, 0.2e-3, register_fall=4.5e-9)
    found = model_blocks.track_and_hold(read_hold(path))
    assert found["gain_error"] == pytest.approx(-0.03, rel=0.02)
    assert found["pedestal"] == pytest.approx(0.2e-3, rel=0.02)


def test_hold_record_without_a_register_fall_fails(tmp_path):
    # CKO that falls before the sample edge is not the one after it
    path = tmp_path / "hold.txt"
    hold_record(path, 0.2e-9, -0.03, 0.2e-3, register_fall=2.0e-9)
    with pytest.raises(RecordError):
        model_blocks.track_and_hold(read_hold(path))


def test_track_and_hold_too_short_fails(tmp_path):
    path = tmp_path / "hold.txt"
    hold_record(path, 0.2e-9, -0.03, 0.2e-3, end=60e-9)
    with pytest.raises(RecordError):
        model_blocks.track_and_hold(read_hold(path))


def test_hold_record_without_a_column_fails(tmp_path):
    path = tmp_path / "hold.txt"
    hold_record(path, 0.2e-9, -0.03, 0.2e-3, signals=HOLD_SIGNALS[:-1])
    with pytest.raises(RecordError):
        read_hold(path)


def test_slow_hold_is_still_timed(tmp_path):
    # 5 ns leaves the error above half the step, but on its exponential
    path = tmp_path / "hold.txt"
    hold_record(path, 5e-9, -0.03, 0.2e-3)
    assert model_blocks.track_and_hold(read_hold(path))["tau"] == pytest.approx(5e-9, rel=0.05)


def test_hold_that_never_settles_fails(tmp_path):
    # with 1 ms the error never falls below 0.8 of the step before CLK falls
    path = tmp_path / "hold.txt"
    hold_record(path, 1e-3, -0.03, 0.2e-3)
    with pytest.raises(RecordError):
        model_blocks.track_and_hold(read_hold(path))


def resolve_time(overdrive, resolve5=RESOLVE5, regeneration=REGENERATION):
    return resolve5 - regeneration * math.log(overdrive / 5e-3)


def slice_rows(thresholds, memories, resolve5=RESOLVE5, regeneration=REGENERATION, end=SLICE_END,
               register_rise=REGISTER_RISE):
    """Rows of the slice deck's record for comparators of the given thresholds.

    Every signal is drawn through corner points and the record holds every
    corner, so each value between rows is exact. The latch nodes part at a
    constant rate from LE rising and stand 0.9 VDD apart after the resolve
    time of the overdrive.
    """
    periods = int(end / PERIOD) + 1

    # draw the clock phases
    columns = {
        "clk": clock_points(periods),
        "trk": steps(0.0, [(n * PERIOD + TRACK_DELAY, VDD) for n in range(periods)]
                     + [(n * PERIOD + PERIOD / 2 + TRACK_DELAY, 0.0) for n in range(periods)]),
        "latch_enable": steps(0.0, [(n * PERIOD + PERIOD / 2 + LATCH_RISE, VDD) for n in range(periods)]
                              + [(n * PERIOD + LATCH_FALL, 0.0) for n in range(1, periods)]),
        "cko": steps(0.0, [(n * PERIOD + register_rise, VDD) for n in range(1, periods)]
                     + [(n * PERIOD + PERIOD / 2 + LATCH_RISE, 0.0) for n in range(periods)]),
        "vddd": [(0.0, VDD)],
    }

    # draw the levels, decisions and latch nodes of each slice
    for k, (threshold, memory) in enumerate(zip(thresholds, memories), 1):
        nominal = (k - 4) * 0.05
        levels = [nominal] * FIRST_PERIOD
        last, decisions, overdrives = 0, [], []
        for level in levels:
            applies = threshold + memory if last else threshold - memory
            last = 1 if level > applies else 0
            decisions.append(last)
            overdrives.append(abs(level - applies))
        search, searched = deck_search(nominal, threshold + memory, threshold - memory, last)
        levels += search
        decisions += searched
        last = decisions[FIRST_PERIOD - 1]
        for level, decision in zip(search, searched):
            applies = threshold + memory if last else threshold - memory
            overdrives.append(abs(level - applies))
            last = decision

        changes = [((FIRST_PERIOD + c) * PERIOD + 0.3e-9, level) for c, level in enumerate(search)]
        columns[f"diff{k}"] = steps(nominal, changes)
        columns[f"t{k}"] = steps(0.0, [(n * PERIOD + PERIOD / 2 + LATCH_RISE + CAPTURE_DELAY,
                                        VDD * decision) for n, decision in enumerate(decisions)])
        positive, negative = [(0.0, VDD)], [(0.0, VDD)]
        for n, (decision, overdrive) in enumerate(zip(decisions, overdrives)):
            enable = n * PERIOD + PERIOD / 2 + LATCH_RISE
            if enable + PERIOD > end:
                break
            full = resolve_time(max(overdrive, 1e-6), resolve5, regeneration)
            release = (n + 1) * PERIOD + LATCH_FALL
            falling = negative if decision else positive
            falling += [(enable, VDD), (enable + full, 0.1 * VDD), (enable + full / 0.9, 0.0),
                        (release, 0.0), (release + EDGE, VDD)]
        columns[f"lp{k}"], columns[f"ln{k}"] = positive, negative

    # sample every signal at every corner of any of them
    times = sorted({round(t, 15) for points in columns.values() for t, _ in points if t <= end} | {end})
    rows = numpy.empty((len(times), len(SLICE_SIGNALS) + 1))
    rows[:, 0] = times
    for index, name in enumerate(SLICE_SIGNALS, 1):
        points = columns[name]
        rows[:, index] = numpy.interp(times, [t for t, _ in points], [v for _, v in points])
    return rows.tolist()


@pytest.fixture(scope="module")
def slices():
    return Blocks(slice_rows(THRESHOLDS, MEMORIES), SLICE_SIGNALS)


def test_slice_record_gives_thresholds_and_memory(slices):
    check_thresholds(slices, THRESHOLDS, MEMORIES, RESOLUTION)


def test_slice_record_on_the_grid_is_exact():
    blocks = Blocks(slice_rows(GRID_THRESHOLDS, GRID_MEMORIES), SLICE_SIGNALS)
    check_thresholds(blocks, GRID_THRESHOLDS, GRID_MEMORIES, 1e-9)


def test_clock_delays_from_their_own_edges(slices):
    latch, register = model_blocks.clock_delays(slices)
    assert latch == pytest.approx(LATCH_RISE, abs=1e-12)
    assert register == pytest.approx(REGISTER_RISE, abs=1e-12)


def test_register_edge_after_the_next_clock_fall():
    # at ss_hot CKO rises 2.5 ns or more after CLK rises, after CLK has fallen
    late = PERIOD / 2 + 0.2e-9
    blocks = Blocks(slice_rows(THRESHOLDS, MEMORIES, register_rise=late), SLICE_SIGNALS)
    latch, register = model_blocks.clock_delays(blocks)
    assert latch == pytest.approx(LATCH_RISE, abs=1e-12)
    assert register == pytest.approx(late, abs=1e-12)


def test_record_without_a_register_edge_fails():
    # CKO that never rises again after the first period
    rows = slice_rows(THRESHOLDS, MEMORIES, register_rise=2 * SLICE_END)
    with pytest.raises(RecordError):
        model_blocks.clock_delays(Blocks(rows, SLICE_SIGNALS))


def true_passes(thresholds, memories):
    return [[threshold + memory, threshold - memory] for threshold, memory in zip(thresholds, memories)]


def test_resolve_times_known_answer(slices):
    latch = model_blocks.resolve_times(slices, true_passes(THRESHOLDS, MEMORIES))
    assert latch["resolve5"] == pytest.approx(RESOLVE5, abs=1e-12)
    assert latch["regeneration"] == pytest.approx(REGENERATION, rel=1e-3)
    assert latch["trials"] >= 40


@pytest.mark.parametrize("resolve5, regeneration", [(0.8e-9, 0.03e-9), (0.3e-9, 0.12e-9)])
def test_resolve_times_follow_the_latch(resolve5, regeneration):
    blocks = Blocks(slice_rows(THRESHOLDS, MEMORIES, resolve5, regeneration), SLICE_SIGNALS)
    latch = model_blocks.resolve_times(blocks, true_passes(THRESHOLDS, MEMORIES))
    assert latch["resolve5"] == pytest.approx(resolve5, abs=1e-12)
    assert latch["regeneration"] == pytest.approx(regeneration, rel=1e-3)


def test_latch_slower_with_overdrive_fails():
    blocks = Blocks(slice_rows(THRESHOLDS, MEMORIES, 0.5e-9, -0.02e-9), SLICE_SIGNALS)
    with pytest.raises(RecordError):
        model_blocks.resolve_times(blocks, true_passes(THRESHOLDS, MEMORIES))


def test_too_few_timed_trials_fail(slices):
    # thresholds 100 mV off leave no trial within 40 mV of them
    passes = [[threshold + 0.1, threshold + 0.1] for threshold in THRESHOLDS]
    with pytest.raises(RecordError):
        model_blocks.resolve_times(slices, passes)


def write_slices(path, thresholds, memories):
    rows = slice_rows(thresholds, memories)
    write_record(path, [row[0] for row in rows],
                 [[row[index] for row in rows] for index in range(1, len(SLICE_SIGNALS) + 1)])


def run_script(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *map(str, arguments)], capture_output=True, text=True)


@pytest.fixture(scope="module")
def block_records(tmp_path_factory):
    folder = tmp_path_factory.mktemp("blocks")
    write_slices(folder / "slices.txt", GRID_THRESHOLDS, GRID_MEMORIES)
    hold_record(folder / "hold.txt", 0.2e-9, -0.03, 0.2e-3)
    return folder


def test_script_prints_the_parameters(block_records):
    result = run_script(block_records / "slices.txt", block_records / "hold.txt", "--code", 2)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        if not line.startswith("#"):
            name, value = line.split(" = ")
            values[name] = float(value)
    assert len(values) == 7 + 3 * 7 + 2
    assert values["references_mv"] == pytest.approx(200)
    assert values["tau_ns"] == pytest.approx(0.2, rel=0.02)
    assert values["hold_gain_error"] == pytest.approx(-0.03, rel=0.02)
    assert values["hold_pedestal_mv"] == pytest.approx(0.2, rel=0.02)
    assert values["latch_delay_ns"] == pytest.approx(LATCH_RISE * 1e9, abs=1e-3)
    assert values["cko_delay_ns"] == pytest.approx(REGISTER_RISE * 1e9, abs=1e-3)
    for k in range(1, 8):
        assert values[f"code2.threshold{k}_mv"] == pytest.approx(GRID_THRESHOLDS[k - 1] * 1e3, abs=1e-3)
        assert values[f"code2.after_high{k}_mv"] == pytest.approx(GRID_MEMORIES[k - 1] * 1e3, abs=1e-3)
        assert values[f"code2.after_low{k}_mv"] == pytest.approx(-GRID_MEMORIES[k - 1] * 1e3, abs=1e-3)
    # thresholds on the search grid come out exact, and so do the overdrives of the fit
    assert values["code2.resolve_ns"] == pytest.approx(0.5, abs=1e-4)
    assert values["code2.regeneration_ns"] == pytest.approx(0.06, rel=1e-3)


@pytest.mark.parametrize("missing", ["slices.txt", "hold.txt"])
def test_script_without_a_record_fails(block_records, tmp_path, missing):
    paths = {name: block_records / name for name in ("slices.txt", "hold.txt")}
    paths[missing] = tmp_path / "none.txt"
    result = run_script(paths["slices.txt"], paths["hold.txt"])
    assert result.returncode != 0
    assert "_mv" not in result.stdout and "_ns" not in result.stdout


def test_model_converts_at_the_extracted_thresholds(tmp_path):
    """The model reads the script's lines and puts each transition of a
    slow rising ramp at (T - p) / (1 + g), because the last sample lies next
    to the threshold and leaves almost no memory shift.
    """
    thresholds, memories = grid_values([(min(pair), max(pair)) for pair in GRID_OFFSETS])
    write_slices(tmp_path / "slices.txt", thresholds, memories)
    hold_record(tmp_path / "hold.txt", 0.2e-9, -0.03, 0.2e-3)
    result = run_script(tmp_path / "slices.txt", tmp_path / "hold.txt")
    assert result.returncode == 0, result.stderr
    parameters = tmp_path / "parameters.txt"
    parameters.write_text(result.stdout)

    # convert a ramp of 0.77 mV a conversion
    model = model_run.Model(str(tmp_path))
    levels = ramp_codes.transitions(model.run(str(parameters), "ramp", 544, 0, span=0.21))
    for k in range(1, 8):
        expected = (thresholds[k - 1] - 0.2e-3) / 0.97
        assert levels[k] == pytest.approx(expected, abs=0.5e-3), k


class FakeRun:
    """Hands back prepared block records and counts the decks asked for."""

    def __init__(self, folder, slices, hold):
        self.folder = str(folder)
        self.corner = "tt"
        self.seed = ""
        self.records = {"slices.txt": str(slices), "hold.txt": str(hold)}
        self.decks = []

    def simulate(self, name, title, body, parameters=None, output=None):
        self.decks.append(body)
        return self.records[output]


def test_parameter_file_runs_the_hold_deck_once(block_records, tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VREFP", "0.95")
    monkeypatch.setenv("SIGNOFF_VREFN", "0.75")
    run = FakeRun(tmp_path, block_records / "slices.txt", block_records / "hold.txt")
    parameters = model_blocks.ModelParameters(run)
    for code in (0, 1, 1):
        path = parameters.for_code(code)
    assert run.decks == ["benches/model_slices.inc", "benches/model_hold.inc",
                         "benches/model_slices.inc"]
    names = [line.split(" = ")[0] for line in open(path) if " = " in line]
    assert len(names) == len(set(names))
    assert names.count("tau_ns") == 1 and "code1.threshold7_mv" in names

    # the model reads both codes from it
    model = model_run.Model(str(tmp_path))
    for code in (0, 1):
        assert len(model.run(path, "staircase", 32, code)) == 32


def test_parameter_file_without_references_fails(block_records, tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VREFP", raising=False)
    monkeypatch.delenv("SIGNOFF_VREFN", raising=False)
    run = FakeRun(tmp_path, block_records / "slices.txt", block_records / "hold.txt")
    with pytest.raises(RecordError):
        model_blocks.ModelParameters(run).for_code(0)
