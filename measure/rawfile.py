"""ngspice raw files, binary or ASCII, transient plots only."""

import re
from pathlib import Path

import numpy as np


class RawError(Exception):
    pass


def read(path):
    """{vector name in lower case: array}, with 'time' among them. Raises RawError on anything it can't read."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    data = path.read_bytes()
    binary = data.find(b"Binary:\n")
    ascii_ = data.find(b"Values:\n")
    if binary < 0 and ascii_ < 0:
        raise RawError(f"{path}: no Binary: or Values: section")
    start = binary if binary >= 0 else ascii_
    header = data[:start].decode(errors="replace")
    points = _field(header, "No. Points", path)
    count = _field(header, "No. Variables", path)
    if "complex" in _text(header, "Flags").lower():
        raise RawError(f"{path}: complex data is not a transient plot")
    names = re.search(r"(?ms)^Variables:\s*\n(.*)", header)
    if not names:
        raise RawError(f"{path}: no Variables: section")
    rows = [line.split() for line in names[1].strip().split("\n")][:count]
    if len(rows) != count or any(len(row) < 3 for row in rows):
        raise RawError(f"{path}: the Variables section lists {len(rows)} of {count} vectors")
    labels = [_name(row[1]) for row in rows]
    if binary >= 0:
        body = data[start + len(b"Binary:\n"):]
        need = points * count * 8
        if len(body) < need:
            raise RawError(f"{path}: cut off, {len(body)} of {need} bytes of values")
        values = np.frombuffer(body[:need], dtype="<f8").reshape(points, count)
    else:
        words = data[start + len(b"Values:\n"):].decode(errors="replace").split()
        try:
            numbers = [float(word) for index, word in enumerate(words) if index % (count + 1)]
        except ValueError as error:
            raise RawError(f"{path}: a value is not a number ({error})") from None
        if len(numbers) < points * count:
            raise RawError(f"{path}: cut off, {len(numbers)} of {points * count} values")
        values = np.array(numbers[:points * count]).reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise RawError(f"{path}: holds values that are not finite")
    found = {label: values[:, index].copy() for index, label in enumerate(labels)}
    if "time" not in found:
        raise RawError(f"{path}: no time vector")
    if points < 2 or np.any(np.diff(found["time"]) < 0):
        raise RawError(f"{path}: time does not rise")
    return found


def _name(word):
    word = word.lower()
    match = re.fullmatch(r"v\((.*)\)", word)
    return match[1] if match else word


def _text(header, key):
    match = re.search(rf"(?m)^{re.escape(key)}:\s*(.*)$", header)
    return match[1].strip() if match else ""


def _field(header, key, path):
    text = _text(header, key)
    if not text.isdigit():
        raise RawError(f"{path}: no '{key}' in the header")
    return int(text)


def vector(plot, name):
    """One vector by name; a missing one is an error, never a zero."""
    key = name.lower()
    if key not in plot:
        raise RawError(f"no vector {name} in the raw file (it has {len(plot)} vectors)")
    return plot[key]
