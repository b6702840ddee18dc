#!/usr/bin/env python3
"""Model parameters from the block simulations"""

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

from record import RecordError, crossings, read_record, value_at

PERIOD = 5e-9
FIRST_PERIOD = 3
CONVERSIONS = 24
PASS_LENGTH = 12
# the level before each trial of the first two searches, V
MEMORY_LEVEL = 0.2
SLICES = 7

# columns after time of the two records
SLICE_SIGNALS = (["clk", "trk", "latch_enable", "cko", "vddd"]
                 + [f"diff{k}" for k in range(1, 8)] + [f"t{k}" for k in range(1, 8)]
                 + [name for k in range(1, 8) for name in (f"lp{k}", f"ln{k}")])
HOLD_SIGNALS = ["clk", "trk", "amp", "cko", "vddd", "step", "hp", "hn"]
HOLD_FIRST_PERIOD = 6
HOLD_CONVERSIONS = 8


class Blocks:
    """A record of the model's block decks, read conversion by conversion."""

    def __init__(self, rows, signals, first_period=FIRST_PERIOD):
        self.rows = rows
        self.column = {name: index + 1 for index, name in enumerate(signals)}
        self.first_period = first_period
        self.vdd = self.at("vddd", rows[-1][0])
        self.half = self.vdd / 2
        self.edge_cache = {}

    def at(self, name, time):
        return value_at(self.rows, self.column[name], time)

    def edges(self, name, rising, after=0.0):
        if (name, rising) not in self.edge_cache:
            self.edge_cache[name, rising] = crossings(self.rows, self.column[name], self.half, rising)
        return [t for t in self.edge_cache[name, rising] if t > after]

    def period_start(self, conversion):
        return (self.first_period + conversion) * PERIOD

    def first_edge(self, name, rising, start, end):
        found = [t for t in self.edges(name, rising) if start < t < end]
        if not found:
            raise RecordError(f"no {'rising' if rising else 'falling'} {name} edge "
                              f"between {start:g} and {end:g} s")
        return found[0]

    def sample_edge(self, conversion):
        start = self.period_start(conversion)
        return self.first_edge("trk", False, start + PERIOD / 4, start + PERIOD)

    def decision(self, slice_number, conversion):
        # read from the capture stage where the search read it, after CKO
        # has risen and before the next decision
        time = self.period_start(conversion + 1) + 2.3e-9
        value = self.at(f"t{slice_number}", time)
        if 0.2 * self.vdd < value < 0.8 * self.vdd:
            raise RecordError(f"t{slice_number} at {value:.3f} V is no logic level at {time:g} s")
        return 1 if value > self.half else 0

    def trial_level(self, slice_number, conversion):
        return self.at(f"diff{slice_number}", self.sample_edge(conversion))


def search_threshold(trials):
    """Midway between the highest level decided 0 and the lowest decided 1."""
    below = [level for level, decision in trials if decision == 0]
    above = [level for level, decision in trials if decision == 1]
    if not below or not above:
        raise RecordError("the search never crossed the threshold")
    highest_below, lowest_above = max(below), min(above)
    if highest_below >= lowest_above:
        raise RecordError(f"decisions disagree: 0 at {highest_below*1e3:.2f} mV, "
                          f"1 at {lowest_above*1e3:.2f} mV")
    return (highest_below + lowest_above) / 2


def fit_line(points):
    """Least squares y = a + b x."""
    count = len(points)
    if count < 2:
        raise RecordError(f"{count} points to fit a line")
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread == 0:
        raise RecordError("no spread to fit")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    return mean_y - slope * mean_x, slope


def thresholds_and_memory(blocks):
    """Each slice's threshold, and its shift after a high and after a low level.

    The two searches are preceded by +MEMORY_LEVEL and -MEMORY_LEVEL. The
    threshold is taken midway between them, where a slow ramp finds it.
    """
    thresholds, after_high, after_low, passes = [], [], [], []
    for k in range(1, SLICES + 1):
        found = []
        for pass_start in (0, PASS_LENGTH):
            trials = [(blocks.trial_level(k, c), blocks.decision(k, c))
                      for c in range(pass_start + 1, pass_start + PASS_LENGTH, 2)]
            found.append(search_threshold(trials))
        high, low = found
        threshold = (high + low) / 2
        thresholds.append(threshold)
        after_high.append(high - threshold)
        after_low.append(low - threshold)
        passes.append(found)
    return thresholds, after_high, after_low, passes


def track_and_hold(hold):
    """Tracking time constant, then the hold error at the latch edge."""
    # fit the exponential tail of each full step from 0.8 of the step down to
    # 2 mV of error, before AMP closes and the comparator gates take their charge
    constants, track_times = [], []
    for conversion in range(1, HOLD_CONVERSIONS):
        edge = hold.sample_edge(conversion)
        start = hold.period_start(conversion)
        rise = hold.first_edge("trk", True, start, edge)
        track_times.append(edge - rise)
        target = hold.at("step", edge)
        before = hold.at("step", edge - PERIOD)
        if abs(before - target) < 0.3:
            continue
        amplify = hold.first_edge("amp", True, rise, edge)
        tail = []
        for row in hold.rows:
            if rise < row[0] < amplify:
                error = abs(row[hold.column["hp"]] - row[hold.column["hn"]] - target)
                if 2e-3 < error < 0.8 * abs(before - target):
                    tail.append((row[0], math.log(error)))
        if len(tail) < 3:
            raise RecordError(f"too few points on the settling tail before {edge:g} s")
        _, slope = fit_line(tail)
        if slope >= 0:
            raise RecordError(f"the hold nodes do not settle before {edge:g} s")
        constants.append(-1 / slope)
    if not constants:
        raise RecordError("no full step to time the track-and-hold")
    tau = sum(constants) / len(constants)
    track = sum(track_times) / len(track_times)

    # track the levels as the model does, each period from the last, and fit
    # held = (1 + gain error) x tracked + pedestal at each latch edge
    residue = math.exp(-track / tau)
    tracked = hold.at("step", hold.sample_edge(0))
    points = []
    for conversion in range(1, HOLD_CONVERSIONS):
        edge = hold.sample_edge(conversion)
        start = hold.period_start(conversion)
        target = hold.at("step", edge)
        tracked = target + (tracked - target) * residue
        # CKO falls one delay gate after LE rises, once the comparators'
        # gates have taken their charge, while the hold nodes still hold
        enable = hold.first_edge("cko", False, edge, edge + PERIOD / 2)
        held = hold.at("hp", enable) - hold.at("hn", enable)
        points.append((tracked, held - tracked))
    pedestal, gain_error = fit_line(points)
    return {"gain_error": gain_error, "pedestal": pedestal, "residue": residue, "tau": tau}


def resolve_times(blocks, passes):
    """Latch edge to full level against overdrive, pooled over the slices."""
    points = []
    for k in range(1, SLICES + 1):
        for pass_index, pass_start in enumerate((0, PASS_LENGTH)):
            threshold = passes[k - 1][pass_index]
            for conversion in range(pass_start + 1, pass_start + PASS_LENGTH, 2):
                overdrive = abs(blocks.trial_level(k, conversion) - threshold)
                if not 1e-3 <= overdrive <= 40e-3:
                    continue
                start = blocks.period_start(conversion)
                enable = blocks.first_edge("latch_enable", True, start + PERIOD / 2,
                                           start + PERIOD)
                end = blocks.first_edge("latch_enable", False, enable, enable + PERIOD)
                full = resolved_at(blocks, k, enable, end)
                if full is not None:
                    points.append((math.log(overdrive), full - enable))
    if len(points) < 6:
        raise RecordError(f"only {len(points)} trials to time the latch")
    intercept, slope = fit_line(points)
    regeneration = -slope
    if regeneration <= 0:
        raise RecordError(f"resolve time does not fall with overdrive (slope {slope:g})")
    return {"resolve5": intercept + slope * math.log(5e-3), "regeneration": regeneration,
            "trials": len(points)}


def resolved_at(blocks, k, start, end):
    """First time the latch nodes stand 0.9 of the supply apart."""
    level = 0.9 * blocks.vdd
    rows = blocks.rows
    p, n = blocks.column[f"lp{k}"], blocks.column[f"ln{k}"]
    previous = None
    for row in rows:
        if row[0] < start:
            continue
        if row[0] > end:
            return None
        apart = abs(row[p] - row[n])
        if apart >= level:
            if previous is None:
                return row[0]
            t0, a0 = previous
            return t0 + (level - a0) / (apart - a0) * (row[0] - t0)
        previous = (row[0], apart)
    return None


def clock_delays(blocks):
    """CLK fall to LE rise and CLK rise to CKO rise, averaged."""
    latch, register = [], []
    for conversion in range(CONVERSIONS - 1):
        start = blocks.period_start(conversion)
        clock_fall = blocks.first_edge("clk", False, start, start + PERIOD)
        latch.append(blocks.first_edge("latch_enable", True, clock_fall, start + PERIOD) - clock_fall)
        next_rise = blocks.first_edge("clk", True, start + PERIOD / 2, start + 1.5 * PERIOD)
        # CKO follows LE's fall by a delay gate, and at a slow corner it rises
        # after CLK has fallen again, so its edge is sought over a whole period
        register.append(blocks.first_edge("cko", True, next_rise, next_rise + PERIOD) - next_rise)
    return sum(latch) / len(latch), sum(register) / len(register)


def slice_parameters(slices_path, code):
    """Parameter lines of one trim code and the clock delays, from the slice deck."""
    slices = Blocks(read_record(slices_path, len(SLICE_SIGNALS)), SLICE_SIGNALS)
    thresholds, after_high, after_low, passes = thresholds_and_memory(slices)
    latch = resolve_times(slices, passes)
    latch_delay, cko_delay = clock_delays(slices)
    values = {
        "latch_delay_ns": latch_delay * 1e9,
        "cko_delay_ns": cko_delay * 1e9,
        "memory_level_mv": MEMORY_LEVEL * 1e3,
    }
    for k in range(1, SLICES + 1):
        values[f"code{code}.threshold{k}_mv"] = thresholds[k - 1] * 1e3
    for k in range(1, SLICES + 1):
        values[f"code{code}.after_high{k}_mv"] = after_high[k - 1] * 1e3
    for k in range(1, SLICES + 1):
        values[f"code{code}.after_low{k}_mv"] = after_low[k - 1] * 1e3
    values[f"code{code}.resolve_ns"] = latch["resolve5"] * 1e9
    values[f"code{code}.regeneration_ns"] = latch["regeneration"] * 1e9
    return values, {"timed_trials": latch["trials"]}


def hold_parameters(hold_path, references):
    """Track-and-hold and reference lines, from the hold deck; references in V."""
    hold = Blocks(read_record(hold_path, len(HOLD_SIGNALS)), HOLD_SIGNALS, HOLD_FIRST_PERIOD)
    track = track_and_hold(hold)
    values = {
        "references_mv": references * 1e3,
        "tau_ns": track["tau"] * 1e9,
        "hold_gain_error": track["gain_error"],
        "hold_pedestal_mv": track["pedestal"] * 1e3,
    }
    return values, {"step_residue": track["residue"]}


def parameters(slices_path, hold_path, code, references):
    """Every parameter line for one trim code."""
    values, notes = hold_parameters(hold_path, references)
    code_values, code_notes = slice_parameters(slices_path, code)
    return {**values, **code_values}, {**notes, **code_notes}


class ModelParameters:
    """One parameter file for a run, filled code by code from the block decks.

    The track-and-hold and clock lines are written once, from the first code
    simulated, because the trim moves only the comparators.
    """

    def __init__(self, run):
        self.run = run
        self.path = os.path.join(run.folder, "model_params.txt")
        self.codes = []
        with open(self.path, "w") as handle:
            handle.write(f"# converter model at corner {run.corner or 'of the run'}, "
                         f"sample {run.seed or 'nominal'}, written by scripts/model_blocks.py "
                         "from benches/model_slices.inc and model_hold.inc\n")

    def for_code(self, code):
        if code not in self.codes:
            values, notes = self.simulate(code, first=not self.codes)
            with open(self.path, "a") as handle:
                handle.write(f"# trim code {code}: "
                             + ", ".join(f"{key} {value:.4g}" for key, value in notes.items()) + "\n")
                for key, value in values.items():
                    handle.write(f"{key} = {value:.6g}\n")
            self.codes.append(code)
        return self.path

    def simulate(self, code, first):
        """Run the slice deck at one trim code, and the hold deck beside it with the first.

        The two decks are independent ngspice runs of one thread each, so with
        the first code they run at the same time.
        """
        def slice_deck():
            return self.run.simulate(f"model_slices_code{code}",
                                     f"model_slices: seven comparator thresholds, trim code {code}",
                                     "benches/model_slices.inc", {"trim_code": code},
                                     output="slices.txt")

        def hold_deck():
            return self.run.simulate(f"model_hold_code{code}",
                                     f"model_hold: track-and-hold steps in the converter, trim code {code}",
                                     "benches/model_hold.inc", {"trim_code": code}, output="hold.txt")

        if not first:
            values, notes = slice_parameters(slice_deck(), code)
            return {key: value for key, value in values.items() if key.startswith("code")}, notes
        with ThreadPoolExecutor(max_workers=2) as pool:
            slices_job = pool.submit(slice_deck)
            hold_job = pool.submit(hold_deck)
            slices, hold = slices_job.result(), hold_job.result()
        values, notes = slice_parameters(slices, code)
        references = (float(os.environ.get("SIGNOFF_VREFP", "nan"))
                      - float(os.environ.get("SIGNOFF_VREFN", "nan")))
        if not references > 0:
            raise RecordError("SIGNOFF_VREFP and SIGNOFF_VREFN must give the references")
        hold_values, hold_notes = hold_parameters(hold, references)
        return {**hold_values, **values}, {**hold_notes, **notes}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("slices", help="slices.txt written by benches/model_slices.inc")
    parser.add_argument("hold", help="hold.txt written by benches/model_hold.inc")
    parser.add_argument("--code", type=int, default=0)
    parser.add_argument("--references", type=float, default=0.2, help="REFP - REFN of the run, V")
    arguments = parser.parse_args()
    try:
        values, notes = parameters(arguments.slices, arguments.hold, arguments.code, arguments.references)
    except RecordError as error:
        print(f"model_blocks: {error}", file=sys.stderr)
        return 2
    for key, value in values.items():
        print(f"{key} = {value:.6g}")
    for key, value in notes.items():
        print(f"# {key} {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
