import math

import numpy as np
import pytest

from urbolt.spectrum import read_codes, sine_cycles, sine_figures, write_codes

MID = 511.5


def quantised_sine(points, cycles, amplitude, second=0.0, third=0.0):
    """Codes of a sine with given harmonic amplitudes in LSB, and the unquantised fundamental."""
    phase = 2 * np.pi * cycles * np.arange(points) / points + 0.3
    fundamental = amplitude * np.sin(phase)
    exact = MID + fundamental + second * np.sin(2 * phase + 0.7) + third * np.sin(3 * phase + 1.1)
    return np.clip(np.round(exact), 0, 1023), fundamental


def time_domain_sndr(codes, fundamental):
    error = codes - fundamental
    error = error - error.mean()
    return 10 * math.log10(np.mean(fundamental**2) / np.mean(error**2))


def test_third_harmonic_gives_its_sndr_and_hd3():
    codes, fundamental = quantised_sine(1024, 503, 480, third=2.0)
    figures = sine_figures(codes, 503)
    assert figures["hd3_dbc"] == pytest.approx(20 * math.log10(2.0 / 480), abs=0.1)
    assert figures["sndr_db"] == pytest.approx(time_domain_sndr(codes, fundamental), abs=0.1)
    assert figures["sndr_db"] == pytest.approx(47.43, abs=0.1)
    assert figures["thd_db"] == pytest.approx(figures["hd3_dbc"], abs=0.1)
    assert figures["sfdr_db"] == pytest.approx(-figures["hd3_dbc"], abs=0.1)
    assert figures["enob"] == pytest.approx((figures["sndr_db"] - 1.76) / 6.02)


def test_short_record_aliases_the_third_harmonic():
    # 3 x 63 = 189 cycles fold to bin 61 of 128
    codes, fundamental = quantised_sine(128, 63, 480, third=1.5)
    figures = sine_figures(codes, 63)
    assert figures["hd3_dbc"] == pytest.approx(20 * math.log10(1.5 / 480), abs=0.2)
    assert figures["sndr_db"] == pytest.approx(time_domain_sndr(codes, fundamental), abs=0.1)


def test_ideal_quantiser_near_full_scale():
    codes, fundamental = quantised_sine(1024, 503, 511)
    figures = sine_figures(codes)
    assert figures["cycles"] == 503
    assert figures["sndr_db"] == pytest.approx(6.02 * 10 + 1.76, abs=0.3)
    assert figures["enob"] == pytest.approx(10, abs=0.05)
    assert figures["hd3_dbc"] < -80


def test_worst_spur_and_third_harmonic_in_both_orders():
    amplitude = 480
    for second, third in ((6.0, 2.0), (2.0, 6.0)):
        codes, _ = quantised_sine(1024, 503, amplitude, second=second, third=third)
        figures = sine_figures(codes, 503)
        assert figures["hd3_dbc"] == pytest.approx(20 * math.log10(third / amplitude), abs=0.1)
        assert figures["sfdr_db"] == pytest.approx(20 * math.log10(amplitude / max(second, third)), abs=0.1)
        expected_thd = 10 * math.log10((second**2 + third**2) / amplitude**2)
        assert figures["thd_db"] == pytest.approx(expected_thd, abs=0.1)


def test_lowest_and_highest_code():
    codes, _ = quantised_sine(1024, 503, 400)
    figures = sine_figures(codes, 503)
    assert (figures["lowest_code"], figures["highest_code"]) == (112, 911)
    clipped, _ = quantised_sine(1024, 503, 530)
    figures = sine_figures(clipped, 503)
    assert (figures["lowest_code"], figures["highest_code"]) == (0, 1023)


def test_cycle_count_sharing_a_factor_fails():
    codes, _ = quantised_sine(128, 62, 480)
    with pytest.raises(ValueError, match="share a factor"):
        sine_figures(codes, 62)
    with pytest.raises(ValueError, match="share a factor"):
        sine_figures(codes)


def test_leakage_beside_the_fundamental_fails():
    for cycles in (63.25, 63.01):
        codes, _ = quantised_sine(128, cycles, 480)
        with pytest.raises(ValueError, match="not coherent"):
            sine_figures(codes, 63)
        with pytest.raises(ValueError, match="not coherent"):
            sine_figures(codes)


def test_cycle_count_out_of_range_fails():
    codes, _ = quantised_sine(128, 63, 480)
    for cycles in (0, 64, 127, -63):
        with pytest.raises(ValueError, match="Nyquist"):
            sine_figures(codes, cycles)


def test_missing_short_and_garbled_records_fail():
    codes, _ = quantised_sine(128, 63, 480)
    with pytest.raises(ValueError, match="no codes"):
        sine_figures(None)
    with pytest.raises(ValueError, match="need 32"):
        sine_figures([])
    with pytest.raises(ValueError, match="need 32"):
        sine_figures(codes[:16])
    with pytest.raises(ValueError, match="not numbers"):
        sine_figures(["512", "x"] * 64)
    for bad in (np.nan, 512.5):
        garbled = codes.copy()
        garbled[10] = bad
        with pytest.raises(ValueError):
            sine_figures(garbled, 63)
    with pytest.raises(ValueError, match="one record"):
        sine_figures(codes.reshape(2, 64))
    with pytest.raises(ValueError, match="constant"):
        sine_figures(np.full(128, 512))


def test_codes_file_round_trip(tmp_path):
    codes, _ = quantised_sine(128, 63, 480)
    path = tmp_path / "codes.txt"
    write_codes(path, codes)
    assert list(read_codes(path)) == list(codes.astype(int))


def test_missing_or_garbled_codes_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such"):
        read_codes(tmp_path / "none.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(ValueError, match="no codes"):
        read_codes(empty)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("512\n51x\n600\n")
    with pytest.raises(ValueError, match=":2: not a code"):
        read_codes(garbled)


def test_cycle_counts_for_record_lengths():
    assert sine_cycles(128) == 63
    assert sine_cycles(1024) == 503
    assert sine_cycles(256) == 127
    for frames in (64, 200, 300, 512):
        cycles = sine_cycles(frames)
        assert math.gcd(cycles, frames) == 1
        assert abs(cycles - 0.49 * frames) < 0.05 * frames
    with pytest.raises(ValueError):
        sine_cycles(16)


def test_segments_join_into_the_whole_record(tmp_path, capsys):
    from urbolt.spectrum import main

    codes, _ = quantised_sine(1024, 503, 480, third=2.0)
    write_codes(tmp_path / "whole.txt", codes)
    for first in range(0, 1024, 256):
        write_codes(tmp_path / f"part{first:05d}.txt", codes[first:first + 256])
    assert main(["figures", "--cycles", "503", str(tmp_path / "whole.txt")]) == 0
    whole = capsys.readouterr().out
    parts = [str(tmp_path / f"part{first:05d}.txt") for first in range(0, 1024, 256)]
    assert main(["figures", "--cycles", "503", *parts]) == 0
    assert capsys.readouterr().out == whole
