"""Reader for ngspice raw files (binary or ASCII, real data)."""

import numpy as np


class RawError(ValueError):
    pass


class Raw:
    def __init__(self, names, data):
        self.names = names
        self.data = data
        self.index = {name.lower(): i for i, name in enumerate(names)}

    def __contains__(self, name):
        return name.lower() in self.index

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.index:
            raise RawError(f"no vector {name!r} in the raw file")
        return self.data[:, self.index[key]]

    @property
    def time(self):
        return self["time"]

    def v(self, node):
        return self[f"v({node})"] if f"v({node})" in self else self[node]


def read(path):
    with open(path, "rb") as handle:
        blob = handle.read()
    if not blob:
        raise RawError(f"{path}: empty raw file")

    header = {}
    names = []
    position = 0
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends without a data section")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.startswith("Variables:"):
            count = _count(header, path)
            for _ in range(count):
                end = blob.find(b"\n", position)
                if end < 0:
                    raise RawError(f"{path}: variable list cut short")
                fields = blob[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawError(f"{path}: garbled variable line {fields}")
                names.append(fields[1])
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            kind = line.split(":")[0]
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip()] = value.strip()
        elif line.strip():
            raise RawError(f"{path}: unparsed header line {line!r}")

    count = _count(header, path)
    if len(names) != count:
        raise RawError(f"{path}: {len(names)} variables listed, {count} declared")
    if "complex" in header.get("Flags", "").lower():
        raise RawError(f"{path}: complex data is not read here")
    try:
        points = int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: no point count") from error

    if kind == "Binary":
        expected = points * count * 8
        payload = blob[position:position + expected]
        if len(payload) != expected:
            raise RawError(f"{path}: {len(payload)} data bytes, {expected} expected")
        data = np.frombuffer(payload, dtype="<f8").reshape(points, count)
    else:
        data = _ascii_values(blob[position:].decode("latin-1"), points, count, path)

    if not np.all(np.isfinite(data)):
        raise RawError(f"{path}: data holds NaN or infinity")
    return Raw(names, data)


def _count(header, path):
    try:
        return int(header["No. Variables"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: no variable count") from error


def _ascii_values(text, points, count, path):
    tokens = text.split()
    data = np.empty((points, count))
    position = 0
    try:
        for point in range(points):
            if int(tokens[position]) != point:
                raise RawError(f"{path}: point {point} out of order")
            position += 1
            for column in range(count):
                data[point, column] = float(tokens[position].split(",")[0])
                position += 1
    except (IndexError, ValueError) as error:
        raise RawError(f"{path}: ASCII data cut short or garbled") from error
    return data
