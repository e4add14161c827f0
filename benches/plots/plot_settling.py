#!/usr/bin/env python3
"""Settling of both output pairs after reset"""
import argparse
import os
import sys

import numpy as np

from plot_common import COLOURS, new_figure, save
from run_data import ROOT, bench_file, corners, fail, relative

sys.path.insert(0, os.path.join(ROOT, "benches"))
from measure.bitstream import edges  # noqa: E402
from measure.spicedata import read_wrdata  # noqa: E402
from post_settling import FIRST_CONVERSION, TOLERANCE  # noqa: E402

SCRIPT = "plot_settling"
PAIRS = {"A": ("v(ena)", "v(outap)", "v(outan)"), "B": ("v(enb)", "v(outbp)", "v(outbn)")}


def first_phase(t, enable):
    """Turn-on and end of a pair's first on phase after reset, as the settling bench reads them."""
    half = float(np.max(enable)) / 2
    on = edges(t, enable, half)
    off = edges(t, enable, half, rising=False)
    on = on[on > FIRST_CONVERSION]
    if on.size == 0:
        raise ValueError("the pair never turns on after reset")
    start = on[0]
    later = off[off > start]
    if later.size == 0:
        raise ValueError("the pair never turns off after its first phase")
    return start, later[0] - 20e-9


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="sign-off run folder, for example build/signoff/modulator")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "figures", "settling.png"))
    options = parser.parse_args()

    figure, axes = new_figure(2, 2, gridspec_kw={"width_ratios": [3, 2]})
    for number, corner in enumerate(corners()):
        path = bench_file(SCRIPT, options.run, "settling", corner, "settling.txt")
        print(f"{SCRIPT}: reading {relative(path)}", flush=True)
        try:
            data = read_wrdata(path, names=["time"] + [name for pair in PAIRS.values() for name in pair])
        except ValueError as error:
            fail(SCRIPT, str(error))
        t = data["time"]

        for row, (pair, (enable, positive, negative)) in enumerate(PAIRS.items()):
            difference = data[positive] - data[negative]

            # plot the differential output over the reset and first conversion cycles
            axes[row][0].plot(1e6 * t, 1000 * difference, color=COLOURS[number], linewidth=1,
                              label=corner)

            # plot the error against the end of the first phase, relative to the step
            try:
                start, stop = first_phase(t, data[enable])
            except ValueError as error:
                fail(SCRIPT, f"{path}: pair {pair}: {error}")
            inside = (t >= start) & (t <= stop)
            step = np.interp([start, stop], t, difference)
            error = np.abs(difference[inside] - step[1]) / abs(step[1] - step[0])
            axes[row][1].semilogy(1e6 * (t[inside] - start), 100 * np.maximum(error, 1e-5),
                                  color=COLOURS[number], linewidth=1)

    # label the panels
    for row, pair in enumerate(PAIRS):
        axes[row][0].set_ylabel(f"pair {pair} diff. (mV)")
        axes[row][1].axhline(100 * TOLERANCE, color="0.3", linestyle="--", linewidth=0.8)
        axes[row][1].set_ylabel("error (% of step)")
        axes[row][1].set_ylim(1e-3, 200)
        for column in (0, 1):
            axes[row][column].grid(True, linewidth=0.3)
    axes[1][0].set_xlabel("time (us)")
    axes[1][1].set_xlabel("time after pair turn-on (us)")
    axes[0][0].legend(fontsize=7, loc="upper left")
    figure.suptitle("Settling after reset, largest packet: opamp_core extracted, "
                    "other blocks schematic, four corners", fontsize=9)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    save(SCRIPT, figure, options.out, options.run)


if __name__ == "__main__":
    main()
