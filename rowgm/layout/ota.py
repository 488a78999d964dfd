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
from .rules import GRID, PRECISION, RULE, UNIT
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
CHANNEL = ("fa", None, "VSS", None, "fb", None, "VDD", "oa", "vbn", "ob", "vcn", "pa", "vbp", "pb", "vcp", "tail",
           "pdb", "OUT", "PD", "cz", "INP", "IBIAS", "INN")

# the folding nodes and the first stage's outputs set the folding and the mirror poles, so their rails keep a
# free slot
SPACED = ("fa", "fb", "oa", "ob")

# the first stage's fingers carry under 1 uA each, so their columns take one contact, nearest the rail, and the
# li1 of a drain runs beside the gates and the sources for a contact's length only
QUIET = "one"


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
    flip: bool = False
    order: dict = None
    shares: bool = False  # its drain rails are those of the row above
    offset: int = 0  # nm, from the left edge of its block
    contacts: str = "half"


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

    def _pair(self, first, second):
        """The devices of a matched pair, their common finger count, length (nm) and finger width (um)."""
        a, b = circuit.BY_NAME[first], circuit.BY_NAME[second]
        if a.source != b.source or a.bulk != b.bulk or a.kind != b.kind:
            raise LayoutError(f"{first} and {second} need one source, bulk and kind to share a block")
        count = self.point.transistors[first].fingers
        if count != self.point.transistors[second].fingers:
            raise LayoutError(f"{first} and {second} are matched but have {count} and "
                              f"{self.point.transistors[second].fingers} fingers, so they can't share a centroid")
        length = nm(self.point.transistors[first].length)
        if length != nm(self.point.transistors[second].length):
            raise LayoutError(f"{first} and {second} are matched but differ in length")
        width = self.point.transistors[first].width
        if width != self.point.transistors[second].width:
            raise LayoutError(f"{first} and {second} are matched but differ in finger width")
        return a, b, count, length, width

    def matched(self, first, second, well=None):
        """Two devices with a common source as one common-centroid block, in an even number of rows. Each row
        holds whole groups of four units of two fingers in ABBA order, so that both devices share its centre, and
        each pair of rows faces across the drain rails that it shares, the upper row flipped. The two rows of a
        pair are alike, so that their drain columns meet as one li1 strap across the rails, and the next pair has
        the devices swapped. Fingers beyond whole groups go to the end of the shortest row, and the block then no
        longer holds the centroid."""
        a, b, count, length, width = self._pair(first, second)

        unit = {"a": [mos.Finger(first, a.gate, a.source, a.drain, length),
                      mos.Finger(first, a.gate, a.drain, a.source, length)],
                "b": [mos.Finger(second, b.gate, b.source, b.drain, length),
                      mos.Finger(second, b.gate, b.drain, b.source, length)]}
        # drains face each other across the rails between a pair of rows; gates, source and tap face outwards
        sides = {a.drain: "top", b.drain: "top", a.gate: "bottom", b.gate: "bottom", a.source: "bottom"}
        groups, left = divmod(count, 4)
        rows = 2
        while True:
            picks = [["a", "b", "b", "a"] * part if index // 2 % 2 == 0 else ["b", "a", "a", "b"] * part
                     for index, part in enumerate(_split(groups, rows))]
            drawn = []
            for row in picks:
                fingers = [finger for pick in row for finger in unit[pick]]
                drawn.append([[mos.dummy(a.source, length, first)] + fingers + [mos.dummy(a.source, length, second)]]
                             if fingers else [])
            if max(_island_length(row[0], sides) for row in drawn if row) <= ROW_TARGET or rows >= groups:
                break
            rows += 2

        # fingers beyond whole groups: a unit of each device, and a single finger of each, in islands of their
        # own at the end of the shortest row, each moved along by dummies on its first net until no drain column
        # of it meets a drain of the other net in the facing row
        extras = []
        if left // 2:
            extras.append(unit["a"] + unit["b"])
        if left % 2:
            extras += [[mos.Finger(first, a.gate, a.drain, a.source, length)],
                       [mos.Finger(second, b.gate, b.source, b.drain, length)]]
        for extra in extras:
            placed = False
            for index in sorted(range(rows), key=lambda index: (_row_length(drawn[index], sides), -index)):
                facing = drawn[index ^ 1]
                for spacers in range(4):
                    island = ([mos.dummy(extra[0].left, length, first)] * (spacers + 1) + extra
                              + [mos.dummy(extra[-1].right, length, second)])
                    trial = drawn[index] + [island]
                    if not (_stripes_meet(facing, trial, sides) if index % 2 else _stripes_meet(trial, facing, sides)):
                        drawn[index] = trial
                        placed = True
                        break
                if placed:
                    break
            if not placed:
                raise LayoutError(f"{first} and {second}: the {count % 4} fingers beyond whole groups can't be placed "
                                  f"clear of a facing row's drains")
        if not all(drawn):
            raise LayoutError(f"{first} and {second}: {count} fingers leave a row of the block empty")
        if any(_stripes_meet(drawn[index], drawn[index + 1], sides) for index in range(0, rows, 2)):
            raise LayoutError(f"{first} and {second}: the drain columns of two facing rows meet")

        upper = {"top": [a.drain, None, None, b.drain]}
        lower = {"top": [b.drain, None, None, a.drain]}
        for index, islands in enumerate(drawn):
            self.add(f"{first}{second}_{index}", a.kind, a.bulk, islands, well, width, sides,
                     flip=index % 2 == 0, order=upper if index % 2 == 0 else lower, shares=index % 2 == 1,
                     contacts=QUIET)

    def stacked(self, first, second, well=None):
        """Two devices with a common source as one common-centroid block of quads, each of four facing pairs of
        rows, one device a pair, in the order first, second, second, first from the top. Each pair of rows faces
        across its one drain rail, so the two drains never share a rail channel and no drain strap crosses the
        other's rail. In a quad the two pairs of a device are mirror images in y, and every row is centred on the
        block, so both devices share the block's centroid in both axes where every row holds an even count (each
        device a multiple of four fingers a quad, which the split into quads keeps where it can); a row of an odd
        count ends on a drain and its dummy sits there."""
        a, b, count, length, width = self._pair(first, second)

        # quads of four pairs of rows, first, second, second, first, as many as keep each row within the target;
        # in a quad the two pairs of a device are mirror images in y, and a pair's rows take even counts where
        # they can, the larger one outwards
        sides = {a.drain: "top", b.drain: "top", a.gate: "bottom", b.gate: "bottom", a.source: "bottom"}
        quads = 1
        while True:
            rows = []
            for total in _quads(count, quads):
                pair = total // 2
                outer = min(pair, 2 * -(-pair // 4))
                inner = pair - outer
                extra = total - 2 * pair
                layout = [(first, outer), (first, inner), (second, outer), (second, inner),
                          (second, inner + extra), (second, outer), (first, inner + extra), (first, outer)]
                for name, part in layout:
                    if part < 1:
                        raise LayoutError(f"{first} and {second}: {count} fingers are too few for a block of "
                                          f"{8 * quads} rows")
                    device = circuit.BY_NAME[name]
                    fingers = mos.fingers(name, part, device.drain, device.gate, device.source, length)
                    rows.append([mos.dummy(device.source, length, name)] + fingers
                                + [mos.dummy(fingers[-1].right, length, name)])
            lengths = [_island_length(row, sides) for row in rows]
            if max(lengths) <= ROW_TARGET or 8 * (quads + 1) > 2 * count:
                break
            quads += 1

        for index, island in enumerate(rows):
            # rows are centred, to the grid step on the left where half the difference falls off the grid
            offset = (max(lengths) - lengths[index]) // 2 // GRID * GRID
            drain = circuit.BY_NAME[island[1].device].drain
            self.add(f"{first}{second}_{index}", a.kind, a.bulk, [island], well, width, sides,
                     flip=index % 2 == 0, shares=index % 2 == 1, contacts=QUIET, offset=offset,
                     order={"top": [None, drain]})

    def single(self, name, well=None, contacts="half"):
        """One device in rows of at most the target length, each pair of rows facing across their drain rail."""
        device = circuit.BY_NAME[name]
        count = self.point.transistors[name].fingers
        rows = 1
        while True:
            islands = [self.fingers(name, part) for part in _split(count, rows)]
            if max(_island_length(island) for island in islands) <= ROW_TARGET or rows >= count:
                break
            rows += 1
        width = self.point.transistors[name].width
        sides = {device.drain: "top", device.gate: "bottom", device.source: "bottom"}
        for index, island in enumerate(islands):
            paired = rows > 1 and not (index == rows - 1 and rows % 2)
            self.add(f"{name}_{index}", device.kind, device.bulk, [island], well, width, sides,
                     flip=paired and index % 2 == 0, shares=paired and index % 2 == 1, contacts=contacts)

    def packed(self, names, label, well=None, contacts="half"):
        """Small devices of one kind and bulk, an island each, packed into rows up to the target length. A device
        longer than a row is cut into islands that fit. A row draws one finger width, so devices of another width
        start rows of their own. Each rail starts at the row's left end, so the devices on signal nets come
        first."""
        kinds = {(circuit.BY_NAME[name].kind, circuit.BY_NAME[name].bulk) for name in names}
        if len(kinds) != 1:
            raise LayoutError(f"{label}: {', '.join(names)} differ in kind or bulk and can't share a row")
        kind, bulk = kinds.pop()
        widths = sorted({self.point.transistors[name].width for name in names})
        index = 0
        for width in widths:
            current, length = [], 0
            islands = []
            for name in (name for name in names if self.point.transistors[name].width == width):
                count = self.point.transistors[name].fingers
                parts = 1
                while _island_length(self.fingers(name, -(-count // parts))) > ROW_TARGET and parts < count:
                    parts += 1
                islands += [self.fingers(name, part) for part in _split(count, parts)]
            for island in islands:
                size = _island_length(island)
                if current and length + RULE["difftap.3"] + size > ROW_TARGET:
                    self.add(f"{label}_{index}", kind, bulk, current, well, width, contacts=contacts)
                    current, length, index = [], 0, index + 1
                current.append(island)
                length += size + (RULE["difftap.3"] if len(current) > 1 else 0)
            if current:
                self.add(f"{label}_{index}", kind, bulk, current, well, width, contacts=contacts)
                index += 1

    def add(self, name, kind, bulk, islands, well, width, sides=None, **placing):
        self.rows.append(Planned(name, kind, bulk, islands, sides, width, **placing))
        if well is not None:
            self.wells.setdefault(well, []).append(name)


def _split(count, parts):
    return [count // parts + (1 if index < count % parts else 0) for index in range(parts)]


def _quads(count, quads):
    """A stacked block's fingers a device by quad, each a multiple of four where the count allows, so that every
    row holds an even count and ends on a source; the remainder goes to the first quad."""
    return [4 * part + (count % 4 if index == 0 else 0) for index, part in enumerate(_split(count // 4, quads))]


def _stripes_meet(upper, lower, sides):
    """Whether a column railed on the facing side of one row comes within li spacing of such a column of another
    net in the other row. Both rows' diffusions start at the same x."""
    def columns(islands):
        found, _, _ = mos._place(islands, sides)
        return [(centre, net) for centre, net in found if sides[net] == "top"]
    least = mos.CONTACT + RULE["li.3"]
    return any(net != other and abs(x - other_x) < least
               for x, net in columns(upper) for other_x, other in columns(lower))


def _row_length(islands, sides):
    if not islands:
        return 0
    _, _, spans = mos._place(islands, sides)
    return spans[-1][1]


def _island_length(island, sides=None):
    _, _, spans = mos._place([island], sides)
    return spans[-1][1] - spans[0][0]


def plan(point):
    """Rows by signal flow, top down: the bias nfets, then the bias pfets and the tail over the pair, the pair over
    its sinks and cascodes, the second stage's driver under the cascodes and over the mirror, and the mirror over
    the output stage's source, which sits over the resistor and the capacitor."""
    drawn = Plan(point)
    drawn.packed(["minvn", "moffbn", "mcnd", "moffcn", "mref", "mbp", "mcp"], "nbias")

    drawn.packed(["minvp", "msw", "moffbp", "mcpd", "moffcp", "mbpd", "mcn"], "pbias", well="vdd")
    drawn.single("mtail", well="vdd")
    drawn.packed(["mofffa", "mofffb", "mofftail"], "pulls", well="vdd")

    drawn.stacked("m1", "m2", well="pair")

    drawn.stacked("m3a", "m3b")
    drawn.single("m4a", contacts=QUIET)
    drawn.packed(["m4b", "moffob", "moffpb"], "m4b", contacts=QUIET)
    drawn.single("m7")

    drawn.single("m6b", well="mirror", contacts=QUIET)
    drawn.single("m6a", well="mirror", contacts=QUIET)
    drawn.matched("m5a", "m5b", well="mirror")
    drawn.packed(["moffoa", "moffpa", "moffout"], "mirror_pulls", well="mirror")
    drawn.single("m8", well="mirror")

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
            if net is not None:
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
    """The shapes, the fingers' centres, and every row's rails where they are placed: (row, net, y0, y1)."""
    drawn = plan(point)
    rows = [mos.row(row.name, row.kind, row.islands, nm(row.width), row.bulk, row.sides, SPACED, row.order, row.flip,
                    row.contacts) for row in drawn.rows]
    blocks = _blocks(point)
    nets = circuit.nets()
    top = Shapes()
    centres = []

    # rows, top down; a row that shares drain rails sits where its rails meet those of the row above
    group = {name: well for well, names in drawn.wells.items() for name in names}
    y = 0
    placed = []
    before = None
    for planned, row in zip(drawn.rows, rows):
        x0, y0, x1, y1 = row.box
        dx = planned.offset
        if planned.shares:
            above, above_dy = placed[-1][1], placed[-1][3]
            facing = [net for net, side in row.sides.items() if side == "top" and net != row.bulk and net in row.rails]
            if not facing or any(above.sides.get(net) != "top" for net in facing):
                raise LayoutError(f"{planned.name} shares no drain rail with {above.name}")
            moves = {above.rails[net][0] + above_dy - row.rails[net][0] for net in facing}
            moves |= {above.rails[net][1] + above_dy - row.rails[net][1] for net in facing}
            if len(moves) != 1:
                raise LayoutError(f"the rails of {planned.name} and {above.name} don't meet")
            dy = moves.pop()
        else:
            if before is not None and group.get(planned.name) != group.get(before):
                y -= GROUP_GAP - ROW_GAP
            dy = y - y1
        before = planned.name
        placed.append((planned, row, dx, dy))
        y = min(y, y0 + dy - ROW_GAP)

    # resistor and capacitor below the rows
    y -= BLOCK_GAP - ROW_GAP
    below = []
    for block, ports in blocks:
        x0, y0, x1, y1 = block.box
        dx, dy = -x0, y - y1
        below.append((block, ports, dx, dy))
        y = y0 + dy - BLOCK_GAP

    left = min([row.box[0] + dx for _, row, dx, _ in placed] + [block.box[0] + dx for block, _, dx, _ in below])
    channel = Channel([net for net in CHANNEL if net is None or net in nets] + [net for net in nets if net not in CHANNEL],
                      left)

    wells = {}
    joined = set()
    railed = []
    for planned, row, dx, dy in placed:
        top.merge(row.shapes, dx, dy)
        centres += [Placed(device, x + dx, y_centre + dy) for x, y_centre, device in row.centres]
        for net, (rail_y0, rail_y1, _) in row.rails.items():
            railed.append((planned.name, net, rail_y0 + dy, rail_y1 + dy))
            if (net, rail_y0 + dy) not in joined:
                joined.add((net, rail_y0 + dy))
                channel.connect(top, net, row.span[0] + dx, rail_y0 + dy, rail_y1 + dy)
        if row.well is not None:
            well_x0, well_y0, well_x1, well_y1 = row.well[1]
            wells[planned.name] = (well_x0 + dx, well_y0 + dy, well_x1 + dx, well_y1 + dy)

    # one well a group, the gaps between its rows filled
    for names in drawn.wells.values():
        boxes = [wells[name] for name in names]
        top.add("nwell", min(box[0] for box in boxes), min(box[1] for box in boxes),
                max(box[2] for box in boxes), max(box[3] for box in boxes))

    for block, ports, dx, dy in below:
        top.merge(block.shapes, dx, dy)
        for port, (port_x0, port_y0, _, port_y1) in block.ports.items():
            channel.connect(top, ports[port], port_x0 + dx, port_y0 + dy, port_y1 + dy)

    channel.draw(top, circuit.PORTS)
    return top, centres, railed


def gds_bytes(point):
    library = gdstk.Library(unit=UNIT, precision=PRECISION)
    library.add(draw(point).cell(point.cell))
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / f"{point.cell}.gds"
        # a fixed stamp, so that the same point gives the same bytes
        library.write_gds(str(path), timestamp=datetime.datetime(1970, 1, 1))
        return path.read_bytes()
