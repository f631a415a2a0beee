"""Writers of small ngspice-style wrdata files for the tests."""

import numpy as np


def write(path, columns):
    """columns: list of (name, array); a complex array takes two columns."""
    names, data = [], []
    for name, values in columns:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    rows = np.column_stack(data)
    with open(path, "w") as handle:
        handle.write(" " + "  ".join(f"{name:<18}" for name in names) + "\n")
        for row in rows:
            handle.write(" " + "  ".join(f"{value: .12e}" for value in row) + "\n")
    return path
