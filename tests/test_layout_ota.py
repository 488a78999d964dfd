import dataclasses
from pathlib import Path

import gdstk
import pytest

from rowgm import circuit, point as points
from rowgm.layout import mos, ota
from rowgm.layout.rules import GRID, LABELS, PINS
from rowgm.layout.shapes import LayoutError, Shapes

POINT = Path(__file__).resolve().parents[1] / "designs" / "ota" / "point.toml"


@pytest.fixture(scope="module")
def design():
    return points.read(POINT)


@pytest.fixture(scope="module")
def drawn(design):
    return ota.draw(design)


def test_every_box_on_the_grid(drawn):
    assert all(value % GRID == 0 for items in drawn.boxes.values() for box in items for value in box)


def test_every_layer_of_the_devices_present(drawn):
    needed = {"nwell", "diff", "tap", "poly", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3",
              "via3", "met4", "capm", "nsdm", "psdm", "npc", "lvtn"}
    assert needed <= set(drawn.boxes)


def test_every_finger_placed_once(design):
    planned = ota.plan(design)
    counted = {}
    for row in planned.rows:
        for island in row.islands:
            for finger in island:
                if not finger.dummy:
                    counted[finger.device] = counted.get(finger.device, 0) + 1
    assert counted == {name: transistor.fingers for name, transistor in design.transistors.items()}


def test_pair_in_its_own_well(design):
    planned = ota.plan(design)
    pair_rows = planned.wells["pair"]
    assert pair_rows and all(name.startswith("m1m2") for name in pair_rows)
    kinds = {row.name: (row.kind, row.bulk) for row in planned.rows}
    assert all(kinds[name] == ("pfet", "tail") for name in pair_rows)
    assert all(kinds[name][1] == "VDD" for name in planned.wells["vdd"])


def test_every_pin_labelled_on_metal_in_the_top_cell(design, tmp_path):
    path = tmp_path / "ota.gds"
    path.write_bytes(ota.gds_bytes(design))
    library = gdstk.read_gds(str(path))
    top = library.top_level()
    assert [cell.name for cell in top] == ["ota"]
    labels = {(label.text, label.layer, label.texttype) for label in top[0].labels}
    pins = {(polygon.layer, polygon.datatype) for polygon in top[0].polygons}
    for port in circuit.PORTS:
        assert (port, *LABELS["met2"]) in labels
    assert PINS["met2"] in pins


def test_a_device_left_out_of_the_rows_is_refused(design, monkeypatch):
    single = ota.Plan.single
    monkeypatch.setattr(ota.Plan, "single",
                        lambda plan, name, well=None, **kw: None if name == "m7" else single(plan, name, well, **kw))
    with pytest.raises(LayoutError, match="m7"):
        ota.plan(design)


def test_a_port_under_a_via_pad_is_refused():
    channel = ota.Channel(["VDD"], 0)
    with pytest.raises(LayoutError, match="via pad"):
        channel.connect(Shapes(), "VDD", 0, 0, 255)
    with pytest.raises(LayoutError, match="no track"):
        channel.connect(Shapes(), "nonet", 0, 0, 260)


def test_channel_holds_every_net_once():
    assert sorted(net for net in ota.CHANNEL if net is not None) == sorted(circuit.nets())


def test_folding_nodes_apart_in_the_channel():
    assert abs(ota.CHANNEL.index("fa") - ota.CHANNEL.index("fb")) > 1
    assert abs(ota.CHANNEL.index("oa") - ota.CHANNEL.index("ob")) > 1
    for node in ("fa", "fb"):
        beside = ota.CHANNEL[max(0, ota.CHANNEL.index(node) - 2):ota.CHANNEL.index(node) + 3]
        assert not {"INP", "INN", "PD", "pdb"} & set(beside)


def test_library_stamp_is_fixed(design):
    stream = ota.gds_bytes(design)
    # the library's first date, right after the HEADER record and the BGNLIB record's own header
    assert int.from_bytes(stream[10:12], "big") == 70


def test_a_well_split_by_another_row_is_refused(design, monkeypatch):
    add = ota.Plan.add

    def moved(plan, name, kind, bulk, islands, well, width, sides=None, **placing):
        # the m7 row drawn inside the mirror well's run of rows
        if name == "m8_0":
            add(plan, "m7_early", "nfet", "VSS", [plan.fingers("m7")], None, plan.point.transistors["m7"].width)
        add(plan, name, kind, bulk, islands, well, width, sides, **placing)

    monkeypatch.setattr(ota.Plan, "add", moved)
    with pytest.raises(LayoutError, match="well mirror are not consecutive"):
        ota.plan(design)


def test_a_pfet_row_without_a_well_is_refused(design, monkeypatch):
    single = ota.Plan.single
    monkeypatch.setattr(ota.Plan, "single",
                        lambda plan, name, well=None, **kw: single(plan, name, None if name == "m8" else well, **kw))
    with pytest.raises(LayoutError, match="m8_0.* belong to no well"):
        ota.plan(design)


def test_no_input_rail_beside_a_folding_node(design):
    """In the pair's rows the drains are railed on one side of the diffusion and the gates on the other."""
    rows = [row for row in ota.plan(design).rows if row.name.startswith("m1m2")]
    assert rows
    for row in rows:
        assert {row.sides[net] for net in ("fa", "fb")} == {"top"}
        assert {row.sides[net] for net in ("INP", "INN")} == {"bottom"}
    for row in ota.plan(design).rows:
        sides = row.sides or {}
        for node in ("fa", "fb"):
            if node in sides:
                assert all(sides.get(net) != sides[node] for net in ("INP", "INN")), row.name


def drawn_rows(design, prefix):
    return [mos.row(row.name, row.kind, row.islands, ota.nm(row.width), row.bulk, row.sides, ota.SPACED, row.order,
                    row.flip, row.contacts) for row in ota.plan(design).rows if row.name.startswith(prefix)]


def test_folding_nodes_spaced_in_their_rows(design):
    """Each row of the pair and the sinks rails one folding node, a free slot off the diffusion and apart from
    every other rail."""
    for row in drawn_rows(design, ("m1m2", "m3am3b")):
        nodes = [net for net in ("fa", "fb") if net in row.rails]
        assert len(nodes) == 1, row.name
        low, high, _ = row.rails[nodes[0]]
        for other, (other_low, other_high, _) in row.rails.items():
            if other != nodes[0]:
                assert other_low - high >= mos.RAIL_PITCH or low - other_high >= mos.RAIL_PITCH, (row.name, other)


def test_rows_of_a_pair_share_their_drain_rails(design):
    _, _, railed = ota.drawing(design)
    rows = {prefix: sum(row.name.startswith(prefix) for row in ota.plan(design).rows)
            for prefix in ("m1m2", "m3am3b", "m5am5b")}
    # a stacked block's quad of eight rows holds two pairs of rows of each device, each pair with one drain rail;
    # every pair of the mirror's rows holds both devices
    for prefix, nodes, pairs in (("m1m2", ("fa", "fb"), rows["m1m2"] // 4), ("m3am3b", ("fa", "fb"), rows["m3am3b"] // 4),
                                 ("m5am5b", ("pa", "pb"), rows["m5am5b"] // 2)):
        for node in nodes:
            levels = {(y0, y1) for row, net, y0, y1 in railed if row.startswith(prefix) and net == node}
            assert len(levels) == pairs, (prefix, node)


def test_rails_that_do_not_meet_are_refused(design, monkeypatch):
    add = ota.Plan.add

    def shifted(plan, name, kind, bulk, islands, well, width, sides=None, **placing):
        if name == "m5am5b_1":
            placing["order"] = {"top": ["pb", None, "pa"]}
        add(plan, name, kind, bulk, islands, well, width, sides, **placing)

    monkeypatch.setattr(ota.Plan, "add", shifted)
    with pytest.raises(LayoutError, match="m5am5b_1 and m5am5b_0 don't meet"):
        ota.draw(design)


def test_pair_and_sinks_stack_one_device_a_pair_of_rows(design):
    for prefix, first, second in (("m1m2", "m1", "m2"), ("m3am3b", "m3a", "m3b")):
        rows = [row for row in ota.plan(design).rows if row.name.startswith(prefix)]
        assert len(rows) % 8 == 0
        devices = []
        for row in rows:
            fingers = {finger.device for island in row.islands for finger in island if not finger.dummy}
            assert len(fingers) == 1, row.name
            devices.append(fingers.pop())
            assert sum(not finger.dummy for island in row.islands for finger in island) % 2 == 0, row.name
        assert devices[:8] == [first, first, second, second, second, second, first, first]
        assert [row.shares for row in rows] == [False, True] * (len(rows) // 2)


def test_mirror_block_holds_whole_groups_of_four(design):
    rows = [row for row in ota.plan(design).rows if row.name.startswith("m5am5b")]
    assert len(rows) % 2 == 0
    for row in rows:
        devices = [finger.device for island in row.islands for finger in island if not finger.dummy]
        assert len(devices) % 8 == 0 and devices.count("m5a") == devices.count("m5b"), row.name
        # every group of four units reads ABBA or BAAB
        units = devices[::2]
        for index in range(0, len(units), 4):
            group = units[index:index + 4]
            assert group[0] == group[3] != group[1] == group[2]


def test_matched_devices_share_the_centroid(design):
    placed = ota.placed(design)
    for first, second in circuit.MATCHED:
        centres = {name: [(finger.x, finger.y) for finger in placed if finger.device == name] for name in (first, second)}
        assert len(centres[first]) == design.transistors[first].fingers
        for axis in (0, 1):
            assert sum(point[axis] for point in centres[first]) * len(centres[second]) == \
                sum(point[axis] for point in centres[second]) * len(centres[first])


def replaced(design, names, **fields):
    return dataclasses.replace(design, transistors={
        name: dataclasses.replace(transistor, **fields) if name in names else transistor
        for name, transistor in design.transistors.items()})


@pytest.mark.parametrize("first, second, count", [("m1", "m2", 135), ("m5a", "m5b", 22)])
def test_counts_off_the_groups_are_drawn_off_the_centroid(design, first, second, count):
    """An odd count in the stacked pair, or fingers beyond whole ABBA groups in the mirror, are drawn, and the
    devices no longer share the centroid, which the arrangement check then reports."""
    placed = ota.placed(replaced(design, (first, second), fingers=count))
    centres = {name: [(finger.x, finger.y) for finger in placed if finger.device == name] for name in (first, second)}
    assert len(centres[first]) == len(centres[second]) == count
    assert any(sum(point[axis] for point in centres[first]) != sum(point[axis] for point in centres[second])
               for axis in (0, 1))


@pytest.mark.parametrize("names", [("m3a", "m3b"), ("m5a", "m5b")])
@pytest.mark.parametrize("count", range(8, 200))
def test_every_matched_count_is_drawn(design, names, count):
    """The stacked sinks at every count, and the mirror's ABBA block, whose fingers beyond whole groups go in
    islands at the end of the shortest row, moved along until their drains clear the facing row's."""
    rows = ota.plan(replaced(design, names, fingers=count)).rows
    counted = [finger.device for row in rows if hasattr(row, "islands") for island in row.islands
               for finger in island if not finger.dummy]
    assert counted.count(names[0]) == counted.count(names[1]) == count


def test_unequal_matched_counts_are_refused(design):
    count = design.transistors["m3b"].fingers
    unequal = dataclasses.replace(design, transistors={
        name: dataclasses.replace(transistor, fingers=count + 4) if name == "m3a" else transistor
        for name, transistor in design.transistors.items()})
    with pytest.raises(LayoutError, match=f"m3a and m3b.*{count + 4} and {count}"):
        ota.plan(unequal)


def test_a_device_longer_than_a_row_is_cut_into_islands(design):
    long = dataclasses.replace(design, transistors={
        name: dataclasses.replace(transistor, fingers=80) if name == "mcnd" else transistor
        for name, transistor in design.transistors.items()})
    rows = [row for row in ota.plan(long).rows if row.name.startswith("nbias")]
    pieces = [island for row in rows for island in row.islands if island[0].device == "mcnd"]
    assert len(pieces) > 1 and sum(len(piece) for piece in pieces) == 80
    assert all(ota._island_length(piece) <= ota.ROW_TARGET for piece in pieces)


def test_packed_rows_split_by_width(design):
    own = design.transistors["mbpd"].width
    other = 1.0 if own != 1.0 else 2.0
    family = ("mbpd", "mcn", "mtail", "m8")
    rest = ("minvp", "msw", "moffbp", "mcpd", "moffcp")
    moved = dataclasses.replace(design, transistors={
        name: dataclasses.replace(transistor, width=other) if name in rest else transistor
        for name, transistor in design.transistors.items()})
    rows = [row for row in ota.plan(moved).rows if row.name.startswith("pbias")]
    widths = {row.name: row.width for row in rows}
    placed = {row.width: {finger.device for island in row.islands for finger in island} for row in rows}
    assert sorted(set(widths.values())) == sorted({own, other})
    assert placed[own] == {"mbpd", "mcn"} and all(design.transistors[name].width == own for name in family)
    assert len(set(widths)) == len(rows)


def test_pair_dummies_tie_to_the_common_source(design):
    """Magic gives a dummy whose source and drain are one node that node's whole diffusion a second time, so no
    dummy of the pair may sit on a folding node."""
    widened = dataclasses.replace(design, transistors={
        name: dataclasses.replace(transistor, width=2.0, fingers=136) if name in ("m1", "m2") else transistor
        for name, transistor in design.transistors.items()})
    rows = [row for row in ota.plan(widened).rows if row.name.startswith("m1m2")]
    assert len(rows) > 1
    dummies = {finger.gate for row in rows for island in row.islands for finger in island if finger.dummy}
    assert dummies == {"tail"}


@pytest.mark.parametrize("count, quads, parts", [
    (44, 2, [24, 20]), (132, 2, [68, 64]), (46, 2, [26, 20]), (8, 1, [8]), (12, 3, [4, 4, 4]), (20, 3, [8, 8, 4]),
])
def test_quads_take_whole_fours(count, quads, parts):
    assert ota._quads(count, quads) == parts


def test_sink_dummies_tie_to_the_common_source(design):
    """Sinks long enough for two quads: an even split in fours keeps every row even, so no dummy sits on a
    folding node, where its gate would load the node."""
    long = replaced(design, ("m3a", "m3b"), fingers=44, length=4.0, width=2.0)
    rows = [row for row in ota.plan(long).rows if row.name.startswith("m3am3b")]
    assert len(rows) == 16
    dummies = {finger.gate for row in rows for island in row.islands for finger in island if finger.dummy}
    assert dummies == {"VSS"}
