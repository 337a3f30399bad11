"""Shapes by net, spacing checks and GDS output shared by the layout scripts."""

from collections import defaultdict
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "capm": (89, 44), "dnwell": (64, 18), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
PIN, LABEL = 16, 5

# implant spacing below the minimum, merged away on output (um)
IMPLANT_CLOSE = {"nsdm": 0.19, "psdm": 0.19, "lvtn": 0.19}


def nm(value):
    """Micrometres to database units on the 5 nm grid."""
    return int(round(value * 200)) * 5


def meeting(layer, first, second, where):
    return ValueError(f"{layer}: {first} and {second} meet near "
                      f"({where.left / 1000:.2f}, {where.bottom / 1000:.2f})")


class Drawing:
    """One top cell, its shapes by layer and, where a net is given, by net."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.shapes = defaultdict(db.Region)
        self.nets = defaultdict(lambda: defaultdict(db.Region))
        self.labels = []

    def box(self, layer, x0, y0, x1, y1, net=None):
        shape = db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1)))
        self.shapes[layer].insert(shape)
        if net is not None:
            self.nets[layer][net].insert(shape)

    def square(self, layer, x, y, size, net=None):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)

    def poly_pad(self, x, y, net):
        """Poly pad with its contact up to metal 1."""
        self.box("poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165, net)
        self.square("licon", x, y, 0.17)
        self.square("npc", x, y, 0.37)
        self.box("li", x - 0.095, y - 0.175, x + 0.095, y + 0.175, net)
        self.square("mcon", x, y, 0.17)
        self.square("met1", x, y, 0.32, net)

    def label(self, net, layer, x, y):
        self.labels.append((net, layer, x, y))

    def column(self, x, y0, y1, net, margin):
        """Licon, li and mcon up a strip of diffusion or tap; returns the span that metal 1 must cover."""
        count = int((y1 - y0 - 2 * margin - 0.17) / 0.34 + 1e-6) + 1
        first = (y0 + y1) / 2 - (count - 1) * 0.34 / 2
        for index in range(count):
            self.square("licon", x, first + index * 0.34, 0.17)
        bottom = first - 0.085 - 0.08
        top = first + (count - 1) * 0.34 + 0.085 + 0.08
        self.box("li", x - 0.085, bottom, x + 0.085, top, net)
        count = int((top - bottom - 0.17) / 0.36 + 1e-6) + 1
        first = (bottom + top) / 2 - (count - 1) * 0.36 / 2
        for index in range(count):
            self.square("mcon", x, first + index * 0.36, 0.17)
        return first - 0.085 - 0.06, first + (count - 1) * 0.36 + 0.085 + 0.06

    def check_spacing(self, spacing):
        """Different nets must keep their spacing on every conductor listed."""
        for layer, space in spacing.items():
            nets = {net: region.merged() for net, region in self.nets[layer].items()}
            names = sorted(nets)
            for index, first in enumerate(names):
                for second in names[index + 1:]:
                    clash = nets[first] & nets[second]
                    close = nets[first].separation_check(nets[second], nm(space))
                    if not clash.is_empty() or not close.is_empty():
                        raise meeting(layer, first, second, clash.bbox() if not clash.is_empty() else close.bbox())

    def check_labels(self, ports):
        labelled = sorted(net for net, *_ in self.labels)
        if labelled != sorted(ports):
            raise ValueError(f"port labels {labelled} differ from the ports")

    def write(self, path, close=None):
        close = close or {}
        for layer, region in self.shapes.items():
            region = region.merged()
            if layer in close:
                grow = nm(close[layer])
                region = region.sized(grow).sized(-grow)
            self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(region)
        for net, layer, x, y in self.labels:
            number = LAYERS[layer][0]
            self.top.shapes(self.layout.layer(number, PIN)).insert(
                db.Box(nm(x - 0.1), nm(y - 0.1), nm(x + 0.1), nm(y + 0.1)))
            self.top.shapes(self.layout.layer(number, LABEL)).insert(
                db.Text(net, db.Trans(nm(x), nm(y))))
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
