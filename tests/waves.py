"""Waveform files for the measurement tests."""

import numpy as np


def write_wrdata(path, columns, rows=None):
    """Write {name: array} as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])[: rows or None]
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in data) + "\n")
