"""Reading ngspice ``wrdata`` files, and exact means of sampled waveforms.

A deck writes its data after ``set wr_singlescale`` and ``set wr_vecnames``: one header
line of vector names, the first ``time`` or ``frequency``, then one row of numbers per
time point. The simulator's time steps are not uniform, so every mean here is the
integral of the piecewise-linear waveform through the samples, divided by its length.

Anything that can't be measured raises MeasureError with the file and line: a missing
or empty file, a header with no names, a row with a wrong count or a non-number,
NaN or inf, a scale that does not increase.
"""

import math
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """Input that a measure cannot use. The command line tools exit non-zero on it."""


SCALES = ("time", "frequency")


def _key(name):
    """A vector name in one spelling: lower case, and i(src) for src#branch."""
    name = name.strip().lower()
    if name.endswith("#branch"):
        name = f"i({name[:-len('#branch')]})"
    return name


class Waves:
    """The vectors of one wrdata file: names, and data with one column per name."""

    def __init__(self, path, names, data):
        self.path, self.names, self.data = str(path), list(names), data

    @property
    def scale(self):
        return self.data[:, 0]

    def column(self, name):
        """The column of a vector, by name in any case; i(src) and src#branch are the same."""
        keys = [_key(each) for each in self.names]
        want = _key(name)
        if want not in keys:
            raise MeasureError(f"{self.path}: no vector {name!r} (it has: {' '.join(self.names)})")
        return self.data[:, keys.index(want)]


def read_from_zero(path):
    """A transient's wrdata file (read_wrdata) that must run over time from t = 0: (waves, t)."""
    waves = read_wrdata(path)
    if waves.names[0].lower() != "time":
        raise MeasureError(f"{path}: the data is over {waves.names[0]}, not time")
    t = waves.scale
    if abs(t[0]) > 1e-15:
        raise MeasureError(f"{path}: the data starts at {t[0]:.6g} s, not at t = 0")
    return waves, t


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames. Returns Waves."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file (did the simulation run and write it?)")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: can't be read as text: {error}") from None
    lines = [(number, line) for number, line in enumerate(text.split("\n"), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: the file is empty")
    number, header = lines[0]
    names = header.split()
    if not names:
        raise MeasureError(f"{path}:{number}: the header has no vector names")
    for name in names:
        try:
            float(name)
        except ValueError:
            continue
        raise MeasureError(f"{path}:{number}: the header holds the number {name!r}, not vector names "
                           "(write the data with 'set wr_vecnames')")
    if names[0].lower() not in SCALES:
        raise MeasureError(f"{path}:{number}: the first vector is {names[0]!r}, not time or frequency "
                           "(write the data with 'set wr_singlescale')")
    keys = [_key(name) for name in names]
    if len(set(keys)) != len(keys):
        raise MeasureError(f"{path}:{number}: a vector name appears twice in the header: {header.strip()}")
    rows = [line.split() for _, line in lines[1:]]
    counts = np.fromiter(map(len, rows), dtype=int, count=len(rows))
    for index in np.flatnonzero(counts != len(names))[:1]:
        raise MeasureError(f"{path}:{lines[index + 1][0]}: the row has {counts[index]} values, the header {len(names)} names")
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows; a waveform needs at least two")
    try:
        data = np.array([word for row in rows for word in row], dtype=float).reshape(len(rows), len(names))
    except ValueError:
        for index, row in enumerate(rows):
            for word in row:
                try:
                    float(word)
                except ValueError:
                    number, line = lines[index + 1]
                    raise MeasureError(f"{path}:{number}: a value is not a number: {line.strip()[:120]}") from None
        raise
    finite = np.all(np.isfinite(data), axis=1)
    for index in np.flatnonzero(~finite)[:1]:
        number, line = lines[index + 1]
        raise MeasureError(f"{path}:{number}: a value is NaN or infinite: {line.strip()[:120]}")
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0))
        raise MeasureError(f"{path}: {names[0]} does not increase from data row {bad + 1} to {bad + 2} "
                           f"({data[bad, 0]!r} then {data[bad + 1, 0]!r}); "
                           "a second sweep, or too few digits (set numdgt=10 before wrdata)")
    return Waves(path, names, data)


def check_scale(t, what="time"):
    """Fail unless t is a finite, strictly increasing vector of two or more points."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise MeasureError(f"{what} needs at least two points")
    if not np.all(np.isfinite(t)):
        raise MeasureError(f"{what} holds NaN or inf")
    if np.any(np.diff(t) <= 0):
        raise MeasureError(f"{what} does not increase")
    return t


def _pair(t, y):
    t = check_scale(t)
    y = np.asarray(y, dtype=float)
    if y.shape != t.shape:
        raise MeasureError(f"a waveform has {y.size} points, its time {t.size}")
    if not np.all(np.isfinite(y)):
        raise MeasureError("a waveform holds NaN or inf")
    return t, y


def integral_at(t, y, points):
    """Integral from t[0] to each of points of the piecewise-linear waveform (t, y)."""
    t, y = _pair(t, y)
    points = np.asarray(points, dtype=float)
    if np.any(points < t[0]) or np.any(points > t[-1]):
        raise MeasureError(f"an integration limit lies outside the data ({t[0]:.4g} to {t[-1]:.4g} s)")
    area = np.concatenate(([0.0], np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(t))))
    k = np.clip(np.searchsorted(t, points, side="right") - 1, 0, t.size - 2)
    h = points - t[k]
    slope = (y[k + 1] - y[k]) / (t[k + 1] - t[k])
    return area[k] + y[k] * h + 0.5 * slope * h * h


def window_mean(t, y, t0, t1):
    """Mean of the piecewise-linear waveform over [t0, t1], which the data must cover."""
    if not t1 > t0:
        raise MeasureError(f"an empty averaging window, {t0:.4g} to {t1:.4g} s")
    t = check_scale(t)
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"the window {t0 * 1e9:.4g} to {t1 * 1e9:.4g} ns is not covered by the data "
                           f"({t[0] * 1e9:.4g} to {t[-1] * 1e9:.4g} ns)")
    low, high = integral_at(t, y, [t0, t1])
    return (high - low) / (t1 - t0)


def moving_average(t, y, width, step=None):
    """Centred moving average over a window of the given width, on a uniform grid.

    Returns (grid, mean): grid runs from t[0] + width/2 to t[-1] - width/2 in steps of
    step (default width/8); mean[k] is the exact mean of the waveform over
    grid[k] -+ width/2.
    """
    t, y = _pair(t, y)
    if not width > 0:
        raise MeasureError(f"the averaging window must be positive, not {width!r}")
    if t[-1] - t[0] <= width:
        raise MeasureError(f"the data ({(t[-1] - t[0]) * 1e9:.4g} ns) is not longer than the averaging window")
    step = width / 8 if step is None else step
    count = int(math.floor((t[-1] - t[0] - width) / step * (1 + 1e-12))) + 1
    grid = t[0] + width / 2 + step * np.arange(count)
    grid = grid[grid <= t[-1] - width / 2]
    low = integral_at(t, y, grid - width / 2)
    high = integral_at(t, y, np.minimum(grid + width / 2, t[-1]))
    return grid, (high - low) / width


def number(text, what):
    """A float from a command-line option or environment variable, or MeasureError."""
    if text is None or str(text).strip() == "":
        raise MeasureError(f"{what} is not given")
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{what} is not finite: {text!r}")
    return value


def run_cli(program, main, argv=None):
    """Run main(argv); on MeasureError or OSError print the reason to stderr and return 1."""
    try:
        return main(argv)
    except (MeasureError, OSError) as error:
        sys.stdout.flush()
        print(f"{program}: failed: {error}", file=sys.stderr)
        return 1


def _main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(prog="python3 -m analysis.waves", description="Check a wrdata file and list its vectors.")
    parser.add_argument("data")
    args = parser.parse_args(argv)
    waves = read_wrdata(args.data)
    print(f"# {waves.path}: {waves.data.shape[0]} rows; {waves.names[0]} {waves.scale[0]:.6g} to {waves.scale[-1]:.6g}")
    for name in waves.names[1:]:
        column = waves.column(name)
        print(f"# {name}: {column.min():.6g} to {column.max():.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(run_cli("waves", _main))
