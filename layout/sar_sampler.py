#!/usr/bin/env python3
"""Top-plate sampler with switched wells drawn with klayout.db."""

import sys

from drawing import IMPLANT_CLOSE, Drawing

# spacing of conductors that carry different nets (um)
SPACING = {"poly": 0.21, "li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3}

PORTS = ["vinp", "vinn", "topp", "topn", "sample", "vdd", "vss"]

# device rules in use (um)
STRIP = 0.31
ENDCAP = 0.13
IMPLANT = 0.125
LVT = 0.18
WELL = 0.18
TAP = 0.41
COLUMN = 0.26       # metal 1 over a strip
TRACK = 0.3         # metal 2 width
SPINE = 0.4         # metal 3 width
CLOSE = dict(IMPLANT_CLOSE, npc=0.14)

# The left half is drawn and mirrored about the axis. These nets take the other
# side's name on the right.
MIRROR = {"vinp": "vinn", "vinn": "vinp", "topp": "topn", "pwp": "pwn", "nwp": "nwn"}

# vertical plan, bottom to top (um)
VSS_RAIL = (0.0, 0.8)
DRIVER_N = 3.4          # phase drivers: nfets below this edge
DRIVER_GATE = 4.1
DRIVER_P = 4.8          # pfets above this edge
DRIVER_VDD = (9.0, 9.6)
GATES = {"hold": 10.2, "track": 10.7, "sample_d": 11.2, "sample_b": 11.7}
DEVICE = 13.2           # bottom edge of every switch-row diffusion
DEVICE_GATE = DEVICE - 0.75
TOP_PLATE = 15.7        # metal 2 bar joining the top-plate strips
INPUTS = {"vinp": 24.0, "pwp": 24.5, "nwp": 25.0}
CROSS = 25.6            # metal 3 from vinp to the N side's compensation plate
PLATE = (26.9, 36.4)    # metal 4 plates of the top plates' compensation
FEED = PLATE[1] + 1.0   # metal 4 from vinn to the P side's compensation plate
VDD_RAIL = (FEED + 0.7, FEED + 1.5)
HEIGHT = VDD_RAIL[1]

# horizontal plan of the left half (um)
# The nfet switch sits in a p-well isolated by deep n-well, whose n-well ring is at
# VDD. The kit keeps any other n-well 4.5 um from deep n-well, and the substrate
# devices fill that gap.
RING = 0.3              # outer edge of the ring
DNWELL_LEFT = RING + 0.4
HOLE_LEFT = DNWELL_LEFT + 1.03
SWITCH_N = HOLE_LEFT + 0.34
FOLLOW_N = 4.1
PWELL_TAP = 5.63
HOLE_RIGHT = PWELL_TAP + TAP + 0.34
DNWELL_RIGHT = HOLE_RIGHT + 1.03
DUMMY_N = DNWELL_RIGHT + 0.4 + 0.34
SUBSTRATE_TAP = DUMMY_N + 1.63 + 0.27
RETURN_N = SUBSTRATE_TAP + TAP + 0.27
NWELL_LEFT = DNWELL_RIGHT + 4.55
SWITCH_P = NWELL_LEFT + WELL
FOLLOW_P = SWITCH_P + 6.91 + 0.3
NWELL_TAP = FOLLOW_P + 1.63 + 0.27
NWELL_RIGHT = NWELL_TAP + TAP + WELL
VDD_WELL_LEFT = NWELL_RIGHT + 1.27
DUMMY_P = VDD_WELL_LEFT + WELL
RETURN_P = DUMMY_P + 3.61 + 0.46     # clear of the dummy's low-threshold implant
AXIS = RETURN_P + 0.77 + 0.3 + TAP / 2
WIDTH = 2 * AXIS

# top-plate and input exits
TOP_PLATE_X = 16.0
INPUT_X = 10.0

# Each top plate couples about 14 fF to its own input through the switch strips, which
# alone moved a held plate by 0.13 to 0.15 % of an input step. A metal 4 plate on each
# top plate over a metal 3 plate on the other input cancels that for a differential
# input, at the cost of about 15 fF more on each top plate.
PLATE_X = (11.2, 26.8)
UNDER = 0.5             # metal 3 beyond the metal 4 plate
# The vinn feed runs along the N plate's upper edge and adds about 1 fF between topn and
# vinn, so the N plate (over vinp) reaches this much further toward the axis.
TRIM = 1.3

# phase drivers, left to right across the axis: (name, fingers, gate, drain,
# nfet w a finger, pfet w a finger, l)
DRIVERS = [
    ("hold", 1, "sample", "hold", 1, 2, 0.15),
    ("track", 1, "hold", "track", 1, 2, 0.15),
    ("delay_a", 1, "track", "dly_a", 0.42, 0.84, 1),
    ("delay_b", 1, "dly_a", "dly_b", 0.42, 0.84, 1),
    ("drive_a", 1, "dly_b", "sample_x", 2, 4, 0.15),
    ("drive_b", 8, "sample_x", "sample_d", 2, 4, 0.15),
    ("drive_c", 8, "sample_d", "sample_b", 2, 4, 0.15),
]
DRIVER_GAP = 0.6
# Each phase rises on metal 3 beside the axis to its gate line, so the lines to the
# two sides differ by twice the spine's offset (1.4 um for the switch gates, 2.8 um for
# the well phases, against about 26 um a side).
SPINES = {"hold": (AXIS - 1.4, 5.2), "sample_d": (AXIS - 0.7, 6.4),
          "sample_b": (AXIS + 0.7, 7.0), "track": (AXIS + 1.4, 5.8)}
SAMPLE_Y = 2.4


def width(fingers, length):
    return fingers * length + (fingers + 1) * STRIP


class Block(Drawing):
    def __init__(self, name):
        super().__init__(name)
        self.flip = False

    # mirror image of the left half

    def net(self, net):
        return MIRROR.get(net, net) if self.flip and net is not None else net

    def box(self, layer, x0, y0, x1, y1, net=None):
        if self.flip:
            x0, x1 = WIDTH - x0, WIDTH - x1
        super().box(layer, x0, y0, x1, y1, self.net(net))

    def label(self, net, layer, x, y):
        super().label(self.net(net), layer, WIDTH - x if self.flip else x, y)

    # contacts and wires

    def via1(self, x, y, net):
        self.square("via", x, y, 0.15)
        self.box("met1", x - COLUMN / 2, y - 0.16, x + COLUMN / 2, y + 0.16, net)
        self.box("met2", x - 0.16, y - TRACK / 2, x + 0.16, y + TRACK / 2, net)

    def via2(self, x, y, net, narrow=False):
        """narrow keeps metal 2 at the smaller enclosure across x, beside a close neighbour."""
        self.square("via2", x, y, 0.2)
        side = 0.14 if narrow else 0.185
        self.box("met2", x - side, y - 0.185, x + side, y + 0.185, net)
        self.square("met3", x, y, SPINE, net)

    def via3(self, x, y, net):
        self.square("via3", x, y, 0.2)
        self.square("met3", x, y, 0.5, net)
        self.square("met4", x, y, 0.4, net)

    def riser(self, x, y0, y1, net):
        """Metal 1 over a strip, on to a track or rail."""
        self.box("met1", x - COLUMN / 2, min(y0, y1), x + COLUMN / 2, max(y0, y1), net)

    def track(self, y, x0, x1, net, width=TRACK, end=0.2):
        self.box("met2", x0 - end, y - width / 2, x1 + end, y + width / 2, net)

    def spine(self, x, y0, y1, net):
        self.box("met3", x - SPINE / 2, min(y0, y1) - 0.2, x + SPINE / 2, max(y0, y1) + 0.2, net)

    # devices

    def diffusion(self, kind, x0, y0, x1, y1, lvt=False):
        self.box("diff", x0, y0, x1, y1)
        self.box("nsdm" if kind == "n" else "psdm", x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
        if lvt:
            self.box("lvtn", x0 - LVT, y0 - LVT, x1 + LVT, y1 + LVT)

    def mos(self, kind, x, w, length, strips, gate, lvt=False, contact=None):
        """Fingers on one diffusion from the switch row's edge up, gates joined below.

        strips names every source or drain strip. The gate contact sits under the
        middle of the fingers unless contact gives its x, and metal 1 drops from it
        to the gate's line. Returns the x of every strip and their metal 1 spans."""
        fingers = len(strips) - 1
        right = x + width(fingers, length)
        self.diffusion(kind, x, DEVICE, right, DEVICE + w, lvt)
        centres = [x + STRIP + index * (STRIP + length) + length / 2 for index in range(fingers)]
        for centre in centres:
            self.box("poly", centre - length / 2, DEVICE_GATE, centre + length / 2, DEVICE + w + ENDCAP, gate)
        if contact is None:
            contact = (centres[0] + centres[-1]) / 2
        self.box("poly", min(centres[0] - length / 2, contact - 0.135), DEVICE_GATE - 0.165,
                 max(centres[-1] + length / 2, contact + 0.135), DEVICE_GATE + 0.165, gate)
        self.poly_pad(contact, DEVICE_GATE, gate)
        line = GATES[gate]
        self.riser(contact, DEVICE_GATE, line - 0.16, gate)
        self.via1(contact, line, gate)
        xs = [x + STRIP / 2 + index * (STRIP + length) for index in range(fingers + 1)]
        spans = [self.column(strip, DEVICE, DEVICE + w, net, 0.06) for strip, net in zip(xs, strips)]
        return xs, spans

    def tap(self, kind, x, y0, y1, net):
        self.box("tap", x, y0, x + TAP, y1)
        self.box("psdm" if kind == "p" else "nsdm", x - IMPLANT, y0 - IMPLANT, x + TAP + IMPLANT, y1 + IMPLANT)
        return x + TAP / 2, self.column(x + TAP / 2, y0, y1, net, 0.12)

    def pair(self, x, fingers, lower, upper, gate, drain):
        """A phase driver: nfet below the gate contact, pfet above, on shared fingers.

        Each of lower and upper is (w a finger, length). Sources run to the VSS
        rail and the driver's VDD bar, and the drains are joined by metal 1 across
        the gap. The gate pad sits over the first source strip. Returns the x of
        every drain strip."""
        length = lower[1]
        pitch = length + STRIP
        strips = [x + STRIP / 2 + index * pitch for index in range(fingers + 1)]
        centres = [strip + pitch / 2 for strip in strips[:-1]]
        right = x + fingers * pitch + STRIP
        spans = {}
        for side, kind, w, rail, source in (("lower", "n", lower[0], VSS_RAIL[1], "vss"),
                                            ("upper", "p", upper[0], DRIVER_VDD[0], "vdd")):
            y0, y1 = (DRIVER_N - w, DRIVER_N) if side == "lower" else (DRIVER_P, DRIVER_P + w)
            self.diffusion(kind, x, y0, right, y1)
            far = y0 - ENDCAP if side == "lower" else y1 + ENDCAP
            for centre in centres:
                self.box("poly", centre - length / 2, far, centre + length / 2, DRIVER_GATE, gate)
            for index, strip in enumerate(strips):
                low, high = self.column(strip, y0, y1, source if index % 2 == 0 else drain, 0.06)
                if index % 2 == 0:
                    self.riser(strip, min(low, rail), max(high, rail), source)
                else:
                    spans[side] = (low, high)
        drains = strips[1::2]
        for strip in drains:
            self.riser(strip, spans["lower"][0], spans["upper"][1], drain)
        self.box("poly", strips[0] - 0.135, DRIVER_GATE - 0.165, centres[-1] + length / 2, DRIVER_GATE + 0.165, gate)
        self.poly_pad(strips[0], DRIVER_GATE, gate)
        self.square("via", strips[0], DRIVER_GATE, 0.15)
        self.square("met2", strips[0], DRIVER_GATE, 0.32, gate)
        return drains

    # output

    def check(self):
        self.check_spacing(SPACING)
        self.check_labels(PORTS)

    def write(self, path):
        super().write(path, CLOSE)


def half(block):
    """One side: switches, dummies, well follow and well return, with their wells."""
    up = {}

    def rise(xs, spans, strips, skip=()):
        for strip, (low, high), net in zip(xs, spans, strips):
            if net in skip:
                continue
            if net == "topp":
                block.riser(strip, low, high, net)
                block.via1(strip, TOP_PLATE, net)
            elif net == "vss":
                block.riser(strip, VSS_RAIL[1], high, net)
            elif net == "vdd":
                block.riser(strip, low, VDD_RAIL[0], net)
            else:
                block.riser(strip, low, INPUTS[net] + 0.16, net)
                block.via1(strip, INPUTS[net], net)
                up.setdefault(net, []).append(strip)

    # isolated p-well: deep n-well, its ring at VDD, and the nfet switch with its well follow
    hole = (HOLE_LEFT, DEVICE - 1.3, HOLE_RIGHT, DEVICE + 8 + 0.34)
    block.box("dnwell", hole[0] - 1.03, hole[1] - 1.03, hole[2] + 1.03, hole[3] + 1.03)
    outer = (hole[0] - 1.43, hole[1] - 1.43, hole[2] + 1.43, hole[3] + 1.43)
    block.box("nwell", outer[0], outer[1], hole[0], outer[3])
    block.box("nwell", hole[2], outer[1], outer[2], outer[3])
    block.box("nwell", outer[0], outer[1], outer[2], hole[1])
    block.box("nwell", outer[0], hole[3], outer[2], outer[3])
    x, span = block.tap("n", RING + 0.18, DEVICE, DEVICE + 8, "vdd")
    block.riser(x, span[0], VDD_RAIL[0], "vdd")

    strips = ["vinp", "topp", "vinp"]
    rise(*block.mos("n", SWITCH_N, 8, 0.35, strips, "sample_d", lvt=True), strips)
    strips = ["pwp", "vinp", "nwp"]
    rise(*block.mos("n", FOLLOW_N, 1, 0.15, strips, "track", lvt=True), strips)
    x, span = block.tap("p", PWELL_TAP, DEVICE, DEVICE + 2, "pwp")
    rise([x], [span], ["pwp"])

    # substrate: nfet dummy, tie and p-well return
    strips = ["topp", "topp", "topp"]
    rise(*block.mos("n", DUMMY_N, 6, 0.35, strips, "sample_b", lvt=True), strips)
    x, span = block.tap("p", SUBSTRATE_TAP, DEVICE, DEVICE + 2, "vss")
    rise([x], [span], ["vss"])
    strips = ["vss", "pwp"]
    rise(*block.mos("n", RETURN_N, 4, 0.15, strips, "hold", contact=RETURN_N + 1.07), strips)

    # switched n-well: pfet switch, its well follow and tap
    block.box("nwell", NWELL_LEFT, DEVICE - WELL, NWELL_RIGHT, DEVICE + 10 + WELL)
    strips = ["vinp", "topp"] * 5 + ["vinp"]
    rise(*block.mos("p", SWITCH_P, 10, 0.35, strips, "sample_b", lvt=True), strips)
    strips = ["pwp", "vinp", "nwp"]
    rise(*block.mos("p", FOLLOW_P, 1, 0.35, strips, "hold", lvt=True), strips)
    x, span = block.tap("n", NWELL_TAP, DEVICE, DEVICE + 2, "nwp")
    rise([x], [span], ["nwp"])

    # VDD well, shared with the other side across the axis: pfet dummy and n-well return
    strips = ["topp"] * 6
    rise(*block.mos("p", DUMMY_P, 10, 0.35, strips, "sample_d", lvt=True), strips)
    strips = ["nwp", "vdd"]
    rise(*block.mos("p", RETURN_P, 8, 0.15, strips, "track"), strips)

    # input, well and top-plate lines
    for net, xs in up.items():
        block.track(INPUTS[net], min(xs), max(xs), net)
    block.track(TOP_PLATE, SWITCH_N + STRIP / 2 + 0.66, DUMMY_P + 3.61 - STRIP / 2, "topp", 0.5)
    block.via2(INPUT_X, INPUTS["vinp"], "vinp")
    block.spine(INPUT_X, INPUTS["vinp"], HEIGHT - 0.2, "vinp")
    block.label("vinp", "met3", INPUT_X, HEIGHT - 0.2)
    block.via2(TOP_PLATE_X, TOP_PLATE, "topp")
    block.via3(TOP_PLATE_X, TOP_PLATE, "topp")
    block.box("met4", TOP_PLATE_X - 0.5, 0, TOP_PLATE_X + 0.5, PLATE[0], "topp")
    block.label("topp", "met4", TOP_PLATE_X, 0.2)

    # compensation plate over the other input's plate
    inner = PLATE_X[1] + (TRIM if block.flip else 0)
    block.box("met4", PLATE_X[0], PLATE[0], inner, PLATE[1], "topp")
    block.box("met3", PLATE_X[0] - UNDER, PLATE[0] - UNDER, inner + UNDER, PLATE[1] + UNDER, "vinn")


def feeds(block):
    """Each input to the other side's compensation plate, vinp on metal 3 below the
    plates and vinn on metal 4 above them, so that the two never cross."""
    middle = sum(PLATE_X) / 2
    block.box("met3", INPUT_X, CROSS - 0.2, WIDTH - middle + 0.3, CROSS + 0.2, "vinp")
    block.box("met3", WIDTH - middle - 0.3, CROSS - 0.2, WIDTH - middle + 0.3, PLATE[0], "vinp")
    block.box("met4", middle - 0.2, FEED - 0.2, WIDTH - INPUT_X + 0.2, FEED + 0.2, "vinn")
    block.via3(WIDTH - INPUT_X, FEED, "vinn")
    block.via3(middle, FEED, "vinn")
    block.box("met3", middle - 0.3, PLATE[1], middle + 0.3, FEED + 0.25, "vinn")


def drivers(block):
    """Well phases, gate delay and the phase drivers on the axis, below the gate lines."""
    widths = [width(fingers, length) for _, fingers, _, _, _, _, length in DRIVERS]
    x = AXIS - (sum(widths) + DRIVER_GAP * (len(DRIVERS) - 1)) / 2
    left = x
    drains = {}
    gates = {}
    for (name, fingers, gate, drain, wn, wp, length), size in zip(DRIVERS, widths):
        gates[gate] = x + STRIP / 2
        drains[drain] = block.pair(x, fingers, (wn, length), (wp, length), gate, drain)
        x += size + DRIVER_GAP
    right = x - DRIVER_GAP

    # rails and the drivers' well
    block.box("nwell", left - WELL, DRIVER_P - WELL, right + WELL, DRIVER_VDD[1] - 0.095 + WELL)
    tap = (sum(DRIVER_VDD) / 2 - TAP / 2, sum(DRIVER_VDD) / 2 + TAP / 2)
    strip(block, "n", left, right, tap, "vdd")
    block.box("met1", left, DRIVER_VDD[0], right, DRIVER_VDD[1], "vdd")
    strip(block, "p", RING, WIDTH - RING, (0.195, 0.605), "vss")
    block.box("met1", 0, VSS_RAIL[0], WIDTH, VSS_RAIL[1], "vss")
    block.box("met1", 0, VDD_RAIL[0], WIDTH, VDD_RAIL[1], "vdd")
    block.label("vss", "met1", 0.4, sum(VSS_RAIL) / 2)
    block.label("vdd", "met1", 0.4, sum(VDD_RAIL) / 2)

    # each stage's drain to the next gate
    for drain, xs in drains.items():
        if drain in gates:
            block.via1(xs[-1], DRIVER_GATE, drain)
            block.track(DRIVER_GATE, xs[-1], gates[drain], drain, end=0.16)

    # phases up to their gate lines, which run the whole width
    for net, (x, y) in SPINES.items():
        xs = drains[net]
        for strip_x in xs:
            block.via1(strip_x, y, net)
        block.track(y, min(xs + [x]), max(xs + [x]), net)
        block.via2(x, y, net)
        block.spine(x, y, GATES[net], net)
        block.via2(x, GATES[net], net)
    reach = min(SWITCH_N + STRIP / 2 + 0.66, FOLLOW_N + STRIP / 2 + 0.46)
    for net, y in GATES.items():
        block.track(y, reach, WIDTH - reach, net)

    # sample from the bottom edge on the axis to the first gate
    block.spine(AXIS, 0.2, SAMPLE_Y, "sample")
    block.via2(AXIS, SAMPLE_Y, "sample")
    block.track(SAMPLE_Y, gates["sample"], AXIS, "sample")
    block.via2(gates["sample"], SAMPLE_Y, "sample")
    block.spine(gates["sample"], SAMPLE_Y, DRIVER_GATE, "sample")
    block.via2(gates["sample"], DRIVER_GATE, "sample", narrow=True)
    block.label("sample", "met3", AXIS, 0.2)

    # VDD well tap on the axis, joined to the top rail and down to the drivers' bar
    block.box("nwell", VDD_WELL_LEFT, DEVICE - WELL, WIDTH - VDD_WELL_LEFT, DEVICE + 10 + WELL)
    x, span = block.tap("n", AXIS - TAP / 2, DEVICE, DEVICE + 10, "vdd")
    block.riser(x, DRIVER_VDD[0], VDD_RAIL[0], "vdd")


def strip(block, kind, left, right, tap, net):
    """Tap strip with contacts along a rail."""
    block.box("tap", left, tap[0], right, tap[1])
    implant = "psdm" if kind == "p" else "nsdm"
    block.box(implant, left - IMPLANT, tap[0] - IMPLANT, right + IMPLANT, tap[1] + IMPLANT)
    centre = sum(tap) / 2
    count = int((right - left - 0.24 - 0.17) / 0.34) + 1
    start = (left + right) / 2 - (count - 1) * 0.34 / 2
    for index in range(count):
        block.square("licon", start + index * 0.34, centre, 0.17)
    block.box("li", left + 0.04, centre - 0.165, right - 0.04, centre + 0.165, net)
    count = int((right - left - 0.3 - 0.17) / 0.36) + 1
    start = (left + right) / 2 - (count - 1) * 0.36 / 2
    for index in range(count):
        block.square("mcon", start + index * 0.36, centre, 0.17)


def draw():
    block = Block("sar_sampler")
    half(block)
    block.flip = True
    half(block)
    block.flip = False
    drivers(block)
    feeds(block)
    block.check()
    return block


def main():
    target = sys.argv[1] if len(sys.argv) > 1 else "build/layout/sar_sampler.gds"
    draw().write(target)


if __name__ == "__main__":
    main()
