import re
from pathlib import Path

import pytest

from rowgm import cli, point

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = (ROOT / "designs/ota/point.toml").read_text()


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
    assert design.transistors["m1"].length == 0.35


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
    refused(changed("finger_width = 1.0", "finger_width = -1.0"), "finger_width", "above zero")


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
