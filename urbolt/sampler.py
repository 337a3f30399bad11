"""Track-and-hold transfer, hold feedthrough and tracking distortion of the sampler."""

import numpy as np

from urbolt.post import report
from urbolt.waves import crossings, read_wrdata

LSB = 2 * 1.0 / 1024
HOLD_GRID = [j / 12 - 0.8745 for j in range(22)]
HOLD_INPUTS = HOLD_GRID[::3]
HOLD_DELAY = 20e-9
STEP = 0.5
STEP_AFTER_EDGE = 30e-9
STEP_SETTLE = 100e-9
SINE_FREQUENCY = 503e6 / 1024
SINE_START = 3.72e-6
SINE_SETTLE = 0.3e-6
SINE_PERIODS = 1
SINE_AMPLITUDE = 0.9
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
    inputs, held = _pairs(inputs, held, 2)
    slope, intercept = np.polyfit(inputs, held, 1)
    return (slope - 1.0) * 100.0, intercept * 1e3


def cubic_residue(inputs, held):
    """Largest departure of the held transfer from its best cubic, in LSB."""
    inputs, held = _pairs(inputs, held, 5)
    residue = held - np.polyval(np.polyfit(inputs, held, 3), inputs)
    return np.max(np.abs(residue)) / LSB


def held_hd3_dbc(inputs, held, amplitude=SINE_AMPLITUDE):
    """Third harmonic that the best cubic of the held transfer gives a full sine, in dBc."""
    inputs, held = _pairs(inputs, held, 5)
    cubic, _, linear, _ = np.polyfit(inputs, held, 3)
    third = cubic * amplitude**3 / 4
    fundamental = linear * amplitude + 3 * third
    return 20.0 * np.log10(abs(third) / abs(fundamental))


def feedthrough_pct(time, topp, topn, edge, step=STEP):
    """Worst side's top-plate change over an input step made during the hold, in %.

    The step comes STEP_AFTER_EDGE after the falling edge of sample, and the plates
    are read just before it and STEP_SETTLE after it.
    """
    start = edge + STEP_AFTER_EDGE - 5e-9
    stop = edge + STEP_AFTER_EDGE + STEP_SETTLE
    if stop > time[-1]:
        raise ValueError("waveform ends before the feedthrough is read")
    changes = [abs(np.interp(stop, time, plate) - np.interp(start, time, plate))
               for plate in (topp, topn)]
    return max(changes) / step * 100.0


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


def _pairs(inputs, held, least):
    inputs = np.asarray(inputs, dtype=float)
    held = np.asarray(held, dtype=float)
    if inputs.shape != held.shape or inputs.size < least:
        raise ValueError(f"need {least} or more matching inputs and holds, "
                         f"got {inputs.size} and {held.size}")
    return inputs, held


def analyse(path):
    time, waves = read_wrdata(path, ["v(topp)", "v(topn)", "v(sample)"])
    topp, topn = waves["v(topp)"], waves["v(topn)"]
    difference = topp - topn

    # grid holds, then the feedthrough hold
    edges, held = held_values(time, difference, waves["v(sample)"])
    if edges.size != len(HOLD_GRID) + 1:
        raise ValueError(f"{path}: {edges.size} holds, expected {len(HOLD_GRID) + 1}")
    if edges[-1] + STEP_AFTER_EDGE + STEP_SETTLE > SINE_START:
        raise ValueError(f"{path}: a hold falls inside the sine")
    grid = held[:-1]
    gain, offset = fit_transfer(HOLD_INPUTS, grid[::3])

    return {
        "injection_gain_pct": gain,
        "injection_offset_mv": offset,
        "cubic_residue_lsb": cubic_residue(HOLD_GRID, grid),
        "held_hd3_dbc": held_hd3_dbc(HOLD_GRID, grid),
        "feedthrough_pct": feedthrough_pct(time, topp, topn, edges[-1]),
        "hd3_dbc": hd3_dbc(time, difference, SINE_FREQUENCY, SINE_START + SINE_SETTLE,
                           SINE_PERIODS),
    }


def main():
    return report("sampler.txt", analyse)
