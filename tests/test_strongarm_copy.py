import re
from pathlib import Path

import pytest

from urbolt.netlist import read_subcircuit

ROOT = Path(__file__).resolve().parent.parent
CELL = ROOT / "cells" / "sar_strongarm.sp"
COPY = ROOT / "benches" / "strongarm_noise_copy.sp"
RAILS = {"vdd", "vss"}

# cuts of the noise copy, as its comments give them
TIED_GATES = {"xcpa", "xcpb", "xcna", "xcnb", "xroa", "xrob"}
ADDED_LOADS = {"rloadp", "rloadn"}


def differences(copy_path, cell_path):
    """What sets the noise copy apart from the latch, beyond its documented cuts."""
    cell = read_subcircuit(cell_path, "sar_strongarm")
    copy = read_subcircuit(copy_path, "strongarm_noise_copy")
    found = []
    if copy.ports != cell.ports:
        found.append(f"ports {copy.ports} against {cell.ports}")

    missing = set(cell.devices) - set(copy.devices)
    extra = set(copy.devices) - set(cell.devices) - ADDED_LOADS
    found += [f"{name} missing from the copy" for name in sorted(missing)]
    found += [f"{name} only in the copy" for name in sorted(extra)]

    for name in sorted(ADDED_LOADS):
        load = copy.devices.get(name)
        if load is None or name[0] != "r" or load.params.get("noisy") != 0:
            found.append(f"{name} is not a noiseless resistor")

    for name in sorted(set(cell.devices) & set(copy.devices)):
        ours, theirs = copy.devices[name], cell.devices[name]
        if ours.model != theirs.model:
            found.append(f"{name}: {ours.model} against {theirs.model}")
        if ours.params != theirs.params:
            found.append(f"{name}: sizes {ours.params} against {theirs.params}")
        nodes, cell_nodes = list(ours.nodes), list(theirs.nodes)
        if name in TIED_GATES and len(nodes) == 4:
            if nodes[1] not in RAILS:
                found.append(f"{name}: gate on {nodes[1]}, not tied to a rail")
            nodes[1] = cell_nodes[1] = None
        if nodes != cell_nodes:
            found.append(f"{name}: nodes {ours.nodes} against {theirs.nodes}")
    return found


def test_noise_copy_follows_the_latch():
    assert differences(COPY, CELL) == []


def test_resized_pair_is_found(tmp_path):
    cell = tmp_path / "sar_strongarm.sp"
    lines = CELL.read_text().splitlines()
    index = next(k for k, line in enumerate(lines) if line.startswith("xina1 "))
    lines[index] = re.sub(r" w=(\S+)", lambda match: f" w={2 * float(match.group(1))}", lines[index])
    cell.write_text("\n".join(lines) + "\n")
    found = differences(COPY, cell)
    assert len(found) == 1 and found[0].startswith("xina1: sizes")


def test_moved_node_and_extra_device_are_found(tmp_path):
    cell = tmp_path / "sar_strongarm.sp"
    text = CELL.read_text().replace("xrsb dinn clkd vss", "xrsb dinn clk vss")
    text = text.replace(".ends", "xextra tail vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2\n.ends")
    cell.write_text(text)
    found = differences(COPY, cell)
    assert any(line.startswith("xrsb: nodes") for line in found)
    assert "xextra missing from the copy" in found


def test_missing_cell_fails(tmp_path):
    with pytest.raises(ValueError, match="no such netlist"):
        differences(COPY, tmp_path / "none.sp")
