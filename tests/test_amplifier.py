import pytest

from rowgm import amplifier, lookup, request as requests, tables
from rowgm.amplifier import ModelError

NODES = [0.0, 0.1, 0.25, 0.6, 1.0]


@pytest.fixture(scope="module")
def devices(tables_folder):
    return amplifier.Devices(*(lookup.Device(tables_folder / "tt" / f"{kind}.npz", kit="sky130A", device=kind,
                                             corner="tt") for kind in ("nfet", "pfet")))


def at_width(tables_folder, corner, width):
    """A corner's devices at a finger width, with the request's other widths beside them."""
    root = tables_folder.parent.parent
    request = requests.read(root / "designs/ota.toml", root=root)

    def opened(each):
        return [lookup.Device(tables.path_of(tables_folder.parent, corner, kind, each, request.finger_width),
                              kit="sky130A", device=kind, corner=corner, finger_width=each) for kind in ("nfet", "pfet")]

    others = {each: amplifier.Devices(*opened(each)) for each in request.finger_widths if each != width}
    return amplifier.Devices(*opened(width), others)


# hermite

def test_hermite_reproduces_its_nodes():
    values = [1.0, -2.0, 0.5, 3.0, 2.5]
    slopes = [4.0, -1.0, 0.0, 2.0, -3.0]
    assert [amplifier.hermite(NODES, values, slopes, at) for at in NODES] == values


def test_hermite_reproduces_a_straight_line():
    values = [0.3 - 2 * x for x in NODES]
    slopes = [-2.0] * len(NODES)
    for at in (0.0, 0.03, 0.1, 0.17, 0.4, 0.6, 0.99, 1.0):
        assert amplifier.hermite(NODES, values, slopes, at) == pytest.approx(0.3 - 2 * at, abs=1e-12), at


# the gate for a current

POINTS = [("nfet", 0.5, 0.4, 0.6, 0.0), ("nfet", 0.15, 0.6, 0.2, 0.0), ("nfet", 1.0, 0.8, 0.6, 0.2),
          ("pfet", 0.5, 0.4, 0.6, 0.0), ("pfet", 0.35, 0.6, 0.3, 0.0), ("pfet", 1.0, 0.8, 0.6, 0.2)]


@pytest.mark.parametrize("kind, length, vgs, vds, vsb", POINTS)
def test_gate_for_inverts_current(devices, kind, length, vgs, vds, vsb):
    assert vgs in devices.gates(kind)
    current = devices.current(kind, length, vgs, vds, vsb)
    assert current > 0
    assert devices.gate_for(kind, current, length, vds, vsb) == pytest.approx(vgs, abs=1e-6)


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_gate_for_a_current_above_the_grid_fails(devices, kind):
    top = devices.current(kind, 0.5, float(devices.gates(kind)[-1]), 0.6)
    with pytest.raises(ModelError, match=f"{kind} at L 0.5 um: .* outside the table's VGS range"):
        devices.gate_for(kind, 1.5 * top, 0.5, 0.6)


@pytest.mark.parametrize("current", [0.0, -1e-6])
def test_gate_for_no_current_fails(devices, current):
    with pytest.raises(ModelError, match=f"pfet at L 0.5 um: a current of {current!r} A"):
        devices.gate_for("pfet", current, 0.5, 0.6)


# the unity-gain crossing

@pytest.mark.parametrize("unity, start", [(1e6, 1e6), (23e6, 5e6), (4.7e3, 1e6)])
def test_crossing_of_a_single_pole(unity, start):
    assert amplifier.crossing(lambda frequency: unity / frequency, start) == pytest.approx(unity, rel=1e-6)


@pytest.mark.parametrize("magnitude", [lambda frequency: 1e4, lambda frequency: 1e-2,
                                       lambda frequency: 3e10 / frequency, lambda frequency: 0.5e3 / frequency])
def test_no_crossing_in_range(magnitude):
    # start 1e6 searches 1 kHz to 1 GHz
    assert amplifier.crossing(magnitude, 1e6) is None


# the mirror's input side at hot ff, where m6a runs in triode

def test_the_mirror_settles_at_hot_ff(tables_folder):
    """The committed sized point at ff, 85 C and 1.26 V: m5a and m6a carry the folded current, pa sits between
    vcp and VDD, and m5a keeps its VDS. A plain update of oa and pa swung between the rails here and left m5a with
    0.15 uA and m6a with 130 uA."""
    from pathlib import Path
    from rowgm import circuit, point as points
    root = Path(__file__).resolve().parents[1]
    design = points.read(root / "designs/ota/sized/point.toml")
    hot = at_width(tables_folder, "ff_hot", design.finger_width)
    bias = amplifier.Bias(hot, design, 1.26, design.vicm, 0.63, design.ibias_ua * 1e-6)
    small = amplifier.SmallSignal(bias, circuit.DEVICES)
    folded = bias.currents["folded"]
    for name in ("m5a", "m6a"):
        assert small[name]["ID"] == pytest.approx(folded, rel=0.02), name
    nodes = bias.nodes
    assert nodes["vcp"] < nodes["pa"] < 1.26
    assert small.margins["m5a"] > 0


# the systematic offset's bisections stop where no root lies between their ends

def _stand_in_bias(currents):
    """A bias whose copies carry fixed currents by device in A, or currents of their VDS where a function is
    given."""
    bias = amplifier.Bias.__new__(amplifier.Bias)
    bias.vdd, bias.vicm = 1.2, 0.35
    bias.nodes = {"ob": 0.6, "oa": 0.62, "vcp": 0.47, "vcn": 0.72, "vbn": 0.5, "tail": 0.71, "fa": 0.16}
    bias.currents = {"tail": 26e-6}
    bias.copy = lambda name, kind, vgs, vds, vsb=0.0: (currents[name](vds) if callable(currents[name])
                                                       else currents[name])
    return bias


def _rising(vds):
    return 100e-6 * vds


@pytest.mark.parametrize("currents, words", [
    # m6b never carries m5b's current, and then always more than it
    ({"m5b": 15e-6, "m6b": 14e-6, "m1": 13e-6, "m2": 13e-6, "m3b": 28e-6, "m4b": 15e-6}, "no pb between ob"),
    ({"m5b": 15e-6, "m6b": 16e-6, "m1": 13e-6, "m2": 13e-6, "m3b": 28e-6, "m4b": 15e-6}, "no pb between ob"),
    # m6b's current rises with its VDS, so pb is found; the sink leaves 15 uA and m4b takes 14 uA at any fb
    ({"m5b": 15e-6, "m6b": _rising, "m1": 13e-6, "m2": 13e-6, "m3b": 28e-6, "m4b": 14e-6}, "no fb between VSS"),
    # the pair's side under oa carries nothing, so the other side's share cannot be scaled from it
    ({"m5b": 15e-6, "m6b": _rising, "m1": 13e-6, "m2": 0.0, "m3b": 28e-6, "m4b": 15e-6}, "m2 carries 0.0 A"),
])
def test_a_systematic_offset_without_a_root_stops(currents, words):
    with pytest.raises(ModelError, match=words):
        _stand_in_bias(currents).systematic(200e-6)


def test_a_systematic_offset_by_hand():
    # m6b at 100 uA/V of VDS meets m5b's 15.2 uA at pb = ob + 0.152 V; the sink leaves 28 - 13 = 15 uA for m4b,
    # whose current falls as fb rises, so the nfet side settles where m4b carries 15 uA; the pfet side sources
    # 0.2 uA more, which lifts ob and lowers OUT until the pair takes it back at 200 uA/V: -1 mV
    def cascode(vds):
        return 30e-6 - 25e-6 * (0.6 - vds) / 0.6

    currents = {"m5b": 15.2e-6, "m6b": _rising, "m1": 13e-6, "m2": 13e-6, "m3b": 28e-6, "m4b": cascode}
    assert _stand_in_bias(currents).systematic(200e-6) == pytest.approx(-1e-3, rel=1e-6)


# each net's wiring, a capacitance for every finger terminal on it

def test_the_wiring_of_each_net(tables_folder):
    from pathlib import Path
    from rowgm import circuit, point as points
    from rowgm.wiring import WiringError
    design = points.read(Path(__file__).resolve().parents[1] / "designs/ota/sized/point.toml")
    devices = at_width(tables_folder, "tt", design.finger_width)
    bias = amplifier.Bias(devices, design, 1.2, design.vicm, 0.6, design.ibias_ua * 1e-6)
    bare = amplifier.SmallSignal(bias, circuit.DEVICES)
    wired = amplifier.SmallSignal(bias, circuit.DEVICES, {"fb": 0.5e-15, "ob": 2e-15})
    # fb: m1's drain, m3b's drain, m4b's source and mofffb's drain; ob: m4b, m6b and moffob's drains, m7's gate
    fb = sum(design.transistors[name].fingers for name in ("m1", "m3b", "m4b", "mofffb"))
    ob = sum(design.transistors[name].fingers for name in ("m4b", "m6b", "moffob", "m7"))
    assert wired.node("fb", circuit.DEVICES) - bare.node("fb", circuit.DEVICES) == pytest.approx(fb * 0.5e-15)
    assert wired.node("ob", circuit.DEVICES) - bare.node("ob", circuit.DEVICES) == pytest.approx(ob * 2e-15)
    with pytest.raises(WiringError, match="oa: no wiring"):
        wired.node("oa", circuit.DEVICES)


def test_couplings_on_the_folding_node(tables_folder):
    from pathlib import Path
    from rowgm import circuit, point as points
    design = points.read(Path(__file__).resolve().parents[1] / "designs/ota/sized/point.toml")
    devices = at_width(tables_folder, "tt", design.finger_width)
    bias = amplifier.Bias(devices, design, 1.2, design.vicm, 0.6, design.ibias_ua * 1e-6)
    bare = amplifier.SmallSignal(bias, circuit.DEVICES)
    coupled = amplifier.SmallSignal(bias, circuit.DEVICES, None, {("INP", "fb"): 1e-16, ("fa", "fb"): 2e-16})
    pair = design.transistors["m1"].fingers
    # the input's coupling once and the other folding node's twice, for every finger of one input device
    assert coupled.node("fb", circuit.DEVICES) - bare.node("fb", circuit.DEVICES) == pytest.approx(5e-16 * pair)
    assert coupled.node("ob", circuit.DEVICES) == bare.node("ob", circuit.DEVICES)


# a device at another finger width takes that width's tables

def test_each_width_has_its_own_tables(tables_folder):
    def opened(width, suffix):
        return [lookup.Device(tables_folder / "tt" / f"{kind}{suffix}.npz", kit="sky130A", device=kind,
                              corner="tt", finger_width=width) for kind in ("nfet", "pfet")]

    wide = amplifier.Devices(*opened(4.0, "_w4"))
    own = amplifier.Devices(*opened(1.0, ""), {4.0: wide})
    assert own.of(1.0) is own and own.of(4.0) is wide
    assert wide.current("pfet", 0.75, 0.6, 0.6) > 1.5 * own.current("pfet", 0.75, 0.6, 0.6)
    with pytest.raises(ModelError, match="no tables at 2 um fingers"):
        own.of(2.0)
    with pytest.raises(ModelError, match="no tables at 1 um fingers"):
        wide.of(1.0)
