# =============================================================================
# raw.py
# ngspice raw file reader
# =============================================================================

import numpy as np


class RawError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Header
# -----------------------------------------------------------------------------

def _line(data, pos):
    end = data.find(b"\n", pos)
    if end < 0:
        end = len(data)
    return data[pos:end].decode("latin-1").rstrip("\r"), end + 1


def _integer(header, key, path):
    if key not in header:
        raise RawError(f"{path}: header has no '{key}' line")
    try:
        return int(header[key])
    except ValueError:
        raise RawError(f"{path}: '{key}' is not an integer ({header[key]!r})") from None


def _header(data, pos, path):
    text, pos = _line(data, pos)
    if not text.startswith("Title:"):
        raise RawError(f"{path}: not an ngspice raw file (no 'Title:' line)")

    header = {}
    names = []
    while True:
        if pos >= len(data):
            raise RawError(f"{path}: header ends before 'Binary:' or 'Values:'")
        text, pos = _line(data, pos)
        key, colon, value = text.partition(":")
        key = key.strip()
        if key in ("Binary", "Values"):
            break
        if key == "Variables":
            count = _integer(header, "No. Variables", path)
            for _ in range(count):
                text, pos = _line(data, pos)
                fields = text.split()
                if len(fields) < 2:
                    raise RawError(f"{path}: garbled variable line {text!r}")
                names.append(fields[1].lower())
            continue
        if not colon and key:
            raise RawError(f"{path}: garbled header line {text!r}")
        header[key] = value.strip()

    flags = header.get("Flags", "").lower().split()
    if "complex" in flags:
        complex_data = True
    elif "real" in flags:
        complex_data = False
    else:
        raise RawError(f"{path}: unknown flags {header.get('Flags')!r}")
    if "unpadded" in flags:
        raise RawError(f"{path}: unpadded raw files are not supported")

    count = _integer(header, "No. Variables", path)
    points = _integer(header, "No. Points", path)
    if len(names) != count or count == 0:
        raise RawError(f"{path}: header lists {len(names)} of {count} variables")
    if points <= 0:
        raise RawError(f"{path}: plot has no points")
    return names, points, complex_data, key, pos


# -----------------------------------------------------------------------------
# Data
# -----------------------------------------------------------------------------

def _binary(data, pos, names, points, complex_data, path):
    width = 2 if complex_data else 1
    count = points * len(names) * width
    end = pos + 8 * count
    if end > len(data):
        raise RawError(f"{path}: binary data truncated ({len(data) - pos} of {8 * count} bytes)")
    values = np.frombuffer(data, dtype="<f8", count=count, offset=pos)
    values = values.reshape(points, len(names), width)
    if complex_data:
        return values[..., 0] + 1j * values[..., 1], end
    return values[..., 0].copy(), end


def _ascii(data, pos, names, points, complex_data, path):
    needed = points * (len(names) + 1)
    tokens = []
    while len(tokens) < needed:
        if pos >= len(data):
            raise RawError(f"{path}: ascii data truncated ({len(tokens)} of {needed} fields)")
        text, pos = _line(data, pos)
        if text.startswith("Title:"):
            raise RawError(f"{path}: ascii data truncated ({len(tokens)} of {needed} fields)")
        tokens.extend(text.split())
    if len(tokens) != needed:
        raise RawError(f"{path}: ascii data has extra fields after point {points - 1}")

    rows = [tokens[k:k + len(names) + 1] for k in range(0, needed, len(names) + 1)]
    values = np.empty((points, len(names)), dtype=complex if complex_data else float)
    for index, row in enumerate(rows):
        if row[0] != str(index):
            raise RawError(f"{path}: ascii point {index} is labelled {row[0]!r}")
        try:
            if complex_data:
                values[index] = [complex(*map(float, field.split(","))) for field in row[1:]]
            else:
                values[index] = [float(field) for field in row[1:]]
        except (TypeError, ValueError):
            raise RawError(f"{path}: garbled value at ascii point {index}") from None
    return values, pos


# -----------------------------------------------------------------------------
# Reader
# -----------------------------------------------------------------------------

def read_raw(path):
    """Vectors of the last plot of an ngspice raw file, keyed by lower-case name.

    Binary and ascii files, real and complex, are read. In a complex plot the
    scale (frequency) is returned as a real vector.
    """
    try:
        with open(path, "rb") as stream:
            data = stream.read()
    except OSError as error:
        raise RawError(f"{path}: cannot read ({error.strerror})") from None

    plot = None
    pos = 0
    while True:
        while pos < len(data) and data[pos:pos + 1].isspace():
            pos += 1
        if pos >= len(data):
            break
        names, points, complex_data, kind, pos = _header(data, pos, path)
        read = _binary if kind == "Binary" else _ascii
        values, pos = read(data, pos, names, points, complex_data, path)
        plot = (names, values, complex_data)

    if plot is None:
        raise RawError(f"{path}: file is empty")

    names, values, complex_data = plot
    vectors = {name: values[:, index] for index, name in enumerate(names)}
    if complex_data:
        vectors[names[0]] = vectors[names[0]].real.copy()
    return vectors
