"""Post script of the rx_noise bench: the load's and the next stage's own noise at the IF.

    python3 -m analysis.rx_noise_post [--raw F]

The deck runs .noise at 2 MHz on v(out_ip, out_in) at code 8 and writes $SIGNOFF_DIR/rx_noise.raw
(analysis.nf_post reads it). Each device falls into one group by its instance path: the load
(xload.), the next stage (xrn_, xcn_), the bench's sinks and their mirror (xms, isk), the bias
(xbias., xmlna, xmgb); a device outside every group, or an empty group, fails. Printed:

    load_noise_nv   sqrt of the load's and the next stage's output noise power, nV/sqrt(Hz)
    sink_share_pct  the sinks' share of the total, left out (a stand-in for the mixer's DC current)

The receiver estimate at the IF (doc/datasheet.md) refers load_noise_nv to the input through the
trimmed gain, beside the balun-LNA's nf.
"""

import argparse
import math
import os
import sys

from analysis.nf_post import device_totals, read_raw
from analysis.waves import MeasureError, run_cli

GROUPS = (
    ("load", ("xload.",)),
    ("next", ("xrn_", "xcn_")),
    ("sinks", ("xms", "isk")),
    ("bias", ("xbias.", "xmlna", "xmgb")),
)


def measure(values):
    """The figures from the raw file's [(name, value)]."""
    powers = {name: 0.0 for name, _ in GROUPS}
    seen = set()
    for device, density in device_totals(values).items():
        group = next((name for name, prefixes in GROUPS if device.startswith(prefixes)), None)
        if group is None:
            raise MeasureError(f"the noise of {device} lies in no group of the rx_noise bench")
        powers[group] += density ** 2
        seen.add(group)
    if len(seen) != len(GROUPS):
        raise MeasureError(f"no device of the group(s) {', '.join(sorted(set(powers) - seen))} is in the noise plot")
    spectrum = [value for name, value in values if name == "onoise_spectrum"]
    if len(spectrum) != 1 or not spectrum[0] > 0:
        raise MeasureError("the noise plot has no single positive onoise_spectrum")
    total = spectrum[0] ** 2
    if abs(sum(powers.values()) / total - 1) > 0.01:
        raise MeasureError(f"the devices' noise adds to {sum(powers.values()) / total:.4f} of onoise_spectrum^2, not 1")
    return {"load_noise_nv": math.sqrt(powers["load"] + powers["next"]) * 1e9,
            "sink_share_pct": 100 * powers["sinks"] / total}


def _main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m analysis.rx_noise_post", description=__doc__.split("\n")[0])
    folder = os.environ.get("SIGNOFF_DIR")
    parser.add_argument("--raw", default=os.path.join(folder, "rx_noise.raw") if folder else None)
    args = parser.parse_args(argv)
    if not args.raw:
        raise MeasureError("no raw file: give --raw or set SIGNOFF_DIR")
    figures = measure(read_raw(args.raw))
    print("\n".join(f"{name} = {value:.4f}" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(run_cli("rx_noise_post", _main))
