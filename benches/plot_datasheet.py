#!/usr/bin/env python3
import pathlib
import re
import subprocess
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from calgray import measure, model  # noqa: E402
from calgray.wrdata import read_timing  # noqa: E402

TYPICAL = "tt_27C_1v80"
DPI = 80

# Odd cycle counts in the model's 4096 samples keep every sine coherent. The
# last is the model bench's own near-Nyquist input.
MODEL_CYCLES = (31, 251, 501, 751, 1001, 1251, 1501, 1751, 1951)

# The DNL redrawn from trips.csv and the SNDR rerun from parameters.json must
# give what the bench printed, or the plot would show another run.
DNL_AGREEMENT = 0.002   # LSB, the bench prints four decimals
SNDR_AGREEMENT = 0.01   # dB


class PlotError(Exception):
    pass


def bench_folder(folder, bench):
    path = folder / "calgray" / "spec" / bench
    if not path.is_dir():
        raise PlotError(f"{path}: missing")
    return path


def runs(folder, bench, name):
    found = sorted(path.parent for path in bench_folder(folder, bench).glob(f"*/{name}"))
    if not found:
        raise PlotError(f"{bench_folder(folder, bench)}: no run holds {name}")
    return found


def printed(run, name):
    for log in ("command.log", "post.log"):
        path = run / log
        if path.is_file() and (match := re.search(rf"(?m)^{name} = (\S+)\s*$", path.read_text(errors="replace"))):
            return float(match[1])
    raise PlotError(f"{run}: no {name} printed")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# CODES

def codes_plot(folder, output):
    ramp = bench_folder(folder, "ramp") / TYPICAL
    sine = bench_folder(folder, "sine") / TYPICAL
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "plot_codes.py"), str(ramp), str(sine), str(output)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise PlotError(f"plot_codes.py: {(result.stderr or result.stdout).strip().splitlines()[-1]}")


# SPECTRUM

def spectrum_plot(folder, output):
    run = bench_folder(folder, "sine") / TYPICAL
    try:
        data = np.loadtxt(run / "codes.csv", delimiter=",", skiprows=1, ndmin=2)
        timing = read_timing(run / "timing.txt", ("period", "samples", "cycles"))
    except (OSError, ValueError) as error:
        raise PlotError(f"{run}: {error}") from None
    codes = data[:, 2]
    if codes.size != int(timing["samples"]):
        raise PlotError(f"{run}/codes.csv: {codes.size} codes, the deck wrote {timing['samples']:.0f}")
    signal_bin = int(timing["cycles"])
    try:
        sndr_db = measure.sndr(codes, signal_bin)
    except ValueError as error:
        raise PlotError(f"{run}/codes.csv: {error}") from None
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    spectrum /= spectrum[signal_bin]
    frequency = np.arange(spectrum.size) / (codes.size * timing["period"]) * 1e-6
    figure, axis = plt.subplots(figsize=(6, 2.8))
    axis.plot(frequency[1:], 10 * np.log10(np.maximum(spectrum[1:], 1e-12)), ".-", markersize=3, linewidth=0.8)
    axis.set_ylim(-80, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBc")
    axis.set_title(f"sine, {codes.size} samples at {TYPICAL}, SNDR {sndr_db:.2f} dB")
    axis.grid(alpha=0.3)
    save(figure, output)
    return frequency[signal_bin]


# DNL

def trip_points(run):
    try:
        data = np.loadtxt(run / "trips.csv", delimiter=",", skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise PlotError(f"{run}: {error}") from None
    if data.shape != (model.COMPARATORS, 3) or not np.array_equal(data[:, 0], np.arange(1, model.COMPARATORS + 1)):
        raise PlotError(f"{run}/trips.csv: not the {model.COMPARATORS} comparators in order")
    return data[:, 1], data[:, 2]


def dnl_plot(folder, output):
    figure, axis = plt.subplots(figsize=(6, 2.8))
    for run in runs(folder, "linearity", "trips.csv"):
        trips, from_ideal = trip_points(run)

        # trips.csv keeps each trip's distance from its ideal tap, which gives back the pins' mean levels
        ideal = trips - from_ideal
        lsb = (ideal[-1] - ideal[0]) / (model.COMPARATORS - 1)
        vrefn = ideal[0] - lsb
        result = measure.dnl(trips, vrefn, vrefn + 32 * lsb)
        for name, value in (("dnl_max_lsb", result.dnl_max), ("dnl_min_lsb", result.dnl_min)):
            if abs(value - printed(run, name)) > DNL_AGREEMENT:
                raise PlotError(f"{run}: DNL from trips.csv is {value:.4f}, the run printed {name} = {printed(run, name)}")
        axis.plot(np.arange(1, 31), result.dnl, ".-", markersize=4, linewidth=0.8, label=run.name.replace("_sample_", " sample "))
    axis.axhline(0.8, color="grey", linestyle="--", linewidth=0.8)
    axis.axhline(-0.8, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("code")
    axis.set_ylabel("DNL (LSB)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=6, ncol=3)
    save(figure, output)


# MODEL SNDR

def model_plot(folder, output):
    figure, axis = plt.subplots(figsize=(6, 2.8))
    for run in runs(folder, "model", "parameters.json"):
        parameters = model.Parameters.load(run / "parameters.json")
        frequency = np.array(MODEL_CYCLES) / (model.SAMPLES * parameters.period) * 1e-6
        worst = np.array([model.sndr(parameters, cycles=cycles).min() for cycles in MODEL_CYCLES])
        if abs(worst[-1] - printed(run, "sndr_db")) > SNDR_AGREEMENT:
            raise PlotError(f"{run}: the model gives {worst[-1]:.3f} dB at the bench's input, "
                            f"the run printed sndr_db = {printed(run, 'sndr_db')}")
        axis.plot(frequency, worst, "o-", markersize=3, linewidth=0.8, label=run.name)
    axis.axhline(28, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("input frequency (MHz)")
    axis.set_ylabel("SNDR, worst seed (dB)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    save(figure, output)


def draw(folder, doc, run):
    """Draws the curves into doc and returns (title, file name, caption) for each."""
    folder, doc = pathlib.Path(folder), pathlib.Path(doc)
    doc.mkdir(parents=True, exist_ok=True)
    row = doc / "comparator_row.png"
    codes_plot(folder, doc / "datasheet_codes.png")
    signal = spectrum_plot(folder, doc / "datasheet_spectrum.png")
    dnl_plot(folder, doc / "datasheet_dnl.png")
    model_plot(folder, doc / "datasheet_model_sndr.png")
    if not row.is_file():
        raise PlotError(f"{row}: missing; make doc/comparator_row.png draws it")
    return [
        ("codes of the ramp and the sine", "datasheet_codes.png",
         f"Output codes of the ramp (top) and the near-Nyquist sine (bottom) against the ideal code, ramp and sine "
         f"benches at {TYPICAL}, {run}. Drawn by benches/plot_codes.py."),
        ("spectrum of the sine", "datasheet_spectrum.png",
         f"Spectrum of the sine bench's codes at {TYPICAL} ({signal:.1f} MHz input, 128 samples, no mismatch), {run}."),
        ("DNL per code", "datasheet_dnl.png",
         f"DNL of codes 1 to 30 from the 31 trip points of each linearity run (mismatch samples at each corner), "
         f"{run}. The dashed lines are the specification's ±0.8 LSB."),
        ("model SNDR against input frequency", "datasheet_model_sndr.png",
         "Model SNDR, worst of the 16 offset seeds, of a 15.5 LSB coherent sine in 4096 samples at each input "
         f"frequency, from the model parameters of each corner's model run, {run}. The block figures were fitted "
         "at the model bench's own input, so the points at lower frequencies reuse its input capacitance and "
         "tap coupling."),
        ("drawn comparator row", "comparator_row.png",
         "The drawn comparator row, plotted from build/layout/comparator_row.gds by layout/plot_row.py "
         "(make doc/comparator_row.png). It is not redrawn from this run."),
    ]
