#!/usr/bin/env python3
"""Analog core: the drawn blocks placed as cells and the wiring between them, drawn with klayout.db."""

import sys
from pathlib import Path

import klayout.db as db

from drawing import LABEL, LAYERS, PIN, Drawing, nm

BITS = list(range(9, -1, -1))
TRIMS = ["trim5", "trim4", "trim3", "trim2", "trim1", "trim0", "trim_half"]
PORTS = (["vinp", "vinn", "vref", "ibias", "sample", "comp_clk", "cal_short"] + TRIMS
         + [f"dp{bit}" for bit in BITS] + [f"dn{bit}" for bit in BITS] + ["q", "vdd", "vss"])

# spacing of conductors that carry different nets (um)
SPACING = {"met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3}
METALS = {67: "li", 68: "met1", 69: "met2", 70: "met3", 71: "met4", 72: "met5"}
LEVELS = ["met1", "met2", "met3", "met4"]
# cut and landing pads of the via above each metal (um)
VIAS = {"met1": ("via", 0.15, 0.32, 0.32), "met2": ("via2", 0.2, 0.37, 0.5), "met3": ("via3", 0.2, 0.5, 0.5)}

# top plates: metal 4 over a wider metal 3 shield on vss
PLATE = 0.8
SHIELD = PLATE + 2 * 1.0
LINE = 0.4          # signal lines on metal 2 and metal 3
LINE_PITCH = 0.8
RAIL = 1.6          # supply trunks and rails


class Block:
    """A drawn block's GDS: its cell, bounding box, port labels and shapes by layer."""

    def __init__(self, path):
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.cell = self.layout.top_cell()
        self.box = self.cell.dbbox()
        self.pins = {}
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            if info.datatype != LABEL or info.layer not in METALS:
                continue
            for shape in self.cell.shapes(index).each():
                if shape.is_text():
                    text = shape.text
                    self.pins[text.string] = (METALS[info.layer], text.x * self.layout.dbu, text.y * self.layout.dbu)

    def region(self, layer):
        number, datatype = LAYERS[layer]
        return db.Region(self.cell.begin_shapes_rec(self.layout.layer(number, datatype)))


class Placed:
    """One instance of a block: where it sits, whether it is mirrored, and its nets in the core."""

    def __init__(self, block, x, y, mirrored, nets):
        self.block = block
        self.mirrored = mirrored
        self.trans = db.DCplxTrans(1, 180 if mirrored else 0, mirrored, x, y)
        self.nets = nets
        self.box = self.trans * block.box

    def pin(self, name):
        layer, x, y = self.block.pins[name]
        point = self.trans * db.DPoint(x, y)
        return layer, point.x, point.y

    def region(self, layer):
        return self.block.region(layer).transformed(self.trans.to_itrans(0.001))

    def port_shape(self, name):
        """Bounding box of the metal that carries a port's label."""
        layer, x, y = self.pin(name)
        spot = db.Region(db.Box(nm(x) - 5, nm(y) - 5, nm(x) + 5, nm(y) + 5))
        return self.region(layer).merged().interacting(spot).bbox().to_dtype(0.001)


class Core(Drawing):
    def __init__(self):
        super().__init__("sar_analog")
        self.placed = []
        self.cells = {}

    # blocks

    def place(self, block, x, y, mirrored, nets):
        """Copy a block's cell in once, without its labels, and place an instance of it."""
        name = block.cell.name
        if name not in self.cells:
            cell = self.layout.create_cell(name)
            cell.copy_tree(block.cell)
            for index in self.layout.layer_indexes():
                if self.layout.get_info(index).datatype in (LABEL, PIN):
                    cell.shapes(index).clear()
            self.cells[name] = cell
        placed = Placed(block, x, y, mirrored, nets)
        self.top.insert(db.DCellInstArray(self.cells[name].cell_index(), placed.trans))
        self.placed.append(placed)
        return placed

    # wires

    def wire(self, layer, net, width, *points):
        """Orthogonal segments through the points, squared off at every corner."""
        half = width / 2
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 != x1 and y0 != y1:
                raise ValueError(f"{net}: segment ({x0}, {y0}) to ({x1}, {y1}) is not orthogonal")
            self.box(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half, net)

    def stack(self, x, y, low, high, net):
        """Vias with their landing pads from metal low up to metal high at one point."""
        first, last = LEVELS.index(low), LEVELS.index(high)
        for lower in LEVELS[first:last]:
            cut, size, pad_below, pad_above = VIAS[lower]
            self.square(lower, x, y, pad_below, net)
            self.square(cut, x, y, size)
            self.square(LEVELS[LEVELS.index(lower) + 1], x, y, pad_above, net)

    def plate(self, net, *points, shield_from=0, shield_to=None):
        """A top plate on metal 4 with its shield under it, over segments shield_from to shield_to."""
        self.wire("met4", net, PLATE, *points)
        segments = list(zip(points, points[1:]))[shield_from:shield_to]
        for start, end in segments:
            self.wire("met3", "vss", SHIELD, start, end)

    def vertical(self, net, x, y0, y1, crossings=(), width=LINE):
        """A metal 3 line that drops to metal 2 under each span (low, high) that it crosses."""
        low, high = min(y0, y1), max(y0, y1)
        y = low - 0.25
        for start, end in sorted(crossings):
            self.box("met3", x - width / 2, y, x + width / 2, start + 0.25, net)
            self.stack(x, start, "met2", "met3", net)
            self.wire("met2", net, LINE, (x, start), (x, end))
            self.stack(x, end, "met2", "met3", net)
            y = end - 0.25
        self.box("met3", x - width / 2, y, x + width / 2, high + 0.25, net)

    # checks

    def check(self):
        """Own wires keep their spacing, and touch or near a block's shapes only at that block's own port."""
        self.check_spacing(SPACING)
        self.check_labels(PORTS)
        for layer, space in SPACING.items():
            for placed in self.placed:
                shapes = placed.region(layer).merged()
                if shapes.is_empty():
                    continue
                own = {}
                for name, core_net in placed.nets.items():
                    if name not in placed.block.pins:
                        continue
                    pin_layer, x, y = placed.pin(name)
                    if pin_layer != layer:
                        continue
                    spot = db.Region(db.Box(nm(x) - 5, nm(y) - 5, nm(x) + 5, nm(y) + 5))
                    touched = shapes.interacting(spot)
                    own.setdefault(core_net, db.Region()).insert(touched)
                for net, mine in self.nets[layer].items():
                    mine = mine.merged()
                    others = shapes - own.get(net, db.Region())
                    others = others.merged()
                    clash = mine & others
                    close = mine.separation_check(others, nm(space))
                    if not clash.is_empty() or not close.is_empty():
                        where = clash.bbox() if not clash.is_empty() else close.bbox()
                        raise ValueError(f"{layer}: {net} meets {placed.block.cell.name} near "
                                         f"({where.left / 1000:.2f}, {where.bottom / 1000:.2f})")


def draw(folder):
    blocks = {name: Block(Path(folder) / f"{name}.gds")
              for name in ["sar_sampler", "sar_cdac", "sar_dac_driver", "sar_comparator", "sar_bias"]}
    sampler, cdac, driver, comparator, bias = blocks.values()
    core = Core()

    def centre(block, first, second):
        return (block.pins[first][1] + block.pins[second][1]) / 2

    # horizontal plan: the trim lines pass the comparator on the N side, and the
    # P side is their mirror image, so the comparator's reach right of its pair sets the gap
    margin = 0.5
    gap = 1.0 + len(TRIMS) * LINE_PITCH + 0.6
    pair = centre(comparator, "inp", "inn")
    array_x = margin - cdac.box.left
    axis = margin + cdac.box.width() + gap + comparator.box.right - pair
    width = 2 * axis

    # vertical plan, driver rows on the bottom edge and the arrays on their bus edges
    array_y = driver.box.top + 1.0 - cdac.box.bottom
    array_top = array_y + cdac.box.top
    y_run = array_top + 2.0
    top = array_top + 11.0
    band = [top - 1.5 - index * 2.4 for index in range(4)]
    sampler_y = band[-1] - RAIL / 2 - 1.5 - sampler.box.top
    sampler_bottom = sampler_y + sampler.box.bottom
    y_sample = sampler_bottom - 1.0
    y_plates = sampler_bottom - 5.0
    comparator_y = y_plates - 3.5 - comparator.box.top
    comparator_bottom = comparator_y + comparator.box.bottom

    def mirror(x):
        return width - x

    # blocks
    cdac_nets = {"vss": "vss"}
    driver_nets = {"vref": "vref", "vdd": "vdd", "vss": "vss"}
    sides = {}
    for side, mirrored in (("p", False), ("n", True)):
        x_array = mirror(array_x) if mirrored else array_x
        x_row = array_x + cdac.box.left
        x_row = mirror(x_row) if mirrored else x_row
        nets = {f"b{bit}": f"b{side}{bit}" for bit in BITS}
        array = core.place(cdac, x_array, array_y, mirrored, {**cdac_nets, **nets, "top": f"top{side}"})
        row = core.place(driver, x_row, 0, mirrored,
                         {**driver_nets, **nets, **{f"d{bit}": f"d{side}{bit}" for bit in BITS}})
        sides[side] = (array, row)
    comp = core.place(comparator, axis - pair, comparator_y, False, {
        "inp": "topp", "inn": "topn", "clk": "comp_clk", "sample": "sample", "cal_short": "cal_short",
        "nbias": "ibias", "tail": "tail", **{trim: trim for trim in TRIMS}, "q": "q", "qn": "qn",
        "vdd": "vdd", "vss": "vss"})
    sampler_cell = core.place(sampler, axis - centre(sampler, "topp", "topn"), sampler_y, False,
                        {net: net for net in ["vinp", "vinn", "topp", "topn", "sample", "vdd", "vss"]})
    tail_x = comp.pin("tail")[1]
    bias_top = comparator_bottom - 4.0
    bias_cell = core.place(bias, tail_x - bias.pins["tail"][1], bias_top - bias.box.top, False,
                             {"ibias": "ibias", "tail": "tail", "vdd": "vdd", "vss": "vss"})

    # driver outputs up to their buses, inputs down to the bottom edge
    for side, (array, row) in sides.items():
        for bit in BITS:
            _, x, y = row.pin(f"b{bit}")
            _, _, y_bus = array.pin(f"b{bit}")
            core.wire("met2", f"b{side}{bit}", 0.3, (x, y), (x, y_bus))
            core.stack(x, y_bus, "met2", "met3", f"b{side}{bit}")
            _, x, y = row.pin(f"d{bit}")
            core.box("met2", x - 0.15, 0, x + 0.15, y + 0.2, f"d{side}{bit}")
            core.label(f"d{side}{bit}", "met2", x, 0.2)

    # driver rails joined across the middle on metal 4, from inside each row's inner end
    rails = {}
    for net in ("vdd", "vss", "vref"):
        ends = []
        for side, (array, row) in sides.items():
            _, x, y = row.pin(net)
            inner = row.box.right - 0.7 if side == "p" else row.box.left + 0.7
            core.stack(inner, y, "met1", "met4", net)
            ends.append(inner)
        rails[net] = y
        core.wire("met4", net, 1.2, (ends[0], y), (ends[1], y))

    # top plates, mirror images, with the sampler's output joined on the way
    x_column = array_x + cdac.box.right + 2.5
    x_trunks = [x_column + 4.0 + index * (RAIL + 0.8) for index in range(3)]
    x_ibias = x_trunks[-1] + RAIL / 2 + 1.0
    x_sample = comp.box.left - 1.5
    plate_span = (y_plates - SHIELD / 2 - 0.75, y_plates + SHIELD / 2 + 0.75)
    for side, input_pin in (("p", "inp"), ("n", "inn")):
        array = sides[side][0]
        net = f"top{side}"
        _, x_exit, y_exit = array.pin("top")
        _, x_input, _ = comp.pin(input_pin)
        column = x_column if side == "p" else mirror(x_column)
        core.plate(net, (x_exit, y_exit), (x_exit, y_run), (column, y_run), (column, y_plates),
                   (x_input, y_plates), (x_input, comp.box.top), shield_from=1)
        # The shield reaches into the ring's top row between the two units beside the exit,
        # and keeps the kit's 1.34 um from their capm, which ties the ring to vss.
        core.box("met3", x_exit - 0.9, array_top - 0.7, x_exit + 0.9, y_run, "vss")
        # a vss guard on metal 4 under the run across the comparator, so that the lines
        # that leave the comparator's top corners see no plate
        guard = y_plates - PLATE / 2 - 0.75
        x_end = x_input + (-1.5 if side == "p" else 1.5)
        core.wire("met4", "vss", 0.5, (column, guard), (x_end, guard))
        step = 1 if x_end > column else -1
        for index in range(int(abs(x_end - column) / 4) + 1):
            core.square("via3", column + step * index * 4, guard, 0.2)
        _, x_switch, y_switch = sampler_cell.pin(net)
        core.plate(net, (x_switch, y_switch), (x_switch, y_plates))
    # the shields of the two inputs are one
    core.box("met3", comp.pin("inp")[1], comp.box.top, comp.pin("inn")[1], y_plates, "vss")

    # the shields stop short of the sampler
    core.shapes["met3"] -= db.Region(db.Box(nm(sampler_cell.box.left), nm(sampler_bottom - 0.5),
                                            nm(sampler_cell.box.right), nm(sampler_cell.box.top)))
    core.nets["met3"]["vss"] -= db.Region(db.Box(nm(sampler_cell.box.left), nm(sampler_bottom - 0.5),
                                                 nm(sampler_cell.box.right), nm(sampler_cell.box.top)))

    # analog pins on the top edge, VINP and VINN straight over the sampler's inputs
    for net in ("vinp", "vinn"):
        layer, x, y = sampler_cell.pin(net)
        if layer != "met3":
            core.stack(x, y, layer, "met3", net)
        core.wire("met3", net, LINE, (x, y), (x, top - 0.2))
        core.box("met3", x - LINE / 2, top - 0.6, x + LINE / 2, top, net)
        core.label(net, "met3", x, top - 0.2)
    x_left, x_right = sampler_cell.pin("vinp")[1], sampler_cell.pin("vinn")[1]
    trunks = {"vref": x_trunks[0], "vss": x_trunks[1], "vdd": x_trunks[2], "ibias": x_ibias}
    for index, net in enumerate(["vref", "ibias", "vdd", "vss"]):
        x_pin = x_left + (index + 1) * (x_right - x_left) / 5
        y = band[index]
        wide = LINE if net == "ibias" else RAIL
        core.wire("met4", net, wide, (trunks[net], y), (x_pin, y), (x_pin, top - wide / 2))
        core.box("met4", x_pin - wide / 2, top - 0.6, x_pin + wide / 2, top, net)
        core.label(net, "met4", x_pin, top - 0.2)
        core.stack(trunks[net], y, "met3", "met4", net)

    # supply trunks down the P side to the rails between the driver rows
    for net in ("vref", "vdd"):
        core.vertical(net, trunks[net], band[["vref", "ibias", "vdd", "vss"].index(net)], rails[net],
                      [plate_span], RAIL)
        core.stack(trunks[net], rails[net], "met3", "met4", net)
    core.wire("met3", "vss", RAIL, (trunks["vss"], band[3]), (trunks["vss"], rails["vss"]))
    core.stack(trunks["vss"], rails["vss"], "met3", "met4", "vss")
    bias_layer, x_bias_in, y_bias_in = bias_cell.pin("ibias")
    core.vertical("ibias", x_ibias, band[1], y_bias_in, [plate_span])

    # comparator and sampler supplies
    # the comparator's vdd track ends at its left edge and its vss spine near its bottom edge
    _, _, y_vdd = comp.pin("vdd")
    core.stack(trunks["vdd"], y_vdd, "met2", "met3", "vdd")
    core.wire("met2", "vdd", 0.32, (trunks["vdd"], y_vdd), (comp.port_shape("vdd").left + 0.1, y_vdd))
    _, x_vss, _ = comp.pin("vss")
    y_ground = comparator_bottom - 2.4
    core.wire("met3", "vss", LINE, (x_vss, comp.port_shape("vss").bottom + 0.2), (x_vss, y_ground))
    core.stack(x_vss, y_ground, "met3", "met4", "vss")
    core.wire("met4", "vss", 0.8, (x_vss, y_ground), (trunks["vss"], y_ground))
    core.stack(trunks["vss"], y_ground, "met3", "met4", "vss")
    # The sampler's rails end at its left edge. Each leaves it there on metal 1: vdd rises
    # to its band and vss drops into the P plate's shield below.
    for net, end in (("vdd", band[2]), ("vss", y_plates)):
        layer, x, y = sampler_cell.pin(net)
        x_out = sampler_cell.box.left - 1.0
        core.wire(layer, net, 0.4, (x, y), (x_out, y))
        core.stack(x_out, y, layer, "met3", net)
        core.wire("met3", net, 0.8, (x_out, y), (x_out, end))
    core.stack(sampler_cell.box.left - 1.0, band[2], "met3", "met4", "vdd")
    # the bias's rails leave its left edge too, vss to its trunk on metal 4 and vdd on metal 2
    x_out = bias_cell.box.left - 1.0
    layer, x, y = bias_cell.pin("vss")
    core.wire(layer, "vss", 0.4, (x, y), (x_out, y))
    core.stack(x_out, y, layer, "met4", "vss")
    core.wire("met4", "vss", 0.8, (x_out, y), (trunks["vss"], y))
    core.stack(trunks["vss"], y, "met3", "met4", "vss")
    layer, x, y = bias_cell.pin("vdd")
    core.wire(layer, "vdd", 0.4, (x, y), (x_out, y))
    core.stack(x_out, y, layer, "met2", "vdd")
    core.wire("met2", "vdd", 0.4, (x_out, y), (trunks["vdd"], y))
    core.stack(trunks["vdd"], y, "met2", "met3", "vdd")

    # bias: ibias from its trunk, tail straight up to the comparator
    core.stack(x_ibias, y_bias_in, "met3", "met4", "ibias")
    core.wire("met4", "ibias", LINE, (x_ibias, y_bias_in), (x_bias_in, y_bias_in))
    core.stack(x_bias_in, y_bias_in, bias_layer, "met4", "ibias")
    layer, x, y = comp.pin("nbias")
    core.stack(x_ibias, y, "met3", "met4", "ibias")
    core.wire("met4", "ibias", LINE, (x_ibias, y), (x, y))
    core.stack(x, y, layer, "met4", "ibias")
    layer, x, y = bias_cell.pin("tail")
    core.stack(x, y, layer, "met3", "tail")
    core.wire("met3", "tail", LINE, (x, y), (x, comp.pin("tail")[2]))

    # register lines from the bottom edge: clock, decision and calibration short up into the comparator
    for net, pin in (("comp_clk", "clk"), ("q", "q"), ("cal_short", "cal_short"), ("sample", "sample")):
        layer, x, y = comp.pin(pin)
        core.wire("met3", net, LINE, (x, 0.2), (x, y))
        core.box("met3", x - LINE / 2, 0, x + LINE / 2, 0.6, net)
        core.label(net, "met3", x, 0.2)

    # sample on to the sampler, across the P plate under its shield
    x_comp_sample = comp.pin("sample")[1]
    y_branch = comparator_bottom - 1.2
    core.stack(x_comp_sample, y_branch, "met2", "met3", "sample")
    core.wire("met2", "sample", LINE, (x_comp_sample, y_branch), (x_sample, y_branch))
    core.stack(x_sample, y_branch, "met2", "met3", "sample")
    core.vertical("sample", x_sample, y_branch, y_sample, [plate_span])
    core.stack(x_sample, y_sample, "met2", "met3", "sample")
    layer, x, y = sampler_cell.pin("sample")
    core.wire("met2", "sample", LINE, (x_sample, y_sample), (x, y_sample))
    core.stack(x, y_sample, "met2", layer, "sample")
    core.wire(layer, "sample", LINE, (x, y_sample), (x, y))

    # trim codes out of the comparator's right side as a staircase, then down the N side
    spines = sorted(TRIMS, key=lambda net: -comp.pin(net)[1])
    for index, net in enumerate(spines):
        _, x_spine, y_spine = comp.pin(net)
        y = y_spine + index * LINE_PITCH
        x_down = comp.box.right + 1.0 + index * LINE_PITCH
        core.stack(x_spine, y_spine, "met3", "met4", net)
        core.wire("met4", net, LINE, (x_spine, y_spine), (x_spine, y), (x_down, y))
        core.stack(x_down, y, "met3", "met4", net)
        core.wire("met3", net, LINE, (x_down, y), (x_down, 0.2))
        core.box("met3", x_down - LINE / 2, 0, x_down + LINE / 2, 0.6, net)
        core.label(net, "met3", x_down, 0.2)

    core.check()
    return core


def main():
    target = sys.argv[1] if len(sys.argv) > 1 else "build/layout/sar_analog.gds"
    folder = sys.argv[2] if len(sys.argv) > 2 else str(Path(target).parent)
    draw(folder).write(target)


if __name__ == "__main__":
    main()
