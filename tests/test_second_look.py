import math
from pathlib import Path

import pytest

from rowgm import cli, second_look
from rowgm.second_look import SecondLookError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/second_look"
PREDICTIONS = CASES / "predictions.toml"
SPEC = CASES / "spec"
LOG = (SPEC / "slew/tt/run.log").read_text()
VALUES = (SPEC / "values.csv").read_text()

# the case's figures as its run.log and values.csv give them
EDGES = {"sr_rise_vus": 9.0, "sr_fall_vus": 14.0}
CURRENT = 116.92100744


def hand_sigma():
    samples = [float(line.split(",")[2]) for line in VALUES.splitlines() if line.startswith("offset,tt sample ")]
    assert len(samples) == 40
    mean = sum(samples) / len(samples)
    return math.sqrt(sum((value - mean) ** 2 for value in samples) / (len(samples) - 1))


def figure(rows, start):
    (row,) = [row for row in rows if row.figure.startswith(start)]
    return row


def missed(**changes):
    predicted = dict(second_look.predictions(PREDICTIONS), **changes)
    predicted["sr_vus"] = min(predicted["sr_rise_vus"], predicted["sr_fall_vus"])
    rows = second_look.compare(predicted, EDGES, second_look.values(SPEC / "values.csv"))
    return [row.figure for row in rows if not row.holds]


def spec(folder, values=VALUES, log=LOG):
    (folder / "slew/tt").mkdir(parents=True)
    (folder / "values.csv").write_text(values)
    if log is not None:
        (folder / "slew/tt/run.log").write_text(log)
    return folder


def changed(text, old, new):
    assert old in text, old
    return text.replace(old, new, 1)


def refused(tmp_path, *words, predictions=None, **files):
    path = PREDICTIONS
    if predictions is not None:
        path = tmp_path / "predictions.toml"
        path.write_text(predictions)
    with pytest.raises(SecondLookError) as error:
        second_look.run(path, spec(tmp_path / "spec", **files))
    for word in words:
        assert word in str(error.value)
    return str(error.value)


# the good case

def test_good_case_holds():
    rows = second_look.run(PREDICTIONS, SPEC)
    assert len(rows) == 5
    assert all(row.holds for row in rows), second_look.table(rows)
    assert figure(rows, "rising edge").simulated == 9.0
    assert figure(rows, "falling edge").simulated == 14.0
    assert figure(rows, "lower edge").figure == "lower edge (rising predicted, rising simulated)"
    assert figure(rows, "quiescent current").simulated == CURRENT
    assert figure(rows, "offset sigma").simulated == pytest.approx(hand_sigma(), rel=1e-12)


def test_table_has_a_line_a_figure():
    lines = second_look.table(second_look.run(PREDICTIONS, SPEC)).splitlines()
    assert len(lines) == 6
    assert not any("MISSED" in line for line in lines)


# bounds just either side

BOUNDS = [("sr_rise_vus", 9.0, 0.25, "rising edge"), ("sr_fall_vus", 14.0, 0.25, "falling edge"),
          ("iq_ua", CURRENT, 0.10, "quiescent current")]


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("key, simulated, share, name", BOUNDS)
def test_share_just_inside_holds(key, simulated, share, name, side):
    assert missed(**{key: simulated * (1 + side * share * 0.99)}) == []


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("key, simulated, share, name", BOUNDS)
def test_share_just_outside_fails(key, simulated, share, name, side):
    (miss,) = missed(**{key: simulated * (1 + side * share * 1.01)})
    assert miss.startswith(name)


@pytest.mark.parametrize("factor", [1.4 * 0.99, 1 / (1.4 * 0.99)])
def test_sigma_just_inside_holds(factor):
    assert missed(offset_sigma_mv=hand_sigma() * factor) == []


@pytest.mark.parametrize("factor", [1.4 * 1.01, 1 / (1.4 * 1.01)])
def test_sigma_just_outside_fails(factor):
    assert missed(offset_sigma_mv=hand_sigma() * factor) == ["offset sigma of 40 samples (mV)"]


@pytest.mark.parametrize("predicted, simulated, label", [
    ((9.0, 9.5), (9.5, 9.0), "rising predicted, falling simulated"),
    ((9.5, 9.0), (9.0, 9.5), "falling predicted, rising simulated"),
])
def test_lower_edge_swapped_fails(predicted, simulated, label):
    rise, fall = predicted
    figures = dict(second_look.predictions(PREDICTIONS), sr_rise_vus=rise, sr_fall_vus=fall, sr_vus=min(predicted))
    edges = dict(zip(("sr_rise_vus", "sr_fall_vus"), simulated))
    rows = second_look.compare(figures, edges, second_look.values(SPEC / "values.csv"))
    assert [row.figure for row in rows if not row.holds] == [f"lower edge ({label})"]


# predictions that can't be read

def test_missing_predictions_file_fails(tmp_path):
    absent = tmp_path / "absent.toml"
    with pytest.raises(SecondLookError, match="no such predictions file") as error:
        second_look.run(absent, SPEC)
    assert str(absent) in str(error.value)


def test_missing_tt_corner_fails(tmp_path):
    text = PREDICTIONS.read_text()
    text = text[:text.index("[corner.tt]")] + text[text.index("[corner.ss]"):]
    refused(tmp_path, str(tmp_path / "predictions.toml"), "corner.tt: missing", predictions=text)


def test_missing_prediction_key_fails(tmp_path):
    text = changed(PREDICTIONS.read_text(), "iq_ua = 111.0315\n", "")
    refused(tmp_path, "corner.tt.iq_ua: missing", predictions=text)


# sign-off values that can't be read

def test_garbled_value_names_its_line(tmp_path):
    line = VALUES.splitlines().index("offset,tt sample 5,-0.5911,mV,layout") + 1
    values = changed(VALUES, "tt sample 5,-0.5911,", "tt sample 5,-0.59.11,")
    message = refused(tmp_path, f"values.csv:{line}:", "'-0.59.11' is not a number", values=values)
    assert line == 13, message


def test_missing_column_fails(tmp_path):
    values = changed(VALUES, "row,where,value", "row,corner,value")
    refused(tmp_path, "values.csv", "no row, where and value columns", values=values)


def test_missing_quiescent_current_fails(tmp_path):
    values = changed(VALUES, "quiescent_current,tt,116.92100744,uA,layout\n", "")
    refused(tmp_path, "no quiescent_current at tt", values=values)


def test_39_offset_samples_fail(tmp_path):
    values = changed(VALUES, "offset,tt sample 40,-0.1452,mV,layout\n", "")
    refused(tmp_path, "39 offset samples at tt, expected 40", values=values)


# slew run logs that can't be read

FALL = "sr_fall_vus = 1.4000000000e+01\n"


@pytest.mark.parametrize("log, message", [
    (changed(LOG, FALL, ""), "sr_fall_vus printed 0 times"),
    (changed(LOG, FALL, FALL + FALL), "sr_fall_vus printed 2 times"),
    (changed(LOG, FALL, "sr_fall_vus = nan\n"), "sr_fall_vus = nan is not finite"),
])
def test_bad_run_log_fails(tmp_path, log, message):
    refused(tmp_path, str(tmp_path / "spec/slew/tt/run.log"), message, log=log)


def test_missing_run_log_fails(tmp_path):
    refused(tmp_path, str(tmp_path / "spec/slew/tt/run.log"), "no such run log", log=None)


# the command

def second_look_command(predictions, spec_folder=SPEC):
    return cli.main(["second-look", "--predictions", str(predictions), "--spec", str(spec_folder)])


def test_command_passes_on_the_good_case(capsys):
    assert second_look_command(PREDICTIONS) == 0
    assert "hold against the sign-off at tt" in capsys.readouterr().out


def test_command_fails_on_a_miss(tmp_path, capsys):
    high = tmp_path / "predictions.toml"
    high.write_text(changed(PREDICTIONS.read_text(), "iq_ua = 111.0315", "iq_ua = 130.0"))
    assert second_look_command(high) == 1
    printed = capsys.readouterr()
    assert "quiescent current (uA)" in printed.err
    assert "MISSED" in printed.out


def test_command_stops_on_a_missing_file(tmp_path, capsys):
    absent = tmp_path / "absent.toml"
    assert second_look_command(absent) == 2
    assert str(absent) in capsys.readouterr().err
