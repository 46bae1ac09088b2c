# ngspice raw files

from pathlib import Path

import numpy as np

from .errors import MeasurementError

HEADER_END = (b"Binary:\n", b"Values:\n")


class Plot:
    """One real plot of a raw file: its name, vector names in file order and values by column."""

    def __init__(self, path, name, names, values):
        self.path = path
        self.name = name
        self.names = names
        self.values = values

    def __len__(self):
        return self.values.shape[0]

    def column(self, name):
        found = [index for index, each in enumerate(self.names) if each == name]
        if not found:
            raise MeasurementError(f"{self.path}: no vector '{name}'")
        if len(found) > 1:
            raise MeasurementError(f"{self.path}: vector '{name}' appears {len(found)} times")
        return self.values[:, found[0]]


def read(path, plot=None, min_points=2):
    """Read a raw file of one real plot written by ngspice's write, binary or ASCII.

    Names may hold spaces and may repeat, as the noise sources of OSDI devices do.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        content = path.read_bytes()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None
    if not content:
        raise MeasurementError(f"{path}: empty file")

    # Split the header from the values
    ends = [(content.find(marker), marker) for marker in HEADER_END]
    ends = [(at, marker) for at, marker in ends if at >= 0]
    if not ends:
        raise MeasurementError(f"{path}: no 'Binary:' or 'Values:' line, not an ngspice raw file")
    at, marker = min(ends)
    try:
        header = content[:at].decode("utf-8").splitlines()
    except UnicodeDecodeError:
        raise MeasurementError(f"{path}: header is not text") from None
    body = content[at + len(marker):]

    # Read the header fields
    fields = {}
    variables_from = None
    for number, line in enumerate(header):
        if line.startswith("Variables:"):
            variables_from = number + 1
            break
        key, colon, value = line.partition(":")
        if colon:
            fields[key.strip()] = value.strip()
    if variables_from is None:
        raise MeasurementError(f"{path}: no 'Variables:' line")
    name = fields.get("Plotname", "")
    if plot is not None and name != plot:
        raise MeasurementError(f"{path}: plot is '{name}', expected '{plot}'")
    if fields.get("Flags", "").split()[:1] != ["real"]:
        raise MeasurementError(f"{path}: flags '{fields.get('Flags', '')}', only real plots are read")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path}: no readable 'No. Variables' and 'No. Points'") from None

    # Read the vector names, which are tab-separated because they may hold spaces
    names = []
    for line in header[variables_from:]:
        parts = line.split("\t")
        if len(parts) < 4 or parts[0] != "" or parts[1] != str(len(names)):
            raise MeasurementError(f"{path}: variable line '{line.strip()}' is garbled")
        names.append(parts[2])
    if len(names) != count:
        raise MeasurementError(f"{path}: {len(names)} variables listed, header says {count}")

    # Read the values
    if marker == b"Binary:\n":
        expected = count * points * 8
        if len(body) != expected:
            raise MeasurementError(
                f"{path}: {len(body)} bytes of values, {expected} expected "
                f"for {points} points of {count} vectors (short or garbled file)"
            )
        values = np.frombuffer(body, dtype="<f8").reshape(points, count).copy()
    else:
        values = ascii_values(path, body, count, points)
    if points < min_points:
        raise MeasurementError(f"{path}: {points} points, at least {min_points} needed")

    # Reject NaN and infinities
    bad = ~np.isfinite(values)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise MeasurementError(f"{path}: {names[column]} is {values[row, column]} at point {row}")
    return Plot(path, name, names, values)


def ascii_values(path, body, count, points):
    try:
        tokens = body.decode("utf-8").split()
    except UnicodeDecodeError:
        raise MeasurementError(f"{path}: values are not text") from None
    if len(tokens) != points * (count + 1):
        raise MeasurementError(
            f"{path}: {len(tokens)} fields of values, {points * (count + 1)} expected "
            f"for {points} points of {count} vectors (short or garbled file)"
        )
    rows = [tokens[start:start + count + 1] for start in range(0, len(tokens), count + 1)]
    for index, row in enumerate(rows):
        if row[0] != str(index):
            raise MeasurementError(f"{path}: point {index} is numbered '{row[0]}'")
    try:
        return np.array([row[1:] for row in rows], dtype=float)
    except ValueError:
        for index, row in enumerate(rows):
            for field in row[1:]:
                try:
                    float(field)
                except ValueError:
                    raise MeasurementError(f"{path}: point {index}: '{field}' is not a number") from None
        raise
