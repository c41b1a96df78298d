import math
from pathlib import Path

import numpy as np

UNIFORM_STEP = 5e-12


class MeasureError(Exception):
    pass


class Waveform:
    def __init__(self, path, columns):
        self.path = Path(path)
        self.columns = columns
        self.time = columns["time"]

    def __getitem__(self, name):
        if name not in self.columns:
            raise MeasureError(
                f"{self.path}: no column {name!r} (columns: {' '.join(self.columns)})"
            )
        return self.columns[name]

    def names(self, prefix):
        return [name for name in self.columns if name.startswith(prefix)]

    def check_window(self, start, length, max_step=None):
        check_window(self.time, start, length, max_step, source=str(self.path))


def read_wrdata(path, required=()):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"missing file {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None

    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: empty file")

    header = lines[0].split()
    if not header or header[0] != "time":
        raise MeasureError(
            f"{path}: first line must be a header of column names starting with 'time'"
            " (write with wr_vecnames)"
        )
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: repeated column name in header {' '.join(header)}")
    missing = [name for name in required if name not in header]
    if missing:
        raise MeasureError(
            f"{path}: missing column(s) {' '.join(missing)} (columns: {' '.join(header)})"
        )

    body = lines[1:]
    if len(body) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")
    tokens = []
    for number, line in enumerate(body, start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(
                f"{path}: line {number} has {len(fields)} fields, header has {len(header)}"
            )
        tokens.extend(fields)
    try:
        table = np.array(tokens, dtype=float).reshape(len(body), len(header))
    except ValueError:
        for number, line in enumerate(body, start=2):
            for field in line.split():
                try:
                    float(field)
                except ValueError:
                    raise MeasureError(
                        f"{path}: line {number}: not a number: {field!r}"
                    ) from None
        raise MeasureError(f"{path}: unparsed numbers") from None
    bad = ~np.isfinite(table)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise MeasureError(
            f"{path}: line {row + 2}: non-finite value in column {header[column]!r}"
        )

    time = table[:, 0]
    steps = np.diff(time)
    if (steps <= 0).any():
        row = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(
            f"{path}: line {row + 2}: time {time[row]:.6e} does not increase"
            f" (previous {time[row - 1]:.6e})"
        )
    return Waveform(path, {name: table[:, index] for index, name in enumerate(header)})


def check_window(time, start, length, max_step=None, source="waveform"):
    if not length > 0:
        raise MeasureError(f"{source}: window length must be positive")
    stop = start + length
    tolerance = 1e-9 * length
    if time[0] > start + tolerance or time[-1] < stop - tolerance:
        raise MeasureError(
            f"{source}: window {start * 1e9:.3f} to {stop * 1e9:.3f} ns runs past the data"
            f" ({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)"
        )
    if max_step is None:
        return

    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    last = min(int(np.searchsorted(time, stop, side="left")), len(time) - 1)
    steps = np.diff(time[first:last + 1])
    if len(steps) == 0 or steps.max() > max_step * (1 + 1e-9):
        largest = steps.max() if len(steps) else length
        raise MeasureError(
            f"{source}: too few rows in the window: raw step {largest * 1e12:.2f} ps"
            f" exceeds {max_step * 1e12:.2f} ps"
        )


def primitive(time, values, points):
    """Running trapezoidal integral of the raw samples, evaluated at arbitrary points."""
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    points = np.asarray(points, dtype=float)
    index = np.clip(np.searchsorted(time, points, side="right") - 1, 0, len(time) - 2)
    offset = points - time[index]
    slope = (values[index + 1] - values[index]) / (time[index + 1] - time[index])
    value_at = values[index] + slope * offset
    return cumulative[index] + offset * (values[index] + value_at) / 2


def average(time, values, start, length):
    check_window(time, start, length)
    ends = primitive(time, values, [start, start + length])
    return float((ends[1] - ends[0]) / length)


def minimum(time, values, start, length):
    check_window(time, start, length)
    stop = start + length
    inside = values[(time >= start) & (time <= stop)]
    edges = np.interp([start, stop], time, values)
    return float(min(inside.min(initial=np.inf), edges.min()))


def uniform_points(length, step=UNIFORM_STEP):
    count = math.ceil(length / step * (1 - 1e-12))
    return count + count % 2


def resample(time, values, start, length, step=UNIFORM_STEP):
    check_window(time, start, length)
    count = uniform_points(length, step)
    grid = start + np.arange(count) * (length / count)
    return np.interp(grid, time, values)
