# Settling time

import numpy as np
from scipy.optimize import brentq

from measure._trace import checked_trace, value_at
from measure.bitstream import edges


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


def settling_residual(t, v, t_start, t_end):
    """Fraction of the step still to go at t_end, from the tail between 1 % and 0.1 %.

    The tail is taken as one exponential, A exp(-x / tau), measured against the value at
    t_end as settling_time measures it. The times to the 1 % and the 0.1 % band then fix
    A and tau, and the residual is what the exponential still holds at t_end.
    """
    to_percent = settling_time(t, v, t_start, 1e-2, t_end)
    to_permille = settling_time(t, v, t_start, 1e-3, t_end)
    if not to_permille > to_percent:
        raise ValueError("the tail does not narrow from 1 % to 0.1 %, so it has no time constant")
    window = t_end - t_start

    # solve for the decay rate
    # Against the value at t_end the error is A (exp(-x rate) - exp(-window rate)), and it
    # falls by ten from the 1 % time to the 0.1 % time.
    def excess(rate):
        tail = np.exp(-window * rate)
        return (np.exp(-to_percent * rate) - tail) - 10 * (np.exp(-to_permille * rate) - tail)

    # A residual makes the tail look faster than it is, so the rate lies below twice the
    # rate of a tail with none.
    guess = np.log(10.0) / (to_permille - to_percent)
    if excess(guess * 1e-6) >= 0 or excess(guess * 2) <= 0:
        raise ValueError("the tail does not fit one exponential")
    rate = brentq(excess, guess * 1e-6, guess * 2, xtol=guess * 1e-12)

    # take what the exponential still holds at t_end
    tail = np.exp(-window * rate)
    amplitude = 1e-2 / (np.exp(-to_percent * rate) - tail)
    residual = amplitude * tail
    return float(residual / (1.0 + residual))


def floor_at_phase_ends(t, nodes, enables, threshold, t_from, before=20e-9):
    """Lowest value of any node `before` each falling edge of any enable after t_from.

    Each node is read where its pair has settled, at the end of every on phase,
    so the charge kick at the start of a phase does not count.
    """
    ends = []
    for enable in enables:
        falling = edges(t, enable, threshold, rising=False)
        ends.extend(falling[falling > t_from + before] - before)
    if not ends:
        raise ValueError("no phase ends after t_from")
    return float(min(np.min(value_at(*checked_trace(t, node), sorted(ends))) for node in nodes))


def floor_inside_phases(t, nodes, enables, threshold, t_from):
    """Lowest value of any node while any enable is high, over on phases that start after t_from.

    Unlike floor_at_phase_ends this sees the whole phase, the kick at its start included, and a
    phase still on at the end of the trace counts up to that end. Returns the level and the time
    at which it occurs.
    """
    t = checked_trace(t, t)[0]
    inside = np.zeros(t.size, dtype=bool)
    for enable in enables:
        t, enable = checked_trace(t, enable)
        rising = edges(t, enable, threshold)
        falling = edges(t, enable, threshold, rising=False)
        for start in rising[rising > t_from]:
            later = falling[falling > start]
            inside |= (t >= start) & (t <= (later[0] if later.size else t[-1]))
    if not np.any(inside):
        raise ValueError("no on phase after t_from")

    # search every node inside the phases
    lowest, when = np.inf, None
    for node in nodes:
        t, node = checked_trace(t, node)
        index = np.flatnonzero(inside)[np.argmin(node[inside])]
        if node[index] < lowest:
            lowest, when = float(node[index]), float(t[index])
    return lowest, when
