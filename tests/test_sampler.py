import re
from pathlib import Path

import numpy as np
import pytest

from urbolt.sampler import (
    HOLD_GRID,
    HOLD_INPUTS,
    LSB,
    SINE_FREQUENCY,
    SINE_START,
    STEP_AFTER_EDGE,
    analyse,
    cubic_residue,
    feedthrough_pct,
    fit_transfer,
    hd3_dbc,
    held_hd3_dbc,
    held_values,
    main,
)
from urbolt.waves import write_wrdata

VDD = 1.8
DECK = Path(__file__).resolve().parent.parent / "benches" / "sampler.sp"
FRAME = 155e-9


def hold_run(transfer, step_change=(0.0, 0.0), frames=len(HOLD_GRID)):
    """Grid frames as in the bench, a feedthrough frame, then a clean sine.

    Each hold carries transfer(vid) on the plates, and the feedthrough step moves
    topp and topn by step_change.
    """
    time = np.arange(0, 6.1e-6, 0.5e-9)
    sample = np.zeros_like(time)
    topp = np.full_like(time, 0.9)
    topn = np.full_like(time, 0.9)
    levels = [HOLD_GRID[j] for j in range(frames)] + [-0.5]
    for frame, vid in enumerate(levels):
        start = 10e-9 + frame * FRAME
        track = (time >= start + 5e-9) & (time < start + 125e-9)
        end = start + FRAME + 5e-9 if frame < len(levels) - 1 else SINE_START
        hold = (time >= start + 125e-9) & (time < end)
        sample[track] = VDD
        for mask, value in ((track, vid), (hold, transfer(vid))):
            topp[mask] = 0.9 + value / 2
            topn[mask] = 0.9 - value / 2
    edge = 10e-9 + len(levels[:-1]) * FRAME + 125e-9
    after = (time >= edge + STEP_AFTER_EDGE) & (time < SINE_START)
    topp[after] += step_change[0]
    topn[after] += step_change[1]
    sine = time >= SINE_START
    sample[time >= SINE_START - 30e-9] = VDD
    wave = 0.9 * np.sin(2 * np.pi * SINE_FREQUENCY * (time[sine] - SINE_START))
    topp[sine] = 0.9 + wave / 2
    topn[sine] = 0.9 - wave / 2
    return time, topp, topn, sample


def write_run(path, transfer, **options):
    time, topp, topn, sample = hold_run(transfer, **options)
    write_wrdata(path, time, {"v(topp)": topp, "v(topn)": topn, "v(sample)": sample})


def orthogonal_quartic(peak):
    """A quartic ripple on the grid with no part a cubic can fit, scaled to its peak."""
    x = np.array(HOLD_GRID)
    ripple = x**4 - np.polyval(np.polyfit(x, x**4, 3), x)
    return ripple * peak / np.max(np.abs(ripple))


def test_known_gain_and_offset():
    gain, offset = fit_transfer(HOLD_INPUTS, [1.012 * v + 0.7e-3 for v in HOLD_INPUTS])
    assert gain == pytest.approx(1.2, abs=1e-6)
    assert offset == pytest.approx(0.7, abs=1e-6)


def test_gain_below_unity_is_negative():
    gain, offset = fit_transfer(HOLD_INPUTS, [0.98 * v - 0.3e-3 for v in HOLD_INPUTS])
    assert gain == pytest.approx(-2.0, abs=1e-6)
    assert offset == pytest.approx(-0.3, abs=1e-6)


def test_eight_inputs_lie_on_the_grid():
    assert HOLD_INPUTS == pytest.approx([(k - 3.5) * 0.25 + 0.5e-3 for k in range(8)], abs=1e-12)
    assert len(HOLD_GRID) >= 17


def test_cubic_residue_of_a_ripple():
    x = np.array(HOLD_GRID)
    held = 1.01 * x - 0.004 * x**3 + 0.3e-3 + orthogonal_quartic(1.5 * LSB)
    assert cubic_residue(x, held) == pytest.approx(1.5, abs=1e-6)
    assert cubic_residue(x, 1.01 * x - 0.004 * x**3) < 1e-9


def test_cubic_residue_of_a_bump():
    x = np.array(HOLD_GRID)
    bump = 0.8e-3 * np.exp(-(((x - 0.34) / 0.08) ** 2))
    residue = cubic_residue(x, x + bump)
    assert 0.2 < residue < 0.8e-3 / LSB


def test_held_hd3_against_a_spectrum():
    frequency = 1e6
    time = np.linspace(0, 3e-6, 30001)
    for cubic in (-0.004, 0.004):
        x = np.array(HOLD_GRID)
        expected = hd3_dbc(time, np.polyval([cubic, 0, 1.01, 0], 0.9 * np.sin(2 * np.pi * frequency * time)),
                           frequency, 0.5e-6, 2)
        assert held_hd3_dbc(x, 1.01 * x + cubic * x**3) == pytest.approx(expected, abs=0.05)
    assert held_hd3_dbc(x, x - 0.004 * x**3) == pytest.approx(-61.78, abs=0.05)


def test_feedthrough_takes_the_worse_side():
    time = np.linspace(0, 1e-6, 2001)
    edge = 0.2e-6
    after = time >= edge + STEP_AFTER_EDGE
    small, large = np.where(after, 100e-6, 0.0), np.where(after, -200e-6, 0.0)
    assert feedthrough_pct(time, small, large, edge) == pytest.approx(0.04, abs=1e-6)
    assert feedthrough_pct(time, large, small, edge) == pytest.approx(0.04, abs=1e-6)


def test_feedthrough_needs_the_settled_read():
    time = np.linspace(0, 0.3e-6, 601)
    with pytest.raises(ValueError, match="feedthrough"):
        feedthrough_pct(time, time, time, 0.2e-6)


def test_hold_read_after_the_falling_edge():
    time, topp, topn, sample = hold_run(lambda v: 1.015 * v + 1e-3)
    edges, held = held_values(time, topp - topn, sample)
    assert edges.size == len(HOLD_GRID) + 1
    assert edges[0] == pytest.approx(135e-9, abs=1e-9)
    assert held[len(HOLD_GRID) - 1] == pytest.approx(1.015 * HOLD_GRID[-1] + 1e-3, abs=1e-9)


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
    ripple = dict(zip(HOLD_GRID, orthogonal_quartic(0.6 * LSB)))
    path = tmp_path / "sampler.txt"
    write_run(path, lambda v: 1.013 * v - 0.4e-3 + ripple.get(v, 0.0), step_change=(30e-6, -120e-6))
    figures = analyse(path)
    # the ripple's own line through the eight inputs
    slope, intercept = np.polyfit(HOLD_INPUTS, [ripple[v] for v in HOLD_GRID[::3]], 1)
    assert figures["injection_gain_pct"] == pytest.approx(1.3 + 100 * slope, abs=1e-4)
    assert figures["injection_offset_mv"] == pytest.approx(-0.4 + 1e3 * intercept, abs=1e-4)
    assert figures["cubic_residue_lsb"] == pytest.approx(0.6, abs=1e-3)
    assert figures["feedthrough_pct"] == pytest.approx(0.024, abs=1e-4)
    assert figures["held_hd3_dbc"] < -100
    assert figures["hd3_dbc"] < -100


def test_missing_hold(tmp_path):
    path = tmp_path / "sampler.txt"
    write_run(path, lambda v: v, frames=len(HOLD_GRID) - 1)
    with pytest.raises(ValueError, match="holds, expected"):
        analyse(path)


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


def deck_source(name):
    """Time and value pairs of one PWL source in the bench deck."""
    text = DECK.read_text().replace("\n+", " ")
    match = re.search(rf"^{name} \S+ \S+ pwl\(([^)]*)\)", text, re.MULTILINE)
    assert match, f"{name} not found in the deck"
    fields = match.group(1).split()
    scale = {"n": 1e-9, "u": 1e-6}
    times = [float(t[:-1]) * scale[t[-1]] if t[-1] in scale else float(t) for t in fields[::2]]
    return np.array(times), fields[1::2]


def test_deck_holds_match_the_grid():
    times, plus = deck_source("vstepp")
    _, minus = deck_source("vstepn")
    difference = np.array([float(p) - float(m) for p, m in zip(plus, minus)])
    edges = 10e-9 + np.arange(len(HOLD_GRID) + 1) * FRAME + 125e-9
    held = np.interp(edges, times, difference)
    assert held[:-1] == pytest.approx(HOLD_GRID, abs=2e-6)

    # feedthrough step, 0.5 V on each input during the last hold
    step = edges[-1] + STEP_AFTER_EDGE
    before, after = np.interp([step - 5e-9, step + 5e-9], times, [float(p) for p in plus])
    assert after - before == pytest.approx(0.5, abs=1e-9)
    assert times[-1] < SINE_START
