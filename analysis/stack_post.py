"""Post script of the stack bench: gain, power, common-mode split and operating-point check.

    python3 -m analysis.stack_post [--data F] [--vdd V]

The deck writes $SIGNOFF_DIR/stack.dat (wrdata, wr_singlescale, wr_vecnames) with the
vectors time v(out_ip) v(out_in) v(out_qp) v(out_qn) i(vsup) emf; i(vsup) is the supply
source's current, negative while it delivers, bias reference branch included, LO
sources not; emf is the RF source's peak open-circuit voltage, the deck's one copy of it
(constant and positive, or the run fails). Printed, one a line:

    gain_i_db           fitted gain of I = v(out_ip) - v(out_in) (analysis.gainfit)
    gain_q_db           the same for Q = v(out_qp) - v(out_qn)
    gain_db             the lesser of the two
    power_uw            vdd times the mean delivered supply current over the fit window, uW
    cm_split_mv         |CM_I - CM_Q| at the end, CM_I = (v(out_ip) + v(out_in))/2, mV: the mean over
                        the last 24 LO periods (9.84 ns, the whole number of periods nearest 10 ns,
                        so the LO ripple cancels)
    op_current_err_pct  DR13: |I(t = 0) - mean I over the window| / mean I, percent

With the IF chain in the deck (the bench's default), the deck also writes chain.dat with time
v(if_ip) v(if_in) v(if_qp) v(if_qn) i(vsup_if), and the post prints:

    rx_gain_i_db        fitted gain of the chain's I output v(if_ip) - v(if_in), as gain_i_db
    rx_gain_q_db        the same for its Q output
    rx_gain_db          the lesser of the two
    power_if_uw         vdd_if times the mean delivered current of the chain's supply, uW (record)
    rx_power_uw         power_uw + power_if_uw: the receiver's both supply pins, uW (record)

Any failure (missing or garbled data, a window not covered, no supply current) exits 1.
"""

import argparse
import math
import os
import sys

import numpy as np

from analysis import gainfit, settle
from analysis.waves import MeasureError, number, read_from_zero, run_cli, window_mean

NAMES = ("v(out_ip)", "v(out_in)", "v(out_qp)", "v(out_qn)", "i(vsup)")
EMF_NAME = "emf"
CM_WINDOW = 24 / settle.F_LO


def source_emf(waves, path):
    """The RF source's EMF as the deck wrote it: its emf column, one positive value."""
    column = waves.column(EMF_NAME)
    emf = float(column[0])
    if not (math.isfinite(emf) and emf > 0) or np.any(column != column[0]):
        raise MeasureError(f"{path}: the emf column is not one positive value")
    return emf


def measure(path, vdd=None, f=gainfit.F_IF, t0=gainfit.T0, t1=gainfit.T1, cm_window=CM_WINDOW):
    """The stack bench's figures from its data file, as a dict in print order, and the EMF
    that the deck wrote (key emf_v, not printed)."""
    if vdd is None or not (math.isfinite(vdd) and vdd > 0):
        raise MeasureError(f"the supply voltage must be positive, not {vdd!r} (give --vdd or SIGNOFF_VDD)")
    waves, t = read_from_zero(path)
    ip, in_, qp, qn, isup = (waves.column(name) for name in NAMES)
    emf = source_emf(waves, path)
    gain_i = gainfit.gain_db(t, ip - in_, emf, f, t0, t1)
    gain_q = gainfit.gain_db(t, qp - qn, emf, f, t0, t1)
    delivered = -isup
    mean_current = window_mean(t, delivered, t0, t1)
    if not mean_current > 0:
        raise MeasureError(f"{path}: the supply delivers {mean_current * 1e6:.4g} uA on average over the window, "
                           "not a positive current (is i(vsup) the supply source's current?)")
    if cm_window >= t[-1] - t[0]:
        raise MeasureError(f"{path}: the run is shorter than the common-mode window")
    end = t[-1]
    cm_i = window_mean(t, 0.5 * (ip + in_), end - cm_window, end)
    cm_q = window_mean(t, 0.5 * (qp + qn), end - cm_window, end)
    figures = {
        "gain_i_db": gain_i,
        "gain_q_db": gain_q,
        "gain_db": min(gain_i, gain_q),
        "power_uw": vdd * mean_current * 1e6,
        "cm_split_mv": abs(cm_i - cm_q) * 1e3,
        "op_current_err_pct": abs(delivered[0] - mean_current) / mean_current * 100,
    }
    return {name: float(value) for name, value in figures.items()} | {"emf_v": emf}


CHAIN_NAMES = ("v(if_ip)", "v(if_in)", "v(if_qp)", "v(if_qn)", "i(vsup_if)")


def measure_chain(path, emf, power_uw, vdd, f=gainfit.F_IF, t0=gainfit.T0, t1=gainfit.T1):
    """The chain's figures from chain.dat, with the stack's EMF and front-end power (uW)."""
    waves, t = read_from_zero(path)
    ip, in_, qp, qn, isup = (waves.column(name) for name in CHAIN_NAMES)
    gain_i = gainfit.gain_db(t, ip - in_, emf, f, t0, t1)
    gain_q = gainfit.gain_db(t, qp - qn, emf, f, t0, t1)
    current = window_mean(t, -isup, t0, t1)
    if not current > 0:
        raise MeasureError(f"{path}: the chain's supply delivers {current * 1e6:.4g} uA over the window, not a positive current")
    power_if = vdd * current * 1e6
    return {"rx_gain_i_db": float(gain_i), "rx_gain_q_db": float(gain_q), "rx_gain_db": float(min(gain_i, gain_q)),
            "power_if_uw": float(power_if), "rx_power_uw": float(power_uw + power_if)}


FORMATS = {"gain_i_db": "{:.4f}", "gain_q_db": "{:.4f}", "gain_db": "{:.4f}", "power_uw": "{:.3f}",
           "cm_split_mv": "{:.4f}", "op_current_err_pct": "{:.3f}", "rx_gain_i_db": "{:.4f}",
           "rx_gain_q_db": "{:.4f}", "rx_gain_db": "{:.4f}", "power_if_uw": "{:.3f}", "rx_power_uw": "{:.3f}"}
FRONT_END = ("gain_i_db", "gain_q_db", "gain_db", "power_uw", "cm_split_mv", "op_current_err_pct")


def lines(figures, names=None):
    """'name = number' lines, fixed-point (no exponent, so no unit prefix is in doubt)."""
    return [f"{name} = {FORMATS[name].format(figures[name])}" for name in (names or FRONT_END)]


def _main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m analysis.stack_post", description=__doc__.split("\n")[0])
    folder = os.environ.get("SIGNOFF_DIR")
    parser.add_argument("--data", default=os.path.join(folder, "stack.dat") if folder else None,
                        help="wrdata file (default $SIGNOFF_DIR/stack.dat)")
    parser.add_argument("--chain", default=os.path.join(folder, "chain.dat") if folder else None,
                        help="the chain's wrdata file (default $SIGNOFF_DIR/chain.dat); 'none' for a deck without the chain")
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"), help="supply voltage, V (default $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    if not args.data:
        raise MeasureError("no data file: give --data or set SIGNOFF_DIR")
    vdd = number(args.vdd, "the supply voltage (--vdd or SIGNOFF_VDD)")
    figures = measure(args.data, vdd)
    print("\n".join(lines(figures)))
    if args.chain != "none":
        if not args.chain:
            raise MeasureError("no chain data file: give --chain or set SIGNOFF_DIR")
        if not os.path.isfile(args.chain):
            raise MeasureError(f"{args.chain}: no such file (the stack deck writes it with the IF chain in)")
        chain = measure_chain(args.chain, figures["emf_v"], figures["power_uw"], vdd)
        print("\n".join(lines(chain, list(chain))))
    return 0


if __name__ == "__main__":
    sys.exit(run_cli("stack_post", _main))
