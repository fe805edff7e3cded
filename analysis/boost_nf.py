"""The boost_nf command bench: what the gain boost buys in noise, at one corner.

    python3 -m analysis.boost_nf

Runs bench/boost.sp twice at the corner, with the boost in (boost = 1) and out (boost = 0), and
takes each run's nf as the nf bench defines it (analysis.boost_post). Printed: comment lines
with each run's R_in, LNA gain and inverter current, then

    nf_in_db, nf_out_db   the balun-LNA's nf with the boost in and out, dB
    boost_nf_gain_db      nf_out_db - nf_in_db: what the boost's current buys (R5-1)
    rin_ratio             R_in of the LNA alone with the boost out over with it in

Any failed run or missing figure exits 1.
"""

import argparse
import os
import re
import sys
from pathlib import Path

from analysis import boost_post, decks, model, nf_post
from analysis.waves import MeasureError, run_cli

_PRINTED = re.compile(r"^(rin_lna_ohm|lna_gm_ms|inv_current_ua) = (\S+)\s*$", re.M)


def one(runner, boost, temp_k):
    folder, log = runner.deck("boost", params={"boost": str(boost)})
    found = {name: float(value) for name, value in _PRINTED.findall(log)}
    if len(found) != 3:
        raise MeasureError(f"the boost run with boost = {boost} printed {sorted(found)}, not R_in, gain and current")
    found["nf_db"] = boost_post.measure(nf_post.read_raw(folder / "boost_noise.raw"), temp_k)["nf_db"]
    return found


def _main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m analysis.boost_nf", description=__doc__.split("\n")[0])
    parser.parse_args(argv)
    temp = os.environ.get("SIGNOFF_TEMP")
    if not temp:
        raise MeasureError("no temperature: SIGNOFF_TEMP is not set")
    runner = model.Runner(Path(decks.environment("SIGNOFF_DIR")).resolve())
    runs = {boost: one(runner, boost, float(temp) + 273.15) for boost in (1, 0)}
    for boost, label in ((1, "in"), (0, "out")):
        r = runs[boost]
        print(f"# boost {label}: R_in {r['rin_lna_ohm']:.1f} ohm, LNA gain {r['lna_gm_ms']:.3f} mS, "
              f"inverter {r['inv_current_ua']:.2f} uA, nf {r['nf_db']:.3f} dB")
    print(f"nf_in_db = {runs[1]['nf_db']:.4f}")
    print(f"nf_out_db = {runs[0]['nf_db']:.4f}")
    print(f"boost_nf_gain_db = {runs[0]['nf_db'] - runs[1]['nf_db']:.4f}")
    print(f"rin_ratio = {runs[0]['rin_lna_ohm'] / runs[1]['rin_lna_ohm']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(run_cli("boost_nf", _main))
