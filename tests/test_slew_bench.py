import pytest

from benchrun import deck, figures, running

NODE_FARADS = 1e-12
SLEW_FIGURES = ("sr_rise_vus", "sr_fall_vus", "sr_vus")

# clamp currents in A, rising output then falling output
CLAMPED = {
    "rise_slower": (12e-6, 15e-6),
    "fall_slower": (15e-6, 12e-6),
    "rise_under_10": (9.9e-6, 20e-6),
    "fall_over_10": (20e-6, 10.1e-6),
}


def hand_vus(current):
    return current / NODE_FARADS / 1e6


@pytest.fixture(scope="module")
def runs(library, tmp_path_factory):
    decks = {
        name: deck(library, "slew", "slew_limited.spice", {"model_irise": rise, "model_ifall": fall})
        for name, (rise, fall) in CLAMPED.items()
    }
    decks["stuck_output"] = deck(library, "slew", "stuck_low.spice", {})
    decks["wrong_way"] = deck(library, "slew", "wrong_way.spice", {})

    with running(decks, tmp_path_factory) as futures:
        yield futures


def measured(runs, name):
    log = runs[name].result()
    assert "Error" not in log, log[-2000:]
    return figures(log, SLEW_FIGURES)


@pytest.mark.parametrize("name", CLAMPED)
def test_slopes_match_hand(runs, name):
    rise, fall = CLAMPED[name]
    values = measured(runs, name)
    assert values["sr_rise_vus"] == pytest.approx(hand_vus(rise), rel=0.005)
    assert values["sr_fall_vus"] == pytest.approx(hand_vus(fall), rel=0.005)


@pytest.mark.parametrize("name, slower", [("rise_slower", "sr_rise_vus"), ("fall_slower", "sr_fall_vus")])
def test_lower_edge_is_taken(runs, name, slower):
    values = measured(runs, name)
    assert values["sr_vus"] == values[slower]
    assert values["sr_vus"] == pytest.approx(hand_vus(min(CLAMPED[name])), rel=0.005)


@pytest.mark.parametrize("name, above", [("rise_under_10", False), ("fall_over_10", True)])
def test_side_of_10(runs, name, above):
    assert (hand_vus(min(CLAMPED[name])) > 10) == above
    assert (measured(runs, name)["sr_vus"] > 10) == above


def test_stuck_output_reads_0(runs):
    assert measured(runs, "stuck_output") == {name: 0 for name in SLEW_FIGURES}


def test_first_crossing_the_wrong_way_reads_0(runs):
    # after each edge the output also crosses the right way at 20 V/us, later
    assert measured(runs, "wrong_way") == {name: 0 for name in SLEW_FIGURES}
