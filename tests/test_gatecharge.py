import numpy as np
import pytest

from urbolt.gatecharge import LSB_V, analyse, charge, nonlinear_charge, plate_capacitance


def test_charge_of_constant_current():
    time = np.linspace(0, 1e-6, 101)
    assert charge(time, np.full(101, 2e-6))[-1] == pytest.approx(2e-12)


def test_linear_charge_leaves_nothing():
    difference = np.linspace(-0.9, 0.9, 201)
    residual = nonlinear_charge(difference, 100e-15 * difference / 2, -100e-15 * difference / 2)
    assert np.max(np.abs(residual)) < 1e-20


def test_cubic_charge_known_residual():
    # least squares puts the line of x^3 on [-1, 1] at 0.6 x
    difference = np.linspace(-1, 1, 2001)
    cubic = 10e-15 * difference**3
    residual = nonlinear_charge(difference, cubic, -cubic)
    best = 10e-15 * (difference**3 - 0.6 * difference)
    assert np.max(np.abs(residual - best)) < 2e-17


def test_worst_sign_in_both_orders():
    difference = np.linspace(-1, 1, 2001)
    bump = 4e-15 * np.exp(-((difference - 0.5) / 0.05) ** 2)
    high = np.max(np.abs(nonlinear_charge(difference, bump, np.zeros_like(bump))))
    low = np.max(np.abs(nonlinear_charge(difference, -bump, np.zeros_like(bump))))
    assert high == pytest.approx(low)
    assert high > 1.5e-15


def test_no_range_fails():
    with pytest.raises(ValueError):
        nonlinear_charge(np.zeros(50), np.zeros(50), np.zeros(50))


def test_plate_capacitance_known():
    time = np.linspace(0, 2e-6, 201)
    voltage = np.linspace(0.45, 1.35, 201)
    current = np.full(201, 8e-12 * 0.9 / 2e-6)
    assert plate_capacitance(time, voltage, current) == pytest.approx(8e-12)


def test_plate_capacitance_needs_a_swing():
    time = np.linspace(0, 2e-6, 201)
    with pytest.raises(ValueError, match="swings"):
        plate_capacitance(time, np.full(201, 0.9), np.full(201, 1e-6))


def test_plate_capacitance_implausible_fails():
    time = np.linspace(0, 2e-6, 201)
    with pytest.raises(ValueError, match="plausible"):
        plate_capacitance(time, np.linspace(0.45, 1.35, 201), np.full(201, 1e-3))


def write_ramp(path, peak_charge, array=8e-12):
    time = np.linspace(0, 2.4e-6, 2401)
    difference = np.clip((time - 0.2e-6) / 2e-6 * 1.8 - 0.9, -0.9, 0.9)
    shape = np.tanh(difference / 0.1) - difference / 0.9
    gate = np.gradient(peak_charge * shape / 2, time)
    plate = 0.9 + difference / 2
    plate_current = np.gradient(array * plate, time)
    rows = ["time v(topp) v(topn) i(vgatep) i(vgaten) v(plate) i(vplate)"]
    for values in zip(time, plate, 0.9 - difference / 2, gate, -gate, plate, plate_current):
        rows.append(" ".join(f"{value:.9e}" for value in values))
    path.write_text("\n".join(rows) + "\n")


def test_smaller_array_gives_larger_error(tmp_path):
    write_ramp(tmp_path / "large.txt", 10e-15, array=8e-12)
    write_ramp(tmp_path / "small.txt", 10e-15, array=4e-12)
    large = analyse(tmp_path / "large.txt")
    small = analyse(tmp_path / "small.txt")
    assert small["balance_error_mv"] == pytest.approx(2 * large["balance_error_mv"], rel=0.02)


def test_file_figures_scale_with_charge(tmp_path):
    write_ramp(tmp_path / "one.txt", 10e-15)
    write_ramp(tmp_path / "two.txt", 20e-15)
    one = analyse(tmp_path / "one.txt")
    two = analyse(tmp_path / "two.txt")
    assert two["nonlinear_charge_fc"] == pytest.approx(2 * one["nonlinear_charge_fc"], rel=0.02)
    assert one["array_pf"] == pytest.approx(8.0, rel=0.01)
    assert one["balance_error_mv"] == pytest.approx(2 * one["nonlinear_charge_fc"] * 1e-15 / 8e-12 * 1e3, rel=0.01)
    assert one["balance_error_lsb"] == pytest.approx(one["balance_error_mv"] * 1e-3 / LSB_V)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        analyse(tmp_path / "absent.txt")


def test_short_file_fails(tmp_path):
    (tmp_path / "short.txt").write_text("time v(topp) v(topn) i(vgatep) i(vgaten) v(plate) i(vplate)\n0 0 0 0 0 0 0\n1e-9 0 0 0 0 0 0\n")
    with pytest.raises(ValueError, match="ramp"):
        analyse(tmp_path / "short.txt")
