"""Reading ngspice wrdata files."""

from pathlib import Path

import numpy as np


class WaveformError(RuntimeError):
    """A simulator output file that is missing, empty or not what the bench wrote."""


def read_wrdata(path, columns, falling=False):
    """Read an ngspice wrdata file holding `columns` vectors over one scale.

    wrdata writes the scale and each vector as a pair of columns (x, y). Returns the scale and
    a list of `columns` arrays. The scale must rise, or fall for a downward sweep (`falling`).
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file; the simulation did not write it")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise WaveformError(f"{path}: not a table of numbers ({error})") from None
    if data.shape[0] < 2:
        raise WaveformError(f"{path}: fewer than two points")
    if data.shape[1] != 2 * columns:
        raise WaveformError(f"{path}: {data.shape[1]} columns, expected {2 * columns} for {columns} vectors")
    scale = data[:, 0]
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: holds values that are not finite")
    if np.any(np.diff(scale) > 0 if falling else np.diff(scale) < 0):
        raise WaveformError(f"{path}: the scale does not {'fall' if falling else 'rise'} throughout")
    return scale, [data[:, 2 * k + 1] for k in range(columns)]
