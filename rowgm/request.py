"""Reads the design request (designs/ota.toml)."""

from dataclasses import dataclass
from pathlib import Path

from . import keys
from .point import KITS, LEAST_FINGER_WIDTH


class RequestError(ValueError):
    """A design request that can't be used. The message names the key."""


@dataclass(frozen=True)
class Tables:
    scaling_width: float
    scaling_corner: str
    mismatch_pairs: int
    mismatch_seed: int
    mismatch_lengths: tuple


@dataclass(frozen=True)
class Request:
    kit: str
    finger_width: float
    limits: Path
    tables: Tables
    source: str


def _number(table, key, where, whole=False):
    return keys.number(table, key, where, RequestError, whole=whole)


def parse(text, source="design request"):
    table = keys.load(text, source, RequestError)
    for key in ("kit", "limits"):
        keys.name(table, key, RequestError)
    if table["kit"] not in KITS:
        raise RequestError(f"kit: {table['kit']} is not a kit that rowgm sizes (known: {', '.join(KITS)})")
    finger_width = _number(table, "finger_width", "")
    if finger_width < LEAST_FINGER_WIDTH:
        raise RequestError(f"finger_width: {finger_width} is under the kit's least width {LEAST_FINGER_WIDTH}")

    section = table.get("tables")
    if not isinstance(section, dict):
        raise RequestError("tables: missing")
    scaling_width = _number(section, "scaling_width", "tables.")
    if scaling_width < LEAST_FINGER_WIDTH:
        raise RequestError(f"tables.scaling_width: {scaling_width} is under the kit's least width {LEAST_FINGER_WIDTH}")
    if scaling_width == finger_width:
        raise RequestError(f"tables.scaling_width: {scaling_width} equals finger_width, so it checks no scaling")
    if not isinstance(section.get("scaling_corner"), str):
        raise RequestError("tables.scaling_corner: missing")
    lengths = section.get("mismatch_lengths")
    if not isinstance(lengths, list) or len(lengths) != 2:
        raise RequestError("tables.mismatch_lengths: must list two lengths")
    lengths = tuple(_number({"length": value}, "length", "tables.mismatch_lengths.") for value in lengths)
    if lengths[0] == lengths[1]:
        raise RequestError("tables.mismatch_lengths: the two lengths must differ")
    tables = Tables(scaling_width, section["scaling_corner"], _number(section, "mismatch_pairs", "tables.", True),
                    _number(section, "mismatch_seed", "tables.", True), lengths)
    return Request(table["kit"], finger_width, Path(table["limits"]), tables, source)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise RequestError(f"{path}: no such design request")
    return parse(path.read_text(), str(path))
