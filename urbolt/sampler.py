"""Track-and-hold transfer and tracking distortion of the sampler."""

import numpy as np

from urbolt.post import report
from urbolt.waves import crossings, read_wrdata

HOLD_INPUTS = [(k - 3.5) * 0.25 + 0.5e-3 for k in range(8)]
HOLD_DELAY = 20e-9
SINE_FREQUENCY = 503e6 / 1024
SINE_START = 4e-6
SINE_PERIODS = 2
FFT_POINTS = 1024


def held_values(time, difference, sample, delay=HOLD_DELAY):
    """Differential top-plate voltage a fixed delay after each falling edge of sample."""
    level = 0.5 * (np.max(sample) + np.min(sample))
    edges = crossings(time, sample, level, "fall")
    if edges.size == 0:
        raise ValueError("sample never falls")
    if edges[-1] + delay > time[-1]:
        raise ValueError("waveform ends before the last hold is read")
    return edges, np.interp(edges + delay, time, difference)


def fit_transfer(inputs, held):
    """Straight-line fit of held difference against input difference.

    Returns the gain error in % above unity and the offset in mV.
    """
    inputs = np.asarray(inputs, dtype=float)
    held = np.asarray(held, dtype=float)
    if inputs.shape != held.shape or inputs.size < 2:
        raise ValueError(f"need matching inputs and holds, got {inputs.size} and {held.size}")
    slope, intercept = np.polyfit(inputs, held, 1)
    return (slope - 1.0) * 100.0, intercept * 1e3


def hd3_dbc(time, signal, frequency, start, periods, points=FFT_POINTS):
    """Third harmonic against the fundamental over whole periods, in dBc."""
    stop = start + periods / frequency
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the waveform")
    grid = start + np.arange(points) * (stop - start) / points
    spectrum = np.abs(np.fft.rfft(np.interp(grid, time, signal)))
    if 3 * periods >= spectrum.size:
        raise ValueError("too few points for the third harmonic")
    return 20.0 * np.log10(spectrum[3 * periods] / spectrum[periods])


def analyse(path):
    time, waves = read_wrdata(path, ["v(topp)", "v(topn)", "v(sample)"])
    difference = waves["v(topp)"] - waves["v(topn)"]

    edges, held = held_values(time, difference, waves["v(sample)"])
    if edges.size != len(HOLD_INPUTS):
        raise ValueError(f"{path}: {edges.size} holds, expected {len(HOLD_INPUTS)}")
    if edges[-1] > SINE_START:
        raise ValueError(f"{path}: a hold falls inside the sine")
    gain, offset = fit_transfer(HOLD_INPUTS, held)

    # skip one period so the track settles after the last hold
    hd3 = hd3_dbc(time, difference, SINE_FREQUENCY, SINE_START + 1 / SINE_FREQUENCY, SINE_PERIODS)
    return {"injection_gain_pct": gain, "injection_offset_mv": offset, "hd3_dbc": hd3}


def main():
    return report("sampler.txt", analyse)
