#!/usr/bin/env python3
"""Converter at the trim code that the procedure picks on the model"""

import os
import re
import sys

import ramp_codes
from model_blocks import ModelParameters
from model_run import Model, ModelError, progress
from record import RecordError
from spice_run import Run, SimulationError
from trim import TrimError, model_converter, trim_procedure

RAMP_CONVERSIONS = 136
RAMP_SPAN = 0.21
RAMP_START = 42e-9
FIGURES = ("power_mw", "vb_mean_v", "vb_min_v")


def threshold_error(modelled, transistor):
    """Largest difference between the model's and the transistors' thresholds, V."""
    if sorted(modelled) != sorted(transistor) or not transistor:
        raise RecordError("the model and the transistors do not give the same thresholds")
    return max(abs(modelled[k] - transistor[k]) for k in transistor)


def printed_figures(log):
    """Figures that the ramp deck printed, by name."""
    found = {}
    with open(log) as handle:
        for line in handle:
            match = re.match(r"\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)", line)
            if match and match.group(1) in FIGURES:
                found[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise SimulationError(f"the ramp deck printed no {', '.join(missing)}")
    return found


def main():
    try:
        run = Run()
        model = Model(run.folder)
        parameters = ModelParameters(run)

        # pick the trim code on the model
        convert = model_converter(model, parameters.for_code)
        trim = trim_procedure(convert)
        progress(f"the procedure picks trim code {trim}")

        # confirm it on transistors with the slow ramp
        record = run.simulate("convert", f"convert: slow differential ramp at 200 MS/s, trim code {trim}",
                           "benches/ramp_stimulus.inc",
                           {"direction": 1, "period": "5n", "trim_code": trim,
                            "segment": 0, "segments": 1, "overlap": 0}, output="ramp.txt")
        figures = printed_figures(os.path.join(run.folder, "convert.log"))
        rows = ramp_codes.read_ramp(record)
        pairs = ramp_codes.samples(rows, run.vdd, RAMP_START)
        if len(pairs) < 128:
            raise RecordError(f"{len(pairs)} ramp samples, fewer than 128")
        errors, missing = ramp_codes.judge(pairs)
        transistor = ramp_codes.transitions(pairs)

        # the same ramp on the model
        model_pairs = model.run(parameters.for_code(trim), "ramp", RAMP_CONVERSIONS, trim, span=RAMP_SPAN)
        modelled = ramp_codes.transitions(model_pairs)
        worst = threshold_error(modelled, transistor)
    except (SimulationError, RecordError, ModelError, TrimError) as error:
        print(f"convert: {error}", file=sys.stderr)
        return 2

    print(f"samples = {len(pairs)}")
    print(f"code_errors = {errors}")
    print(f"missing_codes = {missing}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"trim_code = {trim}")
    for k in sorted(transistor):
        print(f"transition{k}_mv = {transistor[k] * 1e3:.2f}")
    for k in sorted(modelled):
        print(f"model_transition{k}_mv = {modelled[k] * 1e3:.2f}")
    print(f"threshold_error_mv = {worst * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
