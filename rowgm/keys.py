"""Checked values of the project's TOML files. Each reader passes its own error, so that a message names its key."""

import math
import tomllib


def load(text, source, error):
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{source}: not TOML ({problem})") from None


def name(table, key, error):
    if not isinstance(table.get(key), str):
        raise error(f"{key}: missing" if key not in table else f"{key}: {table[key]!r} is not a name")
    return table[key]


def number(table, key, where, error, positive=True, whole=False):
    if key not in table:
        raise error(f"{where}{key}: missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise error(f"{where}{key}: {value!r} is not a number")
    if positive and value <= 0:
        raise error(f"{where}{key}: {value} must be above zero")
    if whole and value != int(value):
        raise error(f"{where}{key}: {value} is not a whole number")
    return int(value) if whole else float(value)
