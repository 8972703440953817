# =============================================================================
# raw.py  reader for ngspice binary raw files
# =============================================================================

from pathlib import Path

import numpy as np

from .measure import MeasureError


def read(path):
    """Vectors of the first real plot of a binary raw file, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no raw file at {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path} is not a binary ngspice raw file")
    header = data[:marker].decode("latin-1").split("\n")

    fields, names, reading = {}, [], False
    for line in header:
        if reading and line.startswith(("\t", " ")):
            words = line.split()
            if len(words) < 3:
                raise MeasureError(f"{path}: garbled variable line {line!r}")
            names.append(words[1].lower())
            continue
        reading = False
        key, _, value = line.partition(":")
        if key == "Variables":
            reading = True
        elif key:
            fields[key.strip()] = value.strip()

    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header lacks the variable or point count") from None
    if "complex" in fields.get("Flags", ""):
        raise MeasureError(f"{path}: complex plots are not read here")
    if len(names) != count:
        raise MeasureError(f"{path}: {len(names)} variables listed, {count} announced")

    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * count * points:
        raise MeasureError(f"{path}: the data stop short ({len(body)} bytes for {points} points)")
    table = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    return {name: table[:, index].copy() for index, name in enumerate(names)}
