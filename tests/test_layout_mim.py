import pytest

from rowgm.layout.mim import mim
from rowgm.layout.rules import GRID, RULE
from rowgm.layout.shapes import LayoutError

SIZES = [(25000, 25000), (2000, 3000), (2005, 2015), (10555, 3330), (2080, 2480)]
LAYERS = ("capm", "met3", "via3", "met4", "via2", "met2", "via", "met1")


@pytest.fixture(params=SIZES, ids=lambda size: f"{size[0]}x{size[1]}")
def block(request):
    return mim("cc", *request.param), request.param


def test_on_grid(block):
    drawn, _ = block
    for layer, boxes in drawn.shapes.boxes.items():
        for box in boxes:
            assert all(value % GRID == 0 for value in box), (layer, box)


def test_layers_present(block):
    drawn, _ = block
    for layer in LAYERS:
        assert drawn.shapes.boxes.get(layer), layer


def test_capm_size(block):
    drawn, (width, length) = block
    (x0, y0, x1, y1), = drawn.shapes.boxes["capm"]
    assert (x1 - x0, y1 - y0) == (width, length)


def test_ports_at_left_edge(block):
    drawn, _ = block
    assert set(drawn.ports) == {"c0", "c1"}
    least_x = drawn.box[0]
    for port, box in drawn.ports.items():
        assert box in drawn.shapes.boxes["met1"], port
        assert box[0] == least_x, port
        assert box[3] - box[1] >= 260, port
    c0, c1 = drawn.ports["c0"], drawn.ports["c1"]
    assert c1[1] - c0[3] >= 400 or c0[1] - c1[3] >= 400


def test_via3_inside_capm(block):
    drawn, _ = block
    (x0, y0, x1, y1), = drawn.shapes.boxes["capm"]
    enclosure = RULE["capm.4"]
    inside = [box for box in drawn.shapes.boxes["via3"] if box[0] < x1 and box[2] > x0 and box[1] < y1 and box[3] > y0]
    assert len(inside) > 1
    for box in inside:
        assert box[0] - x0 >= enclosure and x1 - box[2] >= enclosure
        assert box[1] - y0 >= enclosure and y1 - box[3] >= enclosure


def test_pad_clear_of_capm(block):
    drawn, _ = block
    capm = drawn.shapes.boxes["capm"][0]
    unrelated = [box for box in drawn.shapes.boxes["met3"] if box[3] < capm[1] - RULE["capm.3"]]
    assert len(unrelated) == 1
    pad = unrelated[0]
    dx = max(capm[0] - pad[2], pad[0] - capm[2], 0)
    dy = max(capm[1] - pad[3], pad[1] - capm[3], 0)
    assert dx * dx + dy * dy >= RULE["capm.11"] ** 2


@pytest.mark.parametrize("width, length", [(1995, 25000), (25000, 1995), (2002, 25000), (25000, 2003)])
def test_refused_sizes(width, length):
    with pytest.raises(LayoutError):
        mim("cc", width, length)


@pytest.mark.parametrize("value", [None, "25000", 2000.5, float("nan")])
def test_garbled_size(value):
    with pytest.raises(LayoutError):
        mim("cc", value, 25000)
