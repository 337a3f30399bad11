"""Coupling of the moving nets to the two top plates, from the capacitors of the core's extraction."""

import os
import sys
from collections import defaultdict
from pathlib import Path

from urbolt.netlist import logical_lines, spice_value

BITS = range(10)
PLATES = ("topp", "topn")
FIXED = ("vss", "vdd", "vref", "ibias")

# nets on the axis, each against itself
AXIS = ["comp_clk", "xcomp_xlatch_clkb", "xcomp_xlatch_clkd", "q", "qn", "sample", "xsampler_dly_a",
        "xsampler_dly_b", "xsampler_sample_x", "xsampler_sample_d", "xsampler_sample_b", "xsampler_hold",
        "xsampler_track", "cal_short", "xcomp_xshort_cal_short_b", "trim5", "trim4", "trim3", "trim2",
        "trim1", "trim0", "trim_half"]

# nets of one side against the same net of the other, as (P net, N net)
SIDES = ([(f"bp{bit}", f"bn{bit}") for bit in BITS] + [(f"dp{bit}", f"dn{bit}") for bit in BITS]
         + [(f"xdrvp_g{bit}", f"xdrvn_g{bit}") for bit in BITS]
         + [("xsampler_pwp", "xsampler_pwn"), ("xsampler_nwp", "xsampler_nwn")])


def read_capacitors(path):
    """{(net, net): farads} summed over the capacitors of the netlist, and every node it names."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such netlist")
    coupling = defaultdict(float)
    nodes = set()
    for number, line in logical_lines(path.read_text(), path):
        fields = line.split()
        if line.startswith("c"):
            if len(fields) != 4:
                raise ValueError(f"{path}:{number}: capacitor line does not parse: {line}")
            value = spice_value(fields[3])
            if not isinstance(value, float):
                raise ValueError(f"{path}:{number}: capacitor value does not parse: {fields[3]}")
            first, second = fields[1], fields[2]
            nodes.update((first, second))
            if first != second:
                coupling[tuple(sorted((first, second)))] += value
        elif line.startswith(".subckt"):
            nodes.update(fields[2:])
        elif line[0] in "xmrd":
            nodes.update(field for field in fields[1:] if "=" not in field)
        elif not line.startswith("."):
            raise ValueError(f"{path}:{number}: line does not parse: {line}")
    if not coupling:
        raise ValueError(f"{path}: the netlist holds no capacitor")
    return coupling, nodes


def figures(coupling, nodes):
    """Differences of coupling in fF: each axis net to topp against topn, each P net to its own
    plate against its N twin to its own, and the same across; the worst; each plate's capacitance
    to fixed nodes."""
    needed = set(PLATES) | set(FIXED) | set(AXIS) | {net for pair in SIDES for net in pair}
    missing = sorted(needed - nodes)
    if missing:
        raise ValueError(f"nets missing from the extraction: {' '.join(missing)}")

    def between(first, second):
        return coupling.get(tuple(sorted((first, second))), 0.0) * 1e15

    result = {}
    for net in AXIS:
        result[f"{net}_ff"] = between(net, "topp") - between(net, "topn")
    for p_net, n_net in SIDES:
        result[f"{p_net}_own_ff"] = between(p_net, "topp") - between(n_net, "topn")
        result[f"{p_net}_across_ff"] = between(p_net, "topn") - between(n_net, "topp")
    worst = max(result, key=lambda name: abs(result[name]))
    result["coupling_difference_ff"] = abs(result[worst])
    result["worst_net"] = worst
    for plate in PLATES:
        result[f"fixed_{plate}_ff"] = sum(between(plate, net) for net in FIXED)
    return result


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        print("error: SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 1
    try:
        result = figures(*read_capacitors(netlist))
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"worst net: {result.pop('worst_net')}")
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
