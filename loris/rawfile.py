"""Reader for ngspice raw files (real data, binary or ASCII)."""

from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


def read(path):
    """Return the first plot of a raw file as a dict of name -> numpy array."""
    data = Path(path).read_bytes()
    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before the data")
        line = data[position:end].decode("ascii", errors="replace").rstrip("\r")
        position = end + 1
        if line in ("Binary:", "Values:"):
            kind = line[:-1]
            break
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"{path}: unreadable header line {line!r}")
        key = key.strip()
        if key == "Variables":
            count = _count(header, "No. Variables", path)
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawFileError(f"{path}: variable list is cut short")
                fields = data[position:end].decode("ascii", errors="replace").split()
                position = end + 1
                if len(fields) < 3 or fields[0] != str(len(names)):
                    raise RawFileError(f"{path}: bad variable line {fields!r}")
                names.append(fields[1].lower())
        else:
            header[key] = value.strip()

    if "complex" in header.get("Flags", ""):
        raise RawFileError(f"{path}: complex data is not supported")
    count = _count(header, "No. Variables", path)
    points = _count(header, "No. Points", path)
    if len(names) != count:
        raise RawFileError(f"{path}: {len(names)} variables listed, {count} declared")

    if kind == "Binary":
        needed = count * points * 8
        block = data[position:position + needed]
        if len(block) < needed:
            raise RawFileError(f"{path}: truncated, {len(block)} of {needed} data bytes")
        table = np.frombuffer(block, dtype="<f8").reshape(points, count)
    else:
        table = _ascii_values(data[position:].decode("ascii", errors="replace"), count, points, path)
    if not np.all(np.isfinite(table)):
        raise RawFileError(f"{path}: data holds values that are not finite")
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def _count(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: header has no valid {key!r}") from None


def _ascii_values(text, count, points, path):
    tokens = text.split()
    table = np.empty((points, count))
    index = 0
    try:
        for point in range(points):
            if int(tokens[index]) != point:
                raise RawFileError(f"{path}: point {point} is out of sequence")
            index += 1
            for column in range(count):
                table[point, column] = float(tokens[index].split(",")[0])
                index += 1
    except IndexError:
        raise RawFileError(f"{path}: truncated at point {point}") from None
    except ValueError as error:
        raise RawFileError(f"{path}: unreadable value ({error})") from None
    return table
