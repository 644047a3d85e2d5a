# ------------------------------------------------------------------------
# rawfile.py
# Reader for ngspice transient raw files
# ------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from kalo.measure import MeasureError


# ---------------------------------------------------------------- header

def _parse_header(lines, path):
    fields = {}
    variables = []
    position = 0
    while position < len(lines):
        line = lines[position]
        position += 1
        if line.strip() == "":
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise MeasureError(f"{path}: unparsable header line {line!r}")
        key = key.strip().lower()
        if key == "variables":
            count = _header_count(fields, "no. variables", path)
            for line in lines[position:position + count]:
                parts = line.split()
                if len(parts) < 3 or not parts[0].isdigit():
                    raise MeasureError(f"{path}: unparsable variable line {line!r}")
                variables.append(parts[1].lower())
            if len(variables) != count:
                raise MeasureError(f"{path}: header lists {len(variables)} of {count} variables")
            position += count
            continue
        fields[key] = value.strip()
    return fields, variables


def _header_count(fields, key, path):
    try:
        return int(fields[key])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header has no valid '{key}' line") from None


def _split_header(content, path):
    for marker, kind in ((b"Binary:\n", "binary"), (b"Values:\n", "ascii"),
                         (b"Binary:\r\n", "binary"), (b"Values:\r\n", "ascii")):
        at = content.find(marker)
        if at == 0 or (at > 0 and content[at - 1:at] == b"\n"):
            header = content[:at].decode("latin-1").splitlines()
            return header, content[at + len(marker):], kind
    raise MeasureError(f"{path}: no 'Binary:' or 'Values:' line, so not a raw file")


# ---------------------------------------------------------------- data

def _binary_values(data, points, count, path):
    size = points * count * 8
    if len(data) < size:
        raise MeasureError(f"{path}: truncated, {len(data)} of {size} data bytes")
    trailing = data[size:]
    if trailing.strip() and not trailing.lstrip().startswith(b"Title:"):
        raise MeasureError(f"{path}: {len(trailing)} bytes follow the declared data")
    return np.frombuffer(data, dtype="<f8", count=points * count).reshape(points, count)


def _ascii_values(data, points, count, path):
    text = data.decode("latin-1")
    following = text.find("Title:")
    if following >= 0:
        text = text[:following]
    tokens = text.split()
    size = points * (count + 1)
    if len(tokens) < size:
        raise MeasureError(f"{path}: truncated, {len(tokens)} of {size} values")
    if len(tokens) > size:
        raise MeasureError(f"{path}: {len(tokens) - size} values follow the declared data")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise MeasureError(f"{path}: unparsable value, complex data is not read") from None
    if np.any(table[:, 0] != np.arange(points)):
        raise MeasureError(f"{path}: point numbers are out of sequence")
    return table[:, 1:]


# ---------------------------------------------------------------- public

def read(path, names=None):
    """Vectors of an ngspice transient raw file, binary or ascii.

    Keys are the names as ngspice wrote them, lower-cased. With names given,
    only 'time' and those vectors are returned (each found as by lookup).
    """
    path = Path(path)
    try:
        content = path.read_bytes()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read raw file ({error.strerror})") from None
    if not content.strip():
        raise MeasureError(f"{path}: empty raw file")

    header, data, kind = _split_header(content, path)
    fields, variables = _parse_header(header, path)
    if "complex" in fields.get("flags", "").lower():
        raise MeasureError(f"{path}: complex data, only real transient data is read")
    if not fields.get("plotname", "").lower().startswith("transient"):
        raise MeasureError(f"{path}: plot {fields.get('plotname')!r} is not a transient")
    if not variables or variables[0] != "time":
        raise MeasureError(f"{path}: first vector is not time")
    points = _header_count(fields, "no. points", path)
    if points < 2:
        raise MeasureError(f"{path}: {points} points, no waveform")

    if kind == "binary":
        values = _binary_values(data, points, len(variables), path)
    else:
        values = _ascii_values(data, points, len(variables), path)

    vectors = {}
    for column, name in enumerate(variables):
        vectors.setdefault(name, values[:, column].copy())

    if names is not None:
        chosen = {"time": vectors["time"]}
        for name in names:
            found = _resolve(vectors, name, path)
            chosen[found] = vectors[found]
        vectors = chosen

    for name, vector in vectors.items():
        if not np.all(np.isfinite(vector)):
            raise MeasureError(f"{path}: vector {name} holds NaN or inf")
    if np.any(np.diff(vectors["time"]) <= 0):
        raise MeasureError(f"{path}: time is not strictly increasing")
    return vectors


def _aliases(name):
    name = name.strip().lower()
    aliases = [name]
    if name.startswith("v(") and name.endswith(")"):
        aliases.append(name[2:-1])
    elif name.startswith("i(") and name.endswith(")"):
        aliases.append(name[2:-1] + "#branch")
    elif name.endswith("#branch"):
        aliases.append(f"i({name[:-7]})")
    else:
        aliases.append(f"v({name})")
    return aliases


def _resolve(vectors, name, source="vectors"):
    for alias in _aliases(name):
        if alias in vectors:
            return alias
    known = ", ".join(sorted(vectors)[:8])
    raise MeasureError(f"{source}: no vector {name!r} (has {known}"
                       f"{', ...' if len(vectors) > 8 else ''})")


def lookup(vectors, name):
    """Vector by name, accepting 'out' or 'v(out)', 'i(vdd)' or 'vdd#branch'."""
    return vectors[_resolve(vectors, name)]
