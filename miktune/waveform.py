# ==============================================================================
# waveform.py   reading ngspice wrdata files
# ==============================================================================

import warnings
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    """A measurement that cannot be made from its input."""


def read_wrdata(path, columns=1):
    """Time and the first `columns` vectors of an ngspice wrdata file.

    wrdata writes a scale column before every vector, so a file of n vectors
    holds 2 n columns. The scale must rise strictly."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: not a numeric wrdata file ({error})") from None
    if data.shape[0] < 3 or data.shape[1] < 2 * columns:
        raise MeasureError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                           f"expected time and {columns} vector(s)")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds values that are not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not rise strictly")
    values = [data[:, 2 * k + 1] for k in range(columns)]
    return time, values


def uniform(time, value, step):
    """The waveform on a uniform grid of the given step."""
    grid = np.arange(time[0], time[-1], step)
    return grid, np.interp(grid, time, value)
