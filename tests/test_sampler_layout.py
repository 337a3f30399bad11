import json
import os
import subprocess
from pathlib import Path

import pytest

from urbolt.netlist import read_subcircuit

ROOT = Path(__file__).resolve().parent.parent
PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

# label dump of a GDS: name, layer, x, y, and the outline
READ = (
    "import json, sys\nimport klayout.db as db\n"
    "gds = db.Layout()\ngds.read(sys.argv[1])\n"
    "top = gds.top_cell()\n"
    "labels = []\n"
    "for index in gds.layer_indexes():\n"
    "    info = gds.get_info(index)\n"
    "    for shape in top.shapes(index).each():\n"
    "        if shape.is_text():\n"
    "            labels.append([shape.text.string, info.layer, shape.text.x / 1000, shape.text.y / 1000])\n"
    "box = top.bbox()\n"
    "print(json.dumps({'labels': labels, 'width': box.width() / 1000, 'height': box.height() / 1000,\n"
    "                  'left': box.left / 1000, 'bottom': box.bottom / 1000}))\n"
)

# layers whose shapes must be mirror images about the axis above the gate lines, where
# the two sides' devices and wells are (the phase drivers below are one chain)
MIRRORED = (
    "import json, sys\nimport klayout.db as db\n"
    "gds = db.Layout()\ngds.read(sys.argv[1])\n"
    "top = gds.top_cell()\n"
    "box = top.bbox()\n"
    "axis = box.center().x\n"
    "flip = db.Trans(db.Trans.M90, 2 * axis, 0)\n"
    "sides = db.Region(db.Box(box.left, 11900, box.right, box.top))\n"
    "result = {}\n"
    "for layer, datatype in ((65, 20), (66, 20), (64, 20), (64, 18), (65, 44)):\n"
    "    region = db.Region(top.shapes(gds.layer(layer, datatype))).merged() & sides\n"
    "    result[f'{layer}/{datatype}'] = [(region ^ region.transformed(flip)).area(), region.area()]\n"
    "print(json.dumps(result))\n"
)


def draw(script, tmp_path):
    gds = tmp_path / (Path(script).stem + ".gds")
    done = subprocess.run([PYTHON, script, str(gds)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return gds


def run(code, gds):
    done = subprocess.run([PYTHON, "-c", code, str(gds)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return json.loads(done.stdout)


@pytest.fixture(scope="module")
def sampler(tmp_path_factory):
    gds = draw("layout/sar_sampler.py", tmp_path_factory.mktemp("sampler"))
    return gds, run(READ, gds)


@pytest.fixture(scope="module")
def bias(tmp_path_factory):
    gds = draw("layout/sar_bias.py", tmp_path_factory.mktemp("bias"))
    return gds, run(READ, gds)


def labelled(dump):
    return {name: (layer, x, y) for name, layer, x, y in dump["labels"]}


# sampler

def test_sampler_labels_are_its_ports(sampler):
    ports = read_subcircuit(ROOT / "cells" / "sar_sampler.sp", "sar_sampler").ports
    names = [name for name, *_ in sampler[1]["labels"]]
    assert sorted(names) == sorted(ports)


def test_sampler_fits_its_slot(sampler):
    dump = sampler[1]
    assert dump["left"] == pytest.approx(0) and dump["bottom"] == pytest.approx(0)
    assert dump["width"] <= 60 and dump["height"] <= 40


def test_sampler_ports_sit_where_the_core_expects_them(sampler):
    dump = sampler[1]
    width, height = dump["width"], dump["height"]
    labels = labelled(dump)
    metal3, metal4 = 70, 71

    # inputs on the top edge, one in each half, mirror images
    for name, left in (("vinp", True), ("vinn", False)):
        layer, x, y = labels[name]
        assert layer == metal3 and y > height - 0.5
        assert (x < width / 2) == left
    assert labels["vinp"][1] + labels["vinn"][1] == pytest.approx(width)

    # top plates on metal 4 at the bottom edge, mirror images, and sample on the axis
    for name in ("topp", "topn"):
        layer, _, y = labels[name]
        assert layer == metal4 and y < 0.5
    assert labels["topp"][1] < width / 2 < labels["topn"][1]
    assert labels["topp"][1] + labels["topn"][1] == pytest.approx(width)
    layer, x, y = labels["sample"]
    assert y < 0.5 and x == pytest.approx(width / 2)


def test_sampler_devices_and_wells_are_mirror_images(sampler):
    differences = run(MIRRORED, sampler[0])
    assert len(differences) == 5
    for layer, (difference, area) in differences.items():
        assert area > 0, layer
        assert difference == 0, layer


def test_sampler_netlist_holds_no_well_diodes():
    sampler = read_subcircuit(ROOT / "cells" / "sar_sampler.sp", "sar_sampler")
    assert not [device for device in sampler.devices.values() if "parasitic__diode" in device.model]
    wells = read_subcircuit(ROOT / "cells" / "sar_sampler_wells.sp", "sar_sampler_wells")
    assert wells.ports == ["nwp", "nwn", "vdd", "vss"]
    assert len(wells.devices) == 4


def test_missing_sampler_label_fails():
    done = subprocess.run(
        [PYTHON, "-c", "import sys\nsys.path.insert(0, 'layout')\nimport sar_sampler as layout\n"
         "block = layout.draw()\nblock.labels = [label for label in block.labels if label[0] != 'sample']\n"
         "block.check()\n"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "differ from the ports" in done.stderr


# bias

def bias_rows():
    done = subprocess.run(
        [PYTHON, "-c", "import json, sys\nsys.path.insert(0, 'layout')\nimport sar_bias as layout\n"
         "print(json.dumps([layout.FINGERS, layout.STRIPS]))\n"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return json.loads(done.stdout)


def centroid(fingers, kind):
    places = [index for index, name in enumerate(fingers) if name == kind]
    return sum(places) / len(places)


def test_bias_labels_are_its_ports(bias):
    ports = read_subcircuit(ROOT / "cells" / "sar_bias.sp", "sar_bias").ports
    assert ports == ["ibias", "tail", "vdd", "vss"]
    names = [name for name, *_ in bias[1]["labels"]]
    assert sorted(names) == sorted(ports)
    labels = labelled(bias[1])
    for name in ("tail", "ibias"):
        assert labels[name][2] > bias[1]["height"] - 0.5


def test_bias_diode_centroid_is_the_outputs():
    fingers, _ = bias_rows()
    assert fingers.count("out") == 6 and fingers.count("diode") == 2
    assert fingers[0] == fingers[-1] == "dummy"
    assert centroid(fingers, "diode") == centroid(fingers, "out")


def test_bias_fingers_drain_to_their_nets():
    fingers, strips = bias_rows()
    assert len(strips) == len(fingers) + 1
    drain = {"out": "tail", "diode": "ibias", "dummy": "tail"}
    for index, kind in enumerate(fingers):
        pair = {strips[index], strips[index + 1]}
        assert pair == {"vss", drain[kind]}


def test_a_moved_diode_finger_shifts_the_centroid():
    fingers, _ = bias_rows()
    fingers[4], fingers[3] = fingers[3], fingers[4]
    assert centroid(fingers, "diode") != centroid(fingers, "out")


def test_bias_schematic_matches_the_row():
    bias = read_subcircuit(ROOT / "cells" / "sar_bias.sp", "sar_bias")
    fingers, _ = bias_rows()
    width = {"out": 0.0, "diode": 0.0, "dummy": 0.0}
    for device in bias.devices.values():
        drain, gate = device.nodes[0], device.nodes[1]
        kind = "diode" if drain == "ibias" else "out" if gate == "ibias" else "dummy"
        width[kind] += float(device.params["w"])
    drawn = {kind: 11.0 * fingers.count(kind) for kind in width}
    assert width == drawn
