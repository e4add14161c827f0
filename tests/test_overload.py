# Overload recovery tests

import importlib.util

import numpy as np
import pytest

from conftest import ROOT
from model.loop import simulate

spec = importlib.util.spec_from_file_location("post_overload", ROOT / "benches" / "post_overload.py")
post_overload = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post_overload)
cycles_to_track = post_overload.cycles_to_track


def ideal_bits(level, count, start=0.0):
    y, _, _ = simulate(np.full(count, level), v1_start=start, v2_start=start)
    return ((y + 1) / 2).astype(int)


def test_ideal_loop_tracks_at_once():
    assert cycles_to_track(ideal_bits(0.3, 100)[10:], 0.3) == 0


def test_stuck_bits_delay_tracking_by_their_length():
    # 40 cycles of ones and then an ideal loop at 0.3; the windows read the ones for 31 cycles
    for stuck in (20, 40):
        bits = np.concatenate([np.ones(stuck, dtype=int), ideal_bits(0.3, 120)[10:]])
        found = cycles_to_track(bits, 0.3)
        assert stuck - 8 <= found <= stuck


def test_a_late_excursion_counts():
    bits = ideal_bits(0.3, 140)[10:]
    bits[60:66] = 0
    assert 55 <= cycles_to_track(bits, 0.3) <= 66


def test_wrong_level_never_tracks():
    with pytest.raises(ValueError, match="do not track"):
        cycles_to_track(ideal_bits(0.3, 100)[10:], -0.3)


def test_short_record_fails():
    with pytest.raises(ValueError, match="fewer than"):
        cycles_to_track(ideal_bits(0.3, 48)[10:], 0.3)


def test_lowest_picks_the_lower_trace_in_either_order():
    t = np.linspace(0.0, 1.0, 101)
    high = np.where(t > 0.5, -0.1, 0.0)
    low = np.where(t > 0.2, -0.2, 0.0)
    data = {"v(a)": high, "v(b)": low}
    assert post_overload.lowest(t, data, ["v(a)", "v(b)"], 0.0) == (-0.2, "v(b)", pytest.approx(0.21))
    assert post_overload.lowest(t, data, ["v(b)", "v(a)"], 0.0)[:2] == (-0.2, "v(b)")
    assert post_overload.lowest(t, {"v(a)": high, "v(b)": -low}, ["v(b)", "v(a)"], 0.0)[:2] == (-0.1, "v(a)")
