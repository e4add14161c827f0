# Settling time

import numpy as np

from measure._trace import checked_trace, value_at


def settling_time(t, v, t_start, tolerance=1e-3, t_end=None, margin=0.1):
    """Seconds from t_start after which v stays within tolerance of its final value.

    The band is tolerance * |final - v(t_start)| around final = v(t_end). A
    settle inside the last `margin` fraction of the window counts as none.
    """
    t, v = checked_trace(t, v)
    if t_end is None:
        t_end = t[-1]
    if not t_end > t_start:
        raise ValueError("t_end must lie after t_start")
    if not 0 < tolerance < 1:
        raise ValueError("tolerance must lie between 0 and 1")

    # set the band
    start, final = value_at(t, v, [t_start, t_end])
    step = final - start
    if step == 0:
        raise ValueError("no step between t_start and t_end")
    band = tolerance * abs(step)

    # cut the window
    inside = (t > t_start) & (t < t_end)
    times = np.concatenate(([t_start], t[inside], [t_end]))
    error = np.concatenate(([start], v[inside], [final])) - final

    # find the last sample outside the band
    outside = np.flatnonzero(np.abs(error) > band)
    last = outside[-1]
    target = np.sign(error[last]) * band
    fraction = (error[last] - target) / (error[last] - error[last + 1])
    settled = times[last] + fraction * (times[last + 1] - times[last])

    # refuse a late settle
    # The final value is only trusted if the trace holds still for the last
    # part of the window, so a settle inside that part is reported as none.
    if settled > t_end - margin * (t_end - t_start):
        raise ValueError(
            f"does not settle to {tolerance:g} of the step before the last "
            f"{margin:.0%} of the window")
    return float(settled - t_start)
