from pathlib import Path

import numpy as np
import pytest

from urbolt import calibration
from urbolt.model import RunError

CASES = Path(__file__).parent / "cases"
IDEAL = CASES / "model_ideal.params"


def params_file(folder, heading="# tt at 27 C", offset=0.0, table=None, half=0.0002, name="model.params"):
    """The ideal parameter file under a heading, with its offset and trim replaced."""
    table = table if table is not None else [(0, -0.0128), (32, 0.0), (63, 0.0124)]
    lines = [heading] if heading is not None else []
    for line in IDEAL.read_text().splitlines():
        key = line.split()[0]
        if key in ("trim_shift", "trim_half_shift"):
            continue
        lines.append(f"offset {offset}" if key == "offset" else line)
    lines += [f"trim_shift {code} {shift}" for code, shift in table] + [f"trim_half_shift {half}"]
    path = Path(folder) / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


# parameter files

def test_trim_parameters_are_read(tmp_path):
    trim = calibration.read_trim_parameters(params_file(tmp_path, "# fast_hot at 125 C", offset=-0.0004))
    assert (trim["corner"], trim["temperature"], trim["offset"], trim["half"]) == ("fast_hot", 125.0, -0.0004, 0.0002)
    assert calibration.mean_step(trim) == pytest.approx(0.0004)


@pytest.mark.parametrize("heading", [None, "# tt", "# tt at warm C"])
def test_parameters_without_corner_and_temperature_fail(tmp_path, heading):
    with pytest.raises(RunError):
        calibration.read_trim_parameters(params_file(tmp_path, heading))


@pytest.mark.parametrize("table", [[(0, -0.0128), (32, 0.0)], [(32, 0.0), (63, 0.0124)],
                                   [(0, 0.0128), (32, 0.0), (63, -0.0124)], [(0, -0.0128), (63, 0.0124), (63, 0.0125)]])
def test_parameters_with_a_bad_trim_table_fail(tmp_path, table):
    with pytest.raises(RunError, match="trim_shift"):
        calibration.read_trim_parameters(params_file(tmp_path, table=table))


@pytest.mark.parametrize("garbled", ["trim_half_shift 0.2m", "trim_half_shift nan"])
def test_parameters_with_a_garbled_value_fail(tmp_path, garbled):
    path = params_file(tmp_path)
    path.write_text(path.read_text().replace("trim_half_shift 0.0002", garbled))
    with pytest.raises(RunError, match="number"):
        calibration.read_trim_parameters(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(RunError, match="no parameter file"):
        calibration.read_trim_parameters(tmp_path / "model.params")


def test_run_folder_must_hold_one_parameter_file(tmp_path):
    with pytest.raises(RunError, match="0 model parameter files"):
        calibration.run_parameters(tmp_path)
    params_file(tmp_path / "spec" / "model" / "tt_1")
    assert calibration.run_parameters(tmp_path).parent.name == "tt_1"
    params_file(tmp_path / "spec" / "model" / "tt_2")
    with pytest.raises(RunError, match="2 model parameter files"):
        calibration.run_parameters(tmp_path)


def test_offset_is_replaced_once():
    assert calibration.with_offset("vref 1\noffset 0.0\nnoise 0\n", -0.002) == "vref 1\noffset -0.002\nnoise 0\n"
    with pytest.raises(RunError):
        calibration.with_offset("vref 1\n", 0.001)


# residuals

def test_residual_is_the_offset_less_the_shift(tmp_path):
    trim = calibration.read_trim_parameters(params_file(tmp_path, table=[(0, -0.0128), (32, 0.0), (63, 0.0248)]))
    assert calibration.residual(trim, 0.0041, 42) == pytest.approx(0.0041 - 10 * 0.0008)
    assert calibration.residual(trim, -0.0041, 22) == pytest.approx(-0.0041 + 10 * 0.0004)


def test_statistics_of_a_fixed_list():
    residuals = np.array([0.1, -0.2, 0.3, 0.6, -0.7, 0.0]) * 1e-3
    codes = np.array([30, 32, 0, 63, 40, 31])
    figures = calibration.residual_statistics(residuals, codes)
    sigma = np.sqrt(np.sum((residuals - 0.0167e-3) ** 2) / 5)
    assert figures["mean"] == pytest.approx(0.1e-3 / 6)
    assert figures["sigma"] == pytest.approx(sigma, rel=1e-3)
    assert figures["high"] == pytest.approx(0.1e-3 / 6 + 3 * sigma, rel=1e-3)
    assert figures["low"] == pytest.approx(0.1e-3 / 6 - 3 * sigma, rel=1e-3)
    assert figures["worst"] == pytest.approx(-0.7e-3)
    assert (figures["count"], figures["beyond"], figures["at_end"]) == (6, 2, 2)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_keeps_its_sign_in_either_order(order):
    residuals = np.array([0.6, -0.7, 0.65])[::order] * 1e-3
    assert calibration.residual_statistics(residuals, np.array([32, 32, 32]))["worst"] == pytest.approx(-0.7e-3)


@pytest.mark.parametrize("residuals, codes", [([], []), ([0.1e-3], [32]), ([0.1e-3, np.nan], [32, 32]),
                                              ([0.1e-3, 0.2e-3], [32])])
def test_statistics_of_too_few_or_unequal_lists_fail(residuals, codes):
    with pytest.raises(RunError):
        calibration.residual_statistics(np.array(residuals), np.array(codes))


def test_draws_are_fixed_and_of_the_sigma():
    first, again = calibration.drawn_mismatch(), calibration.drawn_mismatch()
    assert first.size == 200 and np.array_equal(first, again)
    assert first.std(ddof=1) == pytest.approx(2.87e-3, rel=0.15)


def test_cases_sit_where_they_are_named(tmp_path):
    trim = calibration.read_trim_parameters(params_file(tmp_path, offset=0.0005))
    named = dict(calibration.cases(trim))
    assert named["3 mV inserted"] == pytest.approx(0.0035)
    assert named["-3 mV inserted"] == pytest.approx(-0.0025)
    assert named["a quarter step inside the top"] == pytest.approx(0.0124 - 0.0001)
    assert named["a step past the bottom"] == pytest.approx(-0.0128 - 0.0004)


# drift and the rule

def drift(cooling_shift, heating_shift, size=400):
    """Residuals of sigma 0.1 mV about zero at 27 C, moved by a fixed amount at each end."""
    reference = np.random.default_rng(3).standard_normal(size)
    reference = 0.1e-3 * (reference - reference.mean()) / reference.std(ddof=1)
    return reference, {-40.0: reference + cooling_shift, 125.0: reference + heating_shift}


def test_rule_from_a_given_drift():
    # 3 sigma is 0.3 mV, so 0.2 mV of drift is allowed: 0.98 mV over 98 C gives 20 C up,
    # 0.335 mV over 67 C gives 40 C down
    reference, drifted = drift(-0.335e-3, 0.98e-3)
    limits = calibration.recalibration_limits(reference, drifted)
    assert limits == {"cooling": (40, False), "heating": (20, False)}
    assert calibration.recalibration_rule(limits) == 20


def test_rule_takes_the_tighter_side_either_way():
    reference, drifted = drift(-0.67e-3, 0.49e-3)
    limits = calibration.recalibration_limits(reference, drifted)
    assert limits == {"cooling": (20, False), "heating": (40, False)}
    assert calibration.recalibration_rule(limits) == 20


def test_rule_of_a_drift_that_stays_within_reaches_the_ends():
    reference, drifted = drift(-0.05e-3, 0.05e-3)
    assert calibration.recalibration_limits(reference, drifted) == {"cooling": (67, True), "heating": (98, True)}


def test_no_rule_when_the_calibration_itself_is_past_the_limit():
    reference, drifted = drift(0.0, 0.0)
    limits = calibration.recalibration_limits(reference * 2, {t: r * 2 for t, r in drifted.items()})
    assert limits["cooling"] == (None, False)
    assert calibration.recalibration_rule(limits) is None


@pytest.mark.parametrize("temperatures", [[125.0], [-40.0, -20.0, 125.0]])
def test_rule_needs_one_temperature_each_way(temperatures):
    reference, _ = drift(0.0, 0.0)
    with pytest.raises(RunError):
        calibration.recalibration_limits(reference, {temperature: reference for temperature in temperatures})


def test_rule_of_unequal_draws_fails():
    reference, drifted = drift(0.0, 0.0)
    drifted[125.0] = drifted[125.0][:-1]
    with pytest.raises(RunError):
        calibration.recalibration_limits(reference, drifted)


# the whole record on the ideal core

def test_record_on_ideal_parameters(tmp_path, capsys):
    # noise-free parts at every corner, a 0.5 mV step at 125 C and 0.3 mV at -40 C
    for corner in calibration.CORNERS:
        params_file(tmp_path / corner / "spec", f"# {corner} at 27 C")
    params_file(tmp_path / "tt_temp-40" / "spec", "# tt at -40 C", table=[(0, -0.0096), (32, 0.0), (63, 0.0093)],
                half=0.00015)
    params_file(tmp_path / "tt_temp125" / "spec", "# tt at 125 C", table=[(0, -0.016), (32, 0.0), (63, 0.0155)],
                half=0.00025)
    args = type("Args", (), {"folder": tmp_path, "draws": 40})
    calibration.record_command(args)
    out = capsys.readouterr().out
    assert "tt, drawn" in out and "fast_hot, drawn" in out
    assert "3 mV inserted" in out and "a step past the top" in out
    assert "recalibration rule: calibrate again after a temperature change of more than" in out
    table = (tmp_path / "residuals_tt.csv").read_text().splitlines()
    assert len(table) == 1 + 40 + 6
    # an ideal noise-free trim leaves at most half a step on every draw inside the range
    residuals = [float(line.split(",")[3]) for line in table[1:41]]
    assert max(abs(value) for value in residuals) <= 0.2 + 1e-6


def test_record_without_a_corner_fails(tmp_path):
    params_file(tmp_path / "tt" / "spec")
    args = type("Args", (), {"folder": tmp_path, "draws": 10})
    with pytest.raises(RunError, match="slow_cold"):
        calibration.record_command(args)


def test_record_with_a_run_at_the_wrong_temperature_fails(tmp_path):
    for corner in calibration.CORNERS:
        params_file(tmp_path / corner / "spec", f"# {corner} at 27 C")
    params_file(tmp_path / "tt_temp-40" / "spec", "# tt at 27 C")
    params_file(tmp_path / "tt_temp125" / "spec", "# tt at 125 C")
    args = type("Args", (), {"folder": tmp_path, "draws": 10})
    with pytest.raises(RunError, match="-40 C run holds tt at 27 C"):
        calibration.record_command(args)


# sign-off's verdict on a parameters-only run

UNMEASURED = (CASES / "calibration_unmeasured.txt").read_text()


def test_unmeasured_sine_rows_are_accepted():
    calibration.judge_block_runs(1, UNMEASURED)
    calibration.judge_block_runs(0, "model tt: trim_step_uv=474.02\n")


@pytest.mark.parametrize("status, output", [
    (1, "model tt frames=0.0: the command of bench model exited with 1: error: sampler: ngspice exited with 1\n"
        + UNMEASURED),
    (1, UNMEASURED + "row trim_residual, not measured: no line 'residual_offset_mv = number' was printed\n"),
    (1, "Not a sign-off.\n"),
    (2, UNMEASURED),
])
def test_failed_block_runs_are_refused(status, output):
    with pytest.raises(RunError):
        calibration.judge_block_runs(status, output)
