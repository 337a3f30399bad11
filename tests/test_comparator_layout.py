import json
import os
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from urbolt.netlist import read_subcircuit

ROOT = Path(__file__).resolve().parent.parent
PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


def layout_python(code):
    """Run code against layout/sar_comparator.py in the Python that has klayout."""
    prelude = "import json, sys\nsys.path.insert(0, 'layout')\nimport sar_comparator as layout\n"
    return subprocess.run([PYTHON, "-c", prelude + code], cwd=ROOT, capture_output=True, text=True)


def unit_order():
    done = layout_python("print(json.dumps(layout.unit_order()))")
    assert done.returncode == 0, done.stderr
    return json.loads(done.stdout)


# trim units

def test_columns_carry_the_schematic_units():
    order = unit_order()
    preamp = read_subcircuit(ROOT / "cells" / "sar_preamp.sp", "sar_preamp")
    schematic = Counter(device.nodes[0] for device in preamp.devices.values()
                        if device.nodes[1] == "trim_bias")

    # two devices a column, one in the half unit's
    drawn = Counter({net: 2 * count for net, count in Counter(order).items()})
    drawn["half"] = 1
    assert drawn == schematic
    assert drawn["bit4"] == 32 and drawn["bit0"] == 2 and order[-1] == "half"


def test_only_the_reference_sits_on_the_bias():
    preamp = read_subcircuit(ROOT / "cells" / "sar_preamp.sp", "sar_preamp")
    on_bias = [device for device in preamp.devices.values() if "nbias" in device.nodes]
    assert len(on_bias) == 3
    assert all(device.nodes[1] == "nbias" for device in on_bias)


def test_diode_columns_are_split_between_the_ends():
    order = unit_order()[:-1]
    columns = [index for index, net in enumerate(order) if net == "trim_bias"]
    half = len(columns) // 2
    assert columns == list(range(half)) + list(range(len(order) - half, len(order)))
    assert sum(columns) / len(columns) == pytest.approx((len(order) - 1) / 2)


def test_bits_are_centred_on_the_array():
    order = unit_order()[:-1]
    middle = (len(order) - 1) / 2
    for bit in range(1, 5):
        columns = [index for index, net in enumerate(order) if net == f"bit{bit}"]
        assert len(columns) == 2 ** bit
        assert sum(columns) / len(columns) == pytest.approx(middle)
    assert sorted([order.index("lower"), order.index("bit0")]) == [middle - 0.5, middle + 0.5]


def test_a_moved_unit_shifts_the_centroid():
    order = unit_order()[:-1]
    first = order.index("bit4")
    order[first], order[first + 1] = order[first + 1], order[first]
    middle = (len(order) - 1) / 2
    columns = [index for index, net in enumerate(order) if net == "bit4"]
    assert sum(columns) / len(columns) != pytest.approx(middle)


# ports

def test_labels_are_the_schematic_ports(tmp_path):
    gds = tmp_path / "sar_comparator.gds"
    done = subprocess.run([PYTHON, "layout/sar_comparator.py", str(gds)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    read = layout_python(
        "import klayout.db as db\n"
        f"gds = db.Layout()\ngds.read({str(gds)!r})\n"
        "top = gds.top_cell()\n"
        "names = [shape.text.string for index in gds.layer_indexes()\n"
        "         for shape in top.shapes(index).each() if shape.is_text()]\n"
        "print(json.dumps(names))\n")
    assert read.returncode == 0, read.stderr
    comparator = read_subcircuit(ROOT / "cells" / "sar_comparator.sp", "sar_comparator")
    assert sorted(json.loads(read.stdout)) == sorted(comparator.ports)


def test_missing_port_label_fails():
    done = layout_python(
        "block = layout.draw()\n"
        "block.labels = [label for label in block.labels if label[0] != 'trim_half']\n"
        "block.check()\n")
    assert done.returncode != 0
    assert "differ from the ports" in done.stderr
