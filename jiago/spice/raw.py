# ===========================================================================
# raw.py
# Reader of ngspice binary raw files
# ===========================================================================
from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """Vectors of the first real plot of a binary raw file, by name."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: raw file not found")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: no binary section (was filetype=binary set?)")
    header = data[:marker].decode("latin-1").splitlines()

    fields, names, in_variables = {}, [], False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit():
                raise RawError(f"{path}: unreadable variable line {line!r}")
            names.append(parts[1])
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        else:
            fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise RawError(f"{path}: complex plots are not read")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: header lacks the variable or point count") from None
    if len(names) != count:
        raise RawError(f"{path}: {len(names)} variables listed, {count} announced")

    body = data[marker + len(b"Binary:\n"):]
    expected = count * points * 8
    if len(body) < expected:
        raise RawError(f"{path}: {len(body)} bytes of data, {expected} expected (truncated)")
    values = np.frombuffer(body[:expected], dtype="<f8").reshape(points, count)
    return {name: values[:, index].copy() for index, name in enumerate(names)}
