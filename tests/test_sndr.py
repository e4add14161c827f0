# SNDR tests

import numpy as np
import pytest

from measure.sndr import mean_sndr_db, short_record_sndr_db, sndr_db, tone_and_noise
from model.loop import coherent_frequency, coherent_sine, simulate

FS = 1024.0
BAND = 256.0
N = 2 ** 14


def _sine_and_noise(amplitude, snr_db, seed=1):
    f = coherent_frequency(62.5, N, FS)
    t = np.arange(N) / FS

    # noise in the band is BAND / (FS / 2) of its total power
    in_band = (amplitude ** 2 / 2) / 10 ** (snr_db / 10)
    sigma = np.sqrt(in_band * (FS / 2) / BAND)
    noise = np.random.default_rng(seed).normal(0.0, sigma, N)
    return amplitude * np.sin(2 * np.pi * f * t) + noise, f


@pytest.mark.parametrize("amplitude, snr", [(0.5, 40.0), (0.5, 60.0), (0.1, 30.0)])
def test_sine_in_white_noise(amplitude, snr):
    y, f = _sine_and_noise(amplitude, snr)
    assert sndr_db(y, FS, BAND, f_signal=f) == pytest.approx(snr, abs=0.5)
    assert sndr_db(y, FS, BAND) == pytest.approx(snr, abs=0.5)


def test_doubled_amplitude_adds_6_db():
    y, f = _sine_and_noise(0.25, 40.0)
    tone = 0.25 * np.sin(2 * np.pi * f * np.arange(N) / FS)
    assert sndr_db(y + tone, FS, BAND, f) - sndr_db(y, FS, BAND, f) == pytest.approx(6.02, abs=0.2)


def test_tone_at_the_wrong_place():
    y, f = _sine_and_noise(0.5, 40.0)
    assert sndr_db(y, FS, BAND, f_signal=f + 40.0) < -20.0


def test_tone_off_a_bin_is_still_caught():
    t = np.arange(N) / FS
    noise = np.random.default_rng(2).normal(0.0, np.sqrt(0.125e-4 * 2), N)
    y = 0.5 * np.sin(2 * np.pi * (62.5 + 0.5 * FS / N) * t) + noise
    assert sndr_db(y, FS, BAND) == pytest.approx(40.0, abs=0.5)


def test_bits_and_levels_give_the_same_answer():
    fs = 32000.0
    y, _, _ = simulate(coherent_sine(0.5, 2 ** 16, fs))
    bits = (y > 0).astype(int)
    assert sndr_db(bits, fs, 250.0) == sndr_db(y, fs, 250.0)


def test_record_too_short_fails():
    y = np.sin(np.arange(256))
    with pytest.raises(ValueError, match="too short"):
        sndr_db(y, 32000.0, 250.0)


@pytest.mark.parametrize("f_signal", [0.2, 255.9])
def test_tone_outside_the_band_fails(f_signal):
    y, _ = _sine_and_noise(0.5, 40.0)
    with pytest.raises(ValueError, match="too close"):
        sndr_db(y, FS, BAND, f_signal=f_signal)


def test_garbled_sequence_fails():
    y, f = _sine_and_noise(0.5, 40.0)
    y[100] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        sndr_db(y, FS, BAND, f_signal=f)


def test_tone_and_noise_powers():
    # a sine of amplitude 0.5 holds 0.125, and white noise s^2 puts s^2 band / (fs / 2) in the band
    y, f = _sine_and_noise(0.5, 40.0)
    signal, noise = tone_and_noise(y, FS, BAND, f)
    last = int(np.floor(BAND * N / FS))
    counted = (last - 3 - 9) / (last + 1)
    assert signal == pytest.approx(0.125, rel=0.02)
    assert noise == pytest.approx(0.125 * 1e-4 * counted, rel=0.1)


def test_mean_sndr_averages_the_noise_power():
    quiet, f = _sine_and_noise(0.5, 60.0, seed=3)
    loud, _ = _sine_and_noise(0.5, 50.0, seed=4)
    expected = 10 * np.log10(2 / (10 ** -6 + 10 ** -5))
    for records in ([quiet, loud], [loud, quiet]):
        mean, lowest, highest = mean_sndr_db(records, FS, BAND, f_signal=f)
        assert mean == pytest.approx(expected, abs=0.5)
        assert lowest == pytest.approx(50.0, abs=0.5)
        assert highest == pytest.approx(60.0, abs=0.5)


def test_mean_sndr_of_no_records_fails():
    with pytest.raises(ValueError, match="no records"):
        mean_sndr_db([], FS, BAND)


def _short_record(snr_db, seed, n=2048, fs=32000.0, band=250.0, f=93.75, amplitude=0.5):
    rng = np.random.default_rng(seed)
    sigma = np.sqrt((amplitude ** 2 / 2) / 10 ** (snr_db / 10) * (fs / 2) / band)
    phase = 2 * np.pi * f * np.arange(n) / fs + seed
    return amplitude * np.sin(phase) + rng.normal(0.0, sigma, n)


@pytest.mark.parametrize("snr", [40.0, 60.0])
def test_short_record_sine_in_white_noise(snr):
    results = [short_record_sndr_db(_short_record(snr, seed), 32000.0, 250.0, 93.75) for seed in range(20)]
    assert np.mean(results) == pytest.approx(snr, abs=0.7)
    assert np.std(results) < 2.0


def test_short_record_sees_twice_the_noise():
    quiet = _short_record(50.0, 1)
    noise = quiet - 0.5 * np.sin(2 * np.pi * 93.75 * np.arange(2048) / 32000.0 + 1)
    loud = quiet + noise
    change = short_record_sndr_db(loud, 32000.0, 250.0, 93.75) - short_record_sndr_db(quiet, 32000.0, 250.0, 93.75)
    assert change == pytest.approx(-6.02, abs=0.05)


def test_short_record_tone_at_the_wrong_place():
    assert short_record_sndr_db(_short_record(50.0, 1), 32000.0, 250.0, 171.875) < 0.0


def test_short_record_too_short_fails():
    with pytest.raises(ValueError, match="too short"):
        short_record_sndr_db(_short_record(50.0, 1, n=1024), 32000.0, 250.0, 93.75)


def test_short_record_garbled_fails():
    y = _short_record(50.0, 1)
    y[7] = np.inf
    with pytest.raises(ValueError, match="not finite"):
        short_record_sndr_db(y, 32000.0, 250.0, 93.75)
