import re
from dataclasses import replace
from pathlib import Path

import pytest

from rowgm import cli, kit, netlist, point

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = (ROOT / "designs/ota/sized/point.toml").read_text()


def changed(old, new, text=COMMITTED):
    assert old in text, old
    return text.replace(old, new, 1)


def device_line(name, key):
    block = re.search(rf"(?ms)^\[device\.{name}\]\n(.*?)(?=^\[|\Z)", COMMITTED)[1]
    return re.search(rf"(?m)^{key} = .*$", block)[0]


def with_device_value(name, key, value):
    start = COMMITTED.index(f"[device.{name}]")
    head, tail = COMMITTED[:start], COMMITTED[start:]
    line = device_line(name, key)
    return head + tail.replace(line, f"{key} = {value}" if value is not None else "", 1)


def refused(text, *words):
    with pytest.raises(point.PointError) as error:
        point.parse(text)
    for word in words:
        assert word in str(error.value)
    return str(error.value)


def test_committed_point_reads():
    design = point.parse(COMMITTED)
    assert design.kit == "sky130A"
    assert design.transistors["m1"].length == 0.75


@pytest.mark.parametrize("key", ["vicm", "ibias_ua", "finger_width", "kit"])
def test_missing_top_key(key):
    text = re.sub(rf"(?m)^{key} = .*\n", "", COMMITTED)
    refused(text, key, "missing")


def test_missing_device_key():
    refused(with_device_value("m7", "fingers", None), "device.m7.fingers", "missing")


def test_missing_device():
    text = re.sub(r"(?ms)^\[device\.m8\]\n.*?(?=^\[)", "", COMMITTED)
    refused(text, "device.m8", "missing")


def test_negative_finger_width():
    default = point.parse(COMMITTED).finger_width
    refused(changed(f"finger_width = {default}", "finger_width = -1.0"), "finger_width", "above zero")


def test_negative_capacitor_width():
    refused(with_device_value("cc", "width", -27.0), "device.cc.width", "above zero")


def test_nokit():
    refused(changed('kit = "sky130A"', 'kit = "nokit"'), "kit", "nokit")


def test_wrong_type():
    refused(with_device_value("m7", "type", '"pfet"'), "device.m7.type")


def test_garbled():
    refused(COMMITTED + "\n[device.m1\nfingers = ", "not TOML")


def test_pfet_length_just_under_its_least():
    refused(with_device_value("m6a", "length", 0.345), "device.m6a.length", "0.35")
    assert point.parse(with_device_value("m6a", "length", 0.35)).transistors["m6a"].length == 0.35


def test_power_down_length_just_under():
    refused(with_device_value("m7", "length", 0.495), "device.m7.length", "power-down")
    assert point.parse(with_device_value("m7", "length", 0.5)).transistors["m7"].length == 0.5


def test_off_grid_length():
    refused(with_device_value("m4a", "length", 0.502), "device.m4a.length", "grid")


def test_fractional_fingers():
    refused(with_device_value("m4a", "fingers", 2.5), "device.m4a.fingers", "whole")


def test_views_write_nothing_on_a_bad_point(tmp_path, capsys):
    bad = tmp_path / "point.toml"
    bad.write_text(changed('kit = "sky130A"', 'kit = "nokit"'))
    build = tmp_path / "build"
    assert cli.main(["views", "--point", str(bad), "--build", str(build)]) == 2
    assert "kit" in capsys.readouterr().err
    assert not build.exists()


def test_views_missing_point(tmp_path, capsys):
    assert cli.main(["views", "--point", str(tmp_path / "none.toml"), "--build", str(tmp_path / "build")]) == 2
    assert "no such design point" in capsys.readouterr().err


def test_resistor_width_not_a_kit_width():
    refused(with_device_value("rz", "width", 1.4), "device.rz.width", "kit's widths")


def test_resistor_length_off_grid_or_missing():
    refused(with_device_value("rz", "length", 2.802), "device.rz.length", "grid")
    refused(with_device_value("rz", "length", None), "device.rz.length", "missing")
    refused(with_device_value("rz", "length", -2.8), "device.rz.length", "above zero")


def test_views_write_nothing_on_a_resistor_too_short_to_draw(tmp_path, capsys):
    # the reader takes 0.505 um, and the generator refuses it under its least length of 0.51 um
    bad = tmp_path / "point.toml"
    bad.write_text(with_device_value("rz", "length", 0.505))
    assert point.parse(bad.read_text()).resistors["rz"].length == 0.505
    build = tmp_path / "build"
    assert cli.main(["views", "--point", str(bad), "--build", str(build)]) == 2
    assert "rz" in capsys.readouterr().err
    assert not build.exists()


# finger widths by family

def with_widths(widths, text=COMMITTED):
    for name, width in widths.items():
        def widened(found):
            section = re.sub(r"(?m)^width = .*\n", "", found[1])
            return section + f"width = {width}\n"
        text = re.sub(rf"(?ms)^(\[device\.{name}\]\n.*?)(?=^\[|\Z)", widened, text, count=1)
    return text


VBN = ("mref", "mbp", "mcp", "m3a", "m3b")


def test_a_family_at_one_width_reads():
    design = point.parse(with_widths({name: 2.0 for name in VBN}))
    assert {design.transistors[name].width for name in VBN} == {2.0}
    assert design.transistors["m7"].width == design.finger_width


@pytest.mark.parametrize("odd", VBN)
def test_one_member_of_a_family_at_another_width_is_refused(odd):
    widths = {name: 2.0 for name in VBN}
    widths[odd] = 4.0
    refused(with_widths(widths), "family", odd, "one finger width")


@pytest.mark.parametrize("pair", [("m1", "m2"), ("m5a", "m5b"), ("m3a", "m3b")])
def test_a_matched_pair_at_two_widths_is_refused(pair):
    first, second = pair
    widths = {name: 2.0 for name in VBN} if first == "m3a" else {}
    widths[first] = 4.0 if point.parse(COMMITTED).transistors[second].width != 4.0 else 1.0
    refused(with_widths(widths), second, "one finger width")


def test_a_width_under_the_least_or_off_the_grid_is_refused():
    refused(with_widths({"m7": 0.41}), "device.m7.width", "least width")
    point.parse(with_widths({"m7": 0.42}))
    refused(with_widths({"m7": 2.002}), "device.m7.width", "grid")
    refused(with_widths({"m7": -2.0}), "device.m7.width", "above zero")


def test_text_writes_a_width_only_where_it_differs():
    default = point.parse(COMMITTED).finger_width
    design = point.parse(with_widths({"m1": 4.0, "m2": 4.0, "m7": default}))
    written = point.text(design, TITLE)
    assert written.count("width = 4.0") == 2 and f"width = {default}\n" not in written.split("[device.m7]")[1][:80]
    assert point.parse(written).transistors["m1"].width == 4.0


def test_netlist_writes_each_finger_at_its_width():
    design = point.parse(with_widths({"m1": 4.0, "m2": 4.0}))
    lines = [line for line in netlist.schematic(design).splitlines() if line.startswith(("Xm1_", "Xm7_"))]
    assert all(" w=4 " in line for line in lines if line.startswith("Xm1_"))
    default = point.parse(COMMITTED).finger_width
    assert all(f" w={default:g} " in line for line in lines if line.startswith("Xm7_"))


# the bench load

TITLE = "# generated by rowgm size from designs/ota.toml"


def test_text_reads_back_equal():
    design = point.parse(COMMITTED, "designs/ota/sized/point.toml")
    written = point.text(design, TITLE)
    assert written.splitlines()[0] == TITLE
    assert replace(point.parse(written, "written"), source=design.source) == design


def test_committed_point_is_as_text_writes_it():
    assert point.text(point.parse(COMMITTED), TITLE) == COMMITTED


def test_missing_load():
    text = re.sub(r"(?ms)^\[load\]\n.*?(?=^\[)", "", COMMITTED)
    refused(text, "load: missing")


@pytest.mark.parametrize("key", point.LOAD_KEYS)
def test_missing_load_key(key):
    text = re.sub(rf"(?m)^{key} = .*\n", "", COMMITTED, count=1)
    refused(text, f"load.{key}", "missing")


def load_line(key, value):
    """The committed point with one line of its load section set, whatever the sizing wrote there."""
    found = re.findall(rf"^{key} = .*$", COMMITTED, flags=re.M)
    assert len(found) == 1, key
    return changed(found[0], f"{key} = {value}")


def test_negative_load():
    refused(load_line("cp_rest_pf", -0.1363343), "load.cp_rest_pf", "above zero")


def test_slew_load_at_the_applied_load_fails_and_just_under_passes():
    refused(load_line("slew_load_pf", 2.0), "load.slew_load_pf", "applied")
    design = point.parse(load_line("slew_load_pf", 1.999999))
    assert design.load.slew_load_pf == 1.999999


def test_parameters_carry_the_load(tmp_path):
    design = point.parse(COMMITTED)
    path = tmp_path / "ota.params.spice"
    path.write_text(netlist.parameters(design))
    found = kit.parameters(path)

    # the ac bench reads the applied load as cl_pf, and the view writes six significant figures
    names = {"applied_pf": "cl_pf"}
    for key in point.LOAD_KEYS:
        assert found[names.get(key, key)] == pytest.approx(getattr(design.load, key), rel=1e-5), key


def test_the_signed_off_point_is_the_sized_point():
    assert (ROOT / "designs/ota/point.toml").read_text() == (ROOT / "designs/ota/sized/point.toml").read_text()
