"""ngspice raw file reader"""
import numpy as np


class RawError(ValueError):
    pass


def read_raw(path):
    """Vectors of the first plot in an ngspice raw file, by lower-case name."""
    with open(path, "rb") as handle:
        data = handle.read()

    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends without data")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.startswith("Variables:"):
            count = int(header.get("no. variables", "0"))
            if count < 1:
                raise RawError(f"{path}: no variables")
            for _ in range(count):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawError(f"{path}: garbled variable line")
                names.append(fields[1].lower())
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            kind = line[:-1].lower()
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip().lower()] = value.strip()

    if "complex" in header.get("flags", "").lower():
        raise RawError(f"{path}: complex data is not read here")
    points = int(header.get("no. points", "-1"))
    if points < 1 or not names:
        raise RawError(f"{path}: no points")

    width = len(names)
    if kind == "binary":
        available = (len(data) - position) // 8
        if available < points * width:
            raise RawError(f"{path}: {available} values for {points} x {width}")
        body = np.frombuffer(data, dtype="<f8", count=points * width, offset=position)
        table = body[: points * width].reshape(points, width)
    else:
        tokens = data[position:].split()
        values = []
        for token in tokens:
            text = token.decode("latin-1")
            if "\t" in text:
                continue
            try:
                values.append(float(text))
            except ValueError:
                continue
        # every point starts with its index, then the values
        step = width + 1
        if len(values) < points * step:
            raise RawError(f"{path}: {len(values)} values for {points} x {width}")
        table = np.array(values[: points * step]).reshape(points, step)[:, 1:]

    return {name: table[:, index].copy() for index, name in enumerate(names)}
