"""Checked values of the project's TOML files. Each reader passes its own error, so that a message names its key."""

import json
import math
import re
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


def value_text(value, error):
    """A TOML value, floats to seven digits so that a rebuilt file equals the committed one."""
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(value_text(item, error) for item in value) + "]"
    if isinstance(value, bool) or type(value).__name__ == "bool_":
        raise error(f"no number: {value!r}")
    if isinstance(value, int) or type(value).__name__.startswith(("int", "uint")):
        return str(int(value))
    value = float(value)
    if not math.isfinite(value):
        raise error(f"a value that is not finite: {value}")
    return repr(float(f"{value:.7g}"))


def key_text(key):
    """A key as TOML reads it back: bare where it may be, else quoted, since a dot in a bare key (ss_1.26v) would
    split it into two."""
    key = str(key)
    return key if re.fullmatch(r"[A-Za-z0-9_-]+", key) else json.dumps(key)


def dumps(table, title, error):
    """Nested sections as TOML tables under a first line that names the file's generator."""
    lines = []

    def section(path, entries):
        plain = {key: value for key, value in entries.items() if not isinstance(value, dict)}
        if plain:
            lines.append(f"\n[{'.'.join(key_text(part) for part in path)}]")
            lines.extend(f"{key_text(key)} = {value_text(value, error)}" for key, value in plain.items())
        for key, value in entries.items():
            if isinstance(value, dict):
                section([*path, key], value)

    for name, entries in table.items():
        section([name], entries)
    return title + "\n" + "\n".join(lines).lstrip("\n") + "\n"
