# Input noise of the sine run's transient

import sys

import numpy as np
import pytest

from tests.conftest import ROOT

sys.path.insert(0, str(ROOT / "benches" / "model"))
from run_sine import PERIOD, STEP_AFTER_EDGE, STEP_TIME, noise_include, noise_points  # noqa: E402


def held_values(points):
    """The value that each cycle holds from its step on."""
    return np.array([value for _, value in points[2::2]])


def test_one_value_a_cycle_stepped_in_phase_1():
    points = noise_points(40e-6, 5)
    times = np.array([time for time, _ in points])
    assert len(points) == 1 + 2 * 5
    assert np.all(np.diff(times) > 0)
    steps = times[1::2]
    assert steps == pytest.approx(np.arange(1, 6) * PERIOD + STEP_AFTER_EDGE, abs=1e-15)
    assert times[2::2] - steps == pytest.approx(np.full(5, STEP_TIME), abs=1e-15)

    # each step starts from the value held before it
    values = [value for _, value in points]
    assert values[1] == 0.0
    assert values[3::2] == values[2:-1:2]


def test_values_have_the_asked_rms_and_a_fixed_seed():
    points = noise_points(40e-6, 20000)
    values = held_values(points)
    assert np.std(values) == pytest.approx(40e-6, rel=0.03)
    assert abs(np.mean(values)) < 2e-6
    assert noise_points(40e-6, 50) == noise_points(40e-6, 50)
    assert held_values(noise_points(40e-6, 50, seed=2)).tolist() != held_values(noise_points(40e-6, 50)).tolist()


def test_each_input_carries_half_of_the_difference():
    text = noise_include(40e-6, 3)
    assert "enoise in inx ip ipx -1" in text
    source_lines = text.split("pwl(")[1].splitlines()
    body = " ".join(line[1:] if line.startswith("+") else line for line in source_lines)
    numbers = [float(word) for word in body.replace(")", " ").split()]
    source = np.array(numbers[1::2])
    expected = np.array([value for _, value in noise_points(40e-6, 3)]) / 2
    assert source == pytest.approx(expected, rel=1e-6, abs=1e-12)
