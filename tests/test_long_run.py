# Long-run measurement tests

import importlib.util

import numpy as np
import pytest

from conftest import ROOT

PERIOD = 31.25e-6
VDD = 1.2


def _load():
    spec = importlib.util.spec_from_file_location("post_long_run", ROOT / "benches" / "post_long_run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


post = _load()


def _run(cycles=30, ready_cycle=3, bits=None, dip=None, settled_dip=None, cm_step=None):
    """A clock, RDY at one rising edge, and known levels in every cycle."""
    total = ready_cycle + cycles + 2
    t = np.arange(round(total * PERIOD / 10e-9)) * 10e-9

    # clock high in the first half of every period from the first one
    phase = np.mod(t, PERIOD)
    clk = np.where((t >= PERIOD) & (phase < PERIOD / 2), VDD, 0.0)
    rdy = np.where(t >= ready_cycle * PERIOD + 1e-9, VDD, 0.0)

    # each pair rests at VDDA while off and turns off 100 ns after its phase ends
    cycle = np.minimum(np.floor(t / PERIOD).astype(int), total - 1)
    level_a = 0.6 + 0.001 * cycle
    if cm_step is not None:
        level_a = np.where(cycle >= cm_step[0], level_a + cm_step[1], level_a)
    cm_a = np.where(phase < PERIOD / 2 + 100e-9, level_a, VDD)
    late = phase < 100e-9
    cm_b = np.where(late, 0.62 - 0.002 * (cycle - 1), np.where(phase < PERIOD / 2, VDD, 0.62 - 0.002 * cycle))

    # each pair's enable falls 100 ns after its phase ends
    ena = np.where((t >= PERIOD) & (phase < PERIOD / 2 + 100e-9), VDD, 0.0)
    enb = np.where((t >= PERIOD) & ((phase >= PERIOD / 2) | late), VDD, 0.0)

    # the summing nodes sit at 10 mV, with one dip
    sum_low = np.full(t.size, 0.01)
    if dip is not None:
        sum_low[np.argmin(np.abs(t - dip[0]))] = dip[1]
    if settled_dip is not None:
        sum_low[(t > settled_dip[0] - 1e-6) & (t < settled_dip[0] + 1e-6)] = settled_dip[1]

    # DOUT holds each cycle's bit
    if bits is None:
        bits = np.arange(total) % 2
    dout = np.asarray(bits)[cycle] * VDD
    return {"time": t, "v(clk)": clk, "v(dout)": dout, "v(rdy)": rdy, "v(xdut.ena)": ena, "v(xdut.enb)": enb,
            "cm_a": cm_a, "cm_b": cm_b, "sum_low": sum_low, "vin_diff": np.full(t.size, 0.15)}


def test_cycles_start_at_ready():
    cycles = post.per_cycle(_run(cycles=30, ready_cycle=3))
    assert cycles["start"][0] == pytest.approx(3 * PERIOD, abs=20e-9)
    assert cycles["start"].size == 31


def test_common_modes_at_the_end_of_each_on_phase():
    cycles = post.per_cycle(_run())
    assert cycles["cm_a"][:5] == pytest.approx(0.6 + 0.001 * np.arange(3, 8))
    assert cycles["cm_b"][:5] == pytest.approx(0.62 - 0.002 * np.arange(3, 8))


def test_floor_finds_a_dip_in_its_cycle():
    cycles = post.per_cycle(_run(dip=(10.7 * PERIOD, -0.03)))
    assert np.argmin(cycles["floor"]) == 7
    assert cycles["floor"][7] == pytest.approx(-0.03)
    assert np.max(np.delete(cycles["floor"], 7)) == pytest.approx(0.01)


def test_settled_floor_ignores_a_kick_and_sees_a_phase_end():
    cycles = post.per_cycle(_run(dip=(10.2 * PERIOD, -0.05), settled_dip=(12.5 * PERIOD, -0.03)))
    assert cycles["floor"][7] == pytest.approx(-0.05)
    assert cycles["settled_floor"][7] == pytest.approx(0.01)
    assert np.argmin(cycles["settled_floor"]) == 9
    assert cycles["settled_floor"][9] == pytest.approx(-0.03)


def test_bits_follow_dout():
    cycles = post.per_cycle(_run())
    assert list(cycles["bit"][:4]) == [1, 0, 1, 0]


def test_run_without_ready_fails():
    data = _run()
    data["v(rdy)"] = np.zeros(data["time"].size)
    with pytest.raises(SystemExit, match="RDY never rose"):
        post.per_cycle(data)
