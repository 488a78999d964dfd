import re
from pathlib import Path

import pytest

from rowgm import kit
from rowgm.kit import KitError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = (ROOT / "signoff/ota.limits.toml").read_text()


def test_the_locked_corners():
    corners = kit.corners(ROOT / "signoff/ota.limits.toml")
    assert [corner.name for corner in corners] == ["tt", "ss", "ss_cold", "ff"]
    assert corners[2] == kit.Corner("ss_cold", "ss", 1.14, -40.0, "high", "high")
    assert corners[0].res == corners[0].cap == "nominal"


def test_the_header_names_the_corner_files():
    corner = kit.Corner("ff", "ff", 1.26, -40.0, "low", "low")
    text = kit.header("sky130A", corner, "case", mismatch=True, seed=3)
    assert "parameters_fet_ff.spice" in text and "parameters_res_low.spice" in text
    assert "rescap/res_low__cap_low.spice" in text and ".param MC_MM_SWITCH=1" in text
    assert ".option seed=3" in text and text.rstrip().endswith(".temp -40")


@pytest.mark.parametrize("old, new, message", [
    ('name = "ss_cold"\nprocess = "ss"', 'name = "ss_cold"\nprocess = "nokit"', "process 'nokit' is not one of"),
    ("vdd = 1.14\ntemp = -40", "temp = -40", "corner ss_cold: vdd missing"),
    ('res = "low"', 'res = "lowest"', "res 'lowest' is not one of"),
    ("[[corner]]", "[corner]", "not TOML"),
])
def test_bad_limits(tmp_path, old, new, message):
    assert old in LIMITS
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS.replace(old, new, 1))
    with pytest.raises(KitError, match=message):
        kit.corners(path)


def test_limits_without_corners(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "analog"\n')
    with pytest.raises(KitError, match="no \\[\\[corner\\]\\] entries"):
        kit.corners(path)
    with pytest.raises(KitError, match="no such limits file"):
        kit.corners(tmp_path / "missing.toml")


def test_the_kit_must_be_under_pdk_root(monkeypatch, tmp_path):
    with pytest.raises(KitError, match="nokit is not a kit that rowgm sizes"):
        kit.library("nokit")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit.library("sky130A")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="has no combined ngspice models"):
        kit.library("sky130A")


def test_a_deck_with_an_error_fails(tmp_path):
    with pytest.raises(KitError, match="ngspice failed"):
        kit.run(tmp_path, "* broken\nx1 a b nosuchmodel\n.control\nop\n.endc\n.end\n")


def test_a_bench_at_a_corner(tmp_path):
    deck = tmp_path / "case.sp"
    deck.write_text("case bench\n.include build/views/case.spice\n.include /abs/case.spice\nr1 a 0 1\n.end\n")
    corner = kit.Corner("ss_cold", "ss", 1.14, -40.0, "high", "high")
    text = kit.bench("sky130A", corner, deck, tmp_path, {"clocks": 4})
    assert text.startswith("* case bench\n")
    assert f".include {tmp_path.resolve()}/build/views/case.spice" in text
    assert ".include /abs/case.spice" in text
    assert ".param vdd=1.14\n" in text and "res_high__cap_high" in text
    assert text.endswith("r1 a 0 1\n.param clocks=4\n.end\n")


def test_bench_parameters_override_the_decks_own(tmp_path):
    deck = tmp_path / "case.sp"
    deck.write_text("case bench\n.param clocks=64\n.csparam clocks={clocks}\nr1 a 0 1\nv1 a 0 {vdd}\n"
                    ".control\nop\nprint clocks\n.endc\n")
    corner = kit.Corner("tt", "tt", 1.2, 27.0)
    text = kit.bench("sky130A", corner, deck, tmp_path, {"clocks": 4})
    assert text.endswith(".endc\n.param clocks=4\n")
    log = kit.run(tmp_path / "run", text)
    assert re.search(r"(?m)^clocks = 4\.0+e\+00", log), log[-500:]


def test_a_bench_needs_its_deck_and_title(tmp_path):
    corner = kit.Corner("tt", "tt", 1.2, 27.0)
    with pytest.raises(KitError, match="no such deck"):
        kit.bench("sky130A", corner, tmp_path / "missing.sp", tmp_path)
    (tmp_path / "untitled.sp").write_text("\nr1 a 0 1\n")
    with pytest.raises(KitError, match="must be the deck's title"):
        kit.bench("sky130A", corner, tmp_path / "untitled.sp", tmp_path)


@pytest.mark.parametrize("text, value", [("325.521n", 325.521e-9), ("5u", 5e-6), ("1.6", 1.6), ("2meg", 2e6),
                                         ("1e-3", 1e-3), ("31.5", 31.5), ("4.7pF", 4.7e-12), ("{2*half}", None),
                                         ("151.7x6n", None)])
def test_spice_numbers(text, value):
    assert kit.number(text) == (None if value is None else pytest.approx(value))


def test_a_parameter_view_with_a_garbled_line_fails(tmp_path):
    path = tmp_path / "case.params.spice"
    path.write_text("* case\n.param period=3n edge\n")
    with pytest.raises(KitError, match="is garbled"):
        kit.parameters(path)
    with pytest.raises(KitError, match="no such parameter file"):
        kit.parameters(tmp_path / "missing.spice")
