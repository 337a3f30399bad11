"""Kickback of one comparator decision onto the held top plates."""

import numpy as np

from urbolt.post import report
from urbolt.waves import crossings, read_wrdata

REFERENCE_LEAD = 0.2e-9


def kickback(time, difference, clock, lead=REFERENCE_LEAD):
    """Largest excursion of difference from its value just before the decision.

    The clock must start high (reset) and fall exactly once to evaluate. The
    reference is read lead seconds before that edge, and the excursion is taken
    from the edge to the end of the waveform, which covers the decision and the
    reset that follows. Returns (excursion, edge time), the excursion signed.
    """
    time = np.asarray(time, dtype=float)
    difference = np.asarray(difference, dtype=float)
    clock = np.asarray(clock, dtype=float)
    level = 0.5 * (np.max(clock) + np.min(clock))
    if clock[0] < level:
        raise ValueError("comp_clk starts low; it must start high in reset")
    falls = crossings(time, clock, level, "fall")
    if falls.size != 1:
        raise ValueError(f"comp_clk falls {falls.size} times, expected one decision")
    edge = falls[0]
    if edge - lead < time[0]:
        raise ValueError("no waveform before the decision")

    reference = np.interp(edge - lead, time, difference)
    after = time >= edge
    deviation = difference[after] - reference
    worst = np.argmax(np.abs(deviation))
    return deviation[worst], edge


def analyse(path):
    time, waves = read_wrdata(path, ["v(xcore.topp)", "v(xcore.topn)", "v(comp_clk)"])
    excursion, _ = kickback(time, waves["v(xcore.topp)"] - waves["v(xcore.topn)"], waves["v(comp_clk)"])
    return {"kickback_uv": abs(excursion) * 1e6}


def main():
    return report("kickback.txt", analyse)
