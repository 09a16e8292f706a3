"""Waveform files written by ngspice wrdata"""
import numpy as np


class WaveformError(Exception):
    pass


def read(path, names, complex_values=False):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames) by name; ac vectors as pairs."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise WaveformError(f"{path} is empty")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveformError(f"{path} has a line that is not numbers: {error}") from error
    if table.ndim != 2 or table.shape[1] != len(header):
        raise WaveformError(f"{path} has ragged lines")
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path} holds a value that is not finite")
    columns = {}
    for wanted in names:
        matches = [i for i, name in enumerate(header) if name.lower() == wanted.lower()]
        if not matches:
            raise WaveformError(f"{path} has no column {wanted} (has {' '.join(header)})")
        if complex_values:
            if len(matches) != 2:
                raise WaveformError(f"{path} has no real and imaginary pair for {wanted}")
            columns[wanted] = table[:, matches[0]] + 1j * table[:, matches[1]]
        else:
            columns[wanted] = table[:, matches[0]]
    scale = table[:, 0]
    if np.any(np.diff(scale) < 0):
        raise WaveformError(f"{path} has a scale that runs backwards")
    return scale, columns


def require_span(time, end, path=""):
    """A run that stops before the stimulus ends gives no figure."""
    if time[-1] < end * (1 - 1e-9):
        raise WaveformError(f"waveform {path} ends at {time[-1] * 1e6:.3f} us, before {end * 1e6:.3f} us")
