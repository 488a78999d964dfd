"""Rows of nfet_01v8_lvt and pfet_01v8_lvt fingers with shared diffusion, their contacts, rails and tap.

Poly fingers are vertical. Every finger has its own poly contact just off the diffusion, on the side of its gate
net's rail, and a li1 stripe from there to that rail. Every source/drain column has a li1 stripe from the diffusion
to its net's rail. Rails are horizontal met1, one per net, above ("top") or below ("bottom") the diffusion, and an
mcon joins a stripe only to its own rail. The tap runs under the bulk net's rail, the outermost one below.
"""

from dataclasses import dataclass, field

from .rules import RULE, snap_down, snap_up
from .shapes import LayoutError, Shapes

LEAST_LENGTH = {"nfet": 150, "pfet": RULE["poly.1b"]}
IMPLANT = {"nfet": ("nsdm", "psdm"), "pfet": ("psdm", "nsdm")}

CONTACT = RULE["licon.1"]
RAIL_WIDTH = RULE["via.1a"] + 2 * RULE["via.4a"]
RAIL_PITCH = RAIL_WIDTH + RULE["m1.2"]
# a gate stripe and a column stripe both carry mcons on a rail; 5 nm covers a licon that can't sit centred
STRIPE_CENTRES = CONTACT + max(RULE["li.3"], RULE["ct.2"]) + 5
END_CONTACT = RULE["licon.5c"] + CONTACT // 2

PAD_CONTACT = max(RULE["licon.14"], RULE["licon.9+psd.5a"])
PAD_WIDTH = CONTACT + 2 * RULE["licon.8a"]
PAD_INNER = PAD_CONTACT - RULE["licon.8a"]
PAD_OUTER = PAD_CONTACT + CONTACT + RULE["licon.8a"]
NPC_INNER = PAD_CONTACT - RULE["licon.15"]
NPC_OUTER = PAD_CONTACT + CONTACT + RULE["licon.15"]
RAIL_START = snap_up(PAD_CONTACT + CONTACT - (RAIL_WIDTH - CONTACT) // 2)
RAIL_OVERHANG = 300

TAP_HALF = CONTACT // 2 + 85
TAP_CONTACT_PITCH = 4 * CONTACT

SIDES = ("top", "bottom")


@dataclass(frozen=True)
class Finger:
    device: str
    gate: str
    left: str
    right: str
    length: int
    dummy: bool = False

    def __post_init__(self):
        if self.dummy and not self.gate == self.left == self.right:
            raise LayoutError(f"dummy of {self.device}: gate {self.gate}, source/drain {self.left} and "
                              f"{self.right} must all be one net, or LVS keeps it as a device")


@dataclass
class Row:
    name: str
    kind: str
    shapes: Shapes
    rails: dict            # net -> (y0, y1, x1), each from the row's left end
    span: tuple            # x0, x1 of the bulk's rail; every rail starts at x0
    sides: dict            # net -> top or bottom
    bulk: str
    well: tuple = None     # (net, box) for pfet rows
    fingers: dict = field(default_factory=dict)
    dummies: int = 0
    centres: list = field(default_factory=list)  # (x, y, device) of every finger but the dummies

    @property
    def box(self):
        return self.shapes.bbox()

    def cell(self):
        return self.shapes.cell(self.name)


def fingers(device, count, drain, gate, source, length):
    """One device's fingers, source first, sources and drains alternating."""
    drawn = []
    for index in range(count):
        left, right = (source, drain) if index % 2 == 0 else (drain, source)
        drawn.append(Finger(device, gate, left, right, length))
    return drawn


def dummy(net, length, device="dummy"):
    return Finger(device, net, net, net, length, dummy=True)


def _column_width(*lengths):
    """Gate to gate across one contacted column."""
    least = max([CONTACT + 2 * RULE["licon.11"]] + [2 * STRIPE_CENTRES - length for length in lengths])
    return -(-least // 10) * 10


def _assign_sides(islands, bulk, sides):
    assigned = dict(sides or {})
    if assigned.get(bulk, "bottom") != "bottom":
        raise LayoutError(f"bulk net {bulk}: its rail is the tap's, which is at the bottom")
    assigned[bulk] = "bottom"
    for island in islands:
        for finger in island:
            assigned.setdefault(finger.gate, "top")
    for island in islands:
        for finger in island:
            for net in (finger.left, finger.right):
                if net not in assigned:
                    counts = {side: list(assigned.values()).count(side) for side in SIDES}
                    assigned[net] = "top" if counts["top"] < counts["bottom"] - 1 else "bottom"
    unknown = {net: side for net, side in assigned.items() if side not in SIDES}
    if unknown:
        raise LayoutError(f"rail sides must be top or bottom: {unknown}")
    return assigned


def _check(kind, islands, width):
    if kind not in IMPLANT:
        raise LayoutError(f"{kind}: rows are nfet or pfet")
    if width < RULE["difftap.2"] or width % 5:
        raise LayoutError(f"finger width {width} nm is under {RULE['difftap.2']} nm or off the grid")
    if not any(islands):
        raise LayoutError("a row needs at least one finger")
    for island in islands:
        for finger in island:
            if finger.length < LEAST_LENGTH[kind] or finger.length % 5:
                raise LayoutError(f"{finger.device}: length {finger.length} nm is under {LEAST_LENGTH[kind]} nm "
                                  f"for the {kind} or off the grid")
        for before, after in zip(island, island[1:]):
            if before.right != after.left:
                raise LayoutError(f"{before.device} and {after.device} share a column but give it the nets "
                                  f"{before.right} and {after.left}")


def _place(islands, sides=None):
    """Column centres (x, net) and fingers (x, finger) of every island, and the islands' diffusion spans.

    Where sides are given, a column between two fingers whose gate stripes leave on the other side from its own
    stripe takes the least width that its contacts need, because no gate stripe runs beside its stripe."""
    columns, gates, spans = [], [], []
    x = 0

    def between(first, second):
        if sides is not None and sides[first.right] not in (sides[first.gate], sides[second.gate]):
            return _column_width()
        return _column_width(first.length, second.length)

    for island in islands:
        if not island:
            continue
        left = x
        centre = left + END_CONTACT
        for index, finger in enumerate(island):
            before = _column_width(finger.length) if index == 0 else between(island[index - 1], finger)
            columns.append((centre, finger.left))
            gate = centre + before // 2
            gates.append((gate, finger))
            after = _column_width(finger.length) if index == len(island) - 1 else between(finger, island[index + 1])
            centre = gate + finger.length + after // 2
        columns.append((centre, island[-1].right))
        right = centre + END_CONTACT
        spans.append((left, right))
        x = right + RULE["difftap.3"]
    return columns, gates, spans


def _outward(side, width, distance):
    """y of a point `distance` outside the diffusion on a side."""
    return width + distance if side == "top" else -distance


def _span(side, width, near, far):
    a, b = _outward(side, width, near), _outward(side, width, far)
    return min(a, b), max(a, b)


def _tap_distance(kind, padded):
    """Least distance from the diffusion edge to the tap's centre line."""
    least = max(RULE["difftap.3"], RULE["nsd.5a"] + RULE["nsd.7"]) + TAP_HALF
    least = max(least, RULE["nsd.7"] + RULE["nsd.5b"] + TAP_HALF)
    if padded:
        least = max(least,
                    PAD_OUTER + RULE["poly.5"] + TAP_HALF,
                    NPC_OUTER + RULE["licon.13"] + CONTACT // 2,
                    PAD_CONTACT + CONTACT + RULE["licon.14"] + TAP_HALF)
        if kind == "nfet":
            least = max(least, PAD_CONTACT + CONTACT + RULE["licon.9"] + RULE["nsd.5b"] + TAP_HALF)
    return least


def row(name, kind, islands, width, bulk, sides=None, spaced=(), order=None, flip=False, contacts="half"):
    """Draw a row. islands are lists of Finger, each a run of shared diffusion; width is one finger's, in nm.

    A net in spaced has an empty rail slot outside its rail, so that the next rail out sits a pitch further. order
    gives a side's rails from the diffusion outwards, None for a free slot; nets that it leaves out follow. A flipped
    row is drawn mirrored about its diffusion's centre line, its top rails below and its tap above. Each rail runs
    from the row's left end to its net's last stripe, and the bulk's rail the whole row under the tap. A column is
    contacted on the half of the diffusion towards its rail, or with contacts="one" by the one contact nearest its
    rail."""
    islands = [list(island) for island in islands if island]
    _check(kind, islands, width)
    sides = _assign_sides(islands, bulk, sides)
    given = order
    shapes = Shapes()
    columns, gates, spans = _place(islands, sides)
    x0, x1 = spans[0][0], spans[-1][1]

    # rails, one slot per net and side, the tap's outermost below
    order = {side: [] for side in SIDES}
    for _, net in columns:
        if net != bulk and net not in order[sides[net]]:
            order[sides[net]].append(net)
    for _, finger in gates:
        if finger.gate != bulk and finger.gate not in order[sides[finger.gate]]:
            order[sides[finger.gate]].append(finger.gate)
    for side in SIDES:
        spread = []
        for net in order[side]:
            spread.append(net)
            if net in spaced:
                spread.append(None)
        order[side] = spread
        asked = (given or {}).get(side)
        if asked is not None:
            unknown = [net for net in asked if net is not None and net not in order[side]]
            if unknown:
                raise LayoutError(f"{name}: rails {', '.join(unknown)} are asked for on the {side} but no column "
                                  f"or gate of the row is railed there")
            order[side] = list(asked) + [net for net in order[side] if net is not None and net not in asked]
    padded = {side: any(sides[finger.gate] == side for _, finger in gates) for side in SIDES}
    centre_of_slot = [RAIL_START + RAIL_WIDTH // 2 + slot * RAIL_PITCH for slot in range(64)]
    least_tap = _tap_distance(kind, padded["bottom"])
    tap_slot = max(len(order["bottom"]), next(slot for slot, centre in enumerate(centre_of_slot)
                                                if centre >= least_tap))
    distance = {}
    for side in SIDES:
        for slot, net in enumerate(order[side]):
            if net is not None:
                distance[net] = centre_of_slot[slot]
    distance[bulk] = centre_of_slot[tap_slot]

    rail_x0, rail_x1 = x0 - RAIL_OVERHANG, x1 + RAIL_OVERHANG
    rails = {}
    for net, reach in distance.items():
        centre = _outward(sides[net], width, reach)
        rails[net] = (centre - RAIL_WIDTH // 2, centre + RAIL_WIDTH // 2)
    ends = {bulk: rail_x1}

    def stripe(x_left, net, y_from):
        """A li1 stripe from y_from to the net's rail, with its mcon there unless the rail is the tap's."""
        side = sides[net]
        centre = _outward(side, width, distance[net])
        far = centre + CONTACT // 2 if side == "top" else centre - CONTACT // 2
        shapes.add("li", x_left, y_from, x_left + CONTACT, far)
        ends[net] = max(ends.get(net, rail_x0), x_left + CONTACT + RAIL_OVERHANG)
        if net != bulk:
            shapes.add("mcon", x_left, centre - CONTACT // 2, x_left + CONTACT, centre + CONTACT // 2)

    # diffusion and source/drain columns
    # contacts only towards the column's own rail, so that the li1 of a source and a drain, and of a drain and
    # the gates beside it, run side by side for part of the finger width only
    count = (width - 2 * RULE["licon.5c"] + RULE["licon.2"]) // (2 * CONTACT)
    first = snap_down((width - (2 * count - 1) * CONTACT) // 2)
    starts = [first + index * 2 * CONTACT for index in range(count)]
    if contacts == "one":
        near = {"top": starts[-1:], "bottom": starts[:1]}
    elif contacts == "half":
        near = {"top": [y for y in starts if 2 * y + CONTACT >= width] or starts,
                "bottom": [y for y in starts if 2 * y + CONTACT <= width] or starts}
    else:
        raise LayoutError(f"{name}: contacts must be half or one, not {contacts!r}")
    for left, right in spans:
        shapes.add("diff", left, 0, right, width)
    for centre, net in columns:
        used = near[sides[net]]
        for y in used:
            shapes.add("licon", centre - CONTACT // 2, y, centre + CONTACT // 2, y + CONTACT)
        reach = min(used) - RULE["li.5"] if sides[net] == "top" else max(used) + CONTACT + RULE["li.5"]
        stripe(centre - CONTACT // 2, net, reach)

    # gates, each with its own poly contact
    for gate, finger in gates:
        side = sides[finger.gate]
        poly_y0, poly_y1 = _span(side, width, -width - RULE["poly.8"], PAD_OUTER)
        shapes.add("poly", gate, poly_y0, gate + finger.length, poly_y1)
        widen = snap_up(-(-(PAD_WIDTH - finger.length) // 2)) if finger.length < PAD_WIDTH else 0
        pad_left, pad_right = gate - widen, gate + finger.length + widen
        if widen:
            pad_y0, pad_y1 = _span(side, width, PAD_INNER, PAD_OUTER)
            shapes.add("poly", pad_left, pad_y0, pad_right, pad_y1)
        contact_left = pad_left + snap_down((pad_right - pad_left - CONTACT) // 2)
        contact_y0, contact_y1 = _span(side, width, PAD_CONTACT, PAD_CONTACT + CONTACT)
        shapes.add("licon", contact_left, contact_y0, contact_left + CONTACT, contact_y1)
        stripe(contact_left, finger.gate, _outward(side, width, PAD_CONTACT - RULE["li.5"]))
    for side in SIDES:
        if padded[side]:
            lefts = [gate for gate, finger in gates if sides[finger.gate] == side]
            rights = [gate + finger.length for gate, finger in gates if sides[finger.gate] == side]
            y0, y1 = _span(side, width, NPC_INNER, NPC_OUTER)
            shapes.add("npc", min(lefts) - PAD_WIDTH, y0, max(rights) + PAD_WIDTH, y1)

    # tap under the bulk rail
    tap_centre = _outward("bottom", width, distance[bulk])
    shapes.add("tap", x0, tap_centre - TAP_HALF, x1, tap_centre + TAP_HALF)
    shapes.add("li", x0, tap_centre - CONTACT // 2, x1, tap_centre + CONTACT // 2)
    x = x0 + RULE["licon.7"]
    tapped = 0
    while x + CONTACT + RULE["licon.7"] <= x1:
        shapes.add("licon", x, tap_centre - CONTACT // 2, x + CONTACT, tap_centre + CONTACT // 2)
        via = x + TAP_CONTACT_PITCH // 2
        if via + CONTACT <= x1:
            shapes.add("mcon", via, tap_centre - CONTACT // 2, via + CONTACT, tap_centre + CONTACT // 2)
            tapped += 1
        x += TAP_CONTACT_PITCH
    if not tapped:
        raise LayoutError(f"{name}: the tap is too short for a contact")

    # implants, threshold and well
    device_implant, tap_implant = IMPLANT[kind]
    enclosure = RULE["nsd.5a"]
    shapes.add(device_implant, x0 - enclosure, -enclosure, x1 + enclosure, width + enclosure)
    shapes.add(tap_implant, x0 - RULE["nsd.5b"], tap_centre - TAP_HALF - RULE["nsd.5b"],
               x1 + RULE["nsd.5b"], tap_centre + TAP_HALF + RULE["nsd.5b"])
    lvtn = RULE["lvtn.4b"]
    shapes.add("lvtn", x0 - lvtn, -lvtn, x1 + lvtn, width + lvtn)
    box = None
    if kind == "pfet":
        around = lvtn + RULE["lvtn.10"]
        box = (min(x0 - around, x0 - RULE["difftap.10"]),
               tap_centre - TAP_HALF - RULE["difftap.10"],
               max(x1 + around, x1 + RULE["difftap.10"]),
               width + around)
        shapes.add("nwell", *box)

    for net, (y0, y1) in rails.items():
        shapes.add("met1", rail_x0, y0, ends[net], y1)
    rails = {net: (y0, y1, ends[net]) for net, (y0, y1) in rails.items()}

    well = None
    if flip:
        shapes = shapes.mirrored(width)
        rails = {net: (width - y1, width - y0, end) for net, (y0, y1, end) in rails.items()}
        if box is not None:
            box = (box[0], width - box[3], box[2], width - box[1])
    if box is not None:
        well = (bulk, box)

    counted = {}
    for _, finger in gates:
        if not finger.dummy:
            counted[finger.device] = counted.get(finger.device, 0) + 1
    centres = [(gate + finger.length // 2, width // 2, finger.device) for gate, finger in gates if not finger.dummy]
    return Row(name, kind, shapes, rails, (rail_x0, rail_x1), sides, bulk, well, counted,
               sum(finger.dummy for _, finger in gates), centres)
