"""Reads the design request (designs/ota.toml)."""

import re
from dataclasses import dataclass
from pathlib import Path

from . import keys, kit as kits
from .point import GRID, KITS, LEAST_FINGER_WIDTH, RESISTOR_WIDTHS


class RequestError(ValueError):
    """A design request that can't be used. The message names the key."""


@dataclass(frozen=True)
class Tables:
    mismatch_pairs: int
    mismatch_seed: int
    mismatch_lengths: tuple
    corners: tuple = ()


@dataclass(frozen=True)
class Integrator:
    clock_mhz: float
    oversampling: int
    full_scale_vpp: float
    noise_dbfs: float
    noise_temperature: float
    sampling_to_integrating: float
    least_feedback: float
    gap_ns: float
    edge_ns: float
    residue: float
    gain_error: float
    halves_difference: float
    source_ohm: float
    resistor_width: float
    wiring_pf: float
    top_switch_share: float
    corners: tuple = ()
    unsized: tuple = ()

    @property
    def period_ns(self):
        return 1e3 / self.clock_mhz

    @property
    def window_ns(self):
        """Phase 1 fully on: half a period less the non-overlap gap and both edges."""
        return self.period_ns / 2 - self.gap_ns - 2 * self.edge_ns


@dataclass(frozen=True)
class Request:
    kit: str
    finger_widths: tuple
    limits: Path
    tables: Tables
    integrator: Integrator
    source: str
    # crossings that `rowgm tempco` holds the amplifier's ac and slew rows at, beyond the limits' corners
    amplifier_corners: tuple = ()

    @property
    def finger_width(self):
        """The sizing's own width, the first of the list."""
        return self.finger_widths[0]


def _number(table, key, where, whole=False):
    return keys.number(table, key, where, RequestError, whole=whole)


def extra_corners(section, limits, where="tables.corner"):
    """The extra corners of [[tables.corner]], [[integrator.corner]] or [[amplifier.corner]], which must not repeat a
    corner of the limits or one another."""
    entries = section.get("corner", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise RequestError(f"{where}: must be a list of [[{where}]] entries")
    for entry in entries:
        name = entry.get("name", "?")
        label = f"{where}: corner {name}: "
        for key in ("name", "process", "vdd", "temp"):
            if key not in entry:
                raise RequestError(f"{label}{key} missing")
        if not isinstance(name, str) or not re.fullmatch(r"\w+", name):
            raise RequestError(f"{label}the name must be letters, digits and underscores")
        keys.number(entry, "vdd", label, RequestError)
        keys.number(entry, "temp", label, RequestError, positive=False)
        for key in ("process", "res", "cap"):
            if key in entry and not isinstance(entry[key], str):
                raise RequestError(f"{label}{key} {entry[key]!r} is not a name")
    try:
        found = tuple(kits.parse_corners(entries, where))
    except kits.KitError as error:
        raise RequestError(str(error)) from None
    if not found:
        return found

    # the limits are read only when there are extra corners to hold against them
    try:
        known = [corner.name for corner in kits.corners(limits)]
    except kits.KitError as error:
        raise RequestError(f"{where}: can't be checked against the limits' corners ({error})") from None
    for index, corner in enumerate(found):
        if corner.name in known:
            raise RequestError(f"{where}: {corner.name} repeats a corner of {limits}")
        if corner.name in (other.name for other in found[:index]):
            raise RequestError(f"{where}: {corner.name} is given twice")
    return found


def finger_widths(table):
    """Every finger width that has its own tables, the sizing's first."""
    key = "finger_widths"
    if "finger_width" in table:
        raise RequestError("finger_width: no longer read; the sizing takes the first of finger_widths")
    if key not in table:
        raise RequestError(f"{key}: missing")
    values = table[key]
    if not isinstance(values, list) or not values:
        raise RequestError(f"{key}: must list one width or more")
    found = []
    for index, value in enumerate(values):
        width = _number({f"{key}[{index}]": value}, f"{key}[{index}]", "")
        if width < LEAST_FINGER_WIDTH:
            raise RequestError(f"{key}: {width:g} is under the kit's least width {LEAST_FINGER_WIDTH}")
        if abs(width / GRID - round(width / GRID)) > 1e-6:
            raise RequestError(f"{key}: {width:g} is off the {GRID * 1000:g} nm grid")
        if any(abs(width - other) < GRID / 2 for other in found):
            raise RequestError(f"{key}: {width:g} is given twice")
        found.append(width)
    return tuple(found)


def parse(text, source="design request", root="."):
    table = keys.load(text, source, RequestError)
    for key in ("kit", "limits"):
        keys.name(table, key, RequestError)
    if table["kit"] not in KITS:
        raise RequestError(f"kit: {table['kit']} is not a kit that rowgm sizes (known: {', '.join(KITS)})")
    widths = finger_widths(table)

    section = table.get("tables")
    if not isinstance(section, dict):
        raise RequestError("tables: missing")
    # the old scaling check's width would otherwise be dropped without a word
    for key in ("scaling_width", "scaling_corner"):
        if key in section:
            raise RequestError(f"tables.{key}: no longer read; list every width in finger_widths")
    lengths = section.get("mismatch_lengths")
    if not isinstance(lengths, list) or len(lengths) != 2:
        raise RequestError("tables.mismatch_lengths: must list two lengths")
    lengths = tuple(_number({"length": value}, "length", "tables.mismatch_lengths.") for value in lengths)
    if lengths[0] == lengths[1]:
        raise RequestError("tables.mismatch_lengths: the two lengths must differ")
    tables = Tables(_number(section, "mismatch_pairs", "tables.", True),
                    _number(section, "mismatch_seed", "tables.", True), lengths,
                    extra_corners(section, Path(root) / table["limits"]))
    amplifier = table.get("amplifier", {})
    if not isinstance(amplifier, dict):
        raise RequestError("amplifier: must be a table")
    return Request(table["kit"], widths, Path(table["limits"]), tables,
                   integrator(table, Path(root) / table["limits"]), source,
                   extra_corners(amplifier, Path(root) / table["limits"], "amplifier.corner"))


FRACTIONS = ("sampling_to_integrating", "least_feedback", "residue", "gain_error", "halves_difference",
             "top_switch_share")


def integrator(table, limits):
    section = table.get("integrator")
    if not isinstance(section, dict):
        raise RequestError("integrator: missing")
    where = "integrator."
    values = {}
    for key in ("clock_mhz", "full_scale_vpp", "gap_ns", "edge_ns", "resistor_width", *FRACTIONS):
        values[key] = _number(section, key, where)
    values["oversampling"] = _number(section, "oversampling", where, whole=True)
    for key in ("noise_dbfs", "noise_temperature", "source_ohm", "wiring_pf"):
        values[key] = keys.number(section, key, where, RequestError, positive=False)

    for key in FRACTIONS:
        if values[key] >= 1:
            raise RequestError(f"{where}{key}: {values[key]} must be under 1")
    if values["noise_dbfs"] >= 0:
        raise RequestError(f"{where}noise_dbfs: {values['noise_dbfs']} must be below 0 dB of full scale")
    for key in ("source_ohm", "wiring_pf"):
        if values[key] < 0:
            raise RequestError(f"{where}{key}: {values[key]} must not be negative")
    if values["resistor_width"] not in RESISTOR_WIDTHS:
        raise RequestError(f"{where}resistor_width: {values['resistor_width']} is not one of the kit's widths "
                           f"{RESISTOR_WIDTHS}")
    # sized = false leaves a corner to the bench alone, for a bound that no reset switch within the gain error meets
    entries = section.get("corner", [])
    unsized = []
    if isinstance(entries, list):
        for entry in entries:
            if isinstance(entry, dict) and "sized" in entry:
                if not isinstance(entry["sized"], bool):
                    raise RequestError(f"{where}corner: corner {entry.get('name', '?')}: sized {entry['sized']!r} "
                                       "is not true or false")
                if not entry["sized"]:
                    unsized.append(entry.get("name", "?"))
    values["corners"] = extra_corners({"corner": [{key: value for key, value in entry.items() if key != "sized"}
                                                  if isinstance(entry, dict) else entry for entry in entries]}
                                      if isinstance(entries, list) else section, limits, "integrator.corner")
    values["unsized"] = tuple(unsized)
    found = Integrator(**values)
    if found.window_ns <= 0:
        raise RequestError(f"{where}gap_ns: {found.gap_ns:g} ns and two edges of {found.edge_ns:g} ns leave no "
                           f"sampling window in the half period of {found.period_ns / 2:.2f} ns")
    return found


def read(path, root="."):
    """The request at path. Its limits file is found from root, the folder that the request's paths start from."""
    path = Path(path)
    if not path.is_file():
        raise RequestError(f"{path}: no such design request")
    return parse(path.read_text(), str(path), root)
