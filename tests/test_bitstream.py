# Bitstream and edge tests

import numpy as np
import pytest

from measure.bitstream import bits_from, edges, largest_step, sample, sinc2_mean
from measure.spicedata import read_wrdata
from model.loop import simulate


# edges

def test_edges_on_a_lopsided_triangle():
    # rise over 1 s, fall over 3 s
    t = np.array([0.0, 1.0, 4.0])
    v = np.array([0.0, 1.0, 0.0])
    assert edges(t, v, 0.5, rising=True) == pytest.approx([0.5])
    assert edges(t, v, 0.5, rising=False) == pytest.approx([2.5])
    assert edges(t, v, 0.25, rising=False) == pytest.approx([3.25])


def test_edges_count_every_cycle():
    t = np.linspace(0.0, 3.0, 3001)
    v = np.sin(2 * np.pi * t)
    assert edges(t, v, 0.0, rising=True) == pytest.approx([1.0, 2.0], abs=1e-9)
    assert edges(t, v, 0.0, rising=False) == pytest.approx([0.5, 1.5, 2.5], abs=1e-9)


def test_edges_refuse_a_trace_of_the_wrong_length():
    with pytest.raises(ValueError, match="samples"):
        edges([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)


# sample

def test_sample_interpolates():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 10.0, 40.0])
    assert sample(t, v, [0.5, 1.5, 2.0]) == pytest.approx([5.0, 25.0, 40.0])


@pytest.mark.parametrize("time", [-0.1, 2.1])
def test_sample_outside_the_trace_fails(time):
    with pytest.raises(ValueError, match="outside"):
        sample([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], [1.0, time])


def test_sample_refuses_time_that_runs_backwards():
    with pytest.raises(ValueError, match="not increasing"):
        sample([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], [0.5])


# bits_from

def test_bits_from_a_simulated_pattern(cases):
    data = read_wrdata(cases / "bits_10110.txt", ["v(dout)", "v(clk)"])
    bits = bits_from(data["time"], data["v(dout)"], data["v(clk)"], 0.6)
    assert bits.tolist() == [1, 0, 1, 1, 0]


def test_rising_edges_would_read_the_previous_bit(cases):
    # guards the choice of edge: DOUT is still changing at the rising edge
    data = read_wrdata(cases / "bits_10110.txt")
    times = edges(data["time"], data["v(clk)"], 0.6, rising=True)
    early = (sample(data["time"], data["v(dout)"], times) > 0.6).astype(int)
    assert early.tolist() == [0, 1, 0, 1, 1]


def test_bits_from_without_a_clock_fails():
    t = np.linspace(0.0, 1e-4, 101)
    with pytest.raises(ValueError, match="no falling edge"):
        bits_from(t, np.full(t.size, 1.2), np.zeros(t.size), 0.6)


# sinc2_mean

def test_sinc2_mean_of_constant_streams():
    assert sinc2_mean(np.ones(256, dtype=int)) == 1.0
    assert sinc2_mean(np.zeros(256, dtype=int)) == -1.0


def test_sinc2_mean_uses_triangular_weights():
    # M = 8: weights 1 2 3 4 3 2 1 over 16 on the last 7 bits
    peak = np.zeros(8, dtype=int)
    peak[4] = 1
    assert sinc2_mean(peak) == pytest.approx((4 - 12) / 16)
    edge = np.zeros(8, dtype=int)
    edge[1] = 1
    assert sinc2_mean(edge) == pytest.approx((1 - 15) / 16)
    first = np.zeros(8, dtype=int)
    first[0] = 1
    assert sinc2_mean(first) == -1.0


def test_sinc2_mean_of_the_loop_at_dc():
    y, _, _ = simulate(np.full(256, 0.3))
    bits = (y > 0).astype(int)
    assert sinc2_mean(bits) == pytest.approx(0.3, abs=0.002)
    assert sinc2_mean(1 - bits) == pytest.approx(-0.3, abs=0.002)

    # a plain mean misses by 0.003, so the weighting matters here
    assert abs(np.mean(2 * bits - 1) - 0.3) > 0.002


@pytest.mark.parametrize("bits, message", [
    ([1, 0, 1], "at least 4"),
    ([1, 0, 2, 1], "0 or 1"),
    ([1, -1, 1, -1], "0 or 1"),
])
def test_sinc2_mean_refuses_bad_bits(bits, message):
    with pytest.raises(ValueError, match=message):
        sinc2_mean(bits)


# largest_step

def _two_steps(first, second):
    t = np.linspace(0.0, 4.0, 4001)
    v = np.where(t >= 1.0, first, 0.0) + np.where(t >= 3.0, second, 0.0)
    return t, v


@pytest.mark.parametrize("first, second, size, when", [
    (0.2, 0.7, 0.7, 3.0),
    (0.7, 0.2, 0.7, 1.0),
    (0.5, -0.9, 0.9, 3.0),
    (-0.9, 0.5, 0.9, 1.0),
])
def test_largest_step_picks_the_worst(first, second, size, when):
    t, v = _two_steps(first, second)
    step, time = largest_step(t, v, [1.0, 3.0], 0.1, 0.1)
    assert step == pytest.approx(size)
    assert time == when


def test_largest_step_window_sides():
    # v = t^2: before 1 and after 2 around 5 gives 49 - 16; swapped gives 36 - 9
    t = np.linspace(0.0, 10.0, 100001)
    step, time = largest_step(t, t ** 2, [5.0], before=1.0, after=2.0)
    assert step == pytest.approx(33.0, rel=1e-6)
    assert time == 5.0


def test_largest_step_outside_the_trace_fails():
    t, v = _two_steps(0.2, 0.7)
    with pytest.raises(ValueError, match="outside"):
        largest_step(t, v, [3.95], 0.1, 0.1)
