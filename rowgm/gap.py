"""The post-layout gap: the extracted netlist's ac figures against the schematic's at every point of the ac rows
driven at INP. The rows driven at INN (phase_margin_inn and its over_ranges row) are not read."""

import csv
import io
import math
from dataclasses import dataclass
from pathlib import Path

EXTRACTED = Path("build/signoff/ota/spec/values.csv")
SCHEMATIC = Path("build/signoff/ota.sim.ac/spec/values.csv")
COLUMNS = ["row", "where", "value", "unit", "netlist"]

# the layout budget of the rowgm architecture: the schematic's phase margin less the extracted one
LIMIT_DEG = 5.0

# figure: its rows (at the corners, at the points of the at list) and its unit
FIGURES = {
    "phase_margin": (("phase_margin", "phase_margin_over_ranges"), "deg"),
    "unity_gain_frequency": (("unity_gain_frequency", "unity_gain_frequency_over_ranges"), "MHz"),
    "gain": (("gain", "gain_over_ranges"), "dB"),
}


class GapError(ValueError):
    """A values file that can't be compared. The message names the file and the line."""


@dataclass(frozen=True)
class Side:
    """One file's figures, by figure and point."""
    source: str
    figures: dict


@dataclass(frozen=True)
class Point:
    where: str
    schematic: dict  # figure to value
    extracted: dict

    def difference(self, figure):
        """The schematic's figure less the extracted one, the unity-gain frequency's in % of the schematic's."""
        difference = self.schematic[figure] - self.extracted[figure]
        return 100 * difference / self.schematic[figure] if figure == "unity_gain_frequency" else difference

    @property
    def margin_difference(self):
        return self.difference("phase_margin")

    @property
    def holds(self):
        return self.margin_difference <= LIMIT_DEG


def _number(text, source, line):
    try:
        value = float(text)
    except ValueError:
        raise GapError(f"{source}:{line}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise GapError(f"{source}:{line}: {text} is not finite")
    return value


def parse(text, source, netlist):
    """The ac figures of a values file, every line of which must come from the named netlist."""
    rows = {row: figure for figure, (names, _) in FIGURES.items() for row in names}
    figures = {figure: {} for figure in FIGURES}
    seen = {}
    reader = csv.reader(io.StringIO(text, newline=""), strict=True)
    try:
        if next(reader, None) != COLUMNS:
            raise GapError(f"{source}:1: the columns are not {','.join(COLUMNS)}")
        records = [(reader.line_num, fields) for fields in reader]
    except csv.Error as problem:
        raise GapError(f"{source}:{reader.line_num}: not CSV ({problem})") from None
    for number, fields in records:
        if len(fields) != len(COLUMNS):
            raise GapError(f"{source}:{number}: {len(fields)} fields, where a line has {len(COLUMNS)}")
        row, where, value, unit, found = fields
        if found != netlist:
            raise GapError(f"{source}:{number}: netlist {found!r}, where this file must come from the {netlist}")
        if row not in rows:
            continue
        figure = rows[row]
        if not where:
            raise GapError(f"{source}:{number}: {row} without a point")
        if unit != FIGURES[figure][1]:
            raise GapError(f"{source}:{number}: {row} in {unit!r}, where rowgm reads {FIGURES[figure][1]}")
        value = _number(value, source, number)
        # a point under both of a figure's rows is taken once, and must read the same there
        if where in figures[figure]:
            if value != figures[figure][where]:
                raise GapError(f"{source}:{number}: {row} at {where} reads {value}, where line "
                               f"{seen[figure, where]} gives {figures[figure][where]}")
            continue
        figures[figure][where] = value
        seen[figure, where] = number
    if not figures["phase_margin"]:
        raise GapError(f"{source}: no phase_margin or phase_margin_over_ranges row")
    return Side(source, figures)


def read(path, netlist):
    path = Path(path)
    if not path.is_file():
        raise GapError(f"{path}: no such values file")
    return parse(path.read_text(), str(path), netlist)


def compare(schematic, extracted):
    """Every point of the phase margin rows, in the schematic's order. A point or figure on one side only fails."""
    wheres = list(schematic.figures["phase_margin"])
    wheres += [where for where in extracted.figures["phase_margin"] if where not in wheres]
    points = []
    for where in wheres:
        for side, other in ((schematic, extracted), (extracted, schematic)):
            for figure in FIGURES:
                if where not in side.figures[figure]:
                    also = ", which the other file has" if where in other.figures[figure] else ""
                    raise GapError(f"{side.source}: no {figure} at {where}{also}")
        frequency = schematic.figures["unity_gain_frequency"][where]
        if frequency <= 0:
            raise GapError(f"{schematic.source}: unity_gain_frequency at {where}: {frequency} is not a frequency")
        points.append(Point(where, *({figure: side.figures[figure][where] for figure in FIGURES}
                                     for side in (schematic, extracted))))
    return points


def largest(points):
    """The point with the largest phase margin difference."""
    return max(points, key=lambda point: point.margin_difference)


def _figure(value, width, sign=""):
    # rounded first, so that a difference of a rounding reads +0.00 and not -0.00
    return f"{round(value, 2) + 0.0:{sign}{width}.2f}"


# figure, heading and the heading of its difference
GROUPS = (("phase_margin", "phase margin (deg)", "difference"),
          ("unity_gain_frequency", "unity-gain frequency (MHz)", "difference %"),
          ("gain", "gain (dB)", "difference"))


def table(points):
    width = max(len("point"), *(len(point.where) for point in points))
    heads = [("schematic", "extracted", last) for _, _, last in GROUPS]
    spans = [len(" ".join(group)) for group in heads]
    titles = "  ".join(f"{title:^{span}}" for (_, title, _), span in zip(GROUPS, spans))
    lines = [f"{'':{width}}  {titles}".rstrip(),
             f"{'point':{width}}  " + "  ".join(" ".join(group) for group in heads) + "  verdict"]
    for point in points:
        cells = []
        for (figure, _, _), (first, second, last) in zip(GROUPS, heads):
            cells.append(" ".join((_figure(point.schematic[figure], len(first)),
                                   _figure(point.extracted[figure], len(second)),
                                   _figure(point.difference(figure), len(last), "+"))))
        lines.append(f"{point.where:{width}}  " + "  ".join(cells) + ("  holds" if point.holds else "  over"))
    return "\n".join(lines)


def check(schematic_path, extracted_path):
    return compare(read(schematic_path, "schematic"), read(extracted_path, "layout"))
