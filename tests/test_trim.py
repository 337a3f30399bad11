import pytest

from urbolt.model import RunError
from urbolt.trim import calibrated_code, main, noise_sigma, offset_mv, source_share, trim_range

VDD = 1.8


def calibration_log(code, vdd=VDD, half=0.0, short=0.0, dvalid=0.0):
    lines = [f"line_trim{bit} = {vdd if code >> bit & 1 else 0.0}" for bit in range(5, -1, -1)]
    lines += [f"line_trim_half = {half}", f"line_cal_short = {short}", f"dvalid_peak = {dvalid}",
              "plates_held_mv = 899.849", "plates_shorted_uv = 0.02"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("code", [0, 1, 32, 38, 25, 63])
def test_code_read_msb_first(code):
    assert calibrated_code(calibration_log(code), VDD) == code


def test_code_read_at_a_low_supply():
    log = calibration_log(38, vdd=1.62).replace("line_trim0 = 0.0", "line_trim0 = 0.15")
    assert calibrated_code(log, 1.62) == 38


@pytest.mark.parametrize("level", ["0.9", "0.2", "1.6"])
def test_line_between_levels_fails(level):
    log = calibration_log(38).replace("line_trim2 = 1.8", f"line_trim2 = {level}")
    with pytest.raises(RunError, match="trim2"):
        calibrated_code(log, VDD)


@pytest.mark.parametrize("options, word", [({"half": 1.8}, "trim_half"), ({"short": 1.8}, "cal_short"),
                                           ({"dvalid": 1.8}, "DVALID")])
def test_calibration_not_finished_fails(options, word):
    with pytest.raises(RunError, match=word):
        calibrated_code(calibration_log(38, **options), VDD)


@pytest.mark.parametrize("edit", [("line_trim4 = 0.0\n", ""), ("line_trim4 = 0.0", "line_trim4 = low"),
                                  ("dvalid_peak = 0.0\n", ""), ("line_trim4 = 0.0", "line_trim4 = 0.0\nline_trim4 = 0.0")])
def test_missing_or_garbled_line_fails(edit):
    log = calibration_log(38).replace(*edit)
    assert log != calibration_log(38)
    with pytest.raises(RunError):
        calibrated_code(log, VDD)


def test_offset_read_with_its_sign():
    assert offset_mv("offset_mv = -0.126953\n") == pytest.approx(-0.126953)
    assert offset_mv("offset_mv = 0.458984\n") == pytest.approx(0.458984)


@pytest.mark.parametrize("log", ["offset_mv = 39.99\n", "offset_mv = -40\n", "offset_mv = nan\n", "", "offset_mv = \n"])
def test_offset_at_the_range_end_or_garbled_fails(log):
    with pytest.raises(RunError):
        offset_mv(log)


def test_range_known_answer():
    figures = trim_range({0: 16.6699, 32: -0.0098, 63: -16.1621})
    assert figures["trim_range_up_mv"] == pytest.approx(16.1523)
    assert figures["trim_range_down_mv"] == pytest.approx(16.6797)
    assert figures["trim_step_mv"] == pytest.approx(32.832 / 63)


def test_range_of_a_reversed_trim_is_negative():
    figures = trim_range({0: -16.1621, 32: -0.0098, 63: 16.6699})
    assert figures["trim_range_up_mv"] == pytest.approx(-16.6797)
    assert figures["trim_range_down_mv"] == pytest.approx(-16.1523)
    assert figures["trim_step_mv"] < 0


@pytest.mark.parametrize("offsets", [{0: 16.7, 63: -16.2}, {0: 16.7, 32: float("nan"), 63: -16.2}])
def test_range_without_a_code_fails(offsets):
    with pytest.raises(RunError):
        trim_range(offsets)


def test_noise_read_in_volts():
    assert noise_sigma("preamp_uv = 120\nnoise_uv = 149.8\n") == pytest.approx(149.8e-6)


@pytest.mark.parametrize("log", ["noise_uv = 0\n", "noise_uv = -150\n", "noise_uv = 6000\n", "preamp_uv = 120\n"])
def test_implausible_or_missing_noise_fails(log):
    with pytest.raises(RunError):
        noise_sigma(log)


def test_run_without_sign_off_settings_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert main(["residual"], environ={"SIGNOFF_DIR": str(tmp_path)}) == 1


def test_unknown_mode_fails():
    with pytest.raises(SystemExit):
        main(["corners"], environ={})


def test_source_share_read():
    assert source_share("source_step_uv = 3012.2\nsource_share = 0.98276\n") == pytest.approx(0.98276)


@pytest.mark.parametrize("log", ["source_share = 1.02\n", "source_share = 0.5\n", "source_step_uv = 0.3\n"])
def test_implausible_or_missing_source_share_fails(log):
    with pytest.raises(RunError):
        source_share(log)
