"""The trim command bench: the engine on the model, its code confirmed on transistors.

    python3 -m analysis.trim [--target 20]

signoff runs it from the project's root once per corner, with SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST (the listed cells, the core extracted) and SIGNOFF_VDD. At the corner:

1. characterise: the model's parameters from the block benches (analysis.model.characterise);
2. the model's gain at every code (the stack's start, window and fit), and the trim engine
   (rtl/trim_sar.sv) run on the model by a prompt tester: its code (analysis.model.engine);
3. one stack run at that code on transistors: its gain and power (analysis.stack_post).

Printed: comment lines on each step, then gain_db and power_uw (the stack at the chosen code),
code, model_gain_db (the model's gain there), model_error_db (|model - transistors| there, same
corner, start, window and fit), landing_error_db (|model gain - target|, the engine's landing on
the model) and model_gain_code8_db (the model's gain at the default code, before trim). Any
failed simulation or unread figure exits 1.
"""

import argparse
import os
import sys
from pathlib import Path

from analysis import decks, model, stack_post
from analysis.waves import MeasureError, number, run_cli


def _main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m analysis.trim", description=__doc__.split("\n")[0])
    parser.add_argument("--target", default=str(model.TARGET), help="gain target, dB (default 20)")
    args = parser.parse_args(argv)
    target = number(args.target, "--target")
    if target != model.TARGET:
        raise MeasureError(f"the engine's tester compares with {model.TARGET:g} dB; --target {target:g} would not be its landing")
    vdd = number(decks.environment("SIGNOFF_VDD"), "SIGNOFF_VDD")
    runner = model.Runner(Path(decks.environment("SIGNOFF_DIR")).resolve())
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    table, emf, notes = model.characterise(runner, large=False)
    params = model.write_params(runner, table, notes, corner, "analysis/trim.py")
    print(f"# block benches at {corner}: ngspice CPU {runner.cpu:.1f} s ({runner.cached} runs copied from the run cache)")
    gains = [min(pair) for pair in model.gains(runner, params, emf)]
    print("# model gain by code (lesser of I and Q), dB: " + " ".join(f"{gain:.3f}" for gain in gains))
    code, trials = model.engine(runner, params, emf)
    print("# engine on the model: " + ", ".join(f"code {c} {g:.3f} dB cmp {k}" for c, g, k in trials) + f"; code {code}")
    expected, _ = model.sar_search(lambda trial: gains[trial])
    if code != expected and not any(abs(gains[c] - target) < 0.01 for c, _, _ in trials):
        raise MeasureError(f"the engine chose code {code}, successive approximation over the model's gains {expected}")
    folder, _ = runner.deck("stack", code=code, params={"chain": "0"})
    data = folder / "stack.dat"
    if not data.is_file():
        raise MeasureError(f"the stack run in {folder} wrote no stack.dat")
    figures = stack_post.measure(data, vdd)
    if abs(figures["emf_v"] - emf) > 1e-12 * emf:
        raise MeasureError(f"the stack run's EMF {figures['emf_v']:g} V is not its operating point's {emf:g} V")
    print(f"# stack at code {code} (ngspice CPU {runner.cpu_of[folder.name]:.1f} s): I {figures['gain_i_db']:.3f} dB, "
          f"Q {figures['gain_q_db']:.3f} dB, CM split {figures['cm_split_mv']:.3f} mV, "
          f"operating-point current off by {figures['op_current_err_pct']:.2f} %")
    print("\n".join(stack_post.lines(figures, ["gain_db", "power_uw"])))
    print(f"code = {code}")
    print(f"model_gain_db = {gains[code]:.4f}")
    print(f"model_error_db = {abs(gains[code] - figures['gain_db']):.4f}")
    print(f"landing_error_db = {abs(gains[code] - target):.4f}")
    print(f"model_gain_code8_db = {gains[8]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(run_cli("trim", _main))
