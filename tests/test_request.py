import re
from pathlib import Path

import pytest

from rowgm import request
from rowgm.kit import Corner
from rowgm.request import RequestError

ROOT = Path(__file__).resolve().parent.parent
GOOD = (ROOT / "designs/ota.toml").read_text()
EXTRA = re.search(r"(?m)^\[\[tables\.corner\]\]\n(?:\w+ = .*\n)+", GOOD)[0]
CROSSING = re.search(r"(?m)^\[\[amplifier\.corner\]\]\n(?:\w+ = .*\n)+", GOOD)[0]
HOT = re.search(r"(?m)^\[\[integrator\.corner\]\]\n(?:(?:\w+ = .*|#.*)\n)+(?:\n\[\[integrator\.corner\]\]\n(?:(?:\w+ = .*|#.*)\n)+)*",
                GOOD)[0]


def test_the_committed_request_reads():
    read = request.read(ROOT / "designs/ota.toml", ROOT)
    assert read.kit == "sky130A" and read.finger_widths == (1.0, 2.0, 4.0) and read.finger_width == 1.0
    assert read.tables.mismatch_lengths == (1.0, 4.0)


# finger widths

WIDTHS = "finger_widths = [1.0, 2.0, 4.0]"


@pytest.mark.parametrize("widths, first", [
    ("[2.0, 1.0]", 2.0), ("[0.42]", 0.42), ("[1.0, 0.425]", 1.0), ("[1, 7]", 1.0),
])
def test_good_finger_widths(widths, first):
    read = request.parse(GOOD.replace(WIDTHS, f"finger_widths = {widths}"), root=ROOT)
    assert read.finger_width == first and read.finger_widths[0] == first


@pytest.mark.parametrize("widths, message", [
    ("[1.0, 0.415]", "finger_widths: 0.415 is under the kit's least width 0.42"),
    ("[1.0, 2.002]", "finger_widths: 2.002 is off the 5 nm grid"),
    ("[1.0, 2.0, 1.0]", "finger_widths: 1 is given twice"),
    ("[1.0, 2.0, 2]", "finger_widths: 2 is given twice"),
    ("[]", "finger_widths: must list one width or more"),
    ("1.0", "finger_widths: must list one width or more"),
    ('[1.0, "2"]', "finger_widths[1]: '2' is not a number"),
    ("[1.0, -2.0]", "finger_widths[1]: -2.0 must be above zero"),
    ("[1.0, true]", "finger_widths[1]: True is not a number"),
])
def test_bad_finger_widths(widths, message):
    with pytest.raises(RequestError, match=re.escape(message)):
        request.parse(GOOD.replace(WIDTHS, f"finger_widths = {widths}"), root=ROOT)


def test_missing_finger_widths():
    with pytest.raises(RequestError, match=re.escape("finger_widths: missing")):
        request.parse(GOOD.replace(WIDTHS + "\n", ""), root=ROOT)
    for text in ("finger_width = 1.0", WIDTHS + "\nfinger_width = 1.0"):
        with pytest.raises(RequestError, match=re.escape("finger_width: no longer read; the sizing takes the first "
                                                         "of finger_widths")):
            request.parse(GOOD.replace(WIDTHS, text), root=ROOT)


@pytest.mark.parametrize("line", ["scaling_width = 2.0", 'scaling_corner = "tt"'])
def test_the_old_scaling_keys_are_refused(line):
    key = line.split(" ")[0]
    with pytest.raises(RequestError, match=re.escape(f"tables.{key}: no longer read; list every width in "
                                                     "finger_widths")):
        request.parse(GOOD.replace("[tables]\n", f"[tables]\n{line}\n"), root=ROOT)


# extra table corners

def test_an_extra_corner():
    found = request.parse(GOOD, root=ROOT).tables.corners
    assert found == (Corner("ff_hot", "ff", 1.26, 85.0, "low", "low"),)


def test_no_extra_corners():
    assert request.parse(GOOD.replace(EXTRA, ""), root=ROOT).tables.corners == ()


def test_no_extra_corners_read_no_limits_file(tmp_path):
    found = request.parse(GOOD.replace(EXTRA, "").replace(HOT, "").replace(CROSSING, ""), root=tmp_path)
    assert found.tables.corners == () and found.integrator.corners == () and found.amplifier_corners == ()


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


# the branch's hot corners

def test_the_branch_corners():
    found = request.parse(GOOD, root=ROOT).integrator.corners
    assert found == (Corner("tt_hot", "tt", 1.2, 85.0, "nominal", "nominal"),
                     Corner("ff_hot_low", "ff", 1.14, 85.0, "low", "low"),
                     Corner("ff_hot", "ff", 1.26, 85.0, "low", "low"))


def test_no_branch_corners():
    assert request.parse(GOOD.replace(HOT, ""), root=ROOT).integrator.corners == ()


@pytest.mark.parametrize("section, old, new, message", [
    ("branch", 'name = "tt_hot"', 'name = "ss"', "integrator.corner: ss repeats a corner of"),
    ("branch", 'name = "tt_hot"', 'name = "ff_hot"', "integrator.corner: ff_hot is given twice"),
    ("branch", 'name = "tt_hot"\nprocess = "tt"\nvdd = 1.2\n', 'name = "tt_hot"\nprocess = "tt"\n',
     "integrator.corner: corner tt_hot: vdd missing"),
    ("branch", 'name = "tt_hot"\nprocess = "tt"', 'name = "tt_hot"\nprocess = "sff"',
     "integrator.corner: corner tt_hot: process 'sff' is not one"),
    ("amplifier", 'name = "ss_hot_low"', 'name = "ss_cold"', "amplifier.corner: ss_cold repeats a corner of"),
    ("amplifier", 'vdd = 1.14\ntemp = 85\nres = "low"', 'temp = 85\nres = "low"',
     "amplifier.corner: corner ss_hot_low: vdd missing"),
    ("amplifier", 'cap = "low"', 'cap = "lower"', "amplifier.corner: corner ss_hot_low: cap 'lower' is not one"),
    ("amplifier", 'temp = 85\nres = "low"', 'temp = "hot"\nres = "low"',
     "amplifier.corner: corner ss_hot_low: temp: 'hot' is not a number"),
])
def test_bad_branch_and_amplifier_corners(section, old, new, message):
    block = {"branch": HOT, "amplifier": CROSSING}[section]
    text = GOOD.replace(block, block.replace(old, new), 1)
    assert text != GOOD
    with pytest.raises(RequestError, match=re.escape(message)):
        request.parse(text, root=ROOT)


def test_a_branch_corner_left_to_the_bench():
    found = request.parse(GOOD, root=ROOT).integrator
    assert found.unsized == ("ff_hot_low",) and "ff_hot_low" in [corner.name for corner in found.corners]
    sized = request.parse(GOOD.replace("sized = false", "sized = true"), root=ROOT).integrator
    assert sized.unsized == () and len(sized.corners) == 3


@pytest.mark.parametrize("value", ['"no"', "0"])
def test_a_garbled_sized_key_fails(value):
    with pytest.raises(RequestError, match="integrator.corner: corner ff_hot_low: sized .* is not true or false"):
        request.parse(GOOD.replace("sized = false", f"sized = {value}"), root=ROOT)


def test_branch_corners_without_the_limits_file(tmp_path):
    with pytest.raises(RequestError, match="integrator.corner: can't be checked against the limits' corners"):
        request.parse(GOOD.replace(EXTRA, ""), root=tmp_path)


# the amplifier's crossings, which `rowgm tempco` runs

def test_the_amplifier_crossings():
    found = request.parse(GOOD, root=ROOT).amplifier_corners
    assert found == (Corner("ss_hot_low", "ss", 1.14, 85.0, "low", "low"),)


def test_no_amplifier_crossings():
    assert request.parse(GOOD.replace(CROSSING, ""), root=ROOT).amplifier_corners == ()


def test_a_repeated_amplifier_crossing_fails():
    with pytest.raises(RequestError, match="amplifier.corner: ss_hot_low is given twice"):
        request.parse(GOOD.replace(CROSSING, CROSSING + "\n" + CROSSING), root=ROOT)


def test_an_amplifier_that_is_not_a_table_fails():
    text = GOOD.split("\n[amplifier]")[0].replace("[tables]\n", 'amplifier = "ota"\n\n[tables]\n', 1)
    with pytest.raises(RequestError, match="amplifier: must be a table"):
        request.parse(text, root=ROOT)


def test_amplifier_crossings_without_the_limits_file(tmp_path):
    with pytest.raises(RequestError, match="amplifier.corner: can't be checked against the limits' corners"):
        request.parse(GOOD.replace(EXTRA, "").replace(HOT, ""), root=tmp_path)


@pytest.mark.parametrize("old, new, message", [
    ('kit = "sky130A"', 'kit = "nokit"', "kit: nokit is not a kit that rowgm sizes"),
    ("mismatch_pairs = 500", "mismatch_pairs = 500.5", "tables.mismatch_pairs: 500.5 is not a whole number"),
    ("mismatch_lengths = [1.0, 4.0]", "mismatch_lengths = [1.0]", "tables.mismatch_lengths: must list two lengths"),
    ("mismatch_lengths = [1.0, 4.0]", "mismatch_lengths = [2.0, 2.0]", "the two lengths must differ"),
    ('limits = "signoff/ota.limits.toml"', "limits = 3", "limits: 3 is not a name"),
    (WIDTHS, "finger_widths = ", "not TOML"),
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
