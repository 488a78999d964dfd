import dataclasses
import math
from pathlib import Path

import pytest

from rowgm import kit, passives, request as requests, tables

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "passives"
VALID = (CASES / "passives.toml").read_text()


@pytest.fixture(scope="module")
def built(tables_folder):
    return passives.read(tables_folder / passives.NAME, kit="sky130A")


def changed(old, new, text=VALID):
    assert old in text, old
    return text.replace(old, new, 1)


def without_section(name, text=VALID):
    start = text.index(f"[{name}]\n")
    end = text.find("\n[", start + 1)
    return text[:start] + text[end + 1:]


def without_key(section, key, text=VALID):
    start = text.index(f"[{section}]\n")
    line_start = text.index(f"\n{key} = ", start) + 1
    assert line_start < text.find("\n[", start + 1), key
    return text[:line_start] + text[text.index("\n", line_start) + 1:]


def refused(tmp_path, text, *words):
    path = tmp_path / passives.NAME
    path.write_text(text)
    with pytest.raises(tables.TableError) as error:
        passives.read(path, kit="sky130A")
    for word in (str(path), *words):
        assert word in str(error.value)
    return str(error.value)


# figures of the built table

def test_nfet_pair_slope_at_one_square(built):
    # the kit's sw_mm_vth0 of nfet_01v8_lvt is 5.456 mV um a device, so a pair spreads sqrt(2) times that
    mismatch = built.table["mismatch"]["nfet"]
    assert mismatch["width"] == 1.0 and mismatch["lengths"][0] == 1.0
    assert mismatch["pair_slope"][0] == pytest.approx(math.sqrt(2) * 5.456, rel=0.1)
    assert mismatch["device_slope"][0] == pytest.approx(mismatch["pair_slope"][0] / math.sqrt(2))
    assert built.slope("nfet") == mismatch["device_slope_mean"]


def test_pfet_threshold_slope_at_one_square(built):
    # the reported threshold follows the kit's 10.89 mV um, while the gate follows only part of it at this bias
    mismatch = built.table["mismatch"]["pfet"]
    assert mismatch["threshold_slope"][0] == pytest.approx(10.89, rel=0.1)
    assert 0.7 < mismatch["gate_per_threshold"][0] < 0.95


def test_both_types_in_moderate_or_strong_inversion(built):
    for device in tables.DEVICES:
        mismatch = built.table["mismatch"][device]
        assert mismatch["inversion"] in ("moderate", "strong")
        assert all(value > 0.05 for value in mismatch["overdrive"])


def test_mim_against_the_kit_parameters(built):
    # sw_cap_mim_ca is 2 fF/um2 and sw_cap_mim_dw 0.15 um at nominal, so 2 (s + 0.15)^2 fF for a square of side s
    area, perimeter = built.mim("nominal")
    assert area == pytest.approx(2.0, rel=0.03)
    assert perimeter == pytest.approx(2.0 * 0.15 / 2, rel=0.05)
    assert built.mim("high")[0] > built.mim("nominal")[0] > built.mim("low")[0]
    assert built.mim("high", -40) == built.mim("high", 85)


def test_xhigh_po_against_the_body_formula(built):
    # rs 2000 ohm, weff = w - 0.056 at tt, and heads of 188.2 / (weff + 1.41) with their own tc from 25 C
    width = 1.41
    weff = width - 0.056
    assert built.sheet("nominal", width, 27, model=False) == pytest.approx(2000 * width / weff, rel=1e-3)
    tc1 = -1.47e-3 - 5e-7 * 2000
    cold = 1 + tc1 * (-40 - 25) + 2.7e-6 * (-40 - 25) ** 2
    assert built.sheet("nominal", width, -40) == pytest.approx(2000 * width / weff * cold, rel=1e-3)
    head = 188.2 / (weff + 1.41) * (1 - 4.3e-4 * 2 - 1.3e-5 * 4)
    assert built.end("nominal", width, 27) == pytest.approx(head - 2000 * 0.0592 / weff / 2, rel=1e-2)


def test_xhigh_po_temperature(built):
    for setting in passives.SETTINGS:
        for width in (0.35, 1.41, 5.73):
            assert built.sheet(setting, width, -40) > built.sheet(setting, width, 85)
            cold, hot = (built.sheet(setting, width, temperature, model=False) for temperature in (-40, 85))
            assert cold == pytest.approx(hot, rel=1e-3)
    assert built.sheet("high", 1.41, 27, model=False) > built.sheet("low", 1.41, 27, model=False)


# the reader

def test_case_table_reads():
    table = passives.read(CASES / passives.NAME, kit="sky130A")
    assert table.header["pairs"] == 500 and table.header["seed"] == 1
    assert table.slope("pfet") > 0


def test_lookups_outside_the_table_are_refused():
    table = passives.read(CASES / passives.NAME)
    with pytest.raises(passives.PassivesError, match="no res_xhigh_po of width 1"):
        table.sheet("nominal", 1.0, 27)
    with pytest.raises(passives.PassivesError, match="no figures at 0 C"):
        table.end("nominal", 1.41, 0)
    with pytest.raises(passives.PassivesError, match="no mim setting 'typical'"):
        table.mim("typical")
    with pytest.raises(passives.PassivesError, match="no mismatch of 'mim'"):
        table.slope("mim")


def test_missing_table(tmp_path):
    with pytest.raises(tables.TableError, match="no such passives table"):
        passives.read(tmp_path / passives.NAME)


def test_truncated_table(tmp_path):
    cut = VALID.index("sheet_model = [[", VALID.index("[xhrpoly.high]")) + 40
    refused(tmp_path, VALID[:cut], "not a readable passives table")


def test_table_cut_at_a_line_end(tmp_path):
    cut = VALID.index("\n", VALID.index("[xhrpoly.low]")) + 1
    refused(tmp_path, VALID[:cut], "xhrpoly.low.rs: missing")


def test_missing_section(tmp_path):
    refused(tmp_path, without_section("mim.low"), "mim.low: missing")


def test_missing_key(tmp_path):
    refused(tmp_path, without_key("xhrpoly.high", "tc1"), "xhrpoly.high.tc1: missing")
    refused(tmp_path, without_key("mismatch.pfet", "device_slope_mean"), "mismatch.pfet.device_slope_mean: missing")


def test_short_row(tmp_path):
    start = VALID.index("end = [[", VALID.index("[xhrpoly.nominal]"))
    row_end = VALID.index("]", start)
    text = VALID[:VALID.rindex(",", start, row_end)] + VALID[row_end:]
    refused(tmp_path, text, "xhrpoly.nominal.end[0]: expected 5 values")


def test_table_of_another_kit(tmp_path):
    refused(tmp_path, changed('kit = "sky130A"', 'kit = "nokit"'), "header.kit", "nokit")


def test_builder_refuses_an_unknown_kit(tmp_path):
    request = dataclasses.replace(requests.read(ROOT / "designs/ota.toml"), kit="nokit")
    with pytest.raises(kit.KitError, match="kit: nokit is not a kit that rowgm sizes"):
        passives.work(request, tmp_path)
    assert not any(tmp_path.iterdir())


def test_builder_removes_an_old_table(tmp_path, library):
    request = requests.read(ROOT / "designs/ota.toml")
    request = dataclasses.replace(request, limits=ROOT / request.limits)
    old = passives.path_of(tmp_path)
    old.parent.mkdir(parents=True)
    old.write_text(VALID)
    work = passives.work(request, tmp_path)
    assert len(work) == 5 and not old.exists()


def test_run_without_raw_files(tmp_path):
    with pytest.raises(passives.PassivesError, match="no such raw file"):
        passives.collect_passives(tmp_path, [-40.0, 27.0, 85.0])
    with pytest.raises(passives.PassivesError, match="no such raw file"):
        passives.collect_mismatch(tmp_path, "sky130A", "nfet", 1.0, (1.0, 4.0), 500, 3e-6)


def test_body_coefficients_from_the_kit(library):
    found = passives.body_coefficients(library.parent / "continuous/models_resistors.spice")
    assert "sw_sky130_fd_pr__res_xhigh_po_rs" in found["tc1"]
    assert set(found) == {"tc1", "tc2", "tnom"}


def test_body_coefficients_without_the_model_line():
    path = CASES / "models_resistors_no_body_model.spice"
    with pytest.raises(passives.PassivesError, match=f"{path}: the res_xhigh_po subcircuit has no .model resbody"):
        passives.body_coefficients(path)


def test_body_length_offset_from_the_kit(library):
    assert passives.body_length_offset(library.parent / "continuous/models_resistors.spice") == 0.0592


def test_body_length_offset_of_a_case_without_one():
    assert passives.body_length_offset(CASES / "models_resistors_no_body_model.spice") == 0.0592
    with pytest.raises(passives.PassivesError, match="no single leff"):
        passives.body_length_offset(CASES / "models_resistors_no_length_offset.spice")
    with pytest.raises(passives.PassivesError, match="no such model file"):
        passives.body_length_offset(CASES / "absent.spice")
