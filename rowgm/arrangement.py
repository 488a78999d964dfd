"""The matching arrangement of the drawn layout: each matched pair's centroids and the offset that a linear
threshold gradient gives from the drawn finger positions."""

import math
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from . import circuit, convert, kit as kits
from .layout import ota as layout

# 1 mV per 100 um, along x and along y in turn
GRADIENT_MV_PER_UM = 0.01
# positions are on the 5 nm grid, so a point-symmetric block reads exactly zero
TOLERANCE_NM = 1
CORNER = "tt"
FOLDER = "arrangement"
NAMES = {("m1", "m2"): "input pair", ("m3a", "m3b"): "sinks", ("m5a", "m5b"): "mirror"}


class ArrangementError(ValueError):
    """An arrangement that can't be judged. The message names the device or file."""


@dataclass(frozen=True)
class Centroid:
    fingers: int
    x: Fraction  # nm
    y: Fraction

    @property
    def x_um(self):
        return float(self.x) / 1000

    @property
    def y_um(self):
        return float(self.y) / 1000


@dataclass(frozen=True)
class Row:
    name: str
    first: str
    second: str
    one: Centroid  # of first
    other: Centroid
    gain: float  # gm over the input pair's

    @property
    def first_fingers(self):
        return self.one.fingers

    @property
    def second_fingers(self):
        return self.other.fingers

    @property
    def dx(self):
        """nm, first less second."""
        return self.one.x - self.other.x

    @property
    def dy(self):
        return self.one.y - self.other.y

    @property
    def equal(self):
        return self.first_fingers == self.second_fingers

    @property
    def centred(self):
        return abs(self.dx) <= TOLERANCE_NM and abs(self.dy) <= TOLERANCE_NM

    @property
    def holds(self):
        return self.equal and self.centred

    @property
    def verdict(self):
        if not self.equal:
            return "unequal fingers"
        return "holds" if self.centred else "apart"

    def offset(self, axis):
        """The threshold of the first device less the second's, in mV, under the gradient along axis."""
        difference = self.dx if axis == "x" else self.dy
        return GRADIENT_MV_PER_UM * float(difference) / 1000

    def referred(self, axis):
        """The offset at the input. It keeps the sign of the devices' difference, since the amplifier's polarity
        is not applied, so offsets of two pairs are compared by size."""
        return self.offset(axis) * self.gain


def centroids(placed, names):
    """Each named device's finger count and the mean of its gate centres. Every finger carries the device's
    current equally, so the mean is also where its threshold is read."""
    found = {}
    for name in names:
        fingers = [finger for finger in placed if finger.device == name]
        if not fingers:
            raise ArrangementError(f"{name}: no finger is placed")
        for finger in fingers:
            for value in (finger.x, finger.y):
                if not isinstance(value, int) or isinstance(value, bool):
                    raise ArrangementError(f"{name}: a finger at ({finger.x!r}, {finger.y!r}) is not on whole nm")
        count = len(fingers)
        found[name] = Centroid(count, Fraction(sum(finger.x for finger in fingers), count),
                               Fraction(sum(finger.y for finger in fingers), count))
    return found


def referral(gm, pairs=circuit.MATCHED):
    """Each pair's gain to the input, by its first device's gm over the input pair's first device's."""
    for name in dict.fromkeys(first for first, _ in pairs):
        value = gm.get(name)
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ArrangementError(f"{name}: gm {value!r} at {CORNER} is not a number above zero")
    reference = gm[pairs[0][0]]
    return {first: gm[first] / reference for first, _ in pairs}


def judge(placed, gains, pairs=circuit.MATCHED, fingers=None):
    """One row a pair. gains holds each pair's gain to the input by its first device; fingers, where given, the
    design point's count of every device, which the placement must hold."""
    names = [name for pair in pairs for name in pair]
    if fingers is not None:
        if missing := [name for name in names if name not in fingers]:
            raise ArrangementError(f"{missing[0]}: not a transistor of the design point")
    found = centroids(placed, names)
    if fingers is not None:
        for name in names:
            if found[name].fingers != fingers[name]:
                raise ArrangementError(f"{name}: {found[name].fingers} fingers placed, where the design point has "
                                       f"{fingers[name]}")

    rows = []
    for first, second in pairs:
        gain = gains.get(first)
        if not (isinstance(gain, (int, float)) and math.isfinite(gain) and gain > 0):
            raise ArrangementError(f"{first}: gain to the input {gain!r} is not a number above zero")
        rows.append(Row(NAMES.get((first, second), first), first, second, found[first], found[second],
                        float(gain)))
    return rows


def largest(rows):
    """(row, axis, mV) of the largest offset at the input, of either gradient."""
    found = None
    for row in rows:
        for axis in ("x", "y"):
            if found is None or abs(row.referred(axis)) > abs(found[2]):
                found = (row, axis, row.referred(axis))
    return found


def _figure(value, width, digits):
    # rounded first, so that a rounding of zero reads +0 and not -0
    return f"{round(float(value), digits) + 0.0:+{width}.{digits}f}"


def table(rows):
    lines = [f"{'pair':10} {'devices':9} {'fingers':>9} {'dx nm':>8} {'dy nm':>8} {'x mV':>10} {'y mV':>10} "
             f"{'gain':>6} {'x in mV':>10} {'y in mV':>10}  verdict"]
    for row in rows:
        lines.append(f"{row.name:10} {row.first + ' ' + row.second:9} "
                     f"{f'{row.first_fingers}/{row.second_fingers}':>9} {_figure(row.dx, 8, 2)} "
                     f"{_figure(row.dy, 8, 2)} {_figure(row.offset('x'), 10, 6)} {_figure(row.offset('y'), 10, 6)} "
                     f"{row.gain:6.3f} {_figure(row.referred('x'), 10, 6)} {_figure(row.referred('y'), 10, 6)}  "
                     f"{row.verdict}")
    return "\n".join(lines)


def operating_gm(point, request, folder):
    """Every transistor's gm at the tt operating point of the point's schematic."""
    corner = next((corner for corner in kits.corners(request.limits) if corner.name == CORNER), None)
    if corner is None:
        raise ArrangementError(f"{request.limits}: no corner {CORNER}")
    if point.kit != request.kit:
        raise ArrangementError(f"{point.source}: kit {point.kit} is not the request's {request.kit}")
    try:
        fingers = convert.operating_point(point, request.kit, corner, folder)
    except (convert.ConvertError, kits.KitError) as error:
        raise ArrangementError(f"{folder}: the operating point at {CORNER} can't be read ({error})") from None
    return {name: point.transistors[name].fingers * finger.gm for name, finger in fingers.items()}


def check(point, request, build="build", pairs=circuit.MATCHED):
    names = [name for pair in pairs for name in pair]
    if missing := [name for name in names if name not in point.transistors]:
        raise ArrangementError(f"{point.source}: no device {missing[0]}, which is matched")
    placed = layout.placed(point)
    gm = operating_gm(point, request, Path(build) / FOLDER)
    fingers = {name: transistor.fingers for name, transistor in point.transistors.items()}
    return judge(placed, referral(gm, pairs), pairs, fingers)
