import dataclasses
from pathlib import Path

import pytest

from rowgm import cli, convert, point as points, request as requests

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/convert"
POINT = points.read(ROOT / "designs/ota/point.toml")
FIRST_CUT = points.read(CASES / "hand_1um.toml")


class Line:
    """A synthetic table: a finger carries scale * (vgs - 0.2) ** 2 at any drain and body voltage."""

    def __init__(self, scale):
        self.scale = scale

    def at(self, quantity, length, vgs, vds, vsb=0.0):
        assert quantity == "ID"
        return self.scale * max(vgs - 0.2, 0.0) ** 2


def bias(current, vgs=0.5, vds=0.5, vsb=0.0):
    return convert.Finger(current, vgs, vds, vsb)


def biases_on(table, point):
    """Every finger at VGS 0.5 V, so that it carries what the table gives there."""
    return {name: bias(table.at("ID", 1.0, 0.5, 0.5)) for name in point.transistors}


# widths

def test_a_named_device_takes_its_family():
    widths = convert.widths_of(FIRST_CUT, {"m8": 2.0})
    assert {name for name, width in widths.items() if width == 2.0} == {"mbpd", "mcn", "mtail", "m8"}


def test_a_device_alone_moves_alone():
    widths = convert.widths_of(FIRST_CUT, {"m7": 4.0})
    assert [name for name, width in widths.items() if width == 4.0] == ["m7"]


def test_two_widths_for_one_family_are_refused():
    with pytest.raises(convert.ConvertError, match="shares one width"):
        convert.widths_of(FIRST_CUT, {"mref": 2.0, "m3b": 4.0})
    convert.widths_of(FIRST_CUT, {"mref": 2.0, "m3b": 2.0})


@pytest.mark.parametrize("asked, words", [({"nodevice": 2.0}, "not a transistor"), ({"m7": -2.0}, "above zero"),
                                          ({"m7": float("nan")}, "above zero")])
def test_a_bad_request_is_refused(asked, words):
    with pytest.raises(convert.ConvertError, match=words):
        convert.widths_of(FIRST_CUT, asked)


# finger counts

def test_a_lone_device_rounds_to_the_nearest_count():
    point = FIRST_CUT
    narrow, wide = Line(1e-6), Line(2.5e-6)
    biases = biases_on(narrow, point)
    widths = convert.widths_of(point, {"m7": 2.0})
    found = convert.solve(point, biases, widths, lambda kind, width: wide if width == 2.0 else narrow)
    assert found["m7"] == round(point.transistors["m7"].fingers / 2.5)
    assert all(found[name] == transistor.fingers for name, transistor in point.transistors.items() if name != "m7")


@pytest.mark.parametrize("total, expected", [(2.49, 2), (2.51, 3), (0.2, 1)])
def test_a_count_just_either_side_of_a_half(total, expected):
    assert convert._count(total, 1.0, "m7") == expected


@pytest.mark.parametrize("total, expected", [(133.9, 132), (134.1, 136), (61.9, 60), (62.1, 64), (0.4, 4)])
def test_a_matched_device_takes_the_nearest_multiple_of_four(total, expected):
    assert convert._count(total, 1.0, "m3a") == expected


def test_a_finger_that_carries_nothing_is_refused():
    with pytest.raises(convert.ConvertError, match="m7"):
        convert._count(1e-6, 0.0, "m7")


def test_a_diode_count_that_rounds_its_copies_better_is_kept():
    """mref's 24 fingers carry 2.4 times a finger at 2 um, so rounding it alone gives 10 and leaves mcp's 6 at
    2.5 wide fingers; the search tries other diode counts, shifts the gate with each, and keeps the least worst
    error over the copies."""
    point = FIRST_CUT
    narrow, wide = Line(1e-6), Line(2.4e-6)
    biases = biases_on(narrow, point)
    widths = convert.widths_of(point, {"mref": 2.0})
    found = convert.solve(point, biases, widths, lambda kind, width: wide if width == 2.0 else narrow)

    def error(name, diode_count):
        total = point.transistors["mref"].fingers * biases["mref"].current
        gate = convert._diode_gate(wide, 1.0, total / diode_count, 0.0)
        per_finger = wide.at("ID", 1.0, gate, 0.5)
        wanted = point.transistors[name].fingers * biases[name].current
        return abs(found[name] * per_finger - wanted) / wanted

    copies = ("mbp", "mcp", "m3a", "m3b")
    worst = max(error(name, found["mref"]) for name in copies)
    # 8 and 12 both round every copy exactly and lie equally far from 10, so the smaller count is kept
    assert found["mref"] == 8
    assert worst < 1e-9


def test_a_diode_beyond_the_gate_axis_is_refused():
    with pytest.raises(convert.ConvertError, match="gate axis"):
        convert._diode_gate(Line(1e-12), 1.0, 1.0, 0.0)


# the operating point and the whole conversion

@pytest.fixture(scope="module")
def request_of():
    return requests.read(ROOT / "designs/ota.toml", ROOT)


def test_the_operating_point_carries_the_reference(request_of, library, tmp_path):
    corner = next(corner for corner in convert.kits.corners(ROOT / request_of.limits) if corner.name == "tt")
    found = convert.operating_point(POINT, request_of.kit, corner, tmp_path)
    assert set(found) == set(POINT.transistors)
    reference = POINT.transistors["mref"].fingers * found["mref"].current
    assert 4.5e-6 < reference < 5.0e-6
    assert found["mref"].vgs == pytest.approx(found["mref"].vds, abs=1e-9)
    assert found["m1"].vsb == pytest.approx(0.0, abs=1e-9)


def test_a_log_without_a_figure_is_refused():
    with pytest.raises(convert.ConvertError, match="id_m7 printed 0 times"):
        convert.kits.printed("id_m1 = 1e-6\n", ["id_m1", "id_m7"], convert.ConvertError)


def test_the_point_at_its_own_widths_is_unchanged(request_of, library, tables_folder, tmp_path):
    new, rows, offsets = convert.run(request_of, POINT, {}, tables_folder.parent)
    assert new.transistors == POINT.transistors
    for name, _, _, old_fingers, new_fingers, old_current, new_current in rows:
        assert old_fingers == new_fingers
        assert new_current == pytest.approx(old_current, rel=1e-6, abs=1e-15), name


def test_m7_at_another_width_keeps_its_current(request_of, library, tables_folder):
    other = 1.0 if POINT.transistors["m7"].width != 1.0 else 2.0
    new, rows, offsets = convert.run(request_of, POINT, {"m7": other}, tables_folder.parent)
    assert new.transistors["m7"].width == other
    row = next(row for row in rows if row[0] == "m7")
    assert row[6] == pytest.approx(row[5], rel=0.03)


# the load view

def test_the_load_is_the_heaviest_corner_of_the_view():
    load = convert.load_of(CASES / "load.toml", ROOT / "signoff/ota.limits.toml")
    assert load.ci_pf == pytest.approx(1.2)
    assert load.cs_pf == pytest.approx(0.6)
    assert load.cp_rest_pf == pytest.approx(0.45 - 0.25)
    assert load.applied_pf == pytest.approx(2.0)
    network = 1.2 * (0.6 + 0.45) / (1.2 + 0.6 + 0.45)
    assert load.slew_load_pf == pytest.approx(2.0 - network)


@pytest.mark.parametrize("name, words", [("absent.toml", "no such load view"), ("load_garbled.toml", "not TOML"),
                                         ("load_no_corners.toml", "no \\[corner\\]"),
                                         ("load_missing_ci.toml", "has no ci_pf")])
def test_a_bad_load_view_is_refused(name, words):
    with pytest.raises(convert.ConvertError, match=words):
        convert.load_of(CASES / name, ROOT / "signoff/ota.limits.toml")


def test_the_command_writes_nothing_on_a_bad_width(tmp_path, capsys):
    output = tmp_path / "point.toml"
    assert cli.main(["convert", "--width", "nodevice=2", "--output", str(output),
                     "--request", str(ROOT / "designs/ota.toml"), "--point", str(ROOT / "designs/ota/point.toml"),
                     "--build", str(tmp_path)]) == 2
    assert not output.exists()
    assert "not a transistor" in capsys.readouterr().err


def test_the_command_refuses_a_width_without_a_value(tmp_path):
    with pytest.raises(SystemExit):
        cli.main(["convert", "--width", "m7", "--output", str(tmp_path / "point.toml")])
