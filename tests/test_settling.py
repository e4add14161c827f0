# Settling time tests

import numpy as np
import pytest
from scipy.optimize import brentq

from measure.settling import floor_at_phase_ends, floor_inside_phases, settling_residual, settling_time

TAU = 1e-6


def test_first_order_rise():
    t = np.arange(0.0, 20 * TAU, 1e-9)
    v = 1.0 - np.exp(-t / TAU)
    assert settling_time(t, v, 0.0) == pytest.approx(np.log(1000) * TAU, rel=1e-3)
    assert settling_time(t, v, 0.0, tolerance=1e-2) == pytest.approx(np.log(100) * TAU, rel=1e-3)


def test_first_order_fall_after_a_delay():
    t_start = 3e-6
    t = np.arange(0.0, 25 * TAU, 1e-9)
    v = np.where(t < t_start, 3.0, 2.0 + np.exp(-(t - t_start) / TAU))
    assert settling_time(t, v, t_start) == pytest.approx(np.log(1000) * TAU, rel=1e-3)


def test_ringing_step():
    period = TAU / 5
    t = np.arange(0.0, 20 * TAU, 5e-9)
    v = 1.0 - np.exp(-t / TAU) * np.cos(2 * np.pi * t / period)

    # last time the analytic error touches the band
    def excess(time):
        return abs(np.exp(-time / TAU) * np.cos(2 * np.pi * time / period)) - 1e-3
    dense = np.linspace(5 * TAU, 8 * TAU, 300001)
    last = np.flatnonzero(np.array([excess(time) for time in dense[::100]]) > 0)[-1] * 100
    while excess(dense[last + 1]) > 0:
        last += 1
    expected = brentq(excess, dense[last], dense[last + 1])

    settled = settling_time(t, v, 0.0)
    assert settled == pytest.approx(expected, abs=0.01 * TAU)
    assert np.log(1000) * TAU - period / 2 < settled <= np.log(1000) * TAU


def test_settling_instant_is_interpolated():
    # band is 1e-3; the error goes from -0.01 to -0.0005 between 2 s and 3 s
    t = np.arange(21.0)
    v = np.ones(21)
    v[:4] = [0.0, 0.5, 0.99, 0.9995]
    assert settling_time(t, v, 0.0) == pytest.approx(2.0 + 0.009 / 0.0095)


def test_window_end_sets_the_final_value():
    # a second step after t_end must not move the answer
    t = np.arange(0.0, 30 * TAU, 1e-9)
    v = 1.0 - np.exp(-t / TAU) + np.where(t > 25 * TAU, 0.5, 0.0)
    assert settling_time(t, v, 0.0, t_end=20 * TAU) == pytest.approx(np.log(1000) * TAU, rel=1e-3)


def test_undamped_ringing_never_settles():
    t = np.arange(0.0, 20 * TAU, 5e-9)
    v = 1.0 + 0.1 * np.sin(2 * np.pi * t / TAU)
    v[0] = 0.0
    with pytest.raises(ValueError, match="does not settle"):
        settling_time(t, v, 0.0)


def test_ramp_never_settles():
    t = np.linspace(0.0, 1.0, 1001)
    with pytest.raises(ValueError, match="does not settle"):
        settling_time(t, t, 0.0)


def test_no_step_fails():
    t = np.linspace(0.0, 1.0, 11)
    with pytest.raises(ValueError, match="no step"):
        settling_time(t, np.ones(11), 0.0)


def test_window_that_runs_backwards_fails():
    t = np.linspace(0.0, 1.0, 11)
    with pytest.raises(ValueError, match="after t_start"):
        settling_time(t, t, 0.5, t_end=0.2)


def test_floor_reads_each_phase_end_only():
    t = np.arange(0.0, 100e-6, 10e-9)
    enable = np.where((t % 20e-6) < 10e-6, 1.2, 0.0)

    # a kick at each turn-on, then a level that falls by 10 mV a phase
    phase = np.floor(t / 20e-6)
    level = 0.05 - 0.01 * phase
    kick = np.where((t % 20e-6) < 1e-6, -0.3, 0.0)
    node = level + kick
    assert floor_at_phase_ends(t, [node, node + 0.02], [enable], 0.6, 0.0) == pytest.approx(0.01, abs=1e-6)
    assert floor_at_phase_ends(t, [node], [enable], 0.6, 50e-6) == pytest.approx(0.01, abs=1e-6)


def test_floor_without_phase_ends_fails():
    t = np.arange(0.0, 10e-6, 10e-9)
    with pytest.raises(ValueError):
        floor_at_phase_ends(t, [t * 0], [t * 0 + 1.2], 0.6, 0.0)


def test_residual_of_a_first_order_step():
    t = np.arange(0.0, 15 * TAU, 1e-9)
    v = 1.0 - np.exp(-t / TAU)
    assert settling_residual(t, v, 0.0, t[-1]) == pytest.approx(np.exp(-15.0), rel=0.02)


def test_residual_follows_the_time_constant():
    t = np.arange(0.0, 15 * TAU, 1e-9)
    slow = settling_residual(t, 1.0 - np.exp(-t / (1.25 * TAU)), 0.0, t[-1])
    fast = settling_residual(t, 1.0 - np.exp(-t / TAU), 0.0, t[-1])
    assert slow == pytest.approx(np.exp(-12.0), rel=0.02)
    assert fast < slow / 10


def test_residual_near_the_band():
    t = np.arange(0.0, 15 * TAU, 1e-9)
    v = 1.0 - np.exp(-t / (2 * TAU))
    assert settling_residual(t, v, 0.0, t[-1]) == pytest.approx(np.exp(-7.5), rel=0.02)


def test_residual_after_a_slew():
    t = np.arange(0.0, 12 * TAU, 1e-9)
    slew = 2 * TAU
    v = np.where(t < slew, 0.3 * t / slew, 1.0 - 0.7 * np.exp(-(t - slew) / TAU))
    assert settling_residual(t, v, 0.0, t[-1]) == pytest.approx(0.7 * np.exp(-10.0), rel=0.02)


def test_residual_of_a_falling_step():
    t = np.arange(0.0, 12 * TAU, 1e-9)
    v = -0.5 + 0.5 * np.exp(-t / TAU)
    assert settling_residual(t, v, 0.0, t[-1]) == pytest.approx(np.exp(-12.0), rel=0.02)


def test_residual_of_a_step_that_never_settles_fails():
    t = np.arange(0.0, 10 * TAU, 1e-9)
    with pytest.raises(ValueError):
        settling_residual(t, t / t[-1], 0.0, t[-1])


def dipped_nodes():
    """Two enables that take turns every 10 us, and nodes that dip inside and outside the phases."""
    t = np.arange(0.0, 100e-6, 10e-9)
    first = np.where((t % 20e-6) < 9e-6, 1.2, 0.0)
    second = np.where(((t - 10e-6) % 20e-6) < 9e-6, 1.2, 0.0)
    quiet = np.full(t.size, 0.05)

    # a 50 ns dip to -0.1 V at 52 us, inside a phase of the second enable
    inside = quiet - 0.15 * ((t >= 52e-6) & (t < 52.05e-6))

    # a deeper dip at 69.5 us, in the gap between phases
    outside = quiet - 0.4 * ((t >= 69.5e-6) & (t < 69.6e-6))
    return t, first, second, inside, outside


def test_inphase_floor_finds_the_dip_inside_a_phase():
    t, first, second, inside, outside = dipped_nodes()
    for nodes in ([inside, outside], [outside, inside]):
        level, when = floor_inside_phases(t, nodes, [first, second], 0.6, 0.0)
        assert level == pytest.approx(-0.1, abs=1e-9)
        assert when == pytest.approx(52e-6, abs=20e-9)


def test_inphase_floor_reads_only_the_given_enables():
    t, first, second, inside, _ = dipped_nodes()
    assert floor_inside_phases(t, [inside], [second], 0.6, 0.0)[0] == pytest.approx(-0.1, abs=1e-9)
    assert floor_inside_phases(t, [inside], [first], 0.6, 0.0)[0] == pytest.approx(0.05)


def test_inphase_floor_ignores_phases_before_the_start():
    t, first, second, inside, _ = dipped_nodes()
    level, _ = floor_inside_phases(t, [inside], [first, second], 0.6, 55e-6)
    assert level == pytest.approx(0.05)


def test_inphase_floor_reads_a_phase_cut_off_by_the_record():
    t, first, second, inside, _ = dipped_nodes()
    end = t < 52.2e-6
    assert floor_inside_phases(t[end], [inside[end]], [second[end]], 0.6, 0.0)[0] == pytest.approx(-0.1, abs=1e-9)


def test_inphase_floor_without_a_phase_fails():
    t, first, _, inside, _ = dipped_nodes()
    with pytest.raises(ValueError, match="no on phase"):
        floor_inside_phases(t, [inside], [first * 0], 0.6, 0.0)


def test_inphase_floor_of_a_garbled_trace_fails():
    t, first, second, inside, _ = dipped_nodes()
    inside[100] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        floor_inside_phases(t, [inside], [first, second], 0.6, 0.0)
