import tomllib
from pathlib import Path

import pytest

from rowgm import keys

ROOT = Path(__file__).resolve().parent.parent


def test_a_dotted_section_name_reads_back_whole():
    table = {"corner": {"ss_1.26v": {"gain_db": 80.0}, "tt": {"gain_db": 82.0}}, "header": {"a.b": 1}}
    text = keys.dumps(table, "# a title", ValueError)
    assert '[corner."ss_1.26v"]' in text
    assert tomllib.loads(text) == table


@pytest.mark.parametrize("key, text", [("tt", "tt"), ("ss_cold-2", "ss_cold-2"), ("ff_1.14v", '"ff_1.14v"'),
                                       ("a b", '"a b"'), ("", '""')])
def test_only_bare_keys_stay_bare(key, text):
    assert keys.key_text(key) == text


def test_every_corner_of_the_committed_predictions_reads_back():
    table = tomllib.loads((ROOT / "designs/ota/sized/predictions.toml").read_text())
    listed = table["header"]["corners"]
    assert listed and set(listed) == set(table["corner"]) == set(table["model"])
    assert all("gain_db" in table["corner"][name] for name in listed)
