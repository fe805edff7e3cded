"""The plan's gain measurement: a least-squares tone fit at the IF.

    y(t) ~ a cos(w t) + b sin(w t) + c + d t,   w = 2 pi f_IF,   t0 <= t <= t1
    gain_db = 20 log10( sqrt(a^2 + b^2) / (EMF/2) )

f_IF = 2 MHz and the window 200 to 600 ns are the defaults. EMF is the RF source's
peak open-circuit voltage, so EMF/2 is the incident wave into a matched port (-50 dBm
available into 50 ohm: EMF = 2 mV, EMF/2 = 1 mV). Time is absolute: a pure
A cos(w t + phi) gives a = A cos(phi), b = -A sin(phi).

The simulator's time steps are not uniform, so the fit is the continuous least
squares of the piecewise-linear waveform through the samples over the window: it
minimises the integral of the squared residual, not a sum over samples. The window is
cut at every sample and at a uniform grid of at most 1 ns, and each piece is
integrated by 3-point Gauss-Legendre quadrature (exact for the linear waveform times
the slow basis to far below 1e-6). LO-rate ripple in the data then weighs by the time
it lasts, as in the real output, and not by how many steps the simulator spent on it.
"""

import argparse
import math
import sys

import numpy as np

from analysis.waves import MeasureError, check_scale, number, read_wrdata, run_cli

F_IF = 2e6
T0, T1 = 200e-9, 600e-9
_GAUSS_X, _GAUSS_W = np.polynomial.legendre.leggauss(3)


def _nodes(t, t0, t1, piece):
    """Quadrature nodes and weights over [t0, t1], cut at every sample and at a grid of at most piece."""
    inner = t[(t > t0) & (t < t1)]
    count = max(1, int(math.ceil((t1 - t0) / piece)))
    cuts = np.unique(np.concatenate(([t0, t1], inner, np.linspace(t0, t1, count + 1))))
    left, width = cuts[:-1], np.diff(cuts)
    width = np.where(width > 0, width, 0.0)
    nodes = (left[:, None] + 0.5 * width[:, None] * (1 + _GAUSS_X[None, :])).ravel()
    weights = (0.5 * width[:, None] * _GAUSS_W[None, :]).ravel()
    return nodes, weights


def fit_tone(t, y, f=F_IF, t0=T0, t1=T1):
    """Fit a cos(w t) + b sin(w t) + c + d t over [t0, t1]. Returns a dict:
    a, b, c, d (d in units per second), amplitude sqrt(a^2 + b^2), phase_deg (of
    amplitude cos(w t + phase)) and rms_residual.
    """
    t = check_scale(t)
    y = np.asarray(y, dtype=float)
    if y.shape != t.shape:
        raise MeasureError(f"the waveform has {y.size} points, its time {t.size}")
    if not np.all(np.isfinite(y)):
        raise MeasureError("the waveform holds NaN or inf")
    if not (math.isfinite(f) and f > 0):
        raise MeasureError(f"the fit frequency must be positive, not {f!r}")
    if not (math.isfinite(t0) and math.isfinite(t1) and t1 > t0):
        raise MeasureError(f"an empty fit window, {t0!r} to {t1!r} s")
    slack = 1e-9 * (t1 - t0)
    if t[0] > t0 + slack or t[-1] < t1 - slack:
        raise MeasureError(f"the fit window {t0 * 1e9:.6g} to {t1 * 1e9:.6g} ns is not covered by the data "
                           f"({t[0] * 1e9:.6g} to {t[-1] * 1e9:.6g} ns)")
    t0, t1 = max(t0, t[0]), min(t1, t[-1])
    inside = np.count_nonzero((t >= t0) & (t <= t1))
    if inside < 4:
        raise MeasureError(f"only {inside} samples lie in the fit window; the fit needs the waveform itself")
    nodes, weights = _nodes(t, t0, t1, min(1e-9, 0.01 / f))
    values = np.interp(nodes, t, y)
    w, middle, half = 2 * math.pi * f, 0.5 * (t0 + t1), 0.5 * (t1 - t0)
    basis = np.column_stack([np.cos(w * nodes), np.sin(w * nodes), np.ones_like(nodes), (nodes - middle) / half])
    root = np.sqrt(weights)
    solution, _, rank, _ = np.linalg.lstsq(basis * root[:, None], values * root, rcond=None)
    if rank < 4:
        raise MeasureError(f"the fit at {f:.6g} Hz over {t0 * 1e9:.6g} to {t1 * 1e9:.6g} ns is singular")
    a, b, c_mid, d_scaled = solution
    d = d_scaled / half
    residual = values - basis @ solution
    amplitude = math.hypot(a, b)
    return {
        "a": float(a), "b": float(b), "c": float(c_mid - d * middle), "d": float(d),
        "amplitude": amplitude,
        "phase_deg": math.degrees(math.atan2(-b, a)),
        "rms_residual": float(math.sqrt(np.sum(weights * residual**2) / (t1 - t0))),
    }


def fit_lines(t, y, freqs, t0=T0, t1=T1):
    """Least squares of cosines and sines at freqs, an offset and a drift over [t0, t1].

    The residual's integral over the window is minimised, as analysis.gainfit does for one
    tone. Returns {f: {a, b, amplitude, phase_deg}} (amplitude cos(w t + phase)), the rms
    residual as 'rms_residual' and the constant at the window's middle as 'offset'."""
    t = check_scale(t)
    y = np.asarray(y, dtype=float)
    if y.shape != t.shape:
        raise MeasureError(f"the waveform has {y.size} points, its time {t.size}")
    if not np.all(np.isfinite(y)):
        raise MeasureError("the waveform holds NaN or inf")
    freqs = tuple(float(f) for f in freqs)
    if not freqs or not all(math.isfinite(f) and f > 0 for f in freqs) or len(set(freqs)) != len(freqs):
        raise MeasureError(f"the fit frequencies must be distinct and positive, not {freqs!r}")
    if not (math.isfinite(t0) and math.isfinite(t1) and t1 > t0):
        raise MeasureError(f"an empty fit window, {t0!r} to {t1!r} s")
    slack = 1e-9 * (t1 - t0)
    if t[0] > t0 + slack or t[-1] < t1 - slack:
        raise MeasureError(f"the fit window {t0 * 1e9:.6g} to {t1 * 1e9:.6g} ns is not covered by the data "
                           f"({t[0] * 1e9:.6g} to {t[-1] * 1e9:.6g} ns)")
    t0, t1 = max(t0, t[0]), min(t1, t[-1])
    unknowns = 2 * len(freqs) + 2
    inside = np.count_nonzero((t >= t0) & (t <= t1))
    if inside < 2 * unknowns:
        raise MeasureError(f"only {inside} samples lie in the fit window for {unknowns} unknowns")
    nodes, weights = _nodes(t, t0, t1, min(1e-9, 0.01 / max(freqs)))
    values = np.interp(nodes, t, y)
    middle, half = 0.5 * (t0 + t1), 0.5 * (t1 - t0)
    columns = []
    for f in freqs:
        w = 2 * math.pi * f
        columns += [np.cos(w * nodes), np.sin(w * nodes)]
    basis = np.column_stack(columns + [np.ones_like(nodes), (nodes - middle) / half])
    root = np.sqrt(weights)
    solution, _, rank, _ = np.linalg.lstsq(basis * root[:, None], values * root, rcond=None)
    if rank < unknowns:
        raise MeasureError(f"the fit at {freqs} Hz over {t0 * 1e9:.6g} to {t1 * 1e9:.6g} ns is singular")
    residual = values - basis @ solution
    lines = {}
    for index, f in enumerate(freqs):
        a, b = solution[2 * index], solution[2 * index + 1]
        lines[f] = {"a": float(a), "b": float(b), "amplitude": math.hypot(a, b),
                    "phase_deg": math.degrees(math.atan2(-b, a))}
    lines["rms_residual"] = float(math.sqrt(np.sum(weights * residual**2) / (t1 - t0)))
    lines["offset"] = float(solution[-2])
    return lines



def gain_db(t, y, emf, f=F_IF, t0=T0, t1=T1):
    """20 log10 of the fitted amplitude over EMF/2 (the incident wave of the port)."""
    if not (math.isfinite(emf) and emf > 0):
        raise MeasureError(f"the source EMF must be positive, not {emf!r}")
    amplitude = fit_tone(t, y, f, t0, t1)["amplitude"]
    if not amplitude > 0:
        raise MeasureError("the fitted amplitude is zero: no tone at the IF")
    return 20 * math.log10(amplitude / (emf / 2))


def _main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m analysis.gainfit",
                                     description="Fit the IF tone of a differential pair of vectors in a wrdata file.")
    parser.add_argument("data")
    parser.add_argument("plus", help="vector name, e.g. v(out_ip)")
    parser.add_argument("minus", nargs="?", help="vector name, e.g. v(out_in); omit for a single-ended fit")
    parser.add_argument("--emf", required=True, help="peak open-circuit voltage of the RF source, V")
    parser.add_argument("--f", default=str(F_IF), help="IF frequency, Hz")
    parser.add_argument("--t0", default=str(T0), help="window start, s")
    parser.add_argument("--t1", default=str(T1), help="window end, s")
    args = parser.parse_args(argv)
    waves = read_wrdata(args.data)
    y = waves.column(args.plus) - (waves.column(args.minus) if args.minus else 0.0)
    emf, f, t0, t1 = (number(getattr(args, key), f"--{key}") for key in ("emf", "f", "t0", "t1"))
    fit = fit_tone(waves.scale, y, f, t0, t1)
    print(f"# a {fit['a']:.6g} b {fit['b']:.6g} c {fit['c']:.6g} d {fit['d']:.6g}/s rms residual {fit['rms_residual']:.3g}")
    print(f"amplitude_mv = {fit['amplitude'] * 1e3:.6f}")
    print(f"gain_db = {gain_db(waves.scale, y, emf, f, t0, t1):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(run_cli("gainfit", _main))
