import dataclasses
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rowgm import kit, lookup, rawfile, request, tables
from rowgm.tables import TableError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/tables"


def the_request():
    found = request.read(ROOT / "designs/ota.toml", ROOT)
    return dataclasses.replace(found, limits=ROOT / found.limits)


def corner_named(name):
    return next(corner for corner in tables.table_corners(the_request()) if corner.name == name)


def table_of(tables_folder, corner, device, width):
    path = tables.path_of(tables_folder.parent, corner, device, width, the_request().finger_width)
    return lookup.Device(path, kit="sky130A", device=device, corner=corner, finger_width=width)


def direct(folder, corner, device, width, length, fingers, vgs, vds, vsb):
    """ID, gm and gds of a device of whole one-finger instances, as the netlister writes them, from one op."""
    sign = 1 if device == "nfet" else -1
    name = tables.model("sky130A", device)
    lines = [kit.header("sky130A", corner, f"{device} operating point").rstrip("\n"),
             f"vd d 0 {sign * vds}", f"vg g 0 {sign * vgs}", f"vb b 0 {-sign * vsb}"]
    lines += [f"x{k} d g 0 b {name} w={width:g} l={length} nf=1" for k in range(fingers)]
    lines += [".control", "op", "print i(vd)"]
    lines += [f"print @m.x{k}.m{name}[gm] @m.x{k}.m{name}[gds]" for k in range(fingers)]
    lines += [".endc", ".end"]
    log = kit.run(folder, "\n".join(lines) + "\n")
    printed = dict(re.findall(r"(?m)^(\S+) = (\S+)$", log))
    current = abs(float(printed["i(vd)"]))
    gm = sum(float(printed[f"@m.x{k}.m{name}[gm]"]) for k in range(fingers))
    gds = sum(float(printed[f"@m.x{k}.m{name}[gds]"]) for k in range(fingers))
    return current, gm, gds


# the wide fingers at the lengths that their families take: the sinks' nfet at 1 um and the input pair's pfet at
# 0.35 um, below zero at ff_hot as at 1 um
@pytest.mark.parametrize("corner, device, width, length, fingers, vgs, vds, vsb", [
    ("tt", "nfet", 1.0, 0.75, 7, 0.553, 0.437, 0.13),
    ("tt", "pfet", 1.0, 1.5, 5, 0.617, 0.473, 0.13),
    ("ss_cold", "pfet", 1.0, 0.35, 3, 0.781, 0.291, 0.31),
    ("tt", "nfet", 1.0, 0.15, 2, 1.14, 0.031, 0.0),
    ("tt", "nfet", 1.0, 0.15, 2, 0.75, 0.02, 0.45),
    ("ss_cold", "nfet", 1.0, 0.15, 2, 0.69, 0.02, 0.45),
    ("ff_hot", "pfet", 1.0, 0.35, 750, -0.05, 0.33, 0.0),
    ("tt", "nfet", 2.0, 1.0, 5, 0.553, 0.437, 0.13),
    ("ss_cold", "nfet", 2.0, 4.0, 3, 0.617, 0.291, 0.31),
    ("ss", "pfet", 2.0, 1.5, 4, 0.781, 0.473, 0.13),
    ("tt", "nfet", 4.0, 1.0, 5, 0.553, 0.437, 0.13),
    ("tt", "pfet", 4.0, 0.35, 6, 0.617, 0.291, 0.13),
    ("ss_cold", "pfet", 4.0, 0.35, 3, 0.781, 0.291, 0.31),
    ("ff_hot", "pfet", 4.0, 0.35, 190, -0.05, 0.33, 0.0),
])
def test_lookup_against_a_direct_operating_point(tables_folder, tmp_path, corner, device, width, length, fingers,
                                                 vgs, vds, vsb):
    table = table_of(tables_folder, corner, device, width)
    measured = dict(zip(("ID", "GM", "GDS"), direct(tmp_path, corner_named(corner), device, width, length, fingers,
                                                       vgs, vds, vsb)))
    looked_up = {quantity: fingers * table.at(quantity, length, vgs, vds, vsb) for quantity in measured}
    print(f"{corner} {device} {fingers} x {width:g} x {length} um: " + ", ".join(
        f"{quantity} {100 * (looked_up[quantity] / value - 1):+.2f} %" for quantity, value in measured.items()))
    for quantity, value in measured.items():
        assert looked_up[quantity] == pytest.approx(value, rel=0.02)


@pytest.mark.parametrize("corner, device, width, length, vgs, vds, vsb", [
    ("tt", "nfet", 1.0, 0.75, 0.553, 0.437, 0.13),
    ("ss_cold", "pfet", 1.0, 0.35, 0.781, 0.291, 0.31),
    ("tt", "nfet", 1.0, 1.0, 1.0, 0.05, 0.0),
    ("tt", "nfet", 2.0, 1.0, 0.553, 0.437, 0.13),
    ("ss", "pfet", 2.0, 1.5, 0.781, 0.473, 0.13),
    ("tt", "nfet", 4.0, 1.0, 1.0, 0.05, 0.0),
    ("ss_cold", "pfet", 4.0, 0.35, 0.781, 0.291, 0.31),
])
def test_gate_and_drain_capacitance_against_an_ac_analysis(tables_folder, tmp_path, corner, device, width, length,
                                                          vgs, vds, vsb):
    # the table adds the overlap and junction parts to BSIM4's intrinsic capacitances; an ac current at 1 MHz
    # into the gate or the drain holds all of them
    sign = 1 if device == "nfet" else -1
    name = tables.model("sky130A", device)
    table = table_of(tables_folder, corner, device, width)
    for port, quantity in (("g", "CGG"), ("d", "CDD")):
        drive = {"g": "", "d": ""}
        drive[port] = " ac 1"
        deck = (kit.header("sky130A", corner_named(corner), f"{quantity} of one finger")
                + f"vd d 0 {sign * vds}{drive['d']}\nvg g 0 {sign * vgs}{drive['g']}\nvb b 0 {-sign * vsb}\n"
                + f"x1 d g 0 b {name} w={width:g} l={length} nf=1\n.control\nac lin 1 1e6 1e6\n"
                + f"let capacitance = abs(imag(i(v{port}))) / (2 * pi * 1e6)\nprint capacitance\n.endc\n.end\n")
        log = kit.run(tmp_path / quantity, deck)
        measured = float(re.search(r"(?m)^capacitance = (\S+)$", log).group(1))
        looked_up = table.at(quantity, length, vgs, vds, vsb)
        print(f"{corner} {device} {width:g} x {length} um {quantity}: {100 * (looked_up / measured - 1):+.2f} %")
        assert looked_up == pytest.approx(measured, rel=0.02)


@pytest.mark.parametrize("corner, device, width, length, vgs", [
    ("tt", "nfet", 1.0, 1.0, 0.6), ("tt", "pfet", 1.0, 0.5, 0.56), ("ff_hot", "pfet", 1.0, 0.35, -0.05),
    ("tt", "nfet", 2.0, 1.0, 0.6), ("ss_cold", "pfet", 2.0, 1.5, 0.73),
    ("tt", "nfet", 4.0, 1.0, 0.6), ("tt", "pfet", 4.0, 0.35, 0.56), ("ff_hot", "pfet", 4.0, 0.35, -0.05),
])
def test_thermal_noise_against_a_loaded_drain(tables_folder, tmp_path, corner, device, width, length, vgs):
    # a second circuit: the drain is loaded by a resistor, and the channel's noise is read as a voltage there
    table = table_of(tables_folder, corner, device, width)
    sign = 1 if device == "nfet" else -1
    name = tables.model("sky130A", device)
    load = 1e5
    supply = tables.NOISE_VDS + table.at("ID", length, vgs, tables.NOISE_VDS) * load
    deck = (kit.header("sky130A", corner_named(corner), "loaded drain")
            + f"vs s 0 {sign * supply}\nrload s d {load:g}\nvg g 0 {sign * vgs} ac 1\n"
            + f"x1 d g 0 0 {name} w={width:g} l={length} nf=1\n.control\nset filetype=binary\n"
            + "noise v(d) vg dec 1 1e3 1e4 1\nsetplot previous\nwrite noise.raw\nop\n"
            + f"print v(d) @m.x1.m{name}[gds]\n.endc\n.end\n")
    log = kit.run(tmp_path, deck)
    printed = dict(re.findall(r"(?m)^(\S+) = (\S+)$", log))
    drain = abs(float(printed["v(d)"]))
    output = 1 / (1 / load + float(printed[f"@m.x1.m{name}[gds]"]))
    _, vectors = rawfile.read(tmp_path / "noise.raw")[0]
    channel = vectors[f"onoise.m.x1.m{name}.id"][0] ** 2 / output**2
    assert drain == pytest.approx(tables.NOISE_VDS, abs=0.01)
    print(f"{corner} {device} {width:g} x {length} um STH: "
          f"{100 * (table.noise('STH', length, vgs) / channel - 1):+.2f} %")
    assert table.noise("STH", length, vgs) == pytest.approx(channel, rel=0.03)


# bias() of the lookup at 7343eb6 on its format 1 tables, built there by `rowgm tables --jobs 4`, at the lengths and
# drain and body voltages of the direct operating points
@pytest.mark.parametrize("corner, device, length, vds, vsb, gm_id, vgs, current", [
    ("tt", "nfet", 0.75, 0.437, 0.13, 5.0, 0.8885913812191871, 2.0235098023006028e-05),
    ("tt", "nfet", 0.75, 0.437, 0.13, 10.0, 0.7044335598448564, 5.587307627953968e-06),
    ("tt", "nfet", 0.75, 0.437, 0.13, 15.0, 0.6192800160528814, 1.9644585235115694e-06),
    ("tt", "nfet", 0.75, 0.437, 0.13, 20.0, 0.5480489841768628, 5.642716663804915e-07),
    ("tt", "pfet", 1.5, 0.473, 0.13, 5.0, 0.8430618554005124, 2.5437895371772986e-06),
    ("tt", "pfet", 1.5, 0.473, 0.13, 10.0, 0.5887703746883803, 4.2812222832193793e-07),
    ("tt", "pfet", 1.5, 0.473, 0.13, 15.0, 0.4608887135903264, 8.74522160750983e-08),
    ("tt", "pfet", 1.5, 0.473, 0.13, 20.0, 0.2987610703580681, 5.067106386284279e-09),
    ("ss_cold", "pfet", 0.35, 0.291, 0.31, 5.0, 0.952780867140583, 1.0105429550167294e-05),
    ("ss_cold", "pfet", 0.35, 0.291, 0.31, 10.0, 0.7630680170273126, 2.6868874965579673e-06),
    ("ss_cold", "pfet", 0.35, 0.291, 0.31, 15.0, 0.6647619754926372, 8.013394436510115e-07),
    ("ss_cold", "pfet", 0.35, 0.291, 0.31, 20.0, 0.5313720371736038, 7.413220451560185e-08),
    ("tt", "nfet", 0.15, 0.031, 0.0, 5.0, 0.880716389003621, 1.0140505227019996e-05),
    ("tt", "nfet", 0.15, 0.031, 0.0, 10.0, 0.755997689372045, 4.293263982265163e-06),
    ("tt", "nfet", 0.15, 0.031, 0.0, 15.0, 0.6829380667127295, 1.756184031471627e-06),
    ("tt", "nfet", 0.15, 0.031, 0.0, 20.0, 0.6013917167066554, 4.1745382594508276e-07),
    ("tt", "nfet", 0.15, 0.02, 0.45, 5.0, 0.9245780807102064, 6.573574496977201e-06),
    ("tt", "nfet", 0.15, 0.02, 0.45, 10.0, 0.8018429125340678, 2.822160692134193e-06),
    ("tt", "nfet", 0.15, 0.02, 0.45, 15.0, 0.730859909146457, 1.1854015165663014e-06),
    ("tt", "nfet", 0.15, 0.02, 0.45, 20.0, 0.6580120072620926, 3.305298587889183e-07),
    ("ss_cold", "nfet", 0.15, 0.02, 0.45, 5.0, 1.0210398309476805, 8.076022265410033e-06),
    ("ss_cold", "nfet", 0.15, 0.02, 0.45, 10.0, 0.9105292846190793, 3.8217224698726255e-06),
    ("ss_cold", "nfet", 0.15, 0.02, 0.45, 15.0, 0.8558360554237018, 1.9762789678375014e-06),
    ("ss_cold", "nfet", 0.15, 0.02, 0.45, 20.0, 0.8132963122239328, 9.481625680462651e-07),
    ("ff_hot", "pfet", 0.35, 0.33, 0.0, 5.0, 0.40063372591939583, 5.160189736250727e-06),
    ("ff_hot", "pfet", 0.35, 0.33, 0.0, 10.0, 0.16236649386775784, 9.507278784911642e-07),
    ("ff_hot", "pfet", 0.35, 0.33, 0.0, 14.0, 0.03307359536299232, 2.0210575885272074e-07),
])
def test_gm_id_lookups_are_those_of_the_format_1_tables(tables_folder, corner, device, length, vds, vsb, gm_id, vgs,
                                                         current):
    found = lookup.Device(tables_folder / corner / f"{device}.npz").bias(gm_id, length, vds, vsb)
    assert found["VGS"] == pytest.approx(vgs, rel=1e-9)
    assert found["ID"] == pytest.approx(current, rel=1e-9)


def test_the_gate_axis_runs_below_zero(tables_folder):
    table = lookup.Device(tables_folder / "ff_hot/pfet.npz")
    assert table.gates.size == 79 and table.gates[0] == -0.3 and table.gates[-1] == 1.26
    assert table.drains.size == 64 and table.drains[0] == 0.0 and table.drains[-1] == 1.26
    assert 0 < table.at("ID", 0.35, -0.3, 0.33) < table.at("ID", 0.35, 0.0, 0.33)
    assert table.noise("STH", 0.35, -0.3) > 0 and table.noise("SFL", 0.35, -0.3) > 0
    with pytest.raises(TableError, match=re.escape("VGS -0.32 V is outside the table's -0.3 to 1.26 V")):
        table.at("ID", 0.35, -0.32, 0.33)
    with pytest.raises(TableError, match="VGS -0.32 V is outside"):
        table.noise("STH", 0.35, -0.32)


def test_the_input_pair_at_hot_ff_lies_inside_the_gate_axis(tables_folder):
    # a finger of the pair carries 12 to 17 nA, between the currents at VSG = -0.3 V and 0 V
    table = lookup.Device(tables_folder / "ff_hot/pfet.npz")
    assert table.at("ID", 0.35, -0.3, 0.33) < 12e-9 and table.at("ID", 0.35, 0.0, 0.33) > 17e-9
    gm_id = table.at("GM", 0.35, -0.05, 0.33) / table.at("ID", 0.35, -0.05, 0.33)
    assert table.bias(gm_id, 0.35, 0.33)["VGS"] == pytest.approx(-0.05, abs=1e-3)


def test_the_deck_sweeps_the_gate_from_below_zero(library):
    deck = tables.deck("sky130A", corner_named("ff_hot"), "pfet", 1.0)
    assert deck.count("dc vd 0 -1.26 -0.02 vg 0.3 -1.26 -0.02\n") == len(tables.BODY)
    assert deck.count("noise v(out)") == len(tables.BODY) * 79
    assert deck.count("alter vg dc = 0.3\n") == len(tables.BODY)


def test_the_extra_corner_is_planned(tmp_path):
    corners = tables.table_corners(the_request())
    assert [corner.name for corner in corners] == ["tt", "ss", "ss_cold", "ff", "ff_hot"]
    jobs = tables.jobs_of(the_request(), corners, tmp_path)
    hot = [job for job in jobs if job.corner.name == "ff_hot"]
    assert [(job.device, job.width, job.path) for job in hot] == [
        (device, width, tables.path_of(tmp_path, "ff_hot", device, width, 1.0))
        for width in (1.0, 2.0, 4.0) for device in ("nfet", "pfet")]
    assert hot[0].path == tmp_path / "tables/ff_hot/nfet.npz"
    assert hot[0].corner == kit.Corner("ff_hot", "ff", 1.26, 85.0, "low", "low")


def test_every_width_is_planned_at_every_corner(tmp_path):
    corners = [corner.name for corner in tables.table_corners(the_request())]
    jobs = tables.jobs_of(the_request(), tables.table_corners(the_request()), tmp_path)
    assert [(job.width, job.corner.name, job.device) for job in jobs] == [
        (width, corner, device) for width in (1.0, 2.0, 4.0) for corner in corners for device in ("nfet", "pfet")]
    assert len({job.folder for job in jobs}) == 30 and len({job.path for job in jobs}) == 30
    assert {job.path.name for job in jobs if job.corner.name == "ss"} == {
        "nfet.npz", "pfet.npz", "nfet_w2.npz", "pfet_w2.npz", "nfet_w4.npz", "pfet_w4.npz"}


def test_the_first_width_names_the_plain_files(tmp_path):
    # a request whose sizing takes 2 um fingers keeps DEVICE.npz for them
    first = dataclasses.replace(the_request(), finger_widths=(2.0, 1.0, 0.42))
    jobs = tables.jobs_of(first, tables.table_corners(first)[:1], tmp_path)
    assert [(job.width, job.path.name) for job in jobs] == [
        (2.0, "nfet.npz"), (2.0, "pfet.npz"), (1.0, "nfet_w1.npz"), (1.0, "pfet_w1.npz"),
        (0.42, "nfet_w0.42.npz"), (0.42, "pfet_w0.42.npz")]


@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_the_extra_corner_is_built(tables_folder, device):
    header, _ = tables.read(tables_folder / f"ff_hot/{device}.npz", kit="sky130A", device=device, corner="ff_hot",
                            finger_width=1.0)
    assert (header["process"], header["temperature"], header["vdd"], header["res"], header["cap"]) == (
        "ff", 85.0, 1.26, "low", "low")


# the wide families' devices, at the gm/ID and lengths that the redrawn point takes
@pytest.mark.parametrize("width", [2.0, 4.0])
@pytest.mark.parametrize("corner", ["tt", "ss", "ss_cold", "ff", "ff_hot"])
def test_wide_fingers_are_looked_up_at_every_corner(tables_folder, corner, width):
    for device, length, vds in (("nfet", 1.0, 0.3), ("nfet", 4.0, 0.3), ("pfet", 0.35, 0.33), ("pfet", 2.0, 0.3)):
        table = table_of(tables_folder, corner, device, width)
        assert table.finger_width == width and table.header["corner"] == corner
        found = table.bias(12.0, length, vds, 0.0)
        # the cubic of VGS against gm/ID and those of GM and ID along VGS part by up to 5e-5 at 1 um too
        assert found["ID"] > 0 and found["GM"] / found["ID"] == pytest.approx(12.0, rel=1e-4)
        assert table.fingers(20e-6, 12.0, length, vds) >= 1


@pytest.mark.parametrize("width", [1.0, 2.0, 4.0])
def test_pfet_values_are_source_referred_magnitudes(tables_folder, width):
    header, arrays = tables.read(tables.path_of(tables_folder.parent, "tt", "pfet", width, 1.0), device="pfet",
                                 finger_width=width)
    assert header["sign"] == "source-referred magnitudes for both types"
    saturated = arrays["ID"][:, 0, -1, -1]
    assert np.all(saturated > 1e-6)
    gate = int(np.argmin(np.abs(arrays["VGS"] - 0.64)))
    assert np.all(arrays["VTH"][:, 0, gate, 32] > 0.2)
    assert np.all(arrays["GM"][:, 0, gate, 32] > 0)


@pytest.mark.xfail(strict=True, reason="listed miss: the kit's models change with finger width within a bin, so "
                   "a 2 um finger differs from two 1 um fingers by far more than 2 % (rowgm:tables:finger_scaling)")
@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_two_micron_table_is_twice_the_one_micron_table(tables_folder, device):
    _, single = tables.read(tables_folder / f"tt/{device}.npz", finger_width=1.0)
    _, double = tables.read(tables_folder / f"tt/{device}_w2.npz", finger_width=2.0)
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = single["GM"] / single["ID"]
    drains = single["VDS"][None, None, None, :]
    region = (ratio > 5) & (ratio < 20) & (drains >= 0.2) & (drains <= 1.0)
    ratios = {quantity: double[quantity][region] / (2 * single[quantity][region]) for quantity in ("ID", "GM", "GDS")}
    print(f"{device} 2 um over twice 1 um: " + ", ".join(
        f"{quantity} {100 * (ratio.min() - 1):+.0f} to {100 * (ratio.max() - 1):+.0f} %" for quantity, ratio in ratios.items()))
    for quantity, ratio in ratios.items():
        assert np.abs(ratio - 1).max() <= 0.02, f"{quantity} differs by up to {100 * np.abs(ratio - 1).max():.1f} %"


# bad tables

@pytest.fixture
def good_table(tables_folder, tmp_path):
    path = tmp_path / "nfet.npz"
    shutil.copy(tables_folder / "tt/nfet.npz", path)
    return path


def rewrite(path, header=None, drop=None):
    with np.load(path) as stored:
        arrays = {key: stored[key] for key in stored.files}
    if header is not None:
        arrays["header"] = np.array(json.dumps(header(json.loads(str(arrays["header"])))))
    if drop:
        del arrays[drop]
    with open(path, "wb") as handle:
        np.savez(handle, **arrays)


def test_a_missing_table(tmp_path):
    with pytest.raises(TableError, match="no such table"):
        tables.read(tmp_path / "tt/nfet.npz")


def test_a_truncated_table(good_table):
    data = good_table.read_bytes()
    good_table.write_bytes(data[: len(data) // 2])
    with pytest.raises(TableError, match="not a readable table"):
        tables.read(good_table)


def test_a_garbled_table(good_table):
    good_table.write_bytes(b"PK\x03\x04" + bytes(range(256)) * 8)
    with pytest.raises(TableError, match="not a readable table"):
        tables.read(good_table)


def test_a_table_of_another_kit(good_table):
    rewrite(good_table, header=lambda header: {**header, "kit": "nokit"})
    with pytest.raises(TableError, match="names kit 'nokit', expected 'sky130A'"):
        tables.read(good_table, kit="sky130A")
    with pytest.raises(TableError, match="nokit nfet, which rowgm does not size"):
        tables.read(good_table)


def test_a_table_of_another_corner_or_width(good_table):
    with pytest.raises(TableError, match="names corner 'tt', expected 'ss'"):
        tables.read(good_table, corner="ss")
    with pytest.raises(TableError, match="names finger_width 1.0, expected 2.0"):
        tables.read(good_table, finger_width=2.0)


def test_a_table_of_format_1(good_table):
    rewrite(good_table, header=lambda header: {**header, "format": 1})
    with pytest.raises(TableError, match="header format 1, expected 2; `rowgm tables` rebuilds it"):
        tables.read(good_table)


def test_a_gate_axis_from_zero(good_table):
    with np.load(good_table) as stored:
        arrays = {key: stored[key] for key in stored.files}
    keep = arrays["VGS"] >= 0
    arrays["VGS"] = arrays["VGS"][keep]
    for quantity in tables.SWEPT + tables.NOISE:
        arrays[quantity] = arrays[quantity][:, :, keep]
    with open(good_table, "wb") as handle:
        np.savez(handle, **arrays)
    with pytest.raises(TableError, match=re.escape("the VGS axis runs from 0 to 1.26 V in 64 points, but format 2 "
                                                   "has -0.3 to 1.26 V in 79")):
        tables.read(good_table)


def test_a_table_without_a_quantity(good_table):
    rewrite(good_table, drop="GDS")
    with pytest.raises(TableError, match="no GDS"):
        tables.read(good_table)


def test_a_table_with_a_garbled_header(good_table):
    with np.load(good_table) as stored:
        arrays = {key: stored[key] for key in stored.files}
    arrays["header"] = np.array("{kit: sky130A")
    with open(good_table, "wb") as handle:
        np.savez(handle, **arrays)
    with pytest.raises(TableError, match="header is garbled"):
        tables.read(good_table)


# bad requests and runs

def rowgm(*arguments, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "rowgm", *arguments], cwd=cwd, capture_output=True, text=True)


def test_the_kit_nokit_stops_the_build_and_writes_nothing(tmp_path):
    result = rowgm("tables", "--request", str(CASES / "nokit.toml"), "--build", str(tmp_path / "build"))
    assert result.returncode == 2
    assert "kit: nokit is not a kit that rowgm sizes" in result.stderr
    assert not (tmp_path / "build").exists()


def test_a_request_without_the_finger_widths_stops_the_build(tmp_path):
    result = rowgm("tables", "--request", str(CASES / "no_finger_widths.toml"), "--build", str(tmp_path / "build"))
    assert result.returncode == 2
    assert "finger_widths: missing" in result.stderr
    assert not (tmp_path / "build").exists()


def test_no_workers_stops_the_build(tmp_path):
    result = rowgm("tables", "--jobs", "0", "--build", str(tmp_path / "build"))
    assert result.returncode == 2
    assert "--jobs: 0 must be 1 or more" in result.stderr
    assert not (tmp_path / "build").exists()


def test_a_failed_process_fails_the_build(monkeypatch, tmp_path):
    def broken():
        raise TableError("no sweep.raw")
    monkeypatch.setattr(tables, "jobs_of", lambda *arguments: [])
    reports = []
    with pytest.raises(TableError, match="broken: no sweep.raw"):
        tables.build(request.read(ROOT / "designs/ota.toml"), tmp_path, 1, extra=[("broken", broken)],
                     report=reports.append)
    assert reports[-1] == "tables: broken failed (1 of 1)"


def raw_plot(names, rows, flags="real"):
    lines = ["Title: * case", "Date: today", "Plotname: DC transfer characteristic", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    lines.append("Binary:")
    return ("\n".join(lines) + "\n").encode() + np.array(rows, dtype="<f8").tobytes()


def test_raw_files_with_two_plots(tmp_path):
    path = tmp_path / "two.raw"
    path.write_bytes(raw_plot(["v(a)", "v(b)"], [[1, 2], [3, 4]]) + raw_plot(["v(c)"], [[5]]))
    plots = rawfile.read(path)
    assert [sorted(vectors) for _, vectors in plots] == [["v(a)", "v(b)"], ["v(c)"]]
    assert list(plots[0][1]["v(b)"]) == [2, 4]


@pytest.mark.parametrize("content, message", [
    (raw_plot(["v(a)"], [[1], [2]])[:-4], "cut off"),
    (raw_plot(["v(a)"], [[1]], flags="padded"), "neither real nor complex"),
    (raw_plot(["v(a)"], [[1]]).replace(b"\t0\tv(a)", b"\t7\tv(a)"), "garbled"),
    (raw_plot(["v(a)"], [[1]]).replace(b"No. Points: 1\n", b""), "no point count"),
    (b"Title: * case\nDate: today\n", "cut off"),
    (b"", "empty"),
])
def test_bad_raw_files(tmp_path, content, message):
    path = tmp_path / "bad.raw"
    path.write_bytes(content)
    with pytest.raises(rawfile.RawError, match=message):
        rawfile.read(path)
