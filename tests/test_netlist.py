import pytest

from urbolt.netlist import read_subcircuit, spice_value

NETLIST = """* two cells
.subckt pair a b vdd vss
* input device
xa a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58 ; junctions
rload b vdd 10k noisy=0
c1 a vss 5f
.ends

.subckt other x y
xb x y sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
.ends
"""


def write(tmp_path, text):
    path = tmp_path / "cell.sp"
    path.write_text(text)
    return path


def test_devices_ports_and_sizes(tmp_path):
    cell = read_subcircuit(write(tmp_path, NETLIST), "pair")
    assert cell.ports == ["a", "b", "vdd", "vss"]
    assert list(cell.devices) == ["xa", "rload", "c1"]
    device = cell.devices["xa"]
    assert device.nodes == ["a", "b", "vss", "vss"]
    assert device.model == "sky130_fd_pr__nfet_01v8"
    assert device.params == {"w": 2.0, "l": 0.15, "as": 0.58, "ad": 0.58, "ps": 4.58, "pd": 4.58}
    assert cell.devices["rload"].model == "10k"
    assert cell.devices["rload"].params == {"noisy": 0.0}


def test_second_subcircuit_is_kept_apart(tmp_path):
    cell = read_subcircuit(write(tmp_path, NETLIST), "OTHER")
    assert list(cell.devices) == ["xb"]
    assert cell.devices["xb"].nodes == ["x", "y"]


def test_values_and_suffixes():
    assert spice_value("10k") == pytest.approx(1e4)
    assert spice_value("5f") == pytest.approx(5e-15)
    assert spice_value("2meg") == pytest.approx(2e6)
    assert spice_value("3m") == pytest.approx(3e-3)
    assert spice_value("0.15") == pytest.approx(0.15)
    assert spice_value("1e-6") == pytest.approx(1e-6)
    assert spice_value("{wpair}") == "{wpair}"


@pytest.mark.parametrize("line, message", [
    ("xa a b vss vss sky130_fd_pr__nfet_01v8 w= l=0.15", "garbled parameter"),
    ("xa a b vss vss sky130_fd_pr__nfet_01v8 =2 l=0.15", "garbled parameter"),
    ("xa a b vss vss sky130_fd_pr__nfet_01v8 w=2 w=3", "given twice"),
    ("xa a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 vss", "after the parameters"),
    ("xa w=2", "needs nodes"),
    ("rload b vdd", "needs 2 nodes"),
    ("qa a b c npn", "unknown element"),
    (".param w=2", "inside subcircuit"),
])
def test_garbled_line_fails(tmp_path, line, message):
    text = NETLIST.replace("rload b vdd 10k noisy=0", line)
    with pytest.raises(ValueError, match=message):
        read_subcircuit(write(tmp_path, text), "pair")


def test_broken_structure_fails(tmp_path):
    cases = {
        ".subckt inside": NETLIST.replace(".ends\n\n.subckt other", "\n.subckt other"),
        "no .ends": NETLIST.rsplit(".ends", 1)[0],
        "outside a subcircuit": NETLIST + ".ends\n",
        "defined twice": NETLIST.replace("c1 a vss 5f", "c1 a vss 5f\nc1 b vss 5f"),
        "continuation with nothing": "+ w=2\n" + NETLIST,
        "holds no devices": ".subckt pair a b\n.ends\n",
    }
    for message, text in cases.items():
        with pytest.raises(ValueError, match=message):
            read_subcircuit(write(tmp_path, text), "pair")


def test_missing_file_or_cell_fails(tmp_path):
    with pytest.raises(ValueError, match="no such netlist"):
        read_subcircuit(tmp_path / "none.sp", "pair")
    with pytest.raises(ValueError, match="no subcircuit"):
        read_subcircuit(write(tmp_path, NETLIST), "third")
