"""Nonlinear part of the preamp's input charge, seen on the held top plates."""

import numpy as np

from urbolt.post import report
from urbolt.waves import read_wrdata

LSB_V = 2 * 1.0 / 1024
RAMP = (0.2e-6, 2.2e-6)


def charge(time, current):
    """Running integral of a current, trapezoidal, starting at zero."""
    steps = np.diff(time) * (current[1:] + current[:-1]) / 2
    return np.concatenate(([0.0], np.cumsum(steps)))


def nonlinear_charge(difference, charge_p, charge_n):
    """Residual of the differential gate charge after a straight-line fit.

    The straight part only scales the held difference, so it goes into the
    converter's gain. What is left is the charge that a balanced decision
    returns to the plates in a way no constant weight can follow.
    """
    differential = (charge_p - charge_n) / 2
    if difference.size < 10 or np.ptp(difference) <= 0:
        raise ValueError("the ramp covers no input range")
    slope, intercept = np.polyfit(difference, differential, 1)
    return differential - (slope * difference + intercept)


def plate_capacitance(time, voltage, current):
    """Capacitance of the array from the charge drawn over a voltage ramp."""
    swing = voltage[-1] - voltage[0]
    if abs(swing) < 0.1:
        raise ValueError("the array ramp swings less than 0.1 V")
    capacitance = abs(charge(time, current)[-1] / swing)
    if not 1e-12 < capacitance < 20e-12:
        raise ValueError(f"array capacitance {capacitance:.3g} F is not plausible")
    return capacitance


def analyse(path):
    names = ["v(topp)", "v(topn)", "i(vgatep)", "i(vgaten)", "v(plate)", "i(vplate)"]
    time, waves = read_wrdata(path, names)
    inside = (time >= RAMP[0]) & (time <= RAMP[1])
    if np.count_nonzero(inside) < 10:
        raise ValueError(f"{path}: the ramp from {RAMP[0]} to {RAMP[1]} s is not in the waveform")
    time = time[inside]

    # the array alone, without the top-plate parasitics, so the error is not understated
    array = plate_capacitance(time, waves["v(plate)"][inside], waves["i(vplate)"][inside])

    difference = waves["v(topp)"][inside] - waves["v(topn)"][inside]
    residual = nonlinear_charge(
        difference,
        charge(time, waves["i(vgatep)"][inside]),
        charge(time, waves["i(vgaten)"][inside]),
    )

    # both plates move, so the differential error is twice one side's
    peak = float(np.max(np.abs(residual)))
    error = 2 * peak / array
    return {
        "nonlinear_charge_fc": peak * 1e15,
        "array_pf": array * 1e12,
        "balance_error_mv": error * 1e3,
        "balance_error_lsb": error / LSB_V,
    }


def main():
    return report("gate_charge.txt", analyse)
