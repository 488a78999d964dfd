"""Sizes the amplifier from the tables against the integrator's load: the design point and its predictions."""

import math
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from . import (amplifier, circuit, differences as carried, integrator, keys, kit as kits, lookup,
               passives as passive_tables, point as points, request as requests, tables, wiring as wirings)
from .point import GRID, LEAST_LENGTH, BenchLoad, Capacitor, Point, Resistor, Transistor
from .request import RequestError

FORMAT = 1
OFFSET_TERMS = ("pair", "sinks", "mirror")
TERM_DEVICES = {"pair": ("m1", "m2"), "sinks": ("m3a", "m3b"), "mirror": ("m5a", "m5b")}

# which devices each role sizes
ROLES = {
    "reference": ("mref", "mbp", "mcp", "m3a", "m3b"),
    "source": ("mbpd", "mcn", "mtail", "m8"),
    "cascode_n": ("m4a", "m4b"),
    "mirror": ("m5a", "m5b"),
    "cascode_p": ("m6a", "m6b"),
    "driver": ("m7",),
}
# bias diodes of one finger, whose length is chosen for the headroom of the devices that they bias
DIODES = {"mcnd": ("m3a", "m4a", "m1"), "mcpd": ("m5a", "m6a", "m5b", "m6b")}
# raised in this order until the gain holds
GAIN_ROLES = ("cascode_n", "cascode_p", "driver")
# the matched roles' inversion levels are searched over their ranges, each for its offset share at the least
# capacitance on its signal node; the other roles take one value
SEARCHED = {"reference": ("sinks", "fb"), "mirror": ("mirror", "oa")}
# off across a supply path in power-down, so their leakage at VGS = 0 bounds their lengths
STANDOFF = tuple(device.name for device in circuit.DEVICES if device.blocks_in_power_down)
# the bench's reference feed and the devices that conduct on a bench's bias path; pull devices are off
HEADROOM = ("mtail", "m1", "m3a", "m4a", "m5a", "m6a", "m5b", "m6b", "m4b", "m7", "m8")
ROWS = {"gain": "gain", "ugf": "unity_gain_frequency", "pm": "phase_margin", "load": "load", "slew": "slew_rate",
        "iq": "quiescent_current", "offset": "offset"}
SEARCH = 400
# about 1.5 pF of gate a side, three times what the integrator's feedback factor allows for
MOST_PAIR = 2000
SLEW_STEPS = (1.0, 0.9, 0.85, 0.8, 0.75, 0.7)
# designs that a pass judges on the full model at every corner: the tail scan's currents in 2 uA steps and the one
# below the first that holds, at each slew target
MOST_CANDIDATES = 120


class SizingError(RequestError):
    """A request that the sizing can't meet or read. The message names the key or the row."""


class MarginError(SizingError):
    """A row that a design step can't hold with the request's margin at one tail current."""


class TailError(SizingError):
    """No tail current of the request's range holds every row, or the least that holds the rest misses the
    quiescent current."""


# the request's amplifier section

@dataclass(frozen=True)
class Role:
    gm_ids: tuple
    lengths: tuple


@dataclass(frozen=True)
class Settings:
    cell: str
    vicm: float
    vicm_range: tuple
    vicm_step: float
    ibias_ua: float
    bias_p_share: float
    cascode_p_share: float
    sink_to_tail: float
    tail_ua: tuple
    offset_sigma_mv: float
    offset_systematic_mv: float
    offset_shares: dict
    ugf_margin: float
    slew_margin: float
    margin_deg: float
    gain_margin_db: float
    current_margin: float
    least_headroom: float
    zero_ratio: float
    resistor_width: float
    pair_length: float
    width: float
    pair_width: float
    wiring: str
    differences: str
    second_passes: int
    first_input_pf: float
    cp_tolerance: float
    passes: int
    roles: dict
    diodes: dict
    fixed: dict


def candidates(tail_ua):
    """Designs that one pass judges on the full model at most, for a tail range in uA."""
    low, high = (round(value) for value in tail_ua)
    return (len(range(low, high + 1, 2)) + 1) * len(SLEW_STEPS)


def folded_gm(small):
    """gm1 less what the folding node's conductance keeps from the cascode."""
    cascode = small["m4b"]["GM"] + small["m4b"]["GMB"]
    return cascode / (cascode + small["m1"]["GDS"] + small["m3b"]["GDS"]) * small["m1"]["GM"]


def single_pole_cc(small, frequency):
    """Cc that puts the single-pole crossing, the folded gm1 over 2 pi Cc, at a frequency in Hz."""
    return folded_gm(small) / (2 * math.pi * frequency)


def least_loaded(found):
    """Of (capacitance, gm/ID, choice) candidates, the choice with the least capacitance, the lower gm/ID on a tie."""
    return min(found, key=lambda entry: (entry[0], entry[1]))[2]


def kept_vicm(meeting):
    """The VICM of the sweep that meets every row with the least top-plate switch charge, the lower on a tie."""
    return min(meeting, key=lambda entry: (entry.charge_fc, entry.vicm)).vicm


def _number(table, key, where, positive=True, whole=False):
    return keys.number(table, key, where, SizingError, positive, whole)


def _fraction(table, key, where):
    value = _number(table, key, where)
    if value >= 1:
        raise SizingError(f"{where}{key}: {value} must be under 1")
    return value


def _gm_ids(table, where, role):
    """A role's gm/ID range, rising; a role outside the searched ones gives one value."""
    key = "gm_id"
    values = table.get(key)
    if not isinstance(values, list) or not values:
        raise SizingError(f"{where}{key}: must list one gm/ID or more" if key in table else f"{where}{key}: missing")
    found = tuple(_number({key: value}, key, where) for value in values)
    if list(found) != sorted(set(found)):
        raise SizingError(f"{where}{key}: values must rise")
    if len(found) > 1 and role not in SEARCHED:
        raise SizingError(f"{where}{key}: the search covers the ranges of {' and '.join(SEARCHED)} only, so this "
                          f"role gives one value")
    return found


def _lengths(table, key, where, kind):
    values = table.get(key)
    if not isinstance(values, list) or not values:
        raise SizingError(f"{where}{key}: must list one length or more")
    found = tuple(_number({key: value}, key, where) for value in values)
    if list(found) != sorted(set(found)):
        raise SizingError(f"{where}{key}: lengths must rise")
    if found[0] < LEAST_LENGTH[kind]:
        raise SizingError(f"{where}{key}: {found[0]} is under {LEAST_LENGTH[kind]} for the {kind}")
    return found


def settings(table):
    """The [amplifier] section of a design request."""
    section = table.get("amplifier")
    if not isinstance(section, dict):
        raise SizingError("amplifier: missing")
    where = "amplifier."
    if not isinstance(section.get("cell"), str):
        raise SizingError("amplifier.cell: missing" if "cell" not in section else "amplifier.cell: not a name")
    if section["cell"] != "ota":
        raise SizingError(f"amplifier.cell: {section['cell']} has no topology in rowgm (known: ota)")
    values = {"cell": section["cell"]}
    for key in ("vicm", "vicm_step", "ibias_ua", "sink_to_tail", "offset_sigma_mv", "offset_systematic_mv",
                "ugf_margin", "slew_margin", "zero_ratio", "resistor_width"):
        values[key] = _number(section, key, where)
    values["first_input_pf"] = _number(section, "first_input_pf", where)
    values["pair_length"] = _number(section, "pair_length", where)
    if values["pair_length"] < LEAST_LENGTH["pfet"]:
        raise SizingError(f"{where}pair_length: {values['pair_length']} is under {LEAST_LENGTH['pfet']} for the pfet")
    for key in ("width", "pair_width"):
        values[key] = _number(section, key, where)
        if values[key] not in table.get("finger_widths", ()):
            raise SizingError(f"{where}{key}: {values[key]} is not one of the request's finger_widths, which are the "
                              f"widths with tables")
    if not isinstance(section.get("wiring"), str) or not section["wiring"]:
        raise SizingError(f"{where}wiring: missing" if "wiring" not in section else
                          f"{where}wiring: {section['wiring']!r} is not the path of a wiring table")
    values["wiring"] = section["wiring"]
    # no table until a point of the sizing has been signed off and extracted
    if "differences" in section and (not isinstance(section["differences"], str) or not section["differences"]):
        raise SizingError(f"{where}differences: {section['differences']!r} is not the path of a differences table")
    values["differences"] = section.get("differences")
    values["second_passes"] = _number(section, "second_passes", where, whole=True)
    for key in ("margin_deg", "gain_margin_db", "least_headroom"):
        values[key] = _number(section, key, where, positive=False)
        if values[key] < 0:
            raise SizingError(f"{where}{key}: {values[key]} must not be negative")
    for key in ("bias_p_share", "cascode_p_share", "current_margin", "cp_tolerance"):
        values[key] = _fraction(section, key, where)
    values["passes"] = _number(section, "passes", where, whole=True)
    for key in ("ugf_margin", "slew_margin", "sink_to_tail"):
        if values[key] < 1:
            raise SizingError(f"{where}{key}: {values[key]} must be 1 or more")

    for key in ("vicm_range", "tail_ua"):
        found = section.get(key)
        if not isinstance(found, list) or len(found) != 2:
            raise SizingError(f"{where}{key}: must give the least and the greatest value")
        low, high = (_number({key: value}, key, where) for value in found)
        if low >= high:
            raise SizingError(f"{where}{key}: {low} must be under {high}")
        values[key] = (low, high)
    if not values["vicm_range"][0] <= values["vicm"] <= values["vicm_range"][1]:
        raise SizingError(f"{where}vicm: {values['vicm']} is outside vicm_range {list(values['vicm_range'])}")
    if (judged := candidates(values["tail_ua"])) > MOST_CANDIDATES:
        raise SizingError(f"{where}tail_ua: {list(values['tail_ua'])} asks for {judged} designs a pass on the full "
                          f"model, more than the {MOST_CANDIDATES} that the sizing judges")
    if values["resistor_width"] not in (0.35, 0.69, 1.41, 2.85, 5.73):
        raise SizingError(f"{where}resistor_width: {values['resistor_width']} is not one of the kit's widths")

    shares = section.get("offset_shares")
    if not isinstance(shares, dict) or set(shares) != set(OFFSET_TERMS):
        raise SizingError(f"{where}offset_shares: must give {', '.join(OFFSET_TERMS)}")
    values["offset_shares"] = {term: _fraction(shares, term, f"{where}offset_shares.") for term in OFFSET_TERMS}
    if sum(values["offset_shares"].values()) > 1 + 1e-9:
        raise SizingError(f"{where}offset_shares: the shares of the variance add up to more than 1")

    roles = {}
    for role, names in ROLES.items():
        entry = section.get("role", {}).get(role) if isinstance(section.get("role"), dict) else None
        here = f"{where}role.{role}."
        if not isinstance(entry, dict):
            raise SizingError(f"{where}role.{role}: missing")
        kind = circuit.BY_NAME[names[0]].kind
        roles[role] = Role(_gm_ids(entry, here, role), _lengths(entry, "lengths", here, kind))
    values["roles"] = roles

    diodes = {}
    for name in DIODES:
        entry = section.get("diode", {}).get(name) if isinstance(section.get("diode"), dict) else None
        if not isinstance(entry, dict):
            raise SizingError(f"{where}diode.{name}: missing")
        diodes[name] = _lengths(entry, "lengths", f"{where}diode.{name}.", circuit.BY_NAME[name].kind)
    values["diodes"] = diodes

    sized = set().union(*ROLES.values(), DIODES, ("m1", "m2"))
    fixed = {}
    entries = section.get("fixed")
    if not isinstance(entries, dict):
        raise SizingError(f"{where}fixed: missing")
    for device in circuit.DEVICES:
        if device.kind not in ("nfet", "pfet") or device.name in sized:
            continue
        entry = entries.get(device.name)
        here = f"{where}fixed.{device.name}."
        if not isinstance(entry, dict):
            raise SizingError(f"{where}fixed.{device.name}: missing")
        fixed[device.name] = (_number(entry, "fingers", here, whole=True), _number(entry, "length", here))
    if unknown := sorted(set(entries) - set(fixed)):
        raise SizingError(f"{where}fixed.{unknown[0]}: not a fixed device of the amplifier")
    values["fixed"] = fixed
    return Settings(**values)


# the specification's limits

def limits(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: no such limits file")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not TOML ({error})") from None
    rows = {entry.get("name"): entry for entry in table.get("spec", []) if isinstance(entry, dict)}
    found = {}
    for key, (row, bound) in {"gain": ("gain", "min"), "ugf": ("unity_gain_frequency", "min"),
                              "pm": ("phase_margin", "min"), "load": ("load", "min"), "slew": ("slew_rate", "min"),
                              "iq": ("quiescent_current", "max"), "offset": ("offset", "max"),
                              "ipd": ("power_down_current", "max")}.items():
        if row not in rows or bound not in rows[row]:
            raise SizingError(f"{path}: no {bound} of the row {row}")
        found[key] = float(rows[row][bound])
    return found


# corners' tables and passives

class Corners:
    """Each corner's devices, Cc and Rz, from the tables and the passives table."""

    def __init__(self, request, build):
        self.request = request
        self.corners = kits.corners(request.limits)
        self.extra = tuple(getattr(request.tables, "corners", ()))
        self.devices = {}
        for corner in (*self.corners, *self.extra):
            wider = {width: amplifier.Devices(*self._tables_at(build, corner, width))
                     for width in request.finger_widths[1:]}
            self.devices[corner.name] = amplifier.Devices(*self._tables_at(build, corner, request.finger_width),
                                                          wider)
        self.passives = passive_tables.read(passive_tables.path_of(build), request.kit, request.finger_widths)
        # each corner at the supply range's end value also at the other end, on the same tables, because the
        # sign-off's over_ranges rows hold the ac rows at both supplies at every process
        ends = (min(corner.vdd for corner in self.corners), max(corner.vdd for corner in self.corners))
        self.supplies = []
        for corner in (*self.corners, *self.extra):
            if ends[0] < ends[1] and corner.vdd in ends:
                other = ends[1] if corner.vdd == ends[0] else ends[0]
                variant = replace(corner, name=f"{corner.name}_{other:g}v", vdd=other)
                self.devices[variant.name] = self.devices[corner.name]
                self.supplies.append(variant)
        self.supplies = tuple(self.supplies)

    def _tables_at(self, build, corner, width):
        request = self.request
        return tuple(lookup.Device(tables.path_of(build, corner.name, device, width, request.finger_width),
                                   kit=request.kit, device=device, corner=corner.name, finger_width=width)
                     for device in tables.DEVICES)

    def all(self):
        return (*self.corners, *self.extra, *self.supplies)

    def leakiest(self):
        """The fast corner at the hottest temperature and the highest supply, where the off devices leak most."""
        every = self.all()
        hot, high = max(corner.temp for corner in every), max(corner.vdd for corner in every)
        for corner in every:
            if corner.process == "ff" and corner.temp == hot and corner.vdd == high:
                return corner
        raise SizingError(f"tables.corner: no ff corner at {hot:g} C and {high:g} V, where the power-down leakage "
                          f"is predicted")

    def capacitance(self, corner, side):
        area, perimeter = self.passives.mim(corner.cap)
        return integrator.mim_capacitance(side, area, perimeter)

    def side(self, corner, capacitance):
        area, perimeter = self.passives.mim(corner.cap)
        return integrator.mim_side(capacitance, area, perimeter)

    def resistance(self, corner, width, length, model=True):
        """res_xhigh_po at the corner, with the body's tc as the model card gives it or, with model False, as
        ngspice simulates it."""
        sheet = self.passives.sheet(corner.res, width, corner.temp, model=model)
        return sheet * length / width + 2 * self.passives.end(corner.res, width, corner.temp)

    def resistor_length(self, corner, width, resistance):
        """The length on the grid nearest to a resistance with the model card's body."""
        sheet = self.passives.sheet(corner.res, width, corner.temp)
        length = (resistance - 2 * self.passives.end(corner.res, width, corner.temp)) * width / sheet
        return round(round(length / GRID) * GRID, 3)


# the load that the benches apply

@dataclass(frozen=True)
class Load:
    """The slew bench's network and the applied load in F, from the integrator's corner with the largest CI."""
    corner: str
    cs: float
    ci: float
    cp: float
    amplifier_input: float
    applied: float
    beta: float
    cl: float

    @property
    def cp_rest(self):
        return self.cp - self.amplifier_input

    @property
    def network(self):
        return self.ci * (self.cs + self.cp) / (self.ci + self.cs + self.cp)

    @property
    def slew_load(self):
        return self.applied - self.network


def bench_load(figures, least_load_pf):
    """figures: the integrator's figures at each corner."""
    heaviest = max(figures, key=lambda name: figures[name]["ci_pf"])
    found = figures[heaviest]
    cl = max(entry["cl_pf"] for entry in figures.values())
    return Load(heaviest, found["cs_pf"] * 1e-12, found["ci_pf"] * 1e-12, found["cp_pf"] * 1e-12,
                found["amplifier_input_pf"] * 1e-12, max(least_load_pf, cl) * 1e-12,
                min(entry["beta"] for entry in figures.values()), cl * 1e-12)


# the design point from a choice

@dataclass(frozen=True)
class Choice:
    tail: float  # A, designed
    pair: int
    lengths: dict  # role to length
    diodes: dict  # diode to length
    second: int  # m8 fingers
    cc_side: float
    rz_length: float
    vicm: float
    sink_scale: float = 1.0
    gm_ids: dict = None  # role to gm/ID, each range's first where not given


def matched(count, up=False):
    """A count of a matched device: a multiple of four, because its common-centroid block keeps its centroid only
    with whole groups of four (rowgm convert rounds the same way)."""
    return max(4, 4 * (math.ceil(count / 4) if up else round(count / 4)))


def density(devices, kind, gm_id, length, width):
    """One finger's current at a gm/ID, at 0.3 V of VDS and no body bias."""
    return devices.of(width).tables[kind].bias(gm_id, length, 0.3)["ID"]


def gm_id_of(choice, settings, role):
    return (choice.gm_ids or {}).get(role, settings.roles[role].gm_ids[0])


def build(choice, settings, devices, kit, source):
    """The design point of a choice, with the mirror ratios that carry its currents."""
    roles = settings.roles
    counts = {}

    def fingers(current, role, name):
        kind = circuit.BY_NAME[name].kind
        gm_id = gm_id_of(choice, settings, role)
        try:
            per_finger = density(devices, kind, gm_id, choice.lengths[role], settings.width)
        except tables.TableError as error:
            raise SizingError(f"amplifier.role.{role}.gm_id: {error}") from None
        return max(1, round(current / per_finger))

    reference = settings.ibias_ua * 1e-6
    counts["mref"] = fingers(reference, "reference", "mref")
    counts["mbp"] = max(1, round(counts["mref"] * settings.bias_p_share))
    counts["mcp"] = max(1, round(counts["mref"] * settings.cascode_p_share))
    sink = settings.sink_to_tail * choice.sink_scale * choice.tail
    counts["m3a"] = counts["m3b"] = matched(counts["mref"] * sink / reference)
    bias_p = reference * counts["mbp"] / counts["mref"]
    counts["mbpd"] = counts["mcn"] = fingers(bias_p, "source", "mbpd")
    counts["mtail"] = max(1, round(counts["mbpd"] * choice.tail / bias_p))
    counts["m8"] = choice.second
    tail = bias_p * counts["mtail"] / counts["mbpd"]
    folded = reference * counts["m3a"] / counts["mref"] - tail / 2
    if folded <= 0:
        raise SizingError("amplifier.sink_to_tail: the sinks leave no current for the folded branches")
    for role, names in (("cascode_n", ("m4a", "m4b")), ("mirror", ("m5a", "m5b")), ("cascode_p", ("m6a", "m6b"))):
        for name in names:
            counts[name] = fingers(folded, role, name)
    counts["m5a"] = counts["m5b"] = matched(counts["m5a"])
    counts["m7"] = fingers(bias_p * choice.second / counts["mbpd"], "driver", "m7")
    counts["m1"] = counts["m2"] = choice.pair

    transistors = {}
    for device in circuit.DEVICES:
        if device.kind not in ("nfet", "pfet"):
            continue
        name = device.name
        if name in settings.fixed:
            count, length = settings.fixed[name]
        elif name in DIODES:
            count, length = 1, choice.diodes[name]
        elif name in ("m1", "m2"):
            count, length = counts[name], settings.pair_length
        else:
            role = next(role for role, names in ROLES.items() if name in names)
            count, length = counts[name], choice.lengths[role]
        width = settings.pair_width if name in ("m1", "m2") else settings.width
        transistors[name] = Transistor(name, device.kind, int(count), width, float(length))
    return Point("ota", kit, choice.vicm, settings.ibias_ua, settings.width, transistors,
                 {"cc": Capacitor("cc", choice.cc_side, choice.cc_side)},
                 {"rz": Resistor("rz", settings.resistor_width, choice.rz_length)}, source)


# figures of a point at a corner

class Sizer:
    def __init__(self, request, settings, limits, corners, load, source="designs/ota.toml", wiring=None,
                 differences=None):
        """wiring: the committed wiring table as the model takes it. differences: each corner's extracted figures
        less the model's, from the committed table of the second pass, carried into every response."""
        self.request = request
        self.wiring = wiring
        self.differences = differences
        self.settings = settings
        self.limits = limits
        self.corners = corners
        self.load = load
        self.source = source
        self.nominal = next(corner for corner in corners.corners if corner.name == "tt")
        self.slow_cold = min(corners.corners, key=lambda corner: (corner.process != "ss", corner.temp))
        self._biases = {}

    def devices(self, corner):
        return self.corners.devices[corner.name]

    def point(self, choice):
        return build(choice, self.settings, self.devices(self.nominal), self.request.kit, self.source)

    def bias(self, point, corner, follower=False):
        key = (_key(point), corner.name, follower)
        if key not in self._biases:
            vout = point.vicm if follower else corner.vdd / 2
            found = amplifier.Bias(self.devices(corner), point, corner.vdd, point.vicm, vout,
                                   point.ibias_ua * 1e-6)
            terms = (None, None) if self.wiring is None else (self.wiring.per_terminal, self.wiring.couplings)
            self._biases[key] = (found, amplifier.SmallSignal(found, circuit.DEVICES, *terms))
        return self._biases[key]

    def model_corner(self, point, corner, model=True):
        load = self.load
        side = point.capacitors["cc"].width
        resistor = point.resistors["rz"]
        return amplifier.Corner(corner.name, corner.vdd, self.corners.capacitance(corner, side),
                                self.corners.resistance(corner, resistor.width, resistor.length, model),
                                load.applied, load.cs, load.ci, load.cp_rest, load.slew_load)

    def ratio(self, point):
        """Slew and unity-gain frequency as one ratio at the slow cold corner: with a share eta of the tail
        reaching Cc, SR = eta 4 pi fu / (gm/ID)1, so the slew target needs fu = SR (gm/ID)1 / (4 pi eta). The
        unity-gain target is the larger of that and the row's limit with the request's margin."""
        corner = self.slow_cold
        bias, small = self.bias(point, corner)
        modelled = self.model_corner(point, corner)
        found = amplifier.slew(bias, small, modelled, 1e3)
        tail = bias.currents["tail"]
        eta = found["fall_drive_ua"] * 1e-6 / tail * modelled.cc / (modelled.cc + found["fall_extra_pf"] * 1e-12)
        gm_id = small["m1"]["GM"] / small["m1"]["ID"]
        slew = self.slew_target() * 1e6
        needed = slew * gm_id / (4 * math.pi * eta) / 1e6
        row = self.limits["ugf"] * self.settings.ugf_margin
        return {"corner": corner.name, "eta": eta, "gm_id_pair": gm_id, "slew_target_vus": slew / 1e6,
                "slew_row_vus": self.limits["slew"] * self.settings.slew_margin, "slew_share": self.slew_share,
                "ugf_for_slew_mhz": needed, "ugf_row_mhz": row, "ugf_target_mhz": max(needed, row),
                "ugf_mhz": self.dynamics(point, corner)["ugf_mhz"]}

    def sigma(self, kind, gm_id, area, width=None):
        return self.corners.passives.device_sigma(kind, gm_id, area, width)

    def leakage(self, point):
        """Each standoff device's drain current in A at VGS = 0 with the whole supply across it, at the leakiest
        corner. Two off devices in series leak less than either, so the sum is an upper bound."""
        corner = self.corners.leakiest()
        devices = self.devices(corner)
        found = {}
        for name in STANDOFF:
            transistor = point.transistors[name]
            found[name] = transistor.fingers * devices.of(transistor.width).at(transistor.kind, "ID",
                                                                               transistor.length, 0.0, corner.vdd, 0.0)
        return found

    def leakage_budget(self):
        return self.limits["ipd"] * 1e-6 * self.settings.current_margin

    def leakage_miss(self, point):
        """The power-down row's miss as a message, or None. Each device's share is what the others leave of the
        row with the current margin."""
        leaking = sum(self.leakage(point).values())
        if leaking <= self.leakage_budget():
            return None
        return (f"ipd_ua {leaking * 1e6:.4g} at {self.corners.leakiest().name}, against "
                f"{self.leakage_budget() * 1e6:.4g}")

    def dynamics(self, point, corner, model=True):
        """The open-loop response and the slew bench's figure at a corner."""
        bias, small = self.bias(point, corner)
        modelled = self.model_corner(point, corner, model)
        found = amplifier.response(small, modelled, circuit.DEVICES)
        if self.differences is not None:
            found = carried.carry(found, self.differences[corner.name])
        found.update(amplifier.slew(bias, small, modelled, found["ugf_mhz"]))
        return found

    def figures(self, point, corner, model=True):
        """Every predicted figure at a corner, with the resistor at the model card's value or, with model False,
        at ngspice's."""
        bias, small = self.bias(point, corner)
        modelled = self.model_corner(point, corner, model)
        found = self.dynamics(point, corner, model)
        follower, follower_small = self.bias(point, corner, follower=True)
        found["iq_ua"] = follower.quiescent() * 1e6
        found["offset_systematic_mv"] = follower.systematic(follower_small["m1"]["GM"]) * 1e3
        terms = amplifier.offset_terms(small, point, self.sigma)
        found.update({f"offset_{term}_mv": value for term, value in terms.items()})
        found["offset_sigma_mv"] = terms["total"]
        found["cc_pf"] = modelled.cc * 1e12
        found["rz_ohm"] = modelled.rz
        found["headroom_v"] = min(small.margins[name] for name in HEADROOM)
        found["headroom_device"] = min(HEADROOM, key=lambda name: small.margins[name])
        found["tail_headroom_v"] = small.margins["mtail"]
        found.update({f"{key}_ua": value * 1e6 for key, value in bias.currents.items()})
        found["gm_id_pair"] = small["m1"]["GM"] / small["m1"]["ID"]
        found["gm1_us"] = small["m1"]["GM"] * 1e6
        found["gm7_ms"] = small["m7"]["GM"] * 1e3
        return found


def _key(point):
    return (tuple(sorted((name, item.fingers, item.length) for name, item in point.transistors.items())),
            point.vicm)


def _floor_side(corners, corner, capacitance):
    """The largest square side on the grid whose MIM has at most the capacitance."""
    area, perimeter = corners.passives.mim(corner.cap)
    femto = capacitance * 1e15
    if femto <= 0:
        return 0.0
    side = (-4 * perimeter + math.sqrt(16 * perimeter ** 2 + 4 * area * femto)) / (2 * area)
    return round(math.floor(side / GRID + 1e-9) * GRID, 3)


# the search

class Search(Sizer):
    # the slew target as a share of the row's with margin; under 1 only once no design holds the whole row
    slew_share = 1.0

    def slew_target(self):
        return self.limits["slew"] * self.settings.slew_margin * self.slew_share

    def share(self, term):
        return self.settings.offset_sigma_mv * math.sqrt(self.settings.offset_shares[term])

    def pair_fingers(self, choice):
        """Fingers of one input device for the pair's share, at the gm/ID that they then run at."""
        target = self.share("pair")
        for _ in range(8):
            _, small = self.bias(self.point(choice), self.nominal)
            gm_id = small["m1"]["GM"] / small["m1"]["ID"]
            width = self.settings.pair_width
            area = (math.sqrt(2) * self.sigma("pfet", gm_id, 1.0, width) / target) ** 2
            fingers = matched(area / (width * self.settings.pair_length), up=True)
            if fingers > MOST_PAIR:
                raise SizingError(f"amplifier.offset_sigma_mv: the pair's share of {target:.3g} mV needs {fingers} "
                                  f"fingers a side, more than the {MOST_PAIR} that the sizing draws")
            if fingers == choice.pair:
                break
            choice = replace(choice, pair=fingers)
        return choice

    def term_length(self, choice, term, role):
        """The role's gm/ID and length for its matched pair's share of the offset: at each gm/ID of its range the
        shortest length that meets the share, and of those that leave the pair's devices their headroom at the slow
        cold corner, the one with the least capacitance on the role's signal node at tt, the lower gm/ID on a
        tie."""
        target = self.share(term)
        devices = TERM_DEVICES[term]
        node = SEARCHED[role][1] if role in SEARCHED else None
        found, starved = [], []
        for gm_id in self.settings.roles[role].gm_ids:
            for length in self.settings.roles[role].lengths:
                trial = replace(choice, lengths={**choice.lengths, role: length},
                                gm_ids={**(choice.gm_ids or {}), role: gm_id})
                try:
                    point = self.point(trial)
                    _, small = self.bias(point, self.nominal)
                except (SizingError, amplifier.ModelError):
                    continue
                if amplifier.offset_terms(small, point, self.sigma)[term] <= target:
                    try:
                        cold = self.bias(point, self.slow_cold)[1]
                    except amplifier.ModelError:
                        starved.append(gm_id)
                        break
                    if min(cold.margins[name] for name in devices) >= self.settings.least_headroom:
                        found.append((small.node(node, circuit.DEVICES) if node else 0.0, gm_id, trial))
                    else:
                        starved.append(gm_id)
                    break
        if not found and starved:
            raise SizingError(f"amplifier.role.{role}.gm_id: at {', '.join(f'{value:g}' for value in starved)} the "
                              f"{term} meet their share but leave {' or '.join(devices)} under "
                              f"{self.settings.least_headroom:g} V of headroom at {self.slow_cold.name}")
        if not found:
            raise SizingError(f"amplifier.role.{role}: no gm/ID of {list(self.settings.roles[role].gm_ids)} and no "
                              f"length of {list(self.settings.roles[role].lengths)} brings the {term} within "
                              f"{target:.3g} mV of the offset sigma")
        return least_loaded(found)

    def diode_lengths(self, choice):
        """Each bias diode's length for the most headroom of the devices it biases, at the worst of the
        specification's corners. The extra corners are left out: at hot ff m6a's VSG is so small that it runs in
        triode at any length of mcpd, which would pull vcp up until m5a starves at ss_cold; their ac rows judge
        them instead."""
        for name, biased in DIODES.items():
            best, failure = None, None
            for length in self.settings.diodes[name]:
                trial = replace(choice, diodes={**choice.diodes, name: length})
                point = self.point(trial)
                try:
                    least = min(self.bias(point, corner)[1].margins[device] for corner in self.corners.corners
                                for device in biased)
                except amplifier.ModelError as error:
                    failure = error
                    continue
                if best is None or least > best[0]:
                    best = (least, trial)
            if best is None:
                raise failure
            choice = best[1]
        return choice

    def sinks_over_tail(self, choice):
        """More sink fingers until each sink carries the request's share over the whole tail at every corner,
        where the copies' drain voltages move them off their ratios. The search starts from the plain ratio each
        time, because an earlier step may have needed more."""
        choice = replace(choice, sink_scale=1.0)
        for _ in range(SEARCH):
            point = self.point(choice)
            currents = [self.bias(point, corner)[0].currents for corner in self.corners.corners]
            if all(found["sink"] >= self.settings.sink_to_tail * found["tail"] for found in currents):
                return choice
            choice = replace(choice, sink_scale=round(choice.sink_scale + 0.01, 2))
        raise SizingError("amplifier.sink_to_tail: the sinks never carry the tail at every corner")

    def standoff_lengths(self, choice):
        """Longer devices, the leakiest first, until the standoff devices' leakage fits the power-down row with
        the current margin. A fixed device or a diode keeps its length, so its leakage stays in the sum."""
        for _ in range(sum(len(role.lengths) for role in self.settings.roles.values())):
            leaking = self.leakage(self.point(choice))
            if sum(leaking.values()) <= self.leakage_budget():
                return choice
            for name in sorted(leaking, key=lambda name: -leaking[name]):
                role = next((role for role, names in ROLES.items() if name in names), None)
                if role is None:
                    continue
                lengths = self.settings.roles[role].lengths
                index = lengths.index(choice.lengths[role])
                if index + 1 < len(lengths):
                    choice = replace(choice, lengths={**choice.lengths, role: lengths[index + 1]})
                    break
            else:
                break
        leaking = self.leakage(self.point(choice))
        if sum(leaking.values()) <= self.leakage_budget():
            return choice
        worst = max(leaking, key=lambda name: leaking[name])
        raise SizingError(f"the power_down_current row: the standoff devices leak {sum(leaking.values()) * 1e6:.3g} "
                          f"uA at {self.corners.leakiest().name} at their longest lengths, {worst} "
                          f"{leaking[worst] * 1e6:.3g} uA of it, against {self.leakage_budget() * 1e6:.3g} uA")

    def compensation(self, choice):
        """The largest Cc that still slews at the target at every corner and puts the single-pole crossing at the
        unity-gain row with its margin at every corner of the ac rows, then Rz for the zero at the request's ratio
        of the single-pole crossing at tt. The slew target alone would hold fu at the slew ratio (S3) however high
        the row."""
        target = self.slew_target() * 1e6
        row = self.limits["ugf"] * self.settings.ugf_margin * 1e6
        point = self.point(choice)
        sides = []
        for corner in self.corners.all():
            bias, small = self.bias(point, corner)
            if corner in self.corners.corners:
                found = amplifier.slew(bias, small, self.model_corner(point, corner), 1e3)
                falling = found["fall_drive_ua"] * 1e-6 / target - found["fall_extra_pf"] * 1e-12
                rising = found["rise_drive_ua"] * 1e-6 / target
                sides.append(_floor_side(self.corners, corner, min(falling, rising)))
            sides.append(_floor_side(self.corners, corner, single_pole_cc(small, row)))
        side = min(sides)
        if side < 2.0:
            raise MarginError(f"the slew row: Cc would be under the kit's least side at "
                              f"{self.slew_target():g} V/us")
        choice = replace(choice, cc_side=side)
        return replace(choice, rz_length=self.nulling(choice))

    def nulling(self, choice):
        """Rz for the zero at the request's ratio of the single-pole crossing at tt."""
        point = self.point(choice)
        _, small = self.bias(point, self.nominal)
        cc = self.corners.capacitance(self.nominal, choice.cc_side)
        crossing = folded_gm(small) / (2 * math.pi * cc)
        resistance = 1 / small["m7"]["GM"] + 1 / (2 * math.pi * cc * self.settings.zero_ratio * crossing)
        length = self.corners.resistor_length(self.nominal, self.settings.resistor_width, resistance)
        return max(length, integrator.LEAST_RESISTOR)

    def second_stage(self, choice):
        """The fewest m8 fingers for the rising edge and the phase margin at every corner, Rz following."""
        slew = self.slew_target()
        margin = self.limits["pm"] + self.settings.margin_deg

        def holds(fingers):
            trial = replace(choice, second=fingers)
            trial = replace(trial, rz_length=self.nulling(trial))
            point = self.point(trial)
            for corner in self.corners.all():
                for model in (True, False):
                    try:
                        found = self.dynamics(point, corner, model)
                    except amplifier.ModelError:
                        return False
                    if found["pm_deg"] < margin:
                        return False
                if corner in self.corners.corners and self.dynamics(point, corner)["sr_rise_vus"] < slew:
                    return False
            return True

        fingers = integrator.fewest(holds, 1, SEARCH)
        if fingers > SEARCH:
            raise MarginError(f"the phase margin row: no second stage of {SEARCH} m8 fingers or fewer holds "
                              f"{margin:g} degrees and the rising edge at every corner")
        choice = replace(choice, second=fingers)
        return replace(choice, rz_length=self.nulling(choice))

    def gain_lengths(self, choice):
        """Longer cascodes, then a longer driver, until the gain holds with margin at every corner."""
        bound = self.limits["gain"] + self.settings.gain_margin_db
        for role in GAIN_ROLES:
            lengths = self.settings.roles[role].lengths
            while self.least(choice, "gain_db")[0] < bound:
                index = lengths.index(choice.lengths[role])
                if index + 1 == len(lengths):
                    break
                choice = replace(choice, lengths={**choice.lengths, role: lengths[index + 1]})
        return choice

    def least(self, choice, figure, corners=None):
        point = self.point(choice)
        return min((self.dynamics(point, corner)[figure], corner.name)
                   for corner in (corners or self.corners.all()))

    def misses(self, choice):
        """Every row that the predictions miss with the request's margins, as messages."""
        point = self.point(choice)
        settings, limits = self.settings, self.limits
        found = []
        for corner in self.corners.all():
            signed = corner in self.corners.corners
            for model in (True, False):
                try:
                    figures = self.figures(point, corner, model) if signed else self.dynamics(point, corner, model)
                except amplifier.ModelError as error:
                    found.append(str(error))
                    break
                label = f"{corner.name}, {'model' if model else 'ngspice'} resistor"
                checks = [("gain_db", limits["gain"] + settings.gain_margin_db, ">="),
                          ("ugf_mhz", limits["ugf"] * settings.ugf_margin, ">="),
                          ("pm_deg", limits["pm"] + settings.margin_deg, ">=")]
                # the extra corners hold the ac rows of the sign-off's at lists, so their gain judges headroom
                if signed:
                    checks += [("headroom_v", settings.least_headroom, ">="),
                               ("sr_vus", self.slew_target(), ">="),
                               ("iq_ua", limits["iq"] * settings.current_margin, "<=")]
                for figure, bound, sense in checks:
                    value = figures[figure]
                    if (value < bound) if sense == ">=" else (value > bound):
                        found.append(f"{figure} {value:.4g} at {label}, against {bound:.4g}")
        if leaking := self.leakage_miss(point):
            found.append(leaking)
        sigma = self.figures(point, self.nominal)["offset_sigma_mv"]
        if sigma > settings.offset_sigma_mv:
            found.append(f"offset_sigma_mv {sigma:.3g} at tt, against {settings.offset_sigma_mv:g}")
        return sorted(set(found))

    def design(self, tail, vicm):
        """Every step for one tail current."""
        settings = self.settings
        first = {role: entry.lengths[0] for role, entry in settings.roles.items()}
        try:
            source = density(self.devices(self.nominal), "pfet", settings.roles["source"].gm_ids[0], first["source"],
                             settings.width)
        except tables.TableError as error:
            raise SizingError(f"amplifier.role.source.gm_id: {error}") from None
        choice = Choice(tail, 256, first, {name: lengths[0] for name, lengths in settings.diodes.items()},
                        max(1, round(2.5 * tail / source)), 20.0, 2.0, vicm)
        for _ in range(2):
            choice = self.diode_lengths(choice)
            choice = self.sinks_over_tail(choice)
            choice = self.pair_fingers(choice)
            choice = self.term_length(choice, "sinks", "reference")
            choice = self.term_length(choice, "mirror", "mirror")
            choice = self.standoff_lengths(choice)
            choice = self.pair_fingers(choice)
        choice = self.sinks_over_tail(choice)
        for _ in range(2):
            choice = self.compensation(choice)
            choice = self.second_stage(choice)
            choice = self.gain_lengths(choice)
        choice = self.compensation(choice)
        choice = self.second_stage(choice)
        return choice

    def least_tail(self, vicm, start=None):
        """The least tail current, in whole uA of the request's range, whose design meets every row but the
        quiescent current's with the margins. The quiescent current, which grows with the tail, is judged at the
        least one. With start, the previous pass's current and the one below it are tried first."""
        low, high = (round(value) for value in self.settings.tail_ua)
        designs, failures = {}, {}

        errors = {}

        def holds(microamps):
            if microamps not in designs and microamps not in failures:
                try:
                    choice = self.design(microamps * 1e-6, vicm)
                except (SizingError, amplifier.ModelError) as error:
                    failures[microamps] = str(error)
                    errors[microamps] = error
                    return False
                missed = [miss for miss in self.misses(choice) if not miss.startswith("iq_ua")]
                if missed:
                    failures[microamps] = "; ".join(missed)
                    return False
                designs[microamps] = choice
            return microamps in designs

        # a scan upwards in steps of two, then the current below the first that holds, because more current also
        # squeezes the headroom, so the designs that hold need not run to the top of the range
        found = high + 1
        if start is not None and low < start <= high and holds(start) and not holds(start - 1):
            found = start
        else:
            for microamps in range(low, high + 1, 2):
                if holds(microamps):
                    found = microamps - 1 if microamps > low and holds(microamps - 1) else microamps
                    break
        hard = [error for error in errors.values() if not isinstance(error, MarginError)]
        if found > high and len(hard) == len(failures):
            raise hard[-1]
        if found > high:
            last = max(failures)
            raise TailError(f"amplifier.tail_ua: no tail current up to {high} uA meets every row "
                              f"({failures[last]} at {last} uA); the first stage then needs source degeneration, "
                              f"which lowers the pair's gm/ID and so the unity-gain frequency that the slew row "
                              f"needs, or a slew-boost path")
        missed = self.misses(designs[found])
        if missed:
            raise TailError(f"the quiescent current row: the least tail current that holds the other rows, "
                              f"{found} uA, misses ({'; '.join(missed)})")
        return designs[found], failures


# the input common mode

@dataclass(frozen=True)
class Common:
    vicm: float
    tail_headroom_v: float
    top_fingers: int
    top_length: float
    charge_fc: float
    beta: float
    meets: bool
    reason: str


def top_charge(devices, fingers, length, vdd, vicm):
    """Gate charge that the top-plate switches take on beyond their off state when turned on, in C: fingers times
    the integral of CGG less its value at VGS = 0, from 0 to VDD - VICM, with the channel at VICM."""
    drive = vdd - vicm
    steps = max(2, int(round(drive / tables.STEP)))
    gates = [drive * index / steps for index in range(steps + 1)]
    values = [devices.at("nfet", "CGG", length, gate, tables.STEP, vicm) for gate in gates]
    excess = [value - values[0] for value in values]
    return fingers * sum((excess[k] + excess[k + 1]) / 2 * (gates[k + 1] - gates[k]) for k in range(steps))


def study_devices(corners):
    return {corner.name: {kind: corners.devices[corner.name].tables[kind] for kind in tables.DEVICES}
            for corner in corners.corners}


class Flow:
    """The sizing and the integrator's study in turn on Cp, with the VICM sweep in each pass."""

    def __init__(self, request, settings, limits, corners, source, wiring=None, differences=None):
        self.request = request
        self.settings = settings
        self.limits = limits
        self.corners = corners
        self.source = source
        self.wiring = wiring
        self.differences = differences
        self.devices = study_devices(corners)
        self.hot = integrator.hot_corners(request, lambda known, kind: corners.devices[known.name].tables[kind])

    def study(self, inputs, vicm):
        the_study = integrator.Study(self.request, self.corners.corners, self.devices, self.corners.passives,
                                     inputs, vicm, self.hot)
        sizes, _ = the_study.size()
        misses = integrator.judge(the_study.worst(sizes), self.request.integrator)
        figures = {corner.name: the_study.figures(corner, sizes) for corner in self.corners.corners}
        return the_study, sizes, figures, misses

    def stable(self, search, vicm, tail, share):
        """The least tail current at the slew row's target; when no current holds every other row there (the
        phase margin first among them), the slew target is lowered in steps, because the amplifier is kept stable
        first. The slew row is then missed,
        and the report says so: slew and unity-gain frequency are one ratio through the pair's gm/ID (S3), which
        only source degeneration or a slew-boost path would change."""
        failure = None
        for step in SLEW_STEPS:
            if step > share:
                continue
            search.slew_share = step
            try:
                return search.least_tail(vicm, tail if step == share else None)
            except TailError as error:
                failure = error
        raise failure

    def inputs(self, search, choice):
        """The amplifier's gate capacitance on INN at each corner, in the follower, as the integrator measures it."""
        point = search.point(choice)
        return {corner.name: search.bias(point, corner, follower=True)[1]["m2"]["CGG"]
                for corner in self.corners.corners}

    def sweep(self, search, choice, inputs):
        """Each VICM of the request's range with the design of this pass."""
        low, high = self.settings.vicm_range
        count = int(round((high - low) / self.settings.vicm_step))
        found = []
        for index in range(count + 1):
            vicm = round(low + index * self.settings.vicm_step, 4)
            trial = replace(choice, vicm=vicm)
            point = search.point(trial)
            cold = self.corners.devices[search.slow_cold.name]
            try:
                headroom = search.bias(point, search.slow_cold)[1].margins["mtail"]
            except amplifier.ModelError as error:
                found.append(Common(vicm, math.nan, 0, 0.0, 0.0, 0.0, False, f"no bias at "
                                    f"{search.slow_cold.name}: {error}"))
                continue
            try:
                _, sizes, figures, misses = self.study(inputs, vicm)
            except integrator.IntegratorError as error:
                found.append(Common(vicm, headroom, 0, 0.0, 0.0, 0.0, False, str(error)))
                continue
            charge = top_charge(cold, sizes.top, sizes.top_length, search.slow_cold.vdd, vicm)
            beta = min(entry["beta"] for entry in figures.values())
            reasons = list(misses)
            if headroom < self.settings.least_headroom:
                reasons.append(f"tail headroom {headroom:.3f} V at {search.slow_cold.name}")
            try:
                reasons += search.misses(trial)
            except amplifier.ModelError as error:
                reasons.append(str(error))
            found.append(Common(vicm, headroom, sizes.top, sizes.top_length, charge * 1e15, beta, not reasons,
                                "; ".join(reasons)))
        return found

    def run(self, inputs, report=lambda text: None):
        """inputs: the amplifier's input capacitance at each corner in F, for the first pass."""
        settings = self.settings
        vicm = settings.vicm
        previous, tail, share = None, None, 1.0
        history = []
        for passes in range(1, settings.passes + 1):
            _, sizes, figures, misses = self.study(inputs, vicm)
            if misses:
                raise SizingError("the integrator's study misses at VICM " f"{vicm:g} V: " + "; ".join(misses))
            load = bench_load(figures, self.limits["load"])
            cp = max(entry["cp_pf"] for entry in figures.values())
            search = Search(self.request, settings, self.limits, self.corners, load, self.source, self.wiring,
                            self.differences)
            choice, failures = self.stable(search, vicm, tail, share)
            share = search.slew_share
            tail = round(choice.tail * 1e6)
            sweep = self.sweep(search, choice, inputs)
            meeting = [entry for entry in sweep if entry.meets]
            if not meeting:
                raise SizingError("amplifier.vicm_range: no VICM meets every row (" +
                                  "; ".join(f"{entry.vicm:g} V: {entry.reason}" for entry in sweep) + ")")
            chosen = kept_vicm(meeting)
            history.append({"pass": passes, "vicm": vicm, "cp_pf": cp, "tail_ua": tail, "chosen_vicm": chosen,
                            "slew_target_vus": search.slew_target()})
            report(f"sizing: pass {passes}, VICM {vicm:g} V, Cp {cp:.4f} pF, tail {tail} uA, slew target "
                   f"{search.slew_target():.3g} V/us, the sweep keeps {chosen:g} V")
            inputs = self.inputs(search, replace(choice, vicm=chosen))
            settled = previous is not None and abs(cp - previous) <= settings.cp_tolerance * previous
            if settled and chosen == vicm:
                return Result(search, choice, sweep, history, failures, sizes, figures, passes)
            previous, vicm = cp, chosen
        raise SizingError(f"amplifier.passes: Cp and VICM did not settle within {settings.passes} passes "
                          "(" + ", ".join(f"{entry['cp_pf']:.4f} pF at {entry['vicm']:g} V" for entry in history) + ")")


@dataclass(frozen=True)
class Result:
    search: Search
    choice: Choice
    sweep: list
    history: list
    failures: dict
    sizes: object
    figures: dict
    passes: int


# the views

PREDICTED = ("gain_db", "ugf_mhz", "pm_deg", "sr_rise_vus", "sr_fall_vus", "sr_vus", "iq_ua", "offset_systematic_mv",
             "offset_sigma_mv", "offset_pair_mv", "offset_sinks_mv", "offset_mirror_mv", "cc_pf", "rz_ohm",
             "second_mhz", "zero_mhz", "resistor_mhz", "mirror_mhz", "folding_mhz", "c1_pf", "c2_pf", "tail_ua",
             "sink_ua", "folded_ua", "second_ua", "reference_ua", "gm_id_pair", "gm1_us", "gm7_ms", "headroom_v",
             "tail_headroom_v")
CARRIED = ("gain_db_model", "ugf_mhz_model", "pm_deg_model")


def bench_point(result):
    load = result.search.load
    point = result.search.point(result.choice)
    return replace(point, load=BenchLoad(load.cs * 1e12, load.ci * 1e12, load.cp_rest * 1e12, load.applied * 1e12,
                                         load.slew_load * 1e12))


def predictions(result, request, source):
    search, choice = result.search, result.choice
    point = search.point(choice)
    load = search.load
    table = {
        "header": {"format": FORMAT, "kit": request.kit, "request": source,
                   "corners": [corner.name for corner in search.corners.all()]},
        "design": {"vicm": choice.vicm, "tail_ua": choice.tail * 1e6, "passes": result.passes,
                   "load_corner": load.corner, "cs_pf": load.cs * 1e12, "ci_pf": load.ci * 1e12,
                   "cp_pf": load.cp * 1e12, "amplifier_input_pf": load.amplifier_input * 1e12,
                   "applied_pf": load.applied * 1e12, "slew_load_pf": load.slew_load * 1e12,
                   "beta": load.beta, "cl_pf": load.cl * 1e12,
                   "gm_id": {role: gm_id_of(choice, search.settings, role) for role in ROLES}},
        "ratio": search.ratio(point),
        "leakage": leakage_table(search, point),
        "carried": search.differences or {},
        "corner": {}, "model": {}, "sweep": {},
    }
    for corner in search.corners.all():
        for section, model in (("corner", False), ("model", True)):
            figures = search.figures(point, corner, model)
            table[section][corner.name] = {key: figures[key] for key in PREDICTED + (CARRIED if search.differences
                                                                                       else ())}
    for index, entry in enumerate(result.sweep):
        # a VICM where the model found no bias has no headroom to write
        table["sweep"][f"v{index}"] = {key: value for key, value in (
            ("vicm", entry.vicm), ("tail_headroom_v", entry.tail_headroom_v), ("top_fingers", entry.top_fingers),
            ("top_length", entry.top_length), ("charge_fc", entry.charge_fc), ("beta", entry.beta),
            ("meets", 1 if entry.meets else 0)) if not (isinstance(value, float) and math.isnan(value))}
    return table


def leakage_table(search, point):
    found = search.leakage(point)
    return {"corner": search.corners.leakiest().name, "total_ua": sum(found.values()) * 1e6,
            "budget_ua": search.leakage_budget() * 1e6, "device_na": {name: value * 1e9 for name, value in found.items()}}


def report(result, table):
    """The sizing's figures as the command prints them."""
    design = table["design"]
    choice = result.choice
    lines = [f"VICM {design['vicm']:g} V after {design['passes']} passes, tail {design['tail_ua']:g} uA, pair "
             f"{choice.pair} fingers a side, Cc {choice.cc_side:g} um square, Rz {choice.rz_length:g} um",
             "gm/ID: " + ", ".join(f"{role} {value:g}" for role, value in design["gm_id"].items()),
             f"load from {design['load_corner']}: Cs {design['cs_pf']:.4f} pF, CI {design['ci_pf']:.4f} pF, Cp "
             f"{design['cp_pf']:.4f} pF (amplifier {design['amplifier_input_pf']:.4f} pF), applied "
             f"{design['applied_pf']:.3g} pF, on OUT in the slew bench {design['slew_load_pf']:.4f} pF",
             "", f"{'VICM V':>7} {'headroom V':>10} {'top fingers':>11} {'charge fC':>9} {'beta':>6} meets"]
    for entry in result.sweep:
        lines.append(f"{entry.vicm:7.3f} {entry.tail_headroom_v:10.3f} {entry.top_fingers:11d} "
                     f"{entry.charge_fc:9.2f} {entry.beta:6.3f} {'yes' if entry.meets else 'no'}")
    ratio = table["ratio"]
    lines += ["", f"slew and unity-gain frequency at {ratio['corner']}: eta {ratio['eta']:.3f}, pair gm/ID "
              f"{ratio['gm_id_pair']:.2f}, {ratio['slew_target_vus']:g} V/us needs {ratio['ugf_for_slew_mhz']:.2f} MHz "
              f"against the row's {ratio['ugf_row_mhz']:g} MHz, so the target is {ratio['ugf_target_mhz']:.2f} MHz "
              f"and the model crosses at {ratio['ugf_mhz']:.2f} MHz"]
    leaking = table["leakage"]
    devices = sorted(leaking["device_na"].items(), key=lambda item: -item[1])
    lines.append(f"power-down leakage at {leaking['corner']}: {leaking['total_ua']:.3f} uA against "
                 f"{leaking['budget_ua']:.3f} uA, " + ", ".join(f"{name} {value:.1f} nA" for name, value in devices[:3]))
    if ratio["slew_share"] < 1:
        lines.append(f"the slew row is not held: no tail current held every other row at {ratio['slew_row_vus']:g} "
                     f"V/us, so the design is kept stable at {ratio['slew_target_vus']:.3g} V/us; only source "
                     f"degeneration or a slew-boost path would hold both")
    # the offset rows' corners are the specification's
    lines += offset_misses({corner.name: table["corner"][corner.name] for corner in result.search.corners.corners},
                           result.search.settings)
    if table["carried"]:
        lines += ["", "the second pass's differences carried, extracted less modelled:",
                  f"{'corner':13} {'gain dB':>8} {'ugf ratio':>9} {'pm deg':>7}"]
        for name, entry in table["carried"].items():
            lines.append(f"{name:13} {entry['gain_db']:+8.2f} {entry['ugf_ratio']:9.3f} {entry['pm_deg']:+7.2f}")
    else:
        lines += ["", "no differences of a second pass carried"]
    lines += ["", f"{'corner':13} {'resistor':9} {'gain dB':>8} {'ugf MHz':>8} {'pm deg':>7} {'rise':>6} "
              f"{'fall':>6} {'iq uA':>7} {'vos mV':>7} {'sys mV':>7}"]
    for section, label in (("model", "model"), ("corner", "ngspice")):
        for name, figures in table[section].items():
            lines.append(f"{name:13} {label:9} {figures['gain_db']:8.2f} {figures['ugf_mhz']:8.2f} "
                         f"{figures['pm_deg']:7.2f} {figures['sr_rise_vus']:6.2f} {figures['sr_fall_vus']:6.2f} "
                         f"{figures['iq_ua']:7.2f} {figures['offset_sigma_mv']:7.3f} "
                         f"{figures['offset_systematic_mv']:+7.3f}")
    return "\n".join(lines)


def offset_misses(figures, settings):
    """Each corner of the offset rows where the sized point misses the request's offset budget, as report lines:
    the sigma over offset_sigma_mv or the systematic offset beyond offset_systematic_mv either way. The search
    holds the sigma at tt only, so these are reported and not searched."""
    found = []
    for name, entry in figures.items():
        for key in ("offset_sigma_mv", "offset_systematic_mv"):
            if key not in entry:
                raise SizingError(f"{name}: no {key} among the predictions")
        sigma, systematic = entry["offset_sigma_mv"], entry["offset_systematic_mv"]
        if not (math.isfinite(sigma) and math.isfinite(systematic)):
            raise SizingError(f"{name}: the offset figures are not numbers ({sigma!r}, {systematic!r})")
        if sigma > settings.offset_sigma_mv or abs(systematic) > settings.offset_systematic_mv:
            found.append(f"the offset row is not held at {name} by the model: sigma {sigma:.3f} mV against "
                         f"{settings.offset_sigma_mv:g} and systematic {systematic:+.3f} mV against "
                         f"{settings.offset_systematic_mv:g} either way")
    return found


@dataclass(frozen=True)
class Wiring:
    """Each net's wiring in F a finger terminal, and the couplings that the model takes apart from it in F a pair
    finger."""
    per_terminal: dict
    couplings: dict


def wiring(path, root="."):
    """The committed wiring table as the model takes it. Like the request's limits, path is taken from the
    project's root, the folder that rowgm runs in."""
    try:
        table = wirings.read_table(Path(root) / path)
        return Wiring(wirings.per_terminal(table, amplifier.NODES, wirings.KEPT), wirings.couplings(table))
    except wirings.WiringError as error:
        raise SizingError(f"amplifier.wiring: {error}") from None


def differences(path, corners, root="."):
    """The committed differences of the second pass at every corner of the model."""
    try:
        _, found = carried.read(Path(root) / path, [corner.name for corner in corners.all()])
    except carried.DifferenceError as error:
        raise SizingError(f"amplifier.differences: {error}") from None
    return found


def run(request_path, build="build", report_to=lambda text: None, trade_steps=0):
    """Sizes the amplifier of a request. Returns the files to write and the report."""
    request_path = Path(request_path)
    request = requests.read(request_path)
    table = keys.load(request_path.read_text(), str(request_path), SizingError)
    found_settings = settings(table)
    per_terminal = wiring(found_settings.wiring)
    found_limits = limits(request.limits)
    corners = Corners(request, build)
    taken = differences(found_settings.differences, corners) if found_settings.differences else None
    source = str(request_path)
    first = {corner.name: found_settings.first_input_pf * 1e-12 for corner in corners.corners}
    result = Flow(request, found_settings, found_limits, corners, source, per_terminal, taken).run(first, report_to)
    title = f"# generated by rowgm size from {source}"
    predicted = predictions(result, request, source)
    text = report(result, predicted)
    if trade_steps:
        text += "\n\n" + trade(result, trade_steps)
    folder = Path(build) / "views" / found_settings.cell
    files = [(folder / "point.toml", points.text(bench_point(result), title)),
             (folder / "predictions.toml", keys.dumps(predicted, title, SizingError))]
    return files, text


def trade(result, steps, spacing=2):
    """The designs at the kept VICM and load from the least tail current upwards, for the trade between slew,
    unity-gain frequency and current. Each line is a design of its own, with the resistor as ngspice gives it."""
    search = result.search
    least = round(result.choice.tail * 1e6)
    lines = [f"{'tail uA':>7} {'Cc pF':>6} {'m8':>4} {'ugf tt':>7} {'ugf ss_cold':>11} {'slew':>6} {'pm':>6} "
             f"{'iq uA':>6} {'vos mV':>6}  misses"]
    for step in range(steps):
        microamps = least + spacing * step
        try:
            choice = search.design(microamps * 1e-6, result.choice.vicm)
        except (SizingError, amplifier.ModelError) as error:
            lines.append(f"{microamps:7d}  {error}")
            continue
        point = search.point(choice)
        signed = search.corners.corners
        figures = {corner.name: search.figures(point, corner, model=False) for corner in signed}
        cold = search.slow_cold.name
        missed = search.misses(choice)
        lines.append(f"{microamps:7d} {figures['tt']['cc_pf']:6.3f} {choice.second:4d} {figures['tt']['ugf_mhz']:7.2f} "
                     f"{figures[cold]['ugf_mhz']:11.2f} {min(entry['sr_vus'] for entry in figures.values()):6.2f} "
                     f"{min(entry['pm_deg'] for entry in figures.values()):6.2f} "
                     f"{max(entry['iq_ua'] for entry in figures.values()):6.1f} "
                     f"{figures['tt']['offset_sigma_mv']:6.3f}  {len(missed)}")
    return "\n".join(lines)
