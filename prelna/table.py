"""Tables written by ngspice wrdata, and checks on the traces read from them."""

from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    """A measurement that has no sound answer for its input."""


def read_table(path, names):
    """Read a wrdata table written with wr_singlescale and wr_vecnames.

    Returns the scale under its own name (e.g. "time") and each requested
    vector under the name it was asked by. Names match without regard to case.
    ngspice writes a complex vector as two columns under the same name (real,
    then imaginary), and such a pair is returned as one complex array.
    """
    if isinstance(names, str):
        names = [names]

    try:
        with open(path, encoding="ascii", errors="replace") as file:
            text = file.read()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    raw = text.split("\n")
    lines = [(number, line.split()) for number, line in enumerate(raw, 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasurementError(f"{path} is empty")

    # header
    (_, header), *rows = lines
    if all(_is_number(token) for token in header):
        raise MeasurementError(f"{path} has no line of vector names (set wr_vecnames before wrdata)")
    if not rows:
        raise MeasurementError(f"{path} has a header but no data")

    # rows
    width = len(header)
    for number, fields in rows:
        if len(fields) != width:
            raise MeasurementError(f"{path} line {number}: {len(fields)} fields where the header names {width}")

    # wrdata ends every row with a newline. A row cut inside its last field can
    # still parse as a wrong number, so a last row without one fails.
    if raw[-1].strip():
        raise MeasurementError(f"{path} line {rows[-1][0]} has no line end: the file is truncated")
    try:
        values = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        for number, fields in rows:
            for field in fields:
                if not _is_number(field):
                    raise MeasurementError(f"{path} line {number}: '{field}' is not a number") from None
        raise
    bad = np.argwhere(~np.isfinite(values))
    if bad.size:
        row, column = bad[0]
        raise MeasurementError(f"{path} line {rows[row][0]}: {header[column]} is {values[row, column]}")

    # scale
    scale = values[:, 0]
    backward = np.flatnonzero(np.diff(scale) <= 0)
    if backward.size:
        row = backward[0] + 1
        raise MeasurementError(f"{path} line {rows[row][0]}: {header[0]} {scale[row]:.9g} "
                               f"does not increase on {scale[row - 1]:.9g}")

    # columns
    lower = [token.lower() for token in header]
    table = {lower[0]: scale}
    for name in names:
        columns = [index for index, token in enumerate(lower) if token == name.lower()]
        if not columns:
            raise MeasurementError(f"{path} has no vector {name}, only {' '.join(header)}")
        if len(columns) == 1:
            table[name] = values[:, columns[0]]
        elif len(columns) == 2 and columns[1] == columns[0] + 1:
            table[name] = values[:, columns[0]] + 1j * values[:, columns[1]]
        else:
            raise MeasurementError(f"{path} names {name} in {len(columns)} columns that are not a complex pair")
    return table


def read_values(path, names):
    """Reads 'name = number' lines, as ngspice's echo writes them; each name exactly once."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}")
    return parse_values(text.splitlines(), names, path)


def parse_values(lines, names, source):
    """The named values of 'name = number' lines; any other line that is not blank fails."""
    values = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        name, equals, text = line.partition("=")
        name = name.strip()
        if not equals or not name or not _is_number(text.strip()):
            raise MeasurementError(f"{source}:{number}: not a 'name = number' line: {line!r}")
        if name in values:
            raise MeasurementError(f"{source}:{number}: {name} is given twice")
        values[name] = float(text)
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"{source}: missing {', '.join(missing)}")
    if not all(np.isfinite(values[name]) for name in names):
        raise MeasurementError(f"{source}: a value is not finite")
    return {name: values[name] for name in names}


def check_trace(scale, *traces):
    """Return the scale and traces as arrays, or fail unless they form a sound record."""
    try:
        scale = np.asarray(scale, dtype=float)
        traces = [np.asarray(trace) for trace in traces]
        traces = [trace if np.iscomplexobj(trace) else trace.astype(float) for trace in traces]
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"a trace is not numeric: {error}") from None

    if scale.ndim != 1 or scale.size < 2:
        raise MeasurementError("a trace needs a one-dimensional scale of at least two points")
    if not np.isfinite(scale).all():
        raise MeasurementError("the scale holds NaN or inf")
    if (np.diff(scale) <= 0).any():
        raise MeasurementError("the scale does not increase strictly")
    for trace in traces:
        if trace.shape != scale.shape:
            raise MeasurementError(f"a trace of shape {trace.shape} does not match its scale of {scale.size} points")
        if not np.isfinite(trace).all():
            raise MeasurementError("a trace holds NaN or inf")
    return (scale, *traces)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
