"""ENOB measurement"""

import math
import os
import subprocess
import sys

import numpy
import pytest

import enob
from record import RecordError

from conftest import SCRIPTS

SCRIPT = os.path.join(SCRIPTS, "enob.py")
LSB = 0.05
THRESHOLDS = [(k - 4) * LSB for k in range(1, 8)]
SAMPLES = 4096
CYCLES = 2047
AMPLITUDE = 0.2 * 10 ** (-0.5 / 20)
# An ideal 3-bit quantizer of a -0.5 dBFS sine in bin 2047 of 4096 reads 3.021 bits
# (SINAD 19.948 dB, signal -0.636 dBFS). The time-domain route gives 3.026 bits.
EXPECTED_ENOB = 3.021


def sine(amplitude, samples=SAMPLES, cycles=CYCLES):
    # start 0.3 rad in, so no sample lands exactly on the mid threshold
    index = numpy.arange(samples)
    return amplitude * numpy.sin(2 * numpy.pi * cycles * index / samples + 0.3)


def quantize(vin, thresholds=THRESHOLDS):
    return (vin[:, None] > numpy.asarray(thresholds)[None, :]).sum(axis=1)


def time_domain_enob(vin, codes):
    """ENOB from the error against the unquantized sine, with no spectrum."""
    ideal = vin / LSB
    sinad_db = 10 * math.log10(numpy.mean(ideal**2) / numpy.mean((codes - 3.5 - ideal) ** 2))
    return (sinad_db - 1.76) / 6.02


def fundamental_dbfs(amplitude):
    """Level of the fundamental that the ideal quantizer puts out for a sine.

    A threshold t codes from mid scale adds a step of one code on each side,
    whose fundamental is 4/pi sqrt(1 - (t/A)^2) codes. The mid threshold
    steps by half a code.
    """
    amplitude_codes = amplitude / LSB
    total = 0.5 + sum(math.sqrt(1 - (level / amplitude_codes) ** 2)
                      for level in range(1, 4) if level < amplitude_codes)
    return 20 * math.log10(4 / math.pi * total / 4)


def write_record(path, codes, lsb_first=False):
    with open(path, "w") as handle:
        handle.write("# D[2:0]\n")
        for code in codes:
            word = format(int(code), "03b")
            handle.write((word[::-1] if lsb_first else word) + "\n")


def run_script(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *map(str, arguments)], capture_output=True, text=True)


def no_figure(output):
    return not any(name in output for name in ("sinad_db", "signal_dbfs", "enob ="))


def test_ideal_quantizer_known_answer():
    vin = sine(AMPLITUDE)
    result = enob.enob_of_codes(quantize(vin), CYCLES)
    assert result.enob == pytest.approx(EXPECTED_ENOB, abs=0.002)
    assert result.enob == pytest.approx(time_domain_enob(vin, quantize(vin)), abs=0.05)
    assert result.signal_dbfs == pytest.approx(fundamental_dbfs(AMPLITUDE), abs=0.01)


@pytest.mark.parametrize("cycles", [7, 1001, 2045])
def test_other_odd_cycles_agree(cycles):
    vin = sine(AMPLITUDE, cycles=cycles)
    result = enob.enob_of_codes(quantize(vin), cycles)
    assert result.enob == pytest.approx(time_domain_enob(vin, quantize(vin)), abs=0.05)


def test_halved_amplitude_loses_a_bit():
    full = enob.enob_of_codes(quantize(sine(AMPLITUDE)), CYCLES)
    half = enob.enob_of_codes(quantize(sine(AMPLITUDE / 2)), CYCLES)
    assert full.enob - half.enob >= 0.6
    # quantizing a sine of 1.9 codes keeps 0.91 of its fundamental, so it reads -7.35 dBFS
    assert half.signal_dbfs == pytest.approx(-6.5, abs=1.0)
    assert half.signal_dbfs == pytest.approx(fundamental_dbfs(AMPLITUDE / 2), abs=0.05)


def test_swapped_bit_order_fails(tmp_path):
    path = tmp_path / "swapped.txt"
    write_record(path, quantize(sine(AMPLITUDE)), lsb_first=True)
    codes = enob.read_codes(str(path))
    try:
        result = enob.enob_of_codes(codes, CYCLES)
    except RecordError:
        return
    assert result.enob < 2.7


def test_small_offsets_cost_a_little():
    random = numpy.random.default_rng(1)
    thresholds = numpy.asarray(THRESHOLDS) + random.normal(0.0, 0.005, len(THRESHOLDS))
    result = enob.enob_of_codes(quantize(sine(AMPLITUDE), thresholds), CYCLES)
    assert 2.7 < result.enob < EXPECTED_ENOB


def test_missing_code_fails_the_limit():
    # raise the top threshold above the sine's peak, so code 7 is never given
    thresholds = list(THRESHOLDS)
    thresholds[6] += 0.06
    codes = quantize(sine(AMPLITUDE), thresholds)
    assert 7 not in set(codes)
    assert enob.enob_of_codes(codes, CYCLES).enob < 2.7


def test_script_prints_figures_and_spectrum(tmp_path):
    record = tmp_path / "codes.txt"
    spectrum = tmp_path / "spectrum.txt"
    write_record(record, quantize(sine(AMPLITUDE)))
    result = run_script(record, "--cycles", CYCLES, "--spectrum", spectrum)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert set(figures) == {"sinad_db", "signal_dbfs", "enob"}
    assert float(figures["enob"]) == pytest.approx(EXPECTED_ENOB, abs=0.002)

    # check the spectrum's span and its peak
    lines = spectrum.read_text().splitlines()
    assert lines[0].startswith("#")
    columns = numpy.loadtxt(spectrum)
    assert columns.shape == (SAMPLES // 2 + 1, 2)
    assert columns[0, 0] == 0.0 and columns[-1, 0] == 0.5
    peak = int(numpy.argmax(columns[:, 1]))
    assert peak == CYCLES
    assert columns[peak, 1] == pytest.approx(float(figures["signal_dbfs"]), abs=0.001)


def test_missing_record_fails(tmp_path):
    result = run_script(tmp_path / "none.txt", "--cycles", CYCLES)
    assert result.returncode != 0
    assert no_figure(result.stdout)
    assert len(result.stderr.strip().splitlines()) == 1


def test_garbled_record_fails_in_the_script(tmp_path):
    path = tmp_path / "codes.txt"
    write_record(path, quantize(sine(AMPLITUDE)))
    with open(path, "a") as handle:
        handle.write("0x1\n")
    result = run_script(path, "--cycles", CYCLES)
    assert result.returncode != 0
    assert no_figure(result.stdout)


@pytest.mark.parametrize("line", ["01x", "0111", "01", "z10", "0 1 1"])
def test_garbled_line_fails(tmp_path, line):
    path = tmp_path / "codes.txt"
    path.write_text("011\n\n# comment\n" + line + "\n100\n")
    with pytest.raises(RecordError):
        enob.read_codes(str(path))


def test_short_record_fails():
    codes = quantize(sine(AMPLITUDE, samples=SAMPLES - 1))
    with pytest.raises(RecordError):
        enob.enob_of_codes(codes, CYCLES)


@pytest.mark.parametrize("cycles", [2046, 1024, 2048, 2049, 0])
def test_cycles_not_coherent_or_past_nyquist_fail(cycles):
    with pytest.raises(RecordError):
        enob.enob_of_codes(quantize(sine(AMPLITUDE, cycles=cycles)), cycles)


def test_wrong_signal_bin_fails():
    with pytest.raises(RecordError):
        enob.enob_of_codes(quantize(sine(AMPLITUDE)), 2045)
