"""Comparator threshold measurement"""

import os
import subprocess
import sys

import pytest

import threshold
from record import RecordError

from conftest import CASES, SCRIPTS

SCRIPT = os.path.join(SCRIPTS, "threshold.py")
VDD = 1.2
PERIOD = 5e-9
STEP = 0.05e-9


def synthetic_record(path, trip, conversions=80, low=0.13, high=0.17, falling=False, taps=None):
    """Write a record of an ideal comparator that trips at the given input.

    As in the converter, samples are taken where trk falls, 0.2 of a period
    after CLK falls; the capture stage shows the decision of period n from
    0.7 of period n until 0.3 of period n+1, where both of its outputs pulse
    high while the next decision starts; the register loads it where cko rises,
    at 0.86 of period n.
    """
    steps = int(round(PERIOD / STEP))
    total = (conversions + 3) * steps

    def vin(period):
        fraction = min(period, conversions - 1) / (conversions - 1)
        return high - (high - low) * fraction if falling else low + (high - low) * fraction

    with open(path, "w") as handle:
        for index in range(total):
            time = index * STEP
            period, phase = divmod(index, steps)
            phase /= steps
            trk = VDD if (phase >= 0.7 or phase < 0.2) else 0.0
            cko = VDD if 0.86 <= phase or phase < 0.1 else 0.0
            if phase >= 0.7:
                decided = period
            elif phase >= 0.3:
                decided = None
            else:
                decided = period - 1
            if decided is None:
                bit = VDD
            else:
                bit = VDD if decided >= 0 and vin(decided) > trip else 0.0
            values = [vin(period), trk, cko, bit]
            if taps is not None:
                values += list(taps)
            fields = []
            for value in values:
                fields += [time, value]
            handle.write(" ".join(f"{value:.9e}" for value in fields) + "\n")


def measure(path, nominal=0.15):
    from record import read_record, sampled_words
    rows = read_record(str(path), 4)
    pairs = sampled_words(rows, VDD, 0.0, 1, 2, 3, (4,), read="load")
    return (threshold.threshold(pairs) - nominal) * 1e3


@pytest.mark.parametrize("offset_mv", [3.2, -3.2, 11.0, -8.7])
def test_known_offset(tmp_path, offset_mv):
    path = tmp_path / "threshold.txt"
    synthetic_record(path, 0.15 + offset_mv * 1e-3)
    # the ramp steps 0.5 mV a sample
    assert measure(path) == pytest.approx(offset_mv, abs=0.3)


def test_falling_ramp_gives_the_same_threshold(tmp_path):
    path = tmp_path / "threshold.txt"
    synthetic_record(path, 0.1541, falling=True)
    assert measure(path) == pytest.approx(4.1, abs=0.3)


def test_threshold_outside_the_ramp_fails(tmp_path):
    path = tmp_path / "threshold.txt"
    synthetic_record(path, 0.19)
    with pytest.raises(RecordError):
        measure(path)


def test_stray_decision_moves_the_estimate_by_one_step():
    pairs = [(0.140 + 0.001 * n, 1 if n >= 10 else 0) for n in range(20)]
    pairs[3] = (pairs[3][0], 1)
    assert threshold.threshold(pairs) == pytest.approx(0.1485, abs=1e-6)


def test_script_prints_offset(tmp_path):
    path = tmp_path / "threshold.txt"
    synthetic_record(path, 0.147, taps=(0.925, 0.775))
    result = subprocess.run([sys.executable, SCRIPT, str(path), "--vdd", "1.2"],
                            capture_output=True, text=True)
    assert result.returncode == 0
    value = float(result.stdout.split("offset_mv = ")[1])
    assert value == pytest.approx(-3.0, abs=0.3)


def test_missing_record_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.txt"), "--vdd", "1.2"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "offset_mv" not in result.stdout


def test_garbled_record_fails():
    result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, "threshold_garbled.txt"),
                             "--vdd", "1.2"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "offset_mv" not in result.stdout


def test_reading_between_loads_takes_the_next_pulse(tmp_path):
    """Read halfway to the next load edge, where a register output would be
    read, the capture stage already shows the next period's pulse."""
    from record import read_record, sampled_words
    path = tmp_path / "threshold.txt"
    synthetic_record(path, 0.1532)
    rows = read_record(str(path), 4)
    early = sampled_words(rows, VDD, 0.0, 1, 2, 3, (4,), read="load")
    late = sampled_words(rows, VDD, 0.0, 1, 2, 3, (4,), read="between")
    assert {word for _, word in late} == {1}
    assert {word for _, word in early} == {0, 1}
    assert (threshold.threshold(early) - 0.15) * 1e3 == pytest.approx(3.2, abs=0.3)


def test_unknown_read_point_fails(tmp_path):
    from record import read_record, sampled_words
    path = tmp_path / "threshold.txt"
    synthetic_record(path, 0.15)
    rows = read_record(str(path), 4)
    with pytest.raises(ValueError):
        sampled_words(rows, VDD, 0.0, 1, 2, 3, (4,), read="middle")


def run_script(path):
    return subprocess.run([sys.executable, SCRIPT, str(path), "--vdd", "1.2"],
                          capture_output=True, text=True)


@pytest.mark.parametrize("taps, expected_mv", [((0.924, 0.776), 4.0), ((0.926, 0.774), 0.0),
                                               ((0.776, 0.924), 300.0)])
def test_offset_against_the_taps(tmp_path, taps, expected_mv):
    """A comparator tripping at 152 mV sits 4 mV above taps 148 mV apart, and
    the taps taken in the wrong order read as a 300 mV offset."""
    path = tmp_path / "threshold.txt"
    synthetic_record(path, 0.152, taps=taps)
    result = run_script(path)
    assert result.returncode == 0, result.stderr
    value = float(result.stdout.split("offset_mv = ")[1])
    assert value == pytest.approx(expected_mv, abs=0.6)


def test_taps_without_their_columns_fail(tmp_path):
    path = tmp_path / "threshold.txt"
    synthetic_record(path, 0.152)
    result = run_script(path)
    assert result.returncode != 0
    assert "offset_mv" not in result.stdout
