"""Reader for ngspice binary raw files."""

from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """Vectors of the first real plot, by lower-case name."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", "replace").splitlines()

    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            words = line.split()
            if len(words) < 3 or not words[0].isdigit():
                raise RawError(f"{path}: unreadable variable line '{line}'")
            names.append(words[1].lower())
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        else:
            fields[key.strip()] = value.strip()

    if "complex" in fields.get("Flags", ""):
        raise RawError(f"{path}: complex plot, a transient was expected")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: header lacks its variable or point count")
    if count != len(names) or count == 0:
        raise RawError(f"{path}: {len(names)} variables listed, {count} announced")

    body = data[marker + len(b"Binary:\n"):]
    expected = points * count * 8
    if len(body) < expected:
        raise RawError(f"{path}: {len(body)} data bytes, {expected} announced")
    table = np.frombuffer(body[:expected], dtype="<f8").reshape(points, count)
    return {name: table[:, column] for column, name in enumerate(names)}
