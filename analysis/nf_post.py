"""Post script of the nf bench: the balun-LNA's noise figure and the receiver estimate.

    python3 -m analysis.nf_post [--raw F] [--temp-k T]

The deck runs .noise at 2.44 GHz on v(out_ip, out_in) with LO 0 held and writes the noise
plot as an ASCII raw file ($SIGNOFF_DIR/nf_noise.raw): the scale, onoise_spectrum,
inoise_spectrum and every device's output noise density (onoise_<type>.<path>, with its
components behind a further '_').

Each device's total is put into one group by the instance path that it lies under (GROUPS);
a device that fits no group, or a group with no device, fails the run, and so do group sums
that differ from onoise_spectrum by more than 1 %. Printed:

    nf_db          balun-LNA figure: 1 + (N - N_rs - N_load - N_next) / N_ref, in dB. N is the
                   total output noise power, N_rs the port resistor's, N_load that of cp_load's
                   devices, N_next that of the next stage; N_ref = 4 k 290 K R_S |H|^2 with
                   |H| = onoise / inoise, the port resistor's output noise at 290 K
    nf_rx_db       receiver estimate at 2.44 GHz: the load and the next stage included
    rs_temp_k      290 N_rs / N_ref: must read the run's temperature
    share_G_pct    each group's share of the total output noise power

Noise of a clocked circuit from .noise with one LO phase held is an estimate: ngspice has no
periodic noise analysis, so the switching mixer's noise folding is not in it.
"""

import argparse
import math
import os
import sys
from pathlib import Path

from analysis.waves import MeasureError, run_cli

K_B = 1.380649e-23
R_S = 50.0

# group: instance prefixes (after onoise_<type>.); the first group that matches takes a device
GROUPS = (
    ("load", ("xrx.xload.",)),
    ("next", ("xri.", "xrq.", "xcip.", "xcin.", "xcqp.", "xcqn.")),
    ("core", ("xrx.xcore.",)),
    ("coil", ("xrx.xlm.",)),
    ("match", ("xrx.xmn.",)),
    ("bias", ("xrx.xbias.",)),
    ("lo", ("rlo",)),
)
LEFT_OUT = ("load", "next")


def read_raw(path):
    """The one point of an ASCII raw file: [(name, value)] in file order. One point only; real values."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file (did the noise analysis run and write it?)")
    lines = path.read_text(errors="replace").split("\n")
    header = {}
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            start = number + 1
            break
        key, _, value = line.partition(":")
        header[key.strip().lower()] = value.strip()
    else:
        raise MeasureError(f"{path}: no 'Variables:' section (not an ASCII raw file?)")
    try:
        count, points = int(header["no. variables"]), int(header["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: the header gives no variable or point count") from None
    if header.get("flags", "").lower() != "real":
        raise MeasureError(f"{path}: flags {header.get('flags')!r}, not real")
    if points != 1:
        raise MeasureError(f"{path}: {points} points; the nf bench runs one frequency")
    names = []
    for line in lines[start:start + count]:
        parts = line.split("\t")
        if len(parts) < 3 or parts[1].strip() != str(len(names)):
            raise MeasureError(f"{path}: variable line {len(names)} is garbled: {line[:120]!r}")
        names.append(parts[2].strip())
    if len(names) != count or lines[start + count].strip() != "Values:":
        raise MeasureError(f"{path}: the variable list does not end in 'Values:' after {count} names")
    words = " ".join(lines[start + count + 1:]).split()
    if len(words) != count + 1 or words[0] != "0":
        raise MeasureError(f"{path}: {len(words) - 1} values for {count} variables")
    try:
        values = [float(word) for word in words[1:]]
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{path}: a value is NaN or infinite")
    return list(zip(names, values))


def device_totals(values):
    """Each device's total output noise density, by its name after 'onoise_<type>.' or 'onoise_'.

    A name is a component (and left out) where another onoise name plus '_' begins it."""
    noise = {name: value for name, value in values if name.startswith("onoise_") and name != "onoise_spectrum"}
    ordered = sorted(noise)
    totals = {}
    for index, name in enumerate(ordered):
        parent = next((other for other in reversed(ordered[:index]) if name.startswith(other + "_")), None)
        if parent is None:
            if sum(1 for each, _ in values if each == name) > 1:
                raise MeasureError(f"the device total {name} appears twice in the noise plot")
            kind, dot, rest = name[len("onoise_"):].partition(".")
            totals[rest if dot else kind] = noise[name]
    if not totals:
        raise MeasureError("the noise plot holds no device contributions")
    return totals


def group_powers(totals, groups=GROUPS, source="rs"):
    """Output noise power of each group, and of the source resistor (None: a deck without one);
    fails on a device outside every group or an empty group."""
    powers = {name: 0.0 for name, _ in groups}
    seen = {name: 0 for name, _ in groups}
    if source:
        powers[source], seen[source] = 0.0, 0
    for device, density in totals.items():
        if source and device == source:
            group = source
        else:
            group = next((name for name, prefixes in groups if device.startswith(prefixes)), None)
            if group is None:
                raise MeasureError(f"the noise of {device} lies in no group of the nf bench")
        powers[group] += density ** 2
        seen[group] += 1
    empty = [name for name, count in seen.items() if count == 0]
    if empty:
        raise MeasureError(f"no device of the group(s) {', '.join(empty)} is in the noise plot")
    return powers


def measure(values, temp_k, groups=GROUPS, left_out=LEFT_OUT):
    """The nf bench's figures from the raw file's [(name, value)] (see the module's text); another
    deck's instance groups and the groups it leaves out may be given."""
    spectra = {name: value for name, value in values if name in ("onoise_spectrum", "inoise_spectrum")}
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if sum(1 for each, _ in values if each == name) != 1:
            raise MeasureError(f"the noise plot has {name} not exactly once")
    total = spectra["onoise_spectrum"] ** 2
    if not (total > 0 and spectra["inoise_spectrum"] > 0):
        raise MeasureError("the output or input noise is not positive")
    powers = group_powers(device_totals(values), groups)
    summed = sum(powers.values())
    if abs(summed / total - 1) > 0.01:
        raise MeasureError(f"the devices' noise adds to {summed / total:.4f} of onoise_spectrum^2, not 1")
    gain_sq = total / spectra["inoise_spectrum"] ** 2
    reference = 4 * K_B * 290 * R_S * gain_sq
    lna = total - powers["rs"] - sum(powers[name] for name in left_out)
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
    parser = argparse.ArgumentParser(prog="python3 -m analysis.nf_post", description=__doc__.split("\n")[0])
    folder = os.environ.get("SIGNOFF_DIR")
    parser.add_argument("--raw", default=os.path.join(folder, "nf_noise.raw") if folder else None,
                        help="ASCII raw file of the noise plot (default $SIGNOFF_DIR/nf_noise.raw)")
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
    figures = measure(read_raw(args.raw), temp_k)
    print("\n".join(f"{name} = {value:.4f}" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(run_cli("nf_post", _main))
