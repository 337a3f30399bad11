#!/usr/bin/env python3
"""Bottom-plate drivers of one array, one row of ten bits, drawn with klayout.db."""

import sys

from drawing import IMPLANT_CLOSE, Drawing

# spacing of conductors that carry different nets (um)
SPACING = {"poly": 0.21, "li": 0.17, "met1": 0.14, "met2": 0.14}

BITS = list(range(9, -1, -1))
PORTS = [f"d{bit}" for bit in BITS] + [f"b{bit}" for bit in BITS] + ["vref", "vdd", "vss"]

# device rules in use (um)
STRIP = 0.31
ENDCAP = 0.13
IMPLANT = 0.125
LVT = 0.18
WELL = 0.18
TAP = 0.41
COLUMN = 0.26       # metal 1 over a strip
TRACK = 0.3         # metal 2 width

# Each bit sits in a slot of its own and its output leaves the top edge on the
# slot's centre line, 11.2 um apart, bit 9 on the left.
SLOT = 11.2
MARGIN = 0.6
WIDTH = 10 * SLOT + 2 * MARGIN

# vertical plan, bottom to top (um)
VDD_RAIL = (0.2, 1.0)
PRE_P_TOP = 5.4         # predriver pfet, VDD well, grows down
PRE_GATE = 6.1
PRE_N_BOTTOM = 6.8      # predriver nfet, grows up
VSS_RAIL = (9.2, 10.0)
OUT_N_BOTTOM = 10.4     # pull-down, grows up
OUT_GATE = 11.6
OUT_P_BOTTOM = 12.4     # pull-up, VREF well, grows up
VREF_RAIL = (16.8, 17.6)
HEIGHT = 18.0

# Sizes of cells/sar_dac_driver.sp. The output pair shares its fingers, so the
# pull-down's width is split over the pull-up's fingers; bits 6 to 0 keep one
# finger and the narrowest pull-down the kit models.
#   bit: (pre n w, pre p w, fingers, out n w a finger, out p w a finger)
SIZES = {
    9: (2, 4, 8, 0.5, 4),
    8: (2, 4, 4, 0.5, 4),
    7: (1, 2, 2, 0.5, 4),
    6: (1, 2, 1, 0.84, 4),
    5: (1, 2, 1, 0.42, 2),
    4: (1, 2, 1, 0.42, 2),
    3: (1, 2, 1, 0.42, 1),
    2: (1, 2, 1, 0.42, 1),
    1: (1, 2, 1, 0.42, 1),
    0: (1, 2, 1, 0.42, 1),
}
L_PRE = 0.15
L_OUT_N = 0.15
L_OUT_P = 0.35


class Block(Drawing):
    # contacts

    def gate_contact(self, x, y, net):
        """Poly pad to metal 2."""
        self.poly_pad(x, y, net)
        self.via(x, y, net)

    def via(self, x, y, net):
        self.square("via", x, y, 0.15)
        self.square("met2", x, y, 0.32, net)

    def rail(self, kind, y0, y1, net):
        """Metal 1 rail over a tap strip along the whole row."""
        centre = (y0 + y1) / 2
        tap = (centre - TAP / 2, centre + TAP / 2)
        left, right = MARGIN / 2, WIDTH - MARGIN / 2
        self.box("tap", left, tap[0], right, tap[1])
        implant = "psdm" if kind == "p" else "nsdm"
        self.box(implant, left - IMPLANT, tap[0] - IMPLANT, right + IMPLANT, tap[1] + IMPLANT)
        count = int((right - left - 0.24 - 0.17) / 0.34) + 1
        start = (left + right) / 2 - (count - 1) * 0.34 / 2
        for index in range(count):
            self.square("licon", start + index * 0.34, centre, 0.17)
        self.box("li", left + 0.04, centre - 0.165, right - 0.04, centre + 0.165, net)
        count = int((right - left - 0.3 - 0.17) / 0.36) + 1
        start = (left + right) / 2 - (count - 1) * 0.36 / 2
        for index in range(count):
            self.square("mcon", start + index * 0.36, centre, 0.17)
        self.box("met1", 0, y0, WIDTH, y1, net)
        return tap

    # devices

    def diffusion(self, kind, x0, x1, y0, y1, lvt=False):
        self.box("diff", x0, y0, x1, y1)
        self.box("nsdm" if kind == "n" else "psdm", x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
        if lvt:
            self.box("lvtn", x0 - LVT, y0 - LVT, x1 + LVT, y1 + LVT)

    def pair(self, x, fingers, lower, upper, gate_y, gate, drain):
        """Two devices on shared vertical fingers, one below the gate contact and one above.

        Each of lower and upper is (kind, finger width, length, edge at the gate
        side, rail edge, source net, lvt). Strips alternate source and drain from
        the left, sources run to their rails and drains are joined on metal 1
        across the gap. The gate pad sits over the first source strip. Returns the
        x of every drain strip and the metal 1 span of the upper drains."""
        length = max(lower[2], upper[2])
        pitch = length + STRIP
        strips = [x + STRIP / 2 + index * pitch for index in range(fingers + 1)]
        centres = [strip + pitch / 2 for strip in strips[:-1]]
        left, right = x, x + fingers * pitch + STRIP
        spans = {}
        for side, (kind, w, l, near, rail, source, lvt) in (("lower", lower), ("upper", upper)):
            y0, y1 = (near - w, near) if side == "lower" else (near, near + w)
            self.diffusion(kind, left, right, y0, y1, lvt)
            far = y0 - ENDCAP if side == "lower" else y1 + ENDCAP
            for centre in centres:
                self.box("poly", centre - l / 2, far, centre + l / 2, gate_y, gate)
            for index, strip in enumerate(strips):
                low, high = self.column(strip, y0, y1, source if index % 2 == 0 else drain, 0.06)
                if index % 2 == 0:
                    low, high = (min(low, rail), high) if side == "lower" else (low, max(high, rail))
                    self.box("met1", strip - COLUMN / 2, low, strip + COLUMN / 2, high, source)
                else:
                    spans[side] = (low, high)
        drains = strips[1::2]
        for strip in drains:
            self.box("met1", strip - COLUMN / 2, spans["lower"][0], strip + COLUMN / 2, spans["upper"][1], drain)
        self.box("poly", strips[0] - 0.135, gate_y - 0.165, centres[-1] + length / 2, gate_y + 0.165, gate)
        self.gate_contact(strips[0], gate_y, gate)
        return drains, spans["upper"]

    def well(self, x0, y0, x1, y1):
        self.box("nwell", x0 - WELL, y0 - WELL, x1 + WELL, y1 + WELL)

    # output

    def check(self):
        self.check_spacing(SPACING)
        self.check_labels(PORTS)

    def write(self, path):
        super().write(path, IMPLANT_CLOSE)

def bit_slot(block, slot, bit):
    pre_n, pre_p, fingers, out_n, out_p = SIZES[bit]
    data, gate, out = f"d{bit}", f"g{bit}", f"b{bit}"

    # The output leaves from the middle drain strip, which sits on the slot's centre
    # line. The predriver's drain strip lies under the output pair's gate contact.
    drain_count = (fingers + 1) // 2
    middle = 2 * (drain_count // 2) + 1
    x_out = MARGIN + (slot + 0.5) * SLOT - STRIP / 2 - middle * (L_OUT_P + STRIP)
    x_pre = x_out - (L_PRE + STRIP)

    # predriver: pfet below in the VDD well, nfet above
    pre_drains, pre_span = block.pair(
        x_pre, 1,
        ("p", pre_p, L_PRE, PRE_P_TOP, VDD_RAIL[1], "vdd", False),
        ("n", pre_n, L_PRE, PRE_N_BOTTOM, VSS_RAIL[0], "vss", False),
        PRE_GATE, data, gate)
    x_data = x_pre + STRIP / 2
    block.box("met2", x_data - TRACK / 2, 0, x_data + TRACK / 2, PRE_GATE, data)
    block.label(data, "met2", x_data, 0.2)

    # output pair: pull-down below, pull-up above in the VREF well
    drains, span = block.pair(
        x_out, fingers,
        ("n", out_n, L_OUT_N, OUT_N_BOTTOM + out_n, VSS_RAIL[1], "vss", False),
        ("p", out_p, L_OUT_P, OUT_P_BOTTOM, VREF_RAIL[0], "vref", True),
        OUT_GATE, gate, out)

    # gate line over the VSS rail, straight up from the predriver's drain
    y_gate = pre_span[1] - 0.16
    block.via(pre_drains[0], y_gate, gate)
    block.box("met2", pre_drains[0] - TRACK / 2, y_gate, pre_drains[0] + TRACK / 2, OUT_GATE, gate)

    # drains joined on metal 2 over the pull-up, then up over the VREF rail
    y_bar = span[1] - 0.16
    for strip in drains:
        block.via(strip, y_bar, out)
    block.box("met2", drains[0] - 0.16, y_bar - 0.16, drains[-1] + 0.16, y_bar + 0.16, out)
    x_out_track = drains[len(drains) // 2]
    block.box("met2", x_out_track - TRACK / 2, y_bar, x_out_track + TRACK / 2, HEIGHT, out)
    block.label(out, "met2", x_out_track, HEIGHT - 0.2)


def draw():
    block = Block("sar_dac_driver")

    # rails with their taps, and the two wells
    vdd_tap = block.rail("n", *VDD_RAIL, "vdd")
    block.rail("p", *VSS_RAIL, "vss")
    vref_tap = block.rail("n", *VREF_RAIL, "vref")
    block.well(MARGIN / 2, vdd_tap[0], WIDTH - MARGIN / 2, PRE_P_TOP)
    block.well(MARGIN / 2, OUT_P_BOTTOM, WIDTH - MARGIN / 2, vref_tap[1])

    for slot, bit in enumerate(BITS):
        bit_slot(block, slot, bit)

    block.label("vdd", "met1", 0.3, sum(VDD_RAIL) / 2)
    block.label("vss", "met1", 0.3, sum(VSS_RAIL) / 2)
    block.label("vref", "met1", 0.3, sum(VREF_RAIL) / 2)

    block.check()
    return block


def main():
    target = sys.argv[1] if len(sys.argv) > 1 else "build/layout/sar_dac_driver.gds"
    draw().write(target)


if __name__ == "__main__":
    main()
