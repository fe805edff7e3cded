"""Post script of the if_settle bench: the IF chain's settling from its supply ramp.

    python3 -m analysis.if_settle_post [--data F] [--final-ns 500] [--band-mv 1] [--from-ns 0] [--figure if_settle_ns]

The deck ramps vdd_if from t = 0 over 100 ns in an 8 us run and writes $SIGNOFF_DIR/if_settle.dat
(wrdata, wr_singlescale, wr_vecnames) with time i(vdd_if) v(if_ip) v(if_in) v(if_qp) v(if_qn).
Printed:

    if_settle_ns   from t = 0 until the chain's supply current and the common mode of each output
                   pair stay within 5 % of their final values, and each pair's differential
                   voltage within band-mv (1 mV) of its final value (final: the mean over the last
                   500 ns; analysis.settle, averaged over 10 ns); the latest of the six

A signal that never settles gives the run's length and a comment line saying so. Any failure exits 1.

The wake deck (bench/wake_chain.sp) writes the same vectors to wake_chain.dat with pd falling
during the run: --from-ns gives the reference time (pd's fall), from which the settle time is
counted on the record from that time on (analysis.settle.from_time), and --figure the figure's
name (wake_chain_ns).
"""

import argparse
import os
import sys

from analysis import settle
from analysis.waves import MeasureError, number, read_from_zero, run_cli

AVERAGE = 10e-9


def measure(path, final_window=500e-9, band=1e-3, tol=settle.TOL, start=0.0):
    """(if_settle_ns, details) from the deck's data file; start: the reference time (s) from which
    the settle time is counted, on the record from it on."""
    waves, t = read_from_zero(path)
    ip, in_, qp, qn = (waves.column(name) for name in ("v(if_ip)", "v(if_in)", "v(if_qp)", "v(if_qn)"))
    signals = {"supply_current": -waves.column("i(vdd_if)"), "cm_i": 0.5 * (ip + in_), "cm_q": 0.5 * (qp + qn),
               "diff_i": ip - in_, "diff_q": qp - qn}
    t, signals = settle.from_time(t, signals, start)
    latest, time, found = settle.worst_settle(t, signals, final_window, AVERAGE, tol,
                                              bands={"diff_i": band, "diff_q": band})
    return float(time * 1e9), {"latest": latest, "signals": found}


def _main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m analysis.if_settle_post", description=__doc__.split("\n")[0])
    folder = os.environ.get("SIGNOFF_DIR")
    parser.add_argument("--data", default=os.path.join(folder, "if_settle.dat") if folder else None,
                        help="wrdata file (default $SIGNOFF_DIR/if_settle.dat)")
    parser.add_argument("--final-ns", default="500", help="final value: mean over this many last ns (default 500)")
    parser.add_argument("--band-mv", default="1", help="band of the differential outputs, mV (default 1)")
    parser.add_argument("--from-ns", default="0", help="reference time of the settle figure, ns (default 0; the wake deck: pd's fall)")
    parser.add_argument("--figure", default="if_settle_ns", choices=("if_settle_ns", "wake_chain_ns"),
                        help="the settle figure's name (default if_settle_ns)")
    args = parser.parse_args(argv)
    if not args.data:
        raise MeasureError("no data file: give --data or set SIGNOFF_DIR")
    start = number(args.from_ns, "--from-ns") * 1e-9
    time, details = measure(args.data, number(args.final_ns, "--final-ns") * 1e-9, number(args.band_mv, "--band-mv") * 1e-3,
                            start=start)
    print("\n".join(settle.detail_lines(details)))
    if start > 0:
        print(f"# counted from {start * 1e9:.4g} ns")
    print(f"{args.figure} = {time:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(run_cli("if_settle_post", _main))
