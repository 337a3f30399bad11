import numpy as np
import pytest

from urbolt.delay import decision_delay, worst_delay, worst_from_file
from urbolt.waves import read_wrdata

PERIOD = 62.5e-9
EDGE = 100e-12
WINDOW = (5e-9, 60e-9)


def ramp(time, start, low, high):
    """A 100 ps edge from low to high starting at start."""
    return low + (high - low) * np.clip((time - start) / EDGE, 0, 1)


def cycle(delay, direction="rise"):
    """One period: reset half, then the clock falls and the decision moves delay later."""
    time = np.linspace(0, PERIOD, 12501)
    clock = ramp(time, 0, 0, 1.8) - ramp(time, PERIOD / 2, 0, 1.8)
    move = PERIOD / 2 + delay
    if direction == "rise":
        decision = ramp(time, move, 0, 1.8)
    else:
        decision = ramp(time, move, 1.8, 0)
    return time, clock, decision


def test_known_delay():
    time, clock, decision = cycle(1.5e-9)
    delay = decision_delay(time, clock, decision, WINDOW, 0.9, 0.9, "rise")
    assert delay == pytest.approx(1.5e-9, rel=0.01)


def test_known_delay_falling_decision():
    time, clock, decision = cycle(3.2e-9, "fall")
    delay = decision_delay(time, clock, decision, WINDOW, 0.9, 0.9, "fall")
    assert delay == pytest.approx(3.2e-9, rel=0.01)


def test_decision_before_clock_edge_fails():
    time, clock, decision = cycle(-2e-9)
    with pytest.raises(ValueError, match="before the clock edge"):
        decision_delay(time, clock, decision, WINDOW, 0.9, 0.9, "rise")


def test_rising_clock_in_place_of_falling_fails():
    time, clock, decision = cycle(1.5e-9)
    with pytest.raises(ValueError, match="not high"):
        decision_delay(time, 1.8 - clock, decision, WINDOW, 0.9, 0.9, "rise")


def test_decision_the_wrong_way_fails():
    time, clock, decision = cycle(1.5e-9)
    with pytest.raises(ValueError, match="wrong way"):
        decision_delay(time, clock, decision, WINDOW, 0.9, 0.9, "fall")


def test_decision_after_evaluation_fails():
    time = np.linspace(0, 2 * PERIOD, 25001)
    clock = ramp(time, 0, 0, 1.8) - ramp(time, PERIOD / 2, 0, 1.8) + ramp(time, PERIOD, 0, 1.8)
    decision = ramp(time, PERIOD + 1e-9, 0, 1.8)
    with pytest.raises(ValueError, match="while the clock is low"):
        decision_delay(time, clock, decision, (5e-9, PERIOD + 5e-9), 0.9, 0.9, "rise")


def test_no_decision_fails():
    time, clock, _ = cycle(1.5e-9)
    with pytest.raises(ValueError, match="found 0"):
        decision_delay(time, clock, np.zeros_like(time), WINDOW, 0.9, 0.9, "rise")


def test_worst_in_both_orders():
    assert worst_delay([1.2e-9, 2.7e-9]) == 2.7e-9
    assert worst_delay([2.7e-9, 1.2e-9]) == 2.7e-9


def test_worst_rejects_empty_and_negative():
    with pytest.raises(ValueError):
        worst_delay([])
    with pytest.raises(ValueError):
        worst_delay([1e-9, -1e-9])


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(ValueError, match="no such"):
        read_wrdata(tmp_path / "comparator_delay.txt", ["comp_clk", "q"])


def test_garbled_wrdata_fails(tmp_path):
    wave = tmp_path / "comparator_delay.txt"
    wave.write_text(" time comp_clk q\n 0 1.8 0\n 1e-9 1.8 garbled\n")
    with pytest.raises(ValueError, match="not a number"):
        read_wrdata(wave, ["comp_clk", "q"])


def test_worst_from_file(tmp_path):
    time, clock, rise = cycle(1.5e-9)
    _, _, fall = cycle(2.5e-9, "fall")
    wave = tmp_path / "comparator_delay.txt"
    lines = [" time comp_clk q qfall"]
    lines += [f" {t:.6e} {c:.6e} {r:.6e} {f:.6e}" for t, c, r, f in zip(time, clock, rise, fall)]
    wave.write_text("\n".join(lines) + "\n")
    worst = worst_from_file(wave, 1.8, [(WINDOW, "q", "rise"), (WINDOW, "qfall", "fall")])
    assert worst == pytest.approx(2.5e-9, rel=0.01)


def test_worst_from_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such"):
        worst_from_file(tmp_path / "absent.txt", 1.8, [(WINDOW, "q", "rise")])
