"""Reader for ngspice raw files (binary or ascii, real data)."""
from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """Return {name: numpy array} of the first plot in an ngspice raw file.

    Names are lower case as ngspice writes them (v(x.y) is stored as x.y, currents as src#branch).
    """
    data = Path(path).read_bytes()
    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header has no data section")
        line = data[position:end].decode("latin-1")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = int(header.get("no. variables", "-1"))
            if count <= 0:
                raise RawError(f"{path}: no variable count before the variable list")
            for _ in range(count):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawError(f"{path}: garbled variable line {fields}")
                names.append(fields[1].lower())
            continue
        if key in ("binary", "values"):
            kind = key
            break
        header[key] = value.strip()
    if "complex" in header.get("flags", "").lower():
        raise RawError(f"{path}: complex data is not read here")
    points = int(header.get("no. points", "-1"))
    if points <= 0 or not names:
        raise RawError(f"{path}: no points")
    if kind == "binary":
        need = points * len(names) * 8
        block = data[position:position + need]
        if len(block) != need:
            raise RawError(f"{path}: {len(block)} bytes of data where {need} were expected")
        table = np.frombuffer(block, dtype="<f8").reshape(points, len(names))
    else:
        values = data[position:].decode("latin-1").split()
        numbers = [float(v) for i, v in enumerate(values) if i % (len(names) + 1) != 0]
        if len(numbers) != points * len(names):
            raise RawError(f"{path}: ascii data of the wrong length")
        table = np.array(numbers).reshape(points, len(names))
    return {name: table[:, i].copy() for i, name in enumerate(names)}
