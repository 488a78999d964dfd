"""Reads and checks a design point (designs/ota/point.toml)."""

from dataclasses import dataclass
from pathlib import Path

from . import circuit, keys

KITS = {"sky130A": {
    "nfet": "sky130_fd_pr__nfet_01v8_lvt",
    "pfet": "sky130_fd_pr__pfet_01v8_lvt",
    "mim": "sky130_fd_pr__cap_mim_m3_1",
    "xhrpoly": "sky130_fd_pr__res_xhigh_po_{width}",
}}
RESISTOR_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
LEAST_LENGTH = {"nfet": 0.15, "pfet": 0.35}
LEAST_FINGER_WIDTH = 0.42
POWER_DOWN_LENGTH = 0.5
LEAST_MIM_SIDE = 2.0
GRID = 0.005
LOAD_KEYS = ("cs_pf", "ci_pf", "cp_rest_pf", "applied_pf", "slew_load_pf")


def model_name(kit, kind, width=None):
    """The kit's device name; a res_xhigh_po name carries its width."""
    return KITS[kit][kind].format(width=f"{width:.2f}".replace(".", "p") if width else "")


class PointError(ValueError):
    """A design point that can't be drawn. The message names the key."""


@dataclass(frozen=True)
class Transistor:
    name: str
    kind: str
    fingers: int
    width: float  # of one finger, um; a point's own finger_width unless its entry gives another
    length: float


@dataclass(frozen=True)
class Capacitor:
    name: str
    width: float
    length: float


@dataclass(frozen=True)
class Resistor:
    name: str
    width: float
    length: float


@dataclass(frozen=True)
class BenchLoad:
    """What the benches place around the amplifier, in pF: the integrator's Cs, CI and the rest of Cp at INN in
    the slew bench, the applied load on OUT, and the slew bench's own load on OUT, which is the applied load less
    the network's term with the amplifier's input in Cp."""
    cs_pf: float
    ci_pf: float
    cp_rest_pf: float
    applied_pf: float
    slew_load_pf: float


@dataclass(frozen=True)
class Point:
    cell: str
    kit: str
    vicm: float
    ibias_ua: float
    finger_width: float
    transistors: dict
    capacitors: dict
    resistors: dict
    source: str
    load: BenchLoad = None

    def model(self, kind, width=None):
        return model_name(self.kit, kind, width)


def _number(table, key, where, positive=True):
    return keys.number(table, key, where, PointError, positive)


def _on_grid(value, key):
    if abs(value / GRID - round(value / GRID)) > 1e-6:
        raise PointError(f"{key}: {value} is off the {GRID * 1000:g} nm grid")


def parse(text, source="design point"):
    table = keys.load(text, source, PointError)
    for key in ("cell", "kit"):
        keys.name(table, key, PointError)
    if table["kit"] not in KITS:
        raise PointError(f"kit: {table['kit']} is not a kit that rowgm draws (known: {', '.join(KITS)})")
    if table["cell"] != "ota":
        raise PointError(f"cell: {table['cell']} has no topology in rowgm (known: ota)")
    vicm = _number(table, "vicm", "")
    ibias = _number(table, "ibias_ua", "")
    finger_width = _number(table, "finger_width", "")
    _on_grid(finger_width, "finger_width")
    if finger_width < LEAST_FINGER_WIDTH:
        raise PointError(f"finger_width: {finger_width} is under the kit's least width {LEAST_FINGER_WIDTH}")

    entries = table.get("device")
    if not isinstance(entries, dict):
        raise PointError("device: missing")
    if unknown := sorted(set(entries) - set(circuit.BY_NAME)):
        raise PointError(f"device.{unknown[0]}: not a device of the amplifier")

    transistors, capacitors, resistors = {}, {}, {}
    for device in circuit.DEVICES:
        where = f"device.{device.name}."
        entry = entries.get(device.name)
        if not isinstance(entry, dict):
            raise PointError(f"device.{device.name}: missing")
        if entry.get("type") != device.kind:
            raise PointError(f"{where}type: {entry.get('type', 'missing')!r}, the topology has {device.kind}")
        if device.kind == "mim":
            width, length = (_number(entry, key, where) for key in ("width", "length"))
            for key, value in (("width", width), ("length", length)):
                _on_grid(value, where + key)
                if value < LEAST_MIM_SIDE:
                    raise PointError(f"{where}{key}: {value} is under the kit's least side {LEAST_MIM_SIDE}")
            capacitors[device.name] = Capacitor(device.name, width, length)
            continue
        if device.kind == "xhrpoly":
            width, length = (_number(entry, key, where) for key in ("width", "length"))
            if width not in RESISTOR_WIDTHS:
                raise PointError(f"{where}width: {width} is not one of the kit's widths {RESISTOR_WIDTHS}")
            _on_grid(length, where + "length")
            resistors[device.name] = Resistor(device.name, width, length)
            continue
        fingers = _number(entry, "fingers", where)
        if fingers != int(fingers):
            raise PointError(f"{where}fingers: {fingers} is not a whole number")
        width = finger_width
        if "width" in entry:
            width = _number(entry, "width", where)
            _on_grid(width, where + "width")
            if width < LEAST_FINGER_WIDTH:
                raise PointError(f"{where}width: {width} is under the kit's least width {LEAST_FINGER_WIDTH}")
        length = _number(entry, "length", where)
        _on_grid(length, where + "length")
        if length < LEAST_LENGTH[device.kind]:
            raise PointError(f"{where}length: {length} is under {LEAST_LENGTH[device.kind]} for the {device.kind}")
        if device.blocks_in_power_down and length < POWER_DOWN_LENGTH:
            raise PointError(f"{where}length: {length} is under {POWER_DOWN_LENGTH}, and the device stands off across a supply path in power-down")
        transistors[device.name] = Transistor(device.name, device.kind, int(fingers), width, length)
    for family in circuit.families():
        widths = {transistors[name].width for name in family}
        if len(widths) > 1:
            shown = ", ".join(f"{name} {transistors[name].width:g}" for name in family)
            raise PointError(f"device.{family[0]}.width: the family {shown} um must share one finger width")

    entry = table.get("load")
    if not isinstance(entry, dict):
        raise PointError("load: missing")
    load = BenchLoad(*(_number(entry, key, "load.") for key in LOAD_KEYS))
    if load.slew_load_pf >= load.applied_pf:
        raise PointError(f"load.slew_load_pf: {load.slew_load_pf} pF is not under the applied {load.applied_pf} pF, "
                         f"so the network would add to the load instead of being part of it")
    return Point(table["cell"], table["kit"], vicm, ibias, finger_width, transistors, capacitors, resistors, source,
                 load)


def text(point, title):
    """A design point as TOML under a first line that names its generator, as parse reads it."""
    lines = [title, f'cell = "{point.cell}"', f'kit = "{point.kit}"', f"vicm = {point.vicm!r}",
             f"ibias_ua = {point.ibias_ua!r}", f"finger_width = {point.finger_width!r}", "", "[load]"]
    load = point.load
    lines += [f"{key} = {float(f'{getattr(load, key):.7g}')!r}" for key in LOAD_KEYS]
    for device in circuit.DEVICES:
        lines += ["", f"[device.{device.name}]", f'type = "{device.kind}"']
        if device.kind == "mim":
            item = point.capacitors[device.name]
            lines += [f"width = {item.width!r}", f"length = {item.length!r}"]
        elif device.kind == "xhrpoly":
            item = point.resistors[device.name]
            lines += [f"width = {item.width!r}", f"length = {item.length!r}"]
        else:
            item = point.transistors[device.name]
            lines += [f"fingers = {item.fingers}", f"length = {item.length!r}"]
            if item.width != point.finger_width:
                lines.append(f"width = {item.width!r}")
    return "\n".join(lines) + "\n"


def read(path):
    path = Path(path)
    if not path.is_file():
        raise PointError(f"{path}: no such design point")
    return parse(path.read_text(), str(path))
