import dataclasses
import math
import re
from pathlib import Path

import numpy as np
import pytest

from rowgm import kit, passives, rawfile, request as requests, tables

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "passives"
VALID = (CASES / "passives.toml").read_text()
WIDTHS = (1.0, 2.0, 4.0)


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

def reference(mismatch):
    return mismatch["densities"].index(mismatch["reference"])


def mismatch_of(table, device, width):
    return table.table["mismatch"][device][passives.label(width)]


def test_the_built_table_holds_every_width(built):
    assert built.widths == list(WIDTHS)
    for device in tables.DEVICES:
        assert [mismatch_of(built, device, width)["width"] for width in WIDTHS] == list(WIDTHS)


@pytest.mark.parametrize("width", WIDTHS)
def test_nfet_pair_slope_at_the_first_length(built, width):
    # the kit's sw_mm_vth0 of nfet_01v8_lvt is 5.456 mV um a device, so a pair spreads sqrt(2) times that
    mismatch = mismatch_of(built, "nfet", width)
    at = reference(mismatch)
    assert mismatch["lengths"][0] == 1.0
    print(f"nfet pairs {width:g} x 1 um: slope {mismatch['pair_slope'][at][0]:.3f} mV um against "
          f"{math.sqrt(2) * 5.456:.3f} ({100 * (mismatch['pair_slope'][at][0] / (math.sqrt(2) * 5.456) - 1):+.1f} %)")
    assert mismatch["pair_slope"][at][0] == pytest.approx(math.sqrt(2) * 5.456, rel=0.1)
    assert mismatch["device_slope"][at][0] == pytest.approx(mismatch["pair_slope"][at][0] / math.sqrt(2))
    assert built.slope("nfet", width) == mismatch["device_slope_mean"]
    assert built.slope("nfet", width) == pytest.approx(np.mean(mismatch["device_slope"][at]))


@pytest.mark.parametrize("width", WIDTHS)
def test_pfet_threshold_slope_at_the_first_length(built, width):
    # the reported threshold follows the kit's 10.89 mV um, while the gate follows only part of it at this bias
    mismatch = mismatch_of(built, "pfet", width)
    at = reference(mismatch)
    assert mismatch["threshold_slope"][at][0] == pytest.approx(10.89, rel=0.1)
    assert 0.7 < mismatch["gate_per_threshold"][at][0] < 0.95
    assert built.threshold_slope("pfet", width) == pytest.approx(10.89, rel=0.1)


@pytest.mark.parametrize("device, width, top", [
    ("nfet", 1.0, 24.0), ("nfet", 2.0, 24.0), ("nfet", 4.0, 24.0), ("pfet", 1.0, 25.0),
    pytest.param("pfet", 2.0, 25.0, marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss: the kit's pfet bin at 2 um and L up to 1 um tops out at gm/ID 24.45, so the pairs' mean ends "
        "under 25 (rowgm:tables:pfet_share_range)"))),
    ("pfet", 4.0, 25.0),
])
def test_densities_span_strong_to_weak_inversion(built, device, width, top):
    # the sizing reads shares from gm/ID 6 up to the input pair's 25
    mismatch = mismatch_of(built, device, width)
    means = np.mean(mismatch["gm_id"], axis=1)
    print(f"{device} pairs at {width:g} um: mean gm/ID {means[0]:.2f} to {means[-1]:.2f}")
    assert means[0] < 6.0 and means[-1] > top
    assert min(mismatch["overdrive"][0]) > 0.3 and max(mismatch["overdrive"][-1]) < -0.1
    assert 7.0 < means[reference(mismatch)] < 20.0
    assert mismatch["vds"] == passives.VDS


@pytest.mark.parametrize("width", WIDTHS)
def test_pfet_share_rises_towards_weak_inversion(built, width):
    # the input pair runs at gm/ID 18 to 25, where more of each threshold step reaches its gate than at the
    # reference density
    mismatch = mismatch_of(built, "pfet", width)
    strong = [share for row, shares in zip(mismatch["overdrive"], mismatch["gate_per_threshold"])
              for drive, share in zip(row, shares) if drive > 0.2]
    weak = [share for row, shares in zip(mismatch["overdrive"], mismatch["gate_per_threshold"])
            for drive, share in zip(row, shares) if drive < -0.1]
    assert strong and weak and min(weak) > max(strong)
    assert built.gate_share("pfet", 20.0, width) > built.gate_share("pfet", 8.4, width) + 0.05
    assert np.all(np.diff(np.mean(mismatch["gate_per_threshold"], axis=1)) > 0)


@pytest.mark.parametrize("width", WIDTHS)
def test_pair_sigma_against_a_constant_current_monte_carlo(built, library, tmp_path, width):
    # a second circuit: each pfet of a pair carries a fixed current from a source and body at vdd, and an ideal
    # amplifier on its gate holds its drain at another VSD than the table's, at a length and density between its own
    name = tables.model("sky130A", "pfet")
    pairs, length, density, vsd, seed = 400, 2.0, 2.5e-8, 0.4, 7
    tt = kit.Corner("tt", "tt", 1.2, 27.0)
    lines = [kit.header("sky130A", tt, "pfet pairs at a fixed current", mismatch=True, seed=seed).rstrip("\n"),
             "vdd s 0 1.2", f"vheld held 0 {1.2 - vsd:g}"]
    for k in range(2 * pairs):
        lines += [f"i{k} d{k} 0 {density * width / length:g}", f"e{k} g{k} 0 d{k} held 1000",
                  f"x{k} d{k} g{k} s s {name} w={width:g} l={length:g} nf=1"]
    saves = [f"save @m.x{k}.m{name}[gm] @m.x{k}.m{name}[id]" for k in range(2 * pairs)]
    lines += [".control", "set filetype=binary", *saves, "save all", "op", "write op.raw", ".endc", ".end"]
    kit.run(tmp_path, "\n".join(lines) + "\n")

    (_, vectors), = rawfile.read(tmp_path / "op.raw")
    gates = np.array([1.2 - vectors[f"v(g{k})"][0] for k in range(2 * pairs)])
    drains = np.array([1.2 - vectors[f"v(d{k})"][0] for k in range(2 * pairs)])
    assert np.abs(drains - vsd).max() < 0.01, "a servo found another solution than the held drain"
    gm_id = float(np.mean([vectors[f"@m.x{k}.m{name}[gm]"][0] / vectors[f"i(@m.x{k}.m{name}[id])"][0]
                           for k in range(2 * pairs)]))
    measured = 1e3 * np.std(gates[0::2] - gates[1::2], ddof=1)
    expected = math.sqrt(2) * built.device_sigma("pfet", gm_id, width * length, width)
    # three standard errors of two sample sigmas: this run's pairs, and the table's threshold slope, the mean of
    # its two lengths of 500 pairs each
    table_pairs = built.header["pairs"]
    tolerance = 3 * math.sqrt(1 / (2 * (pairs - 1)) + 1 / (4 * (table_pairs - 1)))
    print(f"pfet pairs {width:g} x {length:g} um at gm/ID {gm_id:.2f}: sigma {measured:.3f} mV against "
          f"{expected:.3f} mV from the table ({100 * (measured / expected - 1):+.1f} %, tolerance "
          f"{100 * tolerance:.1f} %)")
    assert measured == pytest.approx(expected, rel=tolerance)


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


def case_points(device, width=1.0):
    mismatch = mismatch_of(passives.read(CASES / passives.NAME), device, width)
    return np.mean(mismatch["gm_id"], axis=1), np.mean(mismatch["gate_per_threshold"], axis=1), mismatch


@pytest.mark.parametrize("device", tables.DEVICES)
def test_gate_share_at_the_measured_points(device):
    table = passives.read(CASES / passives.NAME)
    points, shares, _ = case_points(device)
    for point, share in zip(points, shares):
        assert table.gate_share(device, float(point)) == pytest.approx(share, abs=1e-12)


@pytest.mark.parametrize("device", tables.DEVICES)
def test_gate_share_between_the_measured_points(device):
    table = passives.read(CASES / passives.NAME)
    points, shares, _ = case_points(device)
    for k in range(len(points) - 1):
        share = table.gate_share(device, float((points[k] + points[k + 1]) / 2))
        assert min(shares[k], shares[k + 1]) <= share <= max(shares[k], shares[k + 1])


def test_gate_share_outside_the_measured_range():
    table = passives.read(CASES / passives.NAME)
    points, _, _ = case_points("pfet")
    for outside in (points[0] - 0.01, points[-1] + 0.01, 40.0):
        with pytest.raises(passives.PassivesError, match=f"pfet gm/ID {outside:g} S/A is outside the measured"):
            table.gate_share("pfet", float(outside))
    with pytest.raises(passives.PassivesError, match="no mismatch of 'mim'"):
        table.gate_share("mim", 10.0)
    with pytest.raises(passives.PassivesError, match="pfet gm/ID 'high' is not a number"):
        table.gate_share("pfet", "high")


def test_device_sigma_by_hand():
    # A_VT is the mean threshold slope over every density and both lengths, and a 1 x 2 um device has sqrt(2) um
    table = passives.read(CASES / passives.NAME)
    points, shares, mismatch = case_points("pfet")
    slope = sum(sum(row) for row in mismatch["threshold_slope"]) / (2 * len(mismatch["threshold_slope"]))
    assert table.threshold_slope("pfet") == pytest.approx(slope, rel=1e-12)
    k = len(points) // 2
    assert table.device_sigma("pfet", float(points[k]), 2.0) == pytest.approx(slope * shares[k] / math.sqrt(2),
                                                                             rel=1e-12)
    with pytest.raises(passives.PassivesError, match="area 0 um2 must be a number above zero"):
        table.device_sigma("pfet", float(points[k]), 0)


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
    refused(tmp_path, without_key("mismatch.pfet.w1", "device_slope_mean"),
            "mismatch.pfet.w1.device_slope_mean: missing")


@pytest.mark.parametrize("key", ["densities", "reference", "vds", "gm_id", "gate_per_threshold",
                                 "threshold_slope", "device_slope", "width"])
@pytest.mark.parametrize("section", ["w1", "w4"])
def test_missing_mismatch_key(tmp_path, key, section):
    refused(tmp_path, without_key(f"mismatch.pfet.{section}", key), f"mismatch.pfet.{section}.{key}: missing")


def mismatch_line(key, device="pfet", text=VALID, section="w1"):
    start = text.index(f"[mismatch.{device}.{section}]\n")
    line_start = text.index(f"\n{key} = ", start) + 1
    return text[line_start:text.index("\n", line_start)]


def test_garbled_mismatch_keys(tmp_path):
    line = mismatch_line("gate_per_threshold")
    refused(tmp_path, changed(line, line.replace("[[", '[["high", ', 1)), "mismatch.pfet.w1.gate_per_threshold[0]:",
            "expected 2 values")
    line = mismatch_line("gm_id")
    refused(tmp_path, changed(line, line.replace("[[", '[["x", ', 1)), "mismatch.pfet.w1.gm_id[0]: expected 2 values")
    short = line[:line.rindex(", [")] + "]"
    refused(tmp_path, changed(line, short), "mismatch.pfet.w1.gm_id: expected 21 values")
    line = mismatch_line("densities")
    refused(tmp_path, changed(line, "densities = 1e-06"), "mismatch.pfet.w1.densities: expected a list of two or more")
    refused(tmp_path, changed('reference = 1e-06', 'reference = 2e-06'),
            "mismatch.pfet.w1.reference: 2e-06 is not one of the densities")
    refused(tmp_path, changed('vds = 0.6', 'vds = "0.6"'), "mismatch.nfet.w1.vds: '0.6' is not a number")
    line = mismatch_line("gm_id", "nfet", section="w4")
    refused(tmp_path, changed(line, line.replace("[[", '[["x", ', 1)), "mismatch.nfet.w4.gm_id[0]: expected 2 values")


def test_mismatch_points_out_of_order(tmp_path):
    line = mismatch_line("densities")
    values = line[len("densities = ["):-1].split(", ")
    swapped = [values[1], values[0], *values[2:]]
    refused(tmp_path, changed(line, "densities = [" + ", ".join(swapped) + "]"),
            "mismatch.pfet.w1.densities", "do not fall from strong to weak inversion")
    line = mismatch_line("gm_id")
    rows = line[len("gm_id = [["):-2].split("], [")
    swapped = [rows[1], rows[0], *rows[2:]]
    refused(tmp_path, changed(line, "gm_id = [[" + "], [".join(swapped) + "]]"),
            "mismatch.pfet.w1.gm_id: the means of the two lengths do not rise")
    line = mismatch_line("gate_per_threshold")
    refused(tmp_path, changed(line, line.replace("[[", "[[-", 1)),
            "mismatch.pfet.w1.gate_per_threshold: every value must be above zero")


def test_an_older_format(tmp_path):
    # format 2 held one width
    refused(tmp_path, changed("format = 3", "format = 2"), "header.format: 2, expected 3")


# widths of the table

def widths_line(widths):
    return changed("widths = [1.0, 2.0, 4.0]", f"widths = {widths}")


def test_a_missing_width(tmp_path):
    refused(tmp_path, without_section("mismatch.pfet.w4"), "mismatch.pfet.w4: missing")
    refused(tmp_path, without_section("mismatch.nfet.w1"), "mismatch.nfet.w1: missing")


def test_a_width_missing_from_the_header(tmp_path):
    refused(tmp_path, widths_line("[1.0, 2.0]"), "mismatch.nfet.w4: not a width of header.widths [1.0, 2.0]")
    refused(tmp_path, without_key("header", "widths"), "header.widths: expected a list of one or more")


@pytest.mark.parametrize("widths, message", [
    ("[]", "header.widths: expected a list of one or more"),
    ("2.0", "header.widths: expected a list of one or more"),
    ('[1.0, "2", 4.0]', "header.widths[1]: '2' is not a number"),
    ("[1.0, 2.0, 1.0]", "header.widths: [1.0, 2.0, 1.0] must be widths above zero, each given once"),
    ("[1.0, 2.0, -4.0]", "must be widths above zero"),
])
def test_garbled_widths(tmp_path, widths, message):
    refused(tmp_path, widths_line(widths), message)


def test_a_section_of_another_width(tmp_path):
    start = VALID.index("[mismatch.pfet.w2]")
    text = VALID[:start] + VALID[start:].replace("width = 2.0", "width = 4.0", 1)
    refused(tmp_path, text, "mismatch.pfet.w2.width: 4, the section is that of 2 um")


def test_widths_in_another_order(tmp_path):
    # the first width is the sizing's, and the default of every call
    path = tmp_path / passives.NAME
    path.write_text(widths_line("[4.0, 1.0, 2.0]"))
    table = passives.read(path, kit="sky130A", widths=(4.0, 1.0, 2.0))
    assert table.slope("pfet") == table.slope("pfet", 4.0) != table.slope("pfet", 1.0)
    with pytest.raises(passives.PassivesError, match=re.escape("header.widths: [4.0, 1.0, 2.0], expected "
                                                               "[1.0, 2.0, 4.0]; `rowgm tables` rebuilds it")):
        passives.read(path, widths=WIDTHS)


@pytest.mark.parametrize("device", tables.DEVICES)
def test_calls_at_each_width(device):
    table = passives.read(CASES / passives.NAME, widths=WIDTHS)
    assert table.widths == list(WIDTHS)
    for width in WIDTHS:
        mismatch = mismatch_of(table, device, width)
        points = np.mean(mismatch["gm_id"], axis=1)
        gm_id = float(points[len(points) // 2])
        assert table.slope(device, width) == mismatch["device_slope_mean"]
        assert table.threshold_slope(device, width) == pytest.approx(np.mean(mismatch["threshold_slope"]), rel=1e-12)
        share = table.gate_share(device, gm_id, width)
        assert share == pytest.approx(np.mean(mismatch["gate_per_threshold"], axis=1)[len(points) // 2], abs=1e-12)
        assert table.device_sigma(device, gm_id, 3.0, width) == pytest.approx(
            table.threshold_slope(device, width) * share / math.sqrt(3.0), rel=1e-12)
    # every call takes the first width unless given another
    gm_id = 15.0
    assert table.slope(device) == table.slope(device, 1.0) != table.slope(device, 2.0)
    assert table.gate_share(device, gm_id) == table.gate_share(device, gm_id, 1.0) != table.gate_share(
        device, gm_id, 4.0)
    assert table.device_sigma(device, gm_id, 2.0) == table.device_sigma(device, gm_id, 2.0, 1.0)
    assert table.threshold_slope(device) == table.threshold_slope(device, 1.0)


def test_calls_at_a_width_without_pairs():
    table = passives.read(CASES / passives.NAME)
    for call in (lambda: table.slope("nfet", 3.0), lambda: table.threshold_slope("pfet", 0.42),
                 lambda: table.gate_share("pfet", 15.0, 8.0), lambda: table.device_sigma("nfet", 15.0, 2.0, 1.5)):
        with pytest.raises(passives.PassivesError, match=r"no (n|p)fet mismatch at [\d.]+ um fingers \(known: 1, 2, 4 um\)"):
            call()
    with pytest.raises(passives.PassivesError, match="pfet finger width '2' is not a number"):
        table.slope("pfet", "2")


def test_the_label_of_a_width():
    assert [passives.label(width) for width in (1.0, 2.0, 4.0, 0.42, 1.5)] == ["w1", "w2", "w4", "w0p42", "w1p5"]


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
    assert not old.exists()
    assert [name for name, _ in work] == [
        f"{device} mismatch pairs at {width:g} um" for width in WIDTHS for device in tables.DEVICES] + [
        f"mim and res_xhigh_po at {setting}" for setting in passives.SETTINGS]


def test_run_without_raw_files(tmp_path):
    with pytest.raises(passives.PassivesError, match="no such raw file"):
        passives.collect_passives(tmp_path, [-40.0, 27.0, 85.0])
    with pytest.raises(passives.PassivesError, match="no such raw file"):
        passives.collect_mismatch(tmp_path, "sky130A", "nfet", 1.0, (1.0, 4.0), 500)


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
