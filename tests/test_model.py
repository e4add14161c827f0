# Real-number model tests

import numpy as np
import pytest

from measure.bitstream import sinc2_mean
from measure.sndr import DC_BINS, TONE_BINS, tone_and_noise
from model.loop import BAND, FS, coherent_frequency, simulate
from model.params import (BOLTZMANN, OSR, integrator_leak, ktc_variance, model_parameters,
                          sampled_noise, summing_node_noise, write_parameters)
from model.run_model import compile_model, run_model

FREQUENCY = np.logspace(0, 8, 801)
IDEAL = {"GAIN_A": 1e12, "GAIN_B": 1e12, "SETTLE_A": 0.0, "SETTLE_B": 0.0, "NOISE_1": 0.0,
         "NOISE_2": 0.0, "OFFSET": 0.0, "EXTRA_LEAK_1": 0.0, "EXTRA_LEAK_2": 0.0, "MEMORY_1": 0.0,
         "MEMORY_2": 0.0, "VREF": 0.5, "SEED": 1}


def figures(**changes):
    values = {"gain_a_db": 60.0, "gain_b_db": 60.0, "settle_a": 0.0, "settle_b": 0.0,
              "thermal_a": 1e-8, "flicker_a": 1e-10, "thermal_b": 1e-8, "flicker_b": 1e-10,
              "offset_v": 0.0}
    values.update(changes)
    return values


def test_ktc_of_the_first_integrator():
    assert ktc_variance(27.0, 0.5e-12, 0.5e-12) == pytest.approx(4 * BOLTZMANN * 300.15 / 0.5e-12)
    assert ktc_variance(27.0, 1.0e-12, 0.5e-12) == pytest.approx(2 * ktc_variance(27.0, 0.5e-12, 0.5e-12))


def test_white_summing_node_noise_is_all_thermal():
    thermal, flicker = summing_node_noise(FREQUENCY, np.full(FREQUENCY.size, 100e-9))
    assert thermal == pytest.approx(1e-14 * 1e8, rel=1e-3)
    assert flicker == pytest.approx(0.0, abs=1e-20)


def test_flicker_in_band():
    corner = 1e3
    density = 100e-9 * np.sqrt(1 + corner / FREQUENCY)
    thermal, flicker = summing_node_noise(FREQUENCY, density)
    assert flicker == pytest.approx(1e-14 * corner * np.log(250 / 0.5), rel=0.03)
    assert thermal == pytest.approx(1e-14 * 1e8, rel=0.01)

    # a density twice as large gives four times both terms
    thermal_2, flicker_2 = summing_node_noise(FREQUENCY, 2 * density)
    assert thermal_2 == pytest.approx(4 * thermal)
    assert flicker_2 == pytest.approx(4 * flicker)


@pytest.mark.parametrize("frequency, density", [
    (FREQUENCY[100:], np.full(701, 1e-7)),
    (FREQUENCY[:700], np.full(700, 1e-7)),
    (FREQUENCY, np.full(800, 1e-7)),
    (FREQUENCY, np.where(FREQUENCY > 1e3, np.nan, 1e-7)),
    (FREQUENCY[::-1], np.full(801, 1e-7)),
])
def test_short_or_garbled_spectrum_fails(frequency, density):
    with pytest.raises(ValueError):
        summing_node_noise(frequency, density)


def test_sampled_noise_adds_the_terms():
    assert sampled_noise(4e-8, 0.0, 0.0, 1.0) == pytest.approx(2e-4)
    assert sampled_noise(0.0, 1e-8, 0.0, 2.0) == pytest.approx(2e-4)
    assert sampled_noise(0.0, 0.0, 1e-8 / OSR, 1.0) == pytest.approx(1e-4)


def test_leak_is_the_switched_ratio_over_the_gain():
    assert integrator_leak(1000.0, 0.5) == pytest.approx(0.5 / 1000, rel=2e-3)
    assert integrator_leak(1000.0, 1.0) == pytest.approx(2 * integrator_leak(1000.0, 0.5), rel=2e-3)
    assert integrator_leak(1e12, 1.0) == pytest.approx(0.0, abs=1e-11)


def test_parameters_follow_the_figures():
    parameters = model_parameters(figures(gain_a_db=40.0, offset_v=2e-3), 27.0)
    assert parameters["GAIN_A"] == pytest.approx(100.0)
    assert parameters["GAIN_B"] == pytest.approx(1000.0)
    assert parameters["OFFSET"] == pytest.approx(2e-3)
    assert parameters["NOISE_1"] > np.sqrt(1e-8 + OSR * 1e-10)


def test_missing_figure_fails():
    values = figures()
    del values["flicker_b"]
    with pytest.raises(ValueError):
        model_parameters(values, 27.0)


def test_parameter_that_is_not_finite_fails(tmp_path):
    with pytest.raises(ValueError):
        write_parameters(dict(IDEAL, GAIN_A=float("nan")), tmp_path)


@pytest.fixture(scope="module")
def ideal_model(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ideal_model")
    write_parameters(IDEAL, folder)
    return compile_model(str(folder)), str(folder)


def test_ideal_model_gives_the_bits_of_the_numpy_loop(ideal_model):
    # Levels such as 0.3 bring v2 to exactly zero in exact arithmetic, where rounding decides
    # the bit, so the levels here avoid such ties.
    image, folder = ideal_model
    for level in (0.3137, -0.5521):
        bits = run_model(image, folder, f"dc_{level}", 256, dc=level)
        reference, _, _ = simulate(np.full(257, level))
        assert np.array_equal(bits, (reference[:256] > 0).astype(int))
        assert sinc2_mean(bits) == pytest.approx(level, abs=0.01)


def test_leaky_model_loses_resolution(tmp_path):
    levels = {}
    for name, gain in (("ideal", 1e12), ("leaky", 20.0)):
        folder = tmp_path / name
        folder.mkdir()
        write_parameters(dict(IDEAL, GAIN_A=gain, GAIN_B=gain), folder)
        bits = run_model(compile_model(str(folder)), str(folder), "dc", 256, dc=0.3)
        levels[name] = abs(sinc2_mean(bits) - 0.3)
    assert levels["leaky"] > 5 * max(levels["ideal"], 1e-4)


def model_bits(folder, cycles, amplitude=0.0, frequency=0.0, dc=0.0, **changes):
    """Bits of one model run with the ideal parameters and the given changes."""
    folder.mkdir()
    write_parameters(dict(IDEAL, **changes), folder)
    return run_model(compile_model(str(folder)), str(folder), "run", cycles, amplitude, frequency, dc)


def settled_loop(level, cycles, settle_1=0.0, settle_2=0.0, leak_1=0.0, leak_2=0.0, memory_1=0.0,
                 memory_2=0.0, a1=0.5, a2=0.5, b2=0.25):
    """Bits of the loop in full-scale units, whose integrators reach only (1 - settle) of each
    new level, lose leak of their state a cycle and step by memory times the previous bit."""
    v1 = v2 = 0.0
    output, previous = 1.0, -1.0
    bits = []
    for _ in range(cycles):
        bits.append(int(output > 0))
        v1 = (1 - settle_1) * ((1 - leak_1) * v1 + a1 * (level - output) + memory_1 * previous)
        v2 = (1 - settle_2) * ((1 - leak_2) * v2 + a2 * v1 - b2 * output + memory_2 * previous)
        previous = output
        output = 1.0 if v2 >= 0 else -1.0
    return np.array(bits)


def test_injected_noise_reaches_the_band_over_root_osr(tmp_path):
    # A white input-referred noise of sigma volts puts (sigma / VREF)^2 / OSR of full scale
    # into the band, less the share of the DC and tone bins that the estimate leaves out.
    cycles = 2 ** 16
    sigma = 8e-3
    frequency = coherent_frequency(60.0, cycles)
    noisy = model_bits(tmp_path / "noisy", cycles, 0.5, frequency, NOISE_1=sigma, SEED=3)
    clean = model_bits(tmp_path / "clean", cycles, 0.5, frequency)
    _, noise_noisy = tone_and_noise(noisy, FS, BAND, frequency)
    _, noise_clean = tone_and_noise(clean, FS, BAND, frequency)
    last = int(np.floor(BAND * cycles / FS))
    counted = (last - DC_BINS + 1 - (2 * TONE_BINS + 1)) / (last + 1)
    expected = sigma / IDEAL["VREF"] / np.sqrt(OSR) * np.sqrt(counted)
    assert np.sqrt(noise_noisy - noise_clean) == pytest.approx(expected, rel=0.15)


@pytest.mark.parametrize("offset, first_bit", [(1e-3, 0), (-1e-3, 1)])
def test_offset_decides_the_first_bit(tmp_path, offset, first_bit):
    # v2 is still zero at the first decision after RDY, so the offset alone decides it
    bits = model_bits(tmp_path / "offset", 8, OFFSET=offset)
    assert bits[0] == first_bit


def test_settling_residual_scales_the_level_from_zero(tmp_path):
    level = 0.7
    bits = model_bits(tmp_path / "settle", 256, dc=level, SETTLE_A=0.01)
    ideal = model_bits(tmp_path / "ideal", 256, dc=level)
    reference = settled_loop(level, 256, settle_1=0.01)
    assert np.array_equal(bits, reference)
    shift = sinc2_mean(bits) - sinc2_mean(ideal)
    assert shift == pytest.approx(sinc2_mean(reference) - sinc2_mean(settled_loop(level, 256)), abs=1e-9)

    # a residual taken on the step alone would move the mean by a tenth of this
    assert shift < -0.005


def test_settling_residual_of_integrator_2(tmp_path):
    bits = model_bits(tmp_path / "settle", 256, dc=-0.55, SETTLE_B=0.05)
    assert np.array_equal(bits, settled_loop(-0.55, 256, settle_2=0.05))


def test_charge_terms_of_a_whole_circuit_fit(tmp_path):
    # MEMORY is in volts of the state, so it is MEMORY / VREF in full-scale units
    bits = model_bits(tmp_path / "terms", 512, dc=0.41, EXTRA_LEAK_1=0.004, EXTRA_LEAK_2=0.02,
                      MEMORY_1=2e-3, MEMORY_2=-3e-3)
    reference = settled_loop(0.41, 512, leak_1=0.004, leak_2=0.02, memory_1=2e-3 / 0.5, memory_2=-3e-3 / 0.5)
    assert np.array_equal(bits, reference)
    assert not np.array_equal(reference, settled_loop(0.41, 512, leak_1=0.004, leak_2=0.02,
                                                      memory_1=-2e-3 / 0.5, memory_2=-3e-3 / 0.5))
