"""Bit capacitances of the capacitor array from the cdac bench's AC currents, and its unit count."""

import json
import sys
from collections import Counter

import numpy as np

from urbolt.post import report
from urbolt.waves import read_wrdata

BITS = 10
NETS = [f"b{bit}" for bit in reversed(range(BITS))] + ["vss", "unitb"]

# A capacitance must read the same at both frequencies of the bench.
AGREEMENT = 1e-3


def capacitances(path):
    """{net: farads} for the bit lines, vss and the kit unit, from the bench's wrdata file."""
    frequency, columns = read_wrdata(path, [f"c_{net}" for net in NETS])
    if np.any(frequency <= 0):
        raise ValueError(f"{path}: frequencies must be positive")
    values = {}
    for net in NETS:
        column = columns[f"c_{net}"]
        if np.any(column <= 0):
            raise ValueError(f"{path}: capacitance to {net} is not positive ({column[0]:.4g} F)")
        if np.ptp(column) > AGREEMENT * np.max(column):
            raise ValueError(f"{path}: capacitance to {net} changes with frequency ({column})")
        values[net] = float(column[0])
    return values


def figures(values):
    """Bit weights, top-plate share to fixed nodes and bus coupling, in fF, LSB and percent.

    The dummy is one kit unit (Magic keeps it as a device of the kit's size), so
    its wiring counts with the fixed nodes. The bus coupling of bit k is what its
    wiring holds beyond k's share of bit 9's wiring per unit."""
    unit = values["unitb"]
    if not 1e-15 < unit < 100e-15:
        raise ValueError(f"unit capacitance {unit:.4g} F is not that of a MIM unit")
    bits = [values[f"b{bit}"] for bit in range(BITS)]
    total = sum(bits) + unit
    lsb = total / 2 ** BITS

    errors = [abs(bits[bit] - sum(bits[:bit]) - unit) / lsb for bit in range(1, BITS)]
    fixed = values["vss"] - unit
    if fixed < 0:
        raise ValueError(f"top plate to vss ({values['vss']:.4g} F) is less than the dummy unit")
    wiring = [bits[bit] - 2 ** bit * unit for bit in range(BITS)]
    per_unit = wiring[BITS - 1] / 2 ** (BITS - 1)
    coupling = [abs(wiring[bit] - 2 ** bit * per_unit) for bit in range(BITS - 1)]

    result = {f"c{bit}_ff": bits[bit] * 1e15 for bit in reversed(range(BITS))}
    result.update({
        "dummy_ff": unit * 1e15,
        "sum_pf": total * 1e12,
        "weight_error_lsb": max(errors),
        "worst_bit": float(1 + int(np.argmax(errors))),
        "fixed_ff": fixed * 1e15,
        "fixed_share_pct": 100 * fixed / total,
        "wiring_per_unit_ff": per_unit * 1e15,
        "bus_coupling_ff": max(coupling) * 1e15,
    })
    return result


def analyse(path):
    return figures(capacitances(path))


def main():
    return report("cdac.txt", analyse)


def unit_counts(path):
    """{(top net, bottom net): units} of a drawn array, traced by KLayout from its labels.

    Needs the klayout module, which $PYTHON_EXE has. A via3 on capm joins the
    top plate to metal 4; one beside capm joins metal 3 to metal 4."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(path))
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, layout.top_cell(), []))

    def layer(number, datatype, name):
        return extractor.make_layer(layout.layer(number, datatype), name)

    met2, via2, met3 = layer(69, 20, "met2"), layer(69, 44, "via2"), layer(70, 20, "met3")
    via3, met4, capm = layer(70, 44, "via3"), layer(71, 20, "met4"), layer(89, 44, "capm")
    via3_top, via3_bottom = via3 & capm, via3 - capm
    extractor.register(via3_top, "via3_top")
    extractor.register(via3_bottom, "via3_bottom")
    extractor.extract_devices(db.DeviceExtractorCapacitor("MIM", 2e-15), {"P1": capm, "P2": met3})
    for first, second in ((met2, via2), (via2, met3), (met3, via3_bottom), (via3_bottom, met4),
                          (capm, via3_top), (via3_top, met4)):
        extractor.connect(first, second)
    for metal, number in ((met2, 69), (met3, 70), (met4, 71)):
        extractor.connect(metal)
        extractor.connect(metal, extractor.make_text_layer(layout.layer(number, 5), f"label{number}"))
    extractor.connect(capm)
    extractor.extract_netlist()

    counts = Counter()
    for circuit in extractor.netlist().each_circuit():
        for device in circuit.each_device():
            nets = [device.net_for_terminal(name) for name in ("A", "B")]
            counts[tuple(net.name if net else None for net in nets)] += 1
    return dict(counts)


if __name__ == "__main__":
    print(json.dumps([[top, bottom, units] for (top, bottom), units in unit_counts(sys.argv[1]).items()]))
