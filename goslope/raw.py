# ============================================================================
# raw.py            ngspice raw file reader
# ============================================================================

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """Return {vector name: numpy array} of the first plot in an ngspice raw file."""
    with open(path, "rb") as stream:
        data = stream.read()

    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends early")
        line = data[position:end].decode("ascii", "replace").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = _count(header, path)
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawError(f"{path}: variable list ends early")
                fields = data[position:end].decode("ascii", "replace").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawError(f"{path}: bad variable line {fields}")
                names.append(fields[1].lower())
            continue
        if key in ("binary", "values"):
            break
        header[key] = value.strip()

    count = _count(header, path)
    points = _points(header, path)
    if "complex" in header.get("flags", "").lower():
        raise RawError(f"{path}: complex plots are not read here")

    if key == "binary":
        needed = count * points * 8
        body = data[position:position + needed]
        if len(body) < needed:
            raise RawError(f"{path}: {len(body)} of {needed} data bytes")
        table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    else:
        table = _ascii_values(data[position:].decode("ascii", "replace"), count, points, path)

    if not np.all(np.isfinite(table)):
        raise RawError(f"{path}: values that are not finite")
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def _count(header, path):
    try:
        return int(header["no. variables"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: no variable count") from None


def _points(header, path):
    try:
        return int(header["no. points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: no point count") from None


def _ascii_values(text, count, points, path):
    tokens = text.split()
    table = np.empty((points, count))
    index = 0
    try:
        for point in range(points):
            if int(tokens[index]) != point:
                raise RawError(f"{path}: point {point} is out of order")
            index += 1
            for column in range(count):
                table[point, column] = float(tokens[index])
                index += 1
    except (IndexError, ValueError):
        raise RawError(f"{path}: value table is short or garbled") from None
    return table
