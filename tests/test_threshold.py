"""Comparator threshold measurement"""

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import threshold  # noqa: E402
from record import RecordError  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "threshold.py")
CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.2
PERIOD = 5e-9
STEP = 0.05e-9


def synthetic_record(path, trip, conversions=80, low=0.13, high=0.17, falling=False):
    """Write a record of an ideal comparator that trips at the given input.

    Samples are taken where trk falls, 0.8 ns into each period, and the
    decision is loaded where cap rises at the end of the period.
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
            trk = VDD if (phase >= 0.66 or phase < 0.16) else 0.0
            cap = VDD if 0.5 <= phase < 0.75 else 0.0
            # the decision of period n shows from the cap edge of period n
            decided = period if phase >= 0.5 else period - 1
            bit = VDD if decided >= 0 and vin(decided) > trip else 0.0
            values = [vin(period), trk, cap, bit]
            fields = []
            for value in values:
                fields += [time, value]
            handle.write(" ".join(f"{value:.9e}" for value in fields) + "\n")


def measure(path, nominal=0.15):
    from record import read_record, sampled_words
    rows = read_record(str(path), 4)
    pairs = sampled_words(rows, VDD, 0.0, 1, 2, 3, (4,))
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
    synthetic_record(path, 0.147)
    result = subprocess.run([sys.executable, SCRIPT, str(path), "--nominal", "0.15",
                             "--vdd", "1.2"], capture_output=True, text=True)
    assert result.returncode == 0
    value = float(result.stdout.split("offset_mv = ")[1])
    assert value == pytest.approx(-3.0, abs=0.3)


def test_missing_record_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.txt"), "--nominal",
                             "0.15", "--vdd", "1.2"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "offset_mv" not in result.stdout


def test_garbled_record_fails():
    result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, "threshold_garbled.txt"),
                             "--nominal", "0.15", "--vdd", "1.2"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "offset_mv" not in result.stdout
