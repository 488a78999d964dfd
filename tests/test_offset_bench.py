import tomllib

import pytest

from benchrun import FigureError, ROOT, deck, figures, running

# the supply and input common mode that benchrun's header sets
VDD = 1.2
VICM = 0.45
GAIN = 1e6

# input offset of the behavioural amplifier in mV
OFFSET_CASES = {
    "positive": 1.7,
    "negative": -3.1,
    "inside_upper": 4.99,
    "past_upper": 5.01,
    "inside_lower": -4.99,
    "past_lower": -5.01,
}


def row_limits():
    limits = tomllib.loads((ROOT / "signoff/ota.limits.toml").read_text())
    (row,) = [spec for spec in limits["spec"] if spec["figure"] == "offset.vos_mv"]
    return row["min"], row["max"]


def follower_mv(offset_mv):
    # out = vdd/2 + gain (vicm + offset - out), solved for out - vicm
    offset = offset_mv * 1e-3
    return (VDD / 2 - VICM + GAIN * offset) / (1 + GAIN) * 1e3


@pytest.fixture(scope="module")
def runs(library, tmp_path_factory):
    decks = {
        name: deck(library, "offset", "input_offset.spice", {"model_offset": value * 1e-3, "model_gain": GAIN})
        for name, value in OFFSET_CASES.items()
    }
    decks["stuck_output"] = deck(library, "offset", "stuck_high.spice", {})
    decks["floating_output"] = deck(
        library, "offset", "floating_output.spice", {"model_gain": 3000, "model_cfirst": 1e-12}
    )
    decks["offset_missing"] = deck(library, "offset", "input_offset.spice", {"model_gain": GAIN})
    decks["amplifier_missing"] = deck(library, "offset", "no_such_amplifier.spice", {})

    with running(decks, tmp_path_factory) as futures:
        yield futures


def measured(runs, name):
    log = runs[name].result()
    assert "Error" not in log, log[-2000:]
    return figures(log, ("vos_mv",))["vos_mv"]


def test_row_is_five_millivolts_each_side():
    assert row_limits() == (-5, 5)


@pytest.mark.parametrize("name", ["positive", "negative"])
def test_offset_matches_hand(runs, name):
    assert measured(runs, name) == pytest.approx(follower_mv(OFFSET_CASES[name]), abs=1e-5)


@pytest.mark.parametrize(
    "name, inside",
    [("inside_upper", True), ("past_upper", False), ("inside_lower", True), ("past_lower", False)],
)
def test_offset_side_of_the_row(runs, name, inside):
    low, high = row_limits()
    hand = follower_mv(OFFSET_CASES[name])
    assert (low <= hand <= high) == inside
    value = measured(runs, name)
    assert value == pytest.approx(hand, abs=1e-5)
    assert (low <= value <= high) == inside


def test_stuck_output_fails_the_row(runs):
    low, high = row_limits()
    value = measured(runs, "stuck_output")
    assert value == pytest.approx((VDD - VICM) * 1e3, abs=1e-3)
    assert not low <= value <= high


@pytest.mark.parametrize(
    "name, message",
    [
        ("floating_output", "singular matrix"),
        ("offset_missing", "Undefined parameter"),
        ("amplifier_missing", "Could not find include file"),
    ],
)
def test_failed_run_prints_no_figure(runs, name, message):
    log = runs[name].result()
    assert message in log
    with pytest.raises(FigureError, match="vos_mv printed 0 times"):
        figures(log, ("vos_mv",))
