#!/usr/bin/env python3
"""SNDR sweep and output spectrum of the model"""
import argparse
import csv
import math
import os

from plot_common import COLOURS, new_figure, save
from run_data import ROOT, bench_file, corners, fail, load_config, relative

from model.loop import BAND  # noqa: E402

SCRIPT = "plot_sndr"
SWEEP_HEADER = ["amplitude_dbfs", "sndr_db"]
SPECTRUM_HEADER = ["frequency_hz", "power_dbfs"]


def read_columns(path, header):
    """Two numeric columns of a CSV file whose header must be exactly `header`."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        fail(SCRIPT, f"{path}: cannot read ({error.strerror})")
    rows = [row for row in rows if row]
    if not rows or [name.strip() for name in rows[0]] != header:
        fail(SCRIPT, f"{path}: the header must be {','.join(header)}")
    columns = ([], [])
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != 2:
            fail(SCRIPT, f"{path}:{number}: {len(row)} columns, 2 expected")
        try:
            values = [float(field) for field in row]
        except ValueError:
            fail(SCRIPT, f"{path}:{number}: value is not a number")
        if not all(math.isfinite(value) for value in values):
            fail(SCRIPT, f"{path}:{number}: value is not finite")
        columns[0].append(values[0])
        columns[1].append(values[1])
    if len(columns[0]) < 2:
        fail(SCRIPT, f"{path}: {len(columns[0])} data rows, at least 2 are needed")
    return columns


def main():
    config = load_config()
    typical = next(corner["name"] for corner in config["corner"] if corner["process"] == "tt")
    limit = next(row["min"] for row in config["spec"] if row["name"] == "peak_sndr")

    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="sign-off run folder, for example build/signoff/modulator")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "figures", "sndr_model.png"))
    parser.add_argument("--corner", default=typical, help="corner of the spectrum")
    options = parser.parse_args()
    names = corners(config)
    if options.corner not in names:
        fail(SCRIPT, f"unknown corner {options.corner} (the corners are {', '.join(names)})")

    figure, axes = new_figure(1, 2)
    sweep_axes, spectrum_axes = axes[0]

    # plot the sweep at every corner
    for number, corner in enumerate(names):
        path = bench_file(SCRIPT, options.run, "sndr_model", corner, "sweep.csv")
        print(f"{SCRIPT}: reading {relative(path)}", flush=True)
        amplitude, sndr = read_columns(path, SWEEP_HEADER)
        sweep_axes.plot(amplitude, sndr, "o-", color=COLOURS[number], markersize=2, linewidth=1,
                        label=corner)
    sweep_axes.axhline(limit, color="0.3", linestyle="--", linewidth=0.8)
    sweep_axes.set_xlabel("input amplitude (dBFS)")
    sweep_axes.set_ylabel(f"SNDR in {BAND:g} Hz (dB)")
    sweep_axes.set_title("SNDR against amplitude", fontsize=9)
    sweep_axes.legend(fontsize=7, loc="upper left")

    # plot the spectrum at one corner
    path = bench_file(SCRIPT, options.run, "sndr_model", options.corner, "spectrum.csv")
    print(f"{SCRIPT}: reading {relative(path)}", flush=True)
    frequency, power = read_columns(path, SPECTRUM_HEADER)
    shown = [(f, p) for f, p in zip(frequency, power) if f > 0]
    if not shown:
        fail(SCRIPT, f"{path}: no row above 0 Hz")
    spectrum_axes.semilogx(*zip(*shown), color=COLOURS[names.index(options.corner)], linewidth=0.6)
    spectrum_axes.axvline(BAND, color="0.3", linestyle="--", linewidth=0.8)
    spectrum_axes.set_xlabel("frequency (Hz)")
    spectrum_axes.set_ylabel("power (dBFS)")
    spectrum_axes.set_title(f"spectrum at peak amplitude, {options.corner}", fontsize=9)
    for axis in (sweep_axes, spectrum_axes):
        axis.grid(True, linewidth=0.3)

    figure.suptitle("Real-number model with block parameters at each corner", fontsize=9)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    save(SCRIPT, figure, options.out, options.run)


if __name__ == "__main__":
    main()
