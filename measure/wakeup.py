# Wake-up measurements

import numpy as np

from measure._trace import checked_trace, value_at
from measure.bitstream import edges


def ready_time(t, rdy, threshold, t_release):
    """Time from the release to the first rising crossing of RDY after it."""
    t, rdy = checked_trace(t, rdy)

    # check RDY is low at release
    if value_at(t, rdy, t_release)[0] >= threshold:
        raise ValueError("RDY is already high at the release")

    crossings = edges(t, rdy, threshold, rising=True)
    crossings = crossings[crossings > t_release]
    if crossings.size == 0:
        raise ValueError("RDY never rises after the release")
    return float(crossings[0] - t_release)


def error_at(t, v, t_a, t_b):
    """|v(t_a) - v(t_b)|."""
    t, v = checked_trace(t, v)
    value_a, value_b = value_at(t, v, [t_a, t_b])
    return float(abs(value_a - value_b))


def relative_error_pct(t, v, t_a, t_b):
    """100 |v(t_a) - v(t_b)| / |v(t_b)|, with v(t_b) the reference."""
    t, v = checked_trace(t, v)
    value_a, value_b = value_at(t, v, [t_a, t_b])
    if value_b == 0:
        raise ValueError("reference value at t_b is zero")
    return float(100.0 * abs(value_a - value_b) / abs(value_b))
