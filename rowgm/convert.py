"""A design point moved to other finger widths at the currents that its schematic carries."""

import dataclasses
import math
from pathlib import Path

from . import amplifier, circuit, keys, kit as kits, lookup, netlist, passives as passive_tables, point as points, sizing, tables

CORNER = "tt"
BISECTIONS = 60
# a diode's count may stray this far from the count that keeps its VGS, to round its copies better
SPREAD = 0.25
# the gate axis of the tables, where a diode's VGS is sought
GATE_RANGE = (float(tables.GATES[0]), float(tables.GATES[-1]))


class ConvertError(ValueError):
    """A conversion that can't be made. The message names the device, width or file."""


@dataclasses.dataclass(frozen=True)
class Finger:
    """One finger's operating point: its current and its terminal voltages, as source-referred magnitudes."""
    current: float
    vgs: float
    vds: float
    vsb: float
    gm: float = 0.0


def deck(point, kit, corner, schematic, parameters):
    """The ac bench's dc point: DC feedback holds OUT at VDD/2, IBIAS comes through a pfet mirror, PD is low. It
    prints every net of the cell and the current of each transistor's first finger."""
    nets = [net for net in circuit.nets() if net not in ("VSS",)]
    lines = [
        kits.header(kit, corner, f"{point.cell} operating point at {corner.name} for rowgm convert").rstrip("\n"),
        f".param vdd={corner.vdd:g}",
        f".include {Path(schematic).resolve()}",
        f".include {Path(parameters).resolve()}",
        "vsupply vdd 0 {vdd}",
        "vbench vbench 0 {vdd}",
        "vpd pd 0 0",
        "vinp inp 0 {vicm}",
        "iref nref 0 {ibias}",
        "xmirror_in nref nref vbench vbench sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1",
        "xmirror_out ibias nref vbench vbench sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1",
        "vshift out inn {vdd/2-vicm}",
        f"xdut vdd 0 inp inn out ibias pd {point.cell}",
        ".control",
        "op",
    ]
    for net in nets:
        probe = {"VDD": "v(vdd)", "INP": "v(inp)", "INN": "v(inn)", "OUT": "v(out)", "IBIAS": "v(ibias)",
                 "PD": "v(pd)"}.get(net, f"v(xdut.{net.lower()})")
        lines += [f"let net_{net.lower()} = {probe}", f"print net_{net.lower()}"]
    for name, transistor in point.transistors.items():
        model = point.model(transistor.kind)
        device = f"@m.xdut.x{name.lower()}_0.m{model}"
        lines += [f"let id_{name} = abs({device}[id])", f"print id_{name}", f"let gm_{name} = {device}[gm]",
                  f"print gm_{name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def operating_point(point, kit, corner, folder):
    """Every transistor's finger at the point's schematic operating point."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    schematic, parameters = folder / f"{point.cell}.spice", folder / f"{point.cell}.params.spice"
    schematic.write_text(netlist.schematic(point))
    parameters.write_text(netlist.parameters(point))
    log = kits.run(folder, deck(point, kit, corner, schematic, parameters))
    names = [f"net_{net.lower()}" for net in circuit.nets() if net != "VSS"]
    names += [f"{quantity}_{name}" for name in point.transistors for quantity in ("id", "gm")]
    values = kits.printed(log, names, ConvertError)
    node = {net: values[f"net_{net.lower()}"] for net in circuit.nets() if net != "VSS"}
    node["VSS"] = 0.0
    found = {}
    for name in point.transistors:
        device = circuit.BY_NAME[name]
        gate, drain, source, bulk = (node[device.gate], node[device.drain], node[device.source], node[device.bulk])
        if device.kind == "nfet":
            vgs, vds, vsb = gate - source, drain - source, source - bulk
        else:
            vgs, vds, vsb = source - gate, source - drain, bulk - source
        found[name] = Finger(values[f"id_{name}"], vgs, vds, vsb, values[f"gm_{name}"])
    return found


def widths_of(point, asked):
    """Every transistor's new width: a device named in asked takes its whole family with it."""
    widths = {name: transistor.width for name, transistor in point.transistors.items()}
    given = {}
    for name, width in asked.items():
        if name not in point.transistors:
            raise ConvertError(f"{name} is not a transistor of the design point")
        if not (isinstance(width, (int, float)) and math.isfinite(width) and width > 0):
            raise ConvertError(f"{name}: width {width!r} must be a number above zero")
        family = next((group for group in circuit.families() if name in group), [name])
        for member in family:
            if member in given and given[member][1] != width:
                raise ConvertError(f"{member} is asked at {given[member][1]:g} um by {given[member][0]} and at "
                                   f"{width:g} um by {name}, but a family shares one width")
            given[member] = (name, width)
    for member, (_, width) in given.items():
        widths[member] = width
    return widths


def _diode_gate(table, length, current, vsb):
    """VGS of a diode (VDS = VGS) that carries current, by bisection on the table's gate axis."""
    low, high = max(GATE_RANGE[0], tables.STEP), GATE_RANGE[1]
    if table.at("ID", length, high, high, vsb) < current:
        raise ConvertError(f"a diode of L {length:g} um can't carry {current * 1e6:.4g} uA a finger within the "
                           f"table's gate axis")
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        if table.at("ID", length, middle, middle, vsb) < current:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def solve(point, biases, widths, table_of):
    """The finger counts at the new widths, each carrying its present current. A family's diode is solved first,
    and its copies at the VGS that the diode's rounded count gives, so that a mirror ratio rounds once and not
    twice."""
    fingers = {name: transistor.fingers for name, transistor in point.transistors.items()}
    moved = [name for name, transistor in point.transistors.items() if widths[name] != transistor.width]
    done = set()
    for family in circuit.families():
        diode = next((name for name in family if circuit.BY_NAME[name].gate == circuit.BY_NAME[name].drain), None)
        if diode is None or diode not in moved:
            continue
        copies = [name for name in family if name != diode and circuit.BY_NAME[name].gate == circuit.BY_NAME[diode].gate]
        choice = _mirror(point, biases, widths, table_of, diode, copies)
        fingers.update(choice)
        done.update(choice)

    for name in moved:
        if name not in done:
            transistor, bias = point.transistors[name], biases[name]
            table = table_of(transistor.kind, widths[name])
            fingers[name] = _count(transistor.fingers * bias.current,
                                   table.at("ID", transistor.length, bias.vgs, bias.vds, bias.vsb), name)
    return fingers


def _mirror(point, biases, widths, table_of, diode, copies):
    """A diode's count and its copies' counts. The diode's count is tried within SPREAD of the one that keeps its
    VGS, each copy is solved at the VGS that the diode then has, and the counts whose currents stray least from
    today's are kept, because a copy of a few fingers can miss by a fifth when the diode's count alone is
    rounded (mcp's 6 fingers became 2 at 2 um, 19 % under its current)."""
    transistor, bias = point.transistors[diode], biases[diode]
    table = table_of(transistor.kind, widths[diode])
    total = transistor.fingers * bias.current
    kept = _count(total, table.at("ID", transistor.length, bias.vgs, bias.vds, bias.vsb), diode)
    best = None
    for count in range(max(1, math.floor(kept * (1 - SPREAD))), math.ceil(kept * (1 + SPREAD)) + 1):
        # a copy's gate moves with its diode's, and its source stays
        shift = _diode_gate(table, transistor.length, total / count, bias.vsb) - bias.vgs
        counts, worst = {diode: count}, 0.0
        for name in copies:
            copy, found = point.transistors[name], biases[name]
            per_finger = table_of(copy.kind, widths[name]).at("ID", copy.length, found.vgs + shift, found.vds,
                                                              found.vsb)
            wanted = copy.fingers * found.current
            counts[name] = _count(wanted, per_finger, name)
            worst = max(worst, abs(counts[name] * per_finger - wanted) / wanted)
        rank = (round(worst, 6), abs(count - kept), count)
        if best is None or rank < best[0]:
            best = (rank, counts)
    return best[1]


def _count(total, per_finger, name):
    """The nearest count, at least one. A device of a matched pair takes the nearest multiple of four, because its
    common-centroid block wants rows of even counts in two mirrored pairs of rows (the pair and the sinks) or
    whole groups of four in ABBA order (the mirror), and any other count moves the device off the centroid."""
    if not (per_finger > 0 and math.isfinite(per_finger)):
        raise ConvertError(f"{name}: a finger at the new width carries {per_finger!r} A at the present bias")
    if any(name in pair for pair in circuit.MATCHED):
        return sizing.matched(total / per_finger)
    return max(1, round(total / per_finger))


def converted(point, widths, fingers, title):
    transistors = {name: dataclasses.replace(transistor, width=widths[name], fingers=fingers[name])
                   for name, transistor in point.transistors.items()}
    return dataclasses.replace(point, transistors=transistors, source=title)


def tables_at(request, build, corner):
    """A table opener for the corner, by device type and width, each table read once."""
    opened = {}

    def table_of(kind, width):
        if (kind, width) not in opened:
            path = tables.path_of(build, corner, kind, width, request.finger_width)
            opened[kind, width] = lookup.Device(path, kit=request.kit, device=kind, corner=corner,
                                                finger_width=width)
        return opened[kind, width]
    return table_of


def run(request, point, asked, build="build", corner_name=CORNER):
    """The converted point and one row a transistor: widths, fingers and currents before and after."""
    corner = next((corner for corner in kits.corners(request.limits) if corner.name == corner_name), None)
    if corner is None:
        raise ConvertError(f"corner {corner_name} is not a corner of {request.limits}")
    if point.kit != request.kit:
        raise ConvertError(f"the design point's kit {point.kit} is not the request's {request.kit}")
    widths = widths_of(point, asked)
    folder = Path(build) / "convert"
    before = operating_point(point, request.kit, corner, folder / "before")
    try:
        fingers = solve(point, before, widths, tables_at(request, build, corner.name))
    except tables.TableError as error:
        raise ConvertError(str(error)) from None
    new = converted(point, widths, fingers, point.source)
    after = operating_point(new, request.kit, corner, folder / "after")
    found = passive_tables.read(passive_tables.path_of(build), request.kit)
    offsets = {"before": offset(point, before, found), "after": offset(new, after, found)}
    rows = []
    for name, transistor in point.transistors.items():
        old_current = transistor.fingers * before[name].current
        new_current = fingers[name] * after[name].current
        rows.append((name, transistor.width, widths[name], transistor.fingers, fingers[name], old_current,
                     new_current))
    return new, rows, offsets


def offset(point, biases, found):
    """The offset sigma by hand from the operating point's gm and ID and the passives table's mismatch at each
    device's own finger width and gm/ID."""
    small = {name: {"GM": point.transistors[name].fingers * bias.gm,
                    "ID": point.transistors[name].fingers * bias.current} for name, bias in biases.items()}
    try:
        return amplifier.offset_terms(small, point, found.device_sigma)
    except passive_tables.PassivesError as error:
        raise ConvertError(str(error)) from None


def table(rows):
    lines = [f"{'device':8} {'W um':>9} {'fingers':>11} {'ID before uA':>13} {'ID after uA':>12} {'change %':>9}"]
    for name, old_width, new_width, old_fingers, new_fingers, old_current, new_current in rows:
        change = 100 * (new_current - old_current) / old_current if old_current else float("nan")
        lines.append(f"{name:8} {old_width:4g} {new_width:4g} {old_fingers:5d} {new_fingers:5d} "
                     f"{old_current * 1e6:13.4f} {new_current * 1e6:12.4f} {change:9.2f}")
    return "\n".join(lines)


LOAD_FIGURES = ("cs_pf", "ci_pf", "cp_pf", "amplifier_input_pf", "beta", "cl_pf")


def load_of(path, limits):
    """The benches' load from the integrator's load view, as the sizing takes it: the network of the corner
    with the largest CI, and the larger of the load row and the largest CL on OUT."""
    path = Path(path)
    if not path.is_file():
        raise ConvertError(f"{path}: no such load view; `rowgm integrator` writes it")
    table = keys.load(path.read_text(), path, ConvertError)
    corners = table.get("corner")
    if not isinstance(corners, dict) or not corners:
        raise ConvertError(f"{path}: no [corner] sections")
    figures = {}
    for name, entry in corners.items():
        missing = [key for key in LOAD_FIGURES if not isinstance(entry.get(key), (int, float))]
        if missing:
            raise ConvertError(f"{path}: corner {name} has no {missing[0]}")
        figures[name] = entry
    try:
        least = sizing.limits(limits)["load"]
    except sizing.SizingError as error:
        raise ConvertError(str(error)) from None
    load = sizing.bench_load(figures, least)
    return points.BenchLoad(load.cs * 1e12, load.ci * 1e12, load.cp_rest * 1e12, load.applied * 1e12,
                            load.slew_load * 1e12)
