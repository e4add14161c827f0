# Bitstream and edge measurements

import numpy as np

from measure._trace import checked_trace, value_at


def edges(t, v, threshold, rising=True):
    """Times where v crosses threshold, rising or falling, by linear interpolation."""
    t, v = checked_trace(t, v)

    # find the crossing intervals
    before, after = v[:-1], v[1:]
    if rising:
        index = np.flatnonzero((before < threshold) & (after >= threshold))
    else:
        index = np.flatnonzero((before > threshold) & (after <= threshold))

    # interpolate inside each interval
    fraction = (threshold - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def sample(t, v, times):
    """Values of v at the given times, interpolated; every time must lie inside t."""
    t, v = checked_trace(t, v)
    return value_at(t, v, times)


def bits_from(t, dout, clk, threshold):
    """Bits (0 or 1) of DOUT taken at every falling CLK edge."""
    t, dout = checked_trace(t, dout)
    t, clk = checked_trace(t, clk)

    # sample mid-cycle
    # DOUT changes just after the rising CLK edge, so the falling edge is the
    # stable point of each cycle.
    times = edges(t, clk, threshold, rising=False)
    if times.size == 0:
        raise ValueError("CLK has no falling edge")
    return (value_at(t, dout, times) > threshold).astype(int)


def sinc2_mean(bits):
    """Triangular (sinc^2) mean of M bits as a fraction of full scale (bit 1 is +1)."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < 4:
        raise ValueError("sinc2 mean needs at least 4 bits")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be 0 or 1")

    # build the triangular weights
    half = bits.size // 2
    weights = np.convolve(np.ones(half), np.ones(half))
    weights /= weights.sum()

    # map to +-1 and weight the latest bits
    levels = 2.0 * bits[-weights.size:] - 1.0
    return float(np.dot(weights, levels))


def largest_step(t, v, times, before, after):
    """Largest |v(time + after) - v(time - before)| over times, and the time it occurs."""
    t, v = checked_trace(t, v)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if times.size == 0:
        raise ValueError("no times given")
    if before < 0 or after < 0:
        raise ValueError("before and after must not be negative")

    steps = np.abs(value_at(t, v, times + after) - value_at(t, v, times - before))
    worst = int(np.argmax(steps))
    return float(steps[worst]), float(times[worst])
