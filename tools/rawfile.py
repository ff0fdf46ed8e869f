"""Reads the first plot of an ngspice raw file, binary or ASCII, real data only."""

import re

import numpy as np


class RawError(Exception):
    pass


def read(path):
    """Return (names, data): names in lower case, data of shape (points, variables)."""
    try:
        with open(path, "rb") as file:
            blob = file.read()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error.strerror}") from None

    header = {}
    names = []
    position = 0
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: the header ends before the data")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = _count(header, "no. variables", path)
            for _ in range(count):
                end = blob.find(b"\n", position)
                if end < 0:
                    raise RawError(f"{path}: the variable list is cut short")
                words = blob[position:end].decode("latin-1").split()
                position = end + 1
                if len(words) < 3:
                    raise RawError(f"{path}: garbled variable line {' '.join(words)!r}")
                names.append(words[1].lower())
        elif key in ("binary", "values"):
            break
        elif key:
            header[key] = value.strip()

    if "complex" in header.get("flags", "").lower():
        raise RawError(f"{path}: complex data is not read here")
    count = _count(header, "no. variables", path)
    points = _count(header, "no. points", path)
    if len(names) != count or count == 0:
        raise RawError(f"{path}: {len(names)} variable names for {count} variables")

    if key == "binary":
        expected = points * count * 8
        body = blob[position:position + expected]
        if len(body) != expected:
            raise RawError(f"{path}: {len(body)} bytes of data where {expected} are due")
        data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    else:
        data = _ascii_values(blob[position:].decode("latin-1"), points, count, path)

    if not np.all(np.isfinite(data)):
        raise RawError(f"{path}: the data holds values that are not finite")
    return names, data


def column(names, name):
    """Index of a saved vector, given as it stands or as a node voltage or a branch current."""
    for key in (name, f"v({name})", f"i({name})", f"{name}#branch"):
        if key in names:
            return names.index(key)
    raise RawError(f"the run saved no {name}")


def _count(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise RawError(f"{path}: the header has no valid '{key}'") from None


def _ascii_values(text, points, count, path):
    words = text.split()
    data = np.empty((points, count))
    index = 0
    for point in range(points):
        if index >= len(words) or int(words[index]) != point:
            raise RawError(f"{path}: point {point} is missing or out of order")
        index += 1
        for variable in range(count):
            if index >= len(words):
                raise RawError(f"{path}: point {point} is cut short")
            try:
                data[point, variable] = float(words[index].split(",")[0])
            except ValueError:
                raise RawError(f"{path}: garbled value {words[index]!r}") from None
            index += 1
    return data


def node_lookup(names, data, error):
    """A function that gives a node's voltage as saved in the run ("0" is ground); a node not saved raises error."""
    column = {}
    for index, name in enumerate(names):
        match = re.fullmatch(r"v\((.*)\)", name)
        column[match[1] if match else name] = index

    def voltage(node):
        if node == "0":
            return np.zeros(len(data))
        if node not in column:
            raise error(f"the run saved no voltage of node {node}")
        return data[:, column[node]]

    return voltage
