import numpy as np
import pytest

from urbolt.kickback import analyse, kickback, main

VDD = 1.8
EDGE = 281.25e-9


def decision(steps, clock_starts_high=True):
    """Held difference of 0.5 mV, reset-high clock that falls at EDGE, then steps of (time, offset)."""
    time = np.linspace(200e-9, 375e-9, 17501)
    clock = np.where((time >= EDGE) & (time < EDGE + 31.25e-9), 0.0, VDD)
    if not clock_starts_high:
        clock = VDD - clock
    difference = np.full_like(time, 0.5e-3)
    for moment, offset in steps:
        difference[time >= moment] = 0.5e-3 + offset
    return time, difference, clock


def write_wrdata(path, time, difference, clock):
    lines = ["  time  v(xcore.topp)  v(xcore.topn)  v(comp_clk)"]
    for row in zip(time, 0.9 + difference / 2, 0.9 - difference / 2, clock):
        lines.append(" ".join(f"{value:.12e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def test_known_step():
    time, difference, clock = decision([(EDGE + 1e-9, 30e-6)])
    excursion, edge = kickback(time, difference, clock)
    assert edge == pytest.approx(EDGE, abs=0.1e-9)
    assert excursion == pytest.approx(30e-6, rel=1e-6)


def test_step_before_the_edge_is_not_kickback():
    time, difference, clock = decision([(EDGE - 5e-9, 200e-6)])
    excursion, _ = kickback(time, difference, clock)
    assert excursion == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("first, second, worst", [
    (20e-6, -50e-6, -50e-6),
    (-20e-6, 50e-6, 50e-6),
    (-70e-6, 40e-6, -70e-6),
    (70e-6, -40e-6, 70e-6),
])
def test_worst_pick(first, second, worst):
    time, difference, clock = decision([(EDGE + 1e-9, first), (EDGE + 35e-9, second)])
    excursion, _ = kickback(time, difference, clock)
    assert excursion == pytest.approx(worst, rel=1e-6)


def test_swapped_clock_fails():
    time, difference, clock = decision([(EDGE + 1e-9, 30e-6)], clock_starts_high=False)
    with pytest.raises(ValueError, match="starts low"):
        kickback(time, difference, clock)


def test_two_decisions_fail():
    time, difference, clock = decision([])
    clock = np.where((time >= 340e-9) & (time < 350e-9), 0.0, clock)
    with pytest.raises(ValueError, match="falls 2 times"):
        kickback(time, difference, clock)


def test_whole_file(tmp_path):
    time, difference, clock = decision([(EDGE + 1e-9, -42e-6)])
    path = tmp_path / "kickback.txt"
    write_wrdata(path, time, difference, clock)
    assert analyse(path)["kickback_uv"] == pytest.approx(42, rel=1e-3)


def test_missing_file(tmp_path, monkeypatch, capsys):
    with pytest.raises(ValueError):
        analyse(tmp_path / "kickback.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main() != 0
    assert "error" in capsys.readouterr().err


def test_garbled_file(tmp_path):
    path = tmp_path / "kickback.txt"
    path.write_text("time v(xcore.topp) v(xcore.topn) v(comp_clk)\n0 0.9 0.9 1.8\n1e-9 0.9 0.9\n")
    with pytest.raises(ValueError, match="fields"):
        analyse(path)
