#!/usr/bin/env python3
"""Peak SNDR of the real-number model with the block parameters of one corner and sample.

Each amplitude is converted with several noise seeds, and the SNDR is the tone power over the
mean in-band noise of those records, because a single noisy record scatters by about a decibel.
"""
import os
import sys

import numpy as np
from scipy.signal.windows import blackmanharris

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from blocks import block_figures  # noqa: E402
from compose import report_command_cpu  # noqa: E402

from measure.sndr import mean_sndr_db  # noqa: E402
from model.loop import BAND, FS, SAMPLES, coherent_frequency, peak_sqnr  # noqa: E402
from model.params import (C_I1, C_I2, SWITCHED_1, SWITCHED_2, integrator_leak,  # noqa: E402
                          model_parameters, noise_budget, write_parameters)
from model.run_model import compile_model, run_model  # noqa: E402

# A 2 dB grid over the sweep and its top end, then 1 dB and 0.5 dB steps on either side of the best
COARSE_DBFS = np.append(np.arange(-14.0, -1.99, 2.0), -1.0)
REFINE_STEPS_DB = (1.0, 0.5)
F_TONE = 60.0
NOISE_SEEDS = (1, 2, 3, 4)


def spectrum(bits):
    """Windowed power of the bitstream in dB against a full-scale sine, up to fs/2."""
    levels = 2.0 * np.asarray(bits, dtype=float) - 1.0
    window = blackmanharris(levels.size, sym=False)
    power = np.abs(np.fft.rfft(levels * window)) ** 2 / (window.sum() / 2) ** 2
    frequency = np.fft.rfftfreq(levels.size, 1 / FS)
    return frequency, 10 * np.log10(np.maximum(power, 1e-30))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("sndr_model: SIGNOFF_DIR is not set; run this through the sign-off")
    temp_c = float(os.environ.get("SIGNOFF_TEMP", "27"))

    # simulate the blocks and set the parameters
    figures = block_figures()
    parameters = model_parameters(figures, temp_c, seed=NOISE_SEEDS[0])
    write_parameters(parameters, folder)
    budget = noise_budget(figures, temp_c)
    print(f"gain_a_db = {figures['gain_a_db']:.3f}")
    print(f"gain_b_db = {figures['gain_b_db']:.3f}")
    print(f"leak_1_ppm = {1e6 * integrator_leak(parameters['GAIN_A'], SWITCHED_1 / C_I1):.2f}")
    print(f"leak_2_ppm = {1e6 * integrator_leak(parameters['GAIN_B'], SWITCHED_2 / C_I2):.2f}")
    print(f"settle_a = {figures['settle_a']:.3e}")
    print(f"settle_b = {figures['settle_b']:.3e}")
    print(f"comparator_offset_mv = {1000 * figures['offset_v']:.3f}")
    print("noise terms below are estimates from .noise and kT/C (no periodic noise analysis)")
    print(f"noise_ktc_uv = {1e6 * budget['ktc']:.2f}")
    print(f"noise_opamp_thermal_uv = {1e6 * budget['thermal']:.2f}")
    print(f"noise_flicker_uv = {1e6 * budget['flicker']:.2f}")
    print(f"noise_inband_uv = {1e6 * budget['total']:.2f}")
    print(f"noise_1_per_cycle_uv = {1e6 * parameters['NOISE_1']:.1f}")
    print(f"noise_2_per_cycle_uv = {1e6 * parameters['NOISE_2']:.1f}")

    # compile one model for each noise seed
    try:
        images = {}
        for seed in NOISE_SEEDS:
            seed_folder = os.path.join(folder, f"seed_{seed}")
            os.makedirs(seed_folder, exist_ok=True)
            write_parameters(dict(parameters, SEED=seed), seed_folder)
            images[seed] = (compile_model(seed_folder), seed_folder)

        # sweep the amplitude of a coherent tone, every seed at each amplitude
        # SNDR rises with the amplitude up to the overload knee and falls past it, so the peak
        # of the 0.5 dB grid lies beside the best point of the coarser grids.
        frequency = coherent_frequency(F_TONE)
        sweep = {}

        def convert(amplitude_dbfs):
            amplitude = 10 ** (amplitude_dbfs / 20)
            records = [run_model(image, seed_folder, f"sine_{amplitude_dbfs:+.1f}", SAMPLES, amplitude, frequency)
                       for image, seed_folder in images.values()]
            mean, low, high = mean_sndr_db(records, FS, BAND, f_signal=frequency)
            single = [mean_sndr_db([record], FS, BAND, f_signal=frequency)[0] for record in records]
            sweep[round(float(amplitude_dbfs), 2)] = (mean, low, high, single)
            print(f"sndr_model: {amplitude_dbfs:+.1f} dBFS, {mean:.2f} dB (records {low:.2f} to {high:.2f})",
                  flush=True)

        for amplitude_dbfs in COARSE_DBFS:
            convert(amplitude_dbfs)
        for step in REFINE_STEPS_DB:
            best_dbfs = max(sweep, key=lambda a: sweep[a][0])
            for amplitude_dbfs in (best_dbfs - step, best_dbfs + step):
                if COARSE_DBFS[0] <= amplitude_dbfs <= COARSE_DBFS[-1] and round(amplitude_dbfs, 2) not in sweep:
                    convert(amplitude_dbfs)
    except (RuntimeError, ValueError) as error:
        sys.exit(f"sndr_model: {error}")
    amplitudes_dbfs = np.array(sorted(sweep))
    results = np.array([sweep[a][0] for a in amplitudes_dbfs])
    lowest = [sweep[a][1] for a in amplitudes_dbfs]
    highest = [sweep[a][2] for a in amplitudes_dbfs]
    single = np.array([sweep[a][3] for a in amplitudes_dbfs])
    best = int(np.argmax(results))

    # keep the sweep and the spectrum at the peak
    with open(os.path.join(folder, "sweep.csv"), "w") as handle:
        handle.write("amplitude_dbfs,sndr_db\n")
        handle.writelines(f"{a:.2f},{s:.4f}\n" for a, s in zip(amplitudes_dbfs, results))
    with open(os.path.join(folder, "sweep_records.csv"), "w") as handle:
        handle.write("amplitude_dbfs," + ",".join(f"seed_{seed}_db" for seed in NOISE_SEEDS) + "\n")
        handle.writelines(f"{a:.2f}," + ",".join(f"{value:.4f}" for value in row) + "\n"
                          for a, row in zip(amplitudes_dbfs, single))
    peak_folder = images[NOISE_SEEDS[0]][1]
    peak_bits = np.loadtxt(os.path.join(peak_folder, f"sine_{amplitudes_dbfs[best]:+.1f}.bits"), dtype=int)
    frequencies, power = spectrum(peak_bits)
    with open(os.path.join(folder, "spectrum.csv"), "w") as handle:
        handle.write("frequency_hz,power_dbfs\n")
        handle.writelines(f"{f:.4f},{p:.3f}\n" for f, p in zip(frequencies, power))

    # compare with the ideal loop on the whole 0.5 dB grid
    ideal, _ = peak_sqnr(10 ** (np.arange(COARSE_DBFS[0], COARSE_DBFS[-1] + 0.01, REFINE_STEPS_DB[-1]) / 20))
    print(f"ideal_peak_sqnr_db = {ideal:.2f}")
    print(f"noise_seeds = {len(NOISE_SEEDS)}")
    print(f"peak_amplitude_dbfs = {amplitudes_dbfs[best]:.1f}")
    print(f"peak_records_low_db = {lowest[best]:.2f}")
    print(f"peak_records_high_db = {highest[best]:.2f}")
    print(f"peak_single_seed_low_db = {single.max(axis=0).min():.2f}")
    print(f"peak_single_seed_high_db = {single.max(axis=0).max():.2f}")
    print(f"peak_sndr_db = {results[best]:.2f}")
    report_command_cpu()


if __name__ == "__main__":
    main()
