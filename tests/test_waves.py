import numpy as np
import pytest

from urbolt.waves import crossings, read_wrdata, write_wrdata


def write(path, text):
    path.write_text(text)
    return path


def test_reads_named_columns(tmp_path):
    wave = write(tmp_path / "w.txt", "time v(a) v(b)\n0 0.0 1.0\n1e-9 0.5 2.0\n2e-9 1.0 3.0\n")
    time, columns = read_wrdata(wave, ["v(b)", "v(a)"])
    assert time[-1] == pytest.approx(2e-9)
    assert columns["v(b)"][1] == 2.0
    assert columns["v(a)"][2] == 1.0


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such"):
        read_wrdata(tmp_path / "absent.txt", ["v(a)"])


def test_missing_column_fails(tmp_path):
    wave = write(tmp_path / "w.txt", "time v(a)\n0 0\n1 1\n")
    with pytest.raises(ValueError, match="missing"):
        read_wrdata(wave, ["v(q)"])


def test_garbled_line_fails(tmp_path):
    wave = write(tmp_path / "w.txt", "time v(a)\n0 0\n1 x1\n")
    with pytest.raises(ValueError, match="not a number"):
        read_wrdata(wave, ["v(a)"])


def test_short_line_fails(tmp_path):
    wave = write(tmp_path / "w.txt", "time v(a) v(b)\n0 0 0\n1 1\n")
    with pytest.raises(ValueError, match="fields"):
        read_wrdata(wave, ["v(a)"])


def test_crossing_times_and_direction():
    time = np.linspace(0, 10e-9, 1001)
    ramp = np.where(time < 5e-9, time / 5e-9, 2 - time / 5e-9)
    rise = crossings(time, ramp, 0.25, "rise")
    fall = crossings(time, ramp, 0.25, "fall")
    assert rise == pytest.approx([1.25e-9], rel=1e-6)
    assert fall == pytest.approx([8.75e-9], rel=1e-6)


def test_bad_edge_name_fails():
    with pytest.raises(ValueError):
        crossings([0, 1], [0, 1], 0.5, "up")


def test_written_wrdata_reads_back(tmp_path):
    time = np.array([0.0, 1e-9, 2e-9])
    columns = {"v(a)": np.array([0.1, -0.2, 0.3]), "v(b)": np.array([1.0, 2.0, 3.0])}
    write_wrdata(tmp_path / "w.txt", time, columns)
    read_time, read = read_wrdata(tmp_path / "w.txt", ["v(b)", "v(a)"])
    assert np.allclose(read_time, time)
    assert np.allclose(read["v(a)"], columns["v(a)"])
    assert np.allclose(read["v(b)"], columns["v(b)"])
