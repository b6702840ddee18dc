#!/usr/bin/env python3
"""Ramp codes"""

import argparse
import os
import subprocess
import sys
import tempfile

from record import RecordError, read_record, record_path, sampled_words, supply

LSB = 0.05
HALF_LSB = 0.025
THRESHOLDS = [(k - 4) * LSB for k in range(1, 8)]
CODES = 8
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
REPLAY = os.path.join(ROOT, "build", "encoder_replay.vvp")


def ideal_code(vin):
    return sum(1 for threshold in THRESHOLDS if vin > threshold)


def accepted_codes(vin):
    return range(ideal_code(vin - HALF_LSB), ideal_code(vin + HALF_LSB) + 1)


def read_ramp(path):
    """Read columns time vin trk cko t1 to t7."""
    return read_record(path, 10)


def encode(words, image=REPLAY):
    """Codes of the RTL encoder for thermometer words, clocked through it in Icarus.

    The decks record the thermometer and not the encoder's outputs, because
    an event-driven instance doubles ngspice's time points; the encoder's
    own bridges are tested by the encoder_cosim bench.
    """
    if not words:
        raise RecordError("no thermometer word to encode")
    if not os.path.isfile(image):
        raise RecordError(f"no encoder image at {image}, make build/encoder_replay.vvp")
    with tempfile.TemporaryDirectory() as folder:
        words_path = os.path.join(folder, "words.txt")
        codes_path = os.path.join(folder, "codes.txt")
        with open(words_path, "w") as handle:
            handle.writelines(f"{word:07b}\n" for word in words)
        result = subprocess.run(["vvp", "-n", image, f"+words={words_path}", f"+codes={codes_path}"],
                                capture_output=True, text=True)
        if result.returncode != 0 or not os.path.isfile(codes_path):
            raise RecordError(f"the encoder replay failed: {(result.stdout + result.stderr).strip()}")
        with open(codes_path) as handle:
            try:
                codes = [int(line) for line in handle if line.strip()]
            except ValueError as error:
                raise RecordError(f"the encoder replay wrote no code: {error}")
    if len(codes) != len(words) or any(not 0 <= code < CODES for code in codes):
        raise RecordError(f"the encoder replay gave {len(codes)} codes for {len(words)} words")
    return codes


def samples(rows, vdd, start, image=REPLAY):
    """Pair the input at each sample with the code that the encoder gives for it.

    The thermometer is read at the first CKO rise after the sample, where the
    encoder's first register takes it.
    """
    words = sampled_words(rows, vdd, start, input_column=1, sample_column=2, load_column=3,
                          bit_columns=tuple(range(4, 11)), read="load")
    if not words:
        return []
    codes = encode([word for _, word in words], image)
    return [(vin, code) for (vin, _), code in zip(words, codes)]


def judge(pairs):
    errors = sum(1 for vin, code in pairs if code not in accepted_codes(vin))
    seen = {code for _, code in pairs}
    missing = sum(1 for code in range(CODES) if code not in seen)
    return errors, missing


def transitions(pairs):
    """Input at each code transition k, the mean of the crossings' midpoints."""
    levels = {}
    for (vin_before, code_before), (vin_after, code_after) in zip(pairs, pairs[1:]):
        for k in range(1, CODES):
            if (code_before < k) != (code_after < k):
                levels.setdefault(k, []).append((vin_before + vin_after) / 2)
    missing = [k for k in range(1, CODES) if k not in levels]
    if missing:
        raise RecordError(f"no transition at threshold {', '.join(map(str, missing))}")
    return {k: sum(values) / len(values) for k, values in levels.items()}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", nargs="?", help="wrdata file; default $SIGNOFF_DIR/ramp.txt")
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--start", type=float, default=0.0, help="first sampling edge judged, s")
    parser.add_argument("--min-samples", type=int, default=128)
    parser.add_argument("--list", action="store_true", help="print each sample's input and code")
    parser.add_argument("--transitions", action="store_true", help="print the input at each code transition")
    parser.add_argument("--image", default=REPLAY, help="compiled encoder replay")
    arguments = parser.parse_args()

    try:
        record = record_path(arguments.record, "ramp.txt")
        rows = read_ramp(record)
        pairs = samples(rows, supply(arguments.vdd), arguments.start, arguments.image)
    except RecordError as error:
        print(f"ramp_codes: {error}", file=sys.stderr)
        return 2
    if len(pairs) < arguments.min_samples:
        print(f"ramp_codes: {len(pairs)} samples, fewer than {arguments.min_samples}", file=sys.stderr)
        return 2

    errors, missing = judge(pairs)
    levels = None
    if arguments.transitions:
        try:
            levels = transitions(pairs)
        except RecordError as error:
            print(f"ramp_codes: {error}", file=sys.stderr)
            return 2
    if arguments.list:
        print("input_mv code ideal")
        for vin, code in pairs:
            print(f"{vin * 1e3:8.1f} {code:4d} {ideal_code(vin):5d}")
    print(f"ramp_codes: {len(pairs)} samples read from {record}", file=sys.stderr)
    print(f"samples = {len(pairs)}")
    print(f"code_errors = {errors}")
    print(f"missing_codes = {missing}")
    if levels is not None:
        for k, level in sorted(levels.items()):
            print(f"transition{k}_mv = {level * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
