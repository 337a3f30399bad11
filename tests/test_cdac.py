import json
import os
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from urbolt.cdac import NETS, analyse, capacitances, figures, main
from urbolt.netlist import read_subcircuit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
UNIT = 8e-15


def array(units=None, wiring=0.0, vss=UNIT + 50e-15):
    """Capacitances of an array with units[bit] units a bit and wiring farads on every unit."""
    units = units or {bit: 2 ** bit for bit in range(10)}
    values = {f"b{bit}": count * (UNIT + wiring) for bit, count in units.items()}
    values.update({"vss": vss, "unitb": UNIT})
    return values


def moved(source, target):
    units = {bit: 2 ** bit for bit in range(10)}
    units[source] -= 1
    units[target] += 1
    return array(units)


def write(path, values, frequencies=(1e6, 2e6, 3e6)):
    names = [f"c_{net}" for net in NETS]
    lines = ["frequency " + " ".join(names)]
    for frequency in frequencies:
        lines.append(" ".join(f"{value:.10e}" for value in [frequency] + [values[net] for net in NETS]))
    path.write_text("\n".join(lines) + "\n")
    return path


# figures

def test_ideal_array():
    result = figures(array())
    assert result["sum_pf"] == pytest.approx(1024 * UNIT * 1e12)
    assert result["c9_ff"] == pytest.approx(512 * 8)
    assert result["dummy_ff"] == pytest.approx(8)
    assert result["weight_error_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["fixed_ff"] == pytest.approx(50)
    assert result["fixed_share_pct"] == pytest.approx(100 * 50 / 8192)
    assert result["bus_coupling_ff"] == pytest.approx(0, abs=1e-9)


def test_wiring_on_every_unit_keeps_the_weights():
    result = figures(array(wiring=0.5e-15))
    assert result["wiring_per_unit_ff"] == pytest.approx(0.5)
    assert result["bus_coupling_ff"] == pytest.approx(0, abs=1e-9)
    # the dummy has no wiring, so each bit is heavy by half a unit's wiring
    assert result["weight_error_lsb"] == pytest.approx(0.5 / 8.5 * 1024 / (1023 + 8 / 8.5), rel=1e-6)


@pytest.mark.parametrize("source, target, worst, error", [
    (8, 7, 8, 2.0),     # 255 against 129 + 127 + 1
    (7, 8, 8, 2.0),     # 257 against 127 + 127 + 1
    (2, 1, 2, 2.0),
    (9, 3, 9, 2.0),
])
def test_one_unit_moved(source, target, worst, error):
    result = figures(moved(source, target))
    assert result["weight_error_lsb"] == pytest.approx(error)
    assert result["worst_bit"] == worst


def test_bus_coupling_picks_the_larger_excess_in_either_order():
    for first, second in ((0.3e-15, 0.9e-15), (0.9e-15, 0.3e-15)):
        values = array()
        values["b6"] += first
        values["b2"] += second
        assert figures(values)["bus_coupling_ff"] == pytest.approx(0.9)


def test_fixed_below_the_dummy_fails():
    with pytest.raises(ValueError, match="less than the dummy"):
        figures(array(vss=UNIT / 2))


def test_unit_out_of_range_fails():
    values = array()
    values["unitb"] = 8e-12
    with pytest.raises(ValueError, match="MIM unit"):
        figures(values)


# file

def test_reads_the_bench_file(tmp_path):
    values = moved(8, 7)
    path = write(tmp_path / "cdac.txt", values)
    assert capacitances(path) == pytest.approx(values)
    assert analyse(path)["weight_error_lsb"] == pytest.approx(2.0)


def test_capacitance_that_moves_with_frequency_fails(tmp_path):
    path = write(tmp_path / "cdac.txt", array())
    lines = path.read_text().splitlines()
    fields = lines[2].split()
    fields[1] = f"{float(fields[1]) * 1.01:.10e}"
    lines[2] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="changes with frequency"):
        capacitances(path)


def test_negative_capacitance_fails(tmp_path):
    values = array()
    values["b4"] = -values["b4"]
    with pytest.raises(ValueError, match="not positive"):
        capacitances(write(tmp_path / "cdac.txt", values))


@pytest.mark.parametrize("case, message", [
    ("cdac_missing_column.txt", "column 'c_b0' missing"),
    ("cdac_garbled.txt", "not a number"),
])
def test_garbled_files_fail(case, message):
    with pytest.raises(ValueError, match=message):
        capacitances(CASES / case)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such wrdata file"):
        capacitances(tmp_path / "cdac.txt")


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path / "cdac.txt", moved(8, 7))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main() == 0
    out = capsys.readouterr().out
    assert "weight_error_lsb = 2\n" in out and "worst_bit = 8\n" in out


def test_main_without_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main() == 1


# drawn array against the schematic

def test_drawn_units_match_the_schematic(tmp_path):
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    gds = tmp_path / "sar_cdac.gds"
    subprocess.run([python, str(ROOT / "layout" / "sar_cdac.py"), str(gds)], check=True, cwd=ROOT)
    traced = subprocess.run([python, "-m", "urbolt.cdac", str(gds)], check=True, cwd=ROOT,
                            capture_output=True, text=True)
    drawn = {(top, bottom): units for top, bottom, units in json.loads(traced.stdout)}

    cell = read_subcircuit(ROOT / "cells" / "sar_cdac.sp", "sar_cdac")
    schematic = Counter(tuple(device.nodes) for device in cell.devices.values())
    ring = drawn.pop(("vss", "vss"))
    assert drawn == dict(schematic)
    assert drawn[("top", "b9")] == 512 and drawn[("top", "b0")] == 1 and drawn[("top", "vss")] == 1
    assert ring == 4 * 33
