#!/usr/bin/env python3
"""Wake-up of the bias and both output common modes"""
import argparse
import os
import sys

import numpy as np

from plot_common import COLOURS, new_figure, save
from run_data import ROOT, bench_file, corners, fail, relative

sys.path.insert(0, os.path.join(ROOT, "benches"))
from measure.bitstream import edges, sample  # noqa: E402
from measure.spicedata import read_wrdata  # noqa: E402
from post_wakeup import BEFORE_EDGE, LATER, PERIOD  # noqa: E402

SCRIPT = "plot_wakeup"
NAMES = ["time", "v(clk)", "v(pd)", "v(rdy)", "i(vmon)", "v(vdda)", "v(xdut.outap)",
         "v(xdut.outan)", "v(xdut.outbp)", "v(xdut.outbn)"]


def phase_ends(t, data, release, ready):
    """Ends of the on phases of each pair from the reset cycle on, 5 ns early as the bench reads them.

    The reset cycle starts one period before RDY. Pair A ends its phase at a
    falling CLK edge and pair B at a rising one.
    """
    half = float(np.max(data["v(clk)"])) / 2
    last = ready + LATER + PERIOD / 2
    falling = edges(t, data["v(clk)"], half, rising=False)
    rising = edges(t, data["v(clk)"], half)
    end_a = falling[(falling > ready - PERIOD) & (falling < last)] - BEFORE_EDGE
    end_b = rising[(rising > ready - PERIOD / 2) & (rising < last)] - BEFORE_EDGE
    return end_a, end_b


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="sign-off run folder, for example build/signoff/modulator")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "figures", "wakeup.png"))
    options = parser.parse_args()

    figure, axes = new_figure(3, 1, sharex=True)
    for number, corner in enumerate(corners()):
        path = bench_file(SCRIPT, options.run, "wakeup", corner, "wakeup.txt")
        print(f"{SCRIPT}: reading {relative(path)}", flush=True)
        try:
            data = read_wrdata(path, names=NAMES)
        except ValueError as error:
            fail(SCRIPT, str(error))
        t = data["time"]
        colour = COLOURS[number]

        # find the early release and its RDY
        half = float(np.max(data["v(clk)"])) / 2
        releases = edges(t, data["v(pd)"], half, rising=False)
        if releases.size == 0:
            fail(SCRIPT, f"{path}: PD of the early release never falls")
        release = releases[-1]
        readies = edges(t, data["v(rdy)"], half)
        readies = readies[readies > release]
        if readies.size == 0:
            fail(SCRIPT, f"{path}: RDY never rises after the early release")
        ready = readies[0]
        if ready + LATER + PERIOD > t[-1]:
            fail(SCRIPT, f"{path}: the run ends before 20 cycles after RDY")

        # plot the bias monitor from just before the release
        shown = (t > release - 2 * PERIOD) & (t < ready + LATER + PERIOD)
        axes[0][0].plot(1e6 * (t[shown] - release), 1e9 * np.abs(data["i(vmon)"][shown]),
                        color=colour, linewidth=1, label=corner)

        # plot each pair's common mode against VDDA/2 at the end of its on phases
        end_a, end_b = phase_ends(t, data, release, ready)
        pairs = [(end_a, "v(xdut.outap)", "v(xdut.outan)"),
                 (end_b, "v(xdut.outbp)", "v(xdut.outbn)")]
        for row, (ends, positive, negative) in enumerate(pairs, start=1):
            common = (sample(t, data[positive], ends) + sample(t, data[negative], ends)) / 2
            offset = common - sample(t, data["v(vdda)"], ends) / 2
            axes[row][0].plot(1e6 * (ends - release), 1000 * offset, "o-", color=colour,
                              markersize=2, linewidth=0.8)

        # mark RDY
        for row in range(3):
            axes[row][0].axvline(1e6 * (ready - release), color=colour, linestyle=":",
                                 linewidth=0.8)

    # label the panels
    axes[0][0].set_ylabel("bias (nA)")
    axes[1][0].set_ylabel("pair A CM\n- VDDA/2 (mV)")
    axes[2][0].set_ylabel("pair B CM\n- VDDA/2 (mV)")
    axes[2][0].set_xlabel("time after PD falls (us), RDY dotted")
    for row in range(3):
        axes[row][0].grid(True, linewidth=0.3)
    axes[0][0].legend(fontsize=7, loc="lower right", ncol=2)
    figure.suptitle("Wake-up, release 0.5 us before a CLK edge: opamp_core extracted, "
                    "other blocks schematic, four corners", fontsize=9)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    save(SCRIPT, figure, options.out, options.run)


if __name__ == "__main__":
    main()
