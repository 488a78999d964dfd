import tomllib
from pathlib import Path

import pytest

from rowgm import cli, differences, gap, kit, point as points, request as requests, sizing
from rowgm.differences import DifferenceError

ROOT = Path(__file__).resolve().parent.parent
SIZED = ROOT / "designs/ota/sized/point.toml"
CORNERS = ("tt", "ss", "ss_cold", "ff")
RANGES = tuple(f"{corner} temp={temp} vdd={vdd}" for corner in CORNERS for temp in (-40, 85) for vdd in (1.14, 1.26))


def named():
    return kit.corners(ROOT / "signoff/ota.limits.toml")


def model_corners(tables_folder):
    return sizing.Corners(requests.read(ROOT / "designs/ota.toml", root=ROOT), tables_folder.parent).all()


def values(figures):
    """A values file from the extraction: figures gives gain, frequency and margin at each point."""
    lines = ["row,where,value,unit,netlist"]
    for index, (row, unit) in enumerate((("gain", "dB"), ("unity_gain_frequency", "MHz"), ("phase_margin", "deg"))):
        for where in CORNERS:
            lines.append(f"{row},{where},{figures[where][index]},{unit},layout")
        for where in RANGES:
            lines.append(f"{row}_over_ranges,{where},{figures.get(where, figures['tt'])[index]},{unit},layout")
    return "\n".join(lines) + "\n"


# which point of the values file holds each corner of the model

def test_each_model_corner_has_its_point(tables_folder):
    found = {corner.name: differences.where_of(corner, named()) for corner in model_corners(tables_folder)}
    assert found == {"tt": "tt", "ss": "ss", "ss_cold": "ss_cold", "ff": "ff", "ff_hot": "ff temp=85 vdd=1.26",
                     "ss_1.26v": "ss temp=85 vdd=1.26", "ss_cold_1.26v": "ss temp=-40 vdd=1.26",
                     "ff_1.14v": "ff temp=-40 vdd=1.14", "ff_hot_1.14v": "ff temp=85 vdd=1.14"}


def test_a_corner_without_a_limits_process_fails():
    corner = kit.Corner("fs", "fs", 1.2, 27.0, "nominal", "nominal")
    with pytest.raises(DifferenceError, match="corner fs: no corner of the limits with process fs"):
        differences.where_of(corner, named())


def test_a_point_missing_from_the_values_fails(tmp_path, tables_folder):
    figures = {where: (80.0, 20.0, 70.0) for where in CORNERS}
    path = tmp_path / "values.csv"
    path.write_text("\n".join(line for line in values(figures).splitlines() if "ff temp=85 vdd=1.26" not in line))
    with pytest.raises(DifferenceError, match="no gain at ff temp=85 vdd=1.26, where the model's ff_hot is"):
        differences.extracted(gap.read(path, "layout"), model_corners(tables_folder), named())


def test_a_garbled_values_file_fails(tmp_path, tables_folder):
    figures = {where: (80.0, 20.0, 70.0) for where in CORNERS}
    path = tmp_path / "values.csv"
    path.write_text(values(figures).replace("phase_margin,tt,70.0", "phase_margin,tt,seventy", 1))
    with pytest.raises(gap.GapError, match="'seventy' is not a number"):
        differences.extracted(gap.read(path, "layout"), model_corners(tables_folder), named())


# the differences by hand

def test_differences_above_and_below_the_model():
    model = {"tt": {"gain_db": 80.0, "ugf_mhz": 20.0, "pm_deg": 70.0},
             "ff": {"gain_db": 84.0, "ugf_mhz": 25.0, "pm_deg": 60.0}}
    found = {"tt": {"gain_db": 81.5, "ugf_mhz": 24.0, "pm_deg": 66.0},
             "ff": {"gain_db": 83.0, "ugf_mhz": 20.0, "pm_deg": 62.5}}
    table = differences.differences(model, found)
    assert table["tt"] == pytest.approx({"gain_db": 1.5, "ugf_ratio": 1.2, "pm_deg": -4.0})
    assert table["ff"] == pytest.approx({"gain_db": -1.0, "ugf_ratio": 0.8, "pm_deg": 2.5})


def test_a_model_that_crosses_nowhere_fails():
    with pytest.raises(DifferenceError, match="crosses nowhere at tt"):
        differences.differences({"tt": {"gain_db": 50.0, "ugf_mhz": 0.0, "pm_deg": 0.0}},
                                {"tt": {"gain_db": 50.0, "ugf_mhz": 9.0, "pm_deg": 80.0}})


def test_carried_differences():
    found = differences.carry({"gain_db": 80.0, "ugf_mhz": 20.0, "pm_deg": 70.0, "second_mhz": 60.0},
                              {"gain_db": -0.5, "ugf_ratio": 1.1, "pm_deg": -4.0})
    assert found == pytest.approx({"gain_db": 79.5, "ugf_mhz": 22.0, "pm_deg": 66.0, "second_mhz": 60.0,
                                   "gain_db_model": 80.0, "ugf_mhz_model": 20.0, "pm_deg_model": 70.0})


# the committed table

def table_text(passes=1, sizes="0123456789abcdef", corners=("tt", "ff"), extra=""):
    lines = [f"{differences.GENERATOR}values.csv and point.toml", "[header]", "format = 1", f"pass = {passes}",
             f'sizes = "{sizes}"']
    for name in corners:
        lines += [f"[corner.{name}]", "gain_db = -0.4", "ugf_ratio = 1.05", "pm_deg = -3.5"]
    return "\n".join(lines) + "\n" + extra


def test_the_table_reads(tmp_path):
    path = tmp_path / "differences.toml"
    path.write_text(table_text())
    header, found = differences.read(path, ("tt", "ff"))
    assert header["pass"] == 1
    assert found["ff"] == {"gain_db": -0.4, "ugf_ratio": 1.05, "pm_deg": -3.5}


@pytest.mark.parametrize("text, words", [
    (table_text(corners=("tt",)), "corner.ff: missing"),
    (table_text().replace("ugf_ratio = 1.05", "ugf_ratio = -1.05", 1), "ugf_ratio"),
    (table_text().replace("pm_deg = -3.5", "pm_deg = 'low'", 1), "pm_deg"),
    (table_text().replace("pm_deg = -3.5\n", "", 1), "pm_deg"),
    (table_text().replace("[corner.ff]", "[corner.ff", 1), "not TOML"),
    (table_text().replace("format = 1", "format = 2", 1), "header.format"),
    (table_text().replace(differences.GENERATOR, "# written by hand from ", 1), "not a table of rowgm differences"),
    (table_text(extra="[corner.tt2]\ngain_db = 0\nugf_ratio = 1\npm_deg = 0\nslew = 1\n"), "slew"),
])
def test_a_bad_table_fails(tmp_path, text, words):
    path = tmp_path / "differences.toml"
    path.write_text(text)
    with pytest.raises(DifferenceError, match=words):
        differences.read(path, ("tt", "ff"))


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(DifferenceError, match="no such differences table"):
        differences.read(tmp_path / "absent.toml")


def test_the_committed_table_holds_every_model_corner(tables_folder):
    header, found = differences.read(ROOT / differences.TABLE, [corner.name for corner in model_corners(tables_folder)])
    assert header["pass"] >= 1


# the passes stop by count and once the point stops moving

def test_a_pass_past_the_count_is_refused(tmp_path):
    previous = tmp_path / "differences.toml"
    previous.write_text(table_text(passes=3))
    with pytest.raises(DifferenceError, match="pass 4 would be past the request's 3"):
        differences.measure(ROOT / "designs/ota.toml", SIZED, tmp_path / "values.csv", previous)


def test_a_point_that_has_not_moved_ends_the_passes(tmp_path):
    previous = tmp_path / "differences.toml"
    previous.write_text(table_text(passes=1, sizes=differences.sizes(points.read(SIZED))))
    with pytest.raises(DifferenceError, match="has not moved since pass 1"):
        differences.measure(ROOT / "designs/ota.toml", SIZED, tmp_path / "values.csv", previous)


def test_the_digest_follows_a_finger(tmp_path):
    design = points.read(SIZED)
    transistors = dict(design.transistors)
    transistors["m8"] = sizing.replace(transistors["m8"], fingers=transistors["m8"].fingers + 1)
    assert differences.sizes(sizing.replace(design, transistors=transistors)) != differences.sizes(design)


def test_a_point_at_a_width_without_tables_is_refused(tmp_path, tables_folder, monkeypatch):
    monkeypatch.chdir(ROOT)
    design = points.read(SIZED)
    transistors = dict(design.transistors)
    transistors["m7"] = sizing.replace(transistors["m7"], width=3.0)
    with pytest.raises(DifferenceError, match="m7: 3 um fingers, a width without tables"):
        differences.modelled(ROOT / "designs/ota.toml", sizing.replace(design, transistors=transistors),
                             tables_folder.parent)


def test_the_command_fails_without_values(tmp_path, capsys, tables_folder):
    output = tmp_path / "differences.toml"
    assert cli.main(["differences", "--point", str(SIZED), "--values", str(tmp_path / "absent.csv"),
                     "--output", str(output), "--build", str(tables_folder.parent)]) == 2
    assert "absent.csv: no such values file" in capsys.readouterr().err
    assert not output.exists()


def test_the_request_names_the_table_and_the_count():
    text = (ROOT / "designs/ota.toml").read_text()
    settings = sizing.settings(tomllib.loads(text))
    assert settings.second_passes == 3
    named = text.replace("second_passes = 3\n", f'second_passes = 3\ndifferences = "{differences.TABLE}"\n', 1)
    assert sizing.settings(tomllib.loads(named)).differences == str(differences.TABLE)
    with pytest.raises(sizing.SizingError, match="amplifier.differences: 0.5 is not the path"):
        sizing.settings(tomllib.loads(text.replace("second_passes = 3\n", "second_passes = 3\ndifferences = 0.5\n")))


def test_a_missing_or_partial_table_stops_the_sizing(tmp_path, tables_folder):
    corners = sizing.Corners(requests.read(ROOT / "designs/ota.toml", root=ROOT), tables_folder.parent)
    with pytest.raises(sizing.SizingError, match="amplifier.differences: .*no such differences table"):
        sizing.differences(tmp_path / "absent.toml", corners)
    path = tmp_path / "partial.toml"
    path.write_text(table_text(corners=("tt", "ss", "ss_cold", "ff")))
    with pytest.raises(sizing.SizingError, match="amplifier.differences: .*corner.ff_hot: missing"):
        sizing.differences(path, corners)


def test_a_pass_writes_every_corner_and_reads_back(tmp_path, tables_folder, monkeypatch):
    monkeypatch.chdir(ROOT)
    figures = {where: (80.0 + index, 20.0 + index, 70.0 - index) for index, where in enumerate(CORNERS)}
    figures.update({where: (70.0, 18.0, 60.0) for where in RANGES})
    path = tmp_path / "values.csv"
    path.write_text(values(figures))
    text, shown = differences.measure(ROOT / "designs/ota.toml", SIZED, path, tmp_path / "none.toml",
                                      tables_folder.parent)
    table = tmp_path / "differences.toml"
    table.write_text(text)
    every, _, model = differences.modelled(ROOT / "designs/ota.toml", points.read(SIZED), tables_folder.parent)
    header, found = differences.read(table, [corner.name for corner in every])
    assert header["pass"] == 1 and header["sizes"] == differences.sizes(points.read(SIZED))
    assert found["ss"]["pm_deg"] == pytest.approx(69.0 - model["ss"]["pm_deg"], abs=1e-4)
    assert found["ff_hot_1.14v"]["ugf_ratio"] == pytest.approx(18.0 / model["ff_hot_1.14v"]["ugf_mhz"], rel=1e-5)
    assert "ff_hot_1.14v" in shown
