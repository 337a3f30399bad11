import numpy as np
import pytest

from urbolt.codes import (codes_at, eight_inputs, fit_error_lsb, full_scale_v, gain_error_pct, rising_steps, code_times,
                          word_at)

VREF = 1.0
IDEAL_STEP = 0.25 * 1024 / (2 * VREF)


def ideal_codes(gain=1.0):
    return np.floor((gain * eight_inputs() / (2 * VREF) + 0.5) * 1024)


def test_ideal_converter_figures():
    codes = ideal_codes()
    assert list(codes[:2]) == [64, 192]
    assert rising_steps(codes, IDEAL_STEP) == 7
    assert fit_error_lsb(eight_inputs(), codes) < 0.5
    assert abs(gain_error_pct(eight_inputs(), codes, VREF)) < 0.1


def test_double_gain_shows_as_gain_error():
    codes = ideal_codes(gain=2.0)
    assert gain_error_pct(eight_inputs(), codes, VREF) == pytest.approx(100, abs=0.5)


def test_full_scale_of_a_known_line():
    # 512 codes a volt about mid-scale, so 1024 codes span plus and minus 1 V
    assert full_scale_v(eight_inputs(), 512 * eight_inputs() + 512) == pytest.approx(1.0, rel=1e-9)
    # 6 % gain and an offset of 20 codes: the offset stays out of the figure
    assert full_scale_v(eight_inputs(), 1.06 * 512 * eight_inputs() + 532) == pytest.approx(1 / 1.06, rel=1e-9)


def test_full_scale_follows_the_gain():
    assert full_scale_v(eight_inputs(), ideal_codes()) == pytest.approx(1.0, abs=0.002)
    assert full_scale_v(eight_inputs(), ideal_codes(gain=2.0)) == pytest.approx(0.5, abs=0.002)
    assert full_scale_v(eight_inputs(), ideal_codes(gain=0.5)) == pytest.approx(2.0, abs=0.005)


@pytest.mark.parametrize("codes", [
    ideal_codes()[::-1],
    np.full(8, 512.0),
    np.append(ideal_codes()[:7], np.nan),
    ideal_codes()[:7],
    ideal_codes()[:2],
])
def test_full_scale_of_falling_flat_or_garbled_codes_fails(codes):
    with pytest.raises(ValueError):
        full_scale_v(eight_inputs(), codes)


def test_reversed_codes_do_not_rise():
    assert rising_steps(ideal_codes()[::-1], IDEAL_STEP) == 0


def test_stuck_code_counts_no_step():
    codes = ideal_codes()
    codes[5] = codes[4]
    assert rising_steps(codes, IDEAL_STEP) == 6


def test_bent_code_found_in_either_place():
    for place in (1, 6):
        codes = ideal_codes()
        codes[place] += 10
        assert fit_error_lsb(eight_inputs(), codes) > 7


def test_codes_read_msb_first():
    time = np.array([0.0, 1e-6, 2e-6])
    high = np.full(3, 1.8)
    low = np.zeros(3)
    assert list(codes_at(time, [high, low, low], [1e-6], 1.8)) == [4]
    assert list(codes_at(time, [low, low, high], [1e-6], 1.8)) == [1]


def test_mid_level_bit_fails():
    time = np.array([0.0, 1e-6])
    with pytest.raises(ValueError, match="not a logic level"):
        codes_at(time, [np.full(2, 0.9)], [0.5e-6], 1.8)


def test_read_outside_waveform_fails():
    time = np.array([0.0, 1e-6])
    with pytest.raises(ValueError, match="outside"):
        codes_at(time, [np.zeros(2)], [2e-6], 1.8)


def test_codes_read_ahead_of_dvalid():
    # DVALID high for one 62.5 ns cycle starting at 0.875 us of each 1 us frame
    time = np.linspace(0, 2.9e-6, 29001)
    dvalid = np.where((time % 1e-6 >= 0.875e-6) & (time % 1e-6 < 0.9375e-6), 1.8, 0.0)
    moments = code_times(time, dvalid, 1.8)
    assert moments == pytest.approx([0.870e-6, 1.870e-6, 2.870e-6], abs=2e-10)


def test_dvalid_rising_at_the_start_fails():
    time = np.linspace(0, 2e-6, 2001)
    dvalid = np.where(time > 2e-9, 1.8, 0.0)
    with pytest.raises(ValueError, match="before a code can be read"):
        code_times(time, dvalid, 1.8)


def test_word_at_one_moment():
    time = np.array([0.0, 1e-6])
    high, low = np.full(2, 1.8), np.zeros(2)
    assert word_at(time, [high, low, low, low, low, low], 0.5e-6, 1.8) == 32
    assert word_at(time, [low, high, high, high, high, high], 0.5e-6, 1.8) == 31


def test_too_few_codes_fail():
    with pytest.raises(ValueError):
        rising_steps([3], IDEAL_STEP)
    with pytest.raises(ValueError):
        fit_error_lsb([0, 1], [0, 1])
