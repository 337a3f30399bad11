from pathlib import Path

import numpy as np
import pytest

from urbolt import linearity
from urbolt.linearity import LinearityError

CASES = Path(__file__).parent / "cases"


def ramp_codes(widths, per_lsb=20, overrange=3):
    """Codes of a ramp through a quantiser whose codes 1 to 1022 have the given widths (LSB)."""
    thresholds = np.concatenate([[0.0], np.cumsum(widths)])
    points = np.arange(-overrange * per_lsb, int(round((thresholds[-1] + overrange) * per_lsb)))
    return np.searchsorted(thresholds, (points + 0.5) / per_lsb, side="right")


def widths_with(changes):
    widths = np.ones(1022)
    for code, width in changes.items():
        widths[code - 1] = width
    return widths


def test_ideal_quantiser_has_no_dnl_or_inl():
    figures = linearity.ramp_linearity(ramp_codes(np.ones(1022)))
    assert figures["hits_per_code"] == pytest.approx(20)
    assert figures["dnl_resolution_lsb"] == pytest.approx(0.05)
    assert np.max(np.abs(figures["dnl"])) < 1e-12
    assert np.max(np.abs(figures["inl_endpoint"])) < 1e-9
    assert np.max(np.abs(figures["inl_best_fit"])) < 1e-9
    assert figures["missing"] == []
    assert figures["missing_codes"] == 0


def test_missing_code_is_found():
    figures = linearity.ramp_linearity(ramp_codes(widths_with({299: 1.5, 300: 0, 301: 1.5})))
    assert figures["missing"] == [300]
    assert figures["missing_codes"] == 1
    assert figures["worst_code"] == 300
    assert figures["dnl_min_lsb"] == pytest.approx(-1)
    assert figures["dnl_max_lsb"] == pytest.approx(0.5)


@pytest.mark.parametrize("wide, narrow", [(200, 800), (800, 200)])
def test_wide_code_is_the_worst_either_way(wide, narrow):
    figures = linearity.ramp_linearity(ramp_codes(widths_with({wide: 1.6, narrow: 0.6})))
    assert figures["worst_code"] == wide
    assert figures["dnl_worst_lsb"] == pytest.approx(0.6, abs=0.002)
    assert figures["dnl_max_lsb"] == pytest.approx(0.6, abs=0.002)
    assert figures["dnl_min_lsb"] == pytest.approx(-0.4, abs=0.002)
    assert figures["missing"] == []


@pytest.mark.parametrize("wide, narrow", [(200, 800), (800, 200)])
def test_narrow_code_is_the_worst_either_way(wide, narrow):
    figures = linearity.ramp_linearity(ramp_codes(widths_with({wide: 1.3, narrow: 0.35})))
    assert figures["worst_code"] == narrow
    assert figures["dnl_worst_lsb"] == pytest.approx(-0.65, abs=0.002)


@pytest.mark.parametrize("peak", [2.0, -2.0])
def test_inl_of_a_bow(peak):
    # transitions bowed by `peak` LSB at mid-range and none at the ends
    steps = np.arange(1023)
    share = steps / 1022
    transitions = steps + 4 * peak * share * (1 - share)
    figures = linearity.ramp_linearity(ramp_codes(np.diff(transitions), per_lsb=100))
    assert figures["inl_endpoint_lsb"] == pytest.approx(peak, abs=0.02)
    # the bow is flat to within the record's resolution for some 30 codes either side of its peak
    assert abs(figures["inl_endpoint_code"] - 512) < 50
    # A parabola less its best-fit line leaves two thirds of its peak at the ends, of the other sign.
    assert figures["inl_best_fit_lsb"] == pytest.approx(-2 * peak / 3, abs=0.02)
    assert figures["inl_best_fit_code"] in (1, 1023)
    assert figures["inl_best_fit"][511] == pytest.approx(peak / 3, abs=0.02)
    assert figures["missing"] == []


def test_sixteen_hits_a_code_are_enough():
    assert linearity.ramp_linearity(ramp_codes(np.ones(1022), per_lsb=16))["hits_per_code"] == pytest.approx(16)


def test_too_few_hits_a_code_fail():
    with pytest.raises(LinearityError, match="hits a code"):
        linearity.ramp_linearity(ramp_codes(np.ones(1022), per_lsb=10))


def test_ramp_short_of_an_end_fails():
    codes = ramp_codes(np.ones(1022))
    with pytest.raises(LinearityError, match="both ends"):
        linearity.ramp_linearity(codes[codes > 0])
    with pytest.raises(LinearityError, match="both ends"):
        linearity.ramp_linearity(codes[codes < 1023])


def test_code_out_of_range_fails():
    codes = ramp_codes(np.ones(1022))
    codes[5] = 1024
    with pytest.raises(LinearityError, match="outside"):
        linearity.ramp_linearity(codes)


def test_missing_garbled_or_short_file_fails(tmp_path):
    with pytest.raises(LinearityError, match="no such"):
        linearity.read_ramp(tmp_path / "absent.txt")
    with pytest.raises(LinearityError, match="not a code"):
        linearity.read_ramp(CASES / "linearity_garbled.txt")
    with pytest.raises(LinearityError):
        linearity.read_ramp(CASES / "linearity_short.txt")


def write_run(folder, codes):
    folder.mkdir(parents=True)
    (folder / "model_codes.txt").write_text("".join(f"{code}\n" for code in codes))


def test_summary_plots_the_run_with_the_largest_dnl(tmp_path, capsys):
    write_run(tmp_path / "nominal" / "tt", ramp_codes(widths_with({400: 1.2, 401: 0.8})))
    write_run(tmp_path / "mismatch" / "tt_sample_1", ramp_codes(widths_with({600: 1.5, 601: 0.5})))
    write_run(tmp_path / "mismatch" / "tt_sample_2", ramp_codes(np.ones(1022)))
    table, picture = tmp_path / "linearity.csv", tmp_path / "linearity.png"
    status = linearity.main(["summary", str(tmp_path / "nominal"), str(tmp_path / "mismatch"),
                             "--table", str(table), "--plot", str(picture)])
    assert status == 0
    output = capsys.readouterr().out
    assert "plot of tt sample 1" in output
    rows = table.read_text().splitlines()
    assert [row.split(",")[0] for row in rows[1:]] == ["tt nominal", "tt sample 1", "tt sample 2"]
    assert picture.stat().st_size > 1000


def test_run_names():
    assert linearity.run_name("build/x/tt") == "tt nominal"
    assert linearity.run_name("build/x/slow_cold_workers_2.0_sample_3") == "slow_cold sample 3"
    assert linearity.run_name("build/x/tt_sample_12") == "tt sample 12"


def test_summary_without_runs_fails(tmp_path):
    assert linearity.main(["summary", str(tmp_path), "--table", str(tmp_path / "table.csv")]) == 1
