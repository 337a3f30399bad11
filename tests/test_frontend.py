import numpy as np
import pytest

from urbolt.frontend import (
    CONTROLS,
    HOLDS,
    PLATES,
    READ_TIME,
    STEP_BEFORE,
    analyse,
    decided_code,
    read_curve,
    write_curve,
)
from urbolt.waves import write_wrdata

VDD = 1.8
VREF = 1.0
GAIN = 0.96
LSB = GAIN * 2 * VREF / 1024


def controls(code):
    """DAC control levels at the last decision of `code`, N carrying the decisions."""
    levels = {}
    for bit in range(10):
        decision = (code >> bit) & 1
        levels[f"v(dn{bit})"] = VDD * (1 if bit == 0 else decision)
        levels[f"v(dp{bit})"] = VDD * (1 if bit == 0 else 1 - decision)
    return levels


def front_end_run(folder, bow_lsb=0.0, gain=GAIN, swap_sides=False, holds=HOLDS):
    """Step file and holds whose seen input is 1.01 Vid plus a cubic bow of known size."""
    time = np.array([0.0, STEP_BEFORE, 100e-9, READ_TIME, 130e-9])
    flat = np.ones_like(time)

    step = {name: 0.9 * flat for name in PLATES}
    step["v(vref)"] = VREF * flat
    step["v(xcore.topp)"] = np.where(time > 70e-9, 0.9 - gain * VREF / 2, 0.9)
    write_wrdata(folder / "front_end_step.txt", time, step)

    for index in range(holds):
        vid = -0.9 + 0.05 * index + 0.5e-3
        code = min(max(int(np.floor(512 + vid * 512 / (gain * VREF))), 0), 1023)
        decided = code & ~1
        seen = 1.01 * vid + bow_lsb * LSB * (vid / 0.9) ** 3
        residual = seen - gain * VREF / 512 * (decided - 511)
        waves = {
            "v(inp_src)": (0.9 + vid / 2) * flat,
            "v(inn_src)": (0.9 - vid / 2) * flat,
            "v(xcore.topp)": (0.9 + residual / 2) * flat,
            "v(xcore.topn)": (0.9 - residual / 2) * flat,
            "v(vref)": VREF * flat,
        }
        for name, level in controls(decided).items():
            if swap_sides:
                name = name.replace("dp", "dX").replace("dn", "dp").replace("dX", "dn")
            waves[name] = level * flat
        write_wrdata(folder / f"front_end_hold_{index}", time, waves)


def departure_of_bow(bow_lsb):
    """Largest distance of the bow from its own least-squares line, in LSB."""
    vid = -0.9 + 0.05 * np.arange(HOLDS) + 0.5e-3
    bow = bow_lsb * (vid / 0.9) ** 3
    slope, intercept = np.polyfit(vid, bow, 1)
    return np.max(np.abs(bow - slope * vid - intercept))


def test_straight_transfer_has_no_error(tmp_path):
    front_end_run(tmp_path)
    figures, curve = analyse(tmp_path, VDD)
    assert figures["transfer_error_lsb"] < 1e-3
    assert figures["attenuation"] == pytest.approx(GAIN, rel=1e-6)
    assert figures["held_gain_pct"] == pytest.approx(1.0, abs=1e-3)
    assert curve.shape == (HOLDS, 3)


@pytest.mark.parametrize("bow", [0.6, -0.6])
def test_known_bow_is_read_in_lsb(tmp_path, bow):
    front_end_run(tmp_path, bow_lsb=bow)
    figures, curve = analyse(tmp_path, VDD)
    expected = departure_of_bow(bow)
    assert figures["transfer_error_lsb"] == pytest.approx(expected, rel=0.02)
    # the sign of the bow survives in the curve
    assert np.sign(curve[-1, 2]) == np.sign(bow)


def test_other_attenuation_is_measured_not_assumed(tmp_path):
    front_end_run(tmp_path, bow_lsb=0.6, gain=0.93)
    figures, _ = analyse(tmp_path, VDD)
    assert figures["attenuation"] == pytest.approx(0.93, rel=1e-6)
    assert figures["transfer_error_lsb"] == pytest.approx(departure_of_bow(0.6) * GAIN / 0.93, rel=0.02)


def test_swapped_sides_fail(tmp_path):
    front_end_run(tmp_path, swap_sides=True)
    with pytest.raises(ValueError, match="slope"):
        analyse(tmp_path, VDD)


def test_missing_hold_fails(tmp_path):
    front_end_run(tmp_path, holds=HOLDS - 1)
    with pytest.raises(ValueError, match="no such wrdata file"):
        analyse(tmp_path, VDD)


def test_garbled_hold_fails(tmp_path):
    front_end_run(tmp_path)
    path = tmp_path / "front_end_hold_5"
    path.write_text(path.read_text().replace("e-01", "e-0x", 1))
    with pytest.raises(ValueError, match="not a number"):
        analyse(tmp_path, VDD)


def test_control_between_rails_fails():
    levels = controls(300)
    levels["v(dn4)"] = 0.9
    with pytest.raises(ValueError, match="not a logic level"):
        decided_code(levels, VDD)


def test_decided_code_reads_n_side():
    assert decided_code(controls(300), VDD) == 300
    assert decided_code(controls(301 & ~1), VDD) == 300


def test_curve_round_trip_and_garbled_curve(tmp_path):
    curve = np.array([[-0.9, -0.91, 0.1], [0.0, 0.0, -0.2], [0.9, 0.91, 0.1]])
    write_curve(tmp_path / "curve.txt", curve)
    assert np.allclose(read_curve(tmp_path / "curve.txt"), curve)
    (tmp_path / "bad.txt").write_text("vid_v seen_v departure_lsb\n0.1 x 0.2\n")
    with pytest.raises(ValueError):
        read_curve(tmp_path / "bad.txt")
    with pytest.raises(ValueError):
        read_curve(tmp_path / "missing.txt")


def test_controls_are_listed_for_both_sides():
    assert len(CONTROLS) == 20
