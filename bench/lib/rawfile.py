"""ngspice's binary raw files, one plot each."""

from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """The plot of a binary raw file as (title, {name: array}); the first vector is the scale.

    A missing, cut or garbled file raises, so a run that died part way never reads as data.
    """
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: missing")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: no binary section (was it written as ascii?)")
    header = blob[:marker].decode(errors="replace").splitlines()
    data = blob[marker + len(b"Binary:\n"):]

    fields = {}
    names = []
    reading_names = False
    for line in header:
        if reading_names:
            words = line.split()
            if len(words) >= 2 and words[0].isdigit():
                names.append(words[1])
                continue
            reading_names = False
        key, _, value = line.partition(":")
        if key.strip() == "Variables":
            reading_names = True
        else:
            fields[key.strip()] = value.strip()

    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: header lacks the variable or point count") from None
    if len(names) != count or count < 1:
        raise RawError(f"{path}: {len(names)} names listed for {count} variables")
    if "real" not in fields.get("Flags", ""):
        raise RawError(f"{path}: only real plots are read, flags {fields.get('Flags')!r}")
    expected = count * points * 8
    if len(data) != expected:
        raise RawError(f"{path}: {len(data)} data bytes, {expected} expected (cut or padded)")

    values = np.frombuffer(data, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise RawError(f"{path}: non-finite values")
    return fields.get("Title", ""), {name: values[:, index].copy() for index, name in enumerate(names)}
