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


def test_interdigitated_pair_with_tied_dummies():
    drawn = mos.interdigitated(("a", 4, "da", "ga"), ("b", 4, "db", "gb"), "s", 350)
    assert [finger.device for finger in drawn if not finger.dummy] == list("aabbbbaa")
    ends = [drawn[0], drawn[-1]]
    assert all(finger.dummy and finger.gate == finger.left == finger.right for finger in ends)
    row = mos.row("pair", "pfet", [drawn], 1000, "s")
    assert row.fingers == {"a": 4, "b": 4} and row.dummies == 2


def test_odd_counts_keep_every_finger():
    drawn = mos.interdigitated(("a", 5, "da", "ga"), ("b", 3, "db", "gb"), "s", 500)
    counted = [finger.device for finger in drawn if not finger.dummy]
    assert counted.count("a") == 5 and counted.count("b") == 3
    mos.row("pair", "nfet", [drawn], 1000, "VSS")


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
