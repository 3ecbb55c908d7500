"""Reader for ngspice raw files, binary and ASCII."""

import numpy as np

HEADER_KEYS = ("title", "date", "plotname", "flags", "no. variables", "no. points", "command", "option")


class RawFileError(ValueError):
    """A raw file that is missing, truncated or garbled."""


def read_raw(path):
    """Return {vector name: array} of the last plot in an ngspice raw file."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read ({error.strerror})") from None
    if not data.strip():
        raise RawFileError(f"{path}: empty file")
    plot, position = None, 0
    while position < len(data) and data[position:].strip():
        plot, position = _read_plot(data, position, path)
    return plot


def _next_line(data, position, path, what):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{path}: {what} ends early")
    return data[position:end].decode("ascii", "replace").rstrip("\r"), end + 1


def _read_plot(data, position, path):
    header, names = {}, []
    while True:
        line, position = _next_line(data, position, path, "header")
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise RawFileError(f"{path}: garbled header line {line[:60]!r}")
        if key == "variables":
            for _ in range(_count(header, "no. variables", path)):
                line, position = _next_line(data, position, path, "variable list")
                fields = line.split()
                if len(fields) < 3 or not fields[0].isdigit():
                    raise RawFileError(f"{path}: garbled variable line {line[:60]!r}")
                names.append(_plain(fields[1].lower()))
        elif key in ("binary", "values"):
            break
        elif key in HEADER_KEYS:
            header[key] = value.strip()
        else:
            raise RawFileError(f"{path}: garbled header line {line[:60]!r}")
    points = _count(header, "no. points", path)
    if not names:
        raise RawFileError(f"{path}: no variable list")
    if "complex" in header.get("flags", "").lower():
        raise RawFileError(f"{path}: complex data is not read here")
    if key == "binary":
        values, position = _read_binary(data, position, len(names), points, path)
    else:
        values, position = _read_ascii(data, position, len(names), points, path)
    if not np.all(np.isfinite(values)):
        raise RawFileError(f"{path}: non-finite values")
    return {name: values[:, index].copy() for index, name in enumerate(names)}, position


def _read_binary(data, position, count, points, path):
    size = 8 * count * points
    block = data[position:position + size]
    if len(block) < size:
        raise RawFileError(f"{path}: truncated, {len(block)} of {size} data bytes")
    return np.frombuffer(block, dtype="<f8").reshape(points, count), position + size


def _read_ascii(data, position, count, points, path):
    """ASCII values: each point is its index and count values, one plot to the end of the file."""
    tokens = data[position:].split()
    needed = points * (count + 1)
    if len(tokens) < needed:
        raise RawFileError(f"{path}: truncated, {len(tokens)} of {needed} values")
    table = np.array(tokens[:needed]).reshape(points, count + 1)
    try:
        index = table[:, 0].astype(int)
        values = table[:, 1:].astype(float)
    except ValueError:
        raise RawFileError(f"{path}: garbled value in the data") from None
    if np.any(index != np.arange(points)):
        raise RawFileError(f"{path}: points are out of sequence")
    return values, len(data)


def _plain(name):
    """v(node) is read as node, so that vectors keep the names the deck gave them."""
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def _count(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: header has no valid '{key}'") from None
