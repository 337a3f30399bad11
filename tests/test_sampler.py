import numpy as np
import pytest

from urbolt.sampler import (
    HOLD_INPUTS,
    SINE_FREQUENCY,
    SINE_START,
    analyse,
    fit_transfer,
    hd3_dbc,
    held_values,
    main,
)

VDD = 1.8


def write_wrdata(path, time, columns):
    names = " ".join(f"{name:>18}" for name in columns)
    lines = [f"{'time':>18} {names}"]
    for index, moment in enumerate(time):
        values = " ".join(f"{columns[name][index]:18.10e}" for name in columns)
        lines.append(f"{moment:18.10e} {values}")
    path.write_text("\n".join(lines) + "\n")


def hold_run(gain, offset, droop=0.0):
    """Eight 500 ns frames with the sample edge at 255 ns, then a clean sine from 4 us."""
    time = np.arange(0, 10.2e-6, 0.5e-9)
    sample = np.zeros_like(time)
    difference = np.zeros_like(time)
    for frame, vid in enumerate(HOLD_INPUTS):
        start = frame * 500e-9
        track = (time >= start + 5e-9) & (time < start + 255e-9)
        hold = (time >= start + 255e-9) & (time < start + 505e-9)
        sample[track] = VDD
        difference[track] = vid
        difference[hold] = (1 + gain) * vid + offset + droop * (time[hold] - start - 255e-9)
    sine = time >= SINE_START
    sample[time >= SINE_START + 5e-9] = VDD
    difference[sine] = 0.9 * np.sin(2 * np.pi * SINE_FREQUENCY * (time[sine] - SINE_START))
    return time, difference, sample


def test_known_gain_and_offset():
    gain, offset = fit_transfer(HOLD_INPUTS, [1.012 * v + 0.7e-3 for v in HOLD_INPUTS])
    assert gain == pytest.approx(1.2, abs=1e-6)
    assert offset == pytest.approx(0.7, abs=1e-6)


def test_gain_below_unity_is_negative():
    gain, offset = fit_transfer(HOLD_INPUTS, [0.98 * v - 0.3e-3 for v in HOLD_INPUTS])
    assert gain == pytest.approx(-2.0, abs=1e-6)
    assert offset == pytest.approx(-0.3, abs=1e-6)


def test_hold_read_after_the_falling_edge():
    time, difference, sample = hold_run(0.015, 1e-3)
    edges, held = held_values(time, difference, sample)
    assert edges.size == 8
    assert edges[0] == pytest.approx(255e-9, abs=1e-9)
    assert held[-1] == pytest.approx(1.015 * HOLD_INPUTS[-1] + 1e-3, abs=1e-9)


def test_hold_fails_without_an_edge():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError, match="never falls"):
        held_values(time, np.zeros_like(time), np.full_like(time, VDD))


def test_known_hd3():
    frequency = 1e6
    time = np.linspace(0, 3e-6, 30001)
    phase = 2 * np.pi * frequency * time
    signal = np.sin(phase) + 10 ** (-70 / 20) * np.sin(3 * phase + 0.4) + 1e-3 * np.sin(2 * phase)
    assert hd3_dbc(time, signal, frequency, 0.5e-6, 2) == pytest.approx(-70, abs=0.5)


def test_hd3_window_outside_waveform():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(ValueError, match="outside"):
        hd3_dbc(time, np.sin(time), 1e6, 0.5e-6, 2)


def test_whole_file(tmp_path):
    time, difference, sample = hold_run(0.013, -0.4e-3, droop=-100.0)
    path = tmp_path / "sampler.txt"
    write_wrdata(path, time, {"v(topp)": 0.9 + difference / 2, "v(topn)": 0.9 - difference / 2,
                              "v(sample)": sample})
    figures = analyse(path)
    # 20 ns of droop at -100 V/s moves every hold by -2 uV
    assert figures["injection_gain_pct"] == pytest.approx(1.3, abs=1e-3)
    assert figures["injection_offset_mv"] == pytest.approx(-0.402, abs=1e-3)
    assert figures["hd3_dbc"] < -100


def test_missing_file(tmp_path, monkeypatch, capsys):
    with pytest.raises(ValueError):
        analyse(tmp_path / "sampler.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main() != 0
    assert "error" in capsys.readouterr().err


def test_garbled_file(tmp_path):
    path = tmp_path / "sampler.txt"
    path.write_text(" time v(topp) v(topn) v(sample)\n 0 0.9 0.9 0\n 1e-9 0.9 garbled 0\n")
    with pytest.raises(ValueError, match="not a number"):
        analyse(path)


def test_missing_column(tmp_path):
    path = tmp_path / "sampler.txt"
    path.write_text(" time v(topp) v(sample)\n 0 0.9 0\n 1e-9 0.9 0\n")
    with pytest.raises(ValueError, match="missing"):
        analyse(path)
