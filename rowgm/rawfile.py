"""Reads ngspice's binary raw files, one or more plots a file."""

from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


def _line(data, at, path):
    end = data.find(b"\n", at)
    if end < 0:
        raise RawError(f"{path}: header cut off at byte {at}")
    return data[at:end].decode("ascii", "replace"), end + 1


def read(path):
    """Every plot of the file, in order, as (plot name, {vector name: array}). The arrays of an ac plot are complex."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    data = path.read_bytes()
    if not data:
        raise RawError(f"{path}: empty")

    plots = []
    at = 0
    while at < len(data):
        fields = {}
        names = []
        while True:
            line, at = _line(data, at, path)
            if line == "Binary:":
                break
            if line == "Variables:":
                count = int(fields.get("No. Variables", "-1"))
                if count < 1:
                    raise RawError(f"{path}: variables listed before their count")
                for _ in range(count):
                    line, at = _line(data, at, path)
                    parts = line.split()
                    if len(parts) < 3 or parts[0] != str(len(names)):
                        raise RawError(f"{path}: variable line {line!r} is garbled")
                    names.append(parts[1])
                continue
            key, colon, value = line.partition(":")
            if not colon:
                raise RawError(f"{path}: header line {line!r} is garbled")
            fields[key.strip()] = value.strip()

        flags = fields.get("Flags", "").split()
        if "complex" in flags:
            dtype = "<c16"
        elif "real" in flags:
            dtype = "<f8"
        else:
            raise RawError(f"{path}: plot {fields.get('Plotname')!r} is neither real nor complex ({flags!r})")
        try:
            points = int(fields["No. Points"])
        except (KeyError, ValueError):
            raise RawError(f"{path}: plot {fields.get('Plotname')!r} has no point count") from None
        if not names or len(names) != int(fields.get("No. Variables", "-1")):
            raise RawError(f"{path}: plot {fields.get('Plotname')!r} lists no variables")
        size = points * len(names) * np.dtype(dtype).itemsize
        if at + size > len(data):
            raise RawError(f"{path}: plot {fields.get('Plotname')!r} is cut off")
        values = np.frombuffer(data, dtype=dtype, count=points * len(names), offset=at)
        values = values.reshape(points, len(names))
        at += size
        plots.append((fields.get("Plotname", ""), {name: values[:, k].copy() for k, name in enumerate(names)}))
    return plots
