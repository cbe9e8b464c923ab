# Waveform table access

import math
import re
import sys

import numpy as np


class MeasureError(Exception):
    pass


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def quantity(text):
    """Parse a number with an optional f, p, n, u or m suffix (SPICE style)."""
    match = re.fullmatch(r"\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*([fpnumFPNUM]?)[sS]?\s*", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    value = float(match.group(1)) * SCALE.get(match.group(2).lower(), 1.0)
    if not math.isfinite(value):
        raise ValueError(f"not a finite number: {text}")
    return value


def vector_key(name):
    # ngspice writes a branch current as i(vname) or vname#branch
    name = name.strip().lower()
    current = re.fullmatch(r"i\((.+)\)", name)
    if current:
        return current.group(1) + "#branch"
    return name


class Table:
    def __init__(self, path, names, data):
        self.path = path
        self.names = names
        self.data = data

    @property
    def time(self):
        return self.data[:, 0]

    def column(self, name):
        keys = [vector_key(candidate) for candidate in self.names]
        if vector_key(name) not in keys:
            raise MeasureError(f"{self.path}: no column '{name}' (columns: {' '.join(self.names)})")
        return self.data[:, keys.index(vector_key(name))]

    def signal(self, name, minus=None):
        values = self.column(name)
        if minus is not None:
            values = values - self.column(minus)
        return values

    def label(self, name, minus=None):
        return name if minus is None else f"{name}-{minus}"


def read_table(path, scale="time"):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path} is not a text file") from None

    rows = [(number, line) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise MeasureError(f"{path} is empty")
    names = rows[0][1].split()
    if names[0].lower() != scale:
        raise MeasureError(f"{path}: the first column is '{names[0]}', not {scale} "
                           "(write it with wr_singlescale and wr_vecnames)")

    # parse the rows
    values = []
    for number, line in rows[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields where the header "
                               f"names {len(names)}: '{line.strip()[:80]}'")
        try:
            values.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path} line {number}: cannot parse '{line.strip()[:80]}'") from None
    if len(values) < 2:
        raise MeasureError(f"{path}: too few points ({len(values)})")
    data = np.array(values)

    # reject NaN, infinity and time running backwards
    bad = np.argwhere(~np.isfinite(data))
    if len(bad):
        row, column = bad[0]
        raise MeasureError(f"{path} line {rows[row + 1][0]}: {names[column]} is {data[row, column]} "
                           f"({len(bad)} values are not finite)")
    backwards = np.flatnonzero(np.diff(data[:, 0]) < 0)
    if len(backwards):
        row = backwards[0] + 1
        raise MeasureError(f"{path} line {rows[row + 1][0]}: time runs backwards")
    if data[-1, 0] <= data[0, 0]:
        raise MeasureError(f"{path}: the time column does not advance")
    return Table(path, names, data)


def write_table(path, names, columns):
    """Write columns in the wrdata layout that read_table expects."""
    data = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15s}" for name in names) + "\n")
        for row in data:
            handle.write(" " + "  ".join(f"{value:.8e}" for value in row) + " \n")


def check_span(time, first, last, what):
    # allow for the last printed digit of ngspice's time column
    slack = 1e-8 * max(abs(first), abs(last), last - first)
    if first < time[0] - slack or last > time[-1] + slack:
        raise MeasureError(f"{what} needs {first:.6g} s to {last:.6g} s, "
                           f"the data covers {time[0]:.6g} s to {time[-1]:.6g} s")


def check_density(time, first, last, needed, what):
    # A few points across a span interpolate to a clean line, which would pass.
    check_span(time, first, last, what)
    count = np.count_nonzero((time >= first) & (time <= last))
    if count < needed:
        raise MeasureError(f"too few points for {what}: {count} between {first:.6g} s and "
                           f"{last:.6g} s, at least {needed} needed")


def sample(time, values, at, what="sampling"):
    at = np.asarray(at, dtype=float)
    check_span(time, at.min(), at.max(), what)
    return np.interp(at, time, values)


def interval_averages(time, values, edges, what="averaging"):
    """Exact averages of the piecewise-linear waveform between consecutive edges."""
    edges = np.asarray(edges, dtype=float)
    check_span(time, edges[0], edges[-1], what)
    edges = np.clip(edges, time[0], time[-1])

    # integrate by trapezoid up to each simulator point
    step = np.diff(time)
    area = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * step)))

    # add the part of the segment before each edge
    index = np.clip(np.searchsorted(time, edges, side="right") - 1, 0, len(time) - 2)
    offset = edges - time[index]
    width = step[index]
    slope = np.divide(values[index + 1] - values[index], width,
                      out=np.zeros_like(width), where=width > 0)
    integral = area[index] + values[index] * offset + 0.5 * slope * offset ** 2
    return np.diff(integral) / np.diff(edges)


def result(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is {value}, nothing to report")
    print(f"{name} = {value:.8g}")


def run(main, argv=None):
    try:
        main(argv)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
