"""Post script of the if_noise bench: the IF chain's input-referred noise at 2 MHz.

    python3 -m analysis.if_noise_post [--raw F]

The deck writes the noise plot at 2 MHz as an ASCII raw file ($SIGNOFF_DIR/if_noise.raw):
onoise_spectrum (the I output pair), every device's output noise density, chain_gain, the
chain's I output over each input pair's amplitude for a +IF input (Q lagging I: the wanted
signal, on both pairs), and chain_gain_i, the same with the I pair driven alone. Each device is put into one block by its
instance path (GROUPS); a device that fits no block, a block with no device, or block sums that
differ from onoise_spectrum by more than 1 % fail the run. Printed:

    if_noise_nv         onoise over chain_gain (without the next stage's devices), nV/sqrt(Hz)
                        differential at the chain's input: the noise on each input pair that
                        gives the chain's output noise for the wanted signal's gain
    if_noise_i_nv       onoise over chain_gain_i: referred to the I pair alone (a record; it
                        counts the Q channel's noise against the I channel's gain)
    if_out_noise_nv     the same at the output, nV/sqrt(Hz)
    share_B_pct         each block's share of the chain's output noise power
"""

import argparse
import math
import os
import sys

from analysis.nf_post import device_totals, group_powers, read_raw
from analysis.waves import MeasureError, run_cli

GROUPS = (
    ("biquad_i", ("xif.xbqi.",)),
    ("biquad_q", ("xif.xbqq.",)),
    ("ppf", ("xif.xppf.",)),
    ("buffer", ("xif.xbuf.",)),
    ("mirror", ("xif.xp", "xif.xcp")),
    ("power_down", ("xif.xmi", "xif.xs")),
    ("bias", ("xbias.", "xmlna", "xmgb", "xmcp", "xmct")),
    ("next", ("xri.", "xrq.", "xcip.", "xcin.", "xcqp.", "xcqn.")),
)
LEFT_OUT = ("next",)


def measure(values, groups=GROUPS, left_out=LEFT_OUT):
    """The bench's figures from the raw file's [(name, value)]."""
    named = {}
    for name in ("onoise_spectrum", "chain_gain", "chain_gain_i"):
        found = [value for each, value in values if each == name]
        if len(found) != 1:
            raise MeasureError(f"the noise plot has {name} {len(found)} times, not once")
        named[name] = found[0]
    total = named["onoise_spectrum"] ** 2
    if not (total > 0 and named["chain_gain"] > 0 and named["chain_gain_i"] > 0):
        raise MeasureError("the output noise or the chain's gain is not positive")
    powers = group_powers(device_totals(values), groups, source=None)
    summed = sum(powers.values())
    if abs(summed / total - 1) > 0.01:
        raise MeasureError(f"the devices' noise adds to {summed / total:.4f} of onoise_spectrum^2, not 1")
    chain = total - sum(powers[name] for name in left_out)
    figures = {"if_noise_nv": 1e9 * math.sqrt(chain) / named["chain_gain"],
               "if_noise_i_nv": 1e9 * math.sqrt(chain) / named["chain_gain_i"], "if_out_noise_nv": 1e9 * math.sqrt(chain)}
    for name, power in powers.items():
        if name not in left_out:
            figures[f"share_{name}_pct"] = 100 * power / chain
    return figures


def _main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m analysis.if_noise_post", description=__doc__.split("\n")[0])
    folder = os.environ.get("SIGNOFF_DIR")
    parser.add_argument("--raw", default=os.path.join(folder, "if_noise.raw") if folder else None,
                        help="ASCII raw file (default $SIGNOFF_DIR/if_noise.raw)")
    args = parser.parse_args(argv)
    if not args.raw:
        raise MeasureError("no raw file: give --raw or set SIGNOFF_DIR")
    for name, value in measure(read_raw(args.raw)).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(run_cli("if_noise_post", _main))
