"""The transistor two-tone: IM3 at the 2 MHz IF and the out-of-band IIP3 (DR10).

    python3 -m analysis.two_tone_post [--data F]                 the bench's post, one run
    python3 -m analysis.two_tone_post --tones DIR --stack DIR     the record, from run folders

The two_tone deck feeds two equal tones at LO+12 and LO+22 MHz, each pin dBm available from
50 ohm, the first at phase phi, and writes $SIGNOFF_DIR/two_tone.dat (wrdata, wr_singlescale,
wr_vecnames): time v(out_ip) v(out_in) v(out_qp) v(out_qn) v(pin_dbm) v(phi_deg), the last two
constant nodes. I = v(out_ip) - v(out_in) and Q = v(out_qp) - v(out_qn) are each fitted by least
squares over 200 to 600 ns (the gain fit's window and its continuous weighting, analysis.gainfit):

    y(t) ~ sum over f in (2, 12, 22 MHz) of a_f cos(2 pi f t) + b_f sin(2 pi f t) + c + d t.

The line at 2 MHz holds the IM3 product 2 f1 - f2 of the tones (LO+2 MHz), and with it what the
run's start leaves at the complex pole's centre: the ring from the operating point and the start
transients of the tones themselves, which the offset and drift terms do not take out (at -30 dBm
they are of the IM3's size). The IM3 turns by 2 phi, the first tone's transient by phi and the
rest not at all, so four runs at phi = 0, 90, 180 and 270 deg give the IM3 alone as
(1/4) sum of P_k exp(-j 2 phi_k), P = a - j b the fitted 2 MHz line of each (im3_phasor).

The bench's post prints, one a line: pin_dbm, phi_deg; im3_i_mv, im3_q_mv (peak, the 2 MHz line
of this run alone); tone12_i_mv, tone22_i_mv, tone12_q_mv, tone22_q_mv; im3_iq_deg (phase of Q's
2 MHz line less I's).

The record (make two-tone) reads every two_tone.dat under --tones, two levels or more, each
either four runs at phi = 0, 90, 180, 270 or one at phi = 0 (the line as fitted, and said so),
and the one stack.dat under --stack, a stack run at the same code and corner, whose +2 MHz gain
G (analysis.gainfit, with the EMF that the stack deck wrote) refers each IM3 to the incident wave of the port:

    P_IM3,in = 10 log10((A_IM3 / G)^2 / (2 * 50 ohm) / 1 mW)
    IIP3     = P_in + (P_in - P_IM3,in) / 2

for I and Q at each level (iip3_dbm: the lesser), and the slope of P_IM3 against P_in between
the lowest and highest level (3 in the cubic regime: im3_slope_i, im3_slope_q). The tones' own
gains at 12 and 22 MHz (phi = 0 run) are printed against the +2 MHz gain: the load's rejection
of the blockers, rej12_db and rej22_db. Missing or garbled data exits 1.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from analysis import gainfit, stack_post
from analysis.waves import MeasureError, read_from_zero, read_wrdata, run_cli

F_IM3, F_TONE1, F_TONE2 = 2e6, 12e6, 22e6
FREQS = (F_IM3, F_TONE1, F_TONE2)
R_S = 50.0
NAMES = ("v(out_ip)", "v(out_in)", "v(out_qp)", "v(out_qn)")
LEVEL = "v(pin_dbm)"
PHASE = "v(phi_deg)"
CYCLE = (0.0, 90.0, 180.0, 270.0)


def fit_lines(t, y, freqs=FREQS, t0=gainfit.T0, t1=gainfit.T1):
    """analysis.gainfit.fit_lines at the two-tone's lines by default."""
    return gainfit.fit_lines(t, y, freqs, t0, t1)


def _wrap_deg(angle):
    return (angle + 180.0) % 360.0 - 180.0


def fit_run(path):
    """One run's level (dBm a tone), phase of the LO+12 MHz tone (deg) and line fits of I and Q."""
    waves, t = read_from_zero(path)
    constants = {}
    for name, low, high in ((LEVEL, -400, 30), (PHASE, -360, 360)):
        value = waves.column(name)
        if np.ptp(value) > 1e-6 or not low < value[0] < high:
            raise MeasureError(f"{path}: {name} is not one constant between {low} and {high} "
                               f"({value.min():.6g} to {value.max():.6g})")
        constants[name] = float(value[0])
    ip, in_, qp, qn = (waves.column(name) for name in NAMES)
    fit_i, fit_q = fit_lines(t, ip - in_), fit_lines(t, qp - qn)
    for name, fit in (("I", fit_i), ("Q", fit_q)):
        if not all(fit[f]["amplitude"] > 0 for f in FREQS):
            raise MeasureError(f"{path}: {name} has no line at one of {FREQS} Hz")
    return {"pin_dbm": constants[LEVEL], "phi_deg": constants[PHASE], "i": fit_i, "q": fit_q}


def measure_run(path):
    """One two-tone run's figures from its data file, as a dict in print order."""
    run = fit_run(path)
    fit_i, fit_q = run["i"], run["q"]
    return {
        "pin_dbm": run["pin_dbm"],
        "phi_deg": run["phi_deg"],
        "im3_i_mv": fit_i[F_IM3]["amplitude"] * 1e3,
        "im3_q_mv": fit_q[F_IM3]["amplitude"] * 1e3,
        "tone12_i_mv": fit_i[F_TONE1]["amplitude"] * 1e3,
        "tone22_i_mv": fit_i[F_TONE2]["amplitude"] * 1e3,
        "tone12_q_mv": fit_q[F_TONE1]["amplitude"] * 1e3,
        "tone22_q_mv": fit_q[F_TONE2]["amplitude"] * 1e3,
        "im3_iq_deg": _wrap_deg(fit_q[F_IM3]["phase_deg"] - fit_i[F_IM3]["phase_deg"]),
    }


def phasor(line):
    """The complex amplitude A exp(j phase) of a fitted line a cos + b sin = A cos(w t + phase)."""
    return complex(line["a"], -line["b"])


def im3_phasor(runs, side):
    """The IM3 line at 2 MHz of one level's runs on side 'i' or 'q'.

    One run at phi = 0: its 2 MHz line as fitted (cycled False). Four runs at phi = 0, 90, 180
    and 270 deg: (1/4) sum of P_k exp(-j 2 phi_k). The fit of a line that turns by 2 phi gives
    A exp(j 2 phi) + B exp(-j 2 phi) (B from the part of its start that a real fit over 0.8 of a
    cycle cannot tell from the image frequency), so the IM3 comes out as A + B, what the phi = 0
    run alone holds of it, as the stack's own tone is fitted. Parts that do not turn (the start
    from the operating point, the LO+22 MHz tone's start transient) and parts that turn by phi
    or -phi (the LO+12 MHz tone's start transient, the upper IM3's) cancel. Another set of
    phases fails. Returns (phasor, cycled)."""
    phases = sorted(round(run["phi_deg"] % 360, 6) for run in runs)
    if phases == [0.0]:
        return phasor(runs[0][side][F_IM3]), False
    if phases != list(CYCLE):
        raise MeasureError(f"a level has runs at phi = {phases} deg; it needs 0 alone, or {', '.join(f'{p:g}' for p in CYCLE)}")
    total = sum(phasor(run[side][F_IM3]) * np.exp(-2j * math.radians(run["phi_deg"])) for run in runs)
    return complex(total / len(CYCLE)), True


def emf_of(pin_dbm):
    """Peak EMF of a source of pin_dbm available into R_S."""
    return math.sqrt(8 * R_S * 1e-3 * 10 ** (pin_dbm / 10))


def incident_dbm(amplitude):
    """Power of an incident wave of this peak amplitude on R_S, dBm."""
    if not amplitude > 0:
        raise MeasureError(f"an amplitude of {amplitude!r} V has no power in dBm")
    return 10 * math.log10(amplitude**2 / (2 * R_S) / 1e-3)


def iip3_dbm(pin_dbm, im3_out, gain):
    """IIP3 from one level: the IM3 output amplitude referred to the input through gain (V/V
    of incident wave), IIP3 = P_in + (P_in - P_IM3,in)/2."""
    if not gain > 0:
        raise MeasureError(f"the +2 MHz gain must be positive, not {gain!r}")
    p_im3_in = incident_dbm(im3_out / gain)
    return pin_dbm + (pin_dbm - p_im3_in) / 2, p_im3_in


def stack_gain(path):
    """The stack run's +2 MHz gains of I and Q, V/V of the incident wave (the EMF that the stack
    deck wrote with its waveforms), and the phase of Q's tone less I's."""
    waves = read_wrdata(path)
    if waves.names[0].lower() != "time":
        raise MeasureError(f"{path}: the data is over {waves.names[0]}, not time")
    ip, in_, qp, qn = (waves.column(name) for name in NAMES)
    incident = stack_post.source_emf(waves, path) / 2
    fit_i = gainfit.fit_tone(waves.scale, ip - in_)
    fit_q = gainfit.fit_tone(waves.scale, qp - qn)
    if not (fit_i["amplitude"] > 0 and fit_q["amplitude"] > 0):
        raise MeasureError(f"{path}: no tone at the IF")
    return (fit_i["amplitude"] / incident, fit_q["amplitude"] / incident,
            _wrap_deg(fit_q["phase_deg"] - fit_i["phase_deg"]))


def _files(folder, name):
    """Every file of this name under folder, sorted; the folder must exist."""
    if not Path(folder).is_dir():
        raise MeasureError(f"{folder}: no such folder")
    return sorted(Path(folder).rglob(name))


def record(tones, stack):
    """The record from run folders: (rows, figures). rows: one dict per level, lowest first."""
    paths, stacks = _files(tones, "two_tone.dat"), _files(stack, "stack.dat")
    if len(stacks) != 1:
        raise MeasureError(f"{stack}: {len(stacks)} stack.dat files, not one")
    gain_i, gain_q, stack_iq = stack_gain(stacks[0])
    levels = {}
    for path in paths:
        run = fit_run(path) | {"path": path}
        levels.setdefault(round(run["pin_dbm"], 6), []).append(run)
    if len(levels) < 2:
        raise MeasureError(f"{tones}: two-tone runs at {len(levels)} level(s); the record needs two or more distinct levels")
    rows = []
    for pin, runs in sorted(levels.items()):
        plain = next((run for run in runs if round(run["phi_deg"] % 360, 6) == 0), None)
        if plain is None:
            raise MeasureError(f"{tones}: no run at phi = 0 at {pin} dBm")
        (im3_i, cycled), (im3_q, _) = im3_phasor(runs, "i"), im3_phasor(runs, "q")
        tone = emf_of(pin) / 2
        iip3_i, im3in_i = iip3_dbm(pin, abs(im3_i), gain_i)
        iip3_q, im3in_q = iip3_dbm(pin, abs(im3_q), gain_q)
        rows.append({
            "pin_dbm": pin, "cycled": cycled, "runs": len(runs), "run": str(plain["path"].parent),
            "im3_i_mv": abs(im3_i) * 1e3, "im3_q_mv": abs(im3_q) * 1e3,
            "im3_plain_i_mv": plain["i"][F_IM3]["amplitude"] * 1e3, "im3_plain_q_mv": plain["q"][F_IM3]["amplitude"] * 1e3,
            "im3_iq_deg": _wrap_deg(math.degrees(np.angle(im3_q) - np.angle(im3_i))),
            "p_im3_in_i_dbm": im3in_i, "p_im3_in_q_dbm": im3in_q,
            "iip3_i_dbm": iip3_i, "iip3_q_dbm": iip3_q, "iip3_dbm": min(iip3_i, iip3_q),
            "gain12_i_db": 20 * math.log10(plain["i"][F_TONE1]["amplitude"] / tone),
            "gain22_i_db": 20 * math.log10(plain["i"][F_TONE2]["amplitude"] / tone),
            "gain12_q_db": 20 * math.log10(plain["q"][F_TONE1]["amplitude"] / tone),
            "gain22_q_db": 20 * math.log10(plain["q"][F_TONE2]["amplitude"] / tone),
        })
    low, high = rows[0], rows[-1]
    step = high["pin_dbm"] - low["pin_dbm"]
    gain2_i, gain2_q = 20 * math.log10(gain_i), 20 * math.log10(gain_q)
    figures = {
        "gain_i_db": gain2_i,
        "gain_q_db": gain2_q,
        "im3_slope_i": 20 * math.log10(high["im3_i_mv"] / low["im3_i_mv"]) / step,
        "im3_slope_q": 20 * math.log10(high["im3_q_mv"] / low["im3_q_mv"]) / step,
        "iip3_dbm": min(row["iip3_dbm"] for row in rows),
        "iip3_spread_db": max(row["iip3_dbm"] for row in rows) - min(row["iip3_dbm"] for row in rows),
        "rej12_db": min(gain2_i - low["gain12_i_db"], gain2_q - low["gain12_q_db"]),
        "rej22_db": min(gain2_i - low["gain22_i_db"], gain2_q - low["gain22_q_db"]),
        "im3_iq_err_deg": max(abs(_wrap_deg(row["im3_iq_deg"] - stack_iq)) for row in rows),
        "stack_iq_deg": stack_iq,
    }
    return rows, figures


def _run_lines(figures):
    return [f"{name} = {value:.4f}" for name, value in figures.items()]


def _record_lines(rows, figures, tones, stack):
    out = [f"# two-tone runs under {tones}; +2 MHz gain from the stack run under {stack}",
           "# pin_dbm  runs  im3_mv(I, Q)  phi=0 alone(I, Q)  p_im3_in_dbm(I, Q)  iip3_dbm(I, Q)  gain12_db  gain22_db (I)  run at phi = 0"]
    for row in rows:
        out.append(f"# {row['pin_dbm']:7.2f}  {row['runs']}{'' if row['cycled'] else ' (phi = 0 alone)'}  "
                   f"{row['im3_i_mv']:7.4f} {row['im3_q_mv']:7.4f}  {row['im3_plain_i_mv']:7.4f} {row['im3_plain_q_mv']:7.4f}  "
                   f"{row['p_im3_in_i_dbm']:7.2f} {row['p_im3_in_q_dbm']:7.2f}  {row['iip3_i_dbm']:7.2f} {row['iip3_q_dbm']:7.2f}  "
                   f"{row['gain12_i_db']:6.2f}  {row['gain22_i_db']:6.2f}  {row['run']}")
    cubic = all(abs(figures[name] - 3) <= 0.3 for name in ("im3_slope_i", "im3_slope_q"))
    out.append(f"# slope check: IM3 rises {figures['im3_slope_i']:.3f} (I) and {figures['im3_slope_q']:.3f} (Q) dB per dB; "
               + ("within 3 +- 0.3, the cubic regime" if cubic else "NOT within 3 +- 0.3: the levels are not in the cubic regime"))
    for row in rows:
        tag = f"{row['pin_dbm']:g}".replace("-", "m").replace(".", "p")
        out.append(f"iip3_dbm_at_{tag} = {row['iip3_dbm']:.4f}")
    out += [f"{name} = {value:.4f}" for name, value in figures.items()]
    return out


def _main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m analysis.two_tone_post", description=__doc__.split("\n")[0])
    folder = os.environ.get("SIGNOFF_DIR")
    parser.add_argument("--data", default=os.path.join(folder, "two_tone.dat") if folder else None,
                        help="wrdata file of one run (default $SIGNOFF_DIR/two_tone.dat)")
    parser.add_argument("--tones", help="folder holding the two-tone runs (the record)")
    parser.add_argument("--stack", help="folder holding one stack run at the same code and corner (the record)")
    args = parser.parse_args(argv)
    if args.tones or args.stack:
        if not (args.tones and args.stack):
            raise MeasureError("the record needs both --tones and --stack")
        rows, figures = record(args.tones, args.stack)
        print("\n".join(_record_lines(rows, figures, args.tones, args.stack)))
        return 0
    if not args.data:
        raise MeasureError("no data file: give --data, or --tones and --stack, or set SIGNOFF_DIR")
    print("\n".join(_run_lines(measure_run(args.data))))
    return 0


if __name__ == "__main__":
    sys.exit(run_cli("two_tone_post", _main))
