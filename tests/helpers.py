import numpy as np


def write_wave(path, columns):
    """A wrdata-style file (one time column, vector names on the first line) from {name: array}."""
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        for row in table:
            stream.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path
