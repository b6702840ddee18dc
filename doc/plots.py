# Datasheet curves from a sign-off run
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "scripts"))

import ramp_codes  # noqa: E402
from model_run import read_codes  # noqa: E402
from record import read_record  # noqa: E402

SIZE = (5.0, 3.2)
DPI = 110


def save(figure, name):
    path = os.path.join(HERE, name)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots.py: wrote {path}")


def need(path):
    if not os.path.isfile(path):
        raise SystemExit(f"plots.py: no {path}")
    return path


def ramp_plot(run):
    """Codes against the slow ramp, transistors and model, tt."""
    folder = os.path.join(run, "convert", "tt")
    rows = ramp_codes.read_ramp(need(os.path.join(folder, "ramp.txt")))
    transistor = ramp_codes.samples(rows, 1.2, 42e-9)
    models = sorted(glob.glob(os.path.join(folder, "model_ramp_*.txt")))
    if not models:
        raise SystemExit(f"plots.py: no model ramp record in {folder}")
    model = read_codes(models[-1], 136)

    figure, axes = plt.subplots(figsize=SIZE)
    axes.step([v * 1e3 for v, _ in transistor], [c for _, c in transistor], where="post",
              label="transistors, extracted blocks")
    axes.step([v * 1e3 for v, _ in model], [c + 0.08 for _, c in model], where="post",
              linestyle="--", label="model (offset by 0.08 for clarity)")
    axes.set_xlabel("VINP - VINN at the sampling edge (mV)")
    axes.set_ylabel("D")
    axes.set_title("Slow ramp at 200 MS/s, tt")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="upper left")
    save(figure, "ramp_codes.png")


def spectrum_plot(run):
    """The model's spectrum near Nyquist, tt, first sample."""
    path = need(os.path.join(run, "enob", "tt_sample_1", "spectrum.txt"))
    bins, power = [], []
    with open(path) as handle:
        for line in handle:
            if line.startswith("#") or not line.strip():
                continue
            frequency, level = map(float, line.split())
            bins.append(frequency * 200.0)
            power.append(level)
    log = os.path.join(os.path.dirname(path), "command.log")
    enob = re.search(r"^enob = ([-0-9.]+)", open(need(log)).read(), re.M)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(bins[1:], power[1:], linewidth=0.6)
    axes.set_ylim(-100, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBFS)")
    title = "Model, -0.5 dBFS at 99.95 MHz, 4096 samples, tt"
    if enob:
        title += f", ENOB {float(enob.group(1)):.2f}"
    axes.set_title(title, fontsize=9)
    axes.grid(True, alpha=0.3)
    save(figure, "model_spectrum.png")


def step_plot(run):
    """Hold nodes after full-scale steps, from the model's block deck, tt."""
    path = need(os.path.join(run, "convert", "tt", "hold.txt"))
    rows = read_record(path, 8)
    window = [row for row in rows if 40e-9 <= row[0] <= 60e-9]
    times = [row[0] * 1e9 for row in window]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(times, [row[6] * 1e3 for row in window], label="source VINP - VINN", linewidth=0.8)
    axes.plot(times, [(row[7] - row[8]) * 1e3 for row in window], label="hold nodes HP - HN",
              linewidth=0.8)
    axes.plot(times, [row[2] * 200 - 300 for row in window], label="TRK (scaled)", linewidth=0.6,
              color="grey")
    axes.plot(times, [row[3] * 200 - 320 for row in window], label="AMP (scaled)", linewidth=0.6,
              color="black", linestyle=":")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("mV")
    axes.set_title("Track-and-hold, full-scale steps, tt", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="lower right")
    save(figure, "th_step.png")


def offset_plot(run):
    """Offset of comparator 7 over the mismatch samples, tt."""
    values = []
    for log in sorted(glob.glob(os.path.join(run, "offset", "tt_sample_*", "post.log"))):
        match = re.search(r"^offset_mv = ([-0-9.eE+]+)", open(log).read(), re.M)
        if not match:
            raise SystemExit(f"plots.py: no offset in {log}")
        values.append(float(match.group(1)))
    if len(values) < 2:
        raise SystemExit("plots.py: fewer than two offset samples")
    mean = sum(values) / len(values)
    sigma = (sum((v - mean) ** 2 for v in values) / (len(values) - 1)) ** 0.5
    figure, axes = plt.subplots(figsize=SIZE)
    axes.hist(values, bins=12)
    axes.axvline(mean - 3 * sigma, color="red", linestyle="--", linewidth=0.8)
    axes.axvline(mean + 3 * sigma, color="red", linestyle="--", linewidth=0.8)
    axes.set_xlabel("offset after cancellation (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"Comparator 7, {len(values)} samples, tt: mean {mean:.2f} mV, "
                   f"sigma {sigma:.2f} mV", fontsize=9)
    save(figure, "offset_histogram.png")


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: plots.py SIGNOFF_SPEC_FOLDER (for example build/signoff/flash/spec)")
    run = sys.argv[1]
    ramp_plot(run)
    spectrum_plot(run)
    step_plot(run)
    offset_plot(run)


if __name__ == "__main__":
    main()
