import copy
import math

import numpy as np
import pytest

from rowgm import lookup, tables
from rowgm.kit import Corner
from rowgm.tables import TableError

THERMAL = 0.02585
SLOPE = 1.3
TAIL = 0.05


def threshold(vsb):
    return 0.4 + 0.3 * (math.sqrt(0.7 + vsb) - math.sqrt(0.7))


def ekv(vgs, vds, vsb, length, shift=0.0):
    """A smooth EKV-like finger: current, gm and gds in closed form."""
    x = (vgs - threshold(vsb) - shift) / (2 * SLOPE * THERMAL)
    soft = np.logaddexp(0, x)
    base = 2e-6 / length * soft**2
    channel = 1 + TAIL * vds / length
    current = base * channel
    gm = 2e-6 / length * 2 * soft / (1 + np.exp(-x)) / (2 * SLOPE * THERMAL) * channel
    gds = base * TAIL / length
    return current, gm, gds


def gm_id_of(x):
    return 1 / (1 + math.exp(-x)) / math.log1p(math.exp(x)) / (SLOPE * THERMAL)


def synthetic(path, device="nfet", leakage=0.0, kit="sky130A"):
    """A table of the grid's shape filled from the closed-form finger."""
    lengths = np.array(tables.LENGTHS[device])
    grid = np.meshgrid(lengths, np.array(tables.BODY), tables.GATES, tables.DRAINS, indexing="ij")
    length, body, gate, drain = grid
    thresholds = np.vectorize(threshold)(body)
    x = (gate - thresholds) / (2 * SLOPE * THERMAL)
    soft = np.logaddexp(0, x)
    channel = 1 + TAIL * drain / length
    base = 2e-6 / length * soft**2
    arrays = {quantity: np.ones(grid[0].shape) * 1e-15 for quantity in tables.SWEPT}
    arrays["ID"] = base * channel + leakage
    arrays["GM"] = 2e-6 / length * 2 * soft / (1 + np.exp(-x)) / (2 * SLOPE * THERMAL) * channel
    arrays["GDS"] = base * TAIL / length
    arrays["VTH"] = thresholds
    arrays["VDSAT"] = 0.1 + 0 * length
    for quantity in tables.NOISE:
        arrays[quantity] = np.ones(grid[0].shape[:3]) * 1e-24
    corner = Corner("tt", "tt", 1.2, 27)
    tables.write(path, tables.header_of(kit, corner, device, 1.0, "45"), arrays, device)
    return path


@pytest.fixture
def table(tmp_path):
    return lookup.Device(synthetic(tmp_path / "nfet.npz"))


def test_grid_points_come_back_exactly(table):
    for length in (0.15, 1.0, 8.0):
        for vgs, vds, vsb in ((0.6, 0.4, 0.0), (0.9, 1.26, 0.2), (0.0, 0.02, 0.4), (0.74, 0.02, 0.6)):
            current, gm, gds = ekv(vgs, vds, vsb, length)
            assert table.at("ID", length, vgs, vds, vsb) == pytest.approx(current, rel=1e-9)
            assert table.at("GM", length, vgs, vds, vsb) == pytest.approx(gm, rel=1e-9)
            assert table.at("GDS", length, vgs, vds, vsb) == pytest.approx(gds, rel=1e-9)


def test_between_grid_points_within_half_a_percent(table):
    for vgs, vds, vsb in ((0.513, 0.437, 0.13), (0.771, 0.291, 0.31), (0.457, 0.9, 0.07), (0.75, 0.02, 0.45),
                          (0.633, 0.51, 0.55)):
        current, gm, gds = ekv(vgs, vds, vsb, 0.5)
        assert table.at("ID", 0.5, vgs, vds, vsb) == pytest.approx(current, rel=5e-3)
        assert table.at("GM", 0.5, vgs, vds, vsb) == pytest.approx(gm, rel=5e-3)
        assert table.at("GDS", 0.5, vgs, vds, vsb) == pytest.approx(gds, rel=5e-3)


@pytest.mark.parametrize("gm_id", [6.0, 12.0, 18.0, 24.0])
def test_bias_at_a_gm_id_inverts_the_closed_form(table, gm_id):
    low, high = -20.0, 20.0
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if gm_id_of(middle) > gm_id else (low, middle)
    vgs = threshold(0.0) + middle * 2 * SLOPE * THERMAL
    found = table.bias(gm_id, 1.0, 0.6)
    assert found["VGS"] == pytest.approx(vgs, abs=1e-3)
    assert found["GM"] / found["ID"] == pytest.approx(gm_id, rel=5e-3)


def test_fingers_round_to_the_nearest_whole_count(table):
    per_finger = table.bias(12.0, 1.0, 0.6)["ID"]
    assert table.fingers(2.49 * per_finger, 12.0, 1.0, 0.6) == 2
    assert table.fingers(2.51 * per_finger, 12.0, 1.0, 0.6) == 3
    assert table.fingers(0.2 * per_finger, 12.0, 1.0, 0.6) == 1


def test_other_questions_follow_from_the_bias(table):
    found = table.bias(12.0, 1.0, 0.6)
    assert table.gm_gds(12.0, 1.0, 0.6) == pytest.approx(found["GM"] / found["GDS"])
    assert table.transit_frequency(12.0, 1.0, 0.6) == pytest.approx(found["GM"] / (2 * math.pi * found["CGG"]))
    assert table.current_density(12.0, 1.0, 0.6) == pytest.approx(found["ID"] / 1.0)
    assert table.vdsat(12.0, 1.0, 0.6) == pytest.approx(0.1)
    current, _, _ = ekv(1.0, 0.02, 0.0, 0.5)
    assert table.on_resistance(1.0, 0.5) == pytest.approx(0.02 / current, rel=1e-9)


def test_the_falling_side_is_taken_wherever_the_peak_lies(tmp_path):
    # a leakage floor in ID makes gm/ID rise over the first gate voltages before it falls; with no floor it falls
    # from the first point on
    plain = lookup.Device(synthetic(tmp_path / "plain.npz"))
    floored = lookup.Device(synthetic(tmp_path / "floored.npz", leakage=1e-9))
    for device in (plain, floored):
        curves = device.curves(1.0, 0.6)
        ratio = curves["GM"] / curves["ID"]
        found = device.bias(15.0, 1.0, 0.6)
        assert found["GM"] / found["ID"] == pytest.approx(15.0, rel=5e-3)
        assert found["VGS"] > device.gates[int(np.argmax(ratio))]
    assert np.argmax(plain.curves(1.0, 0.6)["GM"] / plain.curves(1.0, 0.6)["ID"]) == 0
    assert np.argmax(floored.curves(1.0, 0.6)["GM"] / floored.curves(1.0, 0.6)["ID"]) > 0


def from_zero(device):
    """The same table on the gate axis of format 1, which started at 0 V."""
    cut = copy.copy(device)
    kept = device.gates >= 0
    cut.gates = device.gates[kept]
    cut.arrays = {key: values[:, :, kept] if key in tables.SWEPT + tables.NOISE else values
                  for key, values in device.arrays.items()}
    return cut


@pytest.mark.parametrize("leakage, gm_id", [(0.0, 6.0), (0.0, 12.0), (0.0, 18.0), (0.0, 24.0), (0.0, 15.0),
                                            (1e-9, 15.0)])
def test_gm_id_lookups_are_those_of_the_gate_axis_from_zero(tmp_path, leakage, gm_id):
    device = lookup.Device(synthetic(tmp_path / "nfet.npz", leakage=leakage))
    found = device.bias(gm_id, 1.0, 0.6)
    before = from_zero(device).bias(gm_id, 1.0, 0.6)
    assert found.keys() == before.keys()
    for quantity, value in before.items():
        assert found[quantity] == pytest.approx(value, rel=1e-9), quantity


def edited(path, gm_of):
    """A synthetic table whose GM is replaced by gm_of(arrays)."""
    header, arrays = tables.read(path)
    arrays["GM"] = gm_of(arrays)
    tables.write(path, header, {key: arrays[key] for key in tables.SWEPT + tables.NOISE}, header["device"])
    return lookup.Device(path)


def test_a_spurious_peak_below_zero_is_passed_over(tmp_path):
    # gm/ID of 60 below -0.2 V, far over the peak of weak inversion and cut off from it by the rising side of the
    # leakage floor
    floored = lookup.Device(synthetic(tmp_path / "floored.npz", leakage=1e-9))
    deep = (floored.gates <= -0.2)[None, None, :, None]
    spurious = edited(synthetic(tmp_path / "spurious.npz", leakage=1e-9),
                      lambda arrays: np.where(deep, 60 * arrays["ID"], arrays["GM"]))
    curves = spurious.curves(1.0, 0.6)
    ratio = curves["GM"] / curves["ID"]
    assert spurious.gates[int(np.argmax(ratio))] < 0 and ratio.max() == pytest.approx(60)
    for gm_id in (15.0, 25.0):
        assert spurious.bias(gm_id, 1.0, 0.6) == floored.bias(gm_id, 1.0, 0.6)
    with pytest.raises(TableError, match="gm/ID 40 1/V is outside"):
        spurious.bias(40.0, 1.0, 0.6)


def test_a_plateau_that_wiggles_below_zero(tmp_path):
    # the fourth point rises over the third, as rounding makes it at ss_cold, so the largest gm/ID (at -0.3 V) is
    # not followed by a steady fall
    def wiggle(arrays):
        ratio = arrays["GM"] / arrays["ID"]
        gm = arrays["GM"].copy()
        gm[:, :, 3] = arrays["ID"][:, :, 3] * (ratio[:, :, 0] + ratio[:, :, 2]) / 2
        return gm

    plain = lookup.Device(synthetic(tmp_path / "plain.npz"))
    wiggled = edited(synthetic(tmp_path / "wiggled.npz"), wiggle)
    curves = wiggled.curves(1.0, 0.6)
    ratio = curves["GM"] / curves["ID"]
    assert np.argmax(ratio) == 0 and ratio[3] > ratio[2]
    found = wiggled.bias(float(ratio[3]), 1.0, 0.6)
    assert found["VGS"] == pytest.approx(wiggled.gates[3], abs=1e-9)
    for gm_id in (15.0, 25.0):
        assert wiggled.bias(gm_id, 1.0, 0.6) == plain.bias(gm_id, 1.0, 0.6)
    with pytest.raises(TableError, match="is outside"):
        wiggled.bias(float(ratio[0]), 1.0, 0.6)


@pytest.mark.parametrize("length, vgs, vds, vsb, axis", [
    (0.149, 0.6, 0.6, 0.0, "L 0.149 um is outside"),
    (8.001, 0.6, 0.6, 0.0, "L 8.001 um is outside"),
    (0.6, 0.6, 0.6, 0.0, "L 0.6 um is not one of the table's lengths"),
    (1.0, -0.301, 0.6, 0.0, "VGS -0.301 V is outside"),
    (1.0, -0.32, 0.6, 0.0, "VGS -0.32 V is outside the table's -0.3 to 1.26 V"),
    (1.0, 1.261, 0.6, 0.0, "VGS 1.261 V is outside"),
    (1.0, 0.6, -0.001, 0.0, "VDS -0.001 V is outside"),
    (1.0, 0.6, 1.261, 0.0, "VDS 1.261 V is outside"),
    (1.0, 0.6, 0.6, -0.001, "VSB -0.001 V is outside"),
    (1.0, 0.6, 0.6, 0.601, "VSB 0.601 V is outside"),
])
def test_just_outside_each_axis(table, length, vgs, vds, vsb, axis):
    with pytest.raises(TableError, match=axis):
        table.at("ID", length, vgs, vds, vsb)


def test_edges_of_each_axis_are_inside(table):
    for length, vgs, vds, vsb in ((0.15, -0.3, 0.0, 0.0), (8.0, 1.26, 1.26, 0.6)):
        table.at("ID", length, vgs, vds, vsb)
    current, _, _ = ekv(-0.3, 0.6, 0.0, 1.0)
    assert table.at("ID", 1.0, -0.3, 0.6) == pytest.approx(current, rel=1e-9)
    assert table.noise("STH", 1.0, -0.3) == pytest.approx(1e-24)


def test_body_voltage_is_smooth_across_the_middle_of_the_grid(table):
    # a quadratic through the nearest three body voltages would jump here, at 0.3 V
    for quantity in ("ID", "GM", "GDS"):
        below = table.at(quantity, 0.15, 0.75, 0.02, 0.3 - 1e-6)
        above = table.at(quantity, 0.15, 0.75, 0.02, 0.3 + 1e-6)
        assert above == pytest.approx(below, rel=1e-4)


def test_gm_id_outside_the_curve(table):
    curves = table.curves(1.0, 0.6)
    ratio = curves["GM"] / curves["ID"]
    with pytest.raises(TableError, match="gm/ID .* is outside"):
        table.bias(float(ratio.max()) * 1.01, 1.0, 0.6)
    with pytest.raises(TableError, match="gm/ID .* is outside"):
        table.bias(float(ratio.min()) * 0.99, 1.0, 0.6)
    for bad in (0.0, -5.0, float("nan")):
        with pytest.raises(TableError, match="gm/ID"):
            table.bias(bad, 1.0, 0.6)


def test_a_question_off_the_table(table):
    with pytest.raises(TableError, match="current"):
        table.fingers(-1e-6, 12.0, 1.0, 0.6)
    with pytest.raises(TableError, match="noise density"):
        table.noise("ID", 1.0, 0.6)
    with pytest.raises(TableError, match="VDS 0 V must be above zero"):
        table.on_resistance(1.0, 0.5, vds=0.0)
