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
import math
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
    """The figures from the raw file's [(name, value)], in print order."""
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if sum(1 for each, _ in values if each == name) != 1:
            raise MeasureError(f"the noise plot has {name} not exactly once")
    spectra = dict((name, value) for name, value in values if name in ("onoise_spectrum", "inoise_spectrum"))
    total = spectra["onoise_spectrum"] ** 2
    if not (total > 0 and spectra["inoise_spectrum"] > 0):
        raise MeasureError("the output or input noise is not positive")
    powers = nf_post.group_powers(nf_post.device_totals(values), groups)
    summed = sum(powers.values())
    if abs(summed / total - 1) > 0.01:
        raise MeasureError(f"the devices' noise adds to {summed / total:.4f} of onoise_spectrum^2, not 1")
    reference = 4 * nf_post.K_B * 290 * nf_post.R_S * total / spectra["inoise_spectrum"] ** 2
    lna = total - powers["rs"] - sum(powers[name] for name in LEFT_OUT)
    figures = {
        "nf_db": 10 * math.log10(1 + lna / reference),
        "nf_rx_db": 10 * math.log10(1 + (total - powers["rs"]) / reference),
        "rs_temp_k": 290 * powers["rs"] / reference,
    }
    if abs(figures["rs_temp_k"] - temp_k) > 0.5:
        raise MeasureError(f"the port resistor's noise reads {figures['rs_temp_k']:.2f} K, not the run's {temp_k:.2f} K")
    for name, power in powers.items():
        figures[f"share_{name}_pct"] = 100 * power / total
    return figures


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
