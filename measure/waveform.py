import os
import pathlib
import sys

import numpy as np


class WaveformError(RuntimeError):
    pass


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    return pathlib.Path(folder) if folder else pathlib.Path.cwd()


def read_table(path):
    """Columns of a wrdata file by vector name; the first is the scale."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such table; the simulation did not write it")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two rows")
    names = lines[0].split()
    try:
        values = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise WaveformError(f"{path}: unparsed row ({error})") from error
    if values.ndim != 2 or values.shape[1] != len(names):
        raise WaveformError(f"{path}: rows do not match the {len(names)} named columns")
    if not np.all(np.isfinite(values)):
        raise WaveformError(f"{path}: values that are not finite")
    return {name.lower(): values[:, column] for column, name in enumerate(names)}


def at(table, name, times):
    """A vector interpolated at the given times, which must lie inside the run."""
    scale = next(iter(table.values()))
    if name not in table:
        raise WaveformError(f"no vector {name} in the table")
    times = np.atleast_1d(times)
    if times.min() < scale[0] or times.max() > scale[-1]:
        raise WaveformError(f"{name}: asked at {times.max():.4g} s, beyond the run's {scale[-1]:.4g} s")
    return np.interp(times, scale, table[name])


def mean(table, name, start=None, stop=None):
    """Time average of a vector over [start, stop] (the whole run by default)."""
    scale = next(iter(table.values()))
    start = scale[0] if start is None else start
    stop = scale[-1] if stop is None else stop
    if not stop > start:
        raise WaveformError("empty averaging window")
    grid = np.linspace(start, stop, 20001)
    return np.trapezoid(at(table, name, grid), grid) / (stop - start)


def run_post(main, name, errors=(WaveformError,)):
    """Run a post script's main; a measurement that cannot be made exits non-zero."""
    try:
        main()
    except errors as error:
        sys.exit(f"{name}: {error}")
