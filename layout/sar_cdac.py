#!/usr/bin/env python3
"""Binary MIM capacitor array (one side) drawn with klayout.db."""

import sys

from drawing import Drawing, nm

PORTS = ["top", "b9", "b8", "b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "vss"]

# spacing of conductors that carry different nets (um)
SPACING = {"met2": 0.14, "met3": 0.3, "met4": 0.3}

# unit and grid (um)
UNIT = 1.85             # cap_mim_m3_1 of the schematic
ENCLOSURE = 0.14        # metal 3 around capm
# Magic keeps metal 3 of another plate 1.34 um from capm, so units on different
# plates are 1.48 apart. Units of one plate keep the same gap, so that every unit
# sees the same neighbours whatever its bit.
GAP = 1.48
PITCH = UNIT + GAP
ROWS = COLUMNS = 32
LINK = 0.3              # metal 4 joining the top plates of a column
# The plate is open under the link in every gap. With metal 3 there, the link
# added about 0.13 fF a gap to its bit, which the mixed column, whose groups meet
# across open gaps, lacked, and bits 8 to 6 read 0.2 LSB heavy.
SLOT = 1.4
LINE = 0.3              # metal 2 bit lines
BUS = 0.5               # metal 3 buses
BUS_PITCH = 1.0

# Columns from the centre outward, the same bits on both sides and interleaved, so
# that every bit spreads over the width. Bit 5 sits left of the centre line and the
# mixed column right of it.
FROM_CENTRE = [9, 8, 9, 7, 9, 8, 9, 6, 9, 8, 9, 9, 7, 8, 9]

# Mixed column from the bottom row: (bit, rows); None is the dummy unit on vss.
# Every bit has its units symmetric about the column's middle except bit 0.
MIXED = [
    (4, range(0, 8)), (3, range(8, 12)), (2, range(12, 14)), (1, range(14, 15)),
    (0, range(15, 16)), (None, range(16, 17)), (1, range(17, 18)), (2, range(18, 20)),
    (3, range(20, 24)), (4, range(24, 32)),
]

# The mixed column's groups have no room for a via2 beside their capm, so each
# reaches sideways with a metal 3 tab to its bit's line in the centre gap (the
# dummy's line goes up and shares bit 0's track). A line keeps 1 um from the top
# plate's metal, so that the plate's fringe stays off it, and the farthest tab
# keeps 1.34 um from the bit 5 units.
LINE_CLEAR = 1.0
LINE_PITCH = 0.5
TAB = 0.37
CENTRE_GAP = LINE_CLEAR + 4 * LINE_PITCH + TAB / 2 + 1.34


def column_bits():
    left = list(reversed(FROM_CENTRE)) + [5]
    return left + ["mixed"] + list(reversed(left[:-1]))


def column_x(column):
    """Left edge of a column's capm."""
    x = column * PITCH
    if column >= COLUMNS // 2:
        x += CENTRE_GAP - GAP
    return x


def row_y(row):
    return row * PITCH


def net(bit):
    return "vss" if bit is None else f"b{bit}"


class Array(Drawing):
    # devices

    def unit(self, x, y, top, bottom, dummy=False):
        """capm with its metal 4 and via3; the metal 3 plate is drawn apart."""
        self.box("capm", x, y, x + UNIT, y + UNIT, "ring" if dummy else bottom)
        self.box("met4", x, y, x + UNIT, y + UNIT, top)
        for column in range(4):
            for row in range(4):
                self.square("via3", x + 0.325 + column * 0.4, y + 0.325 + row * 0.4, 0.2)

    def plate(self, x, rows, net):
        """Metal 3 under consecutive units of one column: a pad under each and two
        strips at the column's edges across each gap, leaving the gap open under the link."""
        for row in rows:
            y = row_y(row)
            self.box("met3", x - ENCLOSURE, y - ENCLOSURE, x + UNIT + ENCLOSURE, y + UNIT + ENCLOSURE, net)
        for row in rows[:-1]:
            y0, y1 = row_y(row) + UNIT + ENCLOSURE, row_y(row + 1) - ENCLOSURE
            self.box("met3", x - ENCLOSURE, y0, x + UNIT / 2 - SLOT / 2, y1, net)
            self.box("met3", x + UNIT / 2 + SLOT / 2, y0, x + UNIT + ENCLOSURE, y1, net)

    def via2(self, x, y, net, pad=0.37):
        self.square("via2", x, y, 0.2)
        self.box("met2", x - LINE / 2, y - 0.185, x + LINE / 2, y + 0.185, net)
        self.square("met3", x, y, pad, net)

    def line(self, x, y0, y1, net):
        self.box("met2", x - LINE / 2, y0 - 0.185, x + LINE / 2, y1 + 0.185, net)

    def ring_unit(self, x, y, outward):
        """Dummy unit with both plates on vss: via3 beside the capm joins its metal 4 to the ring's metal 3."""
        self.unit(x, y, "vss", "vss", dummy=True)
        dx, dy = outward
        if dy:
            edge = y + UNIT if dy > 0 else y
            self.box("met4", x, edge, x + UNIT, edge + dy * 0.405, "vss")
            for index in range(4):
                self.square("via3", x + 0.325 + index * 0.4, edge + dy * 0.24, 0.2)
        else:
            edge = x + UNIT if dx > 0 else x
            self.box("met4", edge, y, edge + dx * 0.405, y + UNIT, "vss")
            for index in range(4):
                self.square("via3", edge + dx * 0.24, y + 0.325 + index * 0.4, 0.2)

    def tap(self, x, y0, y1):
        """Substrate tie under the ring, up to metal 2 (x is the tap's centre)."""
        self.box("tap", x - 0.205, y0, x + 0.205, y1)
        self.box("psdm", x - 0.33, y0 - 0.125, x + 0.33, y1 + 0.125)
        middle = (y0 + y1) / 2
        for offset in (-0.17, 0.17):
            self.square("licon", x, middle + offset, 0.17)
        self.box("li", x - 0.085, middle - 0.335, x + 0.085, middle + 0.335)
        for offset in (-0.18, 0.18):
            self.square("mcon", x, middle + offset, 0.17)
        self.box("met1", x - 0.145, middle - 0.325, x + 0.145, middle + 0.325)
        self.square("via", x, middle, 0.15)
        self.box("met2", x - 0.15, middle - 0.16, x + 0.15, middle + 0.16, "vss")

    # output

    def check(self):
        """Nets keep their spacing, and no metal 3 comes within 1.34 um of another plate's capm."""
        self.check_spacing(SPACING)
        for plate, capm in self.nets["capm"].items():
            for other, metal in self.nets["met3"].items():
                if other == plate or (plate == "ring" and other == "vss"):
                    continue
                close = capm.merged().separation_check(metal.merged(), nm(1.34))
                if not close.is_empty() or not (capm & metal).is_empty():
                    where = close.bbox() if not close.is_empty() else (capm & metal).bbox()
                    raise ValueError(f"met3 of {other} within 1.34 um of the {plate} units near "
                                     f"({where.left / 1000:.2f}, {where.bottom / 1000:.2f})")
        self.check_labels(PORTS)


def draw():
    array = Array("sar_cdac")
    bits = column_bits()
    bottom_y, top_y = row_y(0), row_y(ROWS - 1) + UNIT
    gap_y = row_y(0) + UNIT + GAP / 2        # centre of the gap between rows 0 and 1
    lines = {}                               # bit line: x, top end

    # full columns, one plate each
    for column, bit in enumerate(bits):
        if bit == "mixed":
            continue
        x = column_x(column)
        for row in range(ROWS):
            array.unit(x, row_y(row), "top", net(bit))
        array.plate(x, range(ROWS), net(bit))
        # The line leaves the plate in its lowest gap, in the strip at the column's
        # edge, and runs down on metal 2 under the ring's plate and the buses of the
        # higher bits to its own.
        x_line = x + UNIT / 2 - 0.88
        array.via2(x_line, gap_y, net(bit), 0.33)
        lines[column] = (x_line, gap_y, net(bit))

    # mixed column, a plate a group and a tab from each group to its line in the centre gap
    mixed = bits.index("mixed")
    x = column_x(mixed)
    for bit, rows in MIXED:
        for row in rows:
            array.unit(x, row_y(row), "top", net(bit))
        array.plate(x, rows, net(bit))
        x_line = x - LINE_CLEAR - (bit or 0) * LINE_PITCH
        row = min(rows, key=lambda row: abs(row - (ROWS - 1) / 2))
        y_tab = row_y(row) + UNIT / 2
        array.box("met3", x_line - TAB / 2, y_tab - TAB / 2, x - ENCLOSURE, y_tab + TAB / 2, net(bit))
        array.via2(x_line, y_tab, net(bit))
        key = ("mixed", net(bit))
        if bit is None:
            lines[key] = (x_line, y_tab, net(bit))
        elif key not in lines or y_tab > lines[key][1]:
            lines[key] = (x_line, y_tab, net(bit))

    # top plate: a link up each column to a bar in the gap under the ring's top row,
    # which leaves through the ring at the centre line
    # The bar stays inside the ring, so that one run crosses the ring's vss plate
    # and none runs beside the ring's metal 4. With a link through the ring from
    # every column to a bar beyond it, the top plate's share to fixed nodes was
    # 1.51 % of the array at fast_hot.
    bar_y = top_y + GAP / 2
    centres = [column_x(column) + UNIT / 2 for column in range(COLUMNS)]
    for centre in centres:
        array.box("met4", centre - LINK / 2, bottom_y, centre + LINK / 2, bar_y, "top")
    array.box("met4", centres[0] - LINK / 2, bar_y - LINK / 2, centres[-1] + LINK / 2, bar_y + LINK / 2, "top")
    middle = (column_x(mixed - 1) + UNIT + column_x(mixed)) / 2
    exit_top = row_y(ROWS) + UNIT + 1.0
    array.box("met4", middle - LINK / 2, bar_y, middle + LINK / 2, exit_top, "top")
    array.label("top", "met4", middle, exit_top - 0.2)

    # dummy ring on one vss plate
    left, right = column_x(-1), column_x(COLUMNS - 1) + PITCH
    low, high = row_y(-1), row_y(ROWS)
    xs = [column_x(column) for column in range(-1, COLUMNS)] + [right]
    for x in xs:
        array.ring_unit(x, low, (0, -1))
        array.ring_unit(x, high, (0, 1))
    for row in range(ROWS):
        array.ring_unit(left, row_y(row), (-1, 0))
        array.ring_unit(right, row_y(row), (1, 0))
    outer = 0.43
    array.box("met3", left - outer, low - outer, right + UNIT + outer, low + UNIT + ENCLOSURE, "vss")
    array.box("met3", left - outer, high - ENCLOSURE, right + UNIT + outer, high + UNIT + outer, "vss")
    array.box("met3", left - outer, low, left + UNIT + ENCLOSURE, high + UNIT, "vss")
    array.box("met3", right - ENCLOSURE, low, right + UNIT + outer, high + UNIT, "vss")
    array.label("vss", "met3", left - outer / 2, (low + high) / 2)

    # substrate ties under the ring's side columns, in the middle gap
    y_tie = row_y(ROWS // 2) - GAP / 2
    for x_tie in (left + UNIT / 2, right + UNIT / 2):
        array.tap(x_tie, y_tie - 0.5, y_tie + 0.5)
        array.via2(x_tie, y_tie, "vss")

    # the dummy's line climbs to the ring's top row
    x_line, y_start, _ = lines.pop(("mixed", "vss"))
    array.line(x_line, y_start, high + UNIT / 2, "vss")
    array.via2(x_line, high + UNIT / 2, "vss")

    # buses under the ring, bit 9 nearest the array, each line down to its own
    bus_top = low - 1.34
    bus_y = {f"b{bit}": bus_top - BUS / 2 - (9 - bit) * BUS_PITCH for bit in range(10)}
    for name, y in bus_y.items():
        array.box("met3", left - outer, y - BUS / 2, right + UNIT + outer, y + BUS / 2, name)
        array.label(name, "met3", left - outer + 0.3, y)
    for x_line, y_start, name in lines.values():
        array.line(x_line, bus_y[name], y_start, name)
        array.via2(x_line, bus_y[name], name)

    array.check()
    return array


def main():
    target = sys.argv[1] if len(sys.argv) > 1 else "build/layout/sar_cdac.gds"
    array = draw()
    array.write(target)


if __name__ == "__main__":
    main()
