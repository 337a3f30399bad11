"""Front-end transfer at balance from the front_end testbench."""

from pathlib import Path

import numpy as np

from urbolt.waves import read_wrdata

HOLDS = 37
STEP_BEFORE = 65e-9
READ_TIME = 128e-9
BITS = 10
# The code comes from the attenuation alone, so the sampler's injection gain (up to 1.5 %)
# leaves the plates up to 7 LSB from balance at full scale. Further than this, the DAC
# did not reach the code's state.
BALANCE_LIMIT_LSB = 16.0

CONTROLS = [f"v(d{side}{bit})" for side in "pn" for bit in range(BITS)]
PLATES = ["v(inp_src)", "v(inn_src)", "v(xcore.topp)", "v(xcore.topn)", "v(vref)"]


def at(time, values, moment):
    if not time[0] <= moment <= time[-1]:
        raise ValueError(f"read time {moment:.4g} s outside the waveform")
    return float(np.interp(moment, time, values))


def attenuation(path):
    """Top-plate attenuation from the P array's bit 9 step at Vid = 0."""
    time, waves = read_wrdata(path, PLATES)
    before = at(time, waves["v(xcore.topp)"], STEP_BEFORE)
    after = at(time, waves["v(xcore.topp)"], READ_TIME)
    reference = at(time, waves["v(vref)"], READ_TIME)
    value = 2 * (before - after) / reference
    if not 0.8 < value < 1.0:
        raise ValueError(f"{path}: attenuation {value:.4f} from the bit 9 step is not plausible")
    return value, reference


def decided_code(levels, vdd):
    """Code of the decided bits 9 to 1 from the DAC controls at the last decision.

    N carries the decisions and P their complement, and bit 0 is on trial at
    VREF on both sides. Any other pattern means the DAC was not in that state.
    """
    bits = {}
    for name, level in levels.items():
        if 0.1 * vdd < level < 0.9 * vdd:
            raise ValueError(f"control {name} at {level:.3f} V is not a logic level")
        bits[name] = int(level > vdd / 2)
    if bits["v(dp0)"] != 1 or bits["v(dn0)"] != 1:
        raise ValueError("bit 0 is not on trial on both sides")
    code = 0
    for bit in range(1, BITS):
        decision = bits[f"v(dn{bit})"]
        if bits[f"v(dp{bit})"] != 1 - decision:
            raise ValueError(f"bit {bit} does not drive P with the complement of N")
        code += decision << bit
    return code


def hold(path, vdd, gain, reference):
    """Input, plate residual and input seen at balance for one hold."""
    time, waves = read_wrdata(path, PLATES + CONTROLS)
    vid = at(time, waves["v(inp_src)"] - waves["v(inn_src)"], READ_TIME)
    residual = at(time, waves["v(xcore.topp)"] - waves["v(xcore.topn)"], READ_TIME)
    code = decided_code({name: at(time, waves[name], READ_TIME) for name in CONTROLS}, vdd)
    lsb = gain * 2 * reference / 2**BITS
    if abs(residual) > BALANCE_LIMIT_LSB * lsb:
        raise ValueError(f"{path}: plates {residual * 1e3:.2f} mV from balance at code {code}")
    seen = residual + gain * reference / 512 * (code - 511)
    return vid, residual, seen


def analyse(folder, vdd, holds=HOLDS):
    folder = Path(folder)
    gain, reference = attenuation(folder / "front_end_step.txt")
    rows = np.array([hold(folder / f"front_end_hold_{index}", vdd, gain, reference) for index in range(holds)])
    vid, residual, seen = rows.T
    if np.any(np.diff(vid) <= 0):
        raise ValueError("the held inputs do not rise from hold to hold")

    # departure from the straight line, in LSB at the comparator
    slope, intercept = np.polyfit(vid, seen, 1)
    if not 0.9 < slope < 1.1:
        raise ValueError(f"held transfer slope {slope:.4f} is not near one (sides or sign swapped?)")
    lsb = gain * 2 * reference / 2**BITS
    departure = (seen - (slope * vid + intercept)) / lsb
    curve = np.column_stack([vid, seen, departure])
    figures = {
        "transfer_error_lsb": float(np.max(np.abs(departure))),
        "attenuation": gain,
        "held_gain_pct": (slope - 1) * 100,
        "held_offset_mv": intercept * 1e3,
    }
    return figures, curve


def write_curve(path, curve):
    header = "vid_v seen_v departure_lsb"
    np.savetxt(path, curve, fmt="%.9e", header=header, comments="")


def read_curve(path):
    """The residual curve as written by `write_curve`."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no residual curve")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["vid_v", "seen_v", "departure_lsb"]:
        raise ValueError(f"{path}: not a residual curve")
    try:
        curve = np.loadtxt(lines[1:], ndmin=2)
    except ValueError:
        raise ValueError(f"{path}: not a number in the residual curve") from None
    if curve.shape[1] != 3 or curve.shape[0] < 3:
        raise ValueError(f"{path}: residual curve needs three columns and three rows")
    return curve
