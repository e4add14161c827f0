# Ideal loop tests

import numpy as np
import pytest

from model.loop import (peak_sqnr, simulate, sqnr_sweep, state_swing, theory_sqnr_db,
                        transfer_functions)


def test_first_cycles_by_hand():
    # input changes every cycle, so a late or early input sample shows
    y, v1, v2 = simulate([0.3, -0.2, 0.1, 0.4])
    assert v1 == pytest.approx([0.0, -0.35, 0.05, 0.6])
    assert v2 == pytest.approx([0.0, -0.425, -0.15, 0.4])
    assert y.tolist() == [1.0, -1.0, -1.0, 1.0]


def test_ntf_is_second_order_difference():
    (ntf_num, ntf_den), (stf_num, stf_den) = transfer_functions()
    assert ntf_num == pytest.approx([1.0, -2.0, 1.0])
    assert ntf_den == pytest.approx([1.0, 0.0, 0.0])
    assert stf_num == pytest.approx([0.0, 1.0])

    # b2 away from a1 a2 leaves poles in the NTF
    _, other_den = transfer_functions(b2=0.3)[0]
    assert other_den != pytest.approx([1.0, 0.0, 0.0])


def test_states_stay_bounded():
    swing1, swing2 = state_swing(0.7, dc=True)
    assert 0.7 < swing1 < 2.0
    assert 0.5 < swing2 < 2.0


def test_sqnr_against_second_order_theory():
    # A run gave 69.9 dB at -6 dBFS against 73.2 dB from the linear model
    # (58.1 against 59.2 dB at -20 dBFS, 67.8 against 69.2 dB at -10 dBFS).
    # The 1-bit loop falls further short as it nears overload, so 4.5 dB
    # below theory is allowed; a factor of 2 in any coefficient gives 65.9 to
    # 67.6 dB and fails.
    amplitude = 10 ** (-6 / 20)
    sqnr = sqnr_sweep([amplitude])[0]
    theory = theory_sqnr_db(amplitude)
    assert theory == pytest.approx(73.2, abs=0.05)
    assert theory - 4.5 < sqnr < theory + 1.0


def test_peak_sqnr_picks_the_best_amplitude():
    amplitudes = [0.1, 0.6, 0.95]
    results = sqnr_sweep(amplitudes)
    peak, amplitude = peak_sqnr(amplitudes)
    assert amplitude == 0.6
    assert peak == results[1] == max(results)


def test_short_record_fails():
    with pytest.raises(ValueError, match="2\\*\\*16"):
        sqnr_sweep([0.5], n=2 ** 12)
