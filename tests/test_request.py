import re
from pathlib import Path

import pytest

from rowgm import request
from rowgm.kit import Corner
from rowgm.request import RequestError

ROOT = Path(__file__).resolve().parent.parent
GOOD = (ROOT / "designs/ota.toml").read_text()
EXTRA = re.search(r"(?m)^\[\[tables\.corner\]\]\n(?:\w+ = .*\n)+", GOOD)[0]


def test_the_committed_request_reads():
    read = request.read(ROOT / "designs/ota.toml", ROOT)
    assert read.kit == "sky130A" and read.finger_width == 1.0
    assert read.tables.scaling_width == 2.0 and read.tables.mismatch_lengths == (1.0, 4.0)


# extra table corners

def test_an_extra_corner():
    found = request.parse(GOOD, root=ROOT).tables.corners
    assert found == (Corner("ff_hot", "ff", 1.26, 85.0, "low", "low"),)


def test_no_extra_corners():
    assert request.parse(GOOD.replace(EXTRA, ""), root=ROOT).tables.corners == ()


def test_no_extra_corners_read_no_limits_file(tmp_path):
    assert request.parse(GOOD.replace(EXTRA, ""), root=tmp_path).tables.corners == ()


@pytest.mark.parametrize("text, message", [
    (GOOD.replace('name = "ff_hot"', 'name = "ff"'), "tables.corner: ff repeats a corner of"),
    (GOOD.replace(EXTRA, EXTRA + "\n" + EXTRA), "tables.corner: ff_hot is given twice"),
    (GOOD.replace("vdd = 1.26\n", ""), "tables.corner: corner ff_hot: vdd missing"),
    (GOOD.replace('process = "ff"\n', ""), "tables.corner: corner ff_hot: process missing"),
    (GOOD.replace('name = "ff_hot"\n', ""), "tables.corner: corner ?: name missing"),
    (GOOD.replace("vdd = 1.26", 'vdd = "high"'), "tables.corner: corner ff_hot: vdd: 'high' is not a number"),
    (GOOD.replace("vdd = 1.26", "vdd = -1.26"), "tables.corner: corner ff_hot: vdd: -1.26 must be above zero"),
    (GOOD.replace('process = "ff"', 'process = "fff"'), "tables.corner: corner ff_hot: process 'fff' is not one"),
    (GOOD.replace('res = "low"', 'res = "lowest"'), "tables.corner: corner ff_hot: res 'lowest' is not one"),
    (GOOD.replace('name = "ff_hot"', 'name = "ff/hot"'), "tables.corner: corner ff/hot: the name must be"),
    (GOOD.replace(EXTRA, "").replace("[integrator]", 'corner = "ff_hot"\n\n[integrator]'),
     "tables.corner: must be a list"),
])
def test_bad_extra_corners(text, message):
    assert text != GOOD
    with pytest.raises(RequestError, match=re.escape(message)):
        request.parse(text, root=ROOT)


def test_extra_corners_without_the_limits_file(tmp_path):
    with pytest.raises(RequestError, match="tables.corner: can't be checked against the limits' corners"):
        request.parse(GOOD, root=tmp_path)


@pytest.mark.parametrize("old, new, message", [
    ('kit = "sky130A"', 'kit = "nokit"', "kit: nokit is not a kit that rowgm sizes"),
    ("finger_width = 1.0", "finger_width = -1.0", "finger_width: -1.0 must be above zero"),
    ("finger_width = 1.0", "finger_width = 0.41", "finger_width: 0.41 is under the kit's least width"),
    ("scaling_width = 2.0", "scaling_width = 1.0", "tables.scaling_width: 1.0 equals finger_width"),
    ('scaling_corner = "tt"\n', "", "tables.scaling_corner: missing"),
    ("mismatch_pairs = 500", "mismatch_pairs = 500.5", "tables.mismatch_pairs: 500.5 is not a whole number"),
    ("mismatch_lengths = [1.0, 4.0]", "mismatch_lengths = [1.0]", "tables.mismatch_lengths: must list two lengths"),
    ("mismatch_lengths = [1.0, 4.0]", "mismatch_lengths = [2.0, 2.0]", "the two lengths must differ"),
    ('limits = "signoff/ota.limits.toml"', "limits = 3", "limits: 3 is not a name"),
    ("finger_width = 1.0", "finger_width = ", "not TOML"),
])
def test_bad_requests(old, new, message):
    assert old in GOOD
    with pytest.raises(RequestError, match=message):
        request.parse(GOOD.replace(old, new), root=ROOT)


def test_a_request_without_the_tables_section():
    with pytest.raises(RequestError, match="tables: missing"):
        request.parse(GOOD.replace(EXTRA, "").replace("[tables]", "[table]"), root=ROOT)


def test_a_missing_request(tmp_path):
    with pytest.raises(RequestError, match="no such design request"):
        request.read(tmp_path / "ota.toml")
