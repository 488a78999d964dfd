"""Rectangles on named layers, in integer nanometres, and their conversion to gdstk cells."""

from collections import defaultdict

import gdstk

from .rules import GRID, LABELS, LAYERS, PINS


class LayoutError(ValueError):
    """A layout that can't be drawn as asked. The message names the device or net."""


class Shapes:
    def __init__(self):
        self.boxes = defaultdict(list)
        self.labels = []

    def add(self, layer, x0, y0, x1, y1):
        if layer not in LAYERS:
            raise LayoutError(f"{layer}: not a layer of the kit table")
        x0, x1 = min(x0, x1), max(x0, x1)
        y0, y1 = min(y0, y1), max(y0, y1)
        for value in (x0, y0, x1, y1):
            if value % GRID:
                raise LayoutError(f"{layer} box ({x0}, {y0}, {x1}, {y1}) nm is off the {GRID} nm grid")
        if x0 == x1 or y0 == y1:
            raise LayoutError(f"{layer} box ({x0}, {y0}, {x1}, {y1}) nm has no area")
        self.boxes[layer].append((x0, y0, x1, y1))
        return (x0, y0, x1, y1)

    def label(self, metal, text, x, y, box=None):
        """A text label on a metal, with a pin shape over `box` where given."""
        if x % GRID or y % GRID:
            raise LayoutError(f"label {text} at ({x}, {y}) nm is off the {GRID} nm grid")
        self.labels.append((metal, text, x, y, box))

    def merge(self, other, dx, dy):
        """Copy another set of shapes in, moved by (dx, dy)."""
        for layer, items in other.boxes.items():
            for x0, y0, x1, y1 in items:
                self.add(layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy)
        for metal, text, x, y, box in other.labels:
            moved = None if box is None else (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)
            self.label(metal, text, x + dx, y + dy, moved)

    def mirrored(self, axis2):
        """A copy mirrored about the line y = axis2 / 2."""
        copy = Shapes()
        for layer, items in self.boxes.items():
            for x0, y0, x1, y1 in items:
                copy.add(layer, x0, axis2 - y1, x1, axis2 - y0)
        for metal, text, x, y, box in self.labels:
            moved = None if box is None else (box[0], axis2 - box[3], box[2], axis2 - box[1])
            copy.label(metal, text, x, axis2 - y, moved)
        return copy

    def bbox(self, layers=None):
        boxes = [box for layer, items in self.boxes.items() if layers is None or layer in layers for box in items]
        if not boxes:
            return None
        return (min(b[0] for b in boxes), min(b[1] for b in boxes),
                max(b[2] for b in boxes), max(b[3] for b in boxes))

    def cell(self, name):
        cell = gdstk.Cell(name)
        for layer, items in self.boxes.items():
            number, datatype = LAYERS[layer]
            for x0, y0, x1, y1 in items:
                cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                         layer=number, datatype=datatype))
        for metal, text, x, y, box in self.labels:
            number, datatype = LABELS[metal]
            cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=datatype))
            if box is not None:
                number, datatype = PINS[metal]
                cell.add(gdstk.rectangle((box[0] / 1000, box[1] / 1000), (box[2] / 1000, box[3] / 1000),
                                         layer=number, datatype=datatype))
                cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=datatype))
        return cell


def nm(value_um):
    """um from a design point to whole nanometres, refused off the grid."""
    value = round(value_um * 1000)
    if abs(value - value_um * 1000) > 1e-6 or value % GRID:
        raise LayoutError(f"{value_um} um is off the {GRID} nm grid")
    return value


class Block:
    """A drawn device beside the rows: its shapes and its ports.

    A port is a met1 box at the block's left edge (x0 of the box is the block's least x), at least one via1 pad
    tall, so that the top level can run met1 from it straight to the routing channel.
    """

    def __init__(self, name, shapes, ports):
        self.name = name
        self.shapes = shapes
        self.ports = dict(ports)

    @property
    def box(self):
        return self.shapes.bbox()
