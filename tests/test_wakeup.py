# Wake-up measurement tests

import numpy as np
import pytest

from measure.wakeup import error_at, ready_time, relative_error_pct

T_RELEASE = 10e-6


def _rdy(rise_at, glitch=None):
    t = np.arange(0.0, 100e-6, 10e-9)
    rdy = np.clip((t - rise_at) / 100e-9, 0.0, 1.0) * 1.2
    if glitch is not None:
        rdy = np.where((t >= glitch[0]) & (t < glitch[1]), 1.2, rdy)
    return t, rdy


def test_ready_time_of_a_known_crossing():
    t, rdy = _rdy(50e-6)
    assert ready_time(t, rdy, 0.6, T_RELEASE) == pytest.approx(40.05e-6, abs=1e-12)


def test_ready_time_ignores_a_pulse_before_release():
    t, rdy = _rdy(50e-6, glitch=(2e-6, 5e-6))
    assert ready_time(t, rdy, 0.6, T_RELEASE) == pytest.approx(40.05e-6, abs=1e-12)


def test_ready_high_at_release_fails():
    t, rdy = _rdy(5e-6)
    with pytest.raises(ValueError, match="already high"):
        ready_time(t, rdy, 0.6, T_RELEASE)


def test_ready_that_never_rises_fails():
    t = np.arange(0.0, 100e-6, 10e-9)
    with pytest.raises(ValueError, match="never rises"):
        ready_time(t, np.zeros(t.size), 0.6, T_RELEASE)


def _settling_bias():
    t = np.linspace(0.0, 100e-6, 1001)
    v = np.where(t < 40e-6, 1.02, 1.0)
    return t, v


def test_error_at_in_both_orders():
    t, v = _settling_bias()
    assert error_at(t, v, 20e-6, 90e-6) == pytest.approx(0.02)
    assert error_at(t, v, 90e-6, 20e-6) == pytest.approx(0.02)


def test_relative_error_uses_t_b_as_reference():
    t, v = _settling_bias()
    assert relative_error_pct(t, v, 20e-6, 90e-6) == pytest.approx(2.0)
    assert relative_error_pct(t, v, 90e-6, 20e-6) == pytest.approx(2.0 / 1.02)


def test_relative_error_against_zero_fails():
    t = np.linspace(0.0, 1.0, 11)
    with pytest.raises(ValueError, match="zero"):
        relative_error_pct(t, np.where(t < 0.5, 1.0, 0.0), 0.1, 0.9)


def test_error_outside_the_trace_fails():
    t, v = _settling_bias()
    with pytest.raises(ValueError, match="outside"):
        error_at(t, v, 20e-6, 120e-6)
