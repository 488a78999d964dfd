"""The amplifier's large- and small-signal model at one corner, from the transistor tables and the passives table:
the bias that the mirrors set, the open-loop response of the full model, the slew bench's figure and the offset
sigma."""

import bisect
import math
from dataclasses import dataclass
from functools import lru_cache

import numpy as np

from . import lookup, tables
from .tables import TableError
from .wiring import WiringError

# fixed counts for the bias solution and the crossing search
BIAS_PASSES = 25
CROSSING_PASSES = 60
# the bench feeds IBIAS from a pfet mirror of w = 2, l = 1, taken here as two table fingers
FEED_FINGERS = 2
FEED_LENGTH = 1.0
FEED_IN = 0.5


class ModelError(TableError):
    """A point that the model cannot evaluate. The message names the device or node."""


def hermite(x, y, slopes, at):
    """A cubic through (x, y) with given slopes, at one point of x's range; plain lists, for speed."""
    k = min(max(bisect.bisect_left(x, at) - 1, 0), len(x) - 2)
    h = x[k + 1] - x[k]
    t = (at - x[k]) / h
    return ((2 * t**3 - 3 * t**2 + 1) * y[k] + (t**3 - 2 * t**2 + t) * h * slopes[k]
            + (-2 * t**3 + 3 * t**2) * y[k + 1] + (t**3 - t**2) * h * slopes[k + 1])


class Devices:
    """One corner's nfet and pfet tables, with each curve along VGS and its monotone slopes kept per quantity,
    length, VDS and VSB (to 1 mV), because the bias solution asks for the same curves many times."""

    def __init__(self, nfet, pfet, wider=None):
        """wider: the corner's Devices at the request's other finger widths, by width in um."""
        self.tables = {"nfet": nfet, "pfet": pfet}
        self.width = nfet.finger_width
        self.others = dict(wider or {})
        self._gates = {kind: table.gates.tolist() for kind, table in self.tables.items()}
        self._curves = lru_cache(maxsize=200_000)(self._curve)
        self._slopes = {}

    def _drain_slopes(self, kind, quantity, index):
        table = self.tables[kind]
        return lookup.pchip_slopes(table.drains, table.arrays[quantity][index])

    def _along_gates(self, kind, quantity, length, vds, vsb):
        """The lookup's curve along VGS (a monotone cubic in VDS, then the body's polynomial), with the VDS slopes
        of each length kept, since they are the costly part."""
        table = self.tables[kind]
        index = table.length_index(length)
        key = (kind, quantity, index)
        if key not in self._slopes:
            self._slopes[key] = self._drain_slopes(kind, quantity, index)
        values, slopes, drains = table.arrays[quantity][index], self._slopes[key], table.drains
        k = int(np.clip(np.searchsorted(drains, vds) - 1, 0, drains.size - 2))
        h = drains[k + 1] - drains[k]
        s = (vds - drains[k]) / h
        curve = ((2 * s**3 - 3 * s**2 + 1) * values[..., k] + (s**3 - 2 * s**2 + s) * h * slopes[..., k]
                 + (-2 * s**3 + 3 * s**2) * values[..., k + 1] + (s**3 - s**2) * h * slopes[..., k + 1])
        return table._body(curve, vsb)

    def _curve(self, kind, quantity, length, vds, vsb):
        table = self.tables[kind]
        vds = min(max(vds, float(table.drains[0])), float(table.drains[-1]))
        vsb = min(max(vsb, float(table.bodies[0])), float(table.bodies[-1]))
        if quantity != "inverse":
            curve = self._along_gates(kind, quantity, length, vds, vsb)
            return curve.tolist(), lookup.pchip_slopes(table.gates, curve).tolist()
        current = self._along_gates(kind, "ID", length, vds, vsb)
        valid = current > 0
        logs = np.log(current[valid])
        gates = table.gates[valid]
        if logs.size < 2 or np.any(np.diff(logs) <= 0):
            return logs.tolist(), gates.tolist(), None
        return logs.tolist(), gates.tolist(), lookup.pchip_slopes(logs, gates).tolist()

    def of(self, width):
        """The corner's devices at a finger width."""
        if width == self.width:
            return self
        if width not in self.others:
            raise ModelError(f"no tables at {width:g} um fingers (known: "
                             f"{', '.join(f'{known:g}' for known in (self.width, *self.others))} um)")
        return self.others[width]

    def curve(self, kind, quantity, length, vds, vsb=0.0):
        return self._curves(kind, quantity, float(length), round(float(vds), 3), round(float(vsb), 3))

    def gates(self, kind):
        return self.tables[kind].gates

    def at(self, kind, quantity, length, vgs, vds, vsb=0.0):
        """One finger's quantity; VGS outside the grid is held at its end, which the headroom checks catch."""
        gates = self._gates[kind]
        vgs = min(max(vgs, gates[0]), gates[-1])
        curve, slopes = self.curve(kind, quantity, length, vds, vsb)
        return hermite(gates, curve, slopes, vgs)

    def current(self, kind, length, vgs, vds, vsb=0.0):
        return self.at(kind, "ID", length, vgs, vds, vsb)

    def gate_for(self, kind, current, length, vds, vsb=0.0):
        """VGS at which one finger carries a current, by a monotone cubic of VGS against log ID."""
        logs, gates, slopes = self.curve(kind, "inverse", length, vds, vsb)
        if slopes is None:
            raise ModelError(f"{kind} at L {length:g} um: ID does not rise steadily along VGS at VDS {vds:.3f} V")
        if not (current > 0 and math.isfinite(current)):
            raise ModelError(f"{kind} at L {length:g} um: a current of {current!r} A a finger")
        target = math.log(current)
        if target < logs[0] or target > logs[-1]:
            raise ModelError(f"{kind} at L {length:g} um: {current:.3g} A a finger is outside the table's VGS "
                             f"range at VDS {vds:.3f} V")
        return hermite(logs, gates, slopes, target)

    def diode(self, kind, current, length, vsb=0.0):
        """VGS of a diode-connected finger, with VDS = VGS."""
        vgs = 0.5
        for _ in range(BIAS_PASSES):
            vgs = self.gate_for(kind, current, length, vgs, vsb)
        return vgs


@dataclass(frozen=True)
class Corner:
    """What the model needs of a corner beyond its tables: supply, Cc, Rz and the bench's load."""
    name: str
    vdd: float
    cc: float  # F
    rz: float  # ohm
    load: float  # F on OUT in the ac bench, max(2 pF, CL)
    cs: float  # F, the slew bench's
    ci: float
    cp_rest: float  # at INN beside the amplifier's own input
    slew_load: float  # on OUT in the slew bench, the applied load less the network's own term


def crossing_of(short, low, high, missing):
    """The voltage between low and high where short turns false, by bisection in BIAS_PASSES steps; short must
    hold at low and not at high, or the systematic offset has no solution and missing says why."""
    if not (short(low) and not short(high)):
        raise ModelError(f"the systematic offset: {missing}")
    for _ in range(BIAS_PASSES):
        middle = (low + high) / 2
        low, high = (middle, high) if short(middle) else (low, middle)
    return (low + high) / 2


class Bias:
    """The operating point that the mirrors set, with the bench's output at vout and the pair balanced."""

    def __init__(self, devices, point, vdd, vicm, vout, ibias):
        self.devices = devices
        self.point = point
        self.vdd = vdd
        self.vicm = vicm
        self.vout = vout
        self.solve(ibias)

    def size(self, name):
        transistor = self.point.transistors[name]
        return transistor.fingers, transistor.length

    def tables_of(self, name):
        return self.devices.of(self.point.transistors[name].width)

    def copy(self, name, kind, vgs, vds, vsb=0.0):
        fingers, length = self.size(name)
        return fingers * self.tables_of(name).current(kind, length, vgs, vds, vsb)

    def diode(self, name, kind, current, vsb=0.0):
        fingers, length = self.size(name)
        return self.tables_of(name).diode(kind, current / fingers, length, vsb)

    def gate(self, name, kind, current, vds, vsb=0.0):
        """VGS for a current; VDS is held at one grid step or more, because a device with no VDS carries
        nothing at any VGS while the solution is still moving."""
        fingers, length = self.size(name)
        return self.tables_of(name).gate_for(kind, current / fingers, length, max(vds, tables.STEP), vsb)

    def pin(self, vbn, current):
        """The IBIAS pin's voltage, where msw (source at the pin, gate at PD low, bulk at VDD) carries the
        reference into vbn, by bisection."""
        low, high = vbn, self.vdd
        for _ in range(BIAS_PASSES):
            middle = (low + high) / 2
            if self.copy("msw", "pfet", middle, middle - vbn, self.vdd - middle) < current:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def mirror(self, folded, vcp):
        """The mirror's gate (oa) and source (pa) on its input side, by bisection on pa: a higher pa leaves m5a
        less VDS, so that it needs more VSG and oa falls, and gives m6a more VSG, VDS and less body effect. A plain
        update of the two swung between the rails at hot ff, where m6a runs in triode."""
        vdd = self.vdd

        def gate_of(source):
            return vdd - self.gate("m5a", "pfet", folded, vdd - source)

        low, high = vcp, vdd
        for _ in range(BIAS_PASSES):
            middle = (low + high) / 2
            gate = gate_of(middle)
            if middle - vcp < self.gate("m6a", "pfet", folded, max(middle - gate, 0.0), vdd - middle):
                low = middle
            else:
                high = middle
        source = (low + high) / 2
        return gate_of(source), source

    def solve(self, ibias):
        devices, vdd = self.devices, self.vdd
        feed_gate = devices.diode("pfet", ibias / FEED_FINGERS, FEED_LENGTH)
        reference = ibias
        vbn = vbp_gate = 0.5
        tail, fold, mirror_gate, mirror_source, vcn, vcp = vdd / 2, 0.3, vdd / 2, vdd - 0.2, 0.8, 0.4
        for _ in range(BIAS_PASSES):
            vbn = self.diode("mref", "nfet", reference)
            pin = self.pin(vbn, reference)
            reference = FEED_FINGERS * devices.current("pfet", FEED_LENGTH, feed_gate, vdd - pin)

            bias_p = self.copy("mbp", "nfet", vbn, vdd - vbp_gate)
            vbp_gate = self.diode("mbpd", "pfet", bias_p)
            cascode_p = self.copy("mcp", "nfet", vbn, vcp)
            vcp = vdd - self.diode("mcpd", "pfet", cascode_p)
            cascode_n = self.copy("mcn", "pfet", vbp_gate, vdd - vcn)
            vcn = self.diode("mcnd", "nfet", cascode_n)

            tail_current = self.copy("mtail", "pfet", vbp_gate, vdd - tail)
            tail = self.vicm + self.gate("m1", "pfet", tail_current / 2, max(tail - fold, 0.0))
            sink = self.copy("m3a", "nfet", vbn, fold)
            folded = sink - tail_current / 2
            if folded <= 0:
                raise ModelError(f"the sinks carry {sink * 1e6:.2f} uA, under half the tail's "
                                 f"{tail_current * 1e6:.2f} uA, so the folded branches carry nothing")
            fold = vcn - self.gate("m4a", "nfet", folded, max(mirror_gate - fold, 0.0), fold)
            mirror_gate, mirror_source = self.mirror(folded, vcp)

        second = self.copy("m8", "pfet", vbp_gate, vdd - self.vout)
        out_gate = self.gate("m7", "nfet", second, self.vout)

        # the output side's cascode source, where m6b carries the folded current with its drain at ob
        out_source = mirror_source
        for _ in range(BIAS_PASSES):
            out_source = vcp + self.gate("m6b", "pfet", folded, max(out_source - out_gate, 0.0), vdd - out_source)

        self.nodes = {"VDD": vdd, "VSS": 0.0, "PD": 0.0, "pdb": vdd, "INP": self.vicm, "INN": self.vicm,
                      "OUT": self.vout, "vbn": vbn, "IBIAS": pin, "vbp": vdd - vbp_gate, "vcp": vcp, "vcn": vcn,
                      "tail": tail, "fa": fold, "fb": fold, "oa": mirror_gate, "pa": mirror_source,
                      "pb": out_source, "ob": out_gate, "cz": out_gate}
        self.currents = {"reference": reference, "bias_p": bias_p, "cascode_p": cascode_p, "cascode_n": cascode_n,
                         "tail": tail_current, "sink": sink, "folded": folded, "second": second}

    def systematic(self, gm1):
        """The input offset in V that balances the output branch with the pair at rest: the two branches carry
        unequal currents where ob sits at m7's VGS and oa at the mirror's diode voltage, through m5b's, m6b's,
        m4b's and m3b's drain voltages and the pair's own. Positive when OUT stands above INP in a follower."""
        nodes, vdd = self.nodes, self.vdd
        out_gate, mirror_gate, vcp, vcn = nodes["ob"], nodes["oa"], nodes["vcp"], nodes["vcn"]
        vbn, tail, vicm = nodes["vbn"], nodes["tail"], self.vicm

        # the mirror's output, by bisection on pb: m5b carries less and m6b more as pb rises
        def mirror_short(source):
            return (self.copy("m6b", "pfet", source - vcp, source - out_gate, vdd - source)
                    < self.copy("m5b", "pfet", vdd - mirror_gate, vdd - source))

        source = crossing_of(mirror_short, out_gate, vdd, f"no pb between ob ({out_gate:.3f} V) and VDD where m6b "
                                                         f"carries m5b's current")
        up = self.copy("m5b", "pfet", vdd - mirror_gate, vdd - source)

        # the folding node under ob, by bisection on fb: the sink carries more and m4b less as fb rises
        pair_a = self.copy("m2", "pfet", tail - vicm, tail - nodes["fa"], 0.0)
        if not pair_a > 0:
            raise ModelError(f"the systematic offset: m2 carries {pair_a!r} A at the pair's rest")

        def down_at(fold):
            pair_b = self.currents["tail"] / 2 * self.copy("m1", "pfet", tail - vicm, tail - fold, 0.0) / pair_a
            return self.copy("m3b", "nfet", vbn, fold) - pair_b

        def sink_short(fold):
            return down_at(fold) < self.copy("m4b", "nfet", vcn - fold, max(out_gate - fold, 0.0), fold)

        fold = crossing_of(sink_short, 0.0, vcn, f"no fb between VSS and vcn ({vcn:.3f} V) where m4b carries what "
                                                  f"the sink leaves of the pair's current")
        return (down_at(fold) - up) / gm1

    def terminals(self, device):
        """VGS, VDS and VSB as the tables hold them, magnitudes for a pfet."""
        node = self.nodes
        gate, drain, source, bulk = (node[device.gate], node[device.drain], node[device.source], node[device.bulk])
        if device.kind == "nfet":
            return gate - source, drain - source, source - bulk
        return source - gate, source - drain, bulk - source

    def quiescent(self):
        """Current from VDD and into IBIAS, as the op bench counts it."""
        found = self.currents
        return (found["reference"] + found["bias_p"] + found["cascode_p"] + found["cascode_n"] + 2 * found["sink"]
                + found["second"])


SMALL = ("GM", "GMB", "GDS", "CGG", "CGD", "CDD", "CSS", "VDSAT", "ID")
# the nets whose capacitance the response takes, so the wiring table must give each of them
NODES = ("fb", "oa", "ob", "OUT")
FOLDING = ("fa", "fb")


class SmallSignal:
    """Every transistor's small-signal quantities at the bias, times its fingers, and the node capacitances.
    wiring gives each net's wiring in F for every finger terminal on it; without it the nets carry none.
    couplings gives a pair of nets' coupling in F for every finger of one input device."""

    def __init__(self, bias, devices_of_circuit, wiring=None, couplings=None):
        self.bias = bias
        self.wiring = wiring
        self.couplings = couplings or {}
        self.values = {}
        self.margins = {}
        for device in devices_of_circuit:
            if device.kind not in ("nfet", "pfet"):
                continue
            fingers, length = bias.size(device.name)
            vgs, vds, vsb = bias.terminals(device)
            devices = bias.tables_of(device.name)
            found = {quantity: fingers * devices.at(device.kind, quantity, length, vgs, vds, vsb)
                     for quantity in SMALL}
            found["VDSAT"] /= fingers
            self.values[device.name] = found
            self.margins[device.name] = vds - found["VDSAT"]

    def __getitem__(self, name):
        return self.values[name]

    def node(self, net, devices_of_circuit):
        """Gate, drain and source capacitances on a net, summed as the kit model gives them per terminal, and the
        layout's wiring at the net's own capacitance for each finger terminal on it."""
        if self.wiring is None:
            per_terminal = 0.0
        elif net in self.wiring:
            per_terminal = self.wiring[net]
        else:
            raise WiringError(f"{net}: no wiring a finger terminal in the wiring table")
        total = 0.0
        for device in devices_of_circuit:
            if device.name not in self.values:
                continue
            found = self.values[device.name]
            fingers = self.bias.point.transistors[device.name].fingers
            for terminal, quantity in ((device.gate, "CGG"), (device.drain, "CDD"), (device.source, "CSS")):
                if terminal == net:
                    total += found[quantity] + per_terminal * fingers
        return total + self.coupled(net)

    def coupled(self, net):
        """The couplings on a net, the input side at ac ground or driven and the two folding nodes swinging in
        opposite senses, so that a coupling between them counts twice."""
        pair_fingers = self.bias.point.transistors["m1"].fingers
        total = 0.0
        for pair, per_finger in self.couplings.items():
            if net in pair:
                other = pair[1] if pair[0] == net else pair[0]
                total += (2 if other in FOLDING else 1) * per_finger * pair_fingers
        return total


def crossing(magnitude, start):
    """The frequency at which a falling |A(f)| reaches 1, by bisection on a log scale from start."""
    low, high = start / 1e3, start * 1e3
    if magnitude(low) < 1 or magnitude(high) > 1:
        return None
    for _ in range(CROSSING_PASSES):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    return math.sqrt(low * high)


def response(small, corner, devices_of_circuit):
    """DC gain, the |A| = 1 crossing of the full model and its phase margin, with the poles and the zero."""
    m1, m3, m4, m5, m6, m7, m8 = (small[name] for name in ("m1", "m3b", "m4b", "m5b", "m6b", "m7", "m8"))
    cascode_n = m4["GM"] + m4["GMB"]
    cascode_p = m6["GM"] + m6["GMB"]
    share = cascode_n / (cascode_n + m1["GDS"] + m3["GDS"])
    down = (1 + cascode_n / m4["GDS"]) / (m1["GDS"] + m3["GDS"])
    up = (1 + cascode_p / m6["GDS"]) / m5["GDS"]
    first = down * up / (down + up)
    output_gds = sum(small[name]["GDS"] for name in ("m7", "m8", "moffout"))
    if not (m1["GM"] > 0 and m7["GM"] > 0 and share > 0):
        raise ModelError(f"{corner.name}: the input pair or the second stage has no gm at its bias")
    gain = share * m1["GM"] * first * m7["GM"] / output_gds

    c1 = small.node("ob", devices_of_circuit)
    c2 = corner.load + small.node("OUT", devices_of_circuit)
    fold = small.node("fb", devices_of_circuit)
    mirror = small.node("oa", devices_of_circuit)
    cc, rz = corner.cc, corner.rz
    gm7 = m7["GM"]
    poles = {
        "second": gm7 * cc / (2 * math.pi * (c1 * c2 + cc * (c1 + c2))),
        "resistor": 1 / (2 * math.pi * rz * c1),
        "mirror": small["m5a"]["GM"] / (2 * math.pi * mirror),
        "folding": (small["m4a"]["GM"] + small["m4a"]["GMB"]) / (2 * math.pi * fold),
    }
    for key, value in poles.items():
        if not (value > 0 and math.isfinite(value)):
            raise ModelError(f"{corner.name}: the {key} pole is {value!r} Hz, so a device on its node carries no gm")
    if rz == 1 / gm7:
        raise ModelError(f"{corner.name}: Rz equals 1/gm7, which puts the zero at infinity")
    zero = 1 / (2 * math.pi * cc * (rz - 1 / gm7))
    single = share * m1["GM"] / (2 * math.pi * cc)

    def magnitude(frequency):
        value = single / frequency * math.sqrt(1 + (frequency / zero) ** 2)
        for key in ("second", "resistor", "folding"):
            value /= math.sqrt(1 + (frequency / poles[key]) ** 2)
        # the mirror's pole and its zero at twice the pole
        value *= math.sqrt((1 + (frequency / (2 * poles["mirror"])) ** 2) / (1 + (frequency / poles["mirror"]) ** 2))
        return min(value, gain)

    unity = crossing(magnitude, single)
    if unity is None:
        return {"gain_db": 20 * math.log10(gain), "ugf_mhz": 0.0, "pm_deg": 0.0, **_named(poles, zero, c1, c2)}
    phase = (90 - _degrees(unity / poles["second"]) + math.copysign(_degrees(unity / abs(zero)), zero)
             - _degrees(unity / poles["resistor"]) - _degrees(unity / poles["mirror"])
             + _degrees(unity / (2 * poles["mirror"])) - _degrees(unity / poles["folding"]))
    return {"gain_db": 20 * math.log10(gain), "ugf_mhz": unity / 1e6, "pm_deg": phase, "share": share,
            **_named(poles, zero, c1, c2)}


def _degrees(ratio):
    return math.degrees(math.atan(ratio))


def _named(poles, zero, c1, c2):
    return {**{f"{key}_mhz": value / 1e6 for key, value in poles.items()}, "zero_mhz": zero / 1e6,
            "c1_pf": c1 * 1e12, "c2_pf": c2 * 1e12}


def slew(bias, small, corner, unity_mhz):
    """The slew bench's midpoint figure for each edge, in V/us.

    Falling edge: INN steps up, m2 turns off and the tail reaches Cc less what the off m2's gate draws as INN
    returns at CI/Ctotal of the output's slope, less the sinks' difference. Rising edge: the lower of the tail into
    Cc and what m8 has left after the tail for the load and CI. Either edge reads no more than a linear amplifier
    settling at beta fu shows at the step's middle."""
    tail, second = bias.currents["tail"], bias.currents["second"]
    sink, folded = bias.currents["sink"], bias.currents["folded"]
    fingers, length = bias.size("m2")
    tail_node, fold = bias.nodes["tail"], bias.nodes["fa"]
    off_gate = fingers * bias.tables_of("m2").at("pfet", "CGG", length, 0.0, max(tail_node - fold, 0.0), 0.0)
    on_gate = small["m2"]["CGG"]
    miller = small["m7"]["CGD"]

    # the sink under the off side sits lower by the cascode's VGS at the whole sink current
    cascode_fingers, cascode_length = bias.size("m4a")
    vcn = bias.nodes["vcn"]
    cascode = bias.tables_of("m4a")
    full = vcn - cascode.gate_for("nfet", sink / cascode_fingers, cascode_length, 0.2, fold)
    rest = sink - tail if sink > tail else folded
    part = vcn - cascode.gate_for("nfet", rest / cascode_fingers, cascode_length, 0.2, fold)
    lost = small["m3a"]["GDS"] * max(part - full, 0.0)

    falling_share = corner.ci / (corner.ci + corner.cs + corner.cp_rest + off_gate)
    drive = min(tail, sink)
    extra = miller + off_gate * falling_share
    falling = (drive - lost) / (corner.cc + extra)
    rising_share = corner.ci / (corner.ci + corner.cs + corner.cp_rest + on_gate)
    output = corner.slew_load + sum(small[name]["CDD"] for name in ("m7", "m8", "moffout"))
    output += corner.ci * (1 - rising_share)
    rising = min(drive / corner.cc, (second - tail) / output)
    linear = 0.35 * 2 * math.pi * rising_share * unity_mhz * 1e6
    return {"sr_rise_vus": min(rising, linear) / 1e6, "sr_fall_vus": min(falling, linear) / 1e6,
            "sr_vus": min(rising, falling, linear) / 1e6, "linear_vus": linear / 1e6,
            "off_gate_pf": off_gate * 1e12, "input_pf": on_gate * 1e12, "lost_ua": lost * 1e6,
            "fall_drive_ua": (drive - lost) * 1e6, "fall_extra_pf": extra * 1e12, "rise_drive_ua": drive * 1e6,
            "rise_load_pf": output * 1e12}


def offset_terms(small, point, sigma):
    """The input-referred sigma of each matched pair in mV: sqrt(2) times one device's, the sinks and the mirror
    referred through their gm over gm1. sigma(kind, gm_id, area, width) gives one device's VGS sigma in mV at its
    finger width."""
    gm1 = small["m1"]["GM"]
    terms = {}
    for term, name, kind in (("pair", "m1", "pfet"), ("sinks", "m3a", "nfet"), ("mirror", "m5a", "pfet")):
        transistor = point.transistors[name]
        found = small[name]
        area = transistor.fingers * transistor.width * transistor.length
        terms[term] = (math.sqrt(2) * sigma(kind, found["GM"] / found["ID"], area, transistor.width) * found["GM"]
                       / gm1)
    terms["total"] = math.sqrt(sum(value**2 for value in terms.values()))
    return terms
