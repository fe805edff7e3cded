"""The settle measure of the start-up row.

A signal has settled at the time, counted from t = 0, after which its LO-averaged value
stays within +-tol (5 %) of its final value. The final value is the exact mean of the
raw waveform over the last part of the run (final_window). The LO ripples every node at
2.44 GHz and its harmonics, so the waveform is first averaged over a centred window of a
whole number of LO periods, which cancels that ripple; the averaged value is known from
window/2 after the start to window/2 before the end. The settle time is where the
averaged value last enters the band, interpolated between grid points. A signal that is
still outside the band at the end of the averaged record has not settled: its settle
time is the end of the run, and `settled` is False.

Several signals: the worst is the latest.

A settle time counted from a later reference (a wake-up from pd's fall) takes the record from that
time on (from_time): the reference becomes t = 0, so what the signals did before it is not read.
"""

import math

import numpy as np

from analysis.waves import MeasureError, check_scale, moving_average, window_mean

F_LO = 2.44e9
TOL = 0.05


def final_value(t, y, final_window):
    """Mean of the waveform over the last final_window seconds of the run."""
    t = check_scale(t)
    if not (math.isfinite(final_window) and final_window > 0):
        raise MeasureError(f"the final window must be positive, not {final_window!r}")
    if final_window >= t[-1] - t[0]:
        raise MeasureError(f"the final window ({final_window * 1e9:.4g} ns) is not shorter than the run "
                           f"({(t[-1] - t[0]) * 1e9:.4g} ns)")
    return window_mean(t, y, t[-1] - final_window, t[-1])


def settle_time(t, y, final_window, average_window, tol=TOL, step=None, band=None):
    """Settle time of one signal. Returns dict: time (s from t = 0), final, settled (bool).

    average_window: the width of the centred moving average (a whole number of LO periods).
    step: the grid of the averaged record (default average_window / 8).
    band: an absolute band about the final value in the signal's unit, for a signal whose final
    value is near zero (default: tol times the final value).
    """
    t = check_scale(t)
    y = np.asarray(y, dtype=float)
    final = final_value(t, y, final_window)
    if band is not None:
        if not (math.isfinite(band) and band > 0):
            raise MeasureError(f"the settle band must be positive, not {band!r}")
    else:
        if not (0 < tol < 1):
            raise MeasureError(f"the settle band must be a fraction between 0 and 1, not {tol!r}")
        band = tol * abs(final)
        if not band > 0:
            raise MeasureError("the final value is zero, so a band relative to it does not exist")
    grid, mean = moving_average(t, y, average_window, step)
    error = np.abs(mean - final) - band
    outside = np.flatnonzero(error > 0)
    if outside.size == 0:
        return {"time": float(grid[0]), "final": final, "settled": True}
    last = outside[-1]
    if last == grid.size - 1:
        return {"time": float(t[-1]), "final": final, "settled": False}
    # error crosses zero between grid[last] (outside) and grid[last + 1] (inside)
    share = error[last] / (error[last] - error[last + 1])
    return {"time": float(grid[last] + share * (grid[last + 1] - grid[last])), "final": final, "settled": True}


def from_time(t, signals, start):
    """The record from start on, with start as t = 0: (t, {name: waveform}).

    The first point is the waveforms' value at start, interpolated between the samples about it;
    start = 0 returns the record as it is. start must lie inside the record.
    """
    t = check_scale(t)
    if not (math.isfinite(start) and start >= t[0]):
        raise MeasureError(f"the reference time must be a time of the record, not {start!r}")
    if start >= t[-1]:
        raise MeasureError(f"the reference time ({start * 1e9:.4g} ns) is not before the run's end "
                           f"({t[-1] * 1e9:.4g} ns)")
    if start == t[0]:
        return t - t[0], {name: np.asarray(y, dtype=float) for name, y in signals.items()}
    first = int(np.searchsorted(t, start, side="right"))
    times = np.concatenate(([start], t[first:])) - start
    cut = {}
    for name, y in signals.items():
        y = np.asarray(y, dtype=float)
        if y.shape != t.shape:
            raise MeasureError(f"the waveform {name} has {y.size} points, its time {t.size}")
        cut[name] = np.concatenate(([np.interp(start, t, y)], y[first:]))
    if times[1] <= 0:
        # start fell on a sample: drop the duplicate
        times, cut = times[1:], {name: y[1:] for name, y in cut.items()}
    return times, cut


def lo_window(periods, f_lo=F_LO):
    """The averaging window of a whole number of LO periods."""
    if int(periods) != periods or periods < 1:
        raise MeasureError(f"the averaging window must be a whole number of LO periods, not {periods!r}")
    if not (math.isfinite(f_lo) and f_lo > 0):
        raise MeasureError(f"the LO frequency must be positive, not {f_lo!r}")
    return int(periods) / f_lo


def worst_settle(t, signals, final_window, average_window, tol=TOL, bands=None):
    """Settle times of several signals ({name: waveform}), and the latest; bands gives an
    absolute band for some of them ({name: band}).

    Returns (name, time, {name: settle_time result}); an unsettled signal counts as the
    end of the run and is always the latest.
    """
    if not signals:
        raise MeasureError("no signals to time")
    bands = bands or {}
    unknown = set(bands) - set(signals)
    if unknown:
        raise MeasureError(f"a band is given for {', '.join(sorted(unknown))}, which is no signal")
    found = {name: settle_time(t, y, final_window, average_window, tol, band=bands.get(name)) for name, y in signals.items()}
    name = max(found, key=lambda key: (not found[key]["settled"], found[key]["time"]))
    return name, found[name]["time"], found


def detail_lines(details):
    """Comment lines for a worst_settle result ({latest, signals}): each signal's final value and
    settle time, then the latest."""
    lines = []
    for name, found in details["signals"].items():
        state = "settles" if found["settled"] else "never settles (the run's end is counted)"
        lines.append(f"# {name}: final {found['final']:.6g}, {state} at {found['time'] * 1e9:.2f} ns")
    return lines + [f"# latest: {details['latest']}"]
