"""The if_ac command bench: the load and the IF chain at one corner and seed, with the drawn
core's own node current and IF output admittance.

    python3 -m analysis.if_ac

1. the extracted core with its outputs held at the load's common mode, and the load biased with
   the core's node current (analysis.model.core_at_load: cp_ac and model_rf, as the model's
   characterisation runs them); the core's IF output admittance from model_rf
   (analysis.model_char.core_admittance: conductance, cross coupling and capacitance a half-circuit);
2. bench/if_ac.sp with those four figures as its parameters isink, gco, gcc and cco.

Printed: comment lines with the core's figures and the ngspice CPU, then every 'name = number'
line of bench/if_ac.sp's log (if_gain_db, if_irr_db, if_adjacent_db, if_alternate_db,
if_power_uw, ...). Any failed run, or a figure missing from the deck's log, exits 1.
"""

import argparse
import os
import re
import sys
from pathlib import Path

from analysis import decks, model, model_char
from analysis.waves import MeasureError, run_cli

FIGURES = ("if_gain_db", "if_irr_db", "if_adjacent_db", "if_alternate_db", "if_power_uw", "if_rin_kohm", "if_cin_pf")
_PRINTED = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$", re.M)


def figures_of(log):
    """The deck's 'name = number' lines in order, as text; fails on a name printed twice, a value
    that is not a number, or one of FIGURES missing."""
    found = {}
    for name, value in _PRINTED.findall(log):
        if name in found:
            raise MeasureError(f"bench/if_ac.sp prints {name} twice")
        try:
            float(value)
        except ValueError:
            raise MeasureError(f"bench/if_ac.sp prints {name} = {value}, not a number") from None
        found[name] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise MeasureError(f"bench/if_ac.sp printed no {', '.join(missing)}")
    return found


def _main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m analysis.if_ac", description=__doc__.split("\n")[0])
    parser.parse_args(argv)
    runner = model.Runner(Path(decks.environment("SIGNOFF_DIR")).resolve())
    small, isink, load, vcm = model.core_at_load(runner)
    rf = model_char.core(small / "model_rf.dat", model.VT, model.emf_of(model.RF_SMALL_DBM))
    g_o, gc_o, c_o = model_char.core_admittance(rf)
    print(f"# core at {vcm:.4f} V, {float(isink['isink']) * 1e6:.2f} uA a node: IF output admittance "
          f"{g_o * 1e3:.4f} mS, cross {gc_o * 1e3:.4f} mS, {c_o * 1e12:.4f} pF a half-circuit")
    params = isink | {"gco": f"{g_o:.6e}", "gcc": f"{gc_o:.6e}", "cco": f"{c_o:.6e}"}
    folder, log = runner.deck("if_ac", params=params)
    print(f"# ngspice CPU {runner.cpu:.1f} s ({runner.cached} runs copied from the run cache); the deck's run in {folder}")
    for name, value in figures_of(log).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(run_cli("if_ac", _main))
