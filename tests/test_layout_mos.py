import pytest

from rowgm.layout import mos
from rowgm.layout.rules import GRID
from rowgm.layout.shapes import LayoutError, Shapes


def layers(row):
    return set(row.shapes.boxes)


def on_grid(shapes):
    return all(value % GRID == 0 for items in shapes.boxes.values() for box in items for value in box)


def test_nfet_row_has_every_layer_on_the_grid():
    row = mos.row("n", "nfet", [mos.fingers("m", 4, "d", "g", "VSS", 500)], 1000, "VSS")
    assert on_grid(row.shapes)
    assert {"diff", "poly", "licon", "li", "mcon", "met1", "nsdm", "psdm", "lvtn", "tap", "npc"} <= layers(row)
    assert "nwell" not in layers(row)
    assert row.fingers == {"m": 4}


def test_pfet_row_sits_in_a_well_of_its_bulk():
    row = mos.row("p", "pfet", [mos.fingers("m", 3, "d", "g", "s", 350)], 1000, "s")
    assert {"diff", "poly", "licon", "li", "mcon", "met1", "psdm", "nsdm", "lvtn", "tap", "npc", "nwell"} <= layers(row)
    assert row.well[0] == "s"
    well = row.well[1]
    for box in row.shapes.boxes["diff"] + row.shapes.boxes["tap"]:
        assert well[0] < box[0] and box[2] < well[2] and well[1] < box[1] and box[3] < well[3]


def test_one_gate_a_finger_at_the_asked_length():
    row = mos.row("n", "nfet", [mos.fingers("m", 5, "d", "g", "VSS", 500)], 1000, "VSS")
    gates = [box for box in row.shapes.boxes["poly"] if box[2] - box[0] == 500]
    assert len(gates) == 5
    diffusion = row.shapes.boxes["diff"][0]
    assert diffusion[3] - diffusion[1] == 1000


def test_rails_one_a_net():
    row = mos.row("n", "nfet", [mos.fingers("m", 2, "d", "g", "s", 500)], 1000, "VSS")
    assert set(row.rails) == {"d", "g", "s", "VSS"}
    spans = sorted(row.rails.values())
    for below, above in zip(spans, spans[1:]):
        assert above[0] - below[1] >= 140


def test_pfet_length_just_under_the_least():
    with pytest.raises(LayoutError, match="345 nm"):
        mos.row("p", "pfet", [mos.fingers("m", 1, "d", "g", "s", 345)], 1000, "s")
    mos.row("p", "pfet", [mos.fingers("m", 1, "d", "g", "s", 350)], 1000, "s")


def test_nfet_length_just_under_the_least():
    with pytest.raises(LayoutError, match="145 nm"):
        mos.row("n", "nfet", [mos.fingers("m", 1, "d", "g", "s", 145)], 1000, "VSS")


def test_width_just_under_the_least():
    with pytest.raises(LayoutError, match="415 nm"):
        mos.row("n", "nfet", [mos.fingers("m", 1, "d", "g", "s", 500)], 415, "VSS")
    mos.row("n", "nfet", [mos.fingers("m", 1, "d", "g", "s", 500)], 420, "VSS")


def test_off_grid_length_refused():
    with pytest.raises(LayoutError, match="off the grid"):
        mos.row("n", "nfet", [mos.fingers("m", 1, "d", "g", "s", 502)], 1000, "VSS")


def test_unknown_kind_refused():
    with pytest.raises(LayoutError, match="nokit"):
        mos.row("n", "nokit", [mos.fingers("m", 1, "d", "g", "s", 500)], 1000, "VSS")


def test_empty_row_refused():
    with pytest.raises(LayoutError, match="at least one finger"):
        mos.row("n", "nfet", [[]], 1000, "VSS")


def test_dummy_on_two_nets_refused():
    with pytest.raises(LayoutError, match="one net"):
        mos.Finger("dummy", "g", "s", "d", 500, dummy=True)


def test_shared_column_with_two_nets_refused():
    island = [mos.Finger("a", "g", "s", "d", 500), mos.Finger("b", "g", "x", "s", 500)]
    with pytest.raises(LayoutError, match="share a column"):
        mos.row("n", "nfet", [island], 1000, "VSS")


def test_bulk_rail_on_top_refused():
    with pytest.raises(LayoutError, match="bulk net"):
        mos.row("n", "nfet", [mos.fingers("m", 1, "d", "g", "s", 500)], 1000, "VSS", sides={"VSS": "top"})


def test_shapes_refuse_off_grid_and_empty_boxes():
    shapes = Shapes()
    with pytest.raises(LayoutError, match="off the 5 nm grid"):
        shapes.add("met1", 0, 0, 142, 260)
    with pytest.raises(LayoutError, match="no area"):
        shapes.add("met1", 0, 0, 0, 260)
    with pytest.raises(LayoutError, match="not a layer"):
        shapes.add("nolayer", 0, 0, 140, 260)


def test_a_spaced_net_leaves_a_free_slot_outside_its_rail():
    drawn = mos.fingers("m", 2, "d", "g", "s", 500)
    plain = mos.row("n", "nfet", [drawn], 1000, "VSS", {"d": "top", "g": "top"})
    spaced = mos.row("n", "nfet", [drawn], 1000, "VSS", {"d": "top", "g": "top"}, spaced=("d",))
    assert plain.rails["d"] == spaced.rails["d"]
    assert spaced.rails["g"][0] - plain.rails["g"][0] == mos.RAIL_PITCH
    assert plain.rails["g"][0] - plain.rails["d"][1] == mos.RULE["m1.2"]


def pair_fingers():
    unit = [mos.Finger("a", "ga", "s", "da", 350), mos.Finger("a", "ga", "da", "s", 350),
            mos.Finger("b", "gb", "s", "db", 350), mos.Finger("b", "gb", "db", "s", 350)]
    return [mos.dummy("s", 350)] + unit + [mos.dummy("s", 350)]


def test_a_flipped_row_is_the_mirror_of_the_plain_one():
    sides = {"da": "top", "db": "top", "ga": "bottom", "gb": "bottom"}
    plain = mos.row("p", "pfet", [pair_fingers()], 2000, "s", sides)
    flipped = mos.row("p", "pfet", [pair_fingers()], 2000, "s", sides, flip=True)
    for layer, boxes in plain.shapes.boxes.items():
        assert sorted(flipped.shapes.boxes[layer]) == sorted((x0, 2000 - y1, x1, 2000 - y0) for x0, y0, x1, y1 in boxes)
    assert all(flipped.rails[net][1] < 0 for net in ("da", "db")) and flipped.rails["s"][0] > 2000
    assert flipped.well[1][1] == 2000 - plain.well[1][3]
    assert [(x, y) for x, y, _ in flipped.centres] == [(x, y) for x, y, _ in plain.centres]


def test_asked_rail_order_with_free_slots():
    sides = {"da": "top", "db": "top", "ga": "bottom", "gb": "bottom"}
    row = mos.row("p", "pfet", [pair_fingers()], 2000, "s", sides, order={"top": ["db", None, None, "da"]})
    assert row.rails["da"][0] - row.rails["db"][0] == 3 * mos.RAIL_PITCH


def test_an_asked_rail_on_the_wrong_side_is_refused():
    sides = {"da": "top", "db": "top", "ga": "bottom", "gb": "bottom"}
    with pytest.raises(LayoutError, match="ga"):
        mos.row("p", "pfet", [pair_fingers()], 2000, "s", sides, order={"top": ["ga"]})


def test_one_contact_a_column_nearest_its_rail():
    sides = {"d": "top", "g": "bottom"}
    fingers = [mos.fingers("m", 2, "d", "g", "VSS", 500)]
    half = mos.row("n", "nfet", fingers, 2000, "VSS", sides)
    one = mos.row("n", "nfet", fingers, 2000, "VSS", sides, contacts="one")
    columns = 3
    assert len(one.shapes.boxes["licon"]) == len(half.shapes.boxes["licon"]) - columns * 2
    drain = [box for box in one.shapes.boxes["licon"] if box[1] > 1000]
    source = [box for box in one.shapes.boxes["licon"] if 0 < box[3] <= 1000]
    assert len(drain) == 1 and len(source) == 2
    with pytest.raises(LayoutError, match="contacts"):
        mos.row("n", "nfet", fingers, 2000, "VSS", sides, contacts="all")


def test_a_column_railed_away_from_its_gates_is_narrowed():
    sides = {"da": "top", "db": "top", "ga": "bottom", "gb": "bottom", "s": "bottom"}
    columns, gates, _ = mos._place([pair_fingers()], sides)
    plain, _, _ = mos._place([pair_fingers()])
    narrow = mos._column_width()
    drains = [index for index, (_, net) in enumerate(columns) if net in ("da", "db")]
    for index in drains:
        gap = gates[index][0] - (gates[index - 1][0] + gates[index - 1][1].length)
        assert gap == narrow
    assert columns[-1][0] < plain[-1][0]
    assert narrow < mos._column_width(350)


def test_a_rail_ends_at_its_nets_last_stripe():
    island = mos.fingers("near", 1, "d", "g", "VSS", 500)
    far = mos.fingers("far", 4, "e", "h", "VSS", 500)
    row = mos.row("n", "nfet", [island, far], 1000, "VSS")
    assert row.rails["d"][2] < row.rails["e"][2]
    assert row.rails["VSS"][2] == row.span[1]
    ends = [box[2] for box in row.shapes.boxes["met1"]]
    assert row.rails["d"][2] in ends
