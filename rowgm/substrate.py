"""The third terminal of each poly resistor, compared between the schematic and Magic's extracted netlist.

Sign-off's LVS matches res_xhigh_po by its two ends only, so a resistor drawn over the wrong well would pass it.
"""

from pathlib import Path

RESISTOR = "sky130_fd_pr__res_xhigh_po_"


class SubstrateError(ValueError):
    """A netlist that can't be read, or a resistor whose third terminal differs."""


def resistors(text, source):
    """(ends, substrate, model) of every poly resistor in a flat SPICE subcircuit."""
    found = []
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise SubstrateError(f"{source}: no .subckt line")
    for number, line in enumerate(lines, 1):
        if line.startswith("+"):
            raise SubstrateError(f"{source}:{number}: continuation lines are not read")
        fields = line.split()
        if not fields or not fields[0][:1] in "Xx":
            continue
        models = [index for index, field in enumerate(fields) if field.startswith(RESISTOR)]
        if not models:
            continue
        if models != [4] or any("=" in field for field in fields[1:4]):
            raise SubstrateError(f"{source}:{number}: a resistor needs three terminals before its model: {line}")
        found.append((frozenset(fields[1:3]), fields[3], fields[4]))
    return found


def compare(schematic, extracted):
    """Messages for every resistor whose third terminal, or presence, differs. Both are resistors() lists."""
    if not schematic:
        return ["the schematic has no poly resistor, so nothing was compared"]
    problems = []
    remaining = list(extracted)
    unmatched = []
    for item in schematic:
        if item in remaining:
            remaining.remove(item)
        else:
            unmatched.append(item)
    for ends, substrate, model in unmatched:
        match = [item for item in remaining if item[0] == ends and item[2] == model]
        if not match:
            problems.append(f"{model} between {' and '.join(sorted(ends))}: not in the extracted netlist")
            continue
        remaining.remove(match[0])
        problems.append(f"{model} between {' and '.join(sorted(ends))}: third terminal on {match[0][1]}, "
                        f"the schematic has {substrate}")
    for ends, substrate, model in remaining:
        problems.append(f"{model} between {' and '.join(sorted(ends))}: extracted, but not in the schematic")
    return problems


def check(schematic_path, extracted_path):
    texts = []
    for path in (Path(schematic_path), Path(extracted_path)):
        if not path.is_file():
            raise SubstrateError(f"{path}: no such netlist")
        texts.append((path.read_text(), str(path)))
    return compare(resistors(*texts[0]), resistors(*texts[1]))
