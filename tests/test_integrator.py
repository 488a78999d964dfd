import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from rowgm import cli, integrator, kit, lookup, passives, point, request, tables
from rowgm.integrator import IntegratorError
from rowgm.request import RequestError

ROOT = Path(__file__).resolve().parent.parent
GOOD = (ROOT / "designs/ota.toml").read_text()
KELVIN = 273.15
BOLTZMANN = 1.380649e-23


# kT/C by hand

def test_the_paper_figure_by_hand():
    # 4.8 pF over both halves, so 2.4 pF a half; kT/C in both phases and both halves, in 1/64 of the band
    noise = 2 * 2 * BOLTZMANN * (27 + KELVIN) / 2.4e-12 / 64
    signal = 0.4 ** 2 / 2
    assert noise == pytest.approx(1.0792e-10, rel=1e-4)
    assert integrator.paper_figures()[27.0] == pytest.approx(10 * math.log10(noise / signal), abs=1e-9)
    assert integrator.paper_figures()[27.0] == pytest.approx(-88.70, abs=0.005)


def test_the_least_sampling_capacitor_at_1v2_by_hand():
    # -85 dBFS of a 1.6 Vpp differential sine at 85 C: 0.32 V2 times 10^-8.5
    allowed = 0.8 ** 2 / 2 * 10 ** -8.5
    by_hand = 4 * BOLTZMANN * (85 + KELVIN) / 64 / allowed
    assert by_hand == pytest.approx(0.3054e-12, rel=1e-3)
    assert integrator.least_sampling(-85.0, 85.0, 64, 1.6) == pytest.approx(by_hand, rel=1e-12)
    assert integrator.noise_dbfs(by_hand, 85.0, 64, 1.6) == pytest.approx(-85.0, abs=1e-9)
    assert integrator.noise_dbfs(by_hand / 2, 85.0, 64, 1.6) == pytest.approx(-85.0 + 10 * math.log10(2))


# pieces

def test_a_mim_side_holds_its_capacitance():
    side = integrator.mim_side(0.225e-12, 2.0, 0.1515)
    assert integrator.mim_capacitance(side, 2.0, 0.1515) >= 0.225e-12
    assert integrator.mim_capacitance(side - 0.005, 2.0, 0.1515) < 0.225e-12
    assert round(side / 0.005, 6) == round(side / 0.005)


def test_a_switch_that_is_a_resistor_divides_by_hand():
    # a 1 kOhm finger against 9 kOhm across 1 V leaves 0.1 V on the switch; two fingers leave 1/19 V
    drains = np.arange(0, 1.0005, 0.001)
    current = drains / 1e3
    assert integrator.switch_drop(drains, current, 1, 9e3, 1.0) == pytest.approx(0.1, abs=1e-9)
    assert integrator.switch_drop(drains, current, 2, 9e3, 1.0) == pytest.approx(1 / 19, abs=1e-6)
    assert integrator.switch_drop(drains[:50], current[:50], 1, 9e3, 1.0) is None
    with pytest.raises(IntegratorError, match="nothing to carry"):
        integrator.switch_drop(drains, current, 1, 9e3, 0.0)


def test_switches_in_series_divide_by_hand():
    # 1 kOhm and 2 kOhm fingers against 7 kOhm across 1 V leave 0.3 V on the pair; a curve that stops short fails
    drains = np.arange(0, 1.0005, 0.001)
    curves = [(drains, drains / 1e3), (drains, drains / 2e3)]
    assert integrator.stack_drop(curves, 7e3, 1.0) == pytest.approx(0.3, abs=1e-6)
    assert integrator.stack_drop(list(reversed(curves)), 7e3, 1.0) == pytest.approx(0.3, abs=1e-6)
    assert integrator.stack_drop([(drains, drains / 1e3), (drains[:50], drains[:50] / 2e3)], 7e3, 1.0) is None
    with pytest.raises(IntegratorError, match="nothing to carry"):
        integrator.stack_drop(curves, 7e3, 0.0)


def test_a_branch_corner_takes_the_table_of_its_process_and_temperature():
    known = [kit.Corner("tt", "tt", 1.2, 27.0), kit.Corner("ff_hot", "ff", 1.26, 85.0, "low", "low")]
    assert integrator.table_corner(kit.Corner("ff_hot_low", "ff", 1.14, 85.0, "low", "low"), known) == known[1]
    assert integrator.table_corner(kit.Corner("tt_hot", "tt", 1.2, 85.0), known) is None


def study_of(settings=None):
    the_request = request.read(ROOT / "designs/ota.toml")
    if settings:
        the_request = dataclasses.replace(the_request,
                                          integrator=dataclasses.replace(the_request.integrator, **settings))
    return integrator.Study(the_request, [], {}, None, {}, 0.45)


def test_the_residue_of_one_rc_by_hand():
    # an attofarad on each plate and a switch of 1 ohm leave about exp(-window / R Cs)
    study = study_of()
    window = study.settings.window_ns * 1e-9
    residue, tau = study.residue(20e3, 1e-18, 0.5e-12, 1e-18, 1.0)
    assert tau == pytest.approx(20e3 * 0.5e-12, rel=1e-4)
    assert residue == pytest.approx(math.exp(-window / 10e-9), rel=2e-3)


def test_the_top_plate_switch_slows_the_residue():
    study = study_of()
    alone, _ = study.residue(20e3, 1e-18, 0.5e-12, 1e-18, 1.0)
    slower, tau = study.residue(20e3, 1e-21, 0.5e-12, 1e-15, 2e3)
    assert tau == pytest.approx(22e3 * 0.5e-12, rel=0.01)
    assert slower > alone


def test_equal_halves_settle_as_one_node():
    # with equal plates the three-node network has the two-node network's slowest time constant; a heavier pfet
    # plate settles slower, and either end of the swing starts with the whole step less what the gap settled
    study = study_of()
    resistor, source = 40e3, study.settings.source_ohm
    _, lumped = study.residue(source + resistor / 2, 2e-14, 0.6e-12, 2e-14, 500.0)
    residue, tau, start = study.halves_residue(resistor, 1e-14, 1e-14, 0.6e-12, 2e-14, 500.0, (0.2, 1.0))
    assert tau == pytest.approx(lumped, rel=1e-6)
    assert 0 < start < 0.8
    heavier, slower, _ = study.halves_residue(resistor, 1e-14, 5e-14, 0.6e-12, 2e-14, 500.0, (0.2, 1.0))
    assert slower > tau and heavier > residue


# bounds

WORST = {"residue": (1e-4, "ss_cold"), "sampled_residue": (1e-4, "ff_hot"), "gain_error_n": (0.005, "ss"), "gain_error_p": (0.005, "ss"),
         "gain_error_difference": (0.001, "ss_cold"), "beta": (0.5, "ff"), "noise_dbfs": (-85.0, "ff")}


def test_figures_on_their_bounds_pass():
    assert integrator.judge(WORST, study_of().settings) == []


@pytest.mark.parametrize("figure, value, message", [
    ("residue", 1.0001e-4, "residue: 0.0001 at ss_cold, against the bound integrator.residue"),
    ("sampled_residue", 1.0001e-4, "sampled_residue: 0.0001 at ff_hot, against the bound integrator.residue"),
    ("gain_error_n", 0.00501, "gain_error_n: 0.00501 at ss, against the bound integrator.gain_error"),
    ("gain_error_p", 0.00501, "gain_error_p"),
    ("gain_error_difference", 0.001001, "against the bound integrator.halves_difference"),
    ("beta", 0.4999, "beta: 0.4999 at ff"),
    ("noise_dbfs", -84.99, "noise_dbfs: -84.99 at ff"),
    ("residue", math.nan, "is not a number"),
])
def test_a_figure_just_past_its_bound_fails(figure, value, message):
    worst = dict(WORST)
    worst[figure] = (value, worst[figure][1])
    misses = integrator.judge(worst, study_of().settings)
    assert len(misses) == 1 and message in misses[0]


def test_a_figure_that_was_not_computed_fails():
    worst = dict(WORST)
    del worst["beta"]
    assert integrator.judge(worst, study_of().settings) == ["beta: not computed"]


# bad requests

@pytest.mark.parametrize("old, new, message", [
    ("gap_ns = 5.0\n", "", "integrator.gap_ns: missing"),
    ("wiring_pf = 0.05", "wiring_pf = -0.05", "integrator.wiring_pf: -0.05 must not be negative"),
    ("gap_ns = 5.0", "gap_ns = 160.0", "integrator.gap_ns: 160 ns and two edges of 3 ns leave no sampling window"),
    ("residue = 1e-4", "residue = 1.5", "integrator.residue: 1.5 must be under 1"),
    ("noise_dbfs = -85.0", "noise_dbfs = 3.0", "must be below 0 dB"),
    ("resistor_width = 1.41", "resistor_width = 1.0", "not one of the kit's widths"),
    ("oversampling = 64", "oversampling = 64.5", "not a whole number"),
    ("[integrator", "[integrating", "integrator: missing"),
    ("name = \"tt_hot\"", "name = \"ss\"", "integrator.corner: ss repeats a corner of"),
])
def test_bad_requests_stop_and_write_nothing(tmp_path, capsys, old, new, message):
    assert old in GOOD
    path = tmp_path / "ota.toml"
    path.write_text(GOOD.replace(old, new))
    with pytest.raises(RequestError, match=message):
        request.read(path)
    build = tmp_path / "build"
    assert cli.main(["integrator", "--request", str(path), "--build", str(build)]) == 2
    assert message in capsys.readouterr().err
    assert not build.exists()


def test_no_coefficient_reaches_the_feedback_factor():
    study = study_of({"sampling_to_integrating": 0.9, "least_feedback": 0.6})
    with pytest.raises(IntegratorError, match="at Cs/CI = 0.9 no Cs reaches a feedback factor of 0.6"):
        study.capacitors(integrator.Sizes(0.0, 0.0, 0.0, 1, 1, 1))


# the sizing on the kit's tables

@pytest.fixture(scope="module")
def sized(tables_folder, tmp_path_factory):
    build = tables_folder.parent
    the_request = request.read(ROOT / "designs/ota.toml")
    the_point = point.read(ROOT / "designs/ota/point.toml")
    corners = kit.corners(ROOT / the_request.limits)
    devices = {corner.name: {device: lookup.Device(tables.path_of(build, corner.name, device, 1.0, 1.0))
                             for device in tables.DEVICES} for corner in corners}
    views = build / "views/ota"
    amplifier = integrator.amplifier_input("sky130A", corners, views / "ota.spice", views / "ota.params.spice",
                                           tmp_path_factory.mktemp("input"), 2)
    hot = integrator.hot_corners(the_request, lambda known, device: lookup.Device(
        tables.path_of(build, known.name, device, 1.0, 1.0)))
    study = integrator.Study(the_request, corners, devices, passives.read(passives.path_of(build)), amplifier,
                             the_point.vicm, hot)
    sizes, _ = study.size()
    return study, sizes


def test_the_sized_corners_leave_out_the_unsized_one(sized):
    study, _ = sized
    assert [corner.name for corner in study.hot] == ["tt_hot", "ff_hot"] or \
        [corner.name for corner in study.hot] == ["ff_hot"]
    assert "ff_hot_low" not in [corner.name for corner in study.leaky]


def test_the_sized_branch_meets_every_bound(sized):
    study, sizes = sized
    assert integrator.judge(study.worst(sizes), study.settings) == []
    assert all(study.phase1(corner, sizes)["sampled_residue"] <= study.settings.residue for corner in study.leaky)


def test_one_grid_step_more_resistor_misses_the_sizing_residue(sized):
    # R1 is sized for the residue less its margin, the switches' leakage counted
    study, sizes = sized
    bound = study.settings.residue / (1 + integrator.RESIDUE_MARGIN)

    def worst(length):
        return max(study.sampled_residue(corner, sizes, length, study.top_resistance(corner, sizes.top,
                                                                                     sizes.top_length))
                   for corner in study.leaky)

    assert worst(sizes.resistor_length) <= bound < worst(round(sizes.resistor_length + point.GRID, 3))


def test_one_finger_less_misses_a_gain_error_or_the_difference(sized):
    study, sizes = sized
    for field in ("reset_n", "reset_rail"):
        fewer = dataclasses.replace(sizes, **{field: getattr(sizes, field) - 1})
        misses = integrator.judge(study.worst(fewer), study.settings)
        assert misses and all(miss.startswith(("gain_error", "beta")) for miss in misses), misses


def test_the_pfet_reset_is_a_held_pair(sized):
    study, sizes = sized
    assert sizes.stages("pfet") == ((sizes.reset_rail, sizes.reset_rail_length), (sizes.reset_p, sizes.reset_p_length))
    assert sizes.reset_rail_length >= integrator.RAIL_LEAST_LENGTH
    text = integrator.netlist("sky130A", sizes, study.width, "a test")
    assert f"Xreset_p_rail_{sizes.reset_rail - 1} xm PH2B VDD VDD" in text
    assert f"Xreset_p_{sizes.reset_p - 1} xp PH2B xm VDD" in text
    assert f"Xreset_p_hold_{sizes.hold - 1} xm PH1 VCM VSS" in text
    assert f"Xreset_p_{sizes.reset_p} " not in text


def test_the_plate_leaks_out_of_xp_above_vicm_and_into_it_below(sized):
    study, sizes = sized
    corner = next(corner for corner in study.leaky if corner.name == "ff_hot")
    low, high = study.input_swing(corner)
    assert study.leakage(corner, sizes, high)[0] < 0 < study.leakage(corner, sizes, low)[0]
    assert study.leakage(corner, sizes, high)[1] > study.leakage(corner, sizes, low)[1] > 0


def test_one_plate_finger_past_the_leakage_allowance_fails(sized):
    study, sizes = sized
    allowance = study.allowance(sizes)
    within = integrator.fewest(lambda count: not study.leaks_within(
        dataclasses.replace(sizes, reset_p=count), allowance, None), 1, integrator.SEARCH) - 1
    assert sizes.reset_p <= within < integrator.SEARCH
    assert study.leaks_within(dataclasses.replace(sizes, reset_p=within), allowance, None)
    assert not study.leaks_within(dataclasses.replace(sizes, reset_p=within + 1), allowance, None)


def test_one_hold_finger_less_leaves_the_middle_node_unheld(sized):
    study, sizes = sized
    assert study.hold_switch(sizes) == sizes
    if sizes.hold > 1:
        fewer = sizes.hold - 1
        assert any(study.hold_resistance(corner, fewer, sizes.hold_length) * max(
            study.rail_leakage(corner, sizes) / integrator.HOLD_DROP,
            study.middle_capacitance(corner, sizes) / (integrator.HOLD_SETTLING * study.settings.window_ns * 1e-9))
            > 1 for corner in study.leaky)


def test_the_sizing_rejects_a_difference_it_cannot_reach(sized):
    study, _ = sized
    tight = integrator.Study(dataclasses.replace(study.request, integrator=dataclasses.replace(
        study.settings, halves_difference=1e-7)), study.corners, study.devices, study.passives,
        study.amplifier_input, study.vicm)
    with pytest.raises(IntegratorError, match="integrator.halves_difference: no reset switches"):
        tight.size()


def test_the_amplifier_input_is_its_gate_capacitance(sized):
    # 256 fingers of 1 x 0.35 um in weak inversion: under Cox W L each, about 0.8 fF
    study, _ = sized
    for value in study.amplifier_input.values():
        assert 0.1e-12 < value < 256 * 8.5e-15 * 0.35


@pytest.mark.parametrize("start, expected", [(1, 7), (7, 7), (8, 8), (11, 11)])
def test_the_fewest_count_that_holds(start, expected):
    assert integrator.fewest(lambda count: count >= 7, start, 10) == expected


def test_a_count_that_never_holds_is_past_the_range():
    assert integrator.fewest(lambda count: False, 1, 10) == 11


def test_every_corner_holds_beta_with_its_own_mim(sized):
    study, sizes = sized
    for corner in study.corners:
        assert study.feedback(corner, sizes, sizes.cs_side, sizes.ci_side) >= study.settings.least_feedback
        assert study.figures(corner, sizes)["beta"] >= study.settings.least_feedback


def test_one_grid_step_less_sampling_capacitor_misses_beta(sized):
    """Cs is set by the feedback factor at this point; a grid step less, with CI drawn for the same Cs/CI at the
    nominal MIM, falls under the bound at one corner at least."""
    study, sizes = sized
    area, perimeter = study.passives.mim("nominal")
    smaller = round(sizes.cs_side - point.GRID, 3)
    ci_side = integrator.mim_side(2 * integrator.mim_capacitance(smaller, area, perimeter)
                                  / study.settings.sampling_to_integrating, area, perimeter)
    assert min(study.feedback(corner, sizes, smaller, ci_side) for corner in study.corners) < \
        study.settings.least_feedback
