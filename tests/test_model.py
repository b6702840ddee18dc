"""Converter model"""

import os

import pytest

import convert
import enob
import ramp_codes
from model_run import Model, ModelError, read_codes
from record import RecordError

from conftest import CASES

IDEAL = os.path.join(CASES, "ideal_model_params.txt")
RAMP_CONVERSIONS = 136
RAMP_SPAN = 0.21
# 544 conversions move the ramp 0.77 mV each, 136 move it 3.09 mV
FINE_CONVERSIONS = 544
SINE_SAMPLES = 4096
SINE_CYCLES = 2047
SINE_AMPLITUDE = 0.188806
IDEAL_ENOB = 3.021


def parameter_file(path, changes=None, drop=(), extra=""):
    """Write the ideal parameters with some values changed, dropped or added."""
    changes = changes or {}
    lines = []
    with open(IDEAL) as handle:
        for line in handle:
            if line.startswith("#") or "=" not in line:
                continue
            name, value = (part.strip() for part in line.split("="))
            if name not in drop:
                lines.append(f"{name} = {changes.get(name, value)}\n")
    with open(path, "w") as handle:
        handle.write("".join(lines) + extra)
    return str(path)


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    return Model(str(tmp_path_factory.mktemp("model")))


def ramp(model, path, conversions=RAMP_CONVERSIONS, **settings):
    return model.run(path, "ramp", conversions, 0, span=RAMP_SPAN, **settings)


@pytest.fixture(scope="module")
def ideal_levels(model):
    return ramp_codes.transitions(ramp(model, IDEAL))


def first_crossing(pairs, k):
    for (vin_before, code_before), (vin_after, code_after) in zip(pairs, pairs[1:]):
        if code_before < k <= code_after:
            return (vin_before + vin_after) / 2
    raise AssertionError(f"the ramp never reaches code {k}")


def test_ideal_model_converts_the_ramp(model):
    pairs = ramp(model, IDEAL)
    assert len(pairs) == RAMP_CONVERSIONS
    assert ramp_codes.judge(pairs) == (0, 0)
    levels = ramp_codes.transitions(pairs)
    for k in range(1, 8):
        assert levels[k] == pytest.approx((k - 4) * 0.05, abs=2e-3), k


@pytest.mark.parametrize("moved, offset", [(7, 0.010), (2, -0.010)])
def test_offset_moves_its_own_transition(model, tmp_path, ideal_levels, moved, offset):
    name = f"code0.threshold{moved}_mv"
    path = parameter_file(tmp_path / "parameters.txt", {name: (moved - 4) * 50 + offset * 1e3})
    levels = ramp_codes.transitions(ramp(model, path))
    for k in range(1, 8):
        shift = offset if k == moved else 0.0
        assert levels[k] - ideal_levels[k] == pytest.approx(shift, abs=2e-3), k


def test_hold_gain_error_moves_the_outer_transitions_outward(model, tmp_path, ideal_levels):
    path = parameter_file(tmp_path / "parameters.txt", {"hold_gain_error": -0.03})
    levels = ramp_codes.transitions(ramp(model, path))
    assert levels[7] == pytest.approx(0.15 / 0.97, abs=2e-3)
    assert levels[1] == pytest.approx(-0.15 / 0.97, abs=2e-3)
    assert levels[4] == pytest.approx(ideal_levels[4], abs=1e-6)


def test_pedestal_moves_every_transition_down(model, tmp_path, ideal_levels):
    path = parameter_file(tmp_path / "parameters.txt", {"hold_pedestal_mv": 5})
    levels = ramp_codes.transitions(ramp(model, path))
    for k in range(1, 8):
        assert levels[k] - ideal_levels[k] == pytest.approx(-0.005, abs=2e-3), k


def memory_file(path, high, low):
    return parameter_file(path, {"code0.after_high4_mv": high, "code0.after_low4_mv": low})


@pytest.mark.parametrize("level, expected", [(0.2, 0.003), (-0.2, -0.005)])
def test_memory_after_a_full_scale_level(model, tmp_path, level, expected):
    """Every other sample at +-200 mV, as in the block search, moves
    threshold 4 by its full shift after that level."""
    path = memory_file(tmp_path / "parameters.txt", 3, -5)
    pairs = model.run(path, "interleaved", 2 * FINE_CONVERSIONS, 0, span=RAMP_SPAN, amplitude=level)
    assert [vin for vin, _ in pairs[1::2]] == pytest.approx([level] * FINE_CONVERSIONS)
    levels = ramp_codes.transitions(pairs[0::2])
    assert levels[4] == pytest.approx(expected, abs=0.6e-3)
    assert levels[5] == pytest.approx(0.05, abs=0.6e-3)


def test_memory_fades_near_the_threshold(model, tmp_path, ideal_levels):
    """On a slow ramp the last sample lies next to the threshold, so the
    shift nearly vanishes and the comparator does not toggle."""
    path = memory_file(tmp_path / "parameters.txt", 3, -5)
    pairs = ramp(model, path, FINE_CONVERSIONS)
    assert ramp_codes.transitions(pairs)[4] == pytest.approx(0.0, abs=0.6e-3)
    codes = [code for _, code in pairs]
    assert all(after >= before for before, after in zip(codes, codes[1:]))


def test_slow_hold_leaves_a_slow_ramp(model, tmp_path):
    path = parameter_file(tmp_path / "parameters.txt", {"tau_ns": 2})
    slow = ramp_codes.transitions(ramp(model, path, FINE_CONVERSIONS))
    ideal = ramp_codes.transitions(ramp(model, IDEAL, FINE_CONVERSIONS))
    for k in range(1, 8):
        assert slow[k] == pytest.approx(ideal[k], abs=2e-3), k


@pytest.mark.parametrize("tau_ns, late", [(3.0, 0), (4.5, 7)])
def test_hold_time_constant_on_the_staircase(model, tmp_path, tau_ns, late):
    """A level arrives just after a sampling edge and is tracked for the 2.5 ns
    that CLK is high, so the next sample lies 50 mV exp(-2.5 ns / tau) behind,
    21.7 mV at 3 ns and 28.7 mV at 4.5 ns, against half an LSB."""
    path = parameter_file(tmp_path / "parameters.txt", {"tau_ns": tau_ns})
    pairs = model.run(path, "staircase", 32, 0)
    behind = [index for index, (vin, code) in enumerate(pairs) if code != ramp_codes.ideal_code(vin)]
    assert len(behind) == late
    for index in behind:
        vin, code = pairs[index]
        assert code == ramp_codes.ideal_code(vin) - 1
        assert pairs[index - 1][0] < vin


def sine_enob(model, path):
    pairs = model.run(path, "sine", SINE_SAMPLES, 0, amplitude=SINE_AMPLITUDE, cycles=SINE_CYCLES)
    return enob.enob_of_codes([code for _, code in pairs], SINE_CYCLES).enob


def test_slow_hold_loses_bits_near_nyquist(model, tmp_path):
    assert sine_enob(model, IDEAL) == pytest.approx(IDEAL_ENOB, abs=0.01)
    path = parameter_file(tmp_path / "parameters.txt", {"tau_ns": 2})
    assert sine_enob(model, path) < 2.5


def test_half_reference_halves_the_threshold_spacing(model):
    levels = ramp_codes.transitions(ramp(model, IDEAL, refp=0.9, refn=0.8))
    for k in range(1, 8):
        assert levels[k] == pytest.approx((k - 4) * 0.025, abs=2e-3), k


def test_offsets_are_kept_from_their_taps(model, tmp_path):
    """Blocks run at half the references give thresholds 25 mV apart, here with
    5 mV on threshold 7. The model keeps each offset from its tap, so the
    bench's references set the spacing and the offset stays 5 mV."""
    changes = {f"code0.threshold{k}_mv": (k - 4) * 25 for k in range(1, 8)}
    changes.update({"references_mv": 100, "code0.threshold7_mv": 80})
    path = parameter_file(tmp_path / "parameters.txt", changes)
    for refp, refn, spacing in [(0.95, 0.75, 0.05), (0.9, 0.8, 0.025)]:
        levels = ramp_codes.transitions(ramp(model, path, refp=refp, refn=refn))
        for k in range(1, 8):
            expected = (k - 4) * spacing + (0.005 if k == 7 else 0.0)
            assert levels[k] == pytest.approx(expected, abs=2e-3), (refp, k)


@pytest.mark.parametrize("case", ["missing", "unknown", "no_tau", "partial_code", "unread_value"])
def test_bad_parameter_file_fails(model, tmp_path, case):
    path = tmp_path / "parameters.txt"
    if case == "unknown":
        parameter_file(path, extra="hold_droop_mv = 1\n")
    elif case == "no_tau":
        parameter_file(path, drop=("tau_ns",))
    elif case == "partial_code":
        parameter_file(path, drop=("code0.after_low3_mv",))
    elif case == "unread_value":
        parameter_file(path, {"tau_ns": "fast"})
    with pytest.raises(ModelError):
        ramp(model, str(path))


def test_trim_code_without_parameters_fails(model):
    with pytest.raises(ModelError, match="trim code 3"):
        model.run(IDEAL, "ramp", RAMP_CONVERSIONS, 3, span=RAMP_SPAN)


def test_threshold_in_another_unit_fails(model, tmp_path):
    path = parameter_file(tmp_path / "parameters.txt", drop=("code0.threshold7_mv",),
                          extra="code0.threshold7_v = 0.15\n")
    with pytest.raises(ModelError):
        ramp(model, path)


def test_line_with_two_values_fails(model, tmp_path):
    path = parameter_file(tmp_path / "parameters.txt", {"tau_ns": "0.01 2"})
    with pytest.raises(ModelError):
        ramp(model, path)


@pytest.mark.parametrize("line", ["0.0125 01x", "0.0125 0110", "0.0125", "level 011",
                                  "0.0125 011 1", "0.0125 01"])
def test_garbled_record_line_fails(tmp_path, line):
    path = tmp_path / "record.txt"
    path.write_text(f"# ramp\n-0.0125 011\n{line}\n0.0375 100\n")
    with pytest.raises(ModelError):
        read_codes(str(path), 3)


def test_record_reads_the_most_significant_bit_first(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("# ramp\n-0.0125 011\n\n0.0375 100\n0.1 110\n")
    assert read_codes(str(path), 3) == [(-0.0125, 3), (0.0375, 4), (0.1, 6)]


def test_record_of_another_length_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("-0.0125 011\n0.0375 100\n")
    with pytest.raises(ModelError):
        read_codes(str(path), 3)
    with pytest.raises(ModelError):
        read_codes(str(tmp_path / "none.txt"), 2)


# threshold error of the sign-off convert bench

IDEAL_THRESHOLDS = {k: (k - 4) * 0.05 for k in range(1, 8)}


@pytest.mark.parametrize("differences, expected", [
    ({1: 0.002, 4: -0.005, 7: 0.003}, 0.005),
    ({1: -0.002, 4: 0.005, 7: -0.003}, 0.005),
    ({2: 0.0061, 6: -0.0039}, 0.0061),
    ({2: -0.0061, 6: 0.0039}, 0.0061),
    ({7: -0.0001}, 0.0001),
])
@pytest.mark.parametrize("reverse", [False, True])
def test_threshold_error_is_the_largest_difference(differences, expected, reverse):
    modelled = {k: value + differences.get(k, 0.0) for k, value in IDEAL_THRESHOLDS.items()}
    transistor = dict(IDEAL_THRESHOLDS)
    if reverse:
        modelled = dict(reversed(list(modelled.items())))
    assert convert.threshold_error(modelled, transistor) == pytest.approx(expected, abs=1e-12)
    assert convert.threshold_error(transistor, modelled) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("modelled, transistor", [
    ({k: 0.0 for k in range(1, 7)}, {k: 0.0 for k in range(1, 8)}),
    ({k: 0.0 for k in range(1, 8)}, {k: 0.0 for k in range(2, 8)}),
    ({k: 0.0 for k in range(1, 8)}, {k: 0.0 for k in range(0, 7)}),
    ({}, {}),
])
def test_threshold_error_of_unlike_sets_fails(modelled, transistor):
    with pytest.raises(RecordError):
        convert.threshold_error(modelled, transistor)
