import math

import pytest

from benchrun import FigureError, deck, figures, running

FIRST_STAGE_OHMS = 1e6
LOAD_FARADS = 2e-12

AC_FIGURES = ("gain_db", "ugf_mhz", "pm_deg", "pm_inn_deg", "cl_pf")
OP_FIGURES = ("iq_ua", "ipd_ua")

# gain, first pole and second pole in Hz
AC_CASES = {
    "margin_above_60": (3000, 8e3, 37.5e6),
    "margin_below_60": (3000, 8e3, 34.5e6),
    "ugf_above_10": (3000, 3.5e3, 40e6),
    "ugf_below_10": (3000, 3.4e3, 40e6),
    "gain_below_0db": (0.5, 8e3, 37.5e6),
}

# the share of the common mode that the first stage turns into output, as in the extracted amplifier, where tail's
# capacitance lets a single-ended drive move the common mode; with the gain, poles and load of margin_above_60
COMMON_SHARE = 0.5

# gain, first pole, resonance with the load in Hz and its Q
PEAKING = (3000, 8e3, 100e6, 6)

# pin currents in A, PD low then PD high
OP_CASES = {
    "vdd_larger": {"vdd_on": 40e-6, "ibias_on": 2e-6, "vdd_off": 0.6e-6, "ibias_off": 0.05e-6},
    "ibias_larger": {"vdd_on": 1.5e-6, "ibias_on": 4e-6, "vdd_off": 0.1e-6, "ibias_off": 0.3e-6},
}


def two_pole(gain, first_hz, second_hz):
    # |A(jf)| = 1 with A = gain / ((1 + jf/f1) (1 + jf/f2)) gives
    # f^4 + (f1^2 + f2^2) f^2 - f1^2 f2^2 (gain^2 - 1) = 0, a quadratic in f^2
    gain_db = 20 * math.log10(gain)
    if gain <= 1:
        return gain_db, 0.0, 0.0
    squares = first_hz**2 + second_hz**2
    product = first_hz**2 * second_hz**2 * (gain**2 - 1)
    ugf = math.sqrt((math.sqrt(squares**2 + 4 * product) - squares) / 2)
    margin = 180 - math.degrees(math.atan(ugf / first_hz) + math.atan(ugf / second_hz))
    return gain_db, ugf / 1e6, margin


def peaking(gain, first_hz, resonance_hz, quality):
    """Unity-gain frequency and the least margin over every downward 0 dB crossing of
    A = gain / ((1 + jf/f1) (1 - (f/f0)^2 + jf/(f0 Q))), found on a fine grid and refined by bisection."""

    def response(frequency):
        ratio = frequency / resonance_hz
        return gain / ((1 + 1j * frequency / first_hz) * (1 - ratio**2 + 1j * ratio / quality))

    def level(frequency):
        return abs(response(frequency)) - 1

    grid = [10 ** (exponent / 2000) for exponent in range(0, 18001)]
    crossings = []
    for low, high in zip(grid, grid[1:]):
        if level(low) >= 0 > level(high):
            for _ in range(60):
                middle = math.sqrt(low * high)
                low, high = (middle, high) if level(middle) >= 0 else (low, middle)
            crossings.append(low)
    margins = []
    for frequency in crossings:
        first = -math.degrees(math.atan(frequency / first_hz))
        ratio = frequency / resonance_hz
        second = -math.degrees(math.atan2(ratio / quality, 1 - ratio**2))
        margins.append(180 + first + second)
    return crossings, margins


def ac_params(gain, first_hz, second_hz):
    return {
        "model_gain": gain,
        "model_cfirst": 1 / (2 * math.pi * first_hz * FIRST_STAGE_OHMS),
        "model_rout": 1 / (2 * math.pi * second_hz * LOAD_FARADS),
    }


@pytest.fixture(scope="module")
def runs(library, tmp_path_factory):
    decks = {}
    for name, case in AC_CASES.items():
        decks[name] = deck(library, "ac", "two_pole.spice", ac_params(*case))
    for name, currents in OP_CASES.items():
        params = {f"model_{key}": value for key, value in currents.items()}
        decks[name] = deck(library, "op", "supply_currents.spice", params)
    decks["above_0db_at_1ghz"] = deck(library, "ac", "two_pole.spice", ac_params(3000, 1e6, 1e10))
    gain, first_hz, resonance_hz, quality = PEAKING
    inductance = 1 / ((2 * math.pi * resonance_hz) ** 2 * LOAD_FARADS)
    decks["peaking"] = deck(library, "ac", "peaking.spice", {
        "model_gain": gain,
        "model_cfirst": 1 / (2 * math.pi * first_hz * FIRST_STAGE_OHMS),
        "model_lres": inductance,
        "model_rres": math.sqrt(inductance / LOAD_FARADS) / quality,
    })
    decks["common_mode"] = deck(library, "ac", "common_mode.spice", {
        **ac_params(*AC_CASES["margin_above_60"]), "model_share": COMMON_SHARE})
    decks["floating_output"] = deck(
        library, "ac", "floating_output.spice", ac_params(*AC_CASES["margin_above_60"])
    )

    with running(decks, tmp_path_factory) as futures:
        yield futures


def measured(runs, name, names):
    log = runs[name].result()
    assert "Error" not in log, log[-2000:]
    return figures(log, names)


@pytest.mark.parametrize("name", AC_CASES)
def test_ac_matches_hand(runs, name):
    gain_db, ugf_mhz, pm_deg = two_pole(*AC_CASES[name])
    values = measured(runs, name, AC_FIGURES)

    assert values["gain_db"] == pytest.approx(gain_db, abs=0.05)
    assert values["ugf_mhz"] == pytest.approx(ugf_mhz, rel=0.005)
    assert values["pm_deg"] == pytest.approx(pm_deg, abs=0.5)
    # the model answers the difference alone, so the drive at INN reads the same margin
    assert values["pm_inn_deg"] == pytest.approx(pm_deg, abs=0.5)

    # model_rout and the bench's load set the second pole, so the margin also shows that the load sits on OUT
    assert values["cl_pf"] == pytest.approx(LOAD_FARADS * 1e12, rel=1e-6)


@pytest.mark.parametrize("name, above", [("margin_above_60", True), ("margin_below_60", False)])
def test_phase_margin_side_of_60(runs, name, above):
    assert (two_pole(*AC_CASES[name])[2] > 60) == above
    assert (measured(runs, name, AC_FIGURES)["pm_deg"] > 60) == above


@pytest.mark.parametrize("name, above", [("ugf_above_10", True), ("ugf_below_10", False)])
def test_ugf_side_of_10(runs, name, above):
    assert (two_pole(*AC_CASES[name])[1] > 10) == above
    assert (measured(runs, name, AC_FIGURES)["ugf_mhz"] > 10) == above


def test_each_drive_reads_its_own_loop(runs):
    # INP driven, the common mode rises with the difference and adds to the gain; INN driven, it falls and takes
    # from it; a swapped drive or sense would put the lower margin on the other figure
    gain, first_hz, second_hz = AC_CASES["margin_above_60"]
    _, _, plus = two_pole(gain * (1 + COMMON_SHARE / 2), first_hz, second_hz)
    _, _, minus = two_pole(gain * (1 - COMMON_SHARE / 2), first_hz, second_hz)
    assert minus - plus > 3
    values = measured(runs, "common_mode", AC_FIGURES)
    assert values["pm_deg"] == pytest.approx(plus, abs=0.5)
    assert values["pm_inn_deg"] == pytest.approx(minus, abs=0.5)


def test_gain_below_0db_fails_ugf_and_margin(runs):
    values = measured(runs, "gain_below_0db", AC_FIGURES)
    assert values["gain_db"] < 0
    assert values["ugf_mhz"] == 0
    assert values["pm_deg"] == 0
    assert values["pm_inn_deg"] == 0


@pytest.mark.parametrize("name", OP_CASES)
def test_op_sums_vdd_and_ibias(runs, name):
    currents = OP_CASES[name]
    values = measured(runs, name, OP_FIGURES)
    assert values["iq_ua"] == pytest.approx((currents["vdd_on"] + currents["ibias_on"]) * 1e6, rel=0.01)
    assert values["ipd_ua"] == pytest.approx((currents["vdd_off"] + currents["ibias_off"]) * 1e6, rel=0.01)


def test_gain_above_0db_at_the_sweep_end_fails_ugf_and_margin(runs):
    # the hand crossing is near 3 GHz, beyond the bench's sweep
    assert two_pole(3000, 1e6, 1e10)[1] > 1000
    values = measured(runs, "above_0db_at_1ghz", AC_FIGURES)
    assert values["ugf_mhz"] == 0
    assert values["pm_deg"] == 0
    assert values["pm_inn_deg"] == 0


def test_peaking_takes_the_least_margin(runs):
    crossings, margins = peaking(*PEAKING)
    assert len(crossings) == 2 and margins[0] > 60 > margins[1]
    values = measured(runs, "peaking", AC_FIGURES)
    assert values["ugf_mhz"] == pytest.approx(crossings[0] / 1e6, rel=0.01)
    assert values["pm_deg"] == pytest.approx(margins[1], abs=3)
    assert values["pm_inn_deg"] == pytest.approx(margins[1], abs=3)


def test_floating_output_raises(runs):
    # ngspice exits with 0 here and the deck still prints ugf_mhz = 0 and both margins at 0, so only the missing
    # gain_db shows that the run failed
    log = runs["floating_output"].result()
    assert "Error" in log
    with pytest.raises(FigureError, match="gain_db printed 0 times"):
        figures(log, AC_FIGURES)


def test_parser_reads_figures():
    log = "No. of Data Rows : 361\ngain_db = 6.954241e+01\nugf_mhz = 2.095033e+01\n"
    assert figures(log, ("gain_db", "ugf_mhz")) == {"gain_db": 69.54241, "ugf_mhz": 20.95033}


@pytest.mark.parametrize(
    "log, message",
    [
        ("gain_db = 6.9e+01\n", "ugf_mhz printed 0 times"),
        ("", "gain_db printed 0 times"),
        ("gain_db = 6.9e+01\nugf_mhz = 1.0e+01\nugf_mhz = 2.0e+01\n", "ugf_mhz printed 2 times"),
        ("gain_db = 6.9e+01\nugf_mhz = 1.0e+01.5\n", "not a number"),
        ("gain_db = nan\nugf_mhz = 1.0e+01\n", "not finite"),
        ("Error: gain_db = vdb(out)\nugf_mhz = 1.0e+01\n", "gain_db printed 0 times"),
    ],
)
def test_parser_refuses(log, message):
    with pytest.raises(FigureError, match=message):
        figures(log, ("gain_db", "ugf_mhz"))
