"""Bias trim procedure"""

import os
import subprocess
import sys

import pytest

import trim
from model_run import Model, ModelError
from trim import TrimError, model_converter, trim_procedure

from conftest import CASES, SCRIPTS

SCRIPT = os.path.join(SCRIPTS, "trim.py")
IDEAL = os.path.join(CASES, "ideal_model_params.txt")


class Converter:
    """A converter that misses the given codes at each trim code."""

    def __init__(self, missing):
        self.missing = missing
        self.tried = []

    def __call__(self, stimulus, conversions, trim_code):
        assert stimulus == "staircase"
        assert conversions >= 8 and conversions % 8 == 0
        self.tried.append(trim_code)
        steps = conversions // 8
        absent = self.missing.get(trim_code, ())
        pairs = []
        for index in range(conversions):
            centre = -0.175 + 0.05 * (index // steps)
            code = index // steps
            # a missing code reads as its lower neighbour, or 1 for code 0
            if code in absent:
                code = code - 1 if code > 0 else 1
            pairs.append((centre, code))
        return pairs


@pytest.mark.parametrize("missing, expected", [
    ({0: (7,), 1: (3, 4)}, 2),
    ({0: (7,), 1: (0,)}, 2),
    ({}, 0),
    ({0: (5,), 1: (5,), 2: (0, 7), 3: (6,)}, 4),
    ({trim_code: (2,) for trim_code in range(7)}, 7),
])
def test_first_complete_code_is_taken(missing, expected):
    converter = Converter(missing)
    assert trim_procedure(converter) == expected
    # try from 0 upward and stop at the first complete code
    assert converter.tried == list(range(expected + 1))


def test_codes_past_the_first_complete_one_are_never_tried():
    converter = Converter({0: (1,), 1: (6,), 3: (2,), 5: (4,), 6: (0,), 7: (7,)})
    assert trim_procedure(converter) == 2
    assert converter.tried == [0, 1, 2]


def test_no_complete_code_fails():
    converter = Converter({trim_code: (7 - trim_code,) for trim_code in range(8)})
    with pytest.raises(TrimError):
        trim_procedure(converter)
    assert converter.tried == list(range(8))


def test_converter_error_is_not_taken_for_a_code():
    def convert(stimulus, conversions, trim_code):
        raise ModelError(f"no parameters for trim code {trim_code}")
    with pytest.raises(ModelError):
        trim_procedure(convert)


def test_staircase_codes_are_the_distinct_codes():
    pairs = [(0.0, 3), (0.1, 5), (0.0, 3), (-0.1, 0)]
    assert trim.staircase_codes(lambda *arguments: pairs, 0) == [0, 3, 5]


# the same on the converter model

def parameter_file(path, codes, changes=None):
    """Write the ideal parameters for each of the given trim codes.

    changes maps a parameter name, such as code0.threshold7_mv, to its value.
    """
    changes = changes or {}
    values, shared, per_code = {}, [], []
    with open(IDEAL) as handle:
        for line in handle:
            if line.startswith("#") or "=" not in line:
                continue
            name, value = (part.strip() for part in line.split("="))
            values[name] = float(value)
            if name.startswith("code0."):
                per_code.append(name.split(".", 1)[1])
            else:
                shared.append(name)
    lines = [(name, values[name]) for name in shared]
    for code in codes:
        lines += [(f"code{code}.{name}", values[f"code0.{name}"]) for name in per_code]
    with open(path, "w") as handle:
        for name, value in lines:
            handle.write(f"{name} = {changes.get(name, value):g}\n")
    return str(path)


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    return Model(str(tmp_path_factory.mktemp("model")))


def run_procedure(model, path):
    return trim_procedure(model_converter(model, lambda code: path))


def test_model_with_top_threshold_out_of_reach_trims_to_1(model, tmp_path):
    # code 7 sits 175 mV in on the staircase, under a threshold at 190 mV
    path = parameter_file(tmp_path / "parameters.txt", (0, 1), {"code0.threshold7_mv": 190})
    assert run_procedure(model, path) == 1


def test_ideal_model_trims_to_0(model):
    assert run_procedure(model, IDEAL) == 0


def test_model_without_the_next_code_fails(model, tmp_path):
    path = parameter_file(tmp_path / "parameters.txt", (0,), {"code0.threshold7_mv": 190})
    with pytest.raises(ModelError):
        run_procedure(model, path)


def run_script(path, folder):
    return subprocess.run([sys.executable, SCRIPT, str(path), "--folder", str(folder)],
                          capture_output=True, text=True)


def test_script_prints_the_trim_code(tmp_path):
    path = parameter_file(tmp_path / "parameters.txt", (0, 1, 2),
                          {"code0.threshold7_mv": 190, "code1.threshold1_mv": -190})
    result = run_script(path, tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["trim_code", "=", "2"]


def test_script_without_the_next_code_fails(tmp_path):
    path = parameter_file(tmp_path / "parameters.txt", (0,), {"code0.threshold7_mv": 190})
    result = run_script(path, tmp_path)
    assert result.returncode != 0
    assert "trim_code" not in result.stdout
    assert "trim code 1" in result.stderr
