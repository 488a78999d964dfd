"""Reads the design request (designs/ota.toml)."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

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
    if key not in table:
        raise RequestError(f"{where}{key}: missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RequestError(f"{where}{key}: {value!r} is not a number")
    if value <= 0:
        raise RequestError(f"{where}{key}: {value} must be above zero")
    if whole and value != int(value):
        raise RequestError(f"{where}{key}: {value} is not a whole number")
    return int(value) if whole else float(value)


def parse(text, source="design request"):
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RequestError(f"{source}: not TOML ({error})") from None

    for key in ("kit", "limits"):
        if not isinstance(table.get(key), str):
            raise RequestError(f"{key}: missing" if key not in table else f"{key}: {table[key]!r} is not a name")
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
