"""Poly resistors compared between the schematic and Magic's extracted netlist, by third terminal and length.

Sign-off's LVS matches res_xhigh_po by its two ends only and does not compare its body, so a resistor drawn over
the wrong well, or at another length, would pass it.
"""

from dataclasses import dataclass
from pathlib import Path

BODY = "sky130_fd_pr__res_xhigh_po"
RESISTOR = BODY + "_"
LENGTH_TOLERANCE = 0.01


class ResistorError(ValueError):
    """A netlist that can't be read."""


@dataclass(frozen=True)
class Resistor:
    ends: frozenset
    substrate: str
    model: str
    length: float

    def name(self):
        return f"{self.model} between {' and '.join(sorted(self.ends))}"


def _length(fields, source, number):
    values = [field.split("=", 1)[1] for field in fields if field.lower().startswith("l=")]
    if len(values) != 1:
        raise ResistorError(f"{source}:{number}: a resistor needs exactly one l=")
    text = values[0].lower().removesuffix("u")
    try:
        length = float(text)
    except ValueError:
        raise ResistorError(f"{source}:{number}: l={values[0]} is not a length in um") from None
    if not length > 0:
        raise ResistorError(f"{source}:{number}: l={values[0]} is not a length in um")
    return length


def instances(text, source):
    """(line index, resistor) for every poly resistor of a flat SPICE subcircuit."""
    found = []
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise ResistorError(f"{source}: no .subckt line")
    for index, line in enumerate(lines):
        number = index + 1
        if line.startswith("+"):
            raise ResistorError(f"{source}:{number}: continuation lines are not read")
        fields = line.split()
        if not fields or fields[0][:1] not in "Xx":
            continue
        if BODY in fields:
            raise ResistorError(f"{source}:{number}: {BODY} is not at one of the kit's widths: {line}")
        models = [position for position, field in enumerate(fields) if field.startswith(RESISTOR)]
        if not models:
            continue
        if models != [4] or any("=" in field for field in fields[1:4]):
            raise ResistorError(f"{source}:{number}: a resistor needs three terminals before its model: {line}")
        found.append((index, Resistor(frozenset(fields[1:3]), fields[3], fields[4],
                                      _length(fields[5:], source, number))))
    return found


def resistors(text, source):
    """Every poly resistor of a flat SPICE subcircuit."""
    return [resistor for _, resistor in instances(text, source)]


def _same_length(first, second):
    return abs(first - second) <= LENGTH_TOLERANCE * max(first, second)


def compare(schematic, extracted):
    """Messages for every resistor whose presence, third terminal or length differs."""
    if not schematic:
        return ["the schematic has no poly resistor, so nothing was compared"]
    remaining = list(extracted)
    unmatched = []
    for resistor in schematic:
        match = [item for item in remaining if item.ends == resistor.ends and item.model == resistor.model
                 and item.substrate == resistor.substrate and _same_length(item.length, resistor.length)]
        if match:
            remaining.remove(match[0])
        else:
            unmatched.append(resistor)

    problems = []
    for resistor in unmatched:
        match = [item for item in remaining if item.ends == resistor.ends and item.model == resistor.model]
        if not match:
            problems.append(f"{resistor.name()}: not in the extracted netlist")
            continue
        found = match[0]
        remaining.remove(found)
        if found.substrate != resistor.substrate:
            problems.append(f"{resistor.name()}: third terminal on {found.substrate}, "
                            f"the schematic has {resistor.substrate}")
        if not _same_length(found.length, resistor.length):
            problems.append(f"{resistor.name()}: l = {found.length:g} um extracted, {resistor.length:g} um in the "
                            f"schematic")
    for resistor in remaining:
        problems.append(f"{resistor.name()}: extracted, but not in the schematic")
    return problems


def check(schematic_path, extracted_path):
    texts = []
    for path in (Path(schematic_path), Path(extracted_path)):
        if not path.is_file():
            raise ResistorError(f"{path}: no such netlist")
        texts.append((path.read_text(), str(path)))
    return compare(resistors(*texts[0]), resistors(*texts[1]))
