import math
import tomllib
from pathlib import Path

import pytest

from rowgm import amplifier, cli, kit as kits, passives, point, request as requests, sizing, wiring
from rowgm.sizing import SizingError
from dataclasses import replace

ROOT = Path(__file__).resolve().parent.parent
REQUEST = (ROOT / "designs/ota.toml").read_text()
COMMITTED = point.read(ROOT / "designs/ota/sized/point.toml")


def changed(old, new, text=REQUEST):
    assert old in text, old
    return text.replace(old, new, 1)


def refused(text, *words):
    with pytest.raises(SizingError) as error:
        sizing.settings(tomllib.loads(text))
    for word in words:
        assert word in str(error.value)


def test_the_committed_request_reads():
    found = sizing.settings(tomllib.loads(REQUEST))
    assert found.cell == "ota" and found.vicm_range[0] <= found.vicm <= found.vicm_range[1]
    assert set(found.roles) == set(sizing.ROLES)
    assert sum(found.offset_shares.values()) <= 1


@pytest.mark.parametrize("old, new, words", [
    ("slew_margin = 1.1\n", "", ("amplifier.slew_margin", "missing")),
    ("margin_deg = 10.0", "margin_deg = -1.0", ("amplifier.margin_deg", "must not be negative")),
    ("gain_margin_db = 6.0", "gain_margin_db = -0.5", ("amplifier.gain_margin_db", "must not be negative")),
    ("slew_margin = 1.1", "slew_margin = 0.9", ("amplifier.slew_margin", "1 or more")),
    ("offset_sigma_mv = 1.5", "offset_sigma_mv = 0.0", ("amplifier.offset_sigma_mv", "above zero")),
    ("offset_systematic_mv = 0.5\n", "", ("amplifier.offset_systematic_mv", "missing")),
    ("offset_systematic_mv = 0.5", "offset_systematic_mv = -0.5", ("amplifier.offset_systematic_mv", "above zero")),
    ("offset_systematic_mv = 0.5", 'offset_systematic_mv = "half"', ("amplifier.offset_systematic_mv",)),
    ("current_margin = 0.97", "current_margin = 1.2", ("amplifier.current_margin", "under 1")),
    ("passes = 5", "passes = 2.5", ("amplifier.passes", "whole number")),
    ("vicm = 0.35\n", "vicm = 0.6\n", ("amplifier.vicm", "outside vicm_range")),
    ("tail_ua = [10.0, 40.0]", "tail_ua = [40.0, 10.0]", ("amplifier.tail_ua", "must be under")),
    ("mirror = 0.4}", "mirror = 0.5}", ("amplifier.offset_shares", "more than 1")),
    ("{pair = 0.35, ", "{", ("amplifier.offset_shares", "pair")),
    ("[amplifier.role.mirror]", "[amplifier.role.mirrors]", ("amplifier.role.mirror", "missing")),
    ("lengths = [0.5, 0.75, 1.0]", "lengths = [1.0, 0.5]", ("amplifier.role.cascode_n.lengths", "rise")),
    ("lengths = [0.5, 0.75, 1.0]", "lengths = [0.1, 0.5]", ("amplifier.role.cascode_n.lengths", "under 0.15")),
    ("moffout = {fingers = 2, length = 0.5}\n", "", ("amplifier.fixed.moffout", "missing")),
    ('[amplifier]\ncell = "ota"', '[amplifier]\ncell = "amp"', ("amplifier.cell", "no topology")),
    ('[amplifier]\ncell = "ota"\n', "[amplifier]\n", ("amplifier.cell", "missing")),
    ('wiring = "designs/ota/wiring.toml"\n', "", ("amplifier.wiring", "missing")),
    ('wiring = "designs/ota/wiring.toml"', "wiring = 0.8", ("amplifier.wiring", "not the path of a wiring table")),
    ("pair_width = 4.0", "pair_width = 3.0", ("amplifier.pair_width", "not one of the request's finger_widths")),
    ("pair_width = 4.0\n", "", ("amplifier.pair_width", "missing")),
    ("width = 2.0\npair", "width = 0.5\npair", ("amplifier.width", "not one of the request's finger_widths")),
    ("width = 2.0\npair", "pair", ("amplifier.width", "missing")),
])
def test_bad_amplifier_sections(old, new, words):
    refused(changed(old, new), *words)


# the command stops, names the key and writes nothing

@pytest.fixture
def build(tmp_path, tables_folder):
    folder = tmp_path / "build"
    folder.mkdir()
    (folder / "tables").symlink_to(tables_folder)
    return folder


def stopped(tmp_path, build, text, capsys, *words):
    request = tmp_path / "ota.toml"
    for key, path in (("limits", "signoff/ota.limits.toml"), ("wiring", "designs/ota/wiring.toml")):
        text = text.replace(f'{key} = "{path}"', f'{key} = "{ROOT / path}"')
    request.write_text(text)
    assert cli.main(["size", "--request", str(request), "--build", str(build)]) == 2
    message = capsys.readouterr().err
    for word in words:
        assert word in message
    assert not (build / "views/ota").exists()
    return message


def test_a_missing_key_stops(tmp_path, build, capsys):
    stopped(tmp_path, build, changed("zero_ratio = 0.85\n", ""), capsys, "amplifier.zero_ratio", "missing")


def test_a_negative_margin_stops(tmp_path, build, capsys):
    stopped(tmp_path, build, changed("margin_deg = 10.0", "margin_deg = -5.0"), capsys, "amplifier.margin_deg")


def test_the_kit_nokit_stops(tmp_path, build, capsys):
    stopped(tmp_path, build, changed('kit = "sky130A"', 'kit = "nokit"'), capsys, "kit: nokit")


def test_an_unreachable_offset_stops(tmp_path, build, capsys):
    stopped(tmp_path, build, changed("offset_sigma_mv = 1.5", "offset_sigma_mv = 0.05"), capsys,
            "amplifier.offset_sigma_mv", "fingers a side")


def test_an_unreachable_sink_share_stops(tmp_path, build, capsys):
    # the sinks' share alone shrunk, so that no gm/ID and length of their role reaches it
    stopped(tmp_path, build, changed("{pair = 0.35, sinks = 0.25, mirror = 0.4}",
                                     "{pair = 0.35, sinks = 0.0001, mirror = 0.4}"), capsys,
            "amplifier.role.reference", "no gm/ID of [12.0, 14.0, 16.0] and no length")


def wired(tmp_path, text):
    table = tmp_path / "wiring.toml"
    table.write_text(text)
    return changed('wiring = "designs/ota/wiring.toml"', f'wiring = "{table}"')


def test_a_missing_wiring_table_stops(tmp_path, build, capsys):
    stopped(tmp_path, build, changed('wiring = "designs/ota/wiring.toml"', 'wiring = "designs/ota/absent.toml"'),
            capsys, "amplifier.wiring", "designs/ota/absent.toml: no such wiring table")


def test_a_garbled_wiring_table_stops(tmp_path, build, capsys):
    text = (ROOT / "designs/ota/wiring.toml").read_text()
    line = text.splitlines().index("[net.fb]") + 2
    lines = text.splitlines(keepends=True)
    lines[line - 1] = "total_ff = 181.1 fF\n"
    stopped(tmp_path, build, wired(tmp_path, "".join(lines)), capsys, "amplifier.wiring", "wiring.toml",
            f"line {line}")


def test_a_wiring_table_without_a_model_net_stops(tmp_path, build, capsys):
    # a table of the wiring cases' netlist, which has the folding nodes but neither oa, ob nor OUT
    text = wiring.text(wiring.read_netlist(ROOT / "tests/cases/wiring/base.spice"), "base.spice")
    stopped(tmp_path, build, wired(tmp_path, text), capsys, "amplifier.wiring", "wiring.toml", "no net oa, ob, OUT")


# the offset budget by hand

@pytest.fixture(scope="module")
def nominal(tables_folder):
    request = requests.read(ROOT / "designs/ota.toml", root=ROOT)
    corners = sizing.Corners(request, tables_folder.parent)
    tt = next(corner for corner in corners.corners if corner.name == "tt")
    devices = corners.devices["tt"]
    bias = amplifier.Bias(devices, COMMITTED, tt.vdd, COMMITTED.vicm, tt.vdd / 2, COMMITTED.ibias_ua * 1e-6)
    return corners.passives, amplifier.SmallSignal(bias, sizing.circuit.DEVICES)


def test_offset_terms_against_a_hand_calculation(nominal):
    table, small = nominal
    terms = amplifier.offset_terms(small, COMMITTED, table.device_sigma)
    gm1 = small["m1"]["GM"]
    hand = {}
    for term, name, kind in (("pair", "m1", "pfet"), ("sinks", "m3a", "nfet"), ("mirror", "m5a", "pfet")):
        device = COMMITTED.transistors[name]
        gm_id = small[name]["GM"] / small[name]["ID"]
        one = table.threshold_slope(kind, device.width) * table.gate_share(kind, gm_id, device.width) / math.sqrt(
            device.fingers * device.width * device.length)
        hand[term] = math.sqrt(2) * one * small[name]["GM"] / gm1
    for term in hand:
        assert terms[term] == pytest.approx(hand[term], rel=1e-9)
    assert terms["total"] == pytest.approx(math.sqrt(sum(value**2 for value in hand.values())), rel=1e-9)

    # the pair's term, from the pfet's 10.57 mV um threshold slope and its share at gm/ID near 18
    pair = COMMITTED.transistors["m1"]
    area = pair.fingers * pair.width * pair.length
    assert terms["pair"] == pytest.approx(math.sqrt(2) * 10.57 * 0.91 / math.sqrt(area), rel=0.03)


def test_the_committed_point_meets_its_budget(nominal):
    table, small = nominal
    budget = sizing.settings(tomllib.loads(REQUEST)).offset_sigma_mv
    assert amplifier.offset_terms(small, COMMITTED, table.device_sigma)["total"] <= budget


# the offset budget at every corner of the offset rows, which the search does not hold

def _offsets(tables_folder, name):
    """The committed point's offset sigma and systematic offset at a corner, in mV."""
    request = requests.read(ROOT / "designs/ota.toml", root=ROOT)
    corners = sizing.Corners(request, tables_folder.parent)
    corner = next(corner for corner in corners.all() if corner.name == name)
    devices = corners.devices[name]
    bias = amplifier.Bias(devices, COMMITTED, corner.vdd, COMMITTED.vicm, corner.vdd / 2, COMMITTED.ibias_ua * 1e-6)
    sigma = amplifier.offset_terms(amplifier.SmallSignal(bias, sizing.circuit.DEVICES), COMMITTED,
                                   corners.passives.device_sigma)["total"]
    follower = amplifier.Bias(devices, COMMITTED, corner.vdd, COMMITTED.vicm, COMMITTED.vicm,
                              COMMITTED.ibias_ua * 1e-6)
    gm1 = amplifier.SmallSignal(follower, sizing.circuit.DEVICES)["m1"]["GM"]
    return sigma, follower.systematic(gm1) * 1e3, corner


@pytest.mark.parametrize("name", ["tt", "ss", "ff"])
def test_the_committed_point_meets_the_offset_budget_away_from_ss_cold(tables_folder, name):
    settings = sizing.settings(tomllib.loads(REQUEST))
    sigma, systematic, _ = _offsets(tables_folder, name)
    assert sigma <= settings.offset_sigma_mv and abs(systematic) <= settings.offset_systematic_mv


@pytest.mark.xfail(strict=True, reason="listed miss ota:spec:offset_over_corners: at ss_cold the committed point's "
                                       "sigma is 1.74 mV and its systematic offset +1.26 mV by the model")
def test_the_committed_point_meets_the_offset_budget_at_ss_cold(tables_folder):
    settings = sizing.settings(tomllib.loads(REQUEST))
    sigma, systematic, _ = _offsets(tables_folder, "ss_cold")
    assert sigma <= settings.offset_sigma_mv and abs(systematic) <= settings.offset_systematic_mv


# the systematic offset against ngspice: the offset bench without mismatch on the committed schematic, at the slow
# cold corner and at hot ff, where the second stage's gate stands above and below the mirror's diode

@pytest.mark.parametrize("name", ["ss_cold", "ff_hot"])
def test_the_systematic_offset_against_the_offset_bench(tables_folder, tmp_path, name):
    _, model, corner = _offsets(tables_folder, name)
    deck = kits.bench("sky130A", corner, ROOT / "benches/offset.sp", ROOT, cells=[ROOT / "designs/ota/ota.spice"])
    simulated = kits.printed(kits.run(tmp_path, deck), ("vos_mv",))["vos_mv"]
    assert (model > 0) == (simulated > 0) == (name == "ss_cold")
    assert model == pytest.approx(simulated, rel=0.35)


def _settings():
    return sizing.settings(tomllib.loads(REQUEST))


def test_a_point_within_the_offset_budget_reports_nothing():
    settings = _settings()
    figures = {"tt": {"offset_sigma_mv": settings.offset_sigma_mv, "offset_systematic_mv": -0.5},
               "ss_cold": {"offset_sigma_mv": 1.2, "offset_systematic_mv": settings.offset_systematic_mv}}
    assert sizing.offset_misses(figures, settings) == []


@pytest.mark.parametrize("sigma, systematic", [(1.5001, 0.0), (1.0, 0.5001), (1.0, -0.5001)])
def test_an_offset_just_past_its_budget_is_reported_at_its_corner(sigma, systematic):
    settings = _settings()
    assert (settings.offset_sigma_mv, settings.offset_systematic_mv) == (1.5, 0.5)
    figures = {"tt": {"offset_sigma_mv": 1.0, "offset_systematic_mv": 0.0},
               "ss_cold": {"offset_sigma_mv": sigma, "offset_systematic_mv": systematic}}
    found = sizing.offset_misses(figures, settings)
    assert len(found) == 1 and "at ss_cold" in found[0] and f"{systematic:+.3f} mV" in found[0]


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_every_corner_past_the_budget_is_reported_in_either_order(order):
    figures = {name: {"offset_sigma_mv": 1.6, "offset_systematic_mv": value}
               for name, value in zip(order, (0.2, -0.7))}
    found = sizing.offset_misses(figures, _settings())
    assert len(found) == 2
    for line, name in zip(found, order):
        assert f"at {name} by the model" in line


@pytest.mark.parametrize("entry", [{"offset_sigma_mv": float("nan"), "offset_systematic_mv": 0.0},
                                   {"offset_sigma_mv": 1.0, "offset_systematic_mv": float("inf")}])
def test_an_offset_figure_that_is_not_a_number_stops(entry):
    with pytest.raises(SizingError, match="ss_cold: the offset figures are not numbers"):
        sizing.offset_misses({"ss_cold": entry}, _settings())


def test_a_corner_without_offset_figures_stops():
    with pytest.raises(SizingError, match="ss_cold: no offset_systematic_mv"):
        sizing.offset_misses({"ss_cold": {"offset_sigma_mv": 1.0}}, _settings())


# the VICM sweep keeps going past a VICM where the model has no bias

class _NoBiasAtHighVicm:
    """A stand-in search: the point is the VICM itself, and the bias fails above 0.5 V, as the tail's does once
    mtail runs out of headroom."""

    slow_cold = type("Corner", (), {"name": "ss_cold", "vdd": 1.14})()

    def point(self, choice):
        return choice

    def bias(self, point, corner):
        if point.vicm > 0.5:
            raise amplifier.ModelError("pfet at L 1.5 um: a current of 0.0 A a finger")
        return None, type("Small", (), {"margins": {"mtail": 0.1}})()

    def misses(self, choice):
        return []


def test_the_sweep_records_a_vicm_without_bias(monkeypatch):
    settings = sizing.settings(tomllib.loads(REQUEST))
    flow = sizing.Flow.__new__(sizing.Flow)
    flow.settings = settings
    flow.corners = type("Corners", (), {"devices": {"ss_cold": None}})()
    sizes = type("Sizes", (), {"top": 4, "top_length": 0.15})()
    monkeypatch.setattr(flow, "study", lambda inputs, vicm: (None, sizes, {"tt": {"beta": 0.5}}, []), raising=False)
    monkeypatch.setattr(sizing, "top_charge", lambda *args: 1e-15)
    choice = type("Choice", (), {})()
    monkeypatch.setattr(sizing, "replace", lambda choice, vicm: type("Trial", (), {"vicm": vicm})())
    found = flow.sweep(_NoBiasAtHighVicm(), choice, {})
    assert [entry.vicm for entry in found] == [0.35, 0.4, 0.45, 0.5, 0.55]
    assert [entry.meets for entry in found] == [True, True, True, True, False]
    assert math.isnan(found[-1].tail_headroom_v) and "no bias at ss_cold" in found[-1].reason


# the model's corners

def test_each_end_corner_also_at_the_other_supply(tables_folder):
    request = requests.read(ROOT / "designs/ota.toml", root=ROOT)
    corners = sizing.Corners(request, tables_folder.parent)
    found = {corner.name: corner.vdd for corner in corners.supplies}
    assert found == {"ss_1.26v": 1.26, "ss_cold_1.26v": 1.26, "ff_1.14v": 1.14, "ff_hot_1.14v": 1.14}
    assert corners.devices["ss_cold_1.26v"] is corners.devices["ss_cold"]
    assert [corner.name for corner in corners.all()][:5] == ["tt", "ss", "ss_cold", "ff", "ff_hot"]


# power-down leakage of the standoff devices

@pytest.fixture(scope="module")
def sizer(tables_folder):
    request = requests.read(ROOT / "designs/ota.toml", root=ROOT)
    corners = sizing.Corners(request, tables_folder.parent)
    settings = sizing.settings(tomllib.loads(REQUEST))
    return sizing.Sizer(request, settings, sizing.limits(ROOT / "signoff/ota.limits.toml"), corners, None)


def test_leakage_is_the_tables_current_at_zero_gate_voltage(sizer):
    corner = sizer.corners.leakiest()
    assert (corner.process, corner.temp, corner.vdd) == ("ff", 85, 1.26)
    found = sizer.leakage(COMMITTED)
    assert set(found) == set(sizing.STANDOFF) and "m5b" in found and "m5a" not in found
    mirror = COMMITTED.transistors["m5b"]
    devices = sizer.devices(corner)
    one = devices.of(mirror.width).at("pfet", "ID", mirror.length, 0.0, 1.26, 0.0)
    assert found["m5b"] == pytest.approx(mirror.fingers * one, rel=1e-12)
    # a pfet finger at L = 2 um reads 0.93 nA there at 1 um and 1.41 nA at 2 um; a short finger leaks far more
    long = devices.of(1.0).at("pfet", "ID", 2.0, 0.0, 1.26, 0.0)
    assert long == pytest.approx(0.933e-9, rel=0.02)
    assert devices.of(2.0).at("pfet", "ID", 2.0, 0.0, 1.26, 0.0) == pytest.approx(1.41e-9, rel=0.02)
    assert devices.of(1.0).at("pfet", "ID", 0.5, 0.0, 1.26, 0.0) > 40 * long


def _with_fingers(point_, name, fingers):
    transistors = dict(point_.transistors)
    transistors[name] = replace(transistors[name], fingers=fingers)
    return replace(point_, transistors=transistors)


def test_a_standoff_device_just_past_its_share_misses_the_row(sizer):
    budget = sizer.leakage_budget()
    assert budget == pytest.approx(0.97e-6)
    others = sum(value for name, value in sizer.leakage(COMMITTED).items() if name != "m5b")
    mirror = COMMITTED.transistors["m5b"]
    one = sizer.leakage(_with_fingers(COMMITTED, "m5b", 1))["m5b"]
    past = math.floor((budget - others) / one) + 1
    inside = _with_fingers(COMMITTED, "m5b", past - 1)
    over = _with_fingers(COMMITTED, "m5b", past)
    assert sizer.leakage_miss(COMMITTED) is None and mirror.fingers < past - 1
    assert sizer.leakage_miss(inside) is None
    message = sizer.leakage_miss(over)
    assert message.startswith("ipd_ua ") and "at ff_hot" in message


class _Corner:
    def __init__(self, name, process, temp, vdd):
        self.name, self.process, self.temp, self.vdd = name, process, temp, vdd


@pytest.mark.parametrize("order", [1, -1])
def test_the_leakiest_corner_is_hot_fast_and_high(order):
    every = [_Corner("ff", "ff", -40, 1.26), _Corner("ff_hot", "ff", 85, 1.26), _Corner("ss", "ss", 85, 1.14),
             _Corner("ff_hot_1.14v", "ff", 85, 1.14)][::order]
    corners = sizing.Corners.__new__(sizing.Corners)
    corners.all = lambda: every
    assert corners.leakiest().name == "ff_hot"


def test_no_hot_fast_corner_stops():
    corners = sizing.Corners.__new__(sizing.Corners)
    corners.all = lambda: [_Corner("ff", "ff", -40, 1.26), _Corner("ss", "ss", 85, 1.14)]
    with pytest.raises(SizingError, match="no ff corner at 85 C and 1.26 V"):
        corners.leakiest()


class _Leaky(sizing.Search):
    """A stand-in search whose point is the choice and whose devices leak as the table of lengths says."""

    def __init__(self, settings, leaks):
        self.settings, self.leaks = settings, leaks

    def point(self, choice):
        return choice

    def leakage(self, choice):
        return {name: table[choice.lengths.get(role, 0.5)] for name, (role, table) in self.leaks.items()}

    def leakage_budget(self):
        return 0.97e-6


def _leaky(settings, leaks):
    search = _Leaky(settings, leaks)
    search.corners = type("Corners", (), {"leakiest": staticmethod(lambda: _Corner("ff_hot", "ff", 85, 1.26))})()
    return search


def test_the_leakiest_role_is_lengthened_until_the_row_holds():
    settings = sizing.settings(tomllib.loads(REQUEST))
    mirror = {1.0: 0.9e-6, 1.5: 0.6e-6, 2.0: 0.3e-6, 3.0: 0.2e-6, 4.0: 0.1e-6}
    driver = {0.5: 0.5e-6, 0.75: 0.2e-6, 1.0: 0.1e-6}
    search = _leaky(settings, {"m5b": ("mirror", mirror), "m7": ("driver", driver)})
    start = sizing.Choice(14e-6, 100, {"mirror": 1.0, "driver": 0.5}, {}, 10, 10.0, 2.0, 0.4)
    found = search.standoff_lengths(start)
    # 1.4 uA, then 1.1 uA with the mirror at 1.5 um, where the mirror still leaks more than the driver
    assert found.lengths == {"mirror": 2.0, "driver": 0.5}
    assert search.standoff_lengths(found) == found


def test_a_fixed_device_past_the_row_stops_the_sizing():
    settings = sizing.settings(tomllib.loads(REQUEST))
    mirror = {1.0: 5e-8, 1.5: 4e-8, 2.0: 3e-8, 3.0: 2e-8, 4.0: 1e-8}
    search = _leaky(settings, {"msw": ("fixed", {0.5: 1.2e-6}), "m5b": ("mirror", mirror)})
    start = sizing.Choice(14e-6, 100, {"mirror": 1.0}, {}, 10, 10.0, 2.0, 0.4)
    with pytest.raises(SizingError, match="power_down_current row: .* msw 1.2 uA"):
        search.standoff_lengths(start)


# matched counts

@pytest.mark.parametrize("count, up, expected", [
    (5.9, False, 4), (6.1, False, 8), (9.9, False, 8), (10.1, False, 12), (0.4, False, 4), (2.1, False, 4),
    (4.0, True, 4), (4.01, True, 8), (0.4, True, 4), (159.2, True, 160), (160.1, True, 164),
])
def test_matched_counts_are_multiples_of_four(count, up, expected):
    assert sizing.matched(count, up) == expected


# bias diode lengths

class _DiodeSearch:
    """A stand-in search: the point is the choice, and each diode length gives its devices a fixed margin or, where
    the margin is None, no bias at ss_cold."""

    corners = type("Corners", (), {"corners": tuple(type("Corner", (), {"name": name})()
                                                     for name in ("tt", "ss_cold"))})()

    def __init__(self, margins):
        self.settings = type("Settings", (), {"diodes": {"mcnd": (4.0, 6.0, 8.0), "mcpd": (1.0,)}})()
        self.margins = margins

    def point(self, choice):
        return choice

    def bias(self, point, corner):
        margin = self.margins[point.diodes["mcnd"]]
        if margin is None and corner.name == "ss_cold":
            raise amplifier.ModelError("the sinks carry 2.88 uA, under half the tail's 7.40 uA")
        names = ("m3a", "m4a", "m1", "m5a", "m6a", "m5b", "m6b")
        return None, type("Small", (), {"margins": {name: margin or 0.5 for name in names}})()


def diode_choice():
    return sizing.Choice(10e-6, 256, {}, {"mcnd": 4.0, "mcpd": 1.0}, 10, 20.0, 2.0, 0.35)


@pytest.mark.parametrize("margins, expected", [
    ({4.0: None, 6.0: 0.10, 8.0: 0.05}, 6.0),
    ({4.0: None, 6.0: 0.05, 8.0: 0.10}, 8.0),
    ({4.0: 0.05, 6.0: None, 8.0: 0.04}, 4.0),
])
def test_a_diode_length_without_bias_is_passed_over(margins, expected):
    found = sizing.Search.diode_lengths(_DiodeSearch(margins), diode_choice())
    assert found.diodes["mcnd"] == expected


def test_no_diode_length_with_bias_stops():
    with pytest.raises(amplifier.ModelError, match="the sinks carry"):
        sizing.Search.diode_lengths(_DiodeSearch({4.0: None, 6.0: None, 8.0: None}), diode_choice())


# the bounds of the search

def test_the_committed_range_is_within_the_candidate_cap():
    assert sizing.candidates(sizing.settings(tomllib.loads(REQUEST)).tail_ua) == 102 <= sizing.MOST_CANDIDATES


@pytest.mark.parametrize("high, holds", [(46.0, True), (48.0, False)])
def test_a_tail_range_past_the_candidate_cap_stops(high, holds):
    # 19 and 20 currents at six slew targets: 120 designs a pass, at the cap, and 126, past it
    text = changed("tail_ua = [10.0, 40.0]", f"tail_ua = [10.0, {high}]")
    if holds:
        assert sizing.settings(tomllib.loads(text)).tail_ua == (10.0, high)
    else:
        refused(text, "amplifier.tail_ua", "126 designs a pass", "120")


class _Entry:
    def __init__(self, vicm, charge_fc):
        self.vicm, self.charge_fc = vicm, charge_fc


@pytest.mark.parametrize("order", [1, -1])
def test_equal_charges_keep_the_lower_vicm_in_either_order(order):
    entries = [_Entry(0.40, 8.67), _Entry(0.35, 8.67), _Entry(0.45, 25.7)][::order]
    assert sizing.kept_vicm(entries) == 0.35


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_charge_is_kept_in_either_order(order):
    entries = [_Entry(0.35, 2.60), _Entry(0.40, 2.59)][::order]
    assert sizing.kept_vicm(entries) == 0.40


# the gm/ID ranges

@pytest.mark.parametrize("old, new, words", [
    ("gm_id = [10.0, 12.0, 14.0]", "gm_id = 14.0", ("amplifier.role.mirror.gm_id", "must list")),
    ("gm_id = [10.0, 12.0, 14.0]", "gm_id = []", ("amplifier.role.mirror.gm_id", "must list")),
    ("gm_id = [10.0, 12.0, 14.0]", "gm_id = [14.0, 10.0]", ("amplifier.role.mirror.gm_id", "must rise")),
    ("gm_id = [10.0, 12.0, 14.0]", "gm_id = [-14.0]", ("amplifier.role.mirror.gm_id", "above zero")),
    ("gm_id = [20.0]", "gm_id = [16.0, 20.0]", ("amplifier.role.cascode_n.gm_id", "one value")),
])
def test_bad_gm_id_ranges(old, new, words):
    refused(changed(old, new), *words)


def test_the_matched_roles_take_ranges():
    found = sizing.settings(tomllib.loads(REQUEST))
    assert found.roles["mirror"].gm_ids == (10.0, 12.0, 14.0)
    assert found.roles["reference"].gm_ids == (12.0, 14.0, 16.0)
    assert found.roles["cascode_n"].gm_ids == (20.0,)


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_loaded_candidate_wins_in_either_order(order):
    found = [(3e-13, 14.0, "fourteen"), (2e-13, 10.0, "ten"), (2.5e-13, 12.0, "twelve")][::order]
    assert sizing.least_loaded(found) == "ten"


@pytest.mark.parametrize("order", [1, -1])
def test_equal_capacitances_keep_the_lower_gm_id_in_either_order(order):
    found = [(2e-13, 12.0, "twelve"), (2e-13, 10.0, "ten")][::order]
    assert sizing.least_loaded(found) == "ten"


def test_a_gm_id_range_that_no_grid_point_reaches_stops(tmp_path, build, capsys):
    stopped(tmp_path, build, changed("gm_id = [10.0, 12.0, 14.0]", "gm_id = [60.0]"), capsys, "amplifier.role.mirror")


class _Matched(sizing.Search):
    """A stand-in search over the mirror's range, whose offset term, headroom and node capacitance come from a
    table by gm/ID and length."""

    def __init__(self, settings, table):
        self.settings, self.table = settings, table
        self.nominal, self.slow_cold = "tt", "ss_cold"

    def share(self, term):
        return 1.0

    def point(self, choice):
        return choice

    def bias(self, point, corner):
        term, margin, capacitance = self.table[point.gm_ids["mirror"], point.lengths["mirror"]]
        small = type("Small", (), {"margins": {"m5a": margin, "m5b": margin},
                                   "node": lambda self, net, devices: capacitance})()
        small.term = term
        return None, small


def _matched_choice():
    return sizing.Choice(14e-6, 100, {"mirror": 1.0}, {}, 10, 10.0, 2.0, 0.4)


def test_a_gm_id_without_headroom_is_passed_over(monkeypatch):
    settings = sizing.settings(tomllib.loads(changed("gm_id = [10.0, 12.0, 14.0]", "gm_id = [10.0, 14.0]")))
    # at gm/ID 10 the mirror meets its share at the least capacitance, but at 19.9 mV its headroom at ss_cold is
    # just under the request's 20 mV
    table = {(gm_id, length): (2.0, 0.2, 0.0) for gm_id in (10.0, 14.0) for length in settings.roles["mirror"].lengths}
    table[10.0, 1.0] = (0.5, 0.0199, 1e-13)
    table[14.0, 1.5] = (0.9, 0.150, 3e-13)
    monkeypatch.setattr(sizing.amplifier, "offset_terms", lambda small, point, sigma: {"mirror": small.term})
    found = _Matched(settings, table).term_length(_matched_choice(), "mirror", "mirror")
    assert (found.gm_ids["mirror"], found.lengths["mirror"]) == (14.0, 1.5)
    table[10.0, 1.0] = (0.5, 0.020, 1e-13)
    found = _Matched(settings, table).term_length(_matched_choice(), "mirror", "mirror")
    assert (found.gm_ids["mirror"], found.lengths["mirror"]) == (10.0, 1.0)


def test_a_range_of_one_value_takes_its_shortest_length(monkeypatch):
    settings = sizing.settings(tomllib.loads(changed("gm_id = [10.0, 12.0, 14.0]", "gm_id = [14.0]")))
    table = {(14.0, length): (2.0, 0.2, 0.0) for length in settings.roles["mirror"].lengths}
    table[14.0, 2.0] = (0.9, 0.150, 3e-13)
    table[14.0, 3.0] = (0.5, 0.150, 4e-13)
    monkeypatch.setattr(sizing.amplifier, "offset_terms", lambda small, point, sigma: {"mirror": small.term})
    found = _Matched(settings, table).term_length(_matched_choice(), "mirror", "mirror")
    assert (found.gm_ids["mirror"], found.lengths["mirror"]) == (14.0, 2.0)


def test_a_range_whose_shares_all_starve_the_headroom_stops(monkeypatch):
    settings = sizing.settings(tomllib.loads(changed("gm_id = [10.0, 12.0, 14.0]", "gm_id = [10.0]")))
    table = {(10.0, length): (0.5, 0.0199, 1e-13) for length in settings.roles["mirror"].lengths}
    monkeypatch.setattr(sizing.amplifier, "offset_terms", lambda small, point, sigma: {"mirror": small.term})
    search = _Matched(settings, table)
    search.slow_cold = type("Corner", (), {"name": "ss_cold"})()
    with pytest.raises(SizingError, match="mirror.gm_id: at 10 the mirror meet their share but leave m5a or m5b "
                                          "under 0.02 V of headroom at ss_cold"):
        search.term_length(_matched_choice(), "mirror", "mirror")


def test_single_pole_cc_by_hand():
    small = {"m4b": {"GM": 1.0e-4, "GMB": 1.0e-5}, "m1": {"GM": 2.0e-4, "GDS": 1.0e-6}, "m3b": {"GDS": 2.0e-6}}
    # 110 uS of cascode against 3 uS at the folding node keeps 97.35 % of gm1: 194.7 uS, 3.10 pF at 10 MHz
    assert sizing.folded_gm(small) == pytest.approx(2.0e-4 * 110 / 113, rel=1e-12)
    assert sizing.single_pole_cc(small, 10e6) == pytest.approx(3.0990e-12, rel=1e-4)
    assert sizing.single_pole_cc(small, 20e6) == pytest.approx(sizing.single_pole_cc(small, 10e6) / 2, rel=1e-12)


# the second pass's differences carried into the model

def test_the_model_carries_the_differences(tables_folder):
    from rowgm import differences
    request = requests.read(ROOT / "designs/ota.toml", root=ROOT)
    corners = sizing.Corners(request, tables_folder.parent)
    settings = sizing.settings(tomllib.loads(REQUEST))
    limits = sizing.limits(ROOT / "signoff/ota.limits.toml")
    load = COMMITTED.load
    bench = differences.Load(load.applied_pf * 1e-12, load.cs_pf * 1e-12, load.ci_pf * 1e-12,
                             load.cp_rest_pf * 1e-12, load.slew_load_pf * 1e-12)
    wiring = sizing.wiring(settings.wiring, ROOT)
    carried = {corner.name: {"gain_db": -0.5, "ugf_ratio": 1.1, "pm_deg": -4.0} for corner in corners.all()}
    plain = sizing.Sizer(request, settings, limits, corners, bench, wiring=wiring)
    shifted = sizing.Sizer(request, settings, limits, corners, bench, wiring=wiring, differences=carried)
    corner = next(corner for corner in corners.all() if corner.name == "ff_hot_1.14v")
    model = plain.dynamics(COMMITTED, corner)
    found = shifted.dynamics(COMMITTED, corner)
    assert found["gain_db"] == pytest.approx(model["gain_db"] - 0.5, abs=1e-12)
    assert found["ugf_mhz"] == pytest.approx(model["ugf_mhz"] * 1.1, rel=1e-12)
    assert found["pm_deg"] == pytest.approx(model["pm_deg"] - 4.0, abs=1e-12)
    assert (found["gain_db_model"], found["ugf_mhz_model"], found["pm_deg_model"]) == \
        (model["gain_db"], model["ugf_mhz"], model["pm_deg"])
