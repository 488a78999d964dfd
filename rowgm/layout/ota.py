"""The amplifier's layout: rows of fingers stacked in one column, a met2 channel on their left with a track a net,
and the resistor and the compensation capacitor below the rows."""

import datetime
import tempfile
from pathlib import Path
from typing import NamedTuple

import gdstk

from .. import circuit
from . import mos
from .mim import mim
from .rules import PRECISION, RULE, UNIT
from .shapes import LayoutError, Shapes, nm
from .xhrpoly import xhrpoly

ROW_TARGET = 50_000
# rows of one well or of the substrate sit close; wells of two nets need nwell.2a between them
ROW_GAP = 400
GROUP_GAP = 1_300
BLOCK_GAP = 1_500

TRACK_WIDTH = RULE["via.1a"] + 2 * RULE["m2.4"]
TRACK_PITCH = TRACK_WIDTH + 340
CHANNEL_GAP = 1_000
TRACK_END = 300
PIN_LENGTH = 1_000

VIA = RULE["via.1a"]
VIA_END = RULE["via.5a"]

# tracks from the rows outwards; nodes that carry the signal sit between quiet ones, and the folding nodes,
# which swing in opposite phase, never side by side
CHANNEL = ("VDD", "VSS", "INP", "vbp", "INN", "vbn", "tail", "vcn", "fa", "vcp", "fb", "pdb", "oa", "PD", "ob",
           "IBIAS", "OUT", "cz", "pa", "pb")

# the folding nodes carry the signal to the second stage at the folding pole, so their rails keep a free slot
SPACED = ("fa", "fb")


class Placed(NamedTuple):
    device: str
    x: int  # gate centre, nm
    y: int


class Planned(NamedTuple):
    name: str
    kind: str
    bulk: str
    islands: list
    sides: dict
    width: float  # of a finger, um


class Plan:
    """Rows in stacking order, with the wells they share."""

    def __init__(self, point):
        self.point = point
        self.rows = []
        self.wells = {}

    def fingers(self, name, count=None):
        device = circuit.BY_NAME[name]
        transistor = self.point.transistors[name]
        count = transistor.fingers if count is None else count
        return mos.fingers(name, count, device.drain, device.gate, device.source, nm(transistor.length))

    def matched(self, first, second, well=None):
        a, b = circuit.BY_NAME[first], circuit.BY_NAME[second]
        if a.source != b.source or a.bulk != b.bulk or a.kind != b.kind:
            raise LayoutError(f"{first} and {second} need one source, bulk and kind to be interdigitated")
        count_a = self.point.transistors[first].fingers
        count_b = self.point.transistors[second].fingers
        length = nm(self.point.transistors[first].length)
        if length != nm(self.point.transistors[second].length):
            raise LayoutError(f"{first} and {second} are matched but differ in length")
        rows = 1
        while True:
            split_a, split_b = _split_in_pairs(count_a, rows), _split_in_pairs(count_b, rows)
            drawn = [mos.interdigitated((first, na, a.drain, a.gate), (second, nb, b.drain, b.gate), a.source, length)
                     for na, nb in zip(split_a, split_b)]
            if max(_island_length(island) for island in drawn) <= ROW_TARGET or rows >= max(count_a, count_b):
                break
            rows += 1
        # drains on opposite sides, so that their rails don't run side by side; two gate nets each beside the
        # other device's drain
        sides = {a.drain: "top", b.drain: "bottom"}
        if a.gate != b.gate:
            sides.update({a.gate: "bottom", b.gate: "top"})
        width = self.point.transistors[first].width
        for index, island in enumerate(drawn):
            self.add(f"{first}{second}_{index}", a.kind, a.bulk, [island], well, width, sides)

    def single(self, name, well=None):
        device = circuit.BY_NAME[name]
        count = self.point.transistors[name].fingers
        rows = 1
        while True:
            islands = [self.fingers(name, part) for part in _split(count, rows)]
            if max(_island_length(island) for island in islands) <= ROW_TARGET or rows >= count:
                break
            rows += 1
        width = self.point.transistors[name].width
        for index, island in enumerate(islands):
            self.add(f"{name}_{index}", device.kind, device.bulk, [island], well, width)

    def packed(self, names, label, well=None):
        """Small devices of one kind and bulk, an island each, packed into rows up to the target length. A row
        draws one finger width, so devices of another width start rows of their own."""
        kinds = {(circuit.BY_NAME[name].kind, circuit.BY_NAME[name].bulk) for name in names}
        if len(kinds) != 1:
            raise LayoutError(f"{label}: {', '.join(names)} differ in kind or bulk and can't share a row")
        kind, bulk = kinds.pop()
        widths = sorted({self.point.transistors[name].width for name in names})
        index = 0
        for width in widths:
            current, length = [], 0
            for name in (name for name in names if self.point.transistors[name].width == width):
                island = self.fingers(name)
                size = _island_length(island)
                if current and length + RULE["difftap.3"] + size > ROW_TARGET:
                    self.add(f"{label}_{index}", kind, bulk, current, well, width)
                    current, length, index = [], 0, index + 1
                current.append(island)
                length += size + (RULE["difftap.3"] if len(current) > 1 else 0)
            if current:
                self.add(f"{label}_{index}", kind, bulk, current, well, width)
                index += 1

    def add(self, name, kind, bulk, islands, well, width, sides=None):
        self.rows.append(Planned(name, kind, bulk, islands, sides, width))
        if well is not None:
            self.wells.setdefault(well, []).append(name)


def _split(count, parts):
    return [count // parts + (1 if index < count % parts else 0) for index in range(parts)]


def _split_in_pairs(count, parts):
    """Whole pairs of fingers a row, and an odd finger in the last row only. A row of whole pairs begins and ends
    on the common source, so its dummies tie to the source: a dummy tied to a drain puts its diffusion on that
    drain, and Magic gives such a dummy, whose source and drain are one node, the node's whole diffusion area and
    perimeter a second time (55.4 um2 and 350 um on fa, with the pair's 134 fingers of 2 um in rows of odd
    counts)."""
    found = [2 * pairs for pairs in _split(count // 2, parts)]
    found[-1] += count % 2
    return found


def _island_length(island):
    _, _, spans = mos._place([island])
    return spans[-1][1] - spans[0][0]


def plan(point):
    drawn = Plan(point)
    drawn.matched("m1", "m2", well="pair")

    drawn.single("mtail", well="vdd")
    drawn.matched("m5a", "m5b", well="vdd")
    drawn.packed(["m6a", "m6b"], "m6", well="vdd")
    drawn.packed(["minvp", "msw", "mbpd", "moffbp", "mcn", "mcpd", "moffcp", "moffoa", "moffout", "mofftail",
                  "mofffa", "mofffb", "moffpa"], "pbias", well="vdd")
    drawn.single("m8", well="vdd")

    drawn.matched("m3a", "m3b")
    drawn.packed(["m4a", "m4b"], "m4")
    drawn.packed(["minvn", "mref", "moffbn", "mbp", "mcnd", "moffcn", "mcp", "moffob", "moffpb"], "nbias")
    drawn.single("m7")

    placed = {finger.device for row in drawn.rows for island in row.islands for finger in island
              if not finger.dummy}
    missing = [device.name for device in circuit.DEVICES if device.kind in ("nfet", "pfet") and device.name not in placed]
    if missing:
        raise LayoutError(f"no row holds {', '.join(missing)}")

    # each well is one rectangle over its rows, so they must be consecutive, and every pfet row needs one
    names = [row.name for row in drawn.rows]
    for well, rows in drawn.wells.items():
        first = names.index(rows[0])
        if names[first:first + len(rows)] != rows:
            raise LayoutError(f"the rows of well {well} are not consecutive")
    grouped = {name for rows in drawn.wells.values() for name in rows}
    loose = [row.name for row in drawn.rows if row.kind == "pfet" and row.name not in grouped]
    if loose:
        raise LayoutError(f"pfet rows {', '.join(loose)} belong to no well")
    return drawn


class Channel:
    """Vertical met2 tracks left of the rows, one a net, and met1 from every port to its track."""

    def __init__(self, nets, right):
        self.x = {}
        for index, net in enumerate(nets):
            self.x[net] = right - CHANNEL_GAP - TRACK_WIDTH // 2 - index * TRACK_PITCH
        self.reach = {}

    def connect(self, shapes, net, x_start, y0, y1):
        if net not in self.x:
            raise LayoutError(f"net {net} has no track in the channel")
        if y1 - y0 < TRACK_WIDTH:
            raise LayoutError(f"port of {net} at y {y0} is under a via pad tall")
        via_y0 = y0 + (y1 - y0 - VIA) // 10 * 5
        via_x0 = self.x[net] - VIA // 2
        via_x0 -= via_x0 % 5
        shapes.add("met1", via_x0 - VIA_END, y0, x_start, y1)
        shapes.add("via", via_x0, via_y0, via_x0 + VIA, via_y0 + VIA)
        low, high = self.reach.get(net, (via_y0, via_y0 + VIA))
        self.reach[net] = (min(low, via_y0), max(high, via_y0 + VIA))

    def draw(self, shapes, pins):
        for net, (low, high) in self.reach.items():
            x0 = self.x[net] - TRACK_WIDTH // 2
            x0 -= x0 % 5
            y0, y1 = low - TRACK_END, high + TRACK_END
            shapes.add("met2", x0, y0, x0 + TRACK_WIDTH, y1)
            if net in pins:
                box = (x0, y1 - PIN_LENGTH, x0 + TRACK_WIDTH, y1)
                shapes.label("met2", net, x0 + TRACK_WIDTH // 2 // 5 * 5, y1 - PIN_LENGTH // 2, box)
        absent = [net for net in pins if net not in self.reach]
        if absent:
            raise LayoutError(f"pins {', '.join(absent)} reach no device")


def _blocks(point):
    blocks = []
    for device in circuit.DEVICES:
        if device.kind == "xhrpoly":
            resistor = point.resistors[device.name]
            block = xhrpoly(device.name, nm(resistor.width), nm(resistor.length))
            blocks.append((block, {"r0": device.drain, "r1": device.source}))
        elif device.kind == "mim":
            capacitor = point.capacitors[device.name]
            block = mim(device.name, nm(capacitor.width), nm(capacitor.length))
            blocks.append((block, {"c0": device.drain, "c1": device.source}))
    return blocks


def draw(point):
    """The whole amplifier as flat shapes."""
    return drawing(point)[0]


def placed(point):
    """Every finger of the amplifier's transistors but the dummies, where it is drawn."""
    return drawing(point)[1]


def drawing(point):
    drawn = plan(point)
    rows = [mos.row(row.name, row.kind, row.islands, nm(row.width), row.bulk, row.sides, SPACED)
            for row in drawn.rows]
    blocks = _blocks(point)
    nets = circuit.nets()
    channel = Channel([net for net in CHANNEL if net in nets] + [net for net in nets if net not in CHANNEL], 0)
    top = Shapes()
    centres = []

    # rows, top down, left edges on x = 0
    group = {name: well for well, names in drawn.wells.items() for name in names}
    y = 0
    wells = {}
    before = None
    for row in rows:
        if before is not None and group.get(row.name) != group.get(before):
            y -= GROUP_GAP - ROW_GAP
        before = row.name
        x0, y0, x1, y1 = row.box
        dx, dy = -x0, y - y1
        top.merge(row.shapes, dx, dy)
        centres += [Placed(device, x + dx, y_centre + dy) for x, y_centre, device in row.centres]
        for net, (rail_y0, rail_y1) in row.rails.items():
            channel.connect(top, net, row.span[0] + dx, rail_y0 + dy, rail_y1 + dy)
        y = y0 + dy - ROW_GAP
        if row.well is not None:
            well_x0, well_y0, well_x1, well_y1 = row.well[1]
            wells[row.name] = (well_x0 + dx, well_y0 + dy, well_x1 + dx, well_y1 + dy)

    # one well a group, the gaps between its rows filled
    for names in drawn.wells.values():
        boxes = [wells[name] for name in names]
        top.add("nwell", min(box[0] for box in boxes), min(box[1] for box in boxes),
                max(box[2] for box in boxes), max(box[3] for box in boxes))

    # resistor and capacitor below the rows
    y -= BLOCK_GAP - ROW_GAP
    for block, nets in blocks:
        x0, y0, x1, y1 = block.box
        dx, dy = -x0, y - y1
        top.merge(block.shapes, dx, dy)
        for port, (port_x0, port_y0, _, port_y1) in block.ports.items():
            channel.connect(top, nets[port], port_x0 + dx, port_y0 + dy, port_y1 + dy)
        y = y0 + dy - BLOCK_GAP

    channel.draw(top, circuit.PORTS)
    return top, centres


def gds_bytes(point):
    library = gdstk.Library(unit=UNIT, precision=PRECISION)
    library.add(draw(point).cell(point.cell))
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / f"{point.cell}.gds"
        # a fixed stamp, so that the same point gives the same bytes
        library.write_gds(str(path), timestamp=datetime.datetime(1970, 1, 1))
        return path.read_bytes()
