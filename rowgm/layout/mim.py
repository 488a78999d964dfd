"""sky130_fd_pr__cap_mim_m3_1 with both plates brought down to met1 at the block's left edge.

The top plate's met3 landing pad keeps capm.11 from the capm, because Magic treats it as unrelated metal3.
"""

import math
from numbers import Real

from .rules import GRID, RULE, snap_down
from .shapes import Block, LayoutError, Shapes

LEAST_SIDE = 2000

VIA1 = RULE["via.1a"]
VIA2 = RULE["via2.1a"]
VIA3 = RULE["via3.1"]
VIA3_PITCH = VIA3 + RULE["via3.2"]

# the two-adjacent-side enclosures are kept on all four sides
VIA1_MARGIN = max(RULE["via.5a"], RULE["m2.5"])
VIA2_MARGIN = max(RULE["via2.5"], RULE["m3.4"])
VIA3_MARGIN = max(RULE["via3.5"], RULE["m4.3"])

BAR = max(VIA1 + 2 * VIA1_MARGIN, VIA2 + 2 * VIA2_MARGIN, VIA3 + 2 * VIA3_MARGIN)
PORT_WIDTH = VIA1 + 2 * VIA1_MARGIN

# cuts side by side along the bar, not stacked
VIA2_X0 = VIA1_MARGIN + VIA1 + RULE["via2.2"]
VIA3_X0 = VIA2_X0 + VIA2 + RULE["via3.2"]
STACK_RIGHT = VIA2_X0 + VIA2 + VIA2_MARGIN

# capm after the c1 tab's via2, and above the c0 pad by the spacing Magic keeps to unrelated metal3
CAPM_X0 = max(STACK_RIGHT + RULE["capm.3"], VIA2_X0 + VIA2 + RULE["capm.8"])
CAPM_Y0 = BAR + RULE["capm.11"]


def _check(name, width, length):
    for side, value in (("width", width), ("length", length)):
        if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
            raise LayoutError(f"{name}: capm {side} {value!r} is not a size in nm")
        if value != int(value) or int(value) % GRID:
            raise LayoutError(f"{name}: capm {side} {value} nm is off the {GRID} nm grid")
        if value < LEAST_SIDE:
            raise LayoutError(f"{name}: capm {side} {value} nm is under {LEAST_SIDE} nm")


def _stack(shapes, y0):
    """The met1 port, via1, met2 bar and via2 of a bar that starts at y0. Returns the port box."""
    via1_y0 = y0 + (BAR - VIA1) // 2
    via2_y0 = y0 + (BAR - VIA2) // 2
    port = shapes.add("met1", 0, y0, PORT_WIDTH, y0 + BAR)
    shapes.add("via", VIA1_MARGIN, via1_y0, VIA1_MARGIN + VIA1, via1_y0 + VIA1)
    shapes.add("met2", 0, y0, STACK_RIGHT, y0 + BAR)
    shapes.add("via2", VIA2_X0, via2_y0, VIA2_X0 + VIA2, via2_y0 + VIA2)
    return port


def _via3_starts(start, span):
    """Left or bottom edges of the via3 cuts that fit in a capm side, centred in it."""
    inner = span - 2 * RULE["capm.4"]
    count = (inner + RULE["via3.2"]) // VIA3_PITCH
    used = count * VIA3_PITCH - RULE["via3.2"]
    first = start + RULE["capm.4"] + snap_down((inner - used) // 2)
    return [first + index * VIA3_PITCH for index in range(count)]


def mim(name, width_nm, length_nm):
    """One MIM capacitor with a capm of width_nm (x) by length_nm (y). Port c0 is the top plate, c1 the bottom."""
    _check(name, width_nm, length_nm)
    width, length = int(width_nm), int(length_nm)
    shapes = Shapes()
    enclosure = RULE["capm.3"]
    capm = (CAPM_X0, CAPM_Y0, CAPM_X0 + width, CAPM_Y0 + length)

    # plates
    # the top plate is contacted by one row of via3 along its lower edge, under a met4 strip, because Magic
    # counts met4 over the bottom plate as wiring even where the capm lies between them (52.5 fF more from cz to
    # OUT with met4 over the whole 25 um square)
    shapes.add("capm", *capm)
    plate = shapes.add("met3", capm[0] - enclosure, capm[1] - enclosure, capm[2] + enclosure, capm[3] + enclosure)
    row_y = capm[1] + RULE["capm.4"]
    shapes.add("met4", capm[0], capm[1], capm[2], row_y + VIA3 + VIA3_MARGIN)
    for x in _via3_starts(capm[0], width):
        shapes.add("via3", x, row_y, x + VIA3, row_y + VIA3)

    # bottom plate to c1, by a tab level with the plate's lower edge
    c1 = _stack(shapes, plate[1])
    shapes.add("met3", VIA2_X0 - VIA2_MARGIN, plate[1], plate[0], plate[1] + BAR)

    # top plate to c0, by a met4 strip down to a met3 pad below
    c0 = _stack(shapes, 0)
    via3_y0 = (BAR - VIA3) // 2
    pad_right = VIA3_X0 + VIA3 + VIA3_MARGIN
    shapes.add("met3", VIA2_X0 - VIA2_MARGIN, 0, pad_right, BAR)
    shapes.add("via3", VIA3_X0, via3_y0, VIA3_X0 + VIA3, via3_y0 + VIA3)
    strip_x1 = max(pad_right, capm[0] + RULE["m4.1"])
    shapes.add("met4", VIA3_X0 - VIA3_MARGIN, via3_y0 - VIA3_MARGIN, strip_x1, capm[1] + RULE["m4.1"])
    return Block(name, shapes, {"c0": c0, "c1": c1})
