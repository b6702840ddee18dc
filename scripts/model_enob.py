#!/usr/bin/env python3
"""ENOB of the converter model near Nyquist"""

import os
import sys

from model_blocks import ModelParameters
from enob import enob_of_codes, print_figures, write_spectrum
from model_run import Model, ModelError, progress
from record import RecordError
from spice_run import Run, SimulationError
from trim import TrimError, model_converter, trim_procedure

SAMPLES = 4096
CYCLES = 2047
LEVEL_DBFS = -0.5
FULL_SCALE = 0.2


def main():
    try:
        run = Run()
        model = Model(run.folder)
        parameters = ModelParameters(run)

        # trim this die on the model, as the tester would
        trim = trim_procedure(model_converter(model, parameters.for_code))
        progress(f"the procedure picks trim code {trim}")

        # convert a coherent sine near Nyquist
        amplitude = FULL_SCALE * 10 ** (LEVEL_DBFS / 20)
        pairs = model.run(parameters.for_code(trim), "sine", SAMPLES, trim,
                          amplitude=f"{amplitude:.9f}", cycles=CYCLES)
        codes = [code for _, code in pairs]
        result = enob_of_codes(codes, CYCLES)
        write_spectrum(os.path.join(run.folder, "spectrum.txt"), codes)
    except (SimulationError, RecordError, ModelError, TrimError) as error:
        print(f"model_enob: {error}", file=sys.stderr)
        return 2

    print(f"trim_code = {trim}")
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
