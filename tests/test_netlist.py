import re
from pathlib import Path

from rowgm import circuit, netlist, point

ROOT = Path(__file__).resolve().parent.parent
DESIGN = point.read(ROOT / "designs/ota/point.toml")
TEXT = netlist.schematic(DESIGN)


def lines_of(name):
    return [line for line in TEXT.split("\n") if re.match(rf"X{name}_\d+ ", line)]


def test_one_instance_a_finger():
    for name, transistor in DESIGN.transistors.items():
        found = lines_of(name)
        assert len(found) == transistor.fingers, name
        for line in found:
            assert f"w={transistor.width:g} " in line
            assert line.endswith(" nf=1")


def test_no_multiplier():
    assert not re.search(r"(?i)\b(m|mult)\s*=", TEXT)


def test_port_order():
    subckt = next(line for line in TEXT.split("\n") if line.startswith(".subckt"))
    assert subckt.split()[1:] == ["ota", *circuit.PORTS]
    assert circuit.PORTS == ("VDD", "VSS", "INP", "INN", "OUT", "IBIAS", "PD")


def test_terminals_and_models():
    line = lines_of("m1")[0].split()
    assert line[1:6] == ["fb", "INP", "tail", "tail", "sky130_fd_pr__pfet_01v8_lvt"]
    line = lines_of("m7")[0].split()
    assert line[1:6] == ["OUT", "ob", "VSS", "VSS", "sky130_fd_pr__nfet_01v8_lvt"]


def test_capacitor_top_plate_first():
    line = next(line for line in TEXT.split("\n") if line.startswith("Xcc "))
    assert line.split()[1:4] == ["cz", "OUT", "sky130_fd_pr__cap_mim_m3_1"]


def test_finger_count_follows_the_point():
    text = (ROOT / "designs/ota/point.toml").read_text()
    start = text.index("[device.m7]")
    text = text[:start] + re.sub(r"fingers = \d+", "fingers = 3", text[start:], count=1)
    assert sum(line.startswith("Xm7_") for line in netlist.schematic(point.parse(text)).split("\n")) == 3


def test_parameters_carry_vicm():
    assert f".param vicm={DESIGN.vicm:g}\n" in netlist.parameters(DESIGN)


def test_resistor_line():
    found = [line for line in TEXT.split("\n") if line.startswith("Xrz ")]
    resistor = DESIGN.resistors["rz"]
    assert found == [f"Xrz ob cz VSS sky130_fd_pr__res_xhigh_po_1p41 l={resistor.length:g}"]
