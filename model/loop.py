# Ideal second-order loop

import sys
from pathlib import Path

import numpy as np

# Run as a script as well as a module
if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.sndr import sndr_db

A1 = 0.5
A2 = 0.5
B2 = 0.25

FS = 32000.0
BAND = 250.0
F_TONE = 60.0
SAMPLES = 2 ** 16

# Single-ended swing of each output for one unit of full scale
VOLTS_SINGLE_ENDED = 0.25


def simulate(x, a1=A1, a2=A2, b2=B2, v1_start=0.0, v2_start=0.0):
    """Run the loop on input x (fraction of full scale); returns y, v1, v2.

    Sample 0 holds the starting states, and y = +1 when v2 >= 0.
    """
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size < 1:
        raise ValueError("input must be a one-dimensional sequence")
    if not np.all(np.isfinite(x)):
        raise ValueError("input holds a value that is not finite")

    n = x.size
    y = np.empty(n)
    v1 = np.empty(n)
    v2 = np.empty(n)

    # set the starting states
    state1 = float(v1_start)
    state2 = float(v2_start)
    output = 1.0 if state2 >= 0 else -1.0
    v1[0], v2[0], y[0] = state1, state2, output

    # step the loop
    # Plain floats keep the per-sample loop several times faster than numpy scalars.
    inputs = x.tolist()
    for k in range(1, n):
        state1 += a1 * (inputs[k - 1] - output)
        state2 += a2 * state1 - b2 * output
        output = 1.0 if state2 >= 0 else -1.0
        v1[k], v2[k], y[k] = state1, state2, output
    return y, v1, v2


def transfer_functions(a1=A1, a2=A2, b2=B2, gain=None):
    """NTF and STF as (numerator, denominator) pairs in powers of z^-1.

    The quantizer is linearized as y = gain * v2 + e, with gain = 1/b2 unless given.
    """
    if gain is None:
        gain = 1.0 / b2

    # collect the loop polynomial
    # Y [(1 - z^-1)^2 + gain (a1 a2 + b2) z^-1 - gain b2 z^-2] = gain a1 a2 z^-1 X + (1 - z^-1)^2 E
    denominator = np.array([1.0, gain * (a1 * a2 + b2) - 2.0, 1.0 - gain * b2])
    ntf = (np.array([1.0, -2.0, 1.0]), denominator)
    stf = (np.array([0.0, gain * a1 * a2]), denominator.copy())
    return ntf, stf


def coherent_frequency(f, n=SAMPLES, fs=FS):
    """The frequency of the odd FFT bin nearest f, so the tone is coherent."""
    bin_index = 2 * int(round((f * n / fs - 1) / 2)) + 1
    return bin_index * fs / n


def coherent_sine(amplitude, n=SAMPLES, fs=FS, f_tone=F_TONE):
    """A coherent sine of the given amplitude near f_tone."""
    f = coherent_frequency(f_tone, n, fs)
    return amplitude * np.sin(2 * np.pi * f * np.arange(n) / fs)


def state_swing(amplitude, dc=False, n=SAMPLES, a1=A1, a2=A2, b2=B2):
    """Largest |v1| and |v2| (full-scale units) for a sine of this amplitude, or a DC input."""
    if dc:
        x = np.full(n, float(amplitude))
    else:
        x = coherent_sine(amplitude, n)
    _, v1, v2 = simulate(x, a1, a2, b2)
    return float(np.max(np.abs(v1))), float(np.max(np.abs(v2)))


def sqnr_sweep(amplitudes, n=SAMPLES, fs=FS, band=BAND, f_tone=F_TONE, a1=A1, a2=A2, b2=B2):
    """SQNR in dB at each sine amplitude (fraction of full scale)."""
    if n < 2 ** 16:
        raise ValueError("SQNR needs at least 2**16 samples")
    f = coherent_frequency(f_tone, n, fs)
    results = []
    for amplitude in np.atleast_1d(amplitudes):
        y, _, _ = simulate(coherent_sine(amplitude, n, fs, f_tone), a1, a2, b2)
        results.append(sndr_db(y, fs, band, f_signal=f))
    return np.array(results)


def peak_sqnr(amplitudes=None, **options):
    """Peak SQNR in dB over a sweep and the amplitude where it occurs."""
    if amplitudes is None:
        amplitudes = 10 ** (np.arange(-20.0, 0.01, 0.5) / 20)
    amplitudes = np.atleast_1d(amplitudes)
    results = sqnr_sweep(amplitudes, **options)
    best = int(np.argmax(results))
    return float(results[best]), float(amplitudes[best])


def theory_sqnr_db(amplitude, osr=FS / (2 * BAND)):
    """Linear-model SQNR of an ideal 1-bit second-order loop (levels +-1)."""
    noise = (2.0 ** 2 / 12) * np.pi ** 4 / (5 * osr ** 5)
    return float(10 * np.log10((amplitude ** 2 / 2) / noise))


def main():
    # print the coefficients and the NTF
    (ntf_num, ntf_den), (stf_num, stf_den) = transfer_functions()
    print(f"coefficients: a1 = {A1:g}, a2 = {A2:g}, b2 = {B2:g}")
    print(f"NTF with quantizer gain 1/b2 = {1 / B2:g}: "
          f"numerator {ntf_num.tolist()}, denominator {ntf_den.tolist()}")
    print(f"STF: numerator {stf_num.tolist()}, denominator {stf_den.tolist()}")
    ideal = np.allclose(ntf_den, [1, 0, 0]) and np.allclose(stf_num, [0, 1])
    print("NTF = (1 - z^-1)^2 and STF = z^-1: " + ("yes" if ideal else "NO"))

    # print the state swings
    print(f"state swing, single-ended volts ({VOLTS_SINGLE_ENDED:g} V per unit of full scale):")
    for label, amplitude, dc in (("sine 0.5 FS", 0.5, False),
                                 ("sine 0.7 FS", 0.7, False),
                                 ("DC 0.7 FS", 0.7, True)):
        swing1, swing2 = state_swing(amplitude, dc=dc)
        print(f"  {label:12s} v1 {swing1 * VOLTS_SINGLE_ENDED:.3f} V  "
              f"v2 {swing2 * VOLTS_SINGLE_ENDED:.3f} V  "
              f"({swing1:.3f} and {swing2:.3f} FS)")

    # print the SQNR
    f = coherent_frequency(F_TONE)
    print(f"SQNR: fs {FS:g} Hz, band {BAND:g} Hz, {SAMPLES} samples, tone {f:.3f} Hz")
    amplitude_3db = 10 ** (-3 / 20)
    print(f"  at -3 dBFS: {sqnr_sweep([amplitude_3db])[0]:.1f} dB "
          f"(linear theory {theory_sqnr_db(amplitude_3db):.1f} dB)")
    peak, amplitude = peak_sqnr()
    print(f"  peak: {peak:.1f} dB at {20 * np.log10(amplitude):.1f} dBFS "
          f"(amplitude {amplitude:.3f})")


if __name__ == "__main__":
    main()
