"""Reader for ngspice raw files (binary or ASCII, real data)."""

import numpy as np


class RawError(ValueError):
    pass


def read_raw(path):
    with open(path, "rb") as handle:
        data = handle.read()
    if not data:
        raise RawError(f"{path}: empty file")

    header = {}
    names = []
    offset = 0
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            raise RawError(f"{path}: header ends before the data")
        line = data[offset:end].decode("latin-1").rstrip("\r")
        offset = end + 1
        if line.startswith("Variables:"):
            count = _count(header, "No. Variables", path)
            for _ in range(count):
                end = data.find(b"\n", offset)
                if end < 0:
                    raise RawError(f"{path}: variable list cut short")
                fields = data[offset:end].decode("latin-1").split()
                offset = end + 1
                if len(fields) < 3:
                    raise RawError(f"{path}: garbled variable line {fields}")
                names.append(_canonical(fields[1]))
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            kind = line.split(":")[0]
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip()] = value.strip()

    variables = _count(header, "No. Variables", path)
    points = _count(header, "No. Points", path)
    if len(names) != variables:
        raise RawError(f"{path}: {len(names)} names for {variables} variables")
    if "complex" in header.get("Flags", "").lower():
        raise RawError(f"{path}: complex data is not supported")

    if kind == "Binary":
        need = variables * points * 8
        block = data[offset:offset + need]
        if len(block) != need:
            raise RawError(f"{path}: {len(block)} bytes of data, {need} expected")
        table = np.frombuffer(block, dtype="<f8").reshape(points, variables)
    else:
        tokens = data[offset:].split()
        table = np.empty((points, variables))
        position = 0
        try:
            for row in range(points):
                position += 1  # point index
                for column in range(variables):
                    table[row, column] = float(tokens[position])
                    position += 1
        except (IndexError, ValueError) as error:
            raise RawError(f"{path}: garbled ASCII data ({error})") from None

    if points < 2:
        raise RawError(f"{path}: only {points} points")
    waves = {name: table[:, column].copy() for column, name in enumerate(names)}
    time = waves.get("time")
    if time is None:
        raise RawError(f"{path}: no time vector")
    if np.any(np.diff(time) < 0) or not np.all(np.isfinite(table)):
        raise RawError(f"{path}: time runs backwards or data is not finite")
    return waves


def _count(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise RawError(f"{path}: header has no valid '{key}'") from None


def _canonical(name):
    """Node voltages by their net name, branch currents as i(source)."""
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    if name.endswith("#branch"):
        return f"i({name[:-7]})"
    return name
