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
    monkeypatch.setattr(ota.Plan, "single", lambda plan, name, well=None: None if name == "m7" else single(plan, name, well))
    with pytest.raises(LayoutError, match="m7"):
        ota.plan(design)


def test_a_port_under_a_via_pad_is_refused():
    channel = ota.Channel(["VDD"], 0)
    with pytest.raises(LayoutError, match="via pad"):
        channel.connect(Shapes(), "VDD", 0, 0, 255)
    with pytest.raises(LayoutError, match="no track"):
        channel.connect(Shapes(), "nonet", 0, 0, 260)


def test_channel_holds_every_net_once():
    assert sorted(ota.CHANNEL) == sorted(circuit.nets())


def test_folding_nodes_apart_in_the_channel():
    assert abs(ota.CHANNEL.index("fa") - ota.CHANNEL.index("fb")) > 1
    assert abs(ota.CHANNEL.index("oa") - ota.CHANNEL.index("ob")) > 1


def test_library_stamp_is_fixed(design):
    stream = ota.gds_bytes(design)
    # the library's first date, right after the HEADER record and the BGNLIB record's own header
    assert int.from_bytes(stream[10:12], "big") == 70


def test_a_well_split_by_another_row_is_refused(design, monkeypatch):
    add = ota.Plan.add

    def moved(plan, name, kind, bulk, islands, well, width, sides=None):
        # the m7 row drawn inside the VDD well's run of rows
        if name == "m8_0":
            add(plan, "m7_early", "nfet", "VSS", [plan.fingers("m7")], None, plan.point.transistors["m7"].width)
        add(plan, name, kind, bulk, islands, well, width, sides)

    monkeypatch.setattr(ota.Plan, "add", moved)
    with pytest.raises(LayoutError, match="well vdd are not consecutive"):
        ota.plan(design)


def test_a_pfet_row_without_a_well_is_refused(design, monkeypatch):
    single = ota.Plan.single
    monkeypatch.setattr(ota.Plan, "single",
                        lambda plan, name, well=None: single(plan, name, None if name == "m8" else well))
    with pytest.raises(LayoutError, match="m8_0.* belong to no well"):
        ota.plan(design)


def test_pair_gates_beside_the_other_drain(design):
    """Each input's rail sits on the side of the other device's drain, so that the wiring couples INP to fa and
    INN to fb, which adds to the pair's own signal, and not INP to fb, which opposes it."""
    planned = ota.plan(design)
    pair = [row.sides for row in planned.rows if row.name.startswith("m1m2")]
    assert pair and all(sides == {"fb": "top", "fa": "bottom", "INP": "bottom", "INN": "top"} for sides in pair)
    mirror = [row.sides for row in planned.rows if row.name.startswith("m5am5b")]
    assert mirror and all("oa" not in sides for sides in mirror)


def test_folding_nodes_spaced_in_their_rows(design):
    rows = [mos.row(row.name, row.kind, row.islands, ota.nm(row.width), row.bulk, row.sides, ota.SPACED)
            for row in ota.plan(design).rows if row.name.startswith(("m1m2", "m3am3b"))]
    for row in rows:
        for net in ("fa", "fb"):
            low, high = row.rails[net]
            for other, (other_low, other_high) in row.rails.items():
                if other != net:
                    assert other_low - high >= mos.RAIL_PITCH or low - other_high >= mos.RAIL_PITCH, (row.name, other)


def test_packed_rows_split_by_width(design):
    widened = dataclasses.replace(design, transistors={
        name: dataclasses.replace(transistor, width=2.0) if name in ("mbpd", "mcn", "mtail", "m8") else transistor
        for name, transistor in design.transistors.items()})
    rows = [row for row in ota.plan(widened).rows if row.name.startswith("pbias")]
    widths = {row.name: row.width for row in rows}
    placed = {row.width: {finger.device for island in row.islands for finger in island} for row in rows}
    assert sorted(set(widths.values())) == [1.0, 2.0]
    assert placed[2.0] == {"mbpd", "mcn"}
    assert len(set(widths)) == len(rows)


@pytest.mark.parametrize("count, parts, expected", [(134, 5, [28, 28, 26, 26, 26]), (135, 5, [28, 28, 26, 26, 27]),
                                                    (3, 2, [2, 1])])
def test_matched_rows_split_in_whole_pairs(count, parts, expected):
    assert ota._split_in_pairs(count, parts) == expected


def test_pair_dummies_tie_to_the_common_source(design):
    """Magic gives a dummy whose source and drain are one node that node's whole diffusion a second time, so no
    dummy of the pair may sit on a folding node."""
    widened = dataclasses.replace(design, transistors={
        name: dataclasses.replace(transistor, width=2.0, fingers=134) if name in ("m1", "m2") else transistor
        for name, transistor in design.transistors.items()})
    rows = [row for row in ota.plan(widened).rows if row.name.startswith("m1m2")]
    assert len(rows) > 1
    dummies = {finger.gate for row in rows for island in row.islands for finger in island if finger.dummy}
    assert dummies == {"tail"}
