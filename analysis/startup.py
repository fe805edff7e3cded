"""The startup command bench: the receiver's start from its supply ramp and its wake from power-down.

    python3 -m analysis.startup

signoff runs it once per corner, from the project's root, with SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST (the listed cells, the core extracted) and SIGNOFF_VDD. The two decks run side
by side, one ngspice each (analysis.model's runner, each in its own folder), so that the wake, as
long as the start-up, starts with it:

    bench/startup.sp  the 100 ns supply ramp (startup.dat, bias_start.dat, moved up into SIGNOFF_DIR)
    bench/wake.sp     pd high from 50 to 500 ns on a steady supply (wake.dat, wake_bias.dat)

Printed, each deck read by analysis.startup_post: settle_ns, cm_split_mv, bias_start_mv and the
deck's records supply_end_ua and nbr_min_v for the start-up; wake_ns (counted from pd's fall,
the deck's toff), wake_cm_split_mv, wake_bias_start_mv and the deck's records, each under wake_,
for the wake. Any failed simulation or unread figure exits 1.
"""

import argparse
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from analysis import decks, model, settle, startup_post
from analysis.waves import MeasureError, run_cli

# the wake deck's pd fall (its toff), from which wake_ns counts
WAKE_FROM = 500e-9
# what each deck prints of its own (meas, echo), read from its log
RECORDS = {"startup": ("supply_end_ua", "nbr_min_v"), "wake": ("supply_op_ua", "supply_end_ua", "supply_pd_ua")}
FILES = {"startup": ("startup.dat", "bias_start.dat"), "wake": ("wake.dat", "wake_bias.dat")}


def records(log, names, where):
    """The deck's own 'name = number' lines (meas, echo) for names, as {name: value}."""
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)", log)
        if len(values) != 1:
            raise MeasureError(f"{where}: {name} is printed {len(values)} times, not once")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise MeasureError(f"{where}: {name} = {values[0]} is not a number") from None
    return found


def read(folder, name, start):
    """startup_post's figures and comment lines of one deck's run."""
    data, bias_data = (folder / file for file in FILES[name])
    for path in (data, bias_data):
        if not path.is_file():
            raise MeasureError(f"the {name} run in {folder} wrote no {path.name}")
    figures, details = startup_post.measure(data, start=start)
    bias = startup_post.bias_start(bias_data)
    notes = settle.detail_lines(details) + [f"# tails' bias v(vdd) - v(ib_ct): {bias['bias_end_v']:.5f} V at the end, "
                                            f"{bias['bias_op_v']:.5f} V at the operating point"]
    return figures, bias, notes


def _main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m analysis.startup", description=__doc__.split("\n")[0])
    parser.parse_args(argv)
    runner = model.Runner(Path(decks.environment("SIGNOFF_DIR")).resolve())
    with ThreadPoolExecutor(2) as pool:
        runs = {name: pool.submit(runner.deck, name) for name in ("startup", "wake")}
        done = {name: run.result() for name, run in runs.items()}
    for name in FILES["startup"]:
        shutil.move(done["startup"][0] / name, runner.work / name)
    # each deck's figures, the wake's under wake_ (its settle time wake_ns)
    for name, prefix, settled, start, head in (
            ("startup", "", "settle_ns", 0.0, "# start-up from the supply ramp"),
            ("wake", "wake_", "wake_ns", WAKE_FROM, f"# wake from power-down, counted from {WAKE_FROM * 1e9:.4g} ns")):
        folder, log = done[name]
        figures, bias, notes = read(runner.work if name == "startup" else folder, name, start)
        print("\n".join([head] + notes))
        print(f"{settled} = {figures['settle_ns']:.2f}")
        print(f"{prefix}cm_split_mv = {figures['cm_split_mv']:.4f}")
        print(f"{prefix}bias_start_mv = {bias['bias_start_mv']:.4f}")
        for key, value in records(log, RECORDS[name], folder).items():
            print(f"{prefix}{key} = {value:.6g}")
    print(f"# ngspice CPU: start-up {runner.cpu_of['startup']:.1f} s, wake {runner.cpu_of['wake']:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(run_cli("startup", _main))
