"""Tables that the benches write with wrdata, and the crossings read from them."""

import os

import numpy as np


class TableError(Exception):
    pass


def read_columns(path, nodes, min_rows=2, strictly_rising=False):
    """Columns of one wrdata table by node name, time first."""
    if not os.path.exists(path):
        raise TableError(f"no table at {path}")
    with open(path) as f:
        header = f.readline().split()
        rows = [line.split() for line in f if line.strip()]
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in header]
    if not names or names[0] != "time":
        raise TableError(f"{path}: no time column in the header")
    missing = [node for node in nodes if node not in names]
    if missing:
        raise TableError(f"{path}: no column for {', '.join(missing)}")
    if len(rows) < min_rows or any(len(row) != len(names) for row in rows):
        raise TableError(f"{path}: rows missing or of the wrong length")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as err:
        raise TableError(f"{path}: garbled number") from err
    steps = np.diff(data[:, 0])
    if not np.all(np.isfinite(data)) or np.any(steps <= 0 if strictly_rising else steps < 0):
        raise TableError(f"{path}: a value is not finite or time does not rise")
    return {name: data[:, k] for k, name in enumerate(names)}


def crossings(time, value, level, direction=0):
    """Times where value crosses level, interpolated: rising (1), falling (-1) or both (0)."""
    above = value > level
    k = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        k = k[above[k + 1]]
    elif direction < 0:
        k = k[~above[k + 1]]
    return time[k] + (level - value[k]) * (time[k + 1] - time[k]) / (value[k + 1] - value[k])
