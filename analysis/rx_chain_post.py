"""The whole-receiver record at tt (make rx-chain): gain and image rejection at the IF chain's
output on transistors, in a steady window.

    python3 -m analysis.rx_chain_post --trim-code LOG
    python3 -m analysis.rx_chain_post --runs DIR [--t0-ns 1000] [--t1-ns 2000]
    python3 -m analysis.rx_chain_post --long FOLDER [--vdd 1.2]

--trim-code prints the code of the trim bench's output (its line 'code = N'). --runs reads the
two stack runs that make rx-chain made at that code under DIR/spec/stack/, one with the tone at
LO+2 MHz (f_rf 2.442e9 in its folder's name) and one at LO-2 MHz (f_rf 2.438e9), each with
stack.dat and chain.dat, and fits each output pair at 2 MHz over the window (analysis.gainfit)
against the source's EMF/2. Printed: the gain of the load's and of the chain's I and Q outputs
for each tone, the image rejection (the LO+2 MHz gain over the LO-2 MHz gain) of each output, the
load's I/Q balance for the LO+2 MHz tone (Q over I in dB, and Q's phase against I's, -90 deg
when in quadrature), and the chain's supply current over the window's first and last 100 ns of
the LO+2 MHz run (a steady window shows none of the chain's settling). The default window, 1 to
2 us, is two IF periods.

--long reads one long stack run's folder (make rx-long: the receiver at least 6 us) and prints
each microsecond's mean current of each supply pin (vdd and vdd_if) and the chain's output
common modes, then each pin's power over the last microsecond and the chain's gain there.
"""

import argparse
import re
import sys
from pathlib import Path

from analysis import gainfit, stack_post
from analysis.waves import MeasureError, number, read_wrdata, run_cli, window_mean

TONES = (("plus", 2.442e9), ("minus", 2.438e9))
EDGE = 100e-9
LONG_MIN = 6e-6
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


def fits(folder, t0, t1):
    """{pair: (gain dB against EMF/2, phase deg)} of one run, and the chain's supply current (uA)
    over the window's first and last 100 ns."""
    stack = read_wrdata(folder / "stack.dat")
    chain = read_wrdata(folder / "chain.dat")
    emf = stack_post.source_emf(stack, folder / "stack.dat")
    waves = {"stack": stack, "chain": chain}
    out = {}
    for pair, (which, p, n) in PAIRS.items():
        w = waves[which]
        v = w.column(p) - w.column(n)
        out[pair] = (gainfit.gain_db(w.scale, v, emf, gainfit.F_IF, t0, t1),
                     gainfit.fit_tone(w.scale, v, gainfit.F_IF, t0, t1)["phase_deg"])
    end = min(t1, chain.scale[-1])
    supply = [-1e6 * window_mean(chain.scale, chain.column("i(vsup_if)"), a, a + EDGE) for a in (t0, end - EDGE)]
    return out, supply


def measure(runs, t0, t1):
    tone, supply = {}, None
    for name, tag in TONES:
        tone[name], current = fits(run_folder(runs, tag), t0, t1)
        supply = supply or current
    gain = {name: {pair: g for pair, (g, _) in fitted.items()} for name, fitted in tone.items()}
    turn = tone["plus"]["load_q"][1] - tone["plus"]["load_i"][1]
    return {**{f"{pair}_plus_db": gain["plus"][pair] for pair in PAIRS},
            **{f"{pair}_minus_db": gain["minus"][pair] for pair in PAIRS},
            **{f"{pair}_irr_db": gain["plus"][pair] - gain["minus"][pair] for pair in PAIRS},
            "load_iq_gain_db": gain["plus"]["load_q"] - gain["plus"]["load_i"],
            "load_iq_phase_deg": (turn + 180.0) % 360.0 - 180.0,
            "chain_supply_start_ua": supply[0], "chain_supply_end_ua": supply[1]}


def long_record(folder, vdd):
    """The long run's table: one row a whole microsecond, (start us, vdd uA, vdd_if uA, chain CM
    I V, chain CM Q V), and the last microsecond's figures."""
    folder = Path(folder)
    stack = read_wrdata(folder / "stack.dat")
    chain = read_wrdata(folder / "chain.dat")
    emf = stack_post.source_emf(stack, folder / "stack.dat")
    end = min(stack.scale[-1], chain.scale[-1])
    if end < LONG_MIN - 1e-12:
        raise MeasureError(f"{folder}: the run ends at {end * 1e6:.4g} us, under {LONG_MIN * 1e6:.0f} us")
    cm = {k: (chain.column(f"v(if_{k}p)") + chain.column(f"v(if_{k}n)")) / 2 for k in "iq"}
    rows = []
    for k in range(int(end / 1e-6 + 1e-9)):
        a, b = k * 1e-6, (k + 1) * 1e-6
        rows.append((k, -1e6 * window_mean(stack.scale, stack.column("i(vsup)"), a, b),
                     -1e6 * window_mean(chain.scale, chain.column("i(vsup_if)"), a, b),
                     window_mean(chain.scale, cm["i"], a, b), window_mean(chain.scale, cm["q"], a, b)))
    a, b = rows[-1][0] * 1e-6, (rows[-1][0] + 1) * 1e-6
    last = {"power_vdd_uw": vdd * rows[-1][1], "power_vdd_if_uw": vdd * rows[-1][2],
            "rx_power_uw": vdd * (rows[-1][1] + rows[-1][2])}
    for k in "iq":
        v = chain.column(f"v(if_{k}p)") - chain.column(f"v(if_{k}n)")
        last[f"chain_{k}_db"] = gainfit.gain_db(chain.scale, v, emf, gainfit.F_IF, a, b)
    return rows, last


def _main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m analysis.rx_chain_post", description=__doc__.split("\n")[0])
    parser.add_argument("--trim-code", help="the trim bench's output: print its code")
    parser.add_argument("--runs", help="make rx-chain's stack runs")
    parser.add_argument("--t0-ns", default="1000")
    parser.add_argument("--t1-ns", default="2000")
    parser.add_argument("--long", help="make rx-long's run folder")
    parser.add_argument("--vdd", default="1.2")
    args = parser.parse_args(argv)
    if args.long:
        rows, last = long_record(args.long, number(args.vdd, "--vdd"))
        print("# us   vdd uA   vdd_if uA   chain CM I V   chain CM Q V  (means over each microsecond)")
        for k, i_vdd, i_if, cm_i, cm_q in rows:
            print(f"# {k}-{k + 1}  {i_vdd:8.2f}  {i_if:8.2f}  {cm_i:10.4f}  {cm_q:10.4f}")
        for name, value in last.items():
            print(f"{name} = {value:.3f}")
        return 0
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
