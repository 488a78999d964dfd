from pathlib import Path

import pytest

from rowgm import request
from rowgm.request import RequestError

ROOT = Path(__file__).resolve().parent.parent
GOOD = (ROOT / "designs/ota.toml").read_text()


def test_the_committed_request_reads():
    read = request.read(ROOT / "designs/ota.toml")
    assert read.kit == "sky130A" and read.finger_width == 1.0
    assert read.tables.scaling_width == 2.0 and read.tables.mismatch_lengths == (1.0, 4.0)


@pytest.mark.parametrize("old, new, message", [
    ('kit = "sky130A"', 'kit = "nokit"', "kit: nokit is not a kit that rowgm sizes"),
    ("finger_width = 1.0", "finger_width = -1.0", "finger_width: -1.0 must be above zero"),
    ("finger_width = 1.0", "finger_width = 0.41", "finger_width: 0.41 is under the kit's least width"),
    ("scaling_width = 2.0", "scaling_width = 1.0", "tables.scaling_width: 1.0 equals finger_width"),
    ('scaling_corner = "tt"\n', "", "tables.scaling_corner: missing"),
    ("mismatch_pairs = 500", "mismatch_pairs = 500.5", "tables.mismatch_pairs: 500.5 is not a whole number"),
    ("mismatch_lengths = [1.0, 4.0]", "mismatch_lengths = [1.0]", "tables.mismatch_lengths: must list two lengths"),
    ("mismatch_lengths = [1.0, 4.0]", "mismatch_lengths = [2.0, 2.0]", "the two lengths must differ"),
    ("[tables]", "[table]", "tables: missing"),
    ('limits = "signoff/ota.limits.toml"', "limits = 3", "limits: 3 is not a name"),
    ("finger_width = 1.0", "finger_width = ", "not TOML"),
])
def test_bad_requests(old, new, message):
    assert old in GOOD
    with pytest.raises(RequestError, match=message):
        request.parse(GOOD.replace(old, new))


def test_a_missing_request(tmp_path):
    with pytest.raises(RequestError, match="no such design request"):
        request.read(tmp_path / "ota.toml")
