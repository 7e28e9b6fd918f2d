"""Reader for ngspice raw files"""
import numpy as np


def read(path):
    """Vectors of the first plot of an ngspice raw file (binary or ASCII), by lower-case name."""
    with open(path, "rb") as f:
        data = f.read()
    names = []
    points = variables = None
    pos = 0
    is_complex = False
    while True:
        end = data.index(b"\n", pos)
        line = data[pos:end].decode("latin-1")
        pos = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "flags":
            is_complex = "complex" in value.lower()
        elif key == "no. variables":
            variables = int(value)
        elif key == "no. points":
            points = int(value)
        elif key == "variables":
            for _ in range(variables):
                end = data.index(b"\n", pos)
                fields = data[pos:end].decode("latin-1").split()
                pos = end + 1
                names.append(fields[1].lower())
        elif key == "binary":
            if is_complex:
                raise ValueError("complex raw files are not read here")
            count = points * variables
            values = np.frombuffer(data, dtype="<f8", count=count, offset=pos)
            if values.size != count:
                raise ValueError("raw file is truncated")
            table = values.reshape(points, variables)
            return {name: table[:, i].copy() for i, name in enumerate(names)}
        elif key == "values":
            text = data[pos:].decode("latin-1").split()
            table = np.zeros((points, variables))
            index = 0
            for p in range(points):
                index += 1          # point number
                for v in range(variables):
                    table[p, v] = float(text[index].split(",")[0])
                    index += 1
            return {name: table[:, i].copy() for i, name in enumerate(names)}
        if variables is not None and points == 0:
            raise ValueError("raw file holds no points")
