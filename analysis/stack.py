"""The stack command bench: the whole receiver at one corner, and the model against it.

    python3 -m analysis.stack

signoff runs it once per corner (and per combination of --at parameters), from the project's
root, with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST (the listed cells, the core extracted),
SIGNOFF_VDD and SIGNOFF_<PARAMETER> for each --at parameter.

1. bench/stack.sp at the corner (the model's runner: analysis.model.Runner), at the code
   SIGNOFF_CODE (8 when none is given), its other parameters as the header sets them; the deck's
   files stack.dat (and chain.dat with the chain in) are moved up into SIGNOFF_DIR, where the
   records' scripts look for them, and analysis.stack_post's figures printed.
2. At the rows' conditions (code 8, the chain in, no other parameter given), the model with the
   IF chain against that run (R5-3): the model's parameters at the corner (analysis.model's
   characterise, its block benches beside the stack run), the model's gain at the chain's output
   at code 8 from the stack's t = 0 state (model_chain_db), the run's (rx_chain_db) and
   model_chain_err_db = |model - stack|. The block benches are the model command's own runs at
   the corner: the run cache (analysis.decks) makes each of them once for both commands.

Any failed simulation or unread figure exits 1.
"""

import argparse
import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from analysis import decks, model, stack_post
from analysis.waves import MeasureError, number, run_cli

# the deck's parameters that the rows' run leaves at the deck's values
ROW_CODE = 8
ROW_CHAIN = "1"


def run_stack(runner, code, held):
    """The stack deck at code; the chain as the header sets it, else in. Returns its folder."""
    params = {} if "chain" in held else {"chain": ROW_CHAIN}
    folder, _ = runner.deck("stack", code=code, params=params)
    if not (folder / "stack.dat").is_file():
        raise MeasureError(f"the stack run in {folder} wrote no stack.dat")
    return folder


def _main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m analysis.stack", description=__doc__.split("\n")[0])
    parser.parse_args(argv)
    vdd = number(decks.environment("SIGNOFF_VDD"), "SIGNOFF_VDD")
    code = int(number(os.environ.get("SIGNOFF_CODE") or str(ROW_CODE), "SIGNOFF_CODE"))
    runner = model.Runner(Path(decks.environment("SIGNOFF_DIR")).resolve())
    given = runner.held - {"vdd"}
    chain_in = os.environ.get("SIGNOFF_CHAIN", ROW_CHAIN) if "chain" in given else ROW_CHAIN
    rows = code == ROW_CODE and given <= {"code", "chain"} and number(chain_in, "SIGNOFF_CHAIN") == 1
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    with ThreadPoolExecutor(model.WORKERS) as pool:
        # the stack run, the longest, starts first, beside the block benches
        stack_run = pool.submit(run_stack, runner, code, given)
        built = model.characterise(runner, True, pool) if rows else None
        folder = stack_run.result()
    for name in ("stack.dat", "chain.dat"):
        if (folder / name).is_file():
            shutil.move(folder / name, runner.work / name)
    front = stack_post.measure(runner.work / "stack.dat", vdd)
    print("\n".join(stack_post.lines(front)))
    chain = None
    if (runner.work / "chain.dat").is_file():
        chain = stack_post.measure_chain(runner.work / "chain.dat", front["emf_v"], front["power_uw"], vdd)
        print("\n".join(stack_post.lines(chain, list(chain))))
    print(f"# the stack at code {code}: ngspice CPU {runner.cpu_of[folder.name]:.1f} s, in {folder}")
    if rows:
        if chain is None:
            raise MeasureError(f"the stack run in {folder} wrote no chain.dat")
        table, emf, notes = built
        if front["emf_v"] != emf:
            raise MeasureError(f"the stack run's EMF {front['emf_v']:g} V is not its operating point's {emf:g} V")
        params = model.write_params(runner, table, notes, corner, "analysis/stack.py")
        model.gains(runner, params, emf)
        model_i, model_q = model.chain_gain(runner, emf, ROW_CODE)
        rx_i, rx_q = chain["rx_gain_i_db"], chain["rx_gain_q_db"]
        print(f"# the chain's output at code {ROW_CODE}: model I {model_i:.3f} dB, Q {model_q:.3f} dB; transistors "
              f"I {rx_i:.3f} dB, Q {rx_q:.3f} dB")
        print(f"model_chain_db = {min(model_i, model_q):.4f}")
        print(f"rx_chain_db = {min(rx_i, rx_q):.4f}")
        print(f"model_chain_err_db = {abs(min(model_i, model_q) - min(rx_i, rx_q)):.4f}")
    print(f"# ngspice CPU of this run: {runner.cpu:.1f} s; {runner.cached} runs copied from the run cache")
    return 0


if __name__ == "__main__":
    sys.exit(run_cli("stack", _main))
