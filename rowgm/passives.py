"""Mismatch slopes of the kit's transistors and the MIM and res_xhigh_po figures from a few ngspice runs, and their
reader."""

import math
import re
import shutil
import threading
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import keys, kit as kits, rawfile
from .lookup import pchip, pchip_slopes
from .point import KITS, RESISTOR_WIDTHS, model_name
from .tables import DEVICES, DRAINS, STEP, TableError, table_corners

FORMAT = 3
NAME = "passives.toml"
SETTINGS = ("nominal", "high", "low")
ROOM = 27.0
MISMATCH_CORNER = "tt"
PROCESS = "tt"

# pair current densities in A per square (ID L / W): the reference density of the slope figures, and the quarter
# decades above and below it, which span gm/ID 3.5 to 27 for the nfet and 3.4 to 26 for the pfet
REFERENCE = {"nfet": 3e-6, "pfet": 1e-6}
STEPS = {"nfet": (-4, 10), "pfet": (-4, 16)}
DECADES = 0.25

# the pairs' drain-source voltage in V. A diode's drain follows its gate, so its output conductance takes part of
# each step, and in weak inversion its drain falls to 0.1 V, out of saturation. A diode then understates the share
# that a saturated pair sees by up to 13 %.
VDS = 0.6

# the pairs' gates are swept over the tables' drain axis, 0 to 1.26 V, since at tt even the weakest density is
# reached above 0 V
GATES = DRAINS


def densities(device):
    """The densities in A per square, from strong to weak inversion."""
    first, last = STEPS[device]
    return tuple(float(f"{REFERENCE[device] * 10 ** (-DECADES * step):.7g}") for step in range(first, last + 1))


# capacitor sides and resistor lengths in um
SIDES = (10.0, 30.0)
LENGTHS = (10.0, 20.0)
DRIVE = 0.01
FREQUENCY = 1e6
SPREAD = 1e-3

PARAMETERS = {
    "rs": "sw_sky130_fd_pr__res_xhigh_po_rs",
    "head": "sw_poly_head_res",
    "ca": "sw_cap_mim_ca",
    "dw": "sw_cap_mim_dw",
}
COEFFICIENTS = ("tc1", "tc2", "tnom")


class PassivesError(TableError):
    """A passives table that can't be built or read. The message names the file, run or key."""


def path_of(build):
    return Path(build) / "tables" / NAME


def label(width):
    """The mismatch section of a finger width, with the kit's p for a point (w1, w0p42)."""
    return "w" + f"{width:g}".replace(".", "p")


def _xhigh_po(path):
    """The res_xhigh_po subcircuit of the kit's model file, continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise PassivesError(f"{path}: no such model file")
    text = re.sub(r"\n\+", " ", path.read_text())
    block = re.search(r"(?ms)^\.subckt\s+sky130_fd_pr__res_xhigh_po\s.*?^\.ends\b", text)
    if not block:
        raise PassivesError(f"{path}: no sky130_fd_pr__res_xhigh_po subcircuit")
    return block[0]


def body_coefficients(path):
    """The tc1, tc2 and tnom expressions of the body resistor's model in the res_xhigh_po subcircuit."""
    block = _xhigh_po(path)
    body = re.search(r"(?m)^rbody\s+\S+\s+\S+\s+(\w+)\s", block)
    if not body:
        raise PassivesError(f"{path}: the res_xhigh_po subcircuit has no rbody line naming a model")
    line = re.search(rf"(?m)^\.model\s+{body[1]}\s+r\s+(.*)$", block)
    if not line:
        raise PassivesError(f"{path}: the res_xhigh_po subcircuit has no .model {body[1]} line")
    fields = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[1]))
    missing = [key for key in COEFFICIENTS if key not in fields]
    if missing:
        raise PassivesError(f"{path}: .model {body[1]} gives no {', '.join(missing)}")
    return {key: fields[key].strip("{}").strip() for key in COEFFICIENTS}


def body_length_offset(path):
    """How much shorter than drawn the res_xhigh_po body is, in um: the d of its leff = {l-d}."""
    found = re.findall(r"\bleff\s*=\s*\{\s*l\s*-\s*(\d+\.?\d*(?:e[-+]?\d+)?)\s*\}", _xhigh_po(path), re.I)
    if len(found) != 1:
        raise PassivesError(f"{path}: the res_xhigh_po subcircuit gives no single leff = {{l-d}}")
    return float(found[0])


def mismatch_deck(kit, corner, device, width, lengths, pairs, seed):
    """Every device of every pair has its drain held at VDS by its own source and its gate driven from node g, which
    one dc sweep steps over GATES. The devices have their own drain and gate nodes, because with two shared nodes
    ngspice took 2.2 s to reorder the matrix of 2000 devices."""
    name = KITS[kit][device]
    sign = 1 if device == "nfet" else -1
    title = f"{device} mismatch pairs at {corner.name}, {width:g} um fingers"
    lines = [kits.header(kit, corner, title, mismatch=True, seed=seed).rstrip("\n"),
             f"vslope slope 0 {{sw_mm_vth0_{name}}}", "vg g 0 0"]
    saves = []
    for block, length in enumerate(lengths):
        for index in range(2 * pairs):
            k = block * 2 * pairs + index
            lines += [f"vd{k} d{k} 0 {sign * VDS:g}", f"eg{k} g{k} 0 g 0 1",
                      f"x{k} d{k} g{k} 0 0 {name} w={width:g} l={length:g} nf=1"]
            saves.append("save " + " ".join(f"@m.x{k}.m{name}[{quantity}]" for quantity in ("vth", "gm", "id")))
    stop = sign * GATES[-1]
    lines += [".control", "set filetype=binary", *saves, "save v(g) v(slope)",
              f"dc vg 0 {stop:g} {sign * STEP:g}", "write sweep.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def passives_deck(kit, corner, coefficients, temperatures):
    """Kit parameters are read back as the values of voltage sources, so ngspice evaluates them at the corner."""
    lines = [kits.header(kit, corner, f"mim and res_xhigh_po at res {corner.res}, cap {corner.cap}").rstrip("\n")]

    # kit parameters
    expressions = dict(PARAMETERS, **coefficients)
    lines += [f"v{key} p{key} 0 {{{expression}}}" for key, expression in expressions.items()]
    lines.append("btemperature ptemperature 0 v = temper")

    # resistors
    k = 0
    for width in RESISTOR_WIDTHS:
        for length in LENGTHS:
            lines += [f"vr{k} r{k} 0 {DRIVE:g}", f"xr{k} r{k} 0 0 {model_name(kit, 'xhrpoly', width)} l={length:g}"]
            k += 1

    # capacitors
    for k, side in enumerate(SIDES):
        lines += [f"vc{k} c{k} 0 0 ac 1", f"xc{k} c{k} 0 {KITS[kit]['mim']} w={side:g} l={side:g}"]

    lines += [".control", "set filetype=binary", "set appendwrite"]
    for temperature in temperatures:
        lines += [f"option temp={temperature:g}", "op", "write op.raw",
                  f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", "write ac.raw", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _plots(path, count):
    try:
        plots = rawfile.read(path)
    except rawfile.RawError as error:
        raise PassivesError(str(error)) from None
    if len(plots) != count:
        raise PassivesError(f"{path}: {len(plots)} plots, expected {count}")
    return [vectors for _, vectors in plots]


def _vector(vectors, key, where, size):
    """The points of a node voltage v(key), a branch current i(key) or a device quantity @key, which ngspice may
    write bare or wrapped in either."""
    found = [vectors[label] for label in (key, f"v({key})", f"i({key})") if label in vectors]
    if len(found) != 1 or found[0].size != size:
        raise PassivesError(f"{where}: ngspice wrote no {key} of {size} point{'s' if size > 1 else ''}")
    if not np.all(np.isfinite(found[0])):
        raise PassivesError(f"{where}: {key} is not finite")
    return found[0]


def _value(vectors, key, where):
    value = _vector(vectors, key, where, 1)[0]
    return complex(value) if np.iscomplexobj(value) else float(value)


def _hermite(values, slopes, axis, segment, position):
    """A cubic Hermite of each row of values at its own segment and position (0 to 1) along axis."""
    rows = np.arange(values.shape[0])
    h = axis[segment + 1] - axis[segment]
    t = position
    return ((2 * t**3 - 3 * t**2 + 1) * values[rows, segment] + (t**3 - 2 * t**2 + t) * h * slopes[rows, segment]
            + (-2 * t**3 + 3 * t**2) * values[rows, segment + 1] + (t**3 - t**2) * h * slopes[rows, segment + 1])


def _gates_at(axis, currents, current, where):
    """The gate voltage at which each row of currents (rising along axis) reaches current, on the monotone cubic of
    log current, as (segment, position) along axis."""
    logs = np.log(currents)
    goal = math.log(current)
    segment = np.sum(logs < goal, axis=1) - 1
    if np.any(segment < 0) or np.any(segment > axis.size - 2):
        raise PassivesError(f"{where}: the sweep from {axis[0]:g} to {axis[-1]:g} V does not reach {current:g} A "
                            f"in every device")
    slopes = pchip_slopes(axis, logs)
    low, high = np.zeros(segment.size), np.ones(segment.size)
    # bisection, since the cubic is monotone on its segment; 50 halvings leave 1e-15 of the 20 mV step
    for _ in range(50):
        middle = (low + high) / 2
        below = _hermite(logs, slopes, axis, segment, middle) < goal
        low = np.where(below, middle, low)
        high = np.where(below, high, middle)
    return segment, (low + high) / 2


def collect_mismatch(folder, kit, device, width, lengths, pairs):
    """Per density and length: the current, the mean gm/ID and overdrive, the pair's sigma and slopes, the reported
    threshold's slope, and the share of a threshold step that reaches the gate (the fit of the gate steps to the
    threshold steps). Each device's gate voltage at the density's current is found on its swept curve."""
    name = KITS[kit][device]
    swept = densities(device)
    path = Path(folder) / "sweep.raw"
    where = str(path)
    (vectors,) = _plots(path, 1)
    sign = 1 if device == "nfet" else -1
    count = GATES.size
    axis = sign * _vector(vectors, "g", where, count)
    if np.abs(axis - GATES).max() > 1e-9:
        raise PassivesError(f"{where}: the swept gate voltages are not the pairs' grid")
    section = {"model": name, "width": width, "lengths": list(lengths), "pairs": pairs, "vds": VDS,
               "kit_slope": 1e3 * float(_vector(vectors, "slope", where, count)[0]), "densities": list(swept),
               "reference": REFERENCE[device]}

    figures = ("current", "gm_id", "overdrive", "pair_sigma", "pair_slope", "device_slope", "threshold_slope",
               "gate_per_threshold")
    columns = {key: np.empty((len(swept), len(lengths))) for key in figures}
    for block, length in enumerate(lengths):
        devices = range(block * 2 * pairs, (block + 1) * 2 * pairs)
        quantities = {quantity: np.array([_vector(vectors, f"@m.x{k}.m{name}[{quantity}]", where, count)
                                          for k in devices]) for quantity in ("vth", "gm", "id")}
        currents = quantities["id"]
        if np.any(currents <= 0) or np.any(np.diff(currents, axis=1) <= 0):
            raise PassivesError(f"{where}: a device at l = {length:g} carries a current that does not rise with VGS")
        ratios = quantities["gm"] / currents
        ratio_slopes = pchip_slopes(axis, ratios)
        rows = np.arange(len(devices))

        for point, density in enumerate(swept):
            here = f"{where} at {density:g} A per square, l = {length:g}"
            current = density * width / length
            segment, position = _gates_at(axis, currents, current, here)
            gates = axis[segment] + position * (axis[segment + 1] - axis[segment])
            thresholds = ((1 - position) * quantities["vth"][rows, segment]
                          + position * quantities["vth"][rows, segment + 1])
            gate_steps = gates[0::2] - gates[1::2]
            threshold_steps = thresholds[0::2] - thresholds[1::2]
            sigma = 1e3 * np.std(gate_steps, ddof=1)
            threshold_slope = 1e3 * np.std(threshold_steps, ddof=1) * math.sqrt(width * length / 2)
            # mismatch off gives equal pairs, and half the kit's slope lies far outside the spread of 100 pairs or more
            if not (sigma > 0 and threshold_slope > section["kit_slope"] / 2):
                raise PassivesError(f"{here}: the pairs show no mismatch (threshold slope {threshold_slope:.3g} mV um "
                                    f"against the kit's {section['kit_slope']:.3g}), so mismatch is off")
            slope = sigma * math.sqrt(width * length)
            columns["current"][point, block] = current
            columns["gm_id"][point, block] = np.mean(_hermite(ratios, ratio_slopes, axis, segment, position))
            columns["overdrive"][point, block] = np.mean(gates - thresholds)
            columns["pair_sigma"][point, block] = sigma
            columns["pair_slope"][point, block] = slope
            columns["device_slope"][point, block] = slope / math.sqrt(2)
            columns["threshold_slope"][point, block] = threshold_slope
            columns["gate_per_threshold"][point, block] = np.polyfit(threshold_steps, gate_steps, 1)[0]
    section.update({key: values.tolist() for key, values in columns.items()})

    reference = swept.index(REFERENCE[device])
    section["pair_slope_mean"] = float(np.mean(columns["pair_slope"][reference]))
    section["device_slope_mean"] = float(np.mean(columns["device_slope"][reference]))
    return section


def collect_passives(folder, temperatures):
    folder = Path(folder)
    operating = _plots(folder / "op.raw", len(temperatures))
    small_signal = _plots(folder / "ac.raw", len(temperatures))
    where = str(folder / "op.raw")
    parameters = {key: _value(operating[0], f"p{key}", where) for key in (*PARAMETERS, *COEFFICIENTS)}

    sheets, models, ends = [], [], []
    areas, perimeters, capacitances = [], [], []
    for temperature, vectors, alternating in zip(temperatures, operating, small_signal):
        where = f"{folder / 'op.raw'} at {temperature:g} C"
        if abs(_value(vectors, "ptemperature", where) - temperature) > 1e-6:
            raise PassivesError(f"{where}: ngspice ran at {_value(vectors, 'ptemperature', where):g} C")

        delta = temperature - parameters["tnom"]
        factor = 1 + parameters["tc1"] * delta + parameters["tc2"] * delta ** 2
        row_sheet, row_model, row_end = [], [], []
        for index, width in enumerate(RESISTOR_WIDTHS):
            resistances = []
            for offset, length in enumerate(LENGTHS):
                current = -_value(vectors, f"vr{2 * index + offset}", where)
                if not current > 0:
                    raise PassivesError(f"{where}: the {width:g} x {length:g} um resistor draws no current")
                resistances.append(DRIVE / current)
            sheet = (resistances[1] - resistances[0]) / (LENGTHS[1] - LENGTHS[0]) * width
            if not sheet > 0:
                raise PassivesError(f"{where}: the {width:g} um resistors give a sheet of {sheet:g} ohm")
            # half the intercept at zero drawn length, with the heads' tc as ngspice applies it. It is negative
            # under 0.69 um, where the shortening of the body outweighs the heads.
            end = (resistances[0] - sheet * LENGTHS[0] / width) / 2
            row_sheet.append(sheet)
            row_model.append(sheet * factor)
            row_end.append(end)
        sheets.append(row_sheet)
        models.append(row_model)
        ends.append(row_end)

        where = f"{folder / 'ac.raw'} at {temperature:g} C"
        row = []
        for k, side in enumerate(SIDES):
            capacitance = -_value(alternating, f"vc{k}", where).imag / (2 * math.pi * FREQUENCY) * 1e15
            if not capacitance > 0:
                raise PassivesError(f"{where}: the {side:g} um capacitor shows no capacitance")
            row.append(capacitance)
        area, perimeter = np.linalg.solve([[side ** 2, 4 * side] for side in SIDES], row)
        areas.append(float(area))
        perimeters.append(float(perimeter))
        capacitances.append(row)

    # fail when ngspice's own sheet moves with temperature, because the model sheet applies the body's tc on top
    spread = np.ptp(sheets, axis=0) / np.mean(sheets, axis=0)
    if spread.max() > SPREAD:
        raise PassivesError(f"{folder}: ngspice's res_xhigh_po sheet moves {100 * spread.max():.2f} % with "
                            f"temperature, so it applies the body's tc and the model sheet would apply it twice")

    mim = {"ca": parameters["ca"] * 1e15, "dw": parameters["dw"] * 1e6, "sides": list(SIDES), "area": areas,
           "perimeter": perimeters, "capacitance": capacitances}
    resistors = {"rs": parameters["rs"], "head": parameters["head"],
                 **{key: parameters[key] for key in COEFFICIENTS}, "widths": list(RESISTOR_WIDTHS),
                 "lengths": list(LENGTHS), "sheet": sheets, "sheet_model": models, "end": ends}
    return mim, resistors


def dumps(table):
    return keys.dumps(table, "# rowgm.passives, built by `rowgm tables` from ngspice runs of the kit's models",
                      PassivesError)


class _Collector:
    """Gathers the runs' sections and writes the table when the last of them is in."""

    def __init__(self, path, header, parts):
        self.path = path
        self.header = header
        self.parts = set(parts)
        self.sections = {}
        self.lock = threading.Lock()

    def add(self, part, section):
        with self.lock:
            self.sections[part] = section
            if set(self.sections) != self.parts:
                return
        table = {"header": self.header, "mismatch": {}, "mim": {}, "xhrpoly": {}}
        for device in DEVICES:
            table["mismatch"][device] = {label(width): self.sections[("mismatch", device, width)]
                                         for width in self.header["widths"]}
        for setting in SETTINGS:
            table["mim"][setting], table["xhrpoly"][setting] = self.sections[("passives", setting)]
        text = dumps(table)
        read_text(text, self.path)
        self.path.parent.mkdir(parents=True, exist_ok=True)
        temporary = self.path.with_name(self.path.name + ".part")
        temporary.write_text(text)
        temporary.replace(self.path)


def work(request, build="build"):
    """The runs of the passives table as (name, callable), for the pool of tables.build. The table is written by
    whichever run ends last, and an old table is removed first so that a failed run leaves none."""
    library = kits.library(request.kit)
    corners = table_corners(request)
    named = {corner.name: corner for corner in corners}
    if MISMATCH_CORNER not in named:
        raise PassivesError(f"{request.limits}: no corner {MISMATCH_CORNER}, where the mismatch pairs run")
    mismatch_corner = named[MISMATCH_CORNER]
    temperatures = sorted({corner.temp for corner in corners} | {ROOM})
    coefficients = body_coefficients(library / "continuous/models_resistors.spice")
    settings = request.tables
    runs = Path(build) / "tables" / "runs"

    path = path_of(build)
    path.unlink(missing_ok=True)
    widths = list(request.finger_widths)
    header = {"format": FORMAT, "kit": request.kit, "ngspice": kits.ngspice_version(),
              "seed": settings.mismatch_seed, "pairs": settings.mismatch_pairs, "corner": mismatch_corner.name,
              "process": PROCESS, "widths": widths, "temperatures": temperatures, "room": ROOM}
    parts = [("mismatch", device, width) for width in widths for device in DEVICES]
    parts += [("passives", setting) for setting in SETTINGS]
    collector = _Collector(path, header, parts)

    # every width draws the same values from the seed, so that the widths differ by the models alone
    def mismatch(device, width):
        folder = runs / f"mismatch_{device}_w{width:g}"
        if folder.exists():
            shutil.rmtree(folder)
        kits.run(folder, mismatch_deck(request.kit, mismatch_corner, device, width, settings.mismatch_lengths,
                                       settings.mismatch_pairs, settings.mismatch_seed))
        collector.add(("mismatch", device, width), collect_mismatch(
            folder, request.kit, device, width, settings.mismatch_lengths, settings.mismatch_pairs))
        # the sweep's raw file is large, and the table holds what it is needed for
        (folder / "sweep.raw").unlink()

    def passives(setting):
        folder = runs / f"passives_{setting}"
        if folder.exists():
            shutil.rmtree(folder)
        corner = kits.Corner(f"passives_{setting}", PROCESS, mismatch_corner.vdd, ROOM, setting, setting)
        kits.run(folder, passives_deck(request.kit, corner, coefficients, temperatures))
        collector.add(("passives", setting), collect_passives(folder, temperatures))

    return ([(f"{device} mismatch pairs at {width:g} um", lambda device=device, width=width: mismatch(device, width))
             for width in widths for device in DEVICES]
            + [(f"mim and res_xhigh_po at {setting}", lambda setting=setting: passives(setting))
               for setting in SETTINGS])


@dataclass(frozen=True)
class Passives:
    path: Path
    header: dict
    table: dict

    @property
    def widths(self):
        """The finger widths of the mismatch pairs, the sizing's own first."""
        return self.header["widths"]

    def _mismatch(self, device, width):
        if device not in DEVICES:
            raise PassivesError(f"{self.path}: no mismatch of {device!r} (known: {', '.join(DEVICES)})")
        if width is None:
            width = self.widths[0]
        if isinstance(width, bool) or not isinstance(width, (int, float)):
            raise PassivesError(f"{self.path}: {device} finger width {width!r} is not a number")
        for known in self.widths:
            if abs(known - width) < 1e-9:
                return self.table["mismatch"][device][label(known)]
        raise PassivesError(f"{self.path}: no {device} mismatch at {width:g} um fingers "
                            f"(known: {', '.join(f'{known:g}' for known in self.widths)} um)")

    def slope(self, device, width=None):
        """VGS mismatch of one device in mV um at the reference density, the mean of the two areas. Every call
        takes the first finger width unless given another."""
        return self._mismatch(device, width)["device_slope_mean"]

    def threshold_slope(self, device, width=None):
        """The kit's threshold mismatch A_VT of one device in mV um, the mean over every density and length."""
        return float(np.mean(self._mismatch(device, width)["threshold_slope"]))

    def gate_share(self, device, gm_id, width=None):
        """The share of a threshold step that reaches VGS at constant current, at a gm/ID in S/A. The two lengths'
        means at each density are joined by a monotone cubic, and nothing is extrapolated."""
        section = self._mismatch(device, width)
        points = np.mean(section["gm_id"], axis=1)
        shares = np.mean(section["gate_per_threshold"], axis=1)
        if not (isinstance(gm_id, (int, float)) and not isinstance(gm_id, bool) and math.isfinite(gm_id)):
            raise PassivesError(f"{self.path}: {device} gm/ID {gm_id!r} is not a number")
        if not points[0] <= gm_id <= points[-1]:
            raise PassivesError(f"{self.path}: {device} gm/ID {gm_id:g} S/A is outside the measured {points[0]:.2f} "
                                f"to {points[-1]:.2f} S/A at {section['width']:g} um fingers")
        return float(pchip(points, shares, gm_id))

    def device_sigma(self, device, gm_id, area_um2, width=None):
        """One device's VGS sigma in mV for a gate area W L in um2, at a gm/ID in S/A."""
        if not (isinstance(area_um2, (int, float)) and math.isfinite(area_um2) and area_um2 > 0):
            raise PassivesError(f"{self.path}: {device} area {area_um2!r} um2 must be a number above zero")
        return (self.threshold_slope(device, width) * self.gate_share(device, gm_id, width)
                / math.sqrt(area_um2))

    def _temperature(self, temperature):
        for index, known in enumerate(self.header["temperatures"]):
            if abs(known - temperature) < 1e-9:
                return index
        raise PassivesError(f"{self.path}: no figures at {temperature:g} C "
                            f"(known: {', '.join(f'{known:g}' for known in self.header['temperatures'])})")

    def _setting(self, group, setting):
        if setting not in SETTINGS:
            raise PassivesError(f"{self.path}: no {group} setting {setting!r} (known: {', '.join(SETTINGS)})")
        return self.table[group][setting]

    def mim(self, setting, temperature=ROOM):
        """Capacitance per area in fF/um2 and per perimeter in fF/um."""
        entries = self._setting("mim", setting)
        index = self._temperature(temperature)
        return entries["area"][index], entries["perimeter"][index]

    def _resistor(self, key, setting, width, temperature):
        entries = self._setting("xhrpoly", setting)
        found = [index for index, known in enumerate(entries["widths"]) if abs(known - width) < 1e-9]
        if not found:
            raise PassivesError(f"{self.path}: no res_xhigh_po of width {width:g} "
                                f"(known: {', '.join(f'{known:g}' for known in entries['widths'])})")
        return entries[key][self._temperature(temperature)][found[0]]

    def sheet(self, setting, width, temperature, model=True):
        """Ohm per square of drawn width. model=False gives what ngspice simulates, without the body's tc."""
        return self._resistor("sheet_model" if model else "sheet", setting, width, temperature)

    def end(self, setting, width, temperature):
        """Ohm at each end, as ngspice gives it."""
        return self._resistor("end", setting, width, temperature)


def _require(table, key, where, kind):
    if key not in table:
        raise PassivesError(f"{where}{key}: missing")
    value = table[key]
    if kind is str:
        if not isinstance(value, str):
            raise PassivesError(f"{where}{key}: {value!r} is not a name")
        return value
    if kind is int:
        if isinstance(value, bool) or not isinstance(value, int):
            raise PassivesError(f"{where}{key}: {value!r} is not a whole number")
        return value
    if kind is dict:
        if not isinstance(value, dict):
            raise PassivesError(f"{where}{key}: not a section")
        return value
    if kind is list:
        if not isinstance(value, list):
            raise PassivesError(f"{where}{key}: expected a list of two or more")
        return value
    shape = kind

    def check(item, dimensions, place):
        if not dimensions:
            if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
                raise PassivesError(f"{where}{key}{place}: {item!r} is not a number")
            return
        if not isinstance(item, list) or len(item) != dimensions[0]:
            raise PassivesError(f"{where}{key}{place}: expected {dimensions[0]} values")
        for index, inner in enumerate(item):
            check(inner, dimensions[1:], f"{place}[{index}]")

    check(value, shape, "")
    return value


def _mismatch_section(section, where, width, pairs):
    _require(section, "model", where, str)
    if _require(section, "pairs", where, int) != pairs:
        raise PassivesError(f"{where}pairs: {section['pairs']}, the header has {pairs}")
    for key in ("width", "vds", "kit_slope", "reference", "pair_slope_mean", "device_slope_mean"):
        _require(section, key, where, ())
    if section["width"] != width:
        raise PassivesError(f"{where}width: {section['width']:g}, the section is that of {width:g} um")
    _require(section, "lengths", where, (2,))
    densities = _require(section, "densities", where, list)
    if len(densities) < 2:
        raise PassivesError(f"{where}densities: expected a list of two or more")
    _require(section, "densities", where, (len(densities),))
    falling = all(higher > lower for higher, lower in zip(densities, densities[1:]))
    if not falling or densities[-1] <= 0:
        raise PassivesError(f"{where}densities: {densities} do not fall from strong to weak inversion")
    if section["reference"] not in densities:
        raise PassivesError(f"{where}reference: {section['reference']:g} is not one of the densities")
    for key in ("current", "gm_id", "overdrive", "pair_sigma", "pair_slope", "device_slope", "threshold_slope",
                "gate_per_threshold"):
        _require(section, key, where, (len(densities), 2))
    for key in ("gm_id", "threshold_slope", "gate_per_threshold"):
        if not all(value > 0 for row in section[key] for value in row):
            raise PassivesError(f"{where}{key}: every value must be above zero")
    means = np.mean(section["gm_id"], axis=1)
    if not np.all(np.diff(means) > 0):
        raise PassivesError(f"{where}gm_id: the means of the two lengths do not rise with falling density")


def read_text(text, path):
    path = Path(path)
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise PassivesError(f"{path}: not a readable passives table ({error})") from None

    header = _require(table, "header", f"{path}: ", dict)
    where = f"{path}: header."
    if _require(header, "format", where, int) != FORMAT:
        raise PassivesError(f"{where}format: {header['format']}, expected {FORMAT}")
    for key in ("kit", "ngspice", "corner", "process"):
        _require(header, key, where, str)
    for key in ("seed", "pairs"):
        _require(header, key, where, int)
    finger_widths = header.get("widths")
    if not isinstance(finger_widths, list) or not finger_widths:
        raise PassivesError(f"{where}widths: expected a list of one or more")
    _require(header, "widths", where, (len(finger_widths),))
    labels = [label(width) for width in finger_widths]
    if any(width <= 0 for width in finger_widths) or len(set(labels)) != len(labels):
        raise PassivesError(f"{where}widths: {finger_widths} must be widths above zero, each given once")
    _require(header, "room", where, ())
    temperatures = header.get("temperatures")
    if not isinstance(temperatures, list) or len(temperatures) < 2:
        raise PassivesError(f"{where}temperatures: expected a list of two or more")
    _require(header, "temperatures", where, (len(temperatures),))
    if header["room"] not in temperatures:
        raise PassivesError(f"{where}temperatures: {header['room']:g} C, the room temperature, is not among them")
    if header["kit"] not in KITS:
        raise PassivesError(f"{where}kit: {header['kit']} is not a kit that rowgm sizes (known: {', '.join(KITS)})")

    pairs = header["pairs"]
    for device in DEVICES:
        sections = _require(_require(table, "mismatch", f"{path}: ", dict), device, f"{path}: mismatch.", dict)
        for name in sections:
            if name not in labels:
                raise PassivesError(f"{path}: mismatch.{device}.{name}: not a width of header.widths {finger_widths}")
        for width, name in zip(finger_widths, labels):
            _mismatch_section(_require(sections, name, f"{path}: mismatch.{device}.", dict),
                              f"{path}: mismatch.{device}.{name}.", width, pairs)

    count = len(temperatures)
    for setting in SETTINGS:
        section = _require(_require(table, "mim", f"{path}: ", dict), setting, f"{path}: mim.", dict)
        where = f"{path}: mim.{setting}."
        for key in ("ca", "dw"):
            _require(section, key, where, ())
        sides = len(_require(section, "sides", where, (len(SIDES),)))
        for key in ("area", "perimeter"):
            _require(section, key, where, (count,))
        _require(section, "capacitance", where, (count, sides))

        section = _require(_require(table, "xhrpoly", f"{path}: ", dict), setting, f"{path}: xhrpoly.", dict)
        where = f"{path}: xhrpoly.{setting}."
        for key in ("rs", "head", *COEFFICIENTS):
            _require(section, key, where, ())
        widths = _require(section, "widths", where, (len(RESISTOR_WIDTHS),))
        if any(abs(found - wanted) > 1e-9 for found, wanted in zip(widths, RESISTOR_WIDTHS)):
            raise PassivesError(f"{where}widths: {widths}, expected the kit's {list(RESISTOR_WIDTHS)}")
        _require(section, "lengths", where, (2,))
        for key in ("sheet", "sheet_model", "end"):
            _require(section, key, where, (count, len(widths)))
    return Passives(path, header, table)


def read(path, kit=None, widths=None):
    """The passives table, after checking that it is whole and names the kit and finger widths asked for."""
    path = Path(path)
    if not path.is_file():
        raise PassivesError(f"{path}: no such passives table; `rowgm tables` builds it")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PassivesError(f"{path}: not a readable passives table ({error})") from None
    passives = read_text(text, path)
    if kit is not None and passives.header["kit"] != kit:
        raise PassivesError(f"{path}: header.kit: {passives.header['kit']}, expected {kit}")
    if widths is not None and passives.widths != list(widths):
        raise PassivesError(f"{path}: header.widths: {passives.widths}, expected {list(widths)}; `rowgm tables` "
                            f"rebuilds it")
    return passives
