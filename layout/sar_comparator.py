#!/usr/bin/env python3
"""Comparator layout (preamp, StrongARM latch and SR latch) drawn with klayout.db."""

# `make layout` writes build/layout/sar_comparator.gds. `make layout-png` draws
# doc/sar_comparator.png from it, and that picture is committed.

import sys
from collections import defaultdict

import klayout.db as db

from drawing import IMPLANT_CLOSE, Drawing, nm


# spacing of conductors that carry different nets (um)
SPACING = {"poly": 0.21, "li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "met5": 1.6}

PORTS = ["inp", "inn", "clk", "sample", "cal_short", "nbias", "tail", "trim5", "trim4", "trim3", "trim2",
         "trim1", "trim0", "trim_half", "q", "qn", "vdd", "vss"]

# device rules in use (um)
STRIP = 0.31        # source or drain strip between gates
ENDCAP = 0.13
IMPLANT = 0.125
LVT = 0.18
WELL = 0.4
PITCH = 0.5         # routing levels
TRACK = 0.32        # metal 2 track width
SPINE = 0.4         # metal 3 spine width
GAP = 0.8           # diffusion to diffusion
LVT_GAP = 1.0

# trim units: two 0.42/5 devices a column, drain strip in the middle
UNIT_W = 0.42
UNIT_L = 5
UNIT_PITCH = 0.69   # diffusion spacing 0.27
DIODE_UNITS = 8     # local diode of the trim reference

# trim reference stack and turnaround
REFERENCE_W = 7
REFERENCE_L = 2
TURNAROUND_W = 3.3
TURNAROUND_L = 4
PLATE_BOTTOM = 36.2


class Channel:
    """Horizontal metal 2 tracks, one net or several nets with disjoint spans a level.

    A local channel is joined only by the spines that name it."""

    def __init__(self, name, y, step, levels, local=False):
        self.name = name
        self.local = local
        self.y = {}
        for index, nets in enumerate(levels):
            for net in nets.split():
                self.y[net] = y + index * step
        self.xs = defaultdict(list)


class Block(Drawing):
    def __init__(self, name):
        super().__init__(name)
        self.channels = {}
        self.spines = defaultdict(list)
        self.spine_ends = defaultdict(list)
        self.wells = defaultdict(db.Region)
        self.well_group = "preamp"

    # primitives

    def channel(self, name, y, step, levels, local=False):
        self.channels[name] = Channel(name, y, step, levels, local)

    def level(self, channel, net):
        if net not in self.channels[channel].y:
            raise ValueError(f"{net} has no level in channel {channel}")
        return self.channels[channel].y[net]

    # contacts

    def gate_stack(self, x, y, net):
        """Poly to metal 2 at one routing level."""
        self.poly_pad(x, y, net)
        self.square("via", x, y, 0.15)

    def drop(self, x, y_from, y_to, net, channel):
        """Metal 1 from a strip to its track, with the via."""
        y = self.level(channel, net)
        self.box("met1", x - 0.13, min(y_from, y - 0.16), x + 0.13, max(y_to, y + 0.16), net)
        self.square("via", x, y, 0.15)
        self.channels[channel].xs[net].append(x)

    # devices

    def mos(self, kind, x, y, w, l, strips, gates, gate_to, sd_to, lvt=False):
        """Fingers side by side on one diffusion, (x, y) its lower left corner.

        strips names the net of every source or drain strip (None leaves it
        uncontacted), gates the net of every finger. Gates run to the routing
        channel gate_to and strips to sd_to. Returns the right edge."""
        assert len(strips) == len(gates) + 1
        width = len(gates) * l + len(strips) * STRIP
        self.box("diff", x, y, x + width, y + w)
        self.box("nsdm" if kind == "n" else "psdm",
                 x - IMPLANT, y - IMPLANT, x + width + IMPLANT, y + w + IMPLANT)
        if kind == "p":
            self.wells[self.well_group].insert(db.Box(nm(x), nm(y), nm(x + width), nm(y + w)))
        if lvt:
            self.box("lvtn", x - LVT, y - LVT, x + width + LVT, y + w + LVT)

        # source and drain strips
        for index, net in enumerate(strips):
            if net is None:
                continue
            centre = x + index * (STRIP + l) + STRIP / 2
            low, high = self.column(centre, y, y + w, net, 0.06)
            self.drop(centre, low, high, net, sd_to)

        # fingers, joined at their level where neighbours share a net
        level_y = {net: self.level(gate_to, net) for net in gates}
        below = min(level_y.values()) < y
        runs = []
        for index, net in enumerate(gates):
            if runs and runs[-1][0] == net and runs[-1][2] == index - 1:
                runs[-1][2] = index
            else:
                runs.append([net, index, index])
        for net, first, last in runs:
            left = x + STRIP + first * (STRIP + l)
            right = x + STRIP + last * (STRIP + l) + l
            y_level = level_y[net]
            for index in range(first, last + 1):
                finger = x + STRIP + index * (STRIP + l)
                if below:
                    self.box("poly", finger, y_level, finger + l, y + w + ENDCAP, net)
                else:
                    self.box("poly", finger, y - ENDCAP, finger + l, y_level, net)
            centre = (left + right) / 2
            pad = max(0.27, right - left) / 2
            self.box("poly", centre - pad, y_level - 0.165, centre + pad, y_level + 0.165, net)
            self.gate_stack(centre, y_level, net)
            self.channels[gate_to].xs[net].append(centre)
        return x + width

    def tap(self, kind, x, y0, y1, net, channel):
        """A tap column of width 0.41 at x, kind "p" in the substrate, "n" in the well."""
        self.box("tap", x, y0, x + 0.41, y1)
        if kind == "p":
            self.box("psdm", x - IMPLANT, y0 - IMPLANT, x + 0.41 + IMPLANT, y1 + IMPLANT)
        else:
            self.box("nsdm", x - IMPLANT, y0 - IMPLANT, x + 0.41 + IMPLANT, y1 + IMPLANT)
            self.wells[self.well_group].insert(db.Box(nm(x), nm(y0), nm(x + 0.41), nm(y1)))
        low, high = self.column(x + 0.205, y0, y1, net, 0.12)
        self.drop(x + 0.205, low, high, net, channel)
        return x + 0.41

    def mim(self, x, y, size, net):
        """cap_mim_m3_1 top plate (capm, metal 4); the metal 3 plate is drawn apart."""
        self.box("capm", x, y, x + size, y + size)
        self.box("met4", x, y, x + size, y + size, net)
        count = int((size - 0.28 - 0.2) / 0.4) + 1
        start = x + size / 2 - (count - 1) * 0.2
        for column in range(count):
            for row in range(count):
                self.square("via3", start + column * 0.4, y + size / 2 - (count - 1) * 0.2 + row * 0.4, 0.2)

    # wiring

    def spine(self, net, x, channels=None):
        """A metal 3 spine of net at x, joining its tracks in the channels named (all by default)."""
        self.spines[net].append((x, None if channels is None else set(channels)))

    def spine_x(self, net):
        return self.spines[net][0][0]

    def reach(self, channel, net, x):
        """Carry a track on to x with no pin there."""
        self.channels[channel].xs[net].append(x)

    def spine_end(self, net, y):
        """Carry the net's first spine on to y."""
        self.spine_ends[net].append(y)

    def route(self):
        """Tracks over the channels' pins and spines, and spines over their tracks."""
        rows = defaultdict(list)
        for channel in self.channels.values():
            for net, xs in channel.xs.items():
                y = channel.y[net]
                for index, (x, names) in enumerate(self.spines.get(net, [])):
                    if (names is None and not channel.local) or (names is not None and channel.name in names):
                        xs = xs + [x]
                        rows[net, index].append(y)
                self.box("met2", min(xs) - 0.2, y - TRACK / 2, max(xs) + 0.2, y + TRACK / 2, net)
        channels_of = defaultdict(set)
        for channel in self.channels.values():
            for net in channel.xs:
                channels_of[net].add(channel.name)
        for net, names in channels_of.items():
            if len(names) > 1 and net not in self.spines:
                raise ValueError(f"{net} is on channels {sorted(names)} without a spine")
        for net, spines in self.spines.items():
            for index, (x, _) in enumerate(spines):
                ys = rows[net, index] + (self.spine_ends[net] if index == 0 else [])
                if not ys:
                    raise ValueError(f"the spine of {net} at {x:.2f} joins no track")
                self.box("met3", x - SPINE / 2, min(ys) - 0.2, x + SPINE / 2, max(ys) + 0.2, net)
                for y in set(rows[net, index]):
                    self.square("via2", x, y, 0.2)

    # output

    def check(self):
        self.check_spacing(SPACING)
        self.check_labels(PORTS)

    def write(self, path):
        # npc over neighbouring gate contacts as one rectangle, so no narrow gap is left
        npc, grow = self.shapes["npc"], nm(0.14)
        while True:
            clusters = npc.sized(grow).merged()
            boxes = db.Region([db.Polygon(polygon.bbox().enlarged(-grow, -grow)) for polygon in clusters.each()])
            if boxes.count() == npc.merged().count() and (boxes ^ npc).is_empty():
                break
            npc = boxes.merged()
        self.shapes["npc"] = npc
        # one well a group over its p-channel devices and n-taps
        for well in self.wells.values():
            self.shapes["nwell"].insert(well.bbox().enlarged(nm(WELL), nm(WELL)))
        super().write(path, IMPLANT_CLOSE)

def input_pair(block, x):
    """Preamp pair, ABBA over BAAB, with a dummy and a tap column on either side.

    The lower row's gates rise to the middle channel and its strips drop to the
    channel below; the upper row is the mirror image. A dummy has its gate and
    both strips on the row's end net, so LVS drops it as shorted."""
    upper_y = 14.9
    block.channel("pair_mid_low", 10.7, PITCH, ["inn", "inp", "outp", "vss"])
    block.channel("pair_mid_high", upper_y - 0.7, -PITCH, ["inn", "inp", "outn"])
    block.channel("pair_high", upper_y + 10.7, PITCH, ["outn", "tail", "outp"])

    left_tap = x
    first = left_tap + 0.41 + 0.69
    lower = ["outp", "outp", "tail", "outn", "tail", "outp", "outp"]
    upper = ["outn", "outn", "tail", "outp", "tail", "outn", "outn"]
    block.mos("n", first, 0, 10, 0.5, lower, ["outp", "inn", "inp", "inp", "inn", "outp"],
              "pair_mid_low", "pair_low")
    right = block.mos("n", first, upper_y, 10, 0.5, upper, ["outn", "inp", "inn", "inn", "inp", "outn"],
                      "pair_mid_high", "pair_high")
    block.tap("p", left_tap, 0, upper_y + 10, "vss", "pair_mid_low")
    return block.tap("p", right + 0.69, 0, upper_y + 10, "vss", "pair_mid_low")


def draw():
    block = Block("sar_comparator")

    # vertical plan
    y_nmos = 1.0            # n-channel row, bottom aligned, gates down
    y_pmos = 29.2           # p-channel row, top aligned, gates up
    band_n = y_nmos + 2.6
    band_p = band_n + 2.5

    # routing channels, levels listed from the devices outward
    block.channel("pair_low", -0.7, -PITCH, ["outp", "tail", "outn"])
    # The preamp outputs run with empty levels beside them, and over the latch's pair with
    # its clkd between them, so the wiring adds no offset.
    block.channel("gates_n", y_nmos - 0.7, -PITCH, ["sample", "sample_b", "sample_d"])
    block.channel("drains_n", band_n, PITCH, ["vss", "sample_b", "sample_d", "pull"])
    block.channel("drains_p", band_p, PITCH, [
        "vdd", "tail", "outp", "outn", "sample_b", "", "", "", "sample_d", "pull",
    ])
    block.channel("gates_p", y_pmos + 0.7, PITCH, [
        "", "outp", "clkd", "outn", "", "", "pull", "sample", "sample_b", "sample_d",
    ])

    # preamp pair with its input spines on the left
    block.spine("inp", 0.4)
    block.spine("inn", 1.2)
    x = input_pair(block, 2.0)
    x_pair = (2.0 + x) / 2        # midway between the pair's taps
    for offset, net in enumerate(["vss", "tail", "outn", "outp"]):
        block.spine(net, x + 0.83 + offset * 0.8)
    x += 0.83 + 3 * 0.8 + 0.8

    def row_width(devices):
        width = 0
        for index, (w, l, strips, gates, *lvt) in enumerate(devices):
            if lvt and index:
                width += LVT_GAP - GAP
            width += len(gates) * l + len(strips) * STRIP + (LVT_GAP if lvt else GAP)
        return width

    def row_pair(x, nmos, pmos):
        """Place the n-channel and p-channel devices of one group on a common centre line."""
        right = x
        widest = max(row_width(nmos), row_width(pmos))
        for devices, kind in ((nmos, "n"), (pmos, "p")):
            cursor = x + (widest - row_width(devices)) / 2
            for w, l, strips, gates, *lvt in devices:
                lvt = bool(lvt)
                if lvt and cursor > x:
                    cursor += LVT_GAP - GAP
                if kind == "n":
                    cursor = block.mos("n", cursor, y_nmos, w, l, strips, gates, "gates_n", "drains_n")
                else:
                    cursor = block.mos("p", cursor, y_pmos - w, w, l, strips, gates, "gates_p", "drains_p", lvt)
                cursor += LVT_GAP if lvt else GAP
            right = max(right, cursor)
        return x + widest

    def taps(x):
        block.tap("p", x, y_nmos, y_nmos + 2, "vss", "drains_n")
        block.tap("n", x, y_pmos - 16, y_pmos, "vdd", "drains_p")
        return x + 0.41 + GAP

    def spines(x, nets):
        for index, net in enumerate(nets):
            block.spine(net, x + 0.2 + index * 0.8)
        return x + len(nets) * 0.8 + 0.4

    # preamp loads, tail pull-up and release delay
    x = taps(x)
    x = row_pair(x, [
        (0.42, 0.15, ["sample_b", "vss"], ["sample"]),
        (0.42, 8, ["sample_d", "vss"], ["sample_b"]),
        (1, 1, ["pull", "vss"], ["sample_d"]),
    ], [
        (10.5, 1, ["outp", "vdd", "outn"], ["outp", "outn"], "lvt"),
        (2, 0.15, ["tail", "vdd"], ["pull"]),
        (0.84, 0.15, ["sample_b", "vdd"], ["sample"]),
        (0.42, 1, ["sample_d", "vdd"], ["sample_b"]),
        (2, 1, ["pull", "vdd"], ["sample_d"]),
    ])
    x = spines(x, ["sample", "sample_b", "sample_d", "pull"])

    draw_latch(block, x, y_pmos)

    # band-limit capacitors over the routing, on a shared vss plate
    # The plate reaches past the capacitors to cover the trim units below it and their vss ties.
    # The diode columns push the unit array left, so that its right end stays clear of the switches.
    plate = 36.8
    x_units = 1.0 - DIODE_UNITS * UNIT_PITCH
    block.box("met3", x_units - 1.4, PLATE_BOTTOM, 21.6, 47.5, "vss")
    block.mim(0.3, plate + 0.3, 9.9, "outn")
    block.mim(11.4, plate + 0.3, 9.9, "outp")
    for net in ("outn", "outp"):
        block.spine_end(net, 31.2)
        block.square("via3", block.spine_x(net), 31.2, 0.2)
    x_outn, x_outp = block.spine_x("outn"), block.spine_x("outp")
    block.box("met4", x_outp - 0.2, 31.0, x_outp + 0.2, plate + 0.6, "outp")
    block.box("met4", x_outn - 0.2, 31.0, x_outn + 0.2, 33.4, "outn")
    block.box("met4", 9.8, 33.0, x_outn + 0.2, 33.4, "outn")
    block.box("met4", 9.8, 33.0, 10.2, plate + 0.6, "outn")

    # plate to the vss spine through metal 2 above the channels
    x_vss = block.spine_x("vss")
    block.spine_end("vss", 34.4)
    block.square("via2", x_vss, 34.4, 0.2)
    block.box("met2", x_vss - 0.16, 34.2, x_vss + 0.76, 34.6, "vss")
    block.box("met2", x_vss + 0.44, 34.2, x_vss + 0.76, plate + 1.3, "vss")
    block.square("via2", x_vss + 0.6, plate + 1.1, 0.2)

    draw_short(block, -0.3)
    draw_trim(block, x_units, 36.4, 24.4)
    draw_reference(block, -7.5, 35.2)

    draw_inputs(block, x_pair, block.level("trim_drains", "trim_bias") + 0.2)

    # ports
    for net in ["sample", "tail"]:
        ys = [channel.y[net] for channel in block.channels.values() if net in channel.xs and not channel.local]
        block.label(net, "met3", block.spine_x(net), min(ys))
    block.label("clk", "met3", block.spine_x("clk"), block.channels["latch_gates"].y["clk"])
    for net in ["q", "qn"]:
        block.label(net, "met3", block.spine_x(net), block.channels["sr_cross"].y[net])
    block.label("vss", "met3", x_vss, 34.4)
    block.label("vdd", "met2", block.channels["drains_p"].xs["vdd"][0], band_p)

    block.route()
    block.check()
    return block


MIRROR = {"dinp": "dinn", "outn_sa": "outp_sa", "resetn": "setn", "outp": "outn", "qn": "q"}
MIRROR.update({second: first for first, second in MIRROR.items()})


def mirror(nets):
    return [MIRROR.get(net, net) for net in reversed(nets)]


def draw_latch(block, x, top):
    """StrongARM latch and SR latch in three rows under the preamp's gate channel, clock buffers below.

    The pair and tail share one low-threshold diffusion at the top, the other
    p-channel devices sit in the middle row and the n-channel devices in the bottom
    row, with p-channel and n-channel devices that share a drain above each other.
    Everything but the clock buffers is a mirror image about the centre line with
    the two sides exchanged, and the buffers sit on that line below the rows."""
    finger = STRIP + 0.15
    latch = ["latch_pair", "latch_drains", "latch_gates"]

    # vertical plan: pair and tail, their drains, the middle row's gates, the middle
    # row, its drains and the bottom row's, the bottom row, its gates, then the
    # buffers' p-channel row, their drains and the n-channel row, their gates
    pair_w = 4
    pair_y = top - pair_w
    # The cross-coupled nets have empty levels on their far sides, so each sees the other
    # and nothing else along its length.
    block.channel("latch_pair", pair_y - 0.7, -PITCH, [
        "sa_tail", "vdd", "dinp dinn", "", "outp_sa", "outn_sa", "", "resetn setn", "q qn",
    ], local=True)
    middle_top = block.channels["latch_pair"].y["qn"] - 0.7
    middle_bottom = middle_top - 2
    block.channel("latch_drains", middle_bottom - 0.6, -PITCH, [
        "vdd", "qn q", "dinp dinn", "outn_sa outp_sa", "resetn setn", "vss",
    ], local=True)
    bottom_top = block.channels["latch_drains"].y["vss"] - 0.6
    bottom_bottom = bottom_top - 1
    block.channel("latch_gates", bottom_bottom - 0.7, -PITCH, [
        "clkd", "", "outp_sa", "outn_sa", "", "resetn setn", "q qn", "clkb", "clk",
    ], local=True)
    buffer_top = block.channels["latch_gates"].y["clk"] - 0.7
    buffer_bottom = buffer_top - 2
    block.channel("buffer_drains", buffer_bottom - 0.6, -PITCH, ["vdd", "clkb", "clkd", "vss"], local=True)
    buffer_n_top = block.channels["buffer_drains"].y["vss"] - 0.6
    block.channel("buffer_gates", buffer_n_top - 1 - 0.7, -PITCH, ["clk", "clkb"], local=True)
    # q and qn cross from one NAND to the other below everything else, away from the core
    block.channel("sr_cross", block.channels["buffer_gates"].y["clkb"] - 2 * PITCH, -PITCH, ["q", "qn"], local=True)

    def width(gates):
        return len(gates) * 0.15 + (len(gates) + 1) * STRIP

    def n_device(x, w, strips, gates):
        block.mos("n", x, bottom_top - w, w, 0.15, strips, gates, "latch_gates", "latch_drains")

    def p_device(x, w, strips, gates):
        block.mos("p", x, middle_top - w, w, 0.15, strips, gates, "latch_pair", "latch_drains")

    def pair(centre, offset, w, strips, gates, device):
        """One device at offset left of the centre line and its mirror image on the right."""
        device(centre - offset - width(gates), w, strips, gates)
        device(centre + offset, w, mirror(strips), mirror(gates))

    # supply spines, then the taps at the left end
    spine_vss, spine_vdd = x + 0.2, x + 1.0
    block.spine("vss", spine_vss, ["drains_n", "latch_drains", "buffer_drains"])
    block.spine("vdd", spine_vdd, ["drains_p", "latch_drains", "latch_pair", "buffer_drains"])
    block.well_group = "latch"
    left_tap = x + 1.6
    block.tap("p", left_tap, bottom_bottom, bottom_top, "vss", "latch_drains")
    block.tap("n", left_tap, middle_bottom, middle_top, "vdd", "latch_drains")

    # SR latch: a NAND at either end, each n-channel pair in series on one diffusion
    nand = left_tap + 0.41 + GAP
    inverter = nand + width("ab") + 0.4 + 0.8
    centre = inverter + width("a") + 0.4 + width("ab") + 0.4 + width("ab") / 2
    pair(centre, centre - nand - width("ab"), 1, ["vss", None, "qn"], ["q", "resetn"], n_device)
    pair(centre, centre - nand - width("ab"), 1, ["vdd", "qn", "vdd"], ["q", "resetn"], p_device)

    # core: output inverters, resets, cross-coupled pairs
    pair(centre, centre - inverter - width("a"), 0.42, ["vss", "resetn"], ["outn_sa"], n_device)
    pair(centre, centre - inverter - width("a"), 2, ["vdd", "resetn"], ["outn_sa"], p_device)
    pair(centre, width("ab") / 2 + 0.4, 0.6, ["dinp", "vss", "outn_sa"], ["clkd", "clkd"], n_device)
    # each cross-coupled p-channel device has its source above the reset of dinp
    pair(centre, width("ab") / 2 + 0.4 + finger, 2, ["dinp", "outn_sa"], ["outp_sa"], p_device)
    n_device(centre - width("ab") / 2, 1, ["outn_sa", "vss", "outp_sa"], ["outp_sa", "outn_sa"])
    right_tap = 2 * centre - left_tap - 0.41
    block.tap("p", right_tap, bottom_bottom, bottom_top, "vss", "latch_drains")
    block.tap("n", right_tap, middle_bottom, middle_top, "vdd", "latch_drains")

    # pair and tail: tail, six fingers of the pair, tail, on either side of the centre
    half = ["vdd"] + ["sa_tail", "dinp"] * 3 + ["sa_tail", "vdd"]
    gates = ["clkd"] + ["outp"] * 6 + ["clkd"]
    strips = half + mirror(half)[1:]
    fingers = gates + mirror(gates)
    pair_left = centre - (len(fingers) * 0.35 + len(strips) * STRIP) / 2
    pair_right = block.mos("p", pair_left, pair_y, pair_w, 0.35, strips, fingers, "gates_p", "latch_pair", lvt=True)

    # spines of the core and the SR latch, mirrored
    for net, x_spine in (("outn_sa", centre - 0.8), ("dinp", centre - 1.6), ("resetn", inverter - 0.6)):
        block.spine(net, x_spine, latch)
        block.spine(MIRROR[net], 2 * centre - x_spine, latch)
    for net, x_spine, channels in (("q", nand + 0.25, ["latch_pair", "latch_gates", "sr_cross"]),
                                   ("qn", nand + 0.95, ["latch_drains", "sr_cross"])):
        block.spine(net, x_spine, channels)
        block.spine(MIRROR[net], 2 * centre - x_spine, channels)
        block.reach("sr_cross", net, x_spine)
        block.reach("sr_cross", MIRROR[net], 2 * centre - x_spine)

    # clock buffers on the centre line, the second in two fingers, in a well of their own
    block.well_group = "buffer"
    second = centre - width("ab") / 2
    first = second - 0.4 - width("a")
    block.mos("p", first, buffer_top - 1, 1, 0.15, ["vdd", "clkb"], ["clk"], "latch_gates", "buffer_drains")
    block.mos("p", second, buffer_bottom, 2, 0.15, ["clkd", "vdd", "clkd"], ["clkb", "clkb"],
              "latch_gates", "buffer_drains")
    block.mos("n", first, buffer_n_top - 0.42, 0.42, 0.15, ["vss", "clkb"], ["clk"], "buffer_gates", "buffer_drains")
    block.mos("n", second, buffer_n_top - 1, 1, 0.15, ["clkd", "vss", "clkd"], ["clkb", "clkb"],
              "buffer_gates", "buffer_drains")
    buffer_tap = second + width("ab") + GAP
    block.tap("n", buffer_tap, buffer_bottom, buffer_top, "vdd", "buffer_drains")
    block.tap("p", buffer_tap, buffer_n_top - 1, buffer_n_top, "vss", "buffer_drains")
    # clkd rises at either end, away from the latch's outputs
    clocks = ["gates_p", "latch_gates", "buffer_drains", "buffer_gates"]
    block.spine("clkd", left_tap + 0.2, clocks)
    block.spine("clkd", 2 * centre - left_tap - 0.2, clocks)
    block.spine("clkb", first - 0.5, clocks)
    block.spine("clk", first - 1.3, clocks)

    # The preamp outputs both run on over the whole pair, and the supplies as far
    # right of the core as they reach left of it.
    for net in ("outp", "outn"):
        block.reach("gates_p", net, pair_right)
    for channel, net in (("latch_drains", "vss"), ("latch_drains", "vdd"), ("latch_pair", "vdd")):
        block.reach(channel, net, 2 * centre - spine_vss)

    block.well_group = "preamp"


def draw_inputs(block, axis, top):
    """Inputs from the top edge down to the pair's upper gate channel, mirror images about its axis.

    Each lands over an outn strip of the upper row, one either side of the axis. They
    cross the band-limit capacitors on metal 5, both over the outn plate, so that plate
    sees the two inputs alike."""
    offset = 2 * (STRIP + 0.5)
    block.reach("pair_mid_high", "inn", axis + offset)
    for net, x in (("inp", axis - offset), ("inn", axis + offset)):
        track = block.level("pair_mid_high", net)
        landing = block.level("pair_mid_high", "inn") + 0.5
        block.square("via2", x, track, 0.2)
        block.box("met3", x - 0.2, track - 0.2, x + 0.2, landing + 0.2, net)
        block.square("via3", x, landing, 0.2)
        block.box("met4", x - 0.2, landing - 0.2, x + 0.2, 30.0, net)

        # metal 5 over the capacitors, between pads under 30.6 and over 47.3
        for y in (30.0, 48.5):
            block.square("met4", x, y, 1.18, net)
            block.square("via4", x, y, 0.8)
        block.box("met5", x - 0.8, 30.0 - 0.71, x + 0.8, 48.5 + 0.71, net)
        block.box("met4", x - 0.2, 48.5, x + 0.2, top, net)
        block.label(net, "met4", x, top - 0.2)


def draw_short(block, right):
    """Calibration short left of the input spines, the pfet above the input levels and the nfet below.

    Each side of the transmission gate is one finger with inp on one strip and inn on the
    other, so the two inputs see the same diffusion."""
    nwell_bottom = 13.3
    block.channel("short_drains", 10.7, PITCH, ["inn", "inp", "cal_short_b", "vss", "vdd"], local=True)
    block.channel("short_gates_p", nwell_bottom + 6 + 0.7, PITCH, ["cal_short_b", "cal_short"], local=True)
    block.channel("short_gates_n", 5.6, -PITCH, ["cal_short"], local=True)

    # transmission gate, then the inverter and the taps further out
    # The pfet sits left of the nfet, so that their strips keep the via spacing on the
    # shared input levels.
    switch_n = right - 2 * STRIP - 0.15
    switch_p = switch_n - 0.4 - STRIP - 0.35 - STRIP / 2
    block.well_group = "short"
    block.mos("p", switch_p, nwell_bottom, 6, 0.35, ["inp", "inn"], ["cal_short_b"],
              "short_gates_p", "short_drains", lvt=True)
    inverter_p = switch_p - LVT_GAP - 2 * STRIP - 0.15
    block.mos("p", inverter_p, nwell_bottom, 0.84, 0.15, ["cal_short_b", "vdd"], ["cal_short"],
              "short_gates_p", "short_drains")
    well_tap = inverter_p - GAP - 0.41
    block.tap("n", well_tap, nwell_bottom, nwell_bottom + 6, "vdd", "short_drains")
    block.well_group = "preamp"

    top_n = 10.1
    block.mos("n", switch_n, top_n - 3, 3, 0.15, ["inp", "inn"], ["cal_short"],
              "short_gates_n", "short_drains", lvt=True)
    block.mos("n", inverter_p, top_n - 0.42, 0.42, 0.15, ["cal_short_b", "vss"], ["cal_short"],
              "short_gates_n", "short_drains")
    block.tap("p", well_tap, top_n - 3, top_n, "vss", "short_drains")

    # The input levels are those of the pair's lower gate channel, so the tracks run on into
    # it, and vss meets the pair's vss track the same way.
    block.reach("short_drains", "inp", block.spine_x("inp"))
    block.reach("short_drains", "inn", block.spine_x("inn"))
    block.reach("short_drains", "vss", block.channels["pair_mid_low"].xs["vss"][0])

    # gate spines and the supply from the preamp's vdd track
    left = well_tap - 0.6
    block.spine("cal_short", left, ["short_gates_p", "short_gates_n"])
    block.spine("cal_short_b", left - 0.8, ["short_gates_p", "short_drains"])
    block.spine("vdd", left - 1.6, ["short_drains", "drains_p", "reference"])
    block.label("cal_short", "met3", left, block.channels["short_gates_n"].y["cal_short"])


def unit_order():
    """Drain of every unit column, left to right.

    Units of each bit sit symmetrically about the array's middle, where the unit below
    the middle code and the bit 0 unit are. The local diode's columns are split between
    the two ends, and the half unit is last."""
    side = [4, 3, 4, 2, 4, 3, 4, 1, 4, 3, 4, 2, 4, 3, 4]
    diode = ["trim_bias"] * (DIODE_UNITS // 2)
    return (diode + [f"bit{bit}" for bit in side] + ["lower", "bit0"] + [f"bit{bit}" for bit in side]
            + diode + ["half"])


def trim_units(block, x, y, order):
    """Unit columns, each two devices under a pair of poly bands that share a drain strip.

    order names each column's drain. Both outer strips are vss, joined along the array by
    local interconnect. The half unit, last in order, has its lower device only."""
    top = y + 3 * STRIP + 2 * UNIT_L
    middle = y + STRIP + UNIT_L
    full = len(order) - 1
    right = x + (full - 1) * UNIT_PITCH + UNIT_W
    for index, net in enumerate(order):
        left = x + index * UNIT_PITCH
        centre = left + UNIT_W / 2
        block.box("diff", left, y, left + UNIT_W, top if index < full else middle + STRIP)
        low, high = block.column(centre, middle, middle + STRIP, net, 0.06)
        block.drop(centre, low, high, net, "trim_drains")
    block.box("nsdm", x - IMPLANT, y - IMPLANT, right + UNIT_PITCH + IMPLANT, top + IMPLANT)

    # gates, one band a device row, contacted at the left end
    contact = x - 0.5
    for name, bottom, end in (("trim_band_low", y + STRIP, right + UNIT_PITCH),
                              ("trim_band_high", middle + STRIP, right)):
        block.box("poly", contact - 0.135, bottom, end + ENDCAP, bottom + UNIT_L, "trim_bias")
        centre = bottom + UNIT_L / 2
        block.channel(name, centre, PITCH, ["trim_bias"], local=True)
        block.gate_stack(contact, centre, "trim_bias")
        block.channels[name].xs["trim_bias"].append(contact)

    # outer strips on vss, tied to the plate above at the left end
    tie = x - 1.2
    for bottom, columns in ((y, len(order)), (top - STRIP, full)):
        centre = bottom + STRIP / 2
        for index in range(columns):
            block.square("licon", x + index * UNIT_PITCH + UNIT_W / 2, centre, 0.17)
        last = x + (columns - 1) * UNIT_PITCH + UNIT_W / 2
        block.box("li", tie - 0.085, centre - 0.085, last + 0.165, centre + 0.085, "vss")
        block.square("mcon", tie, centre, 0.17)
        block.square("met1", tie, centre, 0.32, "vss")
        block.square("via", tie, centre, 0.15)
        block.box("met2", tie - 0.2, centre - 0.16, tie + 0.2, centre + 0.16, "vss")
        block.square("via2", tie, centre, 0.2)

    # substrate tap along the bottom, on the lower strip's tie
    tap_top = y - 0.27 - 0.1
    tap_bottom = tap_top - 0.41
    block.box("tap", tie - 0.205, tap_bottom, right + UNIT_PITCH, tap_top)
    block.box("psdm", tie - 0.205 - IMPLANT, tap_bottom - IMPLANT, right + UNIT_PITCH + IMPLANT, tap_top + IMPLANT)
    centre = (tap_bottom + tap_top) / 2
    count = int((right + UNIT_PITCH - tie - 0.3) / 0.34) + 1
    for index in range(count):
        block.square("licon", tie + index * 0.34, centre, 0.17)
    block.box("li", tie - 0.165, centre - 0.085, tie + (count - 1) * 0.34 + 0.165, centre + 0.085, "vss")
    block.box("li", tie - 0.085, centre, tie + 0.085, y + STRIP / 2, "vss")


def draw_reference(block, x, top):
    """Trim reference left of the input pair and under the unit array, the series stack
    above the turnaround pair with one channel between them.

    The stack's gates end on the channel's upper level and the turnaround's a level
    further down, because both poly runs cross the same span."""
    stack_y = top - REFERENCE_W
    block.channel("reference", stack_y - 0.6, -PITCH, ["nbias", "trim_bias", "ref_top", "vdd"], local=True)
    turnaround_top = block.level("reference", "vdd") - 0.6

    # stack, drain on the left, uncontacted strips between its gates
    right = block.mos("n", x, stack_y, REFERENCE_W, REFERENCE_L, ["ref_top", None, None, None],
                      ["nbias"] * 3, "reference", "reference")
    block.label("nbias", "met2", x + 2 * STRIP + 1.5 * REFERENCE_L, block.level("reference", "nbias"))

    # source strip straight up to the plate over the units
    source = right - STRIP / 2
    low, _ = block.column(source, stack_y, top, "vss", 0.06)
    tie = PLATE_BOTTOM + 0.25
    block.box("met1", source - 0.13, low, source + 0.13, tie, "vss")
    block.square("met1", source, tie, 0.32, "vss")
    block.square("via", source, tie, 0.15)
    block.box("met2", source - 0.16, tie - 0.2, source + 0.16, tie + 0.2, "vss")
    block.square("via2", source, tie, 0.2)

    # turnaround, diode on the left under the stack's drain, in a well of its own
    block.well_group = "reference"
    bottom = turnaround_top - TURNAROUND_W
    right = block.mos("p", x, bottom, TURNAROUND_W, TURNAROUND_L, ["ref_top", "vdd", "trim_bias"],
                      ["ref_top", "ref_top"], "reference", "reference", lvt=True)
    block.well_group = "preamp"

    # well tap along the bottom, joined to the shared source in local interconnect
    # The tap sits below because the turnaround already reaches the input pair's tap, and the
    # well keeps 1.27 um from the short's well beneath it.
    tap_top = bottom - 0.37
    tap_bottom = tap_top - 0.41
    block.box("tap", x, tap_bottom, right, tap_top)
    block.box("nsdm", x - IMPLANT, tap_bottom - IMPLANT, right + IMPLANT, tap_top + IMPLANT)
    block.wells["reference"].insert(db.Box(nm(x), nm(tap_bottom), nm(right), nm(tap_top)))
    centre = (tap_bottom + tap_top) / 2
    count = int((right - x - 0.5) / 0.34) + 1
    for index in range(count):
        block.square("licon", x + 0.25 + index * 0.34, centre, 0.17)
    block.box("li", x + 0.085, centre - 0.085, x + 0.415 + (count - 1) * 0.34, centre + 0.085, "vdd")
    source = x + STRIP + TURNAROUND_L + STRIP / 2
    block.box("li", source - 0.085, centre, source + 0.085, bottom + 0.3, "vdd")


def draw_trim(block, x_units, y_units, x_logic):
    """Trim current DAC: the units under the band-limit plate, their switches and the code
    inverters to the right, all joined by one drain channel above the plate."""
    order = unit_order()
    top = y_units + 3 * STRIP + 2 * UNIT_L
    drains = top + 0.7
    block.channel("trim_drains", drains, PITCH, [
        "lower", "upper", "bit4 vss", "bit3 outp", "bit2 outn", "bit1 vdd", "bit0", "half",
        "trim_bias trim4_b trim3_b trim2_b trim1_b trim0_b trim_half_b trim5_b",
    ], local=True)
    trim_units(block, x_units, y_units, order)
    # The plate under the capacitors must keep 1.34 um from other metal 3.
    block.spine("trim_bias", x_units - 3.0, ["trim_band_low", "trim_band_high", "trim_drains", "reference"])

    # switches and inverters: an n-channel row under the drain channel, its gates below,
    # then the inverters' p-channel row, which shares those gate levels, and its drains
    y_n = drains - 0.6 - 0.42
    gates = y_n - 0.7
    block.channel("trim_gates", gates, -PITCH, [
        "trim4 trim3 trim2 trim1 trim0 trim_half trim5",
        "trim4_b trim3_b trim2_b trim1_b trim0_b trim_half_b trim5_b",
    ], local=True)
    p_top = gates - PITCH - 0.7
    y_p = p_top - 0.84
    block.channel("trim_pdrains", y_p - 0.6, -PITCH, [
        "trim4_b trim3_b trim2_b trim1_b trim0_b trim_half_b trim5_b", "vdd",
    ], local=True)

    def n_device(x, strips, gate_nets):
        return block.mos("n", x, y_n, 0.42, 0.15, strips, gate_nets, "trim_gates", "trim_drains")

    def inverter(x, code):
        """Inverter of one code line, both devices at x, and the spine of its output."""
        n_device(x, ["vss", f"{code}_b"], [code])
        block.well_group = "trim"
        right = block.mos("p", x, y_p, 0.84, 0.15, ["vdd", f"{code}_b"], [code], "trim_gates", "trim_pdrains")
        block.well_group = "preamp"
        block.spine(f"{code}_b", right - STRIP / 2, ["trim_gates", "trim_drains", "trim_pdrains"])
        return right

    def code_spine(code, x):
        block.spine(code, x, ["trim_gates"])
        block.spine_end(code, gates - 0.6)
        block.label(code, "met3", x, gates)

    # bits 4 to 0, each switch pair with its inverter
    x = x_logic
    block.well_group = "trim"
    block.tap("n", x, y_p, p_top, "vdd", "trim_pdrains")
    block.well_group = "preamp"
    x += 0.41 + GAP
    for bit in (4, 3, 2, 1, 0):
        code = f"trim{bit}"
        code_spine(code, x + STRIP + 0.075)
        right = n_device(x, ["upper", f"bit{bit}", "lower"], [code, f"{code}_b"])
        x = inverter(right + 0.5, code) + 0.5
        if bit == 2:
            block.tap("p", x, y_n, y_n + 0.42, "vss", "trim_drains")
            x += 0.41 + 0.5

    # half unit to outn or the dump
    code_spine("trim_half", x + STRIP + 0.075)
    right = n_device(x, ["outn", "half", "vdd"], ["trim_half", "trim_half_b"])
    x = inverter(right + 0.5, "trim_half") + 0.5

    # sign: upper to outn and lower to the dump from code 32 up, the reverse below it
    right = n_device(x, ["outp", "lower", "vdd", "upper", "outn"], ["trim5_b", "trim5", "trim5_b", "trim5"])
    code_spine("trim5", x + 2 * STRIP + 0.15 + STRIP + 0.075)
    x = inverter(right + 0.5, "trim5") + 0.5
    block.tap("p", x, y_n, y_n + 0.42, "vss", "trim_drains")
    block.well_group = "trim"
    block.tap("n", x, y_p, p_top, "vdd", "trim_pdrains")
    block.well_group = "preamp"
    x += 0.41

    # preamp outputs down to the latch's gate channel, supplies to the latch's tracks
    for offset, (net, channels) in enumerate((
            ("outp", ["trim_drains", "gates_p"]), ("outn", ["trim_drains", "gates_p"]),
            ("vss", ["trim_drains", "latch_drains"]), ("vdd", ["trim_drains", "trim_pdrains", "latch_pair"]))):
        block.spine(net, x + 0.6 + offset * 0.8, channels)


def main():
    target = sys.argv[1] if len(sys.argv) > 1 else "build/layout/sar_comparator.gds"
    draw().write(target)


if __name__ == "__main__":
    main()
