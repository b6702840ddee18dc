#!/usr/bin/env python3
"""Highest clean conversion rate by bisection"""

import argparse
import concurrent.futures
import glob
import os
import re
import subprocess
import sys

import ramp_codes
from record import RecordError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/studies/studies.toml"
SETTLE_LIMIT_MV = 12.0
RAMP_START = 42e-9
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


class SweepError(Exception):
    pass


def progress(text):
    print(f"rate_sweep: {text}", file=sys.stderr, flush=True)


def read_figures(log):
    """Figures printed as 'name = number' in a run log."""
    if not os.path.isfile(log):
        raise SweepError(f"no log at {log}")
    figures = {}
    with open(log) as handle:
        for line in handle:
            match = FIGURE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def run_folder(out, bench):
    """The one run folder that signoff sim wrote for a bench."""
    folders = sorted(glob.glob(os.path.join(out, "spec", bench, "*", "")))
    if len(folders) != 1:
        raise SweepError(f"{len(folders)} run folders for {bench} under {out}, expected 1")
    return folders[0]


def judge_run(out, vdd):
    """Verdict and findings of one rate from the folders of its three benches.

    The ramp and step runs are under out, the clock phases under out/phases.

    The rate is clean when the ramp has no code error and no missing code and
    the track-and-hold's full-scale step error is within the settling limit.
    """
    ramp = os.path.join(run_folder(out, "rate_ramp"), "ramp.txt")
    findings = []
    try:
        rows = ramp_codes.read_ramp(ramp)
        pairs = ramp_codes.samples(rows, vdd, RAMP_START)
    except RecordError as error:
        raise SweepError(f"ramp: {error}")
    if len(pairs) < 128:
        raise SweepError(f"ramp: {len(pairs)} samples, fewer than 128")
    errors, missing = ramp_codes.judge(pairs)
    if errors or missing:
        findings.append(f"{errors} code errors, {missing} missing codes")
        try:
            levels = ramp_codes.transitions(pairs)
            worst = max(levels, key=lambda k: abs(levels[k] - (k - 4) * 0.05))
            findings.append(f"transition {worst} at {levels[worst] * 1e3:.1f} mV")
        except RecordError as error:
            findings.append(f"transitions unreadable ({error})")

    step = read_figures(os.path.join(run_folder(out, "rate_step"), "run.log"))
    if "settle_error_mv" not in step:
        raise SweepError(f"rate_step printed no settle_error_mv in {out}")
    if step["settle_error_mv"] > SETTLE_LIMIT_MV:
        findings.append(f"step error {step['settle_error_mv']:.2f} mV")

    phases = read_figures(os.path.join(run_folder(os.path.join(out, "phases"), "rate_phases"), "run.log"))
    margins = {name: value for name, value in phases.items() if name.endswith("_margin_ns") and name != "order_margin_ns"}
    if not margins:
        raise SweepError(f"rate_phases printed no margins in {out}")
    tightest = min(margins, key=margins.get)
    findings.append(f"tightest phase {tightest} {margins[tightest]:.3f} ns")
    if "latch_input_ns" in phases:
        findings.append(f"latch input {phases['latch_input_ns']:.3f} ns")

    # every phase must come in order, and the deck prints no order margin
    # when EQN fell while the latch resolved
    in_order = phases.get("order_margin_ns", -1.0) >= 0.0
    if not in_order:
        findings.append("phase order broken")
    clean = not errors and not missing and step["settle_error_mv"] <= SETTLE_LIMIT_MV and in_order
    return clean, findings


def bisect(clean_at, low, high, resolution):
    """Highest rate that converts cleanly, from a low rate that should and a high one.

    Returns (highest clean rate, lowest failing rate); the first is None when
    the low rate fails too, and the second None when the high rate is clean.
    """
    if high <= low or resolution <= 0:
        raise SweepError(f"no range to search from {low} to {high} by {resolution}")
    if not clean_at(low):
        return None, low
    if clean_at(high):
        return high, None
    while high - low > resolution:
        middle = (low + high) / 2
        if clean_at(middle):
            low = middle
        else:
            high = middle
    return low, high


def evaluate(corner, code, rate, arguments):
    """Run the three rate benches at one corner, code and rate; return the verdict.

    The clock generator's phases do not depend on the trim code, so they run
    on their own, with the period alone.
    """
    period = f"{1e3 / rate:.4f}n"
    out = os.path.join(arguments.out, f"{corner}_code{code}_{rate:g}")
    runs = ((["rate_ramp", "rate_step"], ["--at", f"period={period}", "--at", f"trim_code={code}"], out),
            (["rate_phases"], ["--at", f"period={period}"], os.path.join(out, "phases")))
    progress(f"{corner}, code {code}: {rate:g} MS/s")
    log = []
    for benches, settings, folder in runs:
        command = [arguments.signoff, "sim", CONFIG] + benches + ["--corner", corner] + settings + \
                  ["-j", str(arguments.jobs), "--out", folder]
        if arguments.schematic:
            command.append("--schematic")
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        log.append(" ".join(command) + "\n" + result.stdout + result.stderr)
    os.makedirs(out, exist_ok=True)
    with open(os.path.join(out, "sim.log"), "w") as handle:
        handle.write("\n".join(log))
    clean, findings = judge_run(out, arguments.vdd[corner])
    progress(f"{corner}, code {code}: {rate:g} MS/s {'clean' if clean else 'fails'}: {'; '.join(findings)}")
    return clean, findings


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", default="tt,ss_hot")
    parser.add_argument("--codes", default="0,7")
    parser.add_argument("--low", type=float, default=300.0, help="MS/s")
    parser.add_argument("--high", type=float, default=600.0, help="MS/s")
    parser.add_argument("--floor", type=float, default=200.0, help="MS/s searched down to when --low fails")
    parser.add_argument("--resolution", type=float, default=25.0, help="MS/s")
    parser.add_argument("--out", default="build/rate-sweep")
    parser.add_argument("--schematic", action="store_true")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--jobs", type=int, default=2, help="cores for each corner and code")
    arguments = parser.parse_args()
    corners = arguments.corners.split(",")
    codes = [int(code) for code in arguments.codes.split(",")]
    arguments.vdd = {"tt": 1.2, "ss_hot": 1.08, "ss_cold": 1.08, "ff_cold": 1.32}
    unknown = [corner for corner in corners if corner not in arguments.vdd]
    if unknown:
        print(f"rate_sweep: no supply known for {', '.join(unknown)}", file=sys.stderr)
        return 2

    def search(corner, code):
        notes = {}

        # a rate already run is not run again
        def clean_at(rate):
            if rate not in notes:
                notes[rate] = evaluate(corner, code, rate, arguments)
            return notes[rate][0]

        best, failing = bisect(clean_at, arguments.low, arguments.high, arguments.resolution)
        if best is None:
            best, failing = bisect(clean_at, arguments.floor, arguments.low, arguments.resolution)
        return best, failing, notes

    # each corner and code bisects on its own, side by side
    jobs = [(corner, code) for corner in corners for code in codes]
    failed = False
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {pool.submit(search, corner, code): (corner, code) for corner, code in jobs}
        results = {}
        for future in concurrent.futures.as_completed(futures):
            corner, code = futures[future]
            try:
                results[(corner, code)] = future.result()
            except SweepError as error:
                print(f"rate_sweep: {corner}, code {code}: {error}", file=sys.stderr)
                failed = True
    if failed:
        return 2

    # one line each, then what fails first
    for corner, code in jobs:
        best, failing, notes = results[(corner, code)]
        best_text = "none" if best is None else f"{best:g}"
        failing_text = "none" if failing is None else f"{failing:g}"
        print(f"{corner} code {code}: highest clean rate {best_text} MS/s, lowest failing {failing_text} MS/s")
        for rate in sorted(notes):
            clean, findings = notes[rate]
            print(f"  {rate:g} MS/s {'clean' if clean else 'fails'}: {'; '.join(findings)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
