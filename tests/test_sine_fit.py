# Charge fit of the sine run

import sys

import numpy as np
import pytest

from tests.conftest import ROOT

sys.path.insert(0, str(ROOT / "benches" / "model"))
from post_sine_run import A1_VREF, B2_VREF, charge_terms, fit_charge, started_on  # noqa: E402


def loop_states(cycles, leak_1, leak_2, memory_1, memory_2, polarity=1.0, seed=1):
    """States in volts of a loop with known charge equations, driven by a sine and a little noise."""
    rng = np.random.default_rng(seed)
    x = 0.3 * np.sin(2 * np.pi * np.arange(cycles) / 97.0)
    v1 = np.zeros(cycles)
    v2 = np.zeros(cycles)
    bits = np.zeros(cycles, dtype=int)
    y, previous = 1.0, -1.0
    for n in range(1, cycles):
        bits[n] = int(y > 0)
        v1[n] = (1 - leak_1) * v1[n - 1] + 0.5 * x[n] - A1_VREF * y + memory_1 * previous \
            + rng.normal(0, 20e-6)
        v2[n] = (1 - leak_2) * v2[n - 1] + 0.5 * v1[n] - B2_VREF * y + memory_2 * previous \
            + rng.normal(0, 20e-6)
        previous = y
        y = 1.0 if v2[n] >= 0 else -1.0
    return {"x": polarity * x, "v1": polarity * v1, "v2": polarity * v2, "bit": bits}


def test_fit_recovers_leaks_and_memory():
    fits = fit_charge(loop_states(600, 1.4e-3, 4.9e-3, 36e-6, -50e-6))
    assert fits["fit_leak_1"] == pytest.approx(1.4e-3, abs=2e-4)
    assert fits["fit_leak_2"] == pytest.approx(4.9e-3, abs=4e-4)
    assert fits["fit_memory_1_uv"] == pytest.approx(36.0, abs=5.0)
    assert fits["fit_memory_2_uv"] == pytest.approx(-50.0, abs=5.0)
    assert fits["fit_dac_1"] == pytest.approx(-A1_VREF, rel=1e-3)
    assert fits["decisions_matching_v2"] == 1.0


def test_memory_keeps_its_sign_against_the_dac_when_the_outputs_are_swapped():
    leaks = {"model_leak_1": 1e-3, "model_leak_2": 2e-3}
    direct = charge_terms(fit_charge(loop_states(600, 1.4e-3, 4.9e-3, 36e-6, -50e-6)), leaks)
    swapped = charge_terms(fit_charge(loop_states(600, 1.4e-3, 4.9e-3, 36e-6, -50e-6, polarity=-1.0)), leaks)
    assert direct["MEMORY_1"] == pytest.approx(36e-6, abs=5e-6)
    assert swapped["MEMORY_1"] == pytest.approx(direct["MEMORY_1"], abs=1e-9)
    assert swapped["MEMORY_2"] == pytest.approx(direct["MEMORY_2"], abs=1e-9)
    assert direct["EXTRA_LEAK_2"] == pytest.approx(1 - (1 - 4.9e-3) / (1 - 2e-3), abs=4e-4)


def test_fit_of_garbled_states_fails():
    states = loop_states(100, 1e-3, 2e-3, 0.0, 0.0)
    states["v1"][40] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        fit_charge(states)


def test_revision_comes_from_the_start_of_the_run(tmp_path):
    (tmp_path / "revision.json").write_text('{"revision": "0123456789ab", "changed": true}')
    assert started_on(str(tmp_path)) == {"revision": "0123456789ab", "changed": True}


def test_run_without_a_recorded_revision_fails(tmp_path):
    with pytest.raises(SystemExit, match="no revision recorded"):
        started_on(str(tmp_path))
