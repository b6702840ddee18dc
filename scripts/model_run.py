"""Runs of the converter's real-number model in Icarus"""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["model/flash_model.sv", "model/flash_tb.sv", "rtl/encoder.sv"]


class ModelError(Exception):
    pass


class Model:
    """The model compiled into a run folder."""

    def __init__(self, folder):
        self.folder = folder
        self.image = os.path.join(folder, "flash_model.vvp")
        command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "flash_tb",
                   "-o", self.image] + [os.path.join(ROOT, source) for source in SOURCES]
        try:
            result = subprocess.run(command, capture_output=True, text=True)
        except FileNotFoundError:
            raise ModelError("iverilog is not installed")
        if result.returncode != 0 or not os.path.isfile(self.image):
            raise ModelError(f"iverilog failed: {result.stdout}{result.stderr}")
        self.runs = 0

    def run(self, parameters, stimulus, conversions, trim, **settings):
        """Return (input at the sampling edge, code) for each conversion."""
        self.runs += 1
        record = os.path.join(self.folder, f"model_{stimulus}_{self.runs}.txt")
        arguments = [f"+model_params={parameters}", f"+stimulus={stimulus}", f"+record={record}",
                     f"+conversions={conversions}", f"+trim={trim}"]
        arguments += [f"+{key}={value}" for key, value in settings.items()]
        try:
            result = subprocess.run(["vvp", "-n", self.image] + arguments, capture_output=True,
                                    text=True, cwd=self.folder)
        except FileNotFoundError:
            raise ModelError("vvp is not installed")
        output = result.stdout + result.stderr
        if result.returncode != 0 or "FATAL" in output or "ERROR" in output:
            raise ModelError(f"the model stopped: {output.strip()}")
        if "$finish called" not in output:
            raise ModelError(f"the model did not finish: {output.strip()}")
        return read_codes(record, conversions)


def read_codes(path, conversions):
    """Read lines of input in V and the three output bits, most significant first."""
    if not os.path.isfile(path):
        raise ModelError(f"no model record at {path}")
    pairs = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip() or line.startswith("#"):
                continue
            fields = line.split()
            if len(fields) != 2 or len(fields[1]) != 3 or set(fields[1]) - {"0", "1"}:
                raise ModelError(f"{path}:{number}: cannot read '{line.strip()}'")
            try:
                vin = float(fields[0])
            except ValueError:
                raise ModelError(f"{path}:{number}: cannot read '{line.strip()}'")
            pairs.append((vin, int(fields[1], 2)))
    if len(pairs) != conversions:
        raise ModelError(f"{path}: {len(pairs)} conversions, expected {conversions}")
    return pairs


def progress(message):
    print(message, file=sys.stderr, flush=True)
