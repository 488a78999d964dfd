"""The amplifier's topology: every device with its terminals. Sizes come from the design point."""

from dataclasses import dataclass

PORTS = ("VDD", "VSS", "INP", "INN", "OUT", "IBIAS", "PD")


@dataclass(frozen=True)
class Device:
    name: str
    kind: str  # nfet, pfet, xhrpoly or mim
    drain: str
    gate: str
    source: str
    bulk: str
    role: str
    # off across a supply path while PD is asserted, so it needs L of 0.5 um or more
    blocks_in_power_down: bool = False


def nfet(name, drain, gate, source, role, blocks=False):
    return Device(name, "nfet", drain, gate, source, "VSS", role, blocks)


def pfet(name, drain, gate, source, role, bulk="VDD", blocks=False):
    return Device(name, "pfet", drain, gate, source, bulk, role, blocks)


DEVICES = (
    # power-down inverter
    nfet("minvn", "pdb", "PD", "VSS", "power-down inverter"),
    pfet("minvp", "pdb", "PD", "VDD", "power-down inverter", blocks=True),

    # reference and bias lines
    # an nfet switch here would sit on the reference diode with its gate drive cut by vbn and its body effect,
    # and at ss_cold it ran below threshold, so the switch is a pfet fed from the pin
    pfet("msw", "vbn", "PD", "IBIAS", "IBIAS switch", blocks=True),
    nfet("mref", "vbn", "vbn", "VSS", "reference diode"),
    nfet("moffbn", "vbn", "PD", "VSS", "vbn pull-down"),
    nfet("mbp", "vbp", "vbn", "VSS", "sink for the pfet bias diode", blocks=True),
    pfet("mbpd", "vbp", "vbp", "VDD", "pfet bias diode"),
    pfet("moffbp", "vbp", "pdb", "VDD", "vbp pull-up"),
    pfet("mcn", "vcn", "vbp", "VDD", "source for the nfet cascode bias", blocks=True),
    nfet("mcnd", "vcn", "vcn", "VSS", "nfet cascode bias diode"),
    nfet("moffcn", "vcn", "PD", "VSS", "vcn pull-down"),
    nfet("mcp", "vcp", "vbn", "VSS", "sink for the pfet cascode bias", blocks=True),
    pfet("mcpd", "vcp", "vcp", "VDD", "pfet cascode bias diode"),
    pfet("moffcp", "vcp", "pdb", "VDD", "vcp pull-up"),

    # first stage
    pfet("mtail", "tail", "vbp", "VDD", "input pair tail"),
    pfet("m1", "fb", "INP", "tail", "input pair, INP side", bulk="tail"),
    pfet("m2", "fa", "INN", "tail", "input pair, INN side", bulk="tail"),
    nfet("m3a", "fa", "vbn", "VSS", "folding sink, INN side", blocks=True),
    nfet("m3b", "fb", "vbn", "VSS", "folding sink, INP side", blocks=True),
    nfet("m4a", "oa", "vcn", "fa", "nfet cascode, mirror input side"),
    nfet("m4b", "ob", "vcn", "fb", "nfet cascode, output side", blocks=True),
    pfet("m5a", "pa", "oa", "VDD", "pfet mirror, input side"),
    pfet("m5b", "pb", "oa", "VDD", "pfet mirror, output side", blocks=True),
    pfet("m6a", "oa", "vcp", "pa", "pfet cascode, mirror input side"),
    pfet("m6b", "ob", "vcp", "pb", "pfet cascode, output side"),
    pfet("moffoa", "oa", "pdb", "VDD", "mirror gate pull-up"),
    nfet("moffob", "ob", "PD", "VSS", "first-stage output pull-down"),
    # tail, folding nodes and pa go to VDD, so that the pair and the mirror's input side hold no voltage in
    # power-down and the off sinks block; pb goes to VSS, because m6b alone across the supply at VSG = 0 leaked
    # 0.7 uA at ff, 85 C and 1.26 V, where m5b, one um long, blocks instead
    pfet("mofftail", "tail", "pdb", "VDD", "tail pull-up"),
    pfet("mofffa", "fa", "pdb", "VDD", "folding node pull-up, INN side"),
    pfet("mofffb", "fb", "pdb", "VDD", "folding node pull-up, INP side"),
    pfet("moffpa", "pa", "pdb", "VDD", "mirror source pull-up, input side"),
    nfet("moffpb", "pb", "PD", "VSS", "mirror source pull-down, output side"),

    # second stage and compensation
    nfet("m7", "OUT", "ob", "VSS", "second stage driver", blocks=True),
    pfet("m8", "OUT", "vbp", "VDD", "second stage current source"),
    pfet("moffout", "OUT", "pdb", "VDD", "output pull-up"),
    # an nfet in triode here had 0.5 V of gate drive at ss_cold and read about 0.7 MOhm, so Rz is xhigh_po poly
    Device("rz", "xhrpoly", "ob", "", "cz", "VSS", "nulling resistor"),
    # a capacitor keeps its top plate (met4) in drain and its bottom plate (met3) in source
    Device("cc", "mim", "cz", "", "OUT", "", "compensation capacitor"),
)

BY_NAME = {device.name: device for device in DEVICES}

# pairs drawn as common-centroid blocks; m5a takes its gate through m6a's drain, so the mirror has no diode of its own
MATCHED = (("m1", "m2"), ("m3a", "m3b"), ("m5a", "m5b"))


def families():
    """Transistors that must share one finger width, since a mirror ratio or a match between fingers of two
    widths would rest on the kit's width binning, which moves with the corner: each diode with every transistor
    of its kind that takes its gate, and each matched pair. Groups that share a device are joined."""
    groups = []
    for diode in DEVICES:
        if diode.kind in ("nfet", "pfet") and diode.gate == diode.drain:
            groups.append({device.name for device in DEVICES
                           if device.kind == diode.kind and device.gate == diode.gate})
    groups += [set(pair) for pair in MATCHED]
    joined = []
    for group in groups:
        for other in [other for other in joined if other & group]:
            group |= other
            joined.remove(other)
        joined.append(group)
    order = [device.name for device in DEVICES]
    return sorted((sorted(group, key=order.index) for group in joined), key=lambda group: order.index(group[0]))


def nets():
    """Every net, ports first."""
    found = list(PORTS)
    for device in DEVICES:
        for net in (device.drain, device.gate, device.source, device.bulk):
            if net and net not in found:
                found.append(net)
    return found


class PowerDownError(ValueError):
    """A power-down state that can't be settled: two rails joined through devices that are on."""


# pins that the surroundings hold while PD is asserted; IBIAS is taken as pulled up by its feeding pfet mirror,
# as in the benches
HELD_IN_POWER_DOWN = {"VDD": 1, "VSS": 0, "PD": 1, "IBIAS": 1}


def power_down_levels(devices=DEVICES, held=HELD_IN_POWER_DOWN):
    """The rail (1 or 0) that each net reaches through devices that are on while PD is asserted.

    A transistor is on when its gate's level is settled and turns it on. Resistors conduct, capacitors don't.
    Nets missing from the result float. Raises PowerDownError when a net reaches both rails."""
    levels = dict(held)
    while True:
        joined = []
        for device in devices:
            if device.kind == "xhrpoly":
                joined.append((device.drain, device.source, device.name))
            elif device.kind in ("nfet", "pfet") and device.gate in levels:
                if levels[device.gate] == (1 if device.kind == "nfet" else 0):
                    joined.append((device.drain, device.source, device.name))
        settled = dict(levels)
        changed = True
        while changed:
            changed = False
            for first, second, name in joined:
                for here, there in ((first, second), (second, first)):
                    if here in settled and there in settled and settled[here] != settled[there]:
                        raise PowerDownError(f"{name} joins {here} and {there}, which are held at opposite rails")
                    if here in settled and there not in settled:
                        settled[there] = settled[here]
                        changed = True
        if settled == levels:
            return levels
        levels = settled


def floating_in_power_down(devices=DEVICES, held=HELD_IN_POWER_DOWN):
    """Nets of the amplifier, other than its input pins, that no device holds at a rail while PD is asserted."""
    levels = power_down_levels(devices, held)
    used = []
    for device in devices:
        for net in (device.drain, device.gate, device.source):
            if net and net not in used:
                used.append(net)
    return [net for net in used if net not in levels and net not in ("INP", "INN")]


def standing_off_in_power_down(devices=DEVICES, held=HELD_IN_POWER_DOWN):
    """Transistors that are off while PD is asserted with their drain and source at opposite rails."""
    levels = power_down_levels(devices, held)
    found = []
    for device in devices:
        if device.kind not in ("nfet", "pfet") or device.gate not in levels:
            continue
        on = levels[device.gate] == (1 if device.kind == "nfet" else 0)
        ends = (levels.get(device.drain), levels.get(device.source))
        if not on and None not in ends and ends[0] != ends[1]:
            found.append(device.name)
    return found

