# Model parameters from block simulations

import json
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
FS = 32000.0
BAND = 250.0
OSR = FS / (2 * BAND)

# Capacitors of the integrators
C_S1 = 0.5e-12
C_I1 = 1.0e-12
C_S2 = 0.25e-12
C_DAC2 = 0.125e-12
C_DC2 = 0.125e-12
C_I2 = 0.5e-12
SWITCHED_1 = C_S1
SWITCHED_2 = C_S2 + C_DAC2 + C_DC2

# Split of the summing-node noise into flicker and thermal parts
THERMAL_FROM = 20e3
FLICKER_FROM = 0.5

# Order of the parameters in params.svh
SV_NAMES = ("GAIN_A", "GAIN_B", "SETTLE_A", "SETTLE_B", "NOISE_1", "NOISE_2", "OFFSET", "EXTRA_LEAK_1",
            "EXTRA_LEAK_2", "MEMORY_1", "MEMORY_2", "VREF", "SEED")

# Terms of the charge equations that no block bench gives; zero unless a whole-circuit fit sets them
CHARGE_TERMS = {"EXTRA_LEAK_1": 0.0, "EXTRA_LEAK_2": 0.0, "MEMORY_1": 0.0, "MEMORY_2": 0.0}


def ktc_variance(temp_c, switched, signal):
    """Differential kT/C noise of one cycle, referred to the integrator's input, in V^2.

    Each side samples and transfers once, so four kT/C terms add for the pair.
    """
    kelvin = temp_c + 273.15
    return 4 * BOLTZMANN * kelvin * switched / signal ** 2


def summing_node_noise(frequency, density):
    """Sampled thermal variance (V^2) and in-band flicker power (V^2) of a summing node.

    frequency and density are the .noise spectrum (Hz, V/sqrt(Hz)) of the summing
    nodes with the loop closed. The thermal part is the whole area above
    THERMAL_FROM plus its level carried down to DC, since the node is sampled at the
    end of each phase. The flicker part is the excess over that level in the band,
    with the lowest point carried down to FLICKER_FROM as 1/f.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency.ndim != 1 or frequency.size != power.size or frequency.size < 2:
        raise ValueError("the noise spectrum needs matching one-dimensional columns")
    if not np.all(np.isfinite(power)) or not np.all(np.diff(frequency) > 0):
        raise ValueError("the noise spectrum must be finite with rising frequency")
    if frequency[0] > 1.0 or frequency[-1] < 1e7:
        raise ValueError("the noise spectrum must span 1 Hz to 10 MHz")

    # integrate the thermal part
    high = frequency >= THERMAL_FROM
    white = float(np.interp(THERMAL_FROM, frequency, power))
    thermal = float(np.trapezoid(power[high], frequency[high])) + white * THERMAL_FROM

    # integrate the excess in the band
    band = frequency <= BAND
    excess = np.clip(power[band] - white, 0.0, None)
    flicker = float(np.trapezoid(excess, frequency[band]))
    flicker += float(excess[0]) * frequency[0] * np.log(frequency[0] / FLICKER_FROM)
    return thermal, flicker


def sampled_noise(ktc, thermal, flicker, gain_to_input):
    """Per-cycle noise (V rms) at an integrator's input.

    The summing-node terms reach the input through gain_to_input, the switched
    capacitance over the signal capacitance. Flicker is carried as white noise of
    the same in-band power, so its variance per cycle is OSR times that power.
    """
    return float(np.sqrt(ktc + gain_to_input ** 2 * (thermal + OSR * flicker)))


def integrator_leak(gain, switched_ratio):
    """One minus the pole of an integrator whose opamp has this DC gain."""
    return 1.0 - (1.0 + 1.0 / gain) / (1.0 + (1.0 + switched_ratio) / gain)


def model_parameters(figures, temp_c, seed=1, vref=0.5):
    """Parameters of the SystemVerilog model from the block figures of one corner and sample.

    figures holds gain_a_db, gain_b_db, settle_a, settle_b, the four summing-node
    terms thermal_a, flicker_a, thermal_b, flicker_b, and offset_v.
    """
    missing = [name for name in ("gain_a_db", "gain_b_db", "settle_a", "settle_b", "thermal_a",
                                 "flicker_a", "thermal_b", "flicker_b", "offset_v")
               if name not in figures]
    if missing:
        raise ValueError(f"block figures missing: {', '.join(missing)}")
    noise_1 = sampled_noise(ktc_variance(temp_c, SWITCHED_1, C_S1),
                            figures["thermal_a"], figures["flicker_a"], SWITCHED_1 / C_S1)
    noise_2 = sampled_noise(ktc_variance(temp_c, SWITCHED_2, C_S2),
                            figures["thermal_b"], figures["flicker_b"], SWITCHED_2 / C_S2)
    return {
        "GAIN_A": 10 ** (figures["gain_a_db"] / 20),
        "GAIN_B": 10 ** (figures["gain_b_db"] / 20),
        "SETTLE_A": figures["settle_a"],
        "SETTLE_B": figures["settle_b"],
        "NOISE_1": noise_1,
        "NOISE_2": noise_2,
        "OFFSET": figures["offset_v"],
        **CHARGE_TERMS,
        "VREF": vref,
        "SEED": int(seed),
    }


def noise_budget(figures, temp_c):
    """In-band input-referred terms in V rms: kT/C, opamp thermal, flicker and their sum."""
    ktc = np.sqrt(ktc_variance(temp_c, SWITCHED_1, C_S1) / OSR)
    thermal = np.sqrt(figures["thermal_a"] / OSR)
    flicker = np.sqrt(figures["flicker_a"])
    return {"ktc": float(ktc), "thermal": float(thermal), "flicker": float(flicker),
            "total": float(np.sqrt(ktc ** 2 + thermal ** 2 + flicker ** 2))}


def write_parameters(parameters, folder):
    """Write params.svh for the testbench and params.json beside it."""
    folder = Path(folder)
    lines = ["// Model parameters of this run, written by model/params.py"]
    for name in SV_NAMES:
        value = parameters.get(name, CHARGE_TERMS.get(name))
        if value is None:
            raise ValueError(f"parameter {name} is missing")
        if name == "SEED":
            lines.append(f"localparam integer {name} = {int(value)};")
        else:
            if not np.isfinite(value):
                raise ValueError(f"{name} is not finite")
            lines.append(f"localparam real {name} = {float(value):.9e};")
    (folder / "params.svh").write_text("\n".join(lines) + "\n")
    (folder / "params.json").write_text(json.dumps(parameters, indent=2) + "\n")
