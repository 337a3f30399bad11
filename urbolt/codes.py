"""Output codes of the converter benches and their straight-line figures."""

import numpy as np

from urbolt.waves import crossings

FULL_SCALE_CODES = 1024


def eight_inputs():
    """Differential DC inputs of the converter benches, in volts."""
    return np.array([(k - 3.5) * 0.25 + 0.5e-3 for k in range(8)])


def code_times(time, dvalid, vdd, before=5e-9):
    """Moments to read each code, `before` ahead of each rising DVALID.

    The co-simulated register leaves DOUT out, so a code is read at the end of cycle 13
    from the N array's controls (bits 9 to 1) and the comparator (bit 0). Those have
    held since the last decision, and the controls return to the start code as DVALID
    rises.
    """
    rises = crossings(time, dvalid, vdd / 2, "rise")
    if rises.size and rises[0] - before < time[0]:
        raise ValueError(f"DVALID rises at {rises[0]:.4g} s, before a code can be read")
    return rises - before


def word_at(time, bits, moment, vdd):
    """The binary word carried by `bits` (MSB first) at one moment."""
    return int(codes_at(time, bits, [moment], vdd)[0])


def codes_at(time, bits, times, vdd, margin=0.1):
    """Read the binary word carried by `bits` (MSB first) at each of `times`.

    A bit that sits more than `margin` x VDD away from both rails is an
    unknown or moving output, and is an error rather than a guess.
    """
    if len(bits) == 0:
        raise ValueError("no bits given")
    codes = []
    for moment in times:
        if not time[0] <= moment <= time[-1]:
            raise ValueError(f"read time {moment:.4g} s outside the waveform")
        code = 0
        for index, bit in enumerate(bits):
            level = float(np.interp(moment, time, bit))
            if margin * vdd < level < (1 - margin) * vdd:
                raise ValueError(f"bit {len(bits) - 1 - index} at {level:.3f} V at {moment:.4g} s is not a logic level")
            code = 2 * code + (level > vdd / 2)
        codes.append(code)
    return np.array(codes)


def rising_steps(codes, ideal_step):
    """Steps between neighbouring inputs across which the code rises by half the ideal step."""
    codes = np.asarray(codes, dtype=float)
    if codes.size < 2:
        raise ValueError("need two or more codes")
    return int(np.sum(np.diff(codes) >= ideal_step / 2))


def line_fit(inputs, codes):
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if inputs.shape != codes.shape or inputs.ndim != 1 or inputs.size < 3:
        raise ValueError("need three or more inputs, one code each")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(codes))):
        raise ValueError("an input or a code is not a finite number")
    slope, intercept = np.polyfit(inputs, codes, 1)
    return slope, intercept


def fit_error_lsb(inputs, codes):
    """Largest distance of the codes from their least-squares line, in LSB."""
    slope, intercept = line_fit(inputs, codes)
    return float(np.max(np.abs(np.asarray(codes) - (slope * np.asarray(inputs) + intercept))))


def full_scale_v(inputs, codes):
    """Half the differential input span of 1024 codes on the fitted line, in volts.

    The line's offset is left out, so this is the range each way about the input
    that reads mid-scale, past which the codes stop at 0 or 1023.
    """
    slope, _ = line_fit(inputs, codes)
    rise = slope * np.ptp(np.asarray(inputs, dtype=float))
    if not rise >= 1:
        raise ValueError(f"the fitted line rises by {rise:.3g} codes over the inputs, not one or more")
    return float(FULL_SCALE_CODES / 2 / slope)


def gain_error_pct(inputs, codes, vref):
    """Fitted slope against the ideal 1024 codes over 2 VREF, in percent."""
    slope, _ = line_fit(inputs, codes)
    ideal = FULL_SCALE_CODES / (2 * vref)
    return float((slope / ideal - 1) * 100)
