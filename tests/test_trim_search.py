"""The trim benches' offset search, run in ngspice on an ideal comparator of known threshold."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from urbolt.model import RunError, printed_figure
from urbolt.trim import offset_mv

DECK = Path(__file__).resolve().parent.parent / "benches" / "trim_search.sp"
RESOLUTION_MV = 2 * 40 / 4096

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def ideal_deck(threshold_mv):
    """The search deck with its analog part swapped for a comparator that decides high
    above `threshold_mv` of differential input."""
    text = DECK.read_text()
    text = re.sub(r"^\.include \$ROOT/benches/trim_analog\.sp\n", ".param vdd=1.8\n", text, flags=re.M)
    ideal = (f"bq q 0 v = v(srcp) - v(srcn) > {threshold_mv}m ? 1.8 : 0\n"
             f"bqn qn 0 v = v(srcp) - v(srcn) > {threshold_mv}m ? 0 : 1.8\n"
             "rtopp topp 0 1k\nrcinp cinp 0 1k\n")
    text, count = re.subn(r"^xanalog .*\n(\+.*\n)+", ideal, text, flags=re.M)
    assert count == 1
    return text


def search(tmp_path, threshold_mv):
    (tmp_path / "run.sp").write_text(ideal_deck(threshold_mv))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout


@pytest.mark.parametrize("threshold_mv", [0.3, -0.3, 0.01, 2.0, -5.0, 12.8, -12.4, 39.0])
def test_search_finds_a_known_threshold_either_side(tmp_path, threshold_mv):
    status, log = search(tmp_path, threshold_mv)
    assert status == 0, log
    assert offset_mv(log) == pytest.approx(threshold_mv, abs=RESOLUTION_MV)


def test_calibrated_offset_takes_eight_trials(tmp_path):
    status, log = search(tmp_path, 0.21)
    assert status == 0, log
    assert printed_figure(log, "search_trials") == 8


@pytest.mark.parametrize("threshold_mv", [45.0, -45.0])
def test_threshold_beyond_the_range_fails(tmp_path, threshold_mv):
    status, log = search(tmp_path, threshold_mv)
    assert status != 0
    assert "search failed" in log
    with pytest.raises(RunError):
        offset_mv(log)


def test_comparator_of_swapped_sign_fails(tmp_path):
    text = ideal_deck(0.3).replace("> 0.3m ? 1.8 : 0", "> 0.3m ? 0 : 1.8X").replace("> 0.3m ? 0 : 1.8", "> 0.3m ? 1.8 : 0")
    text = text.replace("1.8X", "1.8")
    (tmp_path / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "search failed" in result.stdout


def test_undecided_comparator_fails(tmp_path):
    text = re.sub(r"\? (1\.8|0) : (1\.8|0)", "? 0.9 : 0.9", ideal_deck(0.3))
    (tmp_path / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "no clear decision" in result.stdout


# comparator_offset: the same search twice, the second with 3 mV inserted

OFFSET_DECK = DECK.parent / "comparator_offset.sp"


def ideal_offset_deck(threshold_mv, inserted_gain=1.0):
    """comparator_offset's search on a comparator that decides high above `threshold_mv`
    at its inputs; `inserted_gain` scales what reaches it of the inserted sources."""
    control = OFFSET_DECK.read_text().split(".control", 1)[1]
    return ("* offset search on an ideal comparator\n.param vdd=1.8\nvdd vdd 0 1.8\nvcm cm 0 0.9\n"
            "vdiffp srcp cm dc 0\nvdiffn srcn cm dc 0\nvinsertp srcq srcp dc 0\nvinsertn srcr srcn dc 0\n"
            f"bin cin 0 v = v(srcp) - v(srcn) + {inserted_gain} * (v(srcq, srcp) - v(srcr, srcn))\n"
            f"bq q 0 v = v(cin) > {threshold_mv}m ? 1.8 : 0\nbqn qn 0 v = v(cin) > {threshold_mv}m ? 0 : 1.8\n"
            ".control" + control)


def offset_search(tmp_path, text):
    (tmp_path / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout


@pytest.mark.parametrize("threshold_mv", [2.4, -2.4, 0.05, -7.5, 30.0])
def test_offset_search_finds_a_known_threshold_and_the_inserted_step(tmp_path, threshold_mv):
    status, log = offset_search(tmp_path, ideal_offset_deck(threshold_mv))
    assert status == 0, log
    assert printed_figure(log, "offset_mv") == pytest.approx(threshold_mv, abs=RESOLUTION_MV)
    assert printed_figure(log, "offset_check_mv") < RESOLUTION_MV


def test_offset_check_reads_an_inserted_step_that_falls_short(tmp_path):
    # half the inserted 3 mV reaches the comparator: the check reads 1.5 mV
    status, log = offset_search(tmp_path, ideal_offset_deck(1.0, inserted_gain=0.5))
    assert status == 0, log
    assert printed_figure(log, "offset_check_mv") == pytest.approx(1.5, abs=RESOLUTION_MV)


@pytest.mark.parametrize("threshold_mv", [41.0, -45.0])
def test_offset_beyond_the_range_fails(tmp_path, threshold_mv):
    status, log = offset_search(tmp_path, ideal_offset_deck(threshold_mv))
    assert status != 0
    assert "search failed" in log
