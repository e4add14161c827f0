#!/usr/bin/env python3
"""Loop gain of both output pairs at every corner"""
import argparse
import os

import numpy as np

from plot_common import COLOURS, new_figure, save
from run_data import ROOT, bench_file, corners, fail, relative

SCRIPT = "plot_loop_gain"


def read_loop_gain(path):
    """Frequency, magnitude (dB) and phase (deg) from a plain wrdata file of mag and phase.

    Without wr_singlescale ngspice repeats the frequency before every vector, so
    a row holds frequency, magnitude, frequency, phase.
    """
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        fail(SCRIPT, f"{path}: cannot read ({error})")
    if rows.shape[1] != 4 or rows.shape[0] < 2:
        fail(SCRIPT, f"{path}: expected rows of frequency, magnitude, frequency, phase")
    if not np.all(np.isfinite(rows)) or not np.array_equal(rows[:, 0], rows[:, 2]):
        fail(SCRIPT, f"{path}: garbled rows (frequencies differ or a value is not finite)")
    if np.any(np.diff(rows[:, 0]) <= 0):
        fail(SCRIPT, f"{path}: frequency is not increasing")
    return rows[:, 0], rows[:, 1], rows[:, 3]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="sign-off run folder, for example build/signoff/modulator")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "figures", "loop_gain.png"))
    options = parser.parse_args()

    figure, axes = new_figure(2, 2, sharex=True)
    for number, corner in enumerate(corners()):
        for column, pair in enumerate("ab"):
            path = bench_file(SCRIPT, options.run, "loop_gain", corner, f"loop_gain_{pair}.txt")
            print(f"{SCRIPT}: reading {relative(path)}", flush=True)
            frequency, magnitude, phase = read_loop_gain(path)

            # plot magnitude and phase, and mark the margin at the crossover
            label = corner if column == 0 else None
            axes[0][column].semilogx(frequency, magnitude, color=COLOURS[number], linewidth=1,
                                     label=label)
            axes[1][column].semilogx(frequency, phase, color=COLOURS[number], linewidth=1)
            below = np.flatnonzero(magnitude < 0)
            if below.size and below[0] > 0:
                crossover = below[0]
                axes[1][column].plot(frequency[crossover], phase[crossover], "o", markersize=3,
                                     color=COLOURS[number])

    # label the panels
    for column, pair in enumerate("AB"):
        axes[0][column].set_title(f"pair {pair}", fontsize=9)
        axes[0][column].set_ylabel("magnitude (dB)")
        axes[1][column].set_ylabel("phase (deg)")
        axes[1][column].set_xlabel("frequency (Hz)")
        axes[1][column].axhline(-180, color="0.3", linestyle="--", linewidth=0.8)
        for row in (0, 1):
            axes[row][column].grid(True, which="major", linewidth=0.3)
    axes[0][0].legend(fontsize=7, loc="lower left")
    figure.suptitle("Differential loop gain with integrator loads: opamp_core extracted, "
                    "integrators schematic, four corners", fontsize=9)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    save(SCRIPT, figure, options.out, options.run)


if __name__ == "__main__":
    main()
