from pathlib import Path

import pytest

from urbolt.cosim import BRIDGE_BITS, PortError, bridge_problems, main, wrapper_ports

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"


def wrapper(input_port, output_port):
    return f"module wrapper (\n    {input_port},\n    {output_port}\n);\nendmodule\n"


def test_wrapper_fits_the_bridge():
    modules = wrapper_ports((ROOT / "benches/sar_logic_cosim.sv").read_text())
    assert modules == {"sar_logic_cosim": [("input", "to_logic", 4), ("output", "from_logic", 31)]}
    assert bridge_problems(modules) == []


def test_wide_output_flagged():
    modules = wrapper_ports((CASES / "cosim_wide.sv").read_text())
    assert modules["sar_logic_cosim"][1] == ("output", "from_logic", 33)
    problems = bridge_problems(modules)
    assert len(problems) == 1 and "from_logic: output of 33 bits" in problems[0]
    assert main([str(CASES / "cosim_wide.sv")]) == 1


@pytest.mark.parametrize("input_port, output_port, width", [
    ("input logic [32:0] to_logic", "output logic [8:0] from_logic", 33),
    ("input logic [0:32] to_logic", "output logic [8:0] from_logic", 33),
    ("input logic [3:0] to_logic", "output logic [40:8] from_logic", 33),
])
def test_wide_vector_either_way_flagged(input_port, output_port, width):
    problems = bridge_problems(wrapper_ports(wrapper(input_port, output_port)))
    assert len(problems) == 1 and f"of {width} bits" in problems[0]


def test_full_width_passes():
    modules = wrapper_ports(wrapper("input [31:0] to_logic", f"output wire [{BRIDGE_BITS - 1}:0] from_logic"))
    assert bridge_problems(modules) == []


def test_more_than_one_vector_flagged():
    text = "module wrapper (input logic [3:0] to_logic, output logic [8:0] from_logic, trim);\nendmodule\n"
    modules = wrapper_ports(text)
    assert modules["wrapper"][2] == ("output", "trim", 9)
    assert "not one input vector and one output vector" in bridge_problems(modules)[0]


def test_commented_port_ignored():
    text = wrapper("input logic [3:0] to_logic /* [63:0] */", "output logic [8:0] from_logic  // [40:0]")
    assert bridge_problems(wrapper_ports(text)) == []


def test_garbled_file_fails():
    with pytest.raises(PortError):
        wrapper_ports((CASES / "cosim_garbled.sv").read_text())
    assert main([str(CASES / "cosim_garbled.sv")]) == 1


@pytest.mark.parametrize("text", [
    "",
    "module wrapper (to_logic, from_logic);\ninput [3:0] to_logic;\noutput [8:0] from_logic;\nendmodule\n",
    wrapper("input logic [WIDTH-1:0] to_logic", "output logic [8:0] from_logic"),
    "module wrapper #(parameter WIDTH = 33) (input [3:0] to_logic, output [WIDTH-1:0] from_logic);\nendmodule\n",
])
def test_unreadable_ports_fail(text):
    with pytest.raises(PortError):
        wrapper_ports(text)


def test_missing_file_fails(tmp_path):
    assert main([str(tmp_path / "sar_logic_cosim.sv")]) == 1
