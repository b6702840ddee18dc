"""Ramp code measurement"""

import os
import subprocess
import sys

import pytest

import ramp_codes

from conftest import CASES, SCRIPTS

SCRIPT = os.path.join(SCRIPTS, "ramp_codes.py")
VDD = 1.2
PERIOD = 5e-9
STEP = 0.05e-9


def synthetic_record(path, thresholds, conversions=160, span=0.21, alternate=False, falling=False,
                     lag=0):
    """Write a wrdata-style record of an ideal flash with the given thresholds.

    The clock is low for the first half of each period (hold); the sample is
    taken at the falling edge of trk 0.8 ns after the clock falls, the
    comparators' outputs T1 to T7 show its thermometer 0.3 ns later, and the
    encoder's register loads 1.2 ns after the clock rises, as in the
    converter. With lag they show the thermometer of that many samples before.
    """
    steps_per_period = int(round(PERIOD / STEP))
    total = (conversions + 3) * steps_per_period
    duration = total * STEP
    codes = []
    sample_times = [n * PERIOD + 0.8e-9 for n in range(conversions + 3)]

    def vin(time):
        if alternate:
            # a new level each period, changing while the track-and-hold tracks
            period = int((time + PERIOD / 2) // PERIOD)
            return 0.12 if period % 2 else -0.07
        if falling:
            return span - 2 * span * time / duration
        return -span + 2 * span * time / duration

    for time in sample_times:
        codes.append(sum(1 for threshold in thresholds if vin(time) > threshold))

    with open(path, "w") as handle:
        for index in range(total):
            time = index * STEP
            phase = (time % PERIOD) / PERIOD
            trk = VDD if (phase >= 0.66 or phase < 0.16) else 0.0
            cko = VDD if 0.74 <= phase < 0.99 else 0.0
            decided = [n for n, t in enumerate(sample_times) if t + 0.3e-9 <= time]
            shown = decided[-1] - lag if decided else -1
            code = codes[shown] if shown >= 0 else 0
            bits = [VDD if code >= k else 0.0 for k in range(1, 8)]
            columns = [time, vin(time), trk, cko] + bits
            # wrdata writes the time again before each vector
            fields = []
            for value in columns[1:]:
                fields += [time, value]
            handle.write(" ".join(f"{value:.9e}" for value in fields) + "\n")


def ideal_thresholds(shift=0.0, comparator=None):
    values = [(k - 4) * 0.05 for k in range(1, 8)]
    if comparator is not None:
        values[comparator - 1] += shift
    return values


def measure(path):
    rows = ramp_codes.read_ramp(str(path))
    return ramp_codes.judge(ramp_codes.samples(rows, VDD, 0.0))


def test_ideal_ramp_has_no_errors(tmp_path):
    path = tmp_path / "ramp.txt"
    synthetic_record(path, ideal_thresholds())
    rows = ramp_codes.read_ramp(str(path))
    pairs = ramp_codes.samples(rows, VDD, 0.0)
    assert len(pairs) >= 128
    assert ramp_codes.judge(pairs) == (0, 0)


@pytest.mark.parametrize("shift", [0.030, -0.030])
@pytest.mark.parametrize("comparator", [4, 7])
def test_threshold_moved_30mv_counts_errors(tmp_path, shift, comparator):
    path = tmp_path / "ramp.txt"
    synthetic_record(path, ideal_thresholds(shift, comparator))
    errors, missing = measure(path)
    # 5 mV beyond half an LSB over a ramp of 2.6 mV per sample: one or two samples
    assert 1 <= errors <= 3
    assert missing == 0


@pytest.mark.parametrize("shift", [0.020, -0.020])
@pytest.mark.parametrize("comparator", [4, 7])
def test_threshold_moved_20mv_counts_none(tmp_path, shift, comparator):
    path = tmp_path / "ramp.txt"
    synthetic_record(path, ideal_thresholds(shift, comparator))
    assert measure(path) == (0, 0)


def test_large_shift_counts_many_errors(tmp_path):
    path = tmp_path / "ramp.txt"
    synthetic_record(path, ideal_thresholds(-0.045, 4))
    errors, _ = measure(path)
    # 20 mV beyond the tolerance at 2.6 mV a sample
    assert 7 <= errors <= 9


def test_dead_comparator_misses_a_code(tmp_path):
    path = tmp_path / "ramp.txt"
    thresholds = ideal_thresholds()
    thresholds[6] = 1.0
    synthetic_record(path, thresholds)
    errors, missing = measure(path)
    assert missing == 1
    assert errors > 10


def test_each_code_is_paired_with_its_own_sample(tmp_path):
    path = tmp_path / "ramp.txt"
    synthetic_record(path, ideal_thresholds(), alternate=True)
    rows = ramp_codes.read_ramp(str(path))
    pairs = ramp_codes.samples(rows, VDD, 0.0)
    assert len(pairs) >= 128
    # a wrong edge or a pairing one period off reads every code against the other level
    assert all(code == (6 if vin > 0 else 2) for vin, code in pairs)
    assert {code for _, code in pairs} == {2, 6}
    errors, missing = ramp_codes.judge(pairs)
    assert errors == 0
    assert missing == 6


def test_accepted_codes_at_a_threshold():
    assert list(ramp_codes.accepted_codes(0.0)) == [3, 4]
    assert list(ramp_codes.accepted_codes(0.176)) == [7]
    assert list(ramp_codes.accepted_codes(-0.176)) == [0]
    assert list(ramp_codes.accepted_codes(0.074)) == [4, 5]


def run_script(*arguments, environment=None):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True,
                          text=True, env=environment)


def test_script_prints_figures(tmp_path):
    path = tmp_path / "ramp.txt"
    synthetic_record(path, ideal_thresholds(0.03, 2))
    result = run_script(str(path), "--vdd", "1.2")
    assert result.returncode == 0
    assert "code_errors = " in result.stdout
    errors = int(result.stdout.split("code_errors = ")[1].split()[0])
    assert errors >= 1


def test_list_prints_each_sample_with_its_code(tmp_path):
    path = tmp_path / "ramp.txt"
    synthetic_record(path, ideal_thresholds())
    result = run_script(str(path), "--vdd", "1.2", "--list")
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    count = int(result.stdout.split("samples = ")[1].split()[0])
    rows = [line.split() for line in lines[1:count + 1]]
    assert lines[0].split() == ["input_mv", "code", "ideal"]
    assert len(rows) == count
    assert [int(row[1]) for row in rows] == [int(row[2]) for row in rows]
    assert float(rows[0][0]) < -150 and float(rows[-1][0]) > 150
    assert "=" not in "".join(lines[1:count + 1])


def test_missing_record_fails(tmp_path):
    result = run_script(str(tmp_path / "absent.txt"), "--vdd", "1.2")
    assert result.returncode != 0
    assert "code_errors" not in result.stdout


def test_garbled_record_fails():
    result = run_script(os.path.join(CASES, "ramp_garbled.txt"), "--vdd", "1.2")
    assert result.returncode != 0
    assert "code_errors" not in result.stdout


def test_short_record_fails(tmp_path):
    path = tmp_path / "ramp.txt"
    synthetic_record(path, ideal_thresholds(), conversions=40)
    result = run_script(str(path), "--vdd", "1.2")
    assert result.returncode != 0


def test_midlevel_output_fails(tmp_path):
    path = tmp_path / "ramp.txt"
    synthetic_record(path, ideal_thresholds())
    lines = path.read_text().splitlines()
    fields = lines[4000].split()
    fields[-1] = "6.0e-01"
    lines[4000] = " ".join(fields)
    # spread the bad level over a whole read window
    for index in range(3950, 4100):
        parts = lines[index].split()
        parts[-1] = "6.0e-01"
        lines[index] = " ".join(parts)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ramp_codes.RecordError):
        measure(path)


def test_unset_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = run_script(environment=environment)
    assert result.returncode != 0


def transition_levels(path):
    result = run_script(str(path), "--vdd", str(VDD), "--transitions")
    assert result.returncode == 0, result.stderr
    levels = {}
    for line in result.stdout.splitlines():
        if line.startswith("transition"):
            name, value = line.split(" = ")
            levels[int(name[len("transition"):-len("_mv")])] = float(value)
    return levels


@pytest.mark.parametrize("falling", [False, True])
def test_transitions_of_an_ideal_ramp(tmp_path, falling):
    path = tmp_path / "ramp.txt"
    synthetic_record(path, ideal_thresholds(), falling=falling)
    levels = transition_levels(path)
    assert sorted(levels) == list(range(1, 8))
    step_mv = 2 * 210 / 163
    for k, level in levels.items():
        assert abs(level - (k - 4) * 50) <= step_mv


@pytest.mark.parametrize("falling", [False, True])
@pytest.mark.parametrize("shift", [0.012, -0.012])
def test_transition_follows_a_moved_threshold(tmp_path, falling, shift):
    path = tmp_path / "ramp.txt"
    synthetic_record(path, ideal_thresholds(shift, comparator=4), falling=falling)
    levels = transition_levels(path)
    step_mv = 2 * 210 / 163
    assert abs(levels[4] - shift * 1e3) <= step_mv
    assert abs(levels[3] + 50) <= step_mv


def test_missing_transition_fails(tmp_path):
    path = tmp_path / "ramp.txt"
    thresholds = ideal_thresholds()
    thresholds[6] = 1.0
    synthetic_record(path, thresholds)
    result = run_script(str(path), "--vdd", str(VDD), "--transitions")
    assert result.returncode != 0
    assert "threshold 7" in result.stderr
    assert "transition" not in result.stdout


def test_a_thermometer_one_sample_late_reads_wrong(tmp_path):
    path = tmp_path / "ramp.txt"
    synthetic_record(path, ideal_thresholds(), alternate=True, lag=1)
    errors, _ = measure(path)
    assert errors > 100
    synthetic_record(path, ideal_thresholds(), alternate=True, lag=0)
    assert measure(path)[0] == 0


def test_encoder_codes_of_known_words():
    # T1 alone, T1 to T6, all, none, and a bubble at T3 that the majority fills
    assert ramp_codes.encode([0b0000001, 0b0111111, 0b1111111, 0b0000000, 0b0001011]) == [1, 6, 7, 0, 3]
    # T7 alone is a lone bubble at the top and reads as code 0, so a reversed bit order shows
    assert ramp_codes.encode([0b1000000, 0b0000011]) == [0, 2]


def test_encoder_without_image_fails(tmp_path):
    with pytest.raises(ramp_codes.RecordError):
        ramp_codes.encode([0b0000001], image=str(tmp_path / "absent.vvp"))
    with pytest.raises(ramp_codes.RecordError):
        ramp_codes.encode([])
