"""Post script of the startup bench: settle time from a 100 ns supply ramp, the
common-mode split at the end, and the tails' bias against its operating point.

    python3 -m analysis.startup_post [--data F] [--bias-data F] [--final-ns 200] [--periods 4] [--f-lo 2.44e9] [--tol 0.05]
                                     [--from-ns 0] [--figure settle_ns]

The deck ramps the supply from t = 0 over 100 ns inside a 1.3 us run with the LO running,
and writes $SIGNOFF_DIR/startup.dat (wrdata, wr_singlescale, wr_vecnames) with the
vectors time i(vsup) v(out_ip) v(out_in) v(out_qp) v(out_qn), and $SIGNOFF_DIR/bias_start.dat
with time bias_run bias_op: the tails' bias v(vdd) - v(ib_ct) over the run, and the same in an
operating point at full supply taken before the ramp (one value, repeated). Printed:

    settle_ns    from t = 0 until the supply current, CM_I and CM_Q all stay within 5 % of
                 their final values (mean over the last 200 ns), each averaged over 4 LO
                 periods first (analysis.settle); the latest of the three
    cm_split_mv  |CM_I - CM_Q| at the end, mV, as the stack bench takes it (the last 24 LO periods)
    bias_start_mv  |bias at the end - bias at the operating point|, mV, the run's bias averaged over
                 the final window (the last 200 ns); a beta multiplier left in its zero state
                 settles as well as a live one, so only this shows that it started (R8-4)

A signal that never settles gives the run's length and a comment line saying so.
Any failure exits 1.

The wake deck (bench/wake.sp) writes the same two files under its own names and holds pd high
over part of the run: --from-ns gives the reference time (pd's fall), from which the settle time
is counted on the record from that time on (what came before it is not read; bias and cm_split
still at the run's end), and --figure the settle figure's name (wake_ns).
"""

import argparse
import os
import sys

import numpy as np

from analysis import settle, stack_post
from analysis.waves import MeasureError, number, read_from_zero, run_cli, window_mean

CM_WINDOW = stack_post.CM_WINDOW


def measure(path, final_window=200e-9, periods=4, f_lo=settle.F_LO, tol=settle.TOL, cm_window=CM_WINDOW, start=0.0):
    """(figures, details): figures {settle_ns, cm_split_mv}; details {latest, per-signal results}.
    start: the reference time (s) from which settle_ns is counted, on the record from it on."""
    waves, t = read_from_zero(path)
    ip, in_, qp, qn = (waves.column(name) for name in ("v(out_ip)", "v(out_in)", "v(out_qp)", "v(out_qn)"))
    signals = {"supply_current": -waves.column("i(vsup)"), "cm_i": 0.5 * (ip + in_), "cm_q": 0.5 * (qp + qn)}
    after, cut = settle.from_time(t, signals, start)
    latest, time, found = settle.worst_settle(after, cut, final_window, settle.lo_window(periods, f_lo), tol)
    if cm_window >= t[-1] - t[0]:
        raise MeasureError(f"{path}: the run is shorter than the common-mode window")
    split = window_mean(t, signals["cm_i"] - signals["cm_q"], t[-1] - cm_window, t[-1])
    return {"settle_ns": float(time * 1e9), "cm_split_mv": float(abs(split) * 1e3)}, {"latest": latest, "signals": found}


def bias_start(path, final_window=200e-9):
    """{bias_start_mv, bias_end_v, bias_op_v} from bias_start.dat (see the module's text)."""
    waves, t = read_from_zero(path)
    run, op = waves.column("bias_run"), waves.column("bias_op")
    if final_window >= t[-1] - t[0]:
        raise MeasureError(f"{path}: the run is shorter than the final window")
    if np.ptp(op) > 1e-9:
        raise MeasureError(f"{path}: bias_op is not one value over the run ({op.min():.6g} to {op.max():.6g} V)")
    end = window_mean(t, run, t[-1] - final_window, t[-1])
    return {"bias_start_mv": float(abs(end - op[0]) * 1e3), "bias_end_v": float(end), "bias_op_v": float(op[0])}


def _main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m analysis.startup_post", description=__doc__.split("\n")[0])
    folder = os.environ.get("SIGNOFF_DIR")
    parser.add_argument("--data", default=os.path.join(folder, "startup.dat") if folder else None,
                        help="wrdata file (default $SIGNOFF_DIR/startup.dat)")
    parser.add_argument("--bias-data", default=os.path.join(folder, "bias_start.dat") if folder else None,
                        help="the tails' bias over the run and at the operating point (default $SIGNOFF_DIR/bias_start.dat)")
    parser.add_argument("--final-ns", default="200", help="final value: mean over this many last ns (default 200)")
    parser.add_argument("--periods", default="4", help="averaging window in whole LO periods (default 4)")
    parser.add_argument("--f-lo", default=str(settle.F_LO), help="LO frequency, Hz (default 2.44e9)")
    parser.add_argument("--tol", default=str(settle.TOL), help="settle band as a fraction of the final value (default 0.05)")
    parser.add_argument("--from-ns", default="0", help="reference time of the settle figure, ns (default 0; the wake deck: pd's fall)")
    parser.add_argument("--figure", default="settle_ns", choices=("settle_ns", "wake_ns"), help="the settle figure's name (default settle_ns)")
    args = parser.parse_args(argv)
    if not args.data or not args.bias_data:
        raise MeasureError("no data file: give --data and --bias-data or set SIGNOFF_DIR")
    periods = number(args.periods, "--periods")
    final = number(args.final_ns, "--final-ns") * 1e-9
    start = number(args.from_ns, "--from-ns") * 1e-9
    figures, details = measure(args.data, final, periods, number(args.f_lo, "--f-lo"), number(args.tol, "--tol"), start=start)
    bias = bias_start(args.bias_data, final)
    print("\n".join(settle.detail_lines(details)))
    print(f"# tails' bias v(vdd) - v(ib_ct): {bias['bias_end_v']:.5f} V at the end, {bias['bias_op_v']:.5f} V at the operating point")
    if start > 0:
        print(f"# counted from {start * 1e9:.4g} ns")
    print(f"{args.figure} = {figures['settle_ns']:.2f}")
    print(f"cm_split_mv = {figures['cm_split_mv']:.4f}")
    print(f"bias_start_mv = {bias['bias_start_mv']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(run_cli("startup_post", _main))
