"""Post script of the boost bench: the balun-LNA's noise figure with the core's cells as schematics.

    python3 -m analysis.boost_post [--raw F] [--temp-k T]

The deck runs .noise at 2.44 GHz on v(out_ip, out_in) with LO 0 held, its cells instantiated
one by one (XLNA, XGB, XMIX, ...), and writes $SIGNOFF_DIR/boost_noise.raw. The figure is the
nf bench's (analysis.nf_post): 1 + (N - N_rs - N_load - N_next) / N_ref in dB, with N_ref the
port resistor's output noise at 290 K; every device's noise goes into one group by its instance
path (GROUPS), and a device in no group, an empty group, or groups that do not add up to the
total noise within 1 % fail the run. Printed: nf_db, nf_rx_db, rs_temp_k and share_G_pct for
each group, as nf_post prints them. An estimate from .noise with one LO phase held.
"""

import argparse
import os
import sys

from analysis import nf_post
from analysis.waves import MeasureError, run_cli

GROUPS = (
    ("load", ("xload.",)),
    ("next", ("xri.", "xrq.", "xcip.", "xcin.", "xcqp.", "xcqn.")),
    ("lna", ("xlna.",)),
    ("boost", ("xgb.",)),
    ("mixer", ("xmix.",)),
    ("coil", ("xlm.",)),
    ("match", ("xmn.",)),
    ("bias", ("xbias.",)),
    ("lo", ("rlo",)),
)
LEFT_OUT = ("load", "next")


def measure(values, temp_k, groups=GROUPS):
    """The figures from the raw file's [(name, value)], in print order: the nf bench's measure
    (analysis.nf_post) on this deck's instance groups."""
    return nf_post.measure(values, temp_k, groups, LEFT_OUT)


def _main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m analysis.boost_post", description=__doc__.split("\n")[0])
    folder = os.environ.get("SIGNOFF_DIR")
    parser.add_argument("--raw", default=os.path.join(folder, "boost_noise.raw") if folder else None,
                        help="ASCII raw file of the noise plot (default $SIGNOFF_DIR/boost_noise.raw)")
    parser.add_argument("--temp-k", default=None, help="the run's temperature, K (default $SIGNOFF_TEMP + 273.15)")
    args = parser.parse_args(argv)
    if not args.raw:
        raise MeasureError("no raw file: give --raw or set SIGNOFF_DIR")
    if args.temp_k is not None:
        temp_k = float(args.temp_k)
    elif os.environ.get("SIGNOFF_TEMP"):
        temp_k = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    else:
        raise MeasureError("no temperature: give --temp-k or set SIGNOFF_TEMP")
    figures = measure(nf_post.read_raw(args.raw), temp_k)
    print("\n".join(f"{name} = {value:.4f}" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(run_cli("boost_post", _main))
