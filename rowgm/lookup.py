"""Questions a sizing asks of a gm/ID table. Values are a finger's, at the table's finger width."""

import math

import numpy as np

from . import tables
from .tables import TableError

# grid values are rounded sums of 20 mV steps
SLACK = 1e-9


def pchip_slopes(x, y):
    """Fritsch-Carlson slopes of a monotone cubic through (x, y) along the last axis of y."""
    h = np.diff(x)
    delta = np.diff(y, axis=-1) / h
    slopes = np.zeros_like(y)
    if x.size == 2:
        slopes[..., 0] = slopes[..., 1] = delta[..., 0]
        return slopes
    w1 = 2 * h[1:] + h[:-1]
    w2 = h[1:] + 2 * h[:-1]
    same = delta[..., :-1] * delta[..., 1:] > 0
    with np.errstate(divide="ignore", invalid="ignore"):
        harmonic = (w1 + w2) / (w1 / delta[..., :-1] + w2 / delta[..., 1:])
    slopes[..., 1:-1] = np.where(same, harmonic, 0.0)

    # ends by the three-point formula, kept monotone
    for end, (d0, d1, h0, h1) in ((0, (delta[..., 0], delta[..., 1], h[0], h[1])),
                                  (-1, (delta[..., -1], delta[..., -2], h[-1], h[-2]))):
        slope = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1)
        slope = np.where(np.sign(slope) != np.sign(d0), 0.0, slope)
        slope = np.where((np.sign(d0) != np.sign(d1)) & (np.abs(slope) > np.abs(3 * d0)), 3 * d0, slope)
        slopes[..., end] = slope
    return slopes


def pchip(x, y, at):
    """The monotone cubic through (x, y) along y's last axis, at one point of x's range."""
    k = int(np.clip(np.searchsorted(x, at) - 1, 0, x.size - 2))
    slopes = pchip_slopes(x, y)
    h = x[k + 1] - x[k]
    t = (at - x[k]) / h
    h00, h10, h01, h11 = 2 * t**3 - 3 * t**2 + 1, t**3 - 2 * t**2 + t, -2 * t**3 + 3 * t**2, t**3 - t**2
    return (h00 * y[..., k] + h10 * h * slopes[..., k] + h01 * y[..., k + 1] + h11 * h * slopes[..., k + 1])


def _inside(axis, at, name, unit):
    if not (isinstance(at, (int, float)) and math.isfinite(at)):
        raise TableError(f"{name} {at!r} is not a number")
    if at < axis[0] - SLACK or at > axis[-1] + SLACK:
        raise TableError(f"{name} {at:g} {unit} is outside the table's {axis[0]:g} to {axis[-1]:g} {unit}")


class Device:
    """One transistor's table at one corner."""

    def __init__(self, path, kit=None, device=None, corner=None, finger_width=None):
        self.path = path
        self.header, self.arrays = tables.read(path, kit, device, corner, finger_width)
        self.lengths = self.arrays["L"]
        self.gates = self.arrays["VGS"]
        self.drains = self.arrays["VDS"]
        self.bodies = self.arrays["VSB"]
        self.finger_width = self.header["finger_width"]

    def length_index(self, length):
        """The kit bins its models on length, with a new parameter set starting at most of the table's lengths, so
        lookups are made only at those lengths and never between them."""
        _inside(self.lengths, length, "L", "um")
        k = int(np.argmin(np.abs(self.lengths - length)))
        if abs(self.lengths[k] - length) > SLACK:
            raise TableError(f"L {length:g} um is not one of the table's lengths "
                             f"({', '.join(f'{value:g}' for value in self.lengths)} um)")
        return k

    def _body(self, values, vsb):
        """A polynomial through every body voltage, of the logarithm where the quantity is positive, since a
        linear step between them missed ID by up to 12 % in moderate inversion."""
        _inside(self.bodies, vsb, "VSB", "V")

        # a cubic through all four points, because a quadratic through the nearest three jumps where the three
        # change (by up to 3.8 % in gds at 0.3 V) and missed direct operating points by more
        weights = [np.prod([(vsb - self.bodies[m]) / (self.bodies[k] - self.bodies[m])
                            for m in range(self.bodies.size) if m != k]) for k in range(self.bodies.size)]
        if np.all(values > 0):
            return np.exp(sum(weight * np.log(values[k]) for k, weight in enumerate(weights)))
        return sum(weight * values[k] for k, weight in enumerate(weights))

    def curves(self, length, vds, vsb=0.0, quantities=tables.SWEPT):
        """Each quantity against the VGS grid at one of the table's lengths. VDS is a monotone cubic too, since a
        linear step missed gds by 2 % at the edge of saturation."""
        k = self.length_index(length)
        _inside(self.drains, vds, "VDS", "V")
        return {quantity: self._body(pchip(self.drains, self.arrays[quantity][k], vds), vsb)
                for quantity in quantities}

    def at(self, quantity, length, vgs, vds, vsb=0.0):
        """One quantity at a bias, monotone cubic in VGS."""
        _inside(self.gates, vgs, "VGS", "V")
        curve = self.curves(length, vds, vsb, (quantity,))[quantity]
        return float(pchip(self.gates, curve, vgs))

    def noise(self, quantity, length, vgs, vsb=0.0):
        """STH or SFL at the table's noise VDS."""
        if quantity not in tables.NOISE:
            raise TableError(f"{quantity} is not a noise density of the table ({', '.join(tables.NOISE)})")
        _inside(self.gates, vgs, "VGS", "V")
        curve = self._body(self.arrays[quantity][self.length_index(length)], vsb)
        return float(pchip(self.gates, curve, vgs))

    def bias(self, gm_id, length, vds, vsb=0.0):
        """VGS and every quantity where gm/ID has the asked value, on the side of the curve above its peak. The peak
        is taken where the steady fall that ends at the top of the VGS axis begins, and not at the largest gm/ID,
        because below 0 V in deep weak inversion gm/ID is flat and its values wiggle by up to 6e-8 of their size at
        ss_cold."""
        if not (isinstance(gm_id, (int, float)) and math.isfinite(gm_id)) or gm_id <= 0:
            raise TableError(f"gm/ID {gm_id!r} must be a number above zero")
        curves = self.curves(length, vds, vsb)
        current = curves["ID"]
        with np.errstate(divide="ignore", invalid="ignore"):
            ratio = curves["GM"] / current
        peak = ratio.size - 1
        while peak > 0 and current[peak - 1] > 0 and ratio[peak - 1] > ratio[peak]:
            peak -= 1
        falling = ratio[peak:]
        if falling.size < 2 or current[-1] <= 0:
            raise TableError(f"{self.path}: gm/ID does not fall at the top of the VGS axis at L {length:g} um, "
                             f"VDS {vds:g} V, VSB {vsb:g} V")
        high, low = falling[0], falling[-1]
        if gm_id > high + SLACK or gm_id < low - SLACK:
            raise TableError(f"gm/ID {gm_id:g} 1/V is outside the table's {low:.3g} to {high:.3g} 1/V at "
                             f"L {length:g} um, VDS {vds:g} V, VSB {vsb:g} V")

        # monotone cubic of VGS against gm/ID, which rises once reversed
        gates = self.gates[peak:]
        vgs = float(pchip(falling[::-1], gates[::-1], gm_id))
        found = {quantity: float(pchip(self.gates, curve, vgs)) for quantity, curve in curves.items()}
        found["VGS"] = vgs
        return found

    def vgs(self, gm_id, length, vds, vsb=0.0):
        return self.bias(gm_id, length, vds, vsb)["VGS"]

    def current_density(self, gm_id, length, vds, vsb=0.0):
        """ID/W in A/um."""
        return self.bias(gm_id, length, vds, vsb)["ID"] / self.finger_width

    def fingers(self, current, gm_id, length, vds, vsb=0.0):
        """Whole fingers that carry a current at a gm/ID, the nearest count and at least one."""
        if not (isinstance(current, (int, float)) and math.isfinite(current)) or current <= 0:
            raise TableError(f"current {current!r} must be a number above zero")
        return max(1, round(current / self.bias(gm_id, length, vds, vsb)["ID"]))

    def gm_gds(self, gm_id, length, vds, vsb=0.0):
        found = self.bias(gm_id, length, vds, vsb)
        return found["GM"] / found["GDS"]

    def transit_frequency(self, gm_id, length, vds, vsb=0.0):
        """fT = gm / (2 pi CGG) in Hz."""
        found = self.bias(gm_id, length, vds, vsb)
        return found["GM"] / (2 * math.pi * found["CGG"])

    def vdsat(self, gm_id, length, vds, vsb=0.0):
        return self.bias(gm_id, length, vds, vsb)["VDSAT"]

    def on_resistance(self, vgs, length, vds=tables.STEP, vsb=0.0):
        """A finger's VDS/ID in the triode region, for a switch."""
        if vds <= 0:
            raise TableError(f"VDS {vds:g} V must be above zero for an on-resistance")
        current = self.at("ID", length, vgs, vds, vsb)
        if current <= 0:
            raise TableError(f"ID is not positive at VGS {vgs:g} V, L {length:g} um, VDS {vds:g} V")
        return vds / current

