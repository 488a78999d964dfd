"""The first integrator around the amplifier: kT/C, Cs and CI, the split switched-RC input branch and the load that
the integrator puts on the amplifier."""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import circuit, keys, kit as kits, lookup, passives as passive_tables, tables
from .layout.xhrpoly import LEAST_LENGTH as LEAST_DRAWN
from .point import GRID, LEAST_LENGTH, model_name

FORMAT = 1
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
ROOM = 27.0

# the reference design, "A 0.6-V 82-dB Delta-Sigma Audio ADC Using Switched-RC Integrators", Sections IV-B and V
PAPER = {"vdd": 0.6, "full_scale_vpp": 0.8, "oversampling": 64, "sampling_pf": 4.8, "noise_db": -85.0}

# the least res_xhigh_po that the layout generator draws clean
LEAST_RESISTOR = LEAST_DRAWN / 1000
PASSES = 20
SIDE_STEPS = 200
SEARCH = 500
STEP = 0.001


class IntegratorError(ValueError):
    """A request that the integrator step can't meet, or a view it can't read. The message names the cause."""


# kT/C

def sampled_noise(capacitance, temperature, oversampling):
    """In-band noise power in V2, referred to the differential input: kT/C in both phases and in both halves of the
    pseudo-differential path, spread evenly from 0 to fs/2."""
    return 4 * BOLTZMANN * (temperature + KELVIN) / capacitance / oversampling


def full_scale_power(full_scale_vpp):
    """A full-scale sine, differential."""
    return (full_scale_vpp / 2) ** 2 / 2


def noise_dbfs(capacitance, temperature, oversampling, full_scale_vpp):
    return 10 * math.log10(sampled_noise(capacitance, temperature, oversampling) / full_scale_power(full_scale_vpp))


def least_sampling(level_dbfs, temperature, oversampling, full_scale_vpp):
    """The smallest Cs of one half, in F, whose sampled noise is at the level."""
    allowed = full_scale_power(full_scale_vpp) * 10 ** (level_dbfs / 10)
    return 4 * BOLTZMANN * (temperature + KELVIN) / oversampling / allowed


def paper_figures():
    """The paper's 4.8 pF read as the sum over both halves of its pseudo-differential integrator."""
    each_half = PAPER["sampling_pf"] * 1e-12 / 2
    return {temperature: noise_dbfs(each_half, temperature, PAPER["oversampling"], PAPER["full_scale_vpp"])
            for temperature in (ROOM, 85.0)}


# capacitors

def mim_capacitance(side, area, perimeter):
    """A square MIM of a side in um, in F."""
    return (area * side ** 2 + perimeter * 4 * side) * 1e-15


def mim_side(capacitance, area, perimeter):
    """The side of the smallest square MIM on the grid with at least the capacitance."""
    femto = capacitance * 1e15
    side = (-4 * perimeter + math.sqrt(16 * perimeter ** 2 + 4 * area * femto)) / (2 * area)
    return round(math.ceil(side / GRID - 1e-9) * GRID, 3)


# switches and resistor

def triode_curve(table, length, vgs, vsb, stop):
    """ID of one finger from VDS = 0 to stop, on a fine grid, for a switch in triode: the table's VDS points,
    then the monotone cubic between them."""
    if stop > table.drains[-1]:
        raise IntegratorError(f"VDS {stop:g} V is past the table's {table.drains[-1]:g} V")
    points = table.drains[table.drains <= stop + tables.STEP]
    current = np.array([table.at("ID", length, vgs, float(vds), vsb) for vds in points])
    drains = np.arange(0, stop + STEP / 2, STEP)
    return drains, np.array([float(lookup.pchip(points, current, float(vds))) for vds in drains])


def switch_drop(drains, current, fingers, resistance, driven):
    """VDS of a switch of fingers in series with a resistance across driven volts: fingers * ID(VDS) * R equals
    driven - VDS. None when the drop runs past the curve."""
    if driven <= 0:
        raise IntegratorError(f"the drive across the switch is {driven:g} V, which leaves it nothing to carry")
    mismatch = fingers * current * resistance - (driven - drains)
    crossing = np.nonzero(mismatch >= 0)[0]
    if crossing.size == 0:
        return None
    k = int(crossing[0])
    if k == 0:
        return 0.0
    low, high = mismatch[k - 1], mismatch[k]
    return float(drains[k - 1] + (drains[k] - drains[k - 1]) * -low / (high - low))


# the amplifier's input

def input_device():
    """The transistor whose gate is INN, and its model kind."""
    found = [device for device in circuit.DEVICES if device.gate == "INN"]
    if len(found) != 1:
        raise IntegratorError(f"the amplifier has {len(found)} devices on INN, expected one")
    return found[0]


def input_deck(kit, corner, netlist, parameters):
    """A follower at VICM, fed as the benches feed it, with the gate capacitance of every finger on INN printed.
    BSIM4's cgg leaves out the overlap, which is added as the tables add it."""
    text = Path(netlist).read_text()
    device = input_device()
    fingers = sorted(int(number) for number in re.findall(rf"(?mi)^x{device.name}_(\d+)\s", text))
    if not fingers or fingers != list(range(len(fingers))):
        raise IntegratorError(f"{netlist}: no fingers X{device.name}_0 onwards of the input device")
    name = model_name(kit, device.kind)
    lines = [kits.header(kit, corner, f"amplifier input capacitance at {corner.name}").rstrip("\n"),
             f".param vdd={corner.vdd:g}", f".include {Path(netlist).resolve()}", f".include {Path(parameters).resolve()}",
             "vsupply vdd 0 {vdd}", "vpd pd 0 0", "vinp inp 0 {vicm}", "iref nref 0 {ibias}",
             f"xmirror_in nref nref vdd vdd {model_name(kit, 'pfet')} w=2 l=1 nf=1",
             f"xmirror_out ibias nref vdd vdd {model_name(kit, 'pfet')} w=2 l=1 nf=1",
             "xdut vdd 0 inp out out ibias pd ota", ".control", "op"]
    for finger in fingers:
        base = f"@m.xdut.x{device.name}_{finger}.m{name}"
        lines.append(f"print {base}[cgg] {base}[cgso] {base}[cgdo] {base}[cgbo]")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", len(fingers)


def read_input(log, fingers):
    values = re.findall(r"(?m)^@m\.xdut\.\S+\[(cgg|cgso|cgdo|cgbo)\] = (\S+)\s*$", log)
    if len(values) != 4 * fingers:
        raise IntegratorError(f"the input capacitance run printed {len(values)} values, expected {4 * fingers}")
    try:
        total = sum(float(value) for _, value in values)
    except ValueError:
        raise IntegratorError("the input capacitance run printed a value that is not a number") from None
    if not math.isfinite(total) or total <= 0:
        raise IntegratorError(f"the input capacitance run gave {total!r} F")
    return total


def amplifier_input(kit, corners, netlist, parameters, folder, workers=None):
    """The amplifier's gate capacitance on INN at each corner, in F, from one operating point a corner."""
    for path in (netlist, parameters):
        if not Path(path).is_file():
            raise IntegratorError(f"{path}: no such view; `rowgm views` writes it")

    def one(corner):
        deck, fingers = input_deck(kit, corner, netlist, parameters)
        try:
            log = kits.run(Path(folder) / corner.name, deck)
        except kits.KitError as error:
            raise IntegratorError(str(error)) from None
        return corner.name, read_input(log, fingers)

    with ThreadPoolExecutor(max_workers=workers or len(corners)) as pool:
        return dict(pool.map(one, corners))


# sizing

def fewest(holds, low, high):
    """The least count from low to high for which holds is true, holds being false below some count and true
    from it on; high + 1 when it never holds."""
    if low > high or not holds(high):
        return high + 1
    while low < high:
        middle = (low + high) // 2
        low, high = (low, middle) if holds(middle) else (middle + 1, high)
    return low


@dataclass(frozen=True)
class Sizes:
    cs_side: float
    ci_side: float
    resistor_length: float
    reset_n: int
    reset_p: int
    top: int
    reset_n_length: float = LEAST_LENGTH["nfet"]
    reset_p_length: float = LEAST_LENGTH["pfet"]
    top_length: float = LEAST_LENGTH["nfet"]

    def length(self, device):
        return {"nfet": self.reset_n_length, "pfet": self.reset_p_length}[device]


class Study:
    """The branch and the load of one request, from the transistor tables, the passives table and the amplifier's
    input capacitance at each corner."""

    def __init__(self, request, corners, devices, passives, amplifier_input, vicm):
        self.request = request
        self.settings = request.integrator
        self.corners = corners
        self.devices = devices
        self.passives = passives
        self.amplifier_input = amplifier_input
        self.vicm = vicm
        self.width = self.settings.resistor_width
        for corner in corners:
            if corner.name not in amplifier_input or corner.name not in devices:
                raise IntegratorError(f"{corner.name}: no tables or no amplifier input capacitance")
        self._curves = {}
        self._looked_up = {}

    # passives

    def mim(self, corner, side):
        area, perimeter = self.passives.mim(corner.cap)
        return mim_capacitance(side, area, perimeter)

    def resistor(self, length, setting, temperature, model=True):
        """One split half's resistor, 2 R1, in ohm. The model's sheet holds the body's temperature coefficient,
        which ngspice drops."""
        sheet = self.passives.sheet(setting, self.width, temperature, model=model)
        return sheet * length / self.width + 2 * self.passives.end(setting, self.width, temperature)

    def corner_resistor(self, corner, length, model=True):
        return self.resistor(length, corner.res, corner.temp, model)

    def least_resistor(self, length):
        return self.resistor(length, "low", 85.0)

    def ratio(self, sizes):
        area, perimeter = self.passives.mim("nominal")
        return (2 * mim_capacitance(sizes.cs_side, area, perimeter)
                / mim_capacitance(sizes.ci_side, area, perimeter))

    # switches

    def input_swing(self, corner):
        quarter = self.settings.full_scale_vpp / 4
        return corner.vdd / 2 - quarter, corner.vdd / 2 + quarter

    def curve(self, corner, device, length):
        key = (corner.name, device, length)
        if key not in self._curves:
            low, high = self.input_swing(corner)
            self._curves[key] = triode_curve(self.devices[corner.name][device], length, corner.vdd, 0.0,
                                             max(high, corner.vdd - low))
        return self._curves[key]

    def reset_drop(self, corner, device, fingers, length, resistance, vin):
        """VDS of a reset switch at the end of phase 2, after equation (1): the nfet from VX to VSS, the pfet from
        VDD to VX. None when the drop runs past the table."""
        drains, current = self.curve(corner, device, length)
        driven = vin if device == "nfet" else corner.vdd - vin
        return switch_drop(drains, current, fingers, resistance, driven)

    def gain_error(self, corner, device, fingers, length, resistance, vin, ratio):
        """Equation (3) for one split half, with Cs/CI as the integrator's coefficient."""
        drop = self.reset_drop(corner, device, fingers, length, resistance, vin)
        if drop is None:
            return math.inf
        return ratio * drop / (vin if device == "nfet" else corner.vdd - vin)

    def reset_resistance(self, corner, device, fingers, length, drop):
        drains, current = self.curve(corner, device, length)
        return drop / (fingers * float(np.interp(drop, drains, current)))

    def _lookup(self, corner, device, quantity, length, vgs, vds, vsb):
        key = (corner.name, device, quantity, length, vgs, vds, vsb)
        if key not in self._looked_up:
            table = self.devices[corner.name][device]
            if quantity == "RON":
                self._looked_up[key] = table.on_resistance(vgs, length, vds, vsb)
            else:
                self._looked_up[key] = table.at(quantity, length, vgs, vds, vsb)
        return self._looked_up[key]

    def top_resistance(self, corner, fingers, length):
        """A top-plate switch, gate at VDD and source at VICM, near VDS = 0."""
        return self._lookup(corner, "nfet", "RON", length, corner.vdd - self.vicm, tables.STEP, self.vicm) / fingers

    def lengths(self, device):
        """Switch lengths to try: the table's, up to 1 um, since the kit's shortest devices have the highest
        threshold and longer ones only add area."""
        return [float(length) for length in self.devices[self.corners[0].name][device].lengths if length <= 1.0]

    def parasitics(self, corner, sizes):
        """Capacitance in F that the switches add: on the virtual ground in each phase, on the top plate while it
        samples, and on the two bottom-plate nodes together."""
        top = sizes.top_length
        drive = corner.vdd - self.vicm
        on = (self._lookup(corner, "nfet", "CDD", top, drive, tables.STEP, self.vicm)
              + self._lookup(corner, "nfet", "CSS", top, drive, tables.STEP, self.vicm))
        off = self._lookup(corner, "nfet", "CDD", top, 0.0, tables.STEP, self.vicm)
        middle = corner.vdd / 2
        bottom = (sizes.reset_n * self._lookup(corner, "nfet", "CDD", sizes.reset_n_length, 0.0, middle, 0.0)
                  + sizes.reset_p * self._lookup(corner, "pfet", "CDD", sizes.reset_p_length, 0.0, middle, 0.0))
        return {"phase2": sizes.top * (on + off), "phase1": sizes.top * off, "top": sizes.top * (on / 2 + off),
                "bottom": bottom}

    # settling

    def residue(self, series, bottom, sampling, top_node, switch):
        """The share of the charge step still missing on Cs at the end of the window, and the slower time
        constant, from the two-node network of phase 1: the source and both halves' resistors in parallel into the
        bottom plates, Cs across to the top plate, and the sampling switch from there to VICM. The top plate floats
        in the gap before phase 1 while the bottom plates follow the input, so the error starts on the top plate."""
        capacitance = np.array([[bottom + sampling, -sampling], [-sampling, sampling + top_node]])
        rates, modes = np.linalg.eig(np.linalg.solve(capacitance, np.diag([1 / series, 1 / switch])))
        if np.any(np.abs(np.imag(rates)) > 0) or np.any(np.real(rates) <= 0):
            raise IntegratorError("the phase 1 network has no decaying time constants")
        rates, modes = np.real(rates), np.real(modes)
        start = np.array([0.0, -1.0])
        weights = np.linalg.solve(modes, start)
        end = modes @ (weights * np.exp(-rates * self.settings.window_ns * 1e-9))
        return abs((end[0] - end[1]) / (start[0] - start[1])), 1 / rates.min()

    def corner_residue(self, corner, sizes, length, top_resistance, model=True):
        parasitic = self.parasitics(corner, sizes)
        series = self.settings.source_ohm + self.corner_resistor(corner, length, model) / 2
        return self.residue(series, parasitic["bottom"], 2 * self.mim(corner, sizes.cs_side), parasitic["top"],
                            top_resistance)

    # sizing steps

    def capacitors(self, sizes):
        """Cs from the noise at its smallest corner and from the feedback factor at every corner, CI from Cs/CI."""
        settings = self.settings
        ratio, beta = settings.sampling_to_integrating, settings.least_feedback
        spare = (1 - beta) / ratio - beta
        if spare <= 0:
            raise IntegratorError(f"integrator.sampling_to_integrating: at Cs/CI = {ratio:g} no Cs reaches a "
                                  f"feedback factor of {beta:g}")
        noise = least_sampling(settings.noise_dbfs, settings.noise_temperature, settings.oversampling,
                               settings.full_scale_vpp)
        area, perimeter = self.passives.mim("nominal")
        wanted = noise
        for corner in self.corners:
            scale = self.passives.mim(corner.cap)[0] / area
            wanted = max(wanted, noise / scale, beta * self.virtual_ground(corner, sizes) / (scale * spare))
        cs_side = mim_side(wanted / 2, area, perimeter)
        ci_side = mim_side(2 * mim_capacitance(cs_side, area, perimeter) / ratio, area, perimeter)

        # CI is drawn for Cs/CI at the nominal MIM, and a corner's own perimeter share moves that ratio, so beta
        # at ff fell to 0.499997 on the point of the wide fingers; Cs grows by grid steps until every corner holds
        for _ in range(SIDE_STEPS):
            if all(self.feedback(corner, sizes, cs_side, ci_side) >= beta for corner in self.corners):
                return cs_side, ci_side
            cs_side = round(cs_side + GRID, 3)
            ci_side = mim_side(2 * mim_capacitance(cs_side, area, perimeter) / ratio, area, perimeter)
        raise IntegratorError(f"integrator.least_feedback: Cs grown by {SIDE_STEPS} grid steps still leaves beta "
                              f"under {beta:g} at a corner")

    def feedback(self, corner, sizes, cs_side, ci_side):
        """beta in phase 2 at a corner, with that corner's MIM."""
        integrating = self.mim(corner, ci_side)
        return integrating / (integrating + 2 * self.mim(corner, cs_side) + self.virtual_ground(corner, sizes))

    def virtual_ground(self, corner, sizes, phase="phase2"):
        """Cp: the amplifier's input, the wiring allowance and the switches."""
        return (self.amplifier_input[corner.name] + self.settings.wiring_pf * 1e-12
                + self.parasitics(corner, sizes)[phase])

    def resistor_length(self, sizes, share=None):
        """The longest 2 R1 on the grid that settles to the residue at every corner, with the kit's model. With a
        share, the top-plate switch is taken at that share of R1 instead of its sizes."""
        def switch(corner, length):
            if share is not None:
                return share * self.corner_resistor(corner, length) / 2
            return self.top_resistance(corner, sizes.top, sizes.top_length)

        def worst(length):
            return max(self.corner_residue(corner, sizes, length, switch(corner, length))[0]
                       for corner in self.corners)

        bound = self.settings.residue
        if worst(LEAST_RESISTOR) > bound:
            raise IntegratorError(f"integrator.residue: even the least res_xhigh_po ({LEAST_RESISTOR:g} um) "
                                  f"leaves a residue of {worst(LEAST_RESISTOR):.3g}, above {bound:g}")
        short, long = LEAST_RESISTOR, 2 * LEAST_RESISTOR
        for _ in range(PASSES * 2):
            if worst(long) > bound:
                break
            short, long = long, 2 * long
        else:
            raise IntegratorError(f"integrator.residue: no res_xhigh_po length reaches a residue of {bound:g}")
        for _ in range(40):
            middle = (short + long) / 2
            short, long = (middle, long) if worst(middle) <= bound else (short, middle)
        return round(math.floor(short / GRID + 1e-9) * GRID, 3)

    def least_area(self, device, meets):
        """The switch of least gate area, as (fingers, length), for which meets(fingers, length) holds. The
        shortest length wins a tie."""
        best = None
        for length in self.lengths(device):
            for fingers in range(1, SEARCH + 1):
                if best is not None and fingers * length >= best[0] * best[1]:
                    break
                if meets(fingers, length):
                    best = (fingers, length)
                    break
        return best

    def top_switch(self, resistor_length):
        """The top-plate switches, within the request's share of R1 at every corner."""
        share = self.settings.top_switch_share
        found = self.least_area("nfet", lambda fingers, length: all(
            self.top_resistance(corner, fingers, length)
            <= share * self.corner_resistor(corner, resistor_length) / 2 for corner in self.corners))
        if found is None:
            raise IntegratorError(f"integrator.top_switch_share: no top-plate switch of {SEARCH} fingers or fewer is "
                                  f"within {share:g} of R1")
        return found

    def worst_gain_error(self, device, fingers, length, least, ratio):
        """At the smallest resistor, with every corner's switch, at the input that loads the switch most."""
        found = (0.0, None)
        for corner in self.corners:
            low, high = self.input_swing(corner)
            error = self.gain_error(corner, device, fingers, length, least, high if device == "nfet" else low,
                                    ratio)
            found = max(found, (error, corner.name), key=lambda pair: pair[0])
        return found

    def difference(self, corner, sizes, least, ratio):
        """The nfet half's gain error less the pfet half's, at VDD/2, where their difference leaves common-mode
        charge behind every clock."""
        middle = corner.vdd / 2
        return (self.gain_error(corner, "nfet", sizes.reset_n, sizes.reset_n_length, least, middle, ratio)
                - self.gain_error(corner, "pfet", sizes.reset_p, sizes.reset_p_length, least, middle, ratio))

    def worst_difference(self, sizes, least, ratio):
        return max(((abs(self.difference(corner, sizes, least, ratio)), corner.name) for corner in self.corners),
                   key=lambda pair: pair[0])

    def reset_switches(self, sizes, least, ratio):
        """The least-area nfet and pfet that keep each half's gain error within the bound, then the fewest added
        fingers, nfet count first, that bring the halves within their difference."""
        settings = self.settings
        chosen = {}
        for device in ("nfet", "pfet"):
            chosen[device] = self.least_area(device, lambda fingers, length, device=device: self.worst_gain_error(
                device, fingers, length, least, ratio)[0] <= settings.gain_error)
            if chosen[device] is None:
                raise IntegratorError(f"integrator.gain_error: no {device} reset switch of {SEARCH} fingers or "
                                      f"fewer keeps the gain error within {settings.gain_error:g}")
        (least_n, length_n), (least_p, length_p) = chosen["nfet"], chosen["pfet"]
        bound = settings.halves_difference
        for nfets in range(least_n, SEARCH + 1):
            trial = replace(sizes, reset_n=nfets, reset_n_length=length_n, reset_p_length=length_p)
            first, last = least_p, SEARCH
            for corner in self.corners:
                target = self.gain_error(corner, "nfet", nfets, length_n, least, corner.vdd / 2, ratio)
                error = lambda pfets: self.gain_error(corner, "pfet", pfets, length_p, least, corner.vdd / 2, ratio)
                # the pfet half's error falls as fingers are added, so each corner allows one run of counts
                first = max(first, fewest(lambda pfets: error(pfets) <= target + bound, first, SEARCH))
                last = min(last, fewest(lambda pfets: error(pfets) < target - bound, first, SEARCH + 1) - 1)
            if first <= last:
                return replace(trial, reset_p=first)
        raise IntegratorError(f"integrator.halves_difference: no reset switches of {SEARCH} fingers or fewer keep "
                              f"the halves within {bound:g}")

    def size(self):
        """Capacitors, resistor and switches in turn until none changes. Returns the sizes and the passes."""
        sizes = Sizes(0.0, 0.0, 0.0, 1, 1, 1)
        for passes in range(1, PASSES + 1):
            cs_side, ci_side = self.capacitors(sizes)
            step = replace(sizes, cs_side=cs_side, ci_side=ci_side)

            # the top-plate switch at its share of R1, then R1 with that switch, which is no worse
            top, top_length = self.top_switch(self.resistor_length(step, self.settings.top_switch_share))
            step = replace(step, top=top, top_length=top_length)
            step = replace(step, resistor_length=self.resistor_length(step))
            length = step.resistor_length
            found = self.reset_switches(step, self.least_resistor(length), self.ratio(step))
            if found == sizes:
                return found, passes
            sizes = found
        raise IntegratorError(f"integrator: the capacitors, resistor and switches did not settle in {PASSES} passes")

    # figures

    def figures(self, corner, sizes, model=True):
        """The branch and its load at a corner, with the corner's resistor as the kit's model gives it or, with
        model False, as ngspice simulates it."""
        ratio = self.ratio(sizes)
        half = self.corner_resistor(corner, sizes.resistor_length, model)
        top_resistance = self.top_resistance(corner, sizes.top, sizes.top_length)
        residue, tau = self.corner_residue(corner, sizes, sizes.resistor_length, top_resistance, model)
        low, high = self.input_swing(corner)
        drops = {}
        for device, fingers in (("nfet", sizes.reset_n), ("pfet", sizes.reset_p)):
            for name, vin in (("high", high), ("low", low), ("middle", corner.vdd / 2)):
                drops[device, name] = self.reset_drop(corner, device, fingers, sizes.length(device), half, vin)
                if drops[device, name] is None:
                    raise IntegratorError(f"{corner.name}: the {device} reset switch drops more than its table "
                                          f"covers at {vin:g} V")
        sampling = 2 * self.mim(corner, sizes.cs_side)
        integrating = self.mim(corner, sizes.ci_side)
        phase2 = self.virtual_ground(corner, sizes, "phase2")
        phase1 = self.virtual_ground(corner, sizes, "phase1")
        total = integrating + sampling + phase2
        middle = corner.vdd / 2
        return {
            "vdd": corner.vdd, "vin_high": high, "vin_low": low,
            "r_half_ohm": half, "cs_pf": sampling * 1e12, "ci_pf": integrating * 1e12,
            "ron_n_ohm": self.reset_resistance(corner, "nfet", sizes.reset_n, sizes.reset_n_length,
                                               drops["nfet", "high"]),
            "ron_p_ohm": self.reset_resistance(corner, "pfet", sizes.reset_p, sizes.reset_p_length,
                                               drops["pfet", "low"]),
            "ron_sample_ohm": top_resistance, "tau_ns": tau * 1e9, "residue": residue,
            "vx_n_high": drops["nfet", "high"], "vx_n_low": drops["nfet", "low"],
            "vx_p_high": corner.vdd - drops["pfet", "high"], "vx_p_low": corner.vdd - drops["pfet", "low"],
            "gain_error_n": ratio * drops["nfet", "high"] / high,
            "gain_error_p": ratio * drops["pfet", "low"] / (corner.vdd - low),
            "gain_error_difference": ratio * abs(drops["nfet", "middle"] - drops["pfet", "middle"]) / middle,
            "amplifier_input_pf": self.amplifier_input[corner.name] * 1e12,
            "cp_pf": phase2 * 1e12,
            "beta": integrating / total,
            "cl_pf": (sampling + integrating * (sampling + phase2) / total) * 1e12,
            "phase1_ohm": half / 2,
            "phase1_beta": integrating / (integrating + phase1),
            "phase1_cl_pf": integrating * phase1 / (integrating + phase1) * 1e12,
        }

    def worst(self, sizes):
        """The figures that the bounds judge, each at its worst corner."""
        settings = self.settings
        design = {corner.name: self.figures(corner, sizes) for corner in self.corners}
        least = self.least_resistor(sizes.resistor_length)
        ratio = self.ratio(sizes)
        residue = max((figures["residue"], name) for name, figures in design.items())
        beta = min((figures["beta"], name) for name, figures in design.items())
        smallest = min((figures["cs_pf"], name) for name, figures in design.items())
        return {
            "residue": residue,
            "gain_error_n": self.worst_gain_error("nfet", sizes.reset_n, sizes.reset_n_length, least, ratio),
            "gain_error_p": self.worst_gain_error("pfet", sizes.reset_p, sizes.reset_p_length, least, ratio),
            "gain_error_difference": self.worst_difference(sizes, least, ratio),
            "beta": beta,
            "noise_dbfs": (noise_dbfs(smallest[0] * 1e-12, settings.noise_temperature, settings.oversampling,
                                      settings.full_scale_vpp), smallest[1]),
            "least_r_half_ohm": (least, "res low, 85 C"),
        }


BOUNDS = (("residue", "residue", max), ("gain_error_n", "gain_error", max), ("gain_error_p", "gain_error", max),
          ("gain_error_difference", "halves_difference", max), ("beta", "least_feedback", min),
          ("noise_dbfs", "noise_dbfs", max))


def judge(worst, settings):
    """Every bound that a worst figure misses, as messages. A figure above its bound (below, for beta) misses."""
    misses = []
    for figure, key, sense in BOUNDS:
        if figure not in worst:
            misses.append(f"{figure}: not computed")
            continue
        value, corner = worst[figure]
        bound = getattr(settings, key)
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            misses.append(f"{figure}: {value!r} at {corner} is not a number")
        elif (value > bound) if sense is max else (value < bound):
            misses.append(f"{figure}: {value:.4g} at {corner}, against the bound integrator.{key} = {bound:g}")
    return misses


# views

NAMES = {"reset_n": "nfet", "reset_p": "pfet", "sample": "nfet", "transfer": "nfet"}


def netlist(kit, sizes, width, source):
    """One pseudo-differential half's split input branch, one kit instance a finger."""
    side = f"{sizes.cs_side:g}"
    resistor = model_name(kit, "xhrpoly", width)
    lines = [f"* generated by rowgm integrator from {source}",
             ".subckt src_branch IN VG VCM PH1 PH2 PH2B VDD VSS",
             f"Xr_n IN xn VSS {resistor} l={sizes.resistor_length:g}",
             f"Xr_p IN xp VSS {resistor} l={sizes.resistor_length:g}",
             f"Xcs_n top xn {model_name(kit, 'mim')} w={side} l={side}",
             f"Xcs_p top xp {model_name(kit, 'mim')} w={side} l={side}"]
    switches = (("reset_n", sizes.reset_n, sizes.reset_n_length, "xn PH2 VSS VSS"),
                ("reset_p", sizes.reset_p, sizes.reset_p_length, "xp PH2B VDD VDD"),
                ("sample", sizes.top, sizes.top_length, "top PH1 VCM VSS"),
                ("transfer", sizes.top, sizes.top_length, "top PH2 VG VSS"))
    for name, fingers, length, terminals in switches:
        lines += [f"X{name}_{finger} {terminals} {model_name(kit, NAMES[name])} w=1 l={length:g} nf=1"
                  for finger in range(fingers)]
    lines += [".ends src_branch", ""]
    return "\n".join(lines)


def parameters(settings, sizes, figures, source):
    """What the branch and integrator benches need beside the branch's netlist. Times in seconds."""
    return "\n".join([
        f"* generated by rowgm integrator from {source}",
        f".param period={settings.period_ns:.6g}n gap={settings.gap_ns:g}n edge={settings.edge_ns:g}n "
        f"window={settings.window_ns:.6g}n",
        f".param source_ohm={settings.source_ohm:g} full_scale={settings.full_scale_vpp:g} "
        f"cs_pf={figures['cs_pf']:.5g} ci_pf={figures['ci_pf']:.5g} ci_side={sizes.ci_side:g} "
        f"wiring_pf={settings.wiring_pf:g}",
        "",
    ])


def branch_table(study, sizes, passes, worst, kit, version, sources):
    settings = study.settings
    nominal = next(corner for corner in study.corners if corner.name == "tt") if any(
        corner.name == "tt" for corner in study.corners) else study.corners[0]
    figures = study.figures(nominal, sizes)
    paper = paper_figures()
    return {
        "header": {"format": FORMAT, "kit": kit, "ngspice": version, "request": sources[0], "point": sources[1]},
        "timing": {"clock_mhz": settings.clock_mhz, "period_ns": settings.period_ns, "gap_ns": settings.gap_ns,
                   "edge_ns": settings.edge_ns, "window_ns": settings.window_ns},
        "noise": {
            "paper_dbfs_27c": paper[ROOM], "paper_dbfs_85c": paper[85.0],
            "least_cs_pf": 1e12 * least_sampling(settings.noise_dbfs, settings.noise_temperature,
                                                 settings.oversampling, settings.full_scale_vpp),
            "drawn_dbfs": worst["noise_dbfs"][0], "drawn_dbfs_corner": worst["noise_dbfs"][1],
        },
        "sizes": {
            "cs_side_um": sizes.cs_side, "ci_side_um": sizes.ci_side,
            "cs_pf": figures["cs_pf"], "ci_pf": figures["ci_pf"], "cs_to_ci": study.ratio(sizes),
            "resistor_model": model_name(kit, "xhrpoly", study.width), "resistor_width_um": study.width,
            "resistor_length_um": sizes.resistor_length,
            "reset_n_fingers": sizes.reset_n, "reset_n_length_um": sizes.reset_n_length,
            "reset_p_fingers": sizes.reset_p, "reset_p_length_um": sizes.reset_p_length,
            "top_fingers": sizes.top, "top_length_um": sizes.top_length, "passes": passes,
        },
        "design": {
            **{f"{name}": value for name, (value, _) in worst.items()},
            **{f"{name}_corner": corner for name, (_, corner) in worst.items()},
            **{corner.name: study.figures(corner, sizes) for corner in study.corners},
        },
        "prediction": {corner.name: study.figures(corner, sizes, model=False) for corner in study.corners},
    }


def load_table(study, sizes, kit, sources):
    design = {corner.name: study.figures(corner, sizes) for corner in study.corners}
    keys = ("beta", "cl_pf", "cs_pf", "ci_pf", "cp_pf", "amplifier_input_pf", "phase1_ohm", "phase1_beta",
            "phase1_cl_pf")
    return {
        "header": {"format": FORMAT, "kit": kit, "request": sources[0], "point": sources[1]},
        "load": {
            "beta": min(figures["beta"] for figures in design.values()),
            "cl_pf": max(figures["cl_pf"] for figures in design.values()),
            "phase1_ohm": min(min(figures["phase1_ohm"] for figures in design.values()),
                              study.least_resistor(sizes.resistor_length) / 2),
            "phase1_beta": min(figures["phase1_beta"] for figures in design.values()),
            "cs_to_ci": study.ratio(sizes),
        },
        "corner": {name: {key: figures[key] for key in keys} for name, figures in design.items()},
    }


def report(table):
    """The study's figures as the command prints them."""
    noise, sizes, design = table["noise"], table["sizes"], table["design"]
    lines = [
        f"kT/C of the paper's {PAPER['sampling_pf']:g} pF at {PAPER['vdd']:g} V ({PAPER['sampling_pf'] / 2:g} pF a "
        f"half, both phases, {PAPER['full_scale_vpp']:g} Vpp differential, OSR {PAPER['oversampling']}): "
        f"{noise['paper_dbfs_27c']:.2f} dBFS at 27 C, {noise['paper_dbfs_85c']:.2f} dBFS at 85 C, against "
        f"{PAPER['noise_db']:g} dB",
        f"least Cs a half for the request's noise level: {noise['least_cs_pf']:.4f} pF; drawn Cs gives "
        f"{noise['drawn_dbfs']:.2f} dBFS at {noise['drawn_dbfs_corner']}",
        f"Cs {sizes['cs_pf']:.4f} pF (two MIMs of {sizes['cs_side_um']:g} um), CI {sizes['ci_pf']:.4f} pF "
        f"({sizes['ci_side_um']:g} um), 2 R1 {sizes['resistor_length_um']:g} um of {sizes['resistor_model']}, "
        f"reset {sizes['reset_n_fingers']} nfet and {sizes['reset_p_fingers']} pfet fingers, top-plate switches "
        f"{sizes['top_fingers']} fingers, {sizes['passes']} passes",
        f"worst: residue {design['residue']:.3g} ({design['residue_corner']}), gain error "
        f"{100 * design['gain_error_n']:.3f} % nfet ({design['gain_error_n_corner']}) and "
        f"{100 * design['gain_error_p']:.3f} % pfet ({design['gain_error_p_corner']}), halves "
        f"{100 * design['gain_error_difference']:.3f} % apart ({design['gain_error_difference_corner']}), beta "
        f"{design['beta']:.3f} ({design['beta_corner']})",
    ]
    header = f"{'corner':8} {'2R1 kOhm':>9} {'tau ns':>7} {'residue':>9} {'GE n %':>7} {'GE p %':>7} " \
             f"{'beta':>6} {'CL pF':>6} {'Cp pF':>6}"
    lines.append(header)
    for name, figures in design.items():
        if isinstance(figures, dict):
            lines.append(f"{name:8} {figures['r_half_ohm'] / 1e3:9.2f} {figures['tau_ns']:7.2f} "
                         f"{figures['residue']:9.3g} {100 * figures['gain_error_n']:7.3f} "
                         f"{100 * figures['gain_error_p']:7.3f} {figures['beta']:6.3f} {figures['cl_pf']:6.3f} "
                         f"{figures['cp_pf']:6.3f}")
    return "\n".join(lines)


def study(request, point, build="build", workers=None):
    """Sizes the branch of a request around the committed design point. Returns the files to write."""
    if point.kit != request.kit:
        raise IntegratorError(f"the design point's kit {point.kit} is not the request's {request.kit}")
    corners = kits.corners(request.limits)
    version = kits.ngspice_version()
    devices = {}
    for corner in corners:
        devices[corner.name] = {device: lookup.Device(
            tables.path_of(build, corner.name, device, request.finger_width, request.finger_width),
            kit=request.kit, device=device, corner=corner.name, finger_width=request.finger_width)
            for device in tables.DEVICES}
    found_passives = passive_tables.read(passive_tables.path_of(build), request.kit, request.finger_widths)
    views = Path(build) / "views" / point.cell
    amplifier = amplifier_input(request.kit, corners, views / f"{point.cell}.spice",
                                views / f"{point.cell}.params.spice", Path(build) / "integrator" / "input", workers)
    the_study = Study(request, corners, devices, found_passives, amplifier, point.vicm)
    sizes, passes = the_study.size()
    worst = the_study.worst(sizes)
    misses = judge(worst, request.integrator)
    if misses:
        raise IntegratorError("the sized branch misses: " + "; ".join(misses))

    sources = (request.source, point.source)
    source = " and ".join(sources)
    title = f"# generated by rowgm integrator from {source}"
    branch = branch_table(the_study, sizes, passes, worst, request.kit, version, sources)
    nominal = branch["design"].get("tt") or next(value for value in branch["design"].values()
                                                 if isinstance(value, dict))
    folder = Path(build) / "views" / "integrator"
    files = [
        (folder / "branch.toml", keys.dumps(branch, title, IntegratorError)),
        (folder / "load.toml", keys.dumps(load_table(the_study, sizes, request.kit, sources), title, IntegratorError)),
        (folder / "branch.spice", netlist(request.kit, sizes, the_study.width, source)),
        (folder / "branch.params.spice", parameters(request.integrator, sizes, nominal, source)),
    ]
    return files, report(branch)
