"""Waveform readers and helpers."""

from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


class Record:
    """Named columns of one simulation output."""

    def __init__(self, path, columns):
        self.path = Path(path)
        self.columns = columns

    @property
    def name(self):
        return self.path.name

    def __contains__(self, name):
        return name.lower() in self.columns

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.columns:
            raise MeasureError(f"{self.name} has no column {key}")
        return self.columns[key]

    @property
    def size(self):
        return len(next(iter(self.columns.values())))

    @property
    def time(self):
        return self["time"]

    def between(self, start, end):
        """Rows from start to end, as a record of their own."""
        time = self.time
        inside = (time >= start) & (time <= end)
        if inside.sum() < 2:
            raise MeasureError(
                f"{self.name}: fewer than two rows from {start * 1e9:.3f} ns to {end * 1e9:.3f} ns"
            )
        return Record(self.path, {name: values[inside] for name, values in self.columns.items()})

    def point(self, name):
        """Value of an operating-point record."""
        values = self[name]
        if len(values) != 1:
            raise MeasureError(f"{self.name} holds {len(values)} points, expected one operating point")
        return float(values[0])


def _open(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing file {path}")
    return path.read_text(errors="replace").splitlines()


def _to_floats(tokens, path, locate):
    """Convert tokens to floats, naming the place of the first bad one."""
    try:
        return np.array(tokens, dtype=float)
    except ValueError:
        for index, token in enumerate(tokens):
            try:
                float(token)
            except ValueError:
                raise MeasureError(f"{path.name}: {locate(index)}: not a number: {token!r}") from None
        raise


def _check_finite(path, columns):
    for name, values in columns.items():
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{path.name}: column {name} holds NaN or infinite values")


def _check_time(path, columns, minimum_rows):
    time = columns.get("time")
    if time is None:
        return
    if len(time) < minimum_rows:
        raise MeasureError(f"{path.name}: {len(time)} rows, too few to measure")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path.name}: time runs backwards")


def _skip_comments(lines):
    """Index of the first line after the leading '#' lines."""
    number = 0
    while number < len(lines) and lines[number].lstrip().startswith("#"):
        number += 1
    return number


def _parse_table(path, lines, number, end, scale):
    """Columns of lines[number:end], a header line and its rows."""
    if number == end or not lines[number].strip():
        raise MeasureError(f"{path.name}: no header line")

    names = lines[number].lower().split()
    if names[0] != scale:
        raise MeasureError(f"{path.name}: header does not start with {scale}: {lines[number].strip()[:60]!r}")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path.name}: repeated column names in the header")

    last = end
    while last > number + 1 and not lines[last - 1].strip():
        last -= 1

    tokens = []
    for index in range(number + 1, last):
        fields = lines[index].split()
        if len(fields) != len(names):
            raise MeasureError(f"{path.name}: line {index + 1} has {len(fields)} fields, header has {len(names)}")
        tokens.extend(fields)
    if not tokens:
        raise MeasureError(f"{path.name}: empty record, no rows after the header")

    first_row = number + 2
    table = _to_floats(tokens, path, lambda index: f"line {first_row + index // len(names)}").reshape(-1, len(names))
    columns = {name: table[:, column] for column, name in enumerate(names)}
    _check_finite(path, columns)
    _check_time(path, columns, 2)
    return Record(path, columns)


def read_table(path, scale="time"):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    lines = _open(path)
    return _parse_table(path, lines, _skip_comments(lines), len(lines), scale)


def read_tables(path, scale="time"):
    """Read the runs that wrdata appended to one file, each under its own header."""
    path = Path(path)
    lines = _open(path)
    starts = [number for number, line in enumerate(lines) if line.split()[:1] == [scale]]
    if not starts:
        raise MeasureError(f"{path.name}: no header line starting with {scale}")
    if any(line.strip() for line in lines[_skip_comments(lines) : starts[0]]):
        raise MeasureError(f"{path.name}: text before the first header line")
    ends = starts[1:] + [len(lines)]
    return [_parse_table(path, lines, start, end, scale) for start, end in zip(starts, ends)]


def read_raw(path):
    """Read an ASCII ngspice raw file with one real plot."""
    path = Path(path)
    lines = _open(path)

    # Header
    number = _skip_comments(lines)
    header = {}
    while number < len(lines) and lines[number].strip() != "Variables:":
        key, colon, value = lines[number].partition(":")
        if not colon:
            raise MeasureError(f"{path.name}: line {number + 1} is not a header line: {lines[number][:60]!r}")
        header[key.strip().lower()] = value.strip()
        number += 1
    if number == len(lines):
        raise MeasureError(f"{path.name}: no Variables section")
    if "real" not in header.get("flags", "").lower().split():
        raise MeasureError(f"{path.name}: only real ASCII raw files are read, flags {header.get('flags')!r}")
    try:
        variables = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path.name}: header lacks No. Variables or No. Points") from None

    # Variable names
    names = []
    for index in range(number + 1, number + 1 + variables):
        fields = lines[index].split() if index < len(lines) else []
        if len(fields) < 3 or fields[0] != str(len(names)):
            raise MeasureError(f"{path.name}: line {index + 1} is not a variable line")
        names.append(fields[1].lower())
    number += 1 + variables
    if number >= len(lines) or lines[number].strip() != "Values:":
        raise MeasureError(f"{path.name}: no Values section after the variables")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path.name}: repeated variable names")
    if points < 1:
        raise MeasureError(f"{path.name}: empty record, no points")

    # Values, each point an index then one value per variable
    tokens = " ".join(lines[number + 1:]).split()
    if len(tokens) != points * (variables + 1):
        raise MeasureError(
            f"{path.name}: {len(tokens)} value fields, expected {points * (variables + 1)} "
            f"for {points} points of {variables} variables"
        )
    block = np.array(tokens, dtype=object).reshape(points, variables + 1)
    expected = [str(index) for index in range(points)]
    if list(block[:, 0]) != expected:
        bad = next(index for index in range(points) if block[index, 0] != expected[index])
        raise MeasureError(f"{path.name}: point {bad} has index {block[bad, 0]!r}")
    table = _to_floats(
        list(block[:, 1:].ravel()), path, lambda index: f"point {index // variables}, {names[index % variables]}"
    ).reshape(points, variables)
    columns = {name: table[:, column] for column, name in enumerate(names)}
    _check_finite(path, columns)
    _check_time(path, columns, 2)
    return Record(path, columns)


def check_operating_point(log_path):
    """Fail when ngspice fell back to a transient operating point."""
    text = "\n".join(_open(log_path))
    if "Transient op started" in text:
        raise MeasureError(f"{Path(log_path).name}: the operating point fell back to a transient one")


def _crossing(time, values, index, level):
    """Time where the segment from index to index + 1 meets level."""
    t0, t1 = time[index], time[index + 1]
    y0, y1 = values[index], values[index + 1]
    if y1 == y0:
        return float(t1)
    return float(t0 + (level - y0) * (t1 - t0) / (y1 - y0))


def rising_edges(time, values, level):
    """Times where values go from at or below level to above it."""
    above = values > level
    return [_crossing(time, values, index, level) for index in np.flatnonzero(~above[:-1] & above[1:])]


def falling_edges(time, values, level):
    """Times where values go from above level to at or below it."""
    above = values > level
    return [_crossing(time, values, index, level) for index in np.flatnonzero(above[:-1] & ~above[1:])]


def first_above(time, values, level):
    """First time values exceed level, or None."""
    above = np.flatnonzero(values > level)
    if len(above) == 0:
        return None
    if above[0] == 0:
        return float(time[0])
    return _crossing(time, values, above[0] - 1, level)


def last_above(time, values, level):
    """Last time values exceed level, or None."""
    above = np.flatnonzero(values > level)
    if len(above) == 0:
        return None
    if above[-1] == len(values) - 1:
        return float(time[-1])
    return _crossing(time, values, above[-1], level)


def time_above(time, values, level):
    """Total time with values above level, edges interpolated."""
    total = 0.0
    for index in range(len(time) - 1):
        y0, y1 = values[index] - level, values[index + 1] - level
        span = time[index + 1] - time[index]
        if y0 > 0 and y1 > 0:
            total += span
        elif y0 > 0 or y1 > 0:
            total += span * max(y0, y1) / abs(y1 - y0)
    return float(total)


def _check_inside(time, moment, what):
    if moment < time[0] or moment > time[-1]:
        raise MeasureError(
            f"{what} at {moment * 1e9:.3f} ns is outside the record, "
            f"{time[0] * 1e9:.3f} ns to {time[-1] * 1e9:.3f} ns"
        )


def value_at(time, values, moment, what="time"):
    """Interpolated value at one moment inside the record."""
    _check_inside(time, moment, what)
    return float(np.interp(moment, time, values))


def window(time, values, start, end, what="window"):
    """Samples from start to end with interpolated end points."""
    if not end > start:
        raise MeasureError(f"{what} is empty, {start * 1e9:.3f} ns to {end * 1e9:.3f} ns")
    _check_inside(time, start, f"{what} start")
    _check_inside(time, end, f"{what} end")
    inside = (time > start) & (time < end)
    window_time = np.concatenate(([start], time[inside], [end]))
    window_values = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]))
    return window_time, window_values


def mean_over(time, values, start, end, what="window"):
    """Time average from start to end."""
    window_time, window_values = window(time, values, start, end, what)
    area = np.sum((window_values[1:] + window_values[:-1]) * np.diff(window_time)) / 2
    return float(area / (end - start))
