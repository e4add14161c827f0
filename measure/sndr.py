# In-band SNDR of a bitstream

import numpy as np
from scipy.signal.windows import blackmanharris, dpss

# Bins each side of the tone counted as signal. A coherent tone fills 3 bins
# each side in a 4-term Blackman-Harris window, and the fourth catches a tone
# that falls between bins.
TONE_BINS = 4

# Bins from DC up to the end of the DC lobe
DC_BINS = 4

# Fewest noise bins accepted in the band
MIN_NOISE_BINS = 16


def tone_and_noise(bits_or_y, fs, band, f_signal=None):
    """In-band power of the tone and of everything else, from DC to `band` Hz.

    Both are in squared units of the sequence (a 0/1 bitstream counts as +-1), so a sine of
    amplitude A gives A^2 / 2 and white noise of variance s^2 gives s^2 band / (fs / 2), less
    the share of the DC and tone bins. The tone is the largest in-band bin unless f_signal is
    given.
    """
    y = np.asarray(bits_or_y, dtype=float)
    if y.ndim != 1:
        raise ValueError("sequence must be one-dimensional")
    if not np.all(np.isfinite(y)):
        raise ValueError("sequence holds a value that is not finite")
    if fs <= 0 or not 0 < band <= fs / 2:
        raise ValueError("band must lie between 0 and fs/2")

    # map bits to +-1
    if np.all((y == 0) | (y == 1)):
        y = 2.0 * y - 1.0

    # check the band holds enough bins
    n = y.size
    last = int(np.floor(band * n / fs))
    if last - DC_BINS + 1 - (2 * TONE_BINS + 1) < MIN_NOISE_BINS:
        raise ValueError(
            f"{n} samples resolve only {last} bins up to {band:g} Hz; "
            "the record is too short")

    # take the windowed spectrum, scaled to one-sided power
    window = blackmanharris(n, sym=False)
    power = 2 * np.abs(np.fft.rfft(y * window)) ** 2 / (n * np.sum(window ** 2))
    in_band = np.arange(DC_BINS, last + 1)

    # place the tone
    if f_signal is None:
        tone = int(in_band[np.argmax(power[in_band])])
    else:
        tone = int(round(f_signal * n / fs))
    if tone - TONE_BINS < DC_BINS or tone + TONE_BINS > last:
        raise ValueError(
            f"tone at {tone * fs / n:.6g} Hz is too close to DC or to the band edge")

    # split signal and noise
    is_tone = np.abs(in_band - tone) <= TONE_BINS
    return float(power[in_band[is_tone]].sum()), float(power[in_band[~is_tone]].sum())


def sndr_db(bits_or_y, fs, band, f_signal=None):
    """SNDR in dB from DC to `band` Hz of a 0/1 bitstream or a real sequence.

    The tone is the largest in-band bin unless f_signal is given.
    """
    signal, noise = tone_and_noise(bits_or_y, fs, band, f_signal)
    if signal == 0:
        raise ValueError("no power at the tone")
    if noise == 0:
        raise ValueError("no noise in the band, so SNDR is unbounded")
    return float(10.0 * np.log10(signal / noise))


def mean_sndr_db(records, fs, band, f_signal=None):
    """SNDR in dB of several records of one tone: mean tone power over mean noise power.

    Returns the SNDR and the lowest and highest SNDR of the single records.
    """
    if len(records) < 1:
        raise ValueError("no records given")
    powers = np.array([tone_and_noise(record, fs, band, f_signal) for record in records])
    if np.any(powers[:, 0] == 0):
        raise ValueError("no power at the tone")
    if np.any(powers[:, 1] == 0):
        raise ValueError("no noise in the band, so SNDR is unbounded")
    single = 10.0 * np.log10(powers[:, 0] / powers[:, 1])
    mean = 10.0 * np.log10(powers[:, 0].mean() / powers[:, 1].mean())
    return float(mean), float(single.min()), float(single.max())


# Slepian sequences left out at the top of the band, whose energy leaks in from outside it
SLEPIAN_GUARD = 8


def short_record_sndr_db(bits_or_y, fs, band, f_signal):
    """SNDR in dB of a record too short for a windowed FFT, from its projection on the band.

    The record is projected on the first 2NW - 8 discrete prolate spheroidal sequences of
    half-bandwidth `band` (NW = N band / fs), the sequences that stay inside the band. DC and
    the tone at f_signal are fitted by least squares within that projection, and what is
    left, scaled by the share of the band's 2NW dimensions that it spans, is the noise.
    """
    y = np.asarray(bits_or_y, dtype=float)
    if y.ndim != 1:
        raise ValueError("sequence must be one-dimensional")
    if not np.all(np.isfinite(y)):
        raise ValueError("sequence holds a value that is not finite")
    if fs <= 0 or not 0 < band <= fs / 2:
        raise ValueError("band must lie between 0 and fs/2")
    if np.all((y == 0) | (y == 1)):
        y = 2.0 * y - 1.0

    # check the band holds enough dimensions
    n = y.size
    half_bandwidth = n * band / fs
    dimensions = int(np.floor(2 * half_bandwidth)) - SLEPIAN_GUARD
    if dimensions - 3 < MIN_NOISE_BINS:
        raise ValueError(f"{n} samples span only {2 * half_bandwidth:.1f} dimensions up to {band:g} Hz; "
                         "the record is too short")
    if not 2 * fs / n <= f_signal <= band - 2 * fs / n:
        raise ValueError(f"tone at {f_signal:.6g} Hz is too close to DC or to the band edge")

    # project the record and the fitted terms on the band
    basis = dpss(n, half_bandwidth, Kmax=dimensions)
    phase = 2 * np.pi * f_signal * np.arange(n) / fs
    terms = basis @ np.stack([np.ones(n), np.cos(phase), np.sin(phase)], axis=1)
    projection = basis @ y

    # fit DC and the tone, and scale the residual to the whole band
    fit, *_ = np.linalg.lstsq(terms, projection, rcond=None)
    residual = projection - terms @ fit
    noise = float(residual @ residual) / n * (2 * half_bandwidth / (dimensions - 3))
    signal = float(fit[1] ** 2 + fit[2] ** 2) / 2
    if signal == 0:
        raise ValueError("no power at the tone")
    if noise == 0:
        raise ValueError("no noise in the band, so SNDR is unbounded")
    return float(10.0 * np.log10(signal / noise))
