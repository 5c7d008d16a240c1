import re
from pathlib import Path

import numpy as np


class RawError(Exception):
    pass


def _vector_name(name):
    match = re.fullmatch(r"[iv]\((.*)\)", name)
    return match.group(1) if match else name


def read(path):
    """Vectors of one real plot in an ngspice binary raw file, by name."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as err:
        raise RawError(f"{path}: cannot read ({err.strerror})") from None

    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: no 'Binary:' section (not an ngspice binary raw file)")
    try:
        header = data[:marker].decode("ascii").splitlines()
    except UnicodeDecodeError:
        raise RawError(f"{path}: header is not text") from None

    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise RawError(f"{path}: unparsed variable line {line!r}")
            names.append(_vector_name(parts[1]))
            continue
        key, sep, value = line.partition(":")
        if not sep:
            raise RawError(f"{path}: unparsed header line {line!r}")
        if key == "Variables":
            in_variables = True
            continue
        fields[key.strip()] = value.strip()

    if fields.get("Flags") != "real":
        raise RawError(f"{path}: flags {fields.get('Flags')!r}, expected a real plot")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: header lacks a readable 'No. Variables' or 'No. Points'") from None
    if count != len(names) or count == 0:
        raise RawError(f"{path}: header names {len(names)} variables, 'No. Variables' says {count}")
    if len(set(names)) != len(names):
        raise RawError(f"{path}: a variable name repeats")

    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise RawError(f"{path}: {len(body)} bytes of data, expected {8 * count * points} "
                       f"for {points} points of {count} variables (truncated or garbled)")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise RawError(f"{path}: data holds NaN or infinite values")
    return {name: values[:, index].copy() for index, name in enumerate(names)}
