#!/usr/bin/env python3
"""Wake-up time, bias and common-mode errors at ready against 20 cycles later, and CMFB headroom."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure.bitstream import edges, sample
from measure.spicedata import read_wrdata
from measure.wakeup import error_at, ready_time, relative_error_pct

PERIOD = 31.25e-6
LATER = 20 * PERIOD
BEFORE_EDGE = 5e-9


def headroom_mv(data):
    """Lowest VDDA minus CMFB control level once the supplies are up, both pairs."""
    t, supply = data["time"], data["v(vdda)"]
    up = t >= t[np.argmax(supply >= 0.99 * np.max(supply))]
    controls = [data[f"v(xdut.xop.ctl{pair})"] for pair in "ab"]
    return 1000 * min(float(np.min(supply[up] - control[up])) for control in controls)


def main(folder):
    # the late release (just after an edge) runs to RDY only
    late = read_wrdata(os.path.join(folder, "wakeup_late.txt"))
    half = float(np.max(late["v(clk)"])) / 2
    release1 = edges(late["time"], late["v(pd)"], half, rising=False)[-1]
    print(f"t_ready_us = {1e6 * ready_time(late['time'], late['v(rdy)'], half, release1):.3f}")

    # errors of the early release (just before an edge) at ready
    data = read_wrdata(os.path.join(folder, "wakeup.txt"))
    t = data["time"]
    release2 = edges(t, data["v(pd)"], half, rising=False)[-1]
    ready2 = release2 + ready_time(t, data["v(rdy)"], half, release2)
    print(f"t_ready_early_us = {1e6 * (ready2 - release2):.3f}")
    if ready2 + 2 * LATER > t[-1]:
        sys.exit("wakeup: the run ends before the last reference point")

    # bias 5 ns before the ready edge, against 20 and 40 cycles later
    # The clock edge kicks the bias line for a few hundred ns, so every sample
    # is taken just before an edge.
    rising = edges(t, data["v(clk)"], half)
    edge = rising[rising < ready2][-1] - BEFORE_EDGE
    bias = -data["i(vmon)"]
    print(f"bias_error_pct = {relative_error_pct(t, bias, edge, edge + LATER):.6f}")
    print(f"bias_reference_drift_pct = {relative_error_pct(t, bias, edge + LATER, edge + 2 * LATER):.6f}")

    # pair A ends its last phase before ready at a falling edge, pair B at the ready edge
    falling = edges(t, data["v(clk)"], half, rising=False)
    end_a = falling[falling < ready2][-1] - BEFORE_EDGE
    end_b = edge
    common_a = (data["v(xdut.outap)"] + data["v(xdut.outan)"]) / 2
    common_b = (data["v(xdut.outbp)"] + data["v(xdut.outbn)"]) / 2
    print(f"cm_error_a_mv = {1000 * error_at(t, common_a, end_a, end_a + LATER):.3f}")
    print(f"cm_error_b_mv = {1000 * error_at(t, common_b, end_b, end_b + LATER):.3f}")
    vdda = float(sample(t, data["v(vdda)"], [end_b])[0])
    print(f"cm_at_ready_a_v = {float(sample(t, common_a, [end_a])[0]):.4f}")
    print(f"cm_at_ready_b_v = {float(sample(t, common_b, [end_b])[0]):.4f}")
    print(f"vdda_half_v = {vdda / 2:.4f}")

    # CMFB control nodes against VDDA once the supplies are up, both runs
    print(f"ctl_headroom_mv = {min(headroom_mv(late), headroom_mv(data)):.2f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
