#!/usr/bin/env python3
"""ENOB of a sine record"""

import argparse
import math
import os
import sys
from collections import namedtuple

import numpy

from record import RecordError

BITS = 3
CODES = 1 << BITS
MIN_SAMPLES = 4096
FULL_SCALE_POWER = (CODES / 2) ** 2 / 2
FLOOR_DB = -300.0

Measurement = namedtuple("Measurement", "sinad_db signal_dbfs enob samples")


def read_codes(path):
    """Return the codes of a record of one word D[2:0] a line, most significant bit first."""
    if not os.path.isfile(path):
        raise RecordError(f"no record at {path}")
    codes = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                word = line.strip()
                if not word or word.startswith("#"):
                    continue
                if len(word) != BITS or any(bit not in "01" for bit in word):
                    raise RecordError(f"{path}:{number}: '{word}' is no {BITS}-bit word")
                codes.append(int(word, 2))
    except UnicodeDecodeError:
        raise RecordError(f"{path}: not a text file")
    return codes


def one_sided_power(codes):
    """Return the power in each bin from DC to N/2, in code units squared.

    A sine of amplitude A that falls in one bin reads A^2/2 there. The Nyquist
    bin of an even record has no image, so it is taken once.
    """
    values = numpy.asarray(codes, dtype=float)
    count = len(values)
    spectrum = numpy.fft.rfft(values - values.mean())
    power = numpy.abs(spectrum) ** 2 / count**2
    power[1:] *= 2
    if count % 2 == 0:
        power[-1] /= 2
    return power


def spectrum_dbfs(codes):
    """Return bin frequencies over the sample rate and power relative to a full-scale sine."""
    power = one_sided_power(codes)
    frequencies = numpy.arange(len(power)) / len(codes)
    # floor empty bins, such as DC after the mean is taken out, so each line holds a number
    levels = 10 * numpy.log10(numpy.maximum(power / FULL_SCALE_POWER, 10 ** (FLOOR_DB / 10)))
    return frequencies, levels


def check_record(codes, cycles):
    count = len(codes)
    if count < MIN_SAMPLES:
        raise RecordError(f"{count} samples, fewer than {MIN_SAMPLES}")
    if not 0 < 2 * cycles < count:
        raise RecordError(f"{cycles} cycles in {count} samples is not between 0 and N/2")
    if math.gcd(cycles, count) != 1:
        raise RecordError(f"{cycles} cycles and {count} samples share a factor, so the sampling is not coherent")
    if any(code != int(code) or not 0 <= code < CODES for code in codes):
        raise RecordError(f"a code is no whole number from 0 to {CODES - 1}")


def enob_of_codes(codes, cycles):
    """Return SINAD, signal level and ENOB of a coherently sampled sine in bin `cycles`."""
    check_record(codes, cycles)
    power = one_sided_power(codes)

    # check that the sine is where it was asked for
    signal = power[cycles]
    others = numpy.delete(power[1:], cycles - 1)
    largest = int(numpy.argmax(power[1:])) + 1
    if not signal > others.max():
        raise RecordError(f"the largest bin is {largest}, not the signal bin {cycles}")

    # take every other bin but DC as noise and distortion
    noise = others.sum()
    if noise <= 0:
        raise RecordError("no noise or distortion at all, which no quantized record can have")
    sinad_db = 10 * math.log10(signal / noise)
    signal_dbfs = 10 * math.log10(signal / FULL_SCALE_POWER)
    return Measurement(sinad_db, signal_dbfs, (sinad_db - 1.76) / 6.02, len(codes))


def write_spectrum(path, codes):
    frequencies, levels = spectrum_dbfs(codes)
    with open(path, "w") as handle:
        handle.write(f"# frequency_over_fs power_dbfs, full scale a sine of {CODES // 2} codes, "
                     f"floor {FLOOR_DB:.0f} dB\n")
        for frequency, level in zip(frequencies, levels):
            handle.write(f"{frequency:.8f} {level:.3f}\n")


def print_figures(result):
    print(f"sinad_db = {result.sinad_db:.3f}")
    print(f"signal_dbfs = {result.signal_dbfs:.3f}")
    print(f"enob = {result.enob:.3f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", help="output codes, one word D[2:0] a line, most significant bit first")
    parser.add_argument("--cycles", type=int, required=True, help="sine cycles in the record, the signal bin")
    parser.add_argument("--spectrum", help="file for the one-sided spectrum")
    arguments = parser.parse_args()

    try:
        codes = read_codes(arguments.record)
        print(f"enob: {len(codes)} samples read from {arguments.record}", file=sys.stderr)
        result = enob_of_codes(codes, arguments.cycles)
        if arguments.spectrum:
            write_spectrum(arguments.spectrum, codes)
            print(f"enob: spectrum written to {arguments.spectrum}", file=sys.stderr)
    except RecordError as error:
        print(f"enob: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"enob: {error.strerror}: {error.filename}", file=sys.stderr)
        return 2
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
