"""The whole-receiver record at tt (make rx-chain): gain and image rejection at the IF chain's
output on transistors, in a steady window.

    python3 -m analysis.rx_chain_post --trim-code LOG
    python3 -m analysis.rx_chain_post --runs DIR [--t0-ns 1000] [--t1-ns 2000]

--trim-code prints the code of the trim bench's output (its line 'code = N'). --runs reads the
two stack runs that make rx-chain made at that code under DIR/spec/stack/, one with the tone at
LO+2 MHz (f_rf 2.442e9 in its folder's name) and one at LO-2 MHz (f_rf 2.438e9), each with
stack.dat and chain.dat, and fits each output pair at 2 MHz over the window (analysis.gainfit)
against the source's EMF/2. Printed: the gain of the load's and of the chain's I and Q outputs
for each tone, and the image rejection (the LO+2 MHz gain over the LO-2 MHz gain) of each output.
"""

import argparse
import re
import sys
from pathlib import Path

from analysis import gainfit, stack_post
from analysis.waves import MeasureError, number, read_wrdata, run_cli

TONES = (("plus", 2.442e9), ("minus", 2.438e9))
_F_RF = re.compile(r"(?:^|_)f_rf_([0-9.eE+-]+?)(?:_|$)")
PAIRS = {"load_i": ("stack", "v(out_ip)", "v(out_in)"), "load_q": ("stack", "v(out_qp)", "v(out_qn)"),
         "chain_i": ("chain", "v(if_ip)", "v(if_in)"), "chain_q": ("chain", "v(if_qp)", "v(if_qn)")}


def trim_code(path):
    codes = re.findall(r"^code = (\d+)\s*$", Path(path).read_text(errors="replace"), re.M) if Path(path).is_file() else None
    if codes is None:
        raise MeasureError(f"{path}: no such file (the trim bench's output)")
    if len(codes) != 1:
        raise MeasureError(f"{path}: {len(codes)} 'code = N' lines, not one")
    return int(codes[0])


def run_folder(runs, f_rf):
    """The one stack run under runs whose folder name gives f_rf (signoff names a run's folder
    after its --at values, f_rf_2442000000.0 or f_rf_2.442e9)."""
    found = []
    for path in Path(runs).glob("spec/stack/*/stack.dat"):
        match = _F_RF.search(path.parent.name)
        if match and abs(float(match[1]) - f_rf) < 1e3:
            found.append(path.parent)
    if len(found) != 1:
        raise MeasureError(f"{runs}: {len(found)} stack runs with f_rf {f_rf:.4g} Hz, not one")
    return found[0]


def gains(folder, t0, t1):
    """{pair: gain dB} of one run, and its EMF."""
    stack = read_wrdata(folder / "stack.dat")
    chain = read_wrdata(folder / "chain.dat")
    emf = stack_post.source_emf(stack, folder / "stack.dat")
    waves = {"stack": stack, "chain": chain}
    out = {}
    for pair, (which, p, n) in PAIRS.items():
        w = waves[which]
        out[pair] = gainfit.gain_db(w.scale, w.column(p) - w.column(n), emf, gainfit.F_IF, t0, t1)
    return out


def measure(runs, t0, t1):
    tone = {name: gains(run_folder(runs, tag), t0, t1) for name, tag in TONES}
    return {**{f"{pair}_plus_db": tone["plus"][pair] for pair in PAIRS},
            **{f"{pair}_minus_db": tone["minus"][pair] for pair in PAIRS},
            **{f"{pair}_irr_db": tone["plus"][pair] - tone["minus"][pair] for pair in PAIRS}}


def _main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m analysis.rx_chain_post", description=__doc__.split("\n")[0])
    parser.add_argument("--trim-code", help="the trim bench's output: print its code")
    parser.add_argument("--runs", help="make rx-chain's stack runs")
    parser.add_argument("--t0-ns", default="1000")
    parser.add_argument("--t1-ns", default="2000")
    args = parser.parse_args(argv)
    if args.trim_code:
        print(trim_code(args.trim_code))
        return 0
    if not args.runs:
        raise MeasureError("give --trim-code or --runs")
    t0, t1 = number(args.t0_ns, "--t0-ns") * 1e-9, number(args.t1_ns, "--t1-ns") * 1e-9
    print(f"# whole receiver at tt, fitted at 2 MHz over {t0 * 1e9:.0f} to {t1 * 1e9:.0f} ns, against EMF/2")
    for name, value in measure(args.runs, t0, t1).items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(run_cli("rx_chain_post", _main))
