# Waveform files

from pathlib import Path

import numpy as np

from .errors import MeasurementError


def read_lines(path):
    """Lines of a text file, or an error that names the file."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        return path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None


def read(path, required_columns=(), min_rows=2, scale="time"):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from column name to a numpy array, with the scale ("time", or the
    frequency or sweep of an ac or dc file) first.
    """
    path = Path(path)
    lines = read_lines(path)

    # Split the header from the rows
    numbered = [(number, line.split()) for number, line in enumerate(lines, start=1)]
    numbered = [(number, fields) for number, fields in numbered if fields]
    if not numbered:
        raise MeasurementError(f"{path}: empty file")
    _, names = numbered[0]
    rows = numbered[1:]

    # Check the header
    if names[0] != scale:
        raise MeasurementError(
            f"{path}: first column is '{names[0]}', expected '{scale}' "
            "(write the file with wr_singlescale and wr_vecnames)"
        )
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasurementError(f"{path}: repeated columns {', '.join(repeated)}")
    missing = [name for name in required_columns if name not in names]
    if missing:
        raise MeasurementError(f"{path}: missing columns {', '.join(missing)}")
    if len(rows) < min_rows:
        raise MeasurementError(f"{path}: {len(rows)} rows, at least {min_rows} needed")

    # Parse the rows
    for number, fields in rows:
        if len(fields) != len(names):
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} fields, expected {len(names)}"
            )
    try:
        table = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        for number, fields in rows:
            for field in fields:
                try:
                    float(field)
                except ValueError:
                    raise MeasurementError(
                        f"{path}:{number}: '{field}' is not a number"
                    ) from None
        raise

    # Reject NaN, infinities and time that does not increase
    bad = ~np.isfinite(table)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise MeasurementError(
            f"{path}:{rows[row][0]}: {names[column]} is {rows[row][1][column]}"
        )
    step = np.diff(table[:, 0])
    if (step <= 0).any():
        row = int(np.argmax(step <= 0)) + 1
        raise MeasurementError(
            f"{path}:{rows[row][0]}: {scale} {table[row, 0]:.9g} does not increase "
            f"from {table[row - 1, 0]:.9g}"
        )

    return {name: table[:, index] for index, name in enumerate(names)}


def columns(data, prefix, required=True):
    """Every column whose name starts with prefix, as a dict."""
    found = {name: value for name, value in data.items() if name.startswith(prefix)}
    if required and not found:
        raise MeasurementError(f"no column starting with '{prefix}'")
    return found


def segment(time, value, start, stop):
    """Points of the piecewise-linear waveform on [start, stop], ends interpolated."""
    if not stop > start:
        raise MeasurementError(f"empty interval {start:.6g} s to {stop:.6g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(
            f"interval {start * 1e9:.4g} ns to {stop * 1e9:.4g} ns lies outside "
            f"the waveform ({time[0] * 1e9:.4g} ns to {time[-1] * 1e9:.4g} ns)"
        )
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(
        ([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)])
    )
    return times, values


def mean_over(time, value, start, stop):
    """Time average of the waveform over [start, stop]."""
    times, values = segment(time, value, start, stop)
    area = np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2
    return float(area / (stop - start))


def peak_over(time, value, start, stop, largest=True):
    """Largest (or smallest) value of the waveform over [start, stop]."""
    _, values = segment(time, value, start, stop)
    return float(values.max() if largest else values.min())


def uniform(time, value, start, stop, points):
    """The waveform resampled on an even grid over [start, stop]."""
    segment(time, value, start, stop)
    grid = np.linspace(start, stop, points)
    return grid, np.interp(grid, time, value)
