#!/usr/bin/env python3
"""Bias mirror for the preamp tail, one row of 11/2 fingers, drawn with klayout.db."""

import sys

from drawing import IMPLANT_CLOSE, Drawing

# spacing of conductors that carry different nets (um)
SPACING = {"poly": 0.21, "li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3}

PORTS = ["ibias", "tail", "vdd", "vss"]

# device rules in use (um)
STRIP = 0.31
ENDCAP = 0.13
IMPLANT = 0.125
TAP = 0.41
COLUMN = 0.26
TRACK = 0.3
SPINE = 0.4
CLOSE = dict(IMPLANT_CLOSE, npc=0.14)

# Fingers left to right: a dummy, three outputs, the diode's two, three outputs and a
# dummy, so the diode's centroid is the outputs'. Neighbours share their strips, which
# puts vss between an output and the diode and the tail on both outer strips, so each
# dummy is an off device from the tail to vss.
FINGERS = ["dummy", "out", "out", "out", "diode", "diode", "out", "out", "out", "dummy"]
STRIPS = ["vss", "tail", "vss", "tail", "vss", "ibias", "vss", "tail", "vss", "tail", "vss"]
W = 11
L = 2

# vertical plan, bottom to top (um)
VSS_RAIL = (0.0, 0.8)
DUMMY_GATE = 1.5
DEVICE = (2.3, 2.3 + W)
GATE = DEVICE[1] + 0.75
TRACKS = {"ibias": 15.0, "tail": 15.6}
VDD_RAIL = (16.2, 17.0)
HEIGHT = VDD_RAIL[1]

MARGIN = 0.6
PITCH = L + STRIP
WIDTH = 2 * MARGIN + len(FINGERS) * L + len(STRIPS) * STRIP


class Block(Drawing):
    def via1(self, x, y, net):
        self.square("via", x, y, 0.15)
        self.box("met1", x - COLUMN / 2, y - 0.16, x + COLUMN / 2, y + 0.16, net)
        self.box("met2", x - 0.16, y - TRACK / 2, x + 0.16, y + TRACK / 2, net)

    def via2(self, x, y, net):
        self.square("via2", x, y, 0.2)
        self.square("met2", x, y, 0.37, net)
        self.square("met3", x, y, SPINE, net)

    def check(self):
        self.check_spacing(SPACING)
        self.check_labels(PORTS)

    def write(self, path):
        super().write(path, CLOSE)


def draw():
    block = Block("sar_bias")
    left = MARGIN
    right = WIDTH - MARGIN
    strips = [left + STRIP / 2 + index * PITCH for index in range(len(STRIPS))]
    centres = [strip + PITCH / 2 for strip in strips[:-1]]

    # diffusion and fingers
    block.box("diff", left, DEVICE[0], right, DEVICE[1])
    block.box("nsdm", left - IMPLANT, DEVICE[0] - IMPLANT, right + IMPLANT, DEVICE[1] + IMPLANT)
    for centre, kind in zip(centres, FINGERS):
        if kind == "dummy":
            block.box("poly", centre - L / 2, DUMMY_GATE, centre + L / 2, DEVICE[1] + ENDCAP, "vss")
            block.poly_pad(centre, DUMMY_GATE, "vss")
            block.box("li", centre - 0.095, sum(VSS_RAIL) / 2, centre + 0.095, DUMMY_GATE, "vss")
        else:
            block.box("poly", centre - L / 2, DEVICE[0] - ENDCAP, centre + L / 2, GATE, "ibias")
    active = [centre for centre, kind in zip(centres, FINGERS) if kind != "dummy"]
    block.box("poly", active[0] - L / 2, GATE - 0.165, active[-1] + L / 2, GATE + 0.165, "ibias")

    # gate contacts on every active finger, up to the ibias line
    for centre in active:
        block.poly_pad(centre, GATE, "ibias")
        block.box("met1", centre - COLUMN / 2, GATE, centre + COLUMN / 2, TRACKS["ibias"], "ibias")
        block.via1(centre, TRACKS["ibias"], "ibias")

    # strips: vss down to the rail, the drains up to their lines
    for strip, net in zip(strips, STRIPS):
        low, high = block.column(strip, DEVICE[0], DEVICE[1], net, 0.06)
        if net == "vss":
            block.box("met1", strip - COLUMN / 2, VSS_RAIL[1], strip + COLUMN / 2, high, net)
        else:
            block.box("met1", strip - COLUMN / 2, low, strip + COLUMN / 2, TRACKS[net] + 0.16, net)
            block.via1(strip, TRACKS[net], net)

    # lines and their exits at the top edge
    for net, y in TRACKS.items():
        xs = [x for x, name in zip(strips, STRIPS) if name == net]
        if net == "ibias":
            xs += active
        block.box("met2", min(xs) - 0.2, y - TRACK / 2, max(xs) + 0.2, y + TRACK / 2, net)
    middle = strips[STRIPS.index("ibias")]
    tail = strips[3]
    for net, x in (("ibias", middle), ("tail", tail)):
        block.via2(x, TRACKS[net], net)
        block.box("met3", x - SPINE / 2, TRACKS[net] - 0.2, x + SPINE / 2, HEIGHT, net)
        block.label(net, "met3", x, HEIGHT - 0.2)

    # substrate tie under the vss rail, and the vdd rail that the block only carries
    tap = (sum(VSS_RAIL) / 2 - TAP / 2, sum(VSS_RAIL) / 2 + TAP / 2)
    block.box("tap", left, tap[0], right, tap[1])
    block.box("psdm", left - IMPLANT, tap[0] - IMPLANT, right + IMPLANT, tap[1] + IMPLANT)
    centre = sum(VSS_RAIL) / 2
    count = int((right - left - 0.24 - 0.17) / 0.34) + 1
    start = (left + right) / 2 - (count - 1) * 0.34 / 2
    for index in range(count):
        block.square("licon", start + index * 0.34, centre, 0.17)
    block.box("li", left + 0.04, centre - 0.165, right - 0.04, centre + 0.165, "vss")
    count = int((right - left - 0.3 - 0.17) / 0.36) + 1
    start = (left + right) / 2 - (count - 1) * 0.36 / 2
    for index in range(count):
        block.square("mcon", start + index * 0.36, centre, 0.17)
    block.box("met1", 0, VSS_RAIL[0], WIDTH, VSS_RAIL[1], "vss")
    block.box("met1", 0, VDD_RAIL[0], WIDTH, VDD_RAIL[1], "vdd")
    block.label("vss", "met1", 0.4, centre)
    block.label("vdd", "met1", 0.4, sum(VDD_RAIL) / 2)

    block.check()
    return block


def main():
    target = sys.argv[1] if len(sys.argv) > 1 else "build/layout/sar_bias.gds"
    draw().write(target)


if __name__ == "__main__":
    main()
