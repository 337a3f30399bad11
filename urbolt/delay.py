"""Comparator decision delay from the latch clock and the held decision."""

import numpy as np

from urbolt.waves import crossings, read_wrdata


def decision_delay(time, clock, decision, window, clock_level, decision_level, direction):
    """Time from the clock's falling edge to the decision crossing its level.

    The window spans one clock period that opens in reset (clock high). The
    decision must move once, in direction ("rise" or "fall"), while the clock
    is low. Any other pattern raises ValueError, because a swapped or misplaced
    edge would otherwise still give a delay of plausible size.
    """
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    decision = np.asarray(decision, dtype=float)
    start, stop = window
    if not start < stop:
        raise ValueError(f"empty window {window}")
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction must be 'rise' or 'fall', not {direction!r}")
    if time[0] > start or time[-1] < stop:
        raise ValueError(f"window {window} lies outside the waveform ({time[0]}, {time[-1]})")

    if np.interp(start, time, clock) <= clock_level:
        raise ValueError(f"clock is not high (reset) at the start of window {window}")

    clock_falls = _within(crossings(time, clock, clock_level, "fall"), start, stop)
    if len(clock_falls) != 1:
        raise ValueError(f"expected one falling clock edge in window {window}, found {len(clock_falls)}")
    edge = clock_falls[0]
    clock_rises = _within(crossings(time, clock, clock_level, "rise"), edge, stop)
    evaluate_end = clock_rises[0] if len(clock_rises) else stop

    other = "fall" if direction == "rise" else "rise"
    moves = _within(crossings(time, decision, decision_level, direction), start, stop)
    if np.any(moves < edge):
        raise ValueError(f"decision moved ({direction}) before the clock edge at {edge:.4e} s")
    if len(_within(crossings(time, decision, decision_level, other), start, stop)):
        raise ValueError(f"decision moved the wrong way ({other}) in window {window}")
    moves = moves[moves <= evaluate_end]
    if len(moves) != 1:
        raise ValueError(f"expected one {direction} of the decision while the clock is low, found {len(moves)}")

    return float(moves[0] - edge)


def worst_delay(delays):
    """Largest of a list of delays, which must all be finite and positive."""
    values = np.asarray(list(delays), dtype=float)
    if values.size == 0:
        raise ValueError("no delays to pick from")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError(f"delays must be finite and positive, got {values.tolist()}")
    return float(values.max())


def worst_from_file(path, vdd, decisions, clock="comp_clk"):
    """Worst delay over decisions, each (window, column, direction), at VDD/2."""
    columns = sorted({column for _, column, _ in decisions} | {clock})
    time, waves = read_wrdata(path, columns)
    delays = [
        decision_delay(time, waves[clock], waves[column], window, vdd / 2, vdd / 2, direction)
        for window, column, direction in decisions
    ]
    return worst_delay(delays)


def _within(times, start, stop):
    times = np.asarray(times, dtype=float)
    return times[(times >= start) & (times <= stop)]
