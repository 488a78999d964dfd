import pytest

from rowgm.layout.rules import GRID, RULE
from rowgm.layout.shapes import LayoutError
from rowgm.layout.xhrpoly import HEAD, SLOTS, xhrpoly

NEEDED = {"poly", "polyres", "urpm", "psdm", "npc", "licon", "li", "mcon", "met1"}


def every_box(block):
    return [box for items in block.shapes.boxes.values() for box in items]


@pytest.mark.parametrize("width", sorted(SLOTS))
def test_every_kit_width_on_the_grid_with_every_layer(width):
    block = xhrpoly("rz", width, 1300)
    assert all(value % GRID == 0 for box in every_box(block) for value in box)
    assert NEEDED <= set(block.shapes.boxes)
    assert "diff" not in block.shapes.boxes and "tap" not in block.shapes.boxes


def test_body_is_the_asked_size():
    block = xhrpoly("rz", 1410, 1300)
    (body,) = block.shapes.boxes["polyres"]
    assert (body[2] - body[0], body[3] - body[1]) == (1410, 1300)
    (poly,) = block.shapes.boxes["poly"]
    assert poly[0] == body[0] and poly[2] == body[2]
    assert body[1] - poly[1] == HEAD and poly[3] - body[3] == HEAD == 2160


@pytest.mark.parametrize("width,length", [(1410, 1300), (350, 5000), (5730, 510)])
def test_ports_at_the_left_edge(width, length):
    block = xhrpoly("rz", width, length)
    assert set(block.ports) == {"r0", "r1"}
    least = block.box[0]
    r0, r1 = block.ports["r0"], block.ports["r1"]
    for port in (r0, r1):
        assert port[0] == least
        assert port[3] - port[1] >= 260
        assert port in block.shapes.boxes["met1"]
    assert r1[1] - r0[3] >= 400
    assert r0[3] <= block.shapes.boxes["polyres"][0][1] <= block.shapes.boxes["polyres"][0][3] <= r1[1]


def test_head_contacts_are_kit_slots():
    for width, count in SLOTS.items():
        block = xhrpoly("rz", width, 1300)
        slots = block.shapes.boxes["licon"]
        assert len(slots) == 2 * count
        assert all((box[2] - box[0], box[3] - box[1]) == (190, 2000) for box in slots)
        (poly,) = block.shapes.boxes["poly"]
        assert all(box[0] - poly[0] >= RULE["licon.8a"] and poly[2] - box[2] >= RULE["licon.8a"] for box in slots)


def test_implants_enclose_the_poly():
    block = xhrpoly("rz", 350, 1300)
    (poly,) = block.shapes.boxes["poly"]
    (urpm,) = block.shapes.boxes["urpm"]
    assert urpm[2] - urpm[0] >= RULE["rpm.1a"]
    for layer, least in (("urpm", RULE["rpm.3"]), ("psdm", RULE["rpm.4"]), ("npc", RULE["rpm.5"])):
        (box,) = block.shapes.boxes[layer]
        assert min(poly[0] - box[0], poly[1] - box[1], box[2] - poly[2], box[3] - poly[3]) >= least, layer


@pytest.mark.parametrize("width", [345, 355, 1400, 1000, 0, -350])
def test_width_not_of_the_kit_is_refused(width):
    with pytest.raises(LayoutError, match=str(width)):
        xhrpoly("rz", width, 1300)


@pytest.mark.parametrize("length", [1302, 1302.5, 1300.5, 505, 500, 0, -1300, "1.3", None])
def test_bad_length_is_refused(length):
    with pytest.raises(LayoutError):
        xhrpoly("rz", 1410, length)


def test_least_length_is_drawn():
    block = xhrpoly("rz", 690, 510)
    (body,) = block.shapes.boxes["polyres"]
    assert body[3] - body[1] == 510
