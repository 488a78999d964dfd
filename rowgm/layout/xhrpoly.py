from .rules import GRID, RULE, snap_down, snap_up
from .shapes import Block, LayoutError, Shapes

# kit widths and the exact licon slot count of each head (rpm.1g to rpm.1k)
SLOTS = {350: 1, 690: 1, 1410: 2, 2850: 4, 5730: 8}
# Magic reads the body 80 nm short at each end and wants 350 nm of it (P+ poly.1a), so the kit
# generator's own least length of 500 nm fails Magic's rules
LEAST_LENGTH = 350 + 2 * 80

SLOT_WIDTH = RULE["licon.1b"]
SLOT_LENGTH = RULE["licon.1c"]
SLOT_SPACE = RULE["licon.2c"]
SLOT_ENCLOSURE = RULE["licon.8a"]
HEAD = SLOT_LENGTH + 2 * SLOT_ENCLOSURE

MCON = RULE["ct.1"]
MCON_PITCH = MCON + RULE["ct.2"]
MCON_MARGIN = RULE["m1.5"]


def _slots(width):
    """Left edges of a head's slots, centred across the body."""
    count = SLOTS[width]
    span = count * SLOT_WIDTH + (count - 1) * SLOT_SPACE
    if span + 2 * SLOT_ENCLOSURE > width:
        raise LayoutError(f"{count} licon slots don't fit a {width} nm head")
    first = snap_down((width - span) // 2)
    return [first + index * (SLOT_WIDTH + SLOT_SPACE) for index in range(count)]


def _spread(start, end):
    """Lower edges of as many mcons as fit between start and end, centred."""
    count = (end - start - 2 * MCON_MARGIN + RULE["ct.2"]) // MCON_PITCH
    if count < 1:
        raise LayoutError(f"no mcon fits in {end - start} nm")
    span = count * MCON + (count - 1) * RULE["ct.2"]
    first = start + snap_down((end - start - span) // 2)
    return [first + index * MCON_PITCH for index in range(count)]


def xhrpoly(name, width_nm, length_nm):
    """Draw the resistor with its body from y = 0 to length_nm and x = 0 to width_nm.

    POLYRES covers the body only, so Magic reads the body as uhrpoly shortened by 80 nm at each end and extracts
    l = that + 0.16 um, which is the drawn length again.
    """
    if width_nm not in SLOTS:
        kit = ", ".join(str(width) for width in SLOTS)
        raise LayoutError(f"{name}: width {width_nm} nm is not a res_xhigh_po width ({kit} nm)")
    try:
        length = int(length_nm)
    except (TypeError, ValueError):
        raise LayoutError(f"{name}: length {length_nm!r} is not a number of nm") from None
    if length != length_nm or length % GRID or length < LEAST_LENGTH:
        raise LayoutError(f"{name}: length {length_nm} nm is off the {GRID} nm grid or under {LEAST_LENGTH} nm")
    width = int(width_nm)
    shapes = Shapes()

    # body and heads
    shapes.add("poly", 0, -HEAD, width, length + HEAD)
    shapes.add("polyres", 0, 0, width, length)
    # urpm widened to rpm.1a on narrow bodies, and its left edge is the block's
    side = max(RULE["rpm.3"], snap_up(-(-(RULE["rpm.1a"] - width) // 2)))
    left = -side
    shapes.add("urpm", left, -HEAD - RULE["rpm.3"], width + side, length + HEAD + RULE["rpm.3"])
    shapes.add("psdm", -RULE["rpm.4"], -HEAD - RULE["rpm.4"], width + RULE["rpm.4"], length + HEAD + RULE["rpm.4"])
    shapes.add("npc", -RULE["rpm.5"], -HEAD - RULE["rpm.5"], width + RULE["rpm.5"], length + HEAD + RULE["rpm.5"])

    # contacts and ports
    ports = {}
    columns = _slots(width)
    for port, bottom in (("r0", -HEAD), ("r1", length)):
        top = bottom + HEAD
        for x in columns:
            shapes.add("licon", x, bottom + SLOT_ENCLOSURE, x + SLOT_WIDTH, top - SLOT_ENCLOSURE)
        shapes.add("li", 0, bottom, width, top)
        for x in _spread(0, width):
            for y in _spread(bottom, top):
                shapes.add("mcon", x, y, x + MCON, y + MCON)
        ports[port] = shapes.add("met1", left, bottom, width, top)

    return Block(name, shapes, ports)
