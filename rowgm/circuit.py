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
    pfet("mtail", "tail", "vbp", "VDD", "input pair tail", blocks=True),
    pfet("m1", "fb", "INP", "tail", "input pair, INP side", bulk="tail"),
    pfet("m2", "fa", "INN", "tail", "input pair, INN side", bulk="tail"),
    nfet("m3a", "fa", "vbn", "VSS", "folding sink, INN side", blocks=True),
    nfet("m3b", "fb", "vbn", "VSS", "folding sink, INP side", blocks=True),
    nfet("m4a", "oa", "vcn", "fa", "nfet cascode, mirror input side"),
    nfet("m4b", "ob", "vcn", "fb", "nfet cascode, output side"),
    pfet("m5a", "pa", "oa", "VDD", "pfet mirror, input side"),
    pfet("m5b", "pb", "oa", "VDD", "pfet mirror, output side", blocks=True),
    pfet("m6a", "oa", "vcp", "pa", "pfet cascode, mirror input side"),
    pfet("m6b", "ob", "vcp", "pb", "pfet cascode, output side", blocks=True),
    pfet("moffoa", "oa", "pdb", "VDD", "mirror gate pull-up"),
    nfet("moffob", "ob", "PD", "VSS", "first-stage output pull-down"),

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


def nets():
    """Every net, ports first."""
    found = list(PORTS)
    for device in DEVICES:
        for net in (device.drain, device.gate, device.source, device.bulk):
            if net and net not in found:
                found.append(net)
    return found
