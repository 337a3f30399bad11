import pytest

from urbolt.logic import main, read_count

BENCH_LOG = """FAIL at 664063 ns, cycle 8: dp 1001100000, expected 1000100000
301 frames checked
failures = 12
rtl/sar_logic_tb.sv:192: $finish called at 301093750 (1ps)
"""


def test_known_count():
    assert read_count(BENCH_LOG, "failures") == 12


def test_names_kept_apart():
    log = "unknown_outputs = 3\nfailures = 0\n"
    assert read_count(log, "unknown_outputs") == 3
    assert read_count(log, "failures") == 0


def test_missing_count_fails():
    with pytest.raises(ValueError, match="found 0"):
        read_count("301 frames checked\n", "failures")


def test_repeated_count_fails():
    with pytest.raises(ValueError, match="found 2"):
        read_count("failures = 0\nfailures = 0\n", "failures")


@pytest.mark.parametrize("value", ["x", "-1", "0.5", ""])
def test_garbled_count_fails(value):
    with pytest.raises(ValueError):
        read_count(f"failures = {value}\n", "failures")


def test_missing_model_parameters_fail(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert main(["--work", str(tmp_path / "run")]) == 1
