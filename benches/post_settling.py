#!/usr/bin/env python3
"""Settling of each output pair, its common mode at the end of the phase, and the summing-node floor."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure.bitstream import edges, sample
from measure.settling import floor_at_phase_ends, floor_inside_phases, settling_time
from measure.spicedata import read_wrdata

FIRST_CONVERSION = 62.5e-6
TOLERANCE = 1e-3


def pair(t, enable, positive, negative, vdda, name):
    half = float(np.max(enable)) / 2
    on = edges(t, enable, half)
    off = edges(t, enable, half, rising=False)
    start = on[on > FIRST_CONVERSION][0]
    stop = off[off > start][0] - 20e-9

    # settle the differential output to 0.1 %
    difference = positive - negative
    settle = settling_time(t, difference, start, TOLERANCE, t_end=stop)
    print(f"t_settle_{name}_us = {1e6 * settle:.4f}")
    print(f"v_final_{name}_mv = {1000 * float(sample(t, difference, [stop])[0]):.2f}")

    # common mode against vdda/2 at the end of the on phase
    common = (positive + negative) / 2 - vdda / 2
    print(f"cm_end_{name}_mv = {1000 * abs(float(sample(t, common, [stop])[0])):.2f}")


def main(folder):
    data = read_wrdata(os.path.join(folder, "settling.txt"))
    t = data["time"]
    pair(t, data["v(ena)"], data["v(outap)"], data["v(outan)"], data["v(vdda)"], "a")
    pair(t, data["v(enb)"], data["v(outbp)"], data["v(outbn)"], data["v(vdda)"], "b")

    # summing nodes at the end of every phase after reset, and their lowest kick
    half = float(np.max(data["v(ena)"])) / 2
    nodes = [data["v(sump)"], data["v(sumn)"]]
    floor = floor_at_phase_ends(t, nodes, [data["v(ena)"], data["v(enb)"]], half, FIRST_CONVERSION)
    print(f"v_sum_min_mv = {1000 * floor:.2f}")
    inside, when = floor_inside_phases(t, nodes, [data["v(ena)"], data["v(enb)"]], half, FIRST_CONVERSION)
    print(f"v_sum_inphase_min_mv = {1000 * inside:.2f}")
    print(f"t_sum_inphase_min_us = {1e6 * when:.4f}")
    after = t > FIRST_CONVERSION
    print(f"v_sum_kick_mv = {1000 * min(float(np.min(node[after])) for node in nodes):.2f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
