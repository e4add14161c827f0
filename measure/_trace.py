# Trace checks

import numpy as np


def checked_trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)

    # check shapes and values
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("time and value must be one-dimensional")
    if t.size != v.size:
        raise ValueError(f"time has {t.size} samples but the trace has {v.size}")
    if t.size < 2:
        raise ValueError("a trace needs at least 2 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("trace holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not increasing")
    return t, v


def value_at(t, v, times):
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if not np.all(np.isfinite(times)):
        raise ValueError("sample time is not finite")

    # refuse to extrapolate
    outside = (times < t[0]) | (times > t[-1])
    if np.any(outside):
        raise ValueError(
            f"sample time {times[outside][0]:.6g} s lies outside the trace "
            f"({t[0]:.6g} s to {t[-1]:.6g} s)")
    return np.interp(times, t, v)
