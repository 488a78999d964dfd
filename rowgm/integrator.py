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

# the pfet reset's middle node, held at VICM in phase 1, must stay within this of it against the rail device's
# leakage, and reach it within this share of the window
HOLD_DROP = 0.01
HOLD_SETTLING = 0.1

# R1 and the switches' leakage are sized for the residue less this share of it. The model leaves out the transfer
# switch's channel charge, which lowers the top plate as phase 2 ends and so shrinks the summed plate error where
# phase 1 starts at the top of the swing, by 0.08 to 0.1 V of 0.8 V in the branch transient
RESIDUE_MARGIN = 0.15

# the pfet reset's rail device leaks into VICM through the hold switch in phase 1; at 0.35 um it took 106 uA there at
# ff, 85 C, ten times the 0.5 um device's
RAIL_LEAST_LENGTH = 0.5

# the reset switches' leakage may take what the settling leaves of the residue at a corner, and at least this share
# of it, so that the corner where the settling binds still leaves the switches room; the nfet is sized within half
LEAKAGE_SHARE = 0.2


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


def stack_drop(curves, resistance, driven):
    """VDS across switches in series with a resistance across driven volts, each curve being one switch's (VDS, ID)
    with its fingers. None when the current runs past a curve."""
    if driven <= 0:
        raise IntegratorError(f"the drive across the switch is {driven:g} V, which leaves it nothing to carry")

    def drop(current):
        return sum(float(np.interp(current, carried, drains)) for drains, carried in curves)

    most = min(float(carried[-1]) for _, carried in curves)
    if most * resistance + drop(most) < driven:
        return None
    low, high = 0.0, min(most, driven / resistance)
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if middle * resistance + drop(middle) < driven else (low, middle)
    return drop((low + high) / 2)


def table_corner(corner, known):
    """The table of a branch corner: one of the same process and temperature, since the supply sets only the bias.
    None when there is none."""
    return next((other for other in known if other.process == corner.process and other.temp == corner.temp), None)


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
    reset_rail: int = 1
    reset_rail_length: float = LEAST_LENGTH["pfet"]
    hold: int = 1
    hold_length: float = LEAST_LENGTH["nfet"]

    def stages(self, device):
        """A reset switch as (fingers, length) from its rail to the plate: the nfet alone, the pfet as its rail
        device from VDD to the middle node and its plate device (reset_p) from there to xp."""
        if device == "nfet":
            return ((self.reset_n, self.reset_n_length),)
        return ((self.reset_rail, self.reset_rail_length), (self.reset_p, self.reset_p_length))


class Study:
    """The branch and the load of one request, from the transistor tables, the passives table and the amplifier's
    input capacitance at each corner."""

    def __init__(self, request, corners, devices, passives, amplifier_input, vicm, hot=()):
        """hot: (corner, tables) of the branch corners beyond the limits', where only phase 1 is judged."""
        self.request = request
        self.settings = request.integrator
        self.corners = corners
        self.devices = dict(devices)
        self.passives = passives
        self.amplifier_input = amplifier_input
        self.vicm = vicm
        self.width = self.settings.resistor_width
        for corner in corners:
            if corner.name not in amplifier_input or corner.name not in devices:
                raise IntegratorError(f"{corner.name}: no tables or no amplifier input capacitance")
        self.hot = []
        for corner, found in hot:
            if corner.name in self.devices:
                raise IntegratorError(f"{corner.name}: a branch corner repeats a corner of the study")
            self.devices[corner.name] = found
            self.hot.append(corner)
        self.leaky = (*corners, *self.hot)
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

    def reset_drop(self, corner, device, stages, resistance, vin):
        """VDS of a reset switch at the end of phase 2, after equation (1): the nfet from VX to VSS, the pfet's two
        devices from VDD to VX. None when the drop runs past the table. The plate device is read at the rail
        device's VGS, a few millivolts more than its own."""
        driven = vin if device == "nfet" else corner.vdd - vin
        if len(stages) == 1:
            fingers, length = stages[0]
            drains, current = self.curve(corner, device, length)
            return switch_drop(drains, current, fingers, resistance, driven)
        curves = []
        for fingers, length in stages:
            drains, current = self.curve(corner, device, length)
            curves.append((drains, fingers * current))
        return stack_drop(curves, resistance, driven)

    def gain_error(self, corner, device, stages, resistance, vin, ratio):
        """Equation (3) for one split half, with Cs/CI as the integrator's coefficient."""
        drop = self.reset_drop(corner, device, stages, resistance, vin)
        if drop is None:
            return math.inf
        return ratio * drop / (vin if device == "nfet" else corner.vdd - vin)

    def reset_resistance(self, corner, device, stages, drop, resistance, driven):
        if len(stages) == 1:
            fingers, length = stages[0]
            drains, current = self.curve(corner, device, length)
            return drop / (fingers * float(np.interp(drop, drains, current)))
        return drop * resistance / (driven - drop)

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

    def off_current(self, corner, device, length, vgs, vds, vsb):
        """One finger's drain current while off, in A. A bias past the table's gate or body axis is read at its
        edge, which can only overstate the current."""
        table = self.devices[corner.name][device]
        return self._lookup(corner, device, "ID", length, max(vgs, float(table.gates[0])), vds,
                            min(vsb, float(table.bodies[-1])))

    def leakage(self, corner, sizes, vin):
        """The off reset switches' currents in phase 1 at an input, in A: into xp from the pfet's plate device, whose
        gate at VDD stands above both its terminals, and out of xn through the nfet."""
        vdd, vicm = corner.vdd, self.vicm
        if vin >= vicm:
            into_p = -sizes.reset_p * self.off_current(corner, "pfet", sizes.reset_p_length, vin - vdd, vin - vicm,
                                                       vdd - vin)
        else:
            into_p = sizes.reset_p * self.off_current(corner, "pfet", sizes.reset_p_length, vicm - vdd, vicm - vin,
                                                      vdd - vicm)
        out_of_n = sizes.reset_n * self.off_current(corner, "nfet", sizes.reset_n_length, 0.0, vin, 0.0)
        return into_p, out_of_n

    def leakage_series(self, corner, length):
        """What a plate's leakage flows through to the ideal source: its half's resistor, and the source resistance
        that both halves share, once for each plate."""
        return self.corner_resistor(corner, length) + 2 * self.settings.source_ohm

    def leakage_error(self, corner, sizes, vin, length):
        """The error in V that the leakage leaves on the summed plate voltage v(xn) + v(xp) - 2 v(top)."""
        into_p, out_of_n = self.leakage(corner, sizes, vin)
        return self.leakage_series(corner, length) * (into_p - out_of_n)

    def sampled_residue(self, corner, sizes, length, top_resistance):
        """The settling residue and the leakage's error together, each a share of the summed plate error where
        phase 1 starts, the greater of the two ends of the swing."""
        return max(settled + abs(self.leakage_error(corner, sizes, vin, length)) / start
                   for vin, (settled, _, start) in self.input_residues(corner, sizes, length, top_resistance).items())

    def lengths(self, device):
        """Switch lengths to try: the table's, up to 1 um, since the kit's shortest devices have the highest
        threshold and longer ones only add area."""
        return [float(length) for length in self.devices[self.corners[0].name][device].lengths if length <= 1.0]

    def parasitics(self, corner, sizes):
        """Capacitance in F that the switches add: on the virtual ground in each phase, on the top plate while it
        samples, and on each bottom-plate node, these at VDD/2."""
        top = sizes.top_length
        drive = corner.vdd - self.vicm
        on = (self._lookup(corner, "nfet", "CDD", top, drive, tables.STEP, self.vicm)
              + self._lookup(corner, "nfet", "CSS", top, drive, tables.STEP, self.vicm))
        off = self._lookup(corner, "nfet", "CDD", top, 0.0, tables.STEP, self.vicm)
        plate = corner.vdd / 2
        bottom_n = sizes.reset_n * self._lookup(corner, "nfet", "CDD", sizes.reset_n_length, 0.0, plate, 0.0)
        bottom_p = sizes.reset_p * self._lookup(corner, "pfet", "CDD", sizes.reset_p_length, 0.0, corner.vdd - plate,
                                                0.0)
        return {"phase2": sizes.top * (on + off), "phase1": sizes.top * off, "top": sizes.top * (on / 2 + off),
                "bottom": bottom_n + bottom_p, "bottom_n": bottom_n, "bottom_p": bottom_p}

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

    def halves_residue(self, resistor, bottom_n, bottom_p, sampling, top_node, switch, drive):
        """The same share with each half's plate on its own node, for halves that differ, and the slowest time
        constant: each plate through its own resistor to the input node, which reaches the ideal source through the
        source resistance. The plates leave phase 2 at VSS and VDD with the top plate at VICM, and follow the input
        with the top plate floating through the gap and the falling edge before phase 1, whose start the residue is
        measured from. drive is the input less VICM's share: (vin, VDD - vin) away from the plates' rails. The share
        is of the summed plate voltage v(xn) + v(xp) - 2 v(top). The sampling switch conducts through about half of
        phase 1's rising edge, which is counted."""
        half = sampling / 2
        own = 1 / resistor
        shared = own ** 2 / (2 * own + 1 / self.settings.source_ohm) if self.settings.source_ohm > 0 else own / 2
        capacitance = np.array([[bottom_n + half, 0.0, -half], [0.0, bottom_p + half, -half],
                                [-half, -half, sampling + top_node]])
        plates = np.array([[own - shared, -shared, 0.0], [-shared, own - shared, 0.0], [0.0, 0.0, 0.0]])

        def settle(conductance, state, time):
            rates, modes = np.linalg.eig(np.linalg.solve(capacitance, conductance))
            if np.any(np.abs(np.imag(rates)) > 0) or np.any(np.real(rates) < -1e-3):
                raise IntegratorError("the phase 1 network has no decaying time constants")
            rates, modes = np.real(rates), np.real(modes)
            return modes @ (np.linalg.solve(modes, state) * np.exp(-rates * time)), rates

        gap = (self.settings.gap_ns + self.settings.edge_ns) * 1e-9
        start, _ = settle(plates, np.array([-drive[0], drive[1], 0.0]), gap)
        conductance = plates.copy()
        conductance[2, 2] = 1 / switch
        end, rates = settle(conductance, start, (self.settings.window_ns + self.settings.edge_ns / 2) * 1e-9)
        summed = np.array([1.0, 1.0, -2.0])
        if not abs(summed @ start) > 0:
            raise IntegratorError("the summed plate voltage starts phase 1 settled")
        return abs(summed @ end / (summed @ start)), 1 / rates.min(), abs(summed @ start)

    def corner_residue(self, corner, sizes, length, top_resistance, model=True):
        """The residue and the slowest time constant at the end of the swing that settles slower."""
        return max(found[:2] for found in self.input_residues(corner, sizes, length, top_resistance, model).values())

    def input_residues(self, corner, sizes, length, top_resistance, model=True):
        """(residue, slowest time constant, summed plate error where phase 1 starts) at each end of the swing."""
        parasitic = self.parasitics(corner, sizes)
        resistor = self.corner_resistor(corner, length, model)
        return {vin: self.halves_residue(resistor, parasitic["bottom_n"], parasitic["bottom_p"],
                                         2 * self.mim(corner, sizes.cs_side), parasitic["top"], top_resistance,
                                         (vin, corner.vdd - vin)) for vin in self.input_swing(corner)}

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
        """The longest 2 R1 on the grid that settles to the residue at every corner, with the kit's model, the
        switches' leakage counted. With a share, the top-plate switch is taken at that share of R1 instead of its
        sizes."""
        def switch(corner, length):
            if share is not None:
                return share * self.corner_resistor(corner, length) / 2
            return self.top_resistance(corner, sizes.top, sizes.top_length)

        def worst(length):
            return max(self.sampled_residue(corner, sizes, length, switch(corner, length)) for corner in self.leaky)

        bound = self.settings.residue / (1 + RESIDUE_MARGIN)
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

    def worst_gain_error(self, device, stages, least, ratio):
        """At the smallest resistor, with every corner's switch, at the input that loads the switch most."""
        found = (0.0, None)
        for corner in self.corners:
            low, high = self.input_swing(corner)
            error = self.gain_error(corner, device, stages, least, high if device == "nfet" else low, ratio)
            found = max(found, (error, corner.name), key=lambda pair: pair[0])
        return found

    def difference(self, corner, sizes, least, ratio):
        """The nfet half's gain error less the pfet half's, at VDD/2, where their difference leaves common-mode
        charge behind every clock."""
        middle = corner.vdd / 2
        return (self.gain_error(corner, "nfet", sizes.stages("nfet"), least, middle, ratio)
                - self.gain_error(corner, "pfet", sizes.stages("pfet"), least, middle, ratio))

    def worst_difference(self, sizes, least, ratio):
        return max(((abs(self.difference(corner, sizes, least, ratio)), corner.name) for corner in self.corners),
                   key=lambda pair: pair[0])

    # leakage allowance

    def allowance(self, sizes):
        """The reset switches' largest off current together in A at every leaky corner and end of the swing: what
        the settling leaves of the residue, over the resistance that the current flows through."""
        found = {}
        bound = self.settings.residue / (1 + RESIDUE_MARGIN)
        for corner in self.leaky:
            settling = self.input_residues(corner, sizes, sizes.resistor_length,
                                           self.top_resistance(corner, sizes.top, sizes.top_length))
            for vin, (settled, _, start) in settling.items():
                found[corner.name, vin] = (max(bound - settled, LEAKAGE_SHARE * bound) * start
                                           / self.leakage_series(corner, sizes.resistor_length))
        return found

    def leaks_within(self, sizes, allowance, device):
        """Whether the device's leakage, or with device None both switches' together, fits the allowance."""
        for corner in self.leaky:
            for vin in self.input_swing(corner):
                into_p, out_of_n = self.leakage(corner, sizes, vin)
                current = {"pfet": abs(into_p), "nfet": abs(out_of_n), None: abs(into_p) + abs(out_of_n)}[device]
                if current > allowance[corner.name, vin]:
                    return False
        return True

    # reset switches

    def left_by(self, sizes, allowance):
        """What the nfet's own leakage leaves the pfet of the switches' allowance."""
        return {(corner.name, vin): allowance[corner.name, vin] - self.leakage(corner, sizes, vin)[1]
                for corner in self.leaky for vin in self.input_swing(corner)}

    def nfet_reset(self, sizes, least, ratio, allowance):
        """The nfet of least gate area within the gain error, whose leakage fits. Fewest fingers at each length,
        since added fingers only leak more."""
        best = None
        for length in self.lengths("nfet"):
            fingers = fewest(lambda count: self.worst_gain_error("nfet", ((count, length),), least, ratio)[0]
                             <= self.settings.gain_error, 1, SEARCH)
            if fingers > SEARCH or (best is not None and fingers * length >= best[0] * best[1]):
                continue
            if self.leaks_within(replace(sizes, reset_n=fingers, reset_n_length=length), allowance, "nfet"):
                best = (fingers, length)
        return best

    def pfet_conditions(self, least, ratio, targets):
        """(corner, drive, largest drop) that the pfet must meet: its gain error at the bottom of the swing, and at
        VDD/2 its target, within the difference of the nfet half at its fewest fingers."""
        found = []
        for corner in self.corners:
            low, _ = self.input_swing(corner)
            found.append((corner, corner.vdd - low, self.settings.gain_error * (corner.vdd - low) / ratio))
            found.append((corner, corner.vdd / 2, targets[corner.name] * (corner.vdd / 2) / ratio))
        return found

    def meets(self, stages, least, ratio, targets):
        if self.worst_gain_error("pfet", stages, least, ratio)[0] > self.settings.gain_error:
            return False
        return all(self.gain_error(corner, "pfet", stages, least, corner.vdd / 2, ratio) <= targets[corner.name]
                   for corner in self.corners)

    def rail_fingers(self, plate, plate_length, rail_length, least, conditions):
        """The fewest rail-device fingers that keep the pfet's drop within each condition with this plate device: at
        the largest drop the load line gives the current, the plate device takes its drop at that current and the
        rail device must carry it in what is left. None when no count does."""
        needed = 0.0
        for corner, driven, most in conditions:
            current = (driven - most) / least
            drains, per_finger = self.curve(corner, "pfet", plate_length)
            if current / plate > per_finger[-1]:
                return None
            left = most - float(np.interp(current / plate, per_finger, drains))
            if left <= 0:
                return None
            drains, per_finger = self.curve(corner, "pfet", rail_length)
            needed = max(needed, current / float(np.interp(left, drains, per_finger)))
        fingers = max(1, math.ceil(needed - 1e-9))
        return fingers if fingers <= SEARCH else None

    def pfet_reset(self, sizes, least, ratio, allowance, targets):
        """The pfet pair of least gate area within the gain error and its targets at VDD/2, whose plate device's
        leakage fits: the plate device at any of the table's lengths and up to the fingers that its leakage allows,
        the rail device at the switch lengths from RAIL_LEAST_LENGTH with its fewest fingers. The smaller plate
        device wins a tie."""
        conditions = self.pfet_conditions(least, ratio, targets)
        candidates = []
        for plate_length in (float(length) for length in self.devices[self.corners[0].name]["pfet"].lengths):
            worst = 0.0
            for corner in self.leaky:
                for vin in self.input_swing(corner):
                    into_p, _ = self.leakage(corner, replace(sizes, reset_p=1, reset_p_length=plate_length), vin)
                    worst = max(worst, abs(into_p) / allowance[corner.name, vin])
            most = SEARCH if worst == 0 else min(SEARCH, math.floor(1 / worst))
            for plate in range(1, most + 1):
                # a plate device alone larger than twice the least pair so far can't come first
                if candidates and plate * plate_length >= 2 * min(candidates)[0]:
                    break
                for rail_length in [length for length in self.lengths("pfet") if length >= RAIL_LEAST_LENGTH]:
                    rail = self.rail_fingers(plate, plate_length, rail_length, least, conditions)
                    if rail is not None:
                        candidates.append((plate * plate_length + rail * rail_length, plate, plate_length, rail,
                                           rail_length))

        # the drops at the bound are read off the tables' curves, so each candidate is checked in full, in order of
        # area, with rail fingers added until it meets
        for _, plate, plate_length, rail, rail_length in sorted(candidates):
            while rail <= SEARCH and not self.meets(((rail, rail_length), (plate, plate_length)), least, ratio,
                                                    targets):
                rail += 1
            if rail <= SEARCH:
                return plate, plate_length, rail, rail_length
        return None

    def reset_switches(self, sizes, least, ratio):
        """The least-area nfet and pfet reset switches that keep each half's gain error within the bound and their
        leakage within its share, then the fewest added fingers, nfet and then the pfet's rail device, that bring
        the halves within their difference."""
        settings = self.settings
        allowance = self.allowance(sizes)
        found_n = self.nfet_reset(sizes, least, ratio, {key: value / 2 for key, value in allowance.items()})
        if found_n is None:
            raise IntegratorError(f"integrator.gain_error: no nfet reset switch of {SEARCH} fingers or fewer keeps "
                                  f"the gain error within {settings.gain_error:g} and its leakage within the residue")
        nfet = replace(sizes, reset_n=found_n[0], reset_n_length=found_n[1])
        targets = {corner.name: self.gain_error(corner, "nfet", nfet.stages("nfet"), least, corner.vdd / 2, ratio)
                   + settings.halves_difference for corner in self.corners}
        found_p = self.pfet_reset(sizes, least, ratio, self.left_by(nfet, allowance), targets)
        if found_p is None:
            raise IntegratorError(f"integrator.gain_error: no pfet reset switch of {SEARCH} fingers or fewer keeps "
                                  f"the gain error within {settings.gain_error:g} and its leakage within the residue")
        (least_n, length_n), (plate, plate_length, least_rail, rail_length) = found_n, found_p
        bound = settings.halves_difference
        for nfets in range(least_n, SEARCH + 1):
            trial = replace(sizes, reset_n=nfets, reset_n_length=length_n, reset_p=plate,
                            reset_p_length=plate_length, reset_rail_length=rail_length)
            if not self.leaks_within(trial, allowance, None):
                break
            first, last = least_rail, SEARCH
            for corner in self.corners:
                target = self.gain_error(corner, "nfet", trial.stages("nfet"), least, corner.vdd / 2, ratio)
                error = lambda rails: self.gain_error(corner, "pfet", replace(trial, reset_rail=rails).stages("pfet"),
                                                      least, corner.vdd / 2, ratio)
                # the pfet half's error falls as rail fingers are added, so each corner allows one run of counts
                first = max(first, fewest(lambda rails: error(rails) <= target + bound, first, SEARCH))
                last = min(last, fewest(lambda rails: error(rails) < target - bound, first, SEARCH + 1) - 1)
            if first <= last:
                return replace(trial, reset_rail=first)
        raise IntegratorError(f"integrator.halves_difference: no reset switches of {SEARCH} fingers or fewer keep "
                              f"the halves within {bound:g}")

    def middle_capacitance(self, corner, sizes):
        """The pfet reset's middle node in phase 1, both pfets off."""
        vdd, vicm = corner.vdd, self.vicm
        return (sizes.reset_rail * self._lookup(corner, "pfet", "CDD", sizes.reset_rail_length, 0.0, vdd - vicm, 0.0)
                + sizes.reset_p * self._lookup(corner, "pfet", "CDD", sizes.reset_p_length, 0.0, vdd / 2, 0.0))

    def rail_leakage(self, corner, sizes):
        """The pfet rail device's current from VDD into VICM through the hold switch in phase 1, in A."""
        return sizes.reset_rail * self.off_current(corner, "pfet", sizes.reset_rail_length, 0.0,
                                                   corner.vdd - self.vicm, 0.0)

    def hold_resistance(self, corner, fingers, length):
        return self._lookup(corner, "nfet", "RON", length, corner.vdd - self.vicm, tables.STEP, self.vicm) / fingers

    def hold_switch(self, sizes):
        """The fewest fingers at the least length that hold the middle node within HOLD_DROP of VICM against the
        rail device's leakage and bring it there within HOLD_SETTLING of the window, at every leaky corner."""
        length = LEAST_LENGTH["nfet"]
        window = self.settings.window_ns * 1e-9

        def holds(fingers):
            return all(self.hold_resistance(corner, fingers, length) * self.rail_leakage(corner, sizes) <= HOLD_DROP
                       and self.hold_resistance(corner, fingers, length) * self.middle_capacitance(corner, sizes)
                       <= HOLD_SETTLING * window for corner in self.leaky)

        fingers = fewest(holds, 1, SEARCH)
        if fingers > SEARCH:
            raise IntegratorError(f"no hold switch of {SEARCH} fingers or fewer keeps the pfet reset's middle node "
                                  f"within {HOLD_DROP:g} V of VICM")
        return replace(sizes, hold=fingers, hold_length=length)

    def size(self):
        """Capacitors, resistor and switches in turn until none changes. Returns the sizes and the passes."""
        # no plate device at first, whose leakage would bound R1 before the switches are sized
        sizes = Sizes(0.0, 0.0, 0.0, 1, 0, 1)
        history = []
        for passes in range(1, PASSES + 1):
            cs_side, ci_side = self.capacitors(sizes)
            step = replace(sizes, cs_side=cs_side, ci_side=ci_side)

            # the top-plate switch at its share of R1, then R1 with that switch, which is no worse
            top, top_length = self.top_switch(self.resistor_length(step, self.settings.top_switch_share))
            step = replace(step, top=top, top_length=top_length)
            step = replace(step, resistor_length=self.resistor_length(step))
            length = step.resistor_length
            found = self.hold_switch(self.reset_switches(step, self.least_resistor(length), self.ratio(step)))
            if found == sizes:
                return found, passes

            # R1 and the switches can step between a few grid points, each pass's R1 seeing the last pass's plates;
            # the cycle's shortest R1 that meets every bound with its own switches is taken
            if found in history:
                for candidate in sorted(history[history.index(found):], key=lambda entry: entry.resistor_length):
                    if self.sizing_holds(candidate):
                        return candidate, passes
                raise IntegratorError("integrator: the capacitors, resistor and switches cycle and no size of the "
                                      "cycle meets every bound")
            history.append(found)
            sizes = found
        raise IntegratorError(f"integrator: the capacitors, resistor and switches did not settle in {PASSES} passes")

    def sizing_holds(self, sizes):
        """Every bound of the request, the residue with the sizing's margin."""
        if judge(self.worst(sizes), self.settings):
            return False
        bound = self.settings.residue / (1 + RESIDUE_MARGIN)
        return all(self.sampled_residue(corner, sizes, sizes.resistor_length,
                                        self.top_resistance(corner, sizes.top, sizes.top_length)) <= bound
                   for corner in self.leaky)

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
        for device in ("nfet", "pfet"):
            for name, vin in (("high", high), ("low", low), ("middle", corner.vdd / 2)):
                drops[device, name] = self.reset_drop(corner, device, sizes.stages(device), half, vin)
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
            "ron_n_ohm": self.reset_resistance(corner, "nfet", sizes.stages("nfet"), drops["nfet", "high"], half,
                                               high),
            "ron_p_ohm": self.reset_resistance(corner, "pfet", sizes.stages("pfet"), drops["pfet", "low"], half,
                                               corner.vdd - low),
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
            **self.phase1(corner, sizes, model),
        }

    def phase1(self, corner, sizes, model=True):
        """The sampled charge's figures at a corner, the leakage's error at each end of the swing among them."""
        length = sizes.resistor_length
        settling = self.input_residues(corner, sizes, length, self.top_resistance(corner, sizes.top,
                                                                                  sizes.top_length), model)
        low, high = self.input_swing(corner)
        series = self.corner_resistor(corner, length, model) + 2 * self.settings.source_ohm
        errors, sampled = {}, 0.0
        for name, vin in (("high", high), ("low", low)):
            into_p, out_of_n = self.leakage(corner, sizes, vin)
            errors[name] = series * (into_p - out_of_n)
            settled, _, start = settling[vin]
            sampled = max(sampled, settled + abs(errors[name]) / start)
        return {
            "leakage_high_mv": 1e3 * errors["high"], "leakage_low_mv": 1e3 * errors["low"],
            "sampled_residue": sampled, "rail_leakage_ua": 1e6 * self.rail_leakage(corner, sizes),
        }

    def hot_figures(self, corner, sizes, model=True):
        """Phase 1 at a branch corner beyond the limits'."""
        settled, tau = self.corner_residue(corner, sizes, sizes.resistor_length,
                                           self.top_resistance(corner, sizes.top, sizes.top_length), model)
        low, high = self.input_swing(corner)
        return {"vdd": corner.vdd, "vin_high": high, "vin_low": low,
                "r_half_ohm": self.corner_resistor(corner, sizes.resistor_length, model), "tau_ns": tau * 1e9,
                "residue": settled, **self.phase1(corner, sizes, model)}

    def worst(self, sizes):
        """The figures that the bounds judge, each at its worst corner."""
        settings = self.settings
        design = {corner.name: self.figures(corner, sizes) for corner in self.corners}
        least = self.least_resistor(sizes.resistor_length)
        ratio = self.ratio(sizes)
        residue = max((figures["residue"], name) for name, figures in design.items())
        sampled = max([(figures["sampled_residue"], name) for name, figures in design.items()]
                      + [(self.phase1(corner, sizes)["sampled_residue"], corner.name) for corner in self.hot])
        beta = min((figures["beta"], name) for name, figures in design.items())
        smallest = min((figures["cs_pf"], name) for name, figures in design.items())
        return {
            "residue": residue,
            "sampled_residue": sampled,
            "gain_error_n": self.worst_gain_error("nfet", sizes.stages("nfet"), least, ratio),
            "gain_error_p": self.worst_gain_error("pfet", sizes.stages("pfet"), least, ratio),
            "gain_error_difference": self.worst_difference(sizes, least, ratio),
            "beta": beta,
            "noise_dbfs": (noise_dbfs(smallest[0] * 1e-12, settings.noise_temperature, settings.oversampling,
                                      settings.full_scale_vpp), smallest[1]),
            "least_r_half_ohm": (least, "res low, 85 C"),
        }


BOUNDS = (("residue", "residue", max), ("sampled_residue", "residue", max), ("gain_error_n", "gain_error", max), ("gain_error_p", "gain_error", max),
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

NAMES = {"reset_n": "nfet", "reset_p_rail": "pfet", "reset_p": "pfet", "reset_p_hold": "nfet", "sample": "nfet",
         "transfer": "nfet"}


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
                ("reset_p_rail", sizes.reset_rail, sizes.reset_rail_length, "xm PH2B VDD VDD"),
                ("reset_p", sizes.reset_p, sizes.reset_p_length, "xp PH2B xm VDD"),
                ("reset_p_hold", sizes.hold, sizes.hold_length, "xm PH1 VCM VSS"),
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
            "reset_p_rail_fingers": sizes.reset_rail, "reset_p_rail_length_um": sizes.reset_rail_length,
            "reset_p_hold_fingers": sizes.hold, "reset_p_hold_length_um": sizes.hold_length,
            "top_fingers": sizes.top, "top_length_um": sizes.top_length, "passes": passes,
        },
        "design": {
            **{f"{name}": value for name, (value, _) in worst.items()},
            **{f"{name}_corner": corner for name, (_, corner) in worst.items()},
            **{corner.name: study.figures(corner, sizes) for corner in study.corners},
        },
        "prediction": {corner.name: study.figures(corner, sizes, model=False) for corner in study.corners},
        "hot": {corner.name: study.hot_figures(corner, sizes) for corner in study.hot},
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
        f"reset {sizes['reset_n_fingers']} nfet fingers of {sizes['reset_n_length_um']:g} um and pfets of "
        f"{sizes['reset_p_rail_fingers']} x {sizes['reset_p_rail_length_um']:g} um (rail) and "
        f"{sizes['reset_p_fingers']} x {sizes['reset_p_length_um']:g} um (plate), held by "
        f"{sizes['reset_p_hold_fingers']} nfet fingers, top-plate switches "
        f"{sizes['top_fingers']} fingers, {sizes['passes']} passes",
        f"worst: residue {design['residue']:.3g} ({design['residue_corner']}), gain error "
        f"{100 * design['gain_error_n']:.3f} % nfet ({design['gain_error_n_corner']}) and "
        f"{100 * design['gain_error_p']:.3f} % pfet ({design['gain_error_p_corner']}), halves "
        f"{100 * design['gain_error_difference']:.3f} % apart ({design['gain_error_difference_corner']}), beta "
        f"{design['beta']:.3f} ({design['beta_corner']}), sampled charge's residue {design['sampled_residue']:.3g} "
        f"({design['sampled_residue_corner']})",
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
    lines.append(f"{'corner':11} {'2R1 kOhm':>9} {'residue':>9} {'leak high mV':>12} {'leak low mV':>11} "
                 f"{'sampled':>9} {'to VICM uA':>10}")
    for name, figures in {**{key: value for key, value in design.items() if isinstance(value, dict)},
                          **table.get("hot", {})}.items():
        lines.append(f"{name:11} {figures['r_half_ohm'] / 1e3:9.2f} {figures['residue']:9.3g} "
                     f"{figures['leakage_high_mv']:12.4f} {figures['leakage_low_mv']:11.4f} "
                     f"{figures['sampled_residue']:9.3g} {figures['rail_leakage_ua']:10.4f}")
    return "\n".join(lines)


def hot_corners(request, device_of):
    """(corner, tables) of each branch corner beyond the limits' that the request sizes for and that has a table of
    its process and temperature; device_of(table corner, device) gives the table."""
    known = (*kits.corners(request.limits), *request.tables.corners)
    found = []
    for corner in request.integrator.corners:
        if corner.name in request.integrator.unsized:
            continue
        table = table_corner(corner, known)
        if table is not None:
            found.append((corner, {device: device_of(table, device) for device in tables.DEVICES}))
    return found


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
    the_study = Study(request, corners, devices, found_passives, amplifier, point.vicm,
                      hot_corners(request, lambda known, device: lookup.Device(
                          tables.path_of(build, known.name, device, request.finger_width, request.finger_width),
                          kit=request.kit, device=device, corner=known.name, finger_width=request.finger_width)))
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
