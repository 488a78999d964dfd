import dataclasses
import math
import re
from pathlib import Path

import pytest

from rowgm import arrangement, circuit, cli, kit, point as points, request as requests
from rowgm.arrangement import ArrangementError
from rowgm.layout.ota import Placed

ROOT = Path(__file__).resolve().parent.parent
POINT = points.read(ROOT / "designs/ota/point.toml")
PAIR = (("m1", "m2"),)
TWO = (("m1", "m2"), ("m3a", "m3b"))
PITCH_X = 500
PITCH_Y = 4000


def block(first, second, count, x0=0, y0=0):
    """Two rows of count fingers, ABAB... over BABA..., so that both devices share their centroid."""
    row = [first, second] * (count // 2)
    placed = []
    for line, names in enumerate((row, row[::-1])):
        placed += [Placed(name, x0 + PITCH_X * index, y0 - PITCH_Y * line) for index, name in enumerate(names)]
    return placed


def moved(placed, name, dx=0, dy=0):
    """The same placement with the first finger of name moved."""
    index = next(index for index, finger in enumerate(placed) if finger.device == name)
    finger = placed[index]
    return placed[:index] + [Placed(name, finger.x + dx, finger.y + dy)] + placed[index + 1:]


def judged(placed, pairs=PAIR, gains=None):
    return arrangement.judge(placed, gains or {first: 1.0 for first, _ in pairs}, pairs)


# centroids

def test_a_point_symmetric_pair_holds():
    row, = judged(block("m1", "m2", 10))
    assert (row.dx, row.dy) == (0, 0)
    assert (row.first_fingers, row.second_fingers) == (10, 10)
    assert row.holds and row.verdict == "holds"
    assert row.offset("x") == row.offset("y") == 0


@pytest.mark.parametrize("dx, dy", [(PITCH_X, 0), (0, PITCH_Y)])
def test_a_finger_moved_by_a_pitch_is_apart(dx, dy):
    row, = judged(moved(block("m1", "m2", 10), "m1", dx, dy))
    assert (row.dx, row.dy) == (dx / 10, dy / 10)
    assert not row.holds and row.verdict == "apart"


# a finger of a 10-finger device moved by 10 nm moves its centroid by exactly 1 nm, and the next grid step by 1.5
@pytest.mark.parametrize("axis, shift, holds", [
    ("x", 10, True), ("x", 15, False), ("x", -10, True), ("x", -15, False),
    ("y", 10, True), ("y", 15, False), ("y", -10, True), ("y", -15, False),
])
def test_the_tolerance(axis, shift, holds):
    delta = {"dx": shift} if axis == "x" else {"dy": shift}
    row, = judged(moved(block("m1", "m2", 10), "m2", **delta))
    assert abs(row.dx if axis == "x" else row.dy) == abs(shift) / 10
    assert row.holds is holds


def test_a_device_with_its_centroid_higher_reads_the_higher_threshold():
    placed = block("m1", "m2", 10)
    row, = judged(moved(placed, "m1", dx=PITCH_X))
    assert row.offset("x") > 0
    row, = judged(moved(placed, "m2", dx=PITCH_X))
    assert row.offset("x") < 0
    row, = judged(moved(placed, "m1", dy=PITCH_Y))
    assert row.offset("y") > 0 and row.offset("x") == 0


def test_the_gradient_by_hand():
    # two fingers of m1 at 0 and 200 um, two of m2 at 100 um
    placed = [Placed("m1", 0, 0), Placed("m1", 200_000, 0), Placed("m2", 100_000, 0), Placed("m2", 100_000, 0)]
    row, = judged(placed)
    assert row.dx == 0 and row.holds
    found = arrangement.centroids(placed, ["m1", "m2"])
    assert found["m1"].x_um == found["m2"].x_um == 100.0

    # m1 at 0 and 220 um: 10 um apart, 0.1 mV at 0.01 mV/um, and 0.25 mV at the input through a gain of 2.5
    placed[1] = Placed("m1", 220_000, 0)
    row, = judged(placed, gains={"m1": 2.5})
    assert row.dx == 10_000 and not row.holds
    assert row.offset("x") == pytest.approx(0.1)
    assert row.referred("x") == pytest.approx(0.25)
    assert row.offset("y") == 0


# the largest offset at the input

def two_pairs(first_shift, second_shift):
    placed = moved(block("m1", "m2", 10), "m1", dx=first_shift)
    return placed + moved(block("m3a", "m3b", 10, y0=-20 * PITCH_Y), "m3a", dx=second_shift)


@pytest.mark.parametrize("first_shift, second_shift, gains, winner, value", [
    (100, 50, {"m1": 1.0, "m3a": 1.0}, "m1", 1e-4),
    (50, 100, {"m1": 1.0, "m3a": 1.0}, "m3a", 1e-4),
    (100, 100, {"m1": 1.0, "m3a": 3.0}, "m3a", 3e-4),
    (100, 100, {"m1": 1.0, "m3a": 0.5}, "m1", 1e-4),
    (-100, 50, {"m1": 1.0, "m3a": 1.0}, "m1", -1e-4),
    (50, -100, {"m1": 1.0, "m3a": 1.0}, "m3a", -1e-4),
])
def test_the_largest_is_the_larger_either_way(first_shift, second_shift, gains, winner, value):
    rows = judged(two_pairs(first_shift, second_shift), TWO, gains)
    row, axis, found = arrangement.largest(rows)
    assert (row.first, axis) == (winner, "x")
    assert found == pytest.approx(value)


@pytest.mark.parametrize("dx, dy, axis", [(PITCH_X, 2 * PITCH_X, "y"), (2 * PITCH_X, PITCH_X, "x")])
def test_the_largest_takes_either_axis(dx, dy, axis):
    row, = judged(moved(block("m1", "m2", 10), "m1", dx, dy))
    assert arrangement.largest([row])[1] == axis


# gains to the input

def test_the_gains_are_gm_over_the_input_pair():
    gains = arrangement.referral({"m1": 2e-4, "m2": 2e-4, "m3a": 5e-4, "m3b": 5e-4, "m5a": 1.2e-4, "m5b": 1e-4})
    assert gains == pytest.approx({"m1": 1.0, "m3a": 2.5, "m5a": 0.6})


@pytest.mark.parametrize("name, value", [("m3a", None), ("m3a", 0.0), ("m5a", -1e-4), ("m1", 0.0),
                                         ("m1", math.nan), ("m5a", "1e-4")])
def test_a_missing_or_bad_gm_is_refused(name, value):
    gm = {"m1": 2e-4, "m3a": 5e-4, "m5a": 1e-4}
    if value is None:
        del gm[name]
    else:
        gm[name] = value
    with pytest.raises(ArrangementError, match=f"^{name}: gm"):
        arrangement.referral(gm)


@pytest.mark.parametrize("gains", [{}, {"m1": 0.0}, {"m1": -1.0}, {"m1": math.inf}])
def test_a_missing_or_bad_gain_is_refused(gains):
    with pytest.raises(ArrangementError, match="^m1: gain"):
        arrangement.judge(block("m1", "m2", 10), gains, PAIR)


# inputs that can't be judged

def test_a_device_without_a_placed_finger_is_refused():
    placed = [finger for finger in block("m1", "m2", 10) if finger.device != "m2"]
    with pytest.raises(ArrangementError, match="^m2: no finger is placed"):
        judged(placed)


def test_unequal_finger_counts_fail():
    # 12 fingers of m1 against 10 of m2, and the centroids still equal
    placed = block("m1", "m2", 10) + [Placed("m1", 0, -PITCH_Y * 5), Placed("m1", 9 * PITCH_X, PITCH_Y * 4)]
    row, = judged(placed)
    assert (row.first_fingers, row.second_fingers) == (12, 10)
    assert (row.dx, row.dy) == (0, 0)
    assert not row.holds and row.verdict == "unequal fingers"


def test_a_placement_that_is_not_the_points_is_refused():
    placed = block("m1", "m2", 10)
    with pytest.raises(ArrangementError, match="^m1: 10 fingers placed, where the design point has 12"):
        arrangement.judge(placed, {"m1": 1.0}, PAIR, {"m1": 12, "m2": 10})
    with pytest.raises(ArrangementError, match="^m2: not a transistor of the design point"):
        arrangement.judge(placed, {"m1": 1.0}, PAIR, {"m1": 10})


@pytest.mark.parametrize("x, y", [(0.5, 0), (0, None), (True, 0)])
def test_a_position_off_whole_nm_is_refused(x, y):
    placed = block("m1", "m2", 10) + [Placed("m1", x, y), Placed("m1", 0, 0)]
    with pytest.raises(ArrangementError, match="^m1: a finger at"):
        judged(placed)


def test_a_point_without_a_matched_device_is_refused():
    transistors = {name: item for name, item in POINT.transistors.items() if name != "m5b"}
    with pytest.raises(ArrangementError, match="no device m5b"):
        arrangement.check(dataclasses.replace(POINT, transistors=transistors), None)


def test_an_operating_point_that_cant_be_run_fails(monkeypatch, tmp_path):
    def broken(*args):
        raise kit.KitError("ngspice failed: exit status 1")

    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(arrangement.convert, "operating_point", broken)
    request = requests.read(ROOT / "designs/ota.toml")
    with pytest.raises(ArrangementError, match=re.escape(f"{tmp_path / 'arrangement'}: the operating point at tt")):
        arrangement.check(POINT, request, tmp_path)


# the command, with the placement and the gm given

def symmetric_placement():
    placed = []
    for line, (first, second) in enumerate(circuit.MATCHED):
        placed += block(first, second, POINT.transistors[first].fingers, y0=-10 * PITCH_Y * line)
    return placed


GM = {"m1": 2e-4, "m2": 2e-4, "m3a": 5e-4, "m3b": 5e-4, "m5a": 1.2e-4, "m5b": 1.2e-4}


def command(monkeypatch, tmp_path, placed, gm=GM):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(arrangement.layout, "placed", lambda point: placed)
    monkeypatch.setattr(arrangement, "operating_gm", lambda point, request, folder: gm)
    return cli.main(["arrangement", "--build", str(tmp_path)])


def test_the_command_passes_a_common_centroid_placement(monkeypatch, tmp_path, capsys):
    assert command(monkeypatch, tmp_path, symmetric_placement()) == 0
    out = capsys.readouterr().out
    for name, first, second in (("input pair", "m1", "m2"), ("sinks", "m3a", "m3b"), ("mirror", "m5a", "m5b")):
        assert f"{name:10} {first} {second}" in out
    assert out.count("holds") == 3
    assert "largest gradient offset at the input: +0.000000 mV" in out


def test_the_command_fails_a_pair_apart(monkeypatch, tmp_path, capsys):
    placed = moved(symmetric_placement(), "m5b", dx=PITCH_X)
    assert command(monkeypatch, tmp_path, placed) == 1
    captured = capsys.readouterr()
    # one of the mirror's fingers moved by 500 nm moves its centroid by 500 nm over the count (25 nm of 20 fingers,
    # 0.25 uV at 1 mV per 100 um), and gm5 over gm1 (0.6) takes it to the input
    shift = PITCH_X / POINT.transistors["m5a"].fingers
    offset = shift * 1e-5 * GM["m5a"] / GM["m1"]
    assert f"largest gradient offset at the input: {-offset:+.6f} mV, mirror (m5a m5b) along x" in captured.out
    assert "m5a and m5b: apart" in captured.err
    assert "1 of 3 matched pairs" in captured.err


def test_the_command_stops_on_a_bad_gm(monkeypatch, tmp_path, capsys):
    assert command(monkeypatch, tmp_path, symmetric_placement(), dict(GM, m3a=0.0)) == 2
    assert "m3a: gm 0.0" in capsys.readouterr().err


def test_the_command_stops_on_a_missing_point(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(ROOT)
    assert cli.main(["arrangement", "--point", str(tmp_path / "absent.toml"), "--build", str(tmp_path)]) == 2
    assert "no such design point" in capsys.readouterr().err


# the committed point, with its tt operating point

def test_the_command_judges_every_pair_of_the_committed_point(library, monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(ROOT)
    status = cli.main(["arrangement", "--build", str(tmp_path)])
    out = capsys.readouterr().out
    assert status in (0, 1)
    assert all(f"{first} {second}" in out for first, second in circuit.MATCHED)
    assert "largest gradient offset at the input" in out
    assert (tmp_path / "arrangement/run.log").is_file()


def test_the_committed_point_is_common_centroid(library, monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    assert cli.main(["arrangement", "--build", str(tmp_path)]) == 0
