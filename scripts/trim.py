#!/usr/bin/env python3
"""Bias trim procedure"""

import argparse
import sys

from model_run import Model, ModelError, progress

CODES = 8
TRIM_CODES = range(8)
CONVERSIONS_PER_STEP = 4


class TrimError(Exception):
    pass


def staircase_codes(convert, trim):
    """Codes seen on a staircase of the eight code centres, four conversions each."""
    pairs = convert("staircase", CODES * CONVERSIONS_PER_STEP, trim)
    return sorted({code for _, code in pairs})


def trim_procedure(convert):
    """Raise the trim code from 0 until the staircase shows every code."""
    for trim in TRIM_CODES:
        seen = staircase_codes(convert, trim)
        missing = [code for code in range(CODES) if code not in seen]
        progress(f"trim code {trim}: {'no missing code' if not missing else 'missing ' + ' '.join(map(str, missing))}")
        if not missing:
            return trim
    raise TrimError("no trim code converts the staircase without a missing code")


def model_converter(model, parameters_for_code):
    """A converter on the model, its parameters at each code from the block runs."""
    def convert(stimulus, conversions, trim):
        return model.run(parameters_for_code(trim), stimulus, conversions, trim)
    return convert


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("parameters", help="model parameters holding every trim code to try")
    parser.add_argument("--folder", default=".", help="where the model is compiled and run")
    arguments = parser.parse_args()
    try:
        model = Model(arguments.folder)
        trim = trim_procedure(model_converter(model, lambda code: arguments.parameters))
    except (ModelError, TrimError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 2
    print(f"trim_code = {trim}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
