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
from .point import KITS, RESISTOR_WIDTHS, model_name
from .tables import DEVICES, TableError, table_corners

FORMAT = 1
NAME = "passives.toml"
SETTINGS = ("nominal", "high", "low")
ROOM = 27.0
MISMATCH_CORNER = "tt"
PROCESS = "tt"

# pairs, in A per square, and the gm/ID bounds of moderate inversion in S/A
CURRENT = {"nfet": 3e-6, "pfet": 1e-6}
WEAK = 20.0
STRONG = 7.0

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
    """Every device of every pair is a diode on its own current source."""
    name = KITS[kit][device]
    title = f"{device} mismatch pairs at {corner.name}"
    lines = [kits.header(kit, corner, title, mismatch=True, seed=seed).rstrip("\n"),
             f"vslope slope 0 {{sw_mm_vth0_{name}}}"]
    saves = []
    for block, length in enumerate(lengths):
        current = CURRENT[device] * width / length
        for index in range(2 * pairs):
            k = block * 2 * pairs + index
            source = f"0 g{k}" if device == "nfet" else f"g{k} 0"
            lines += [f"i{k} {source} {current:g}", f"x{k} g{k} g{k} 0 0 {name} w={width:g} l={length:g} nf=1"]
            saves.append(f"save @m.x{k}.m{name}[vth]")
        saves += [f"save @m.x{block * 2 * pairs}.m{name}[{quantity}]" for quantity in ("gm", "id")]
    lines += [".control", "set filetype=binary", *saves, "save all", "op", "write op.raw", ".endc", ".end"]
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


def _value(vectors, key, where):
    """One point of a node voltage v(key), a branch current i(key) or a device quantity @key, which ngspice may
    write bare or wrapped in either."""
    found = [vectors[label] for label in (key, f"v({key})", f"i({key})") if label in vectors]
    if len(found) != 1 or found[0].size != 1:
        raise PassivesError(f"{where}: ngspice wrote no single {key}")
    value = complex(found[0][0]) if np.iscomplexobj(found[0]) else float(found[0][0])
    if not np.isfinite(value):
        raise PassivesError(f"{where}: {key} is not finite")
    return value


def collect_mismatch(folder, kit, device, width, lengths, pairs, current):
    name = KITS[kit][device]
    path = Path(folder) / "op.raw"
    where = str(path)
    (vectors,) = _plots(path, 1)
    sign = 1 if device == "nfet" else -1
    section = {"model": name, "width": width, "lengths": list(lengths), "pairs": pairs,
               "kit_slope": 1e3 * _value(vectors, "slope", where)}
    columns = {key: [] for key in ("current", "gm_id", "overdrive", "pair_sigma", "pair_slope", "device_slope",
                                    "threshold_slope", "gate_per_threshold")}
    for block, length in enumerate(lengths):
        first = block * 2 * pairs
        gates = np.array([sign * _value(vectors, f"g{first + index}", where) for index in range(2 * pairs)])
        if np.any(gates <= 0):
            raise PassivesError(f"{where}: a diode at l = {length:g} has no forward gate voltage")
        thresholds = np.array([_value(vectors, f"@m.x{first + index}.m{name}[vth]", where)
                               for index in range(2 * pairs)])
        gate_steps = gates[0::2] - gates[1::2]
        threshold_steps = thresholds[0::2] - thresholds[1::2]
        sigma = 1e3 * np.std(gate_steps, ddof=1)
        if not (sigma > 0 and np.std(threshold_steps) > 0):
            raise PassivesError(f"{where}: the pairs at l = {length:g} show no mismatch, so mismatch is off")
        gm, drain = (_value(vectors, f"@m.x{first}.m{name}[{quantity}]", where) for quantity in ("gm", "id"))
        slope = sigma * math.sqrt(width * length)
        columns["current"].append(current * width / length)
        columns["gm_id"].append(gm / drain)
        columns["overdrive"].append(gates[0] - thresholds[0])
        columns["pair_sigma"].append(sigma)
        columns["pair_slope"].append(slope)
        columns["device_slope"].append(slope / math.sqrt(2))
        columns["threshold_slope"].append(1e3 * np.std(threshold_steps, ddof=1) * math.sqrt(width * length / 2))
        columns["gate_per_threshold"].append(float(np.polyfit(threshold_steps, gate_steps, 1)[0]))
    section.update(columns)
    section["pair_slope_mean"] = float(np.mean(columns["pair_slope"]))
    section["device_slope_mean"] = float(np.mean(columns["device_slope"]))

    if max(columns["gm_id"]) > WEAK:
        raise PassivesError(f"{where}: gm/ID of {max(columns['gm_id']):.1f} S/A puts the {device} pairs in weak "
                            f"inversion")
    section["inversion"] = "strong" if max(columns["gm_id"]) < STRONG else "moderate"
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
            table["mismatch"][device] = self.sections[("mismatch", device)]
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
    header = {"format": FORMAT, "kit": request.kit, "ngspice": kits.ngspice_version(),
              "seed": settings.mismatch_seed, "pairs": settings.mismatch_pairs, "corner": mismatch_corner.name,
              "process": PROCESS, "temperatures": temperatures, "room": ROOM}
    parts = [("mismatch", device) for device in DEVICES] + [("passives", setting) for setting in SETTINGS]
    collector = _Collector(path, header, parts)

    def mismatch(device):
        folder = runs / f"mismatch_{device}"
        if folder.exists():
            shutil.rmtree(folder)
        kits.run(folder, mismatch_deck(request.kit, mismatch_corner, device, request.finger_width,
                                       settings.mismatch_lengths, settings.mismatch_pairs, settings.mismatch_seed))
        collector.add(("mismatch", device), collect_mismatch(
            folder, request.kit, device, request.finger_width, settings.mismatch_lengths, settings.mismatch_pairs,
            CURRENT[device]))

    def passives(setting):
        folder = runs / f"passives_{setting}"
        if folder.exists():
            shutil.rmtree(folder)
        corner = kits.Corner(f"passives_{setting}", PROCESS, mismatch_corner.vdd, ROOM, setting, setting)
        kits.run(folder, passives_deck(request.kit, corner, coefficients, temperatures))
        collector.add(("passives", setting), collect_passives(folder, temperatures))

    return ([(f"{device} mismatch pairs", lambda device=device: mismatch(device)) for device in DEVICES]
            + [(f"mim and res_xhigh_po at {setting}", lambda setting=setting: passives(setting))
               for setting in SETTINGS])


@dataclass(frozen=True)
class Passives:
    path: Path
    header: dict
    table: dict

    def slope(self, device):
        """Threshold mismatch of one device in mV um, the mean of the two areas."""
        if device not in DEVICES:
            raise PassivesError(f"{self.path}: no mismatch of {device!r} (known: {', '.join(DEVICES)})")
        return self.table["mismatch"][device]["device_slope_mean"]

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
        section = _require(_require(table, "mismatch", f"{path}: ", dict), device, f"{path}: mismatch.", dict)
        where = f"{path}: mismatch.{device}."
        for key in ("model", "inversion"):
            _require(section, key, where, str)
        if _require(section, "pairs", where, int) != pairs:
            raise PassivesError(f"{where}pairs: {section['pairs']}, the header has {pairs}")
        for key in ("width", "kit_slope", "pair_slope_mean", "device_slope_mean"):
            _require(section, key, where, ())
        for key in ("lengths", "current", "gm_id", "overdrive", "pair_sigma", "pair_slope", "device_slope",
                    "threshold_slope", "gate_per_threshold"):
            _require(section, key, where, (2,))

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


def read(path, kit=None):
    """The passives table, after checking that it is whole and names the kit asked for."""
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
    return passives
