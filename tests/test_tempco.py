import math
import re
from pathlib import Path

import pytest

from rowgm import kit, request as requests, settling, tempco
from rowgm.tempco import Row, TempcoError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path("tests/cases/tempco")
PREDICTIONS = ROOT / "tests/cases/integrator/branch.toml"

# the model card's body: tc1 = -1.47e-3 - 5e-7 rs, tc2 = 2.7e-6, tnom = 25 C, and leff = l - 0.0592 um
TC1_HIGH = -1.47e-3 - 5e-7 * 2300
TC2 = 2.7e-6
OFFSET = 0.0592


def test_factor_at_minus_40_against_hand():
    # -65 K from tnom at res high: 1 + 0.17030 + 0.0114075
    assert tempco.factor(TC1_HIGH, TC2, 25, -40) == pytest.approx(1.1817075, abs=1e-9)


def test_factor_at_85_against_hand():
    # +60 K: 1 - 0.1572 + 0.00972
    assert tempco.factor(TC1_HIGH, TC2, 25, 85) == pytest.approx(0.85252, abs=1e-9)


def test_factor_at_tnom_is_one():
    assert tempco.factor(TC1_HIGH, TC2, 25, 25) == 1


def test_factor_that_leaves_no_resistance_is_refused():
    with pytest.raises(TempcoError, match="factor"):
        tempco.factor(-0.02, 0, 25, 85)


def test_kit_factor_at_ss_cold_against_hand(tables_folder):
    body = tempco.body("sky130A", tables_folder / "passives.toml")
    assert body.offset == pytest.approx(OFFSET)
    cold = kit.Corner("ss_cold", "ss", 1.14, -40, "high", "high")
    assert body.factor(cold) == pytest.approx(1.1817075, rel=1e-6)
    hot_low = kit.Corner("ff_hot", "ff", 1.26, 85, "low", "low")
    tc1_low = -1.47e-3 - 5e-7 * 1700
    assert body.factor(hot_low) == pytest.approx(1 + tc1_low * 60 + TC2 * 3600, rel=1e-6)


def scaled(name, factor=1.2):
    path = ROOT / CASES / name
    return tempco.scaled(path.read_text(), name, factor, OFFSET)


def test_scaled_lengths_against_hand():
    lines = scaled("netlist.spice").splitlines()
    assert lines[2] == f"X1 A m VSS sky130_fd_pr__res_xhigh_po_1p41 l={OFFSET + 1.2 * (2.8 - OFFSET):.6f}"
    assert lines[3] == "X2 m B VSS sky130_fd_pr__res_xhigh_po_0p69 l=11.988160 mult=1"
    assert lines[4] == "X3 B VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10"


def test_netlist_with_no_resistor_fails():
    with pytest.raises(TempcoError, match="no res_xhigh_po to scale"):
        scaled("no_resistor.spice")


@pytest.mark.parametrize("name, message", [("no_length.spice", "exactly one l="),
                                           ("garbled_length.spice", "not a length"),
                                           ("bare_body.spice", "kit's widths"),
                                           ("continued.spice", "continuation")])
def test_garbled_netlist_fails(name, message):
    with pytest.raises(TempcoError, match=message):
        scaled(name)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(TempcoError, match="no such netlist"):
        tempco.write_scaled(tmp_path / "ota.spice", tmp_path / "out", 1.1, OFFSET)


def test_rows_and_points_of_a_configuration():
    rows = {row.name: row for row in tempco.rows(CASES / "config.toml", ROOT)}
    assert sorted(rows) == ["gain", "phase_margin_over_ranges"]
    assert [point.where for point in rows["gain"].points] == ["tt", "ss"]
    margin = rows["phase_margin_over_ranges"]
    assert len(margin.points) == 8
    assert margin.points[0].where == "tt temp=-40 vdd=1.14"
    assert margin.points[-1].where == "ss temp=85 vdd=1.26"
    hot = margin.points[-1].corner
    assert (hot.process, hot.res, hot.temp, hot.vdd) == ("ss", "high", 85, 1.26)


CROSSING = kit.Corner("ss_hot_low", "ss", 1.14, 85, "low", "low")


def test_a_crossing_joins_the_rows_without_an_at_list():
    rows = {row.name: row for row in tempco.rows(CASES / "config.toml", ROOT, "ac", (CROSSING,))}
    assert [(point.where, point.extra) for point in rows["gain"].points] == [("tt", False), ("ss", False),
                                                                            ("ss_hot_low", True)]
    assert rows["gain"].points[-1].corner == CROSSING
    assert not any(point.extra for point in rows["phase_margin_over_ranges"].points)
    assert len(rows["phase_margin_over_ranges"].points) == 8


def test_a_crossing_that_repeats_a_corner_of_the_configuration_fails():
    with pytest.raises(TempcoError, match="the extra corner ss repeats a corner of"):
        tempco.rows(CASES / "config.toml", ROOT, "ac", (kit.Corner("ss", "ss", 1.14, 85, "low", "low"),))


def test_the_sign_off_configuration_gives_every_ac_point():
    rows = {row.name: row for row in tempco.rows(tempco.CONFIG, ROOT)}
    assert {"gain", "unity_gain_frequency", "phase_margin", "load"} <= set(rows)
    assert len(rows["phase_margin_over_ranges"].points) == 16
    # the loop through INN, which the integrator's feedback closes, at the same points as the INP drive
    for name in ("phase_margin", "phase_margin_over_ranges"):
        inn = rows[name.replace("phase_margin", "phase_margin_inn")]
        assert inn.figure == "ac.pm_inn_deg" and inn.least == 60
        assert [point.where for point in inn.points] == [point.where for point in rows[name].points]
    (slew,) = tempco.rows(tempco.CONFIG, ROOT, "slew")
    assert slew.name == "slew_rate" and [point.where for point in slew.points] == ["tt", "ss", "ss_cold", "ff"]


def test_a_bench_without_rows_fails():
    with pytest.raises(TempcoError, match="no \\[\\[spec\\]\\] row of the wake bench"):
        tempco.rows(CASES / "config.toml", ROOT, "wake")


def test_a_point_on_another_axis_fails():
    with pytest.raises(TempcoError, match="cload is not run here"):
        tempco.rows(CASES / "config_other_axis.toml", ROOT)


def test_a_row_without_a_limit_fails():
    with pytest.raises(TempcoError, match="no min or max"):
        tempco.rows(CASES / "config_no_limit.toml", ROOT)


def test_a_missing_configuration_fails():
    with pytest.raises(TempcoError, match="no such configuration"):
        tempco.rows(CASES / "absent.toml", ROOT)


def test_row_limits_just_either_side():
    least = Row("gain", "ac.gain_db", 60.0, None, False, ())
    assert least.misses(59.999) and not least.misses(60.0)
    most = Row("iq", "op.iq_ua", None, 150.0, False, ())
    assert most.misses(150.001) and not most.misses(150.0)
    assert least.misses(math.nan)


def test_sign_off_values():
    values = tempco.signoff_values(ROOT / CASES / "values.csv")
    assert values[("phase_margin_over_ranges", "tt temp=-40 vdd=1.14")] == 80.1
    assert values[("gain", "ss")] == 78.7


@pytest.mark.parametrize("name, message", [("values_garbled.csv", "not a number"),
                                           ("values_no_columns.csv", "columns"),
                                           ("absent.csv", "no such values file")])
def test_bad_sign_off_values_fail(name, message):
    with pytest.raises(TempcoError, match=message):
        tempco.signoff_values(ROOT / CASES / name)


def test_figures_printed_once():
    log = "gain_db = 8.09e+01\nugf_mhz = 2.0e+01\n"
    assert tempco.figures(log, ["gain_db", "ugf_mhz"], "run") == {"gain_db": 80.9, "ugf_mhz": 20.0}


@pytest.mark.parametrize("log, message", [("ugf_mhz = 1\n", "printed 0 times"),
                                          ("gain_db = 1\ngain_db = 2\n", "printed 2 times"),
                                          ("gain_db = nan\n", "not finite"),
                                          ("gain_db = 8e1dB\n", "not a number")])
def test_bad_figures_fail(log, message):
    with pytest.raises(TempcoError, match=message):
        tempco.figures(log, ["gain_db"], "run")


def test_pending_rows_of_the_check():
    assert tempco.pending(ROOT / CASES / "pending") == ["rowgm:tempco:branch_residue", "rowgm:tempco:phase_margin*"]


def test_pending_row_without_a_reason_fails():
    with pytest.raises(TempcoError, match="gives no reason"):
        tempco.pending(ROOT / CASES / "pending_no_reason")


def test_missing_pending_list_fails():
    with pytest.raises(TempcoError, match="no such pending list"):
        tempco.pending(ROOT / CASES / "absent")


def test_verdict():
    listed = tempco.pending(ROOT / CASES / "pending")
    assert tempco.verdict(["branch_residue", "phase_margin_over_ranges"], listed) == ([], [])
    assert tempco.verdict(["gain", "branch_residue", "phase_margin"], listed) == (["gain"], [])
    assert tempco.verdict(["phase_margin"], listed) == ([], ["rowgm:tempco:branch_residue"])
    assert tempco.verdict([], []) == ([], [])


def test_a_point_missing_from_the_sign_off_values_fails_before_any_run(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value\ngain,tt,82.6\n")
    with pytest.raises(TempcoError, match=r"no \w+ at tt"):
        tempco.run("designs/ota.toml", ROOT / "build/tables/passives.toml", ROOT, tmp_path, values_path=values)
    assert not (tmp_path / "tempco").exists()


# the branch's verdict

def branch_figures(expected, sampled_residue):
    figures = {figure: value for figure, value in expected.items() if figure not in settling.NOT_SIMULATED}
    figures.update({figure: 0.0 for figure, _ in settling.SHOWN}, sampled_residue=sampled_residue)
    return figures


def hot(name="tt_hot"):
    return kit.Corner(name, "tt", 1.2, 85)


@pytest.fixture(scope="module")
def integrator():
    return requests.read(ROOT / "designs/ota.toml", ROOT).integrator


@pytest.mark.parametrize("sampled_residue, missed", [(1.01e-4, True), (0.99e-4, False)])
def test_the_sampled_residue_either_side_of_the_bound(integrator, sampled_residue, missed):
    assert integrator.residue == 1e-4
    design = settling.predictions(PREDICTIONS, ["tt"])
    corners = [kit.Corner("tt", "tt", 1.2, 27), hot()]
    figures = {"tt": branch_figures(design["tt"], sampled_residue), "tt_hot": branch_figures(design["tt"], 0.5)}
    lines, items = tempco.branch_verdict(integrator, corners, design, figures, lambda corner: 1.0)
    assert items == (["branch_sampled_residue_tt"] if missed else []) + ["branch_sampled_residue_tt_hot"]
    assert lines[0].bounds[-1] == ("sampled_residue", "residue", 1e-4, sampled_residue, missed)


def test_an_extra_corner_is_judged_on_the_sampled_residue_alone(integrator):
    design = settling.predictions(PREDICTIONS, ["tt"])
    # a resistor and gain error far from any prediction or bound, which only a design table would judge, and a
    # residue under the bench's resolution
    figures = {"tt_hot": {**branch_figures(design["tt"], 0.99e-4), "r_half_ohm": 1.0, "gain_error_n": 0.5,
                          "residue": None, "tau_ns": None}}
    lines, items = tempco.branch_verdict(integrator, [hot()], design, figures, lambda corner: 0.8615)
    assert items == []
    (line,) = lines
    assert line.share is None and line.resistance_miss is None
    assert [bound[0] for bound in line.bounds] == ["sampled_residue"]
    assert {row[3] for row in line.compared} == {None} and not settling.misses(line.compared)
    text = tempco.branch_table(lines)
    assert "tt_hot, body factor 0.8615, an extra corner of the request with no model figures" in text
    assert "r_half_ohm against the model" not in text
    for figure in ("sampled_residue", "plate_error_p_low_mv", "gain_error_n", "r_half_ohm"):
        assert re.search(rf"^tt_hot +{figure} .* shown$", text, re.MULTILINE)
    for figure in ("residue", "tau_ns"):
        assert re.search(rf"^tt_hot +{figure} .* unresolved$", text, re.MULTILINE)
    assert "sampled_residue = 9.9e-05 against integrator.residue = 0.0001  within" in text


def test_a_limits_corner_keeps_its_comparison_and_shows_the_sampled_figures(integrator):
    design = settling.predictions(PREDICTIONS, ["tt"])
    figures = {"tt": {**branch_figures(design["tt"], 2e-3), "gain_error_n": 0.006}}
    lines, items = tempco.branch_verdict(integrator, [kit.Corner("tt", "tt", 1.2, 27)], design, figures,
                                         lambda corner: 1.0)
    assert items == ["branch_gain_error_n", "branch_prediction", "branch_sampled_residue_tt"]
    text = tempco.branch_table(lines)
    assert "r_half_ohm against the model: +0.000 %" in text
    assert re.search(r"^tt +plate_error_n_high_mv +mV +- +0 .* shown$", text, re.MULTILINE)
    assert "sampled_residue = 0.002 against integrator.residue = 0.0001  miss" in text


def test_a_corner_without_the_sampled_residue_fails(integrator):
    design = settling.predictions(PREDICTIONS, ["tt"])
    figures = branch_figures(design["tt"], 1e-5)
    del figures["sampled_residue"]
    for corner in (kit.Corner("tt", "tt", 1.2, 27), hot()):
        with pytest.raises(TempcoError, match=f"branch at {corner.name}: corner {corner.name}: sampled_residue was "
                                              "not measured"):
            tempco.branch_verdict(integrator, [corner], design, {corner.name: figures}, lambda corner: 1.0)


def test_the_verdict_on_per_corner_items(tmp_path):
    path = tmp_path / "pending"
    path.write_text("rowgm:tempco:branch_sampled_residue_ff_hot       0.28 at ff_hot\n"
                    "rowgm:tempco:branch_sampled_residue_tt_hot       5.6e-2 at tt_hot\n")
    listed = tempco.pending(path)
    missed = ["branch_sampled_residue_ff_hot", "branch_sampled_residue_tt_hot"]
    assert tempco.verdict(missed, listed) == ([], [])
    # tt_hot's row does not cover tt, nor ff_hot's ff_hot_low
    assert tempco.verdict(["branch_sampled_residue_tt", *missed, "branch_sampled_residue_ff_hot_low"], listed) == (
        ["branch_sampled_residue_tt", "branch_sampled_residue_ff_hot_low"], [])
    assert tempco.verdict(["branch_sampled_residue_ff_hot"], listed) == (
        [], ["rowgm:tempco:branch_sampled_residue_tt_hot"])


def sign_off_values(folder, value):
    """A values file with every point of the sign-off configuration's ac and slew rows at one value."""
    values = folder / "values.csv"
    lines = ["row,where,value"]
    for bench in tempco.BENCHES:
        for row in tempco.rows(tempco.CONFIG, ROOT, bench):
            lines += [f"{row.name},{point.where},{value}" for point in row.points]
    values.write_text("\n".join(lines) + "\n")
    return values


def test_the_extra_corners_run_with_their_own_body_factor(tables_folder, tmp_path, monkeypatch):
    request = requests.read(ROOT / "designs/ota.toml", ROOT)
    assert [corner.name for corner in request.integrator.corners] == ["tt_hot", "ff_hot_low", "ff_hot"]
    values = sign_off_values(tmp_path, 1)
    design = settling.predictions(ROOT / settling.PREDICTIONS, ["tt", "ss", "ss_cold", "ff"], "design")
    runs = {}

    def branch_corner(kit_name, corner, root, folder, body_factor, offset, resolved):
        runs[corner.name] = (body_factor, Path(folder).name, resolved)
        return branch_figures(design.get(corner.name, design["tt"]), 1e-3 if corner.name == "ff_hot" else 1e-5)

    monkeypatch.setattr(tempco, "branch_corner", branch_corner)
    monkeypatch.setattr(tempco, "bench_point", lambda *args: {name: 1.0 for name in args[6]})
    results = tempco.run("designs/ota.toml", tables_folder / "passives.toml", ROOT, tmp_path, jobs=2,
                         values_path=values)
    assert sorted(runs) == ["ff", "ff_hot", "ff_hot_low", "ss", "ss_cold", "tt", "tt_hot"]
    assert all(folder == name for name, (_, folder, _) in runs.items())
    # the residue against the held charge need be resolved only where the design table compares it
    assert {name for name, (*_, resolved) in runs.items() if not resolved} == {"tt_hot", "ff_hot_low", "ff_hot"}
    # tc1 = -1.47e-3 - 5e-7 rs at rs 2000 (nominal) and 1700 (low), 60 K over tnom
    assert runs["tt_hot"][0] == pytest.approx(1 - 0.00247 * 60 + TC2 * 3600, rel=1e-6)
    assert runs["ff_hot_low"][0] == pytest.approx(1 - 0.00232 * 60 + TC2 * 3600, rel=1e-6)
    assert runs["ff_hot"][0] == runs["ff_hot_low"][0]
    assert runs["ss_cold"][0] == pytest.approx(1.1817075, rel=1e-6)
    assert [line.corner.name for line in results.branch] == ["tt", "ss", "ss_cold", "ff", "tt_hot", "ff_hot_low",
                                                            "ff_hot"]
    extra = ("tt_hot", "ff_hot_low", "ff_hot")
    assert [line.factor for line in results.branch[4:]] == [runs[name][0] for name in extra]
    assert [item for item in results.missed if item.startswith("branch")] == ["branch_sampled_residue_ff_hot"]


def test_a_crossing_needs_no_sign_off_figure_and_misses_as_an_item_of_its_own(tables_folder, tmp_path,
                                                                              monkeypatch):
    request = requests.read(ROOT / "designs/ota.toml", ROOT)
    assert request.amplifier_corners == (CROSSING,)
    values = sign_off_values(tmp_path, 70)
    design = settling.predictions(ROOT / settling.PREDICTIONS, ["tt", "ss", "ss_cold", "ff"], "design")
    monkeypatch.setattr(tempco, "branch_corner", lambda kit_name, corner, *args: branch_figures(
        design.get(corner.name, design["tt"]), 1e-5))
    factors = {}

    def bench_point(kit_name, bench, point, root, folder, netlist, names, body_factor, offset):
        factors[point.where] = body_factor
        # every figure within its row but the INN drive's margin at the crossing, just under 60 degrees
        margin = 59.99 if point.where == "ss_hot_low" else 60.01
        return {name: margin if name == "pm_inn_deg" else 70.0 for name in names}

    monkeypatch.setattr(tempco, "bench_point", bench_point)
    results = tempco.run("designs/ota.toml", tables_folder / "passives.toml", ROOT, tmp_path, jobs=2,
                         values_path=values)
    assert results.missed == ["phase_margin_inn_ss_hot_low"]
    # tc1 = -1.47e-3 - 5e-7 rs at res low (1700), 60 K over tnom, as at ff, 85 C
    assert factors["ss_hot_low"] == pytest.approx(1 - 0.00232 * 60 + TC2 * 3600, rel=1e-6)
    crossing = [line for line in results.benches if line[1].where == "ss_hot_low"]
    assert sorted(line[0].name for line in crossing) == ["gain", "load", "phase_margin", "phase_margin_inn",
                                                          "slew_rate", "unity_gain_frequency"]
    assert all(line[3] is None for line in crossing)
    text = tempco.bench_table(results.benches)
    assert re.search(r"^phase_margin_inn +ss_hot_low +0\.8\d+ +at least 60 +- +59\.99 +-  miss, crossing$", text,
                     re.MULTILINE)
    assert re.search(r"^phase_margin_inn +ss +0\.8\d+ +at least 60 +70 +60\.01 +-9\.99  within$", text,
                     re.MULTILINE)
    # listed, the crossing's item leaves the row itself held at the sign-off's points
    assert tempco.verdict(results.missed, ["rowgm:tempco:phase_margin_inn_ss_hot_low"]) == ([], [])
    assert tempco.verdict(["phase_margin_inn"], ["rowgm:tempco:phase_margin_inn_ss_hot_low"]) == (
        ["phase_margin_inn"], ["rowgm:tempco:phase_margin_inn_ss_hot_low"])
