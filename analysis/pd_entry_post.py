"""The receiver entering power-down (R8-1): its summed supply current after pd rises.

    python3 -m analysis.pd_entry_post RUN_DIR... [--periods 4] [--f-lo 2.44e9] [--final-ns 200] [--every-ns 250]

Each RUN_DIR holds the pd_current deck's pd_current.dat (time isum v(pd): vdd's and vdd_if's
currents summed, uA, and pd) from a run with pd rising during it (make pd-entry: tpd = 50 ns,
5 us). For each run, printed: the current averaged over whole LO periods every 250 ns from
pd's rise; the floor, its mean over the last 200 ns; the entry charge, the integral of the
current above that floor from pd's rise to the end (pC); and the time from pd's rise until the
averaged current stays under 1 uA and under 5 uA (the rows' limits at tt and ff_hot), or that it
does not within the run. Any failure exits 1.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from analysis import settle
from analysis.waves import MeasureError, integral_at, moving_average, number, read_from_zero, run_cli, window_mean

LIMITS_UA = (1.0, 5.0)


def rise_time(t, pd):
    """The time at which pd first crosses half its final value upwards."""
    half = 0.5 * pd[-1]
    if not pd[-1] > 0.5 or pd[0] >= half:
        raise MeasureError("pd does not rise during the run")
    k = int(np.argmax(pd >= half))
    return float(t[k - 1] + (half - pd[k - 1]) * (t[k] - t[k - 1]) / (pd[k] - pd[k - 1]))


def stays_under(grid, mean, limit, start):
    """Time from start until mean stays under limit to the end, or None if it does not."""
    after = grid >= start
    g, m = grid[after], mean[after]
    if m.size == 0 or m[-1] >= limit:
        return None
    over = np.nonzero(m >= limit)[0]
    return float((g[over[-1] + 1] if over.size else g[0]) - start)


def measure(path, periods=4, f_lo=settle.F_LO, final_window=200e-9, every=250e-9):
    waves, t = read_from_zero(path)
    isum, pd = waves.column("isum"), waves.column("v(pd)")
    t_pd = rise_time(t, pd)
    if final_window >= t[-1] - t_pd:
        raise MeasureError(f"{path}: the run ends within the final window of pd's rise")
    floor = window_mean(t, isum, t[-1] - final_window, t[-1])
    low, high = integral_at(t, isum - floor, [t_pd, t[-1]])
    grid, mean = moving_average(t, isum, periods / f_lo, step=1e-9)
    marks = t_pd + every * np.arange(1, int((t[-1] - t_pd) // every) + 1)
    marks = marks[marks <= grid[-1]]
    table = [(float(m - t_pd), float(np.interp(m, grid, mean))) for m in marks]
    times = {limit: stays_under(grid, mean, limit, t_pd) for limit in LIMITS_UA}
    return {"t_pd": t_pd, "floor_ua": float(floor), "charge_pc": float((high - low) * 1e-6 * 1e12),
            "table": table, "times": times, "end": float(t[-1])}


def report(name, figures):
    lines = [f"# {name}: pd rises at {figures['t_pd'] * 1e9:.1f} ns; run to {figures['end'] * 1e6:.2f} us",
             "# time after pd's rise (us)  supply current, vdd + vdd_if (uA)"]
    lines += [f"  {dt * 1e6:6.2f}  {i:10.3f}" for dt, i in figures["table"]]
    lines.append(f"{name}: floor {figures['floor_ua']:.3f} uA (last 200 ns); entry charge "
                 f"{figures['charge_pc']:.2f} pC above the floor")
    for limit, time in figures["times"].items():
        lines.append(f"{name}: under {limit:g} uA " + (f"from {time * 1e6:.2f} us after pd's rise" if time is not None
                                                      else "not within the run"))
    return "\n".join(lines)


def _main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m analysis.pd_entry_post", description=__doc__.split("\n")[0])
    parser.add_argument("runs", nargs="+", help="run folders holding pd_current.dat")
    parser.add_argument("--periods", default="4", help="averaging window in whole LO periods (default 4)")
    parser.add_argument("--f-lo", default=str(settle.F_LO), help="LO frequency, Hz (default 2.44e9)")
    parser.add_argument("--final-ns", default="200", help="the floor: mean over this many last ns (default 200)")
    parser.add_argument("--every-ns", default="250", help="table step, ns (default 250)")
    args = parser.parse_args(argv)
    for run in args.runs:
        path = Path(run) / "pd_current.dat"
        figures = measure(path, number(args.periods, "--periods"), number(args.f_lo, "--f-lo"),
                          number(args.final_ns, "--final-ns") * 1e-9, number(args.every_ns, "--every-ns") * 1e-9)
        print(report(Path(run).name, figures))
    return 0


if __name__ == "__main__":
    sys.exit(run_cli("pd_entry_post", _main))
