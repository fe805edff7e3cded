"""The trim command bench: the 4-bit load code predicted from the load's response, confirmed on transistors.

    python3 -m analysis.trim [--deck bench/stack.sp] [--ac-deck bench/cp_ac.sp] [--target 20] [--emf 2e-3] [--minutes 20]

signoff runs it from the project's root once per corner, with SIGNOFF_CORNER, SIGNOFF_VDD,
SIGNOFF_TEMP, SIGNOFF_DIR (its work folder), SIGNOFF_HEADER (.lib, .param vdd, .temp lines
of the corner) and SIGNOFF_NETLIST (the .subckt of every listed cell). It works only in
SIGNOFF_DIR, and simulates all it uses there.

At the corner:

1. one stack run at code 8: its fitted gain G8 (analysis.stack_post);
2. one run of the load's small-signal deck (cp_ac), which prints zpos_db_cN = |Z(+2 MHz, N)|
   in dB ohm for N = 0 to 15, each exactly once (parse_zpos);
3. the predicted gain G8 + zpos(N) - zpos(8) at each code, and the code that sar_search lands
   on with those gains: the largest code whose predicted gain is above the target, code 0 if
   none is (predict);
4. the stack at the predicted code, then at its neighbour across the target: one code up if
   the measured gain is above it, one down if not (none past code 0 or 15). The result is the
   largest measured code whose gain is above the target, else the lowest measured code; two
   measured codes on the same side say that the landing lies further away (confirm). A code
   already run is not run again, so there are at most 3 stack runs.

sar_search is the engine's logic, a pure function of a code -> gain callable: start at
1000b; for bit 3 down to 0 set the bit and keep it if the gain at that code is above the
target (cmp = 1: gain too high, so more load conductance; g_L rises with the code).

Each run is its deck rebuilt in its own subfolder: the deck's title line, .include of
SIGNOFF_HEADER and SIGNOFF_NETLIST, then its body with the code parameter set, its .include
lines of listed cells dropped (the netlist carries them), its other relative .include lines
made absolute from the project's root, and its own .param lines for what the header sets
(vdd) taken out, so the corner's value holds. Each folder gets a .spiceinit (one thread, the
kit's OSDI models). A run fails on a non-zero exit, a log line with "Error" or "error:" (or
a time-step or abort message), a missing or garbled stack.dat, or garbled zpos lines; then
the command exits 1.

Printed: one comment line per stack run (code, gain, predicted gain, decision, ngspice's
CPU time) and on the prediction and its confirmation, then gain_db, power_uw (of the chosen
code's run, as analysis.stack_post prints them), code, gain_code8_db (G8) and
predict_error_db (measured minus predicted gain at the chosen code).
"""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

from analysis import gainfit, stack_post
from analysis.waves import MeasureError, number, run_cli

TARGET = 20.0
BITS = 4
ROOT = Path(__file__).resolve().parents[1]
OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")
_INCLUDE = re.compile(r"""^\s*\.inc(?:lude)?\s+(["']?)([^"'\s]+)\1\s*$""", re.I)
_PARAM = re.compile(r"^\s*\.param\s+(.*)$", re.I)
_ASSIGN = re.compile(r"""(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}']+)""")
_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I | re.M)
_ZPOS = re.compile(r"^\s*zpos_db_c(\d+)\s*=\s*(\S+)\s*$", re.I)
_END = re.compile(r"^\s*\.end\s*$", re.I)
_LOG_FAILURE = re.compile(r"Error|error:|FATAL|Fatal|Timestep too small|timestep too small|simulation\(s\) aborted|"
                          r"Unable to open|Undefined parameter|no such command|Too (?:few|many) parameters")


def sar_search(gain_of, target=TARGET, bits=BITS):
    """Successive approximation of a code whose gain falls as it rises.

    gain_of(code) -> gain in dB. For bit bits-1 down to 0: set it, keep it if the gain at
    that trial code is above target. Returns (code, trials), trials a list of dicts with
    code, gain_db and cmp (True: above target, bit kept), in the order tried.
    """
    code, trials = 0, []
    for bit in range(bits - 1, -1, -1):
        trial = code | (1 << bit)
        gain = float(gain_of(trial))
        above = gain > target
        trials.append({"code": trial, "gain_db": gain, "cmp": above})
        if above:
            code = trial
    return code, trials


def parse_zpos(text, bits=BITS):
    """The load's +2 MHz response per code, dB ohm, from cp_ac's 'zpos_db_cN = value' lines.

    Every code 0 to 2**bits - 1 exactly once, each a finite number; any other line that starts
    with zpos_db is garbled. Returns the list indexed by code, or raises MeasureError.
    """
    codes, table = 1 << bits, {}
    for number_, line in enumerate(text.split("\n"), 1):
        if not line.lstrip().lower().startswith("zpos_db"):
            continue
        match = _ZPOS.match(line)
        if not match:
            raise MeasureError(f"cp_ac's line {number_} is garbled: {line.strip()[:120]}")
        code = int(match[1])
        if code >= codes:
            raise MeasureError(f"cp_ac's line {number_} is for code {code}, past the last code {codes - 1}")
        if code in table:
            raise MeasureError(f"cp_ac prints zpos_db_c{code} twice (line {number_} again)")
        try:
            value = float(match[2])
        except ValueError:
            raise MeasureError(f"cp_ac's line {number_} is not a number: {line.strip()[:120]}") from None
        if not math.isfinite(value):
            raise MeasureError(f"cp_ac's line {number_} is not finite: {line.strip()[:120]}")
        table[code] = value
    missing = [code for code in range(codes) if code not in table]
    if missing:
        raise MeasureError(f"cp_ac printed no zpos_db_c line for code{'s' if len(missing) > 1 else ''} "
                           f"{', '.join(map(str, missing))}")
    return [table[code] for code in range(codes)]


def predict(gain8, zpos, target=TARGET, bits=BITS):
    """The gain predicted at each code, gain8 + zpos(code) - zpos(8), and the code that
    sar_search lands on with those gains. Returns (code, predicted gains indexed by code)."""
    if len(zpos) != 1 << bits:
        raise MeasureError(f"the load's response has {len(zpos)} codes, not {1 << bits}")
    middle = zpos[1 << (bits - 1)]
    predicted = [float(gain8 + value - middle) for value in zpos]
    code, _ = sar_search(lambda trial: predicted[trial], target, bits)
    return code, predicted


def neighbour(code, gain, target=TARGET, bits=BITS):
    """The code across the target from a measured one: one up if its gain is above the
    target, one down if not; None past code 0 or the last code."""
    other = code + 1 if gain > target else code - 1
    return other if 0 <= other < 1 << bits else None


def confirm(predicted_code, gains, target=TARGET, bits=BITS):
    """The result of the confirming runs. gains: measured gain per code, the predicted code and
    its neighbour (or the predicted code alone at an end). Returns (code, agrees, note): the
    largest measured code whose gain is above the target, else the lowest measured code;
    agrees is False where both codes lie on one side, so that the landing lies further away."""
    if predicted_code not in gains:
        raise MeasureError(f"the predicted code {predicted_code} has no measured gain")
    above = sorted(code for code, gain in gains.items() if gain > target)
    code = above[-1] if above else min(gains)
    p, top = predicted_code, (1 << bits) - 1
    if len(gains) == 1:
        if gains[p] > target and p == top:
            return code, True, f"code {top} is above {target:g} dB: the last code, none above it to try"
        if gains[p] <= target and p == 0:
            return code, True, f"code 0 is not above {target:g} dB: no code reaches it, code 0 gives the most gain"
        raise MeasureError(f"code {p} was measured without its neighbour")
    other = sorted(set(gains) - {p})
    if len(other) != 1 or abs(other[0] - p) != 1:
        raise MeasureError(f"the confirming runs are at codes {sorted(gains)}, not a code and its neighbour")
    low, high = sorted(gains)
    if gains[low] > target and gains[high] <= target:
        where = "as predicted" if low == p else f"one below the predicted code {p}"
        return code, True, f"landing confirmed at code {low} ({where}): code {low} above {target:g} dB, code {high} not"
    if gains[low] > target:
        return code, False, (f"codes {low} and {high} are both above {target:g} dB, against the prediction: "
                             f"the landing is code {high} or above; code {code} reported, not confirmed")
    return code, False, (f"codes {low} and {high} are both not above {target:g} dB, against the prediction: "
                         f"the landing lies below code {low}; code {code} (the most gain measured) reported, not confirmed")


def cell_names(netlist_text):
    """The lower-case names of the .subckt definitions in a netlist."""
    names = {name.lower() for name in _SUBCKT.findall(netlist_text)}
    if not names:
        raise MeasureError("SIGNOFF_NETLIST defines no .subckt, so no cell is supplied")
    return names


def header_params(header_text):
    """The lower-case names that the header's .param lines set (vdd and the corner's own)."""
    names = set()
    for line in header_text.split("\n"):
        match = _PARAM.match(line)
        if match:
            names |= {name.lower() for name, _ in _ASSIGN.findall(match[1])}
    return names


def build_deck(deck_text, code, header, netlist, cells, root, held=("vdd",), what="the stack deck"):
    """A deck (what) at one code, for one run (see the module's text). Returns the deck's text."""
    lines = deck_text.replace("\r\n", "\n").split("\n")
    if not lines or not lines[0].strip():
        raise MeasureError(f"{what} has no title line")
    title, body, code_lines = lines[0], [], 0
    held = {name.lower() for name in held}
    for number_, line in enumerate(lines[1:], 2):
        if _END.match(line):
            break
        include = _INCLUDE.match(line)
        param = _PARAM.match(line)
        if include:
            path = Path(include[2])
            if path.is_absolute():
                body.append(line)
            elif path.stem.lower() in cells:
                body.append(f"* trim: dropped, SIGNOFF_NETLIST has {path.stem}: {line.strip()}")
            else:
                whole = (Path(root) / path).resolve()
                if not whole.is_file():
                    raise MeasureError(f"{what}'s line {number_} includes {path}, which is not in {root}")
                body.append(f'.include "{whole}"')
        elif param and {name.lower() for name, _ in _ASSIGN.findall(param[1])} & (held | {"code"}):
            kept = []
            for name, value in _ASSIGN.findall(param[1]):
                if name.lower() == "code":
                    code_lines += 1
                    kept.append(f"code = {code}")
                elif name.lower() not in held:
                    kept.append(f"{name} = {value}")
            body.append(f".param {' '.join(kept)}" if kept else f"* trim: the header sets this: {line.strip()}")
        else:
            body.append(line)
    if code_lines != 1:
        raise MeasureError(f"{what} sets the parameter code {code_lines} times; trim needs one line '.param code = 8'")
    return "\n".join([title, f'.include "{Path(header).resolve()}"', f'.include "{Path(netlist).resolve()}"',
                      f"* trim: load code {code} ({code:04b}b)", *body, ".end", ""])


def spiceinit_text(pdk_root):
    """A run folder's .spiceinit: one thread, enough digits for wrdata, the kit's OSDI models."""
    folder = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI:
        path = folder / f"{name}.osdi"
        if not path.is_file():
            raise MeasureError(f"the kit's model {path} is missing")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


def log_failures(text):
    """The lines of an ngspice log that void its run."""
    return [line.strip() for line in text.split("\n") if _LOG_FAILURE.search(line)]


def run_deck(folder, deck, spiceinit, ngspice="ngspice", minutes=20.0):
    """Run one deck in a fresh folder; returns its log's text (run.log), or raises MeasureError."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(spiceinit)
    env = dict(os.environ, SIGNOFF_DIR=str(folder.resolve()), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run([ngspice, "-b", "deck.sp", "-o", "run.log"], cwd=folder, env=env, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=minutes * 60)
    except FileNotFoundError:
        raise MeasureError(f"{ngspice} is not installed") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"ngspice had not finished after {minutes:g} minutes in {folder}") from None
    (folder / "ngspice.out").write_bytes(done.stdout)
    log = folder / "run.log"
    text = (log.read_text(errors="replace") if log.is_file() else "") + done.stdout.decode(errors="replace")
    failures = log_failures(text)
    if done.returncode != 0 or failures:
        said = f": {failures[0][:160]}" + (f" (and {len(failures) - 1} more)" if len(failures) > 1 else "") if failures else ""
        raise MeasureError(f"ngspice reported in {folder} (exit code {done.returncode}){said}; see run.log")
    return text


def run_stack(folder, deck, spiceinit, ngspice="ngspice", minutes=20.0):
    """Run one stack deck in a fresh folder; returns the path of its stack.dat, or raises MeasureError."""
    folder = Path(folder)
    run_deck(folder, deck, spiceinit, ngspice, minutes)
    data = folder / "stack.dat"
    if not data.is_file():
        raise MeasureError(f"the run in {folder} wrote no stack.dat")
    return data


def _child_cpu():
    """User and system CPU seconds of the finished child processes (the ngspice runs)."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set: signoff runs this command with it")
    return value


def _main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m analysis.trim", description=__doc__.split("\n")[0])
    parser.add_argument("--deck", default=None, help="the stack deck (default bench/stack.sp under --root)")
    parser.add_argument("--ac-deck", default=None, help="the load's small-signal deck (default bench/cp_ac.sp under --root)")
    parser.add_argument("--root", default=str(ROOT), help="the project's root, for relative .include lines")
    parser.add_argument("--target", default=str(TARGET), help="gain target, dB (default 20)")
    parser.add_argument("--emf", default=str(gainfit.EMF), help="peak open-circuit voltage of the RF source, V (default 2e-3)")
    parser.add_argument("--minutes", default="20", help="time-out of one run (default 20)")
    args = parser.parse_args(argv)
    root = Path(args.root).resolve()
    deck_path = Path(args.deck) if args.deck else root / "bench/stack.sp"
    ac_path = Path(args.ac_deck) if args.ac_deck else root / "bench/cp_ac.sp"
    target, emf, minutes = number(args.target, "--target"), number(args.emf, "--emf"), number(args.minutes, "--minutes")
    work = Path(_environment("SIGNOFF_DIR")).resolve()
    header, netlist = Path(_environment("SIGNOFF_HEADER")), Path(_environment("SIGNOFF_NETLIST"))
    vdd = number(_environment("SIGNOFF_VDD"), "SIGNOFF_VDD")
    for path in (deck_path, ac_path, header, netlist):
        if not path.is_file():
            raise MeasureError(f"{path} does not exist")
    deck_text, ac_text = deck_path.read_text(), ac_path.read_text()
    cells = cell_names(netlist.read_text())
    held = header_params(header.read_text()) or {"vdd"}
    spiceinit = spiceinit_text(_environment("PDK_ROOT"))
    work.mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    middle = 1 << (BITS - 1)
    runs, predicted = {}, None

    def stack(code, why):
        if code in runs:
            figures, run = runs[code], f"code {code} ({code:04b}b) was run already, not run again"
        else:
            deck = build_deck(deck_text, code, header, netlist, cells, root, held)
            folder, start = work / f"run{len(runs) + 1}_code{code}", _child_cpu()
            figures = stack_post.measure(run_stack(folder, deck, spiceinit, minutes=minutes), emf, vdd)
            runs[code] = figures
            run = f"run {len(runs)} at {corner} (ngspice CPU {_child_cpu() - start:.1f} s): code {code} ({code:04b}b)"
        gain = figures["gain_db"]
        expected = gain if predicted is None else predicted[code]
        print(f"# {run}: gain {gain:.3f} dB (I {figures['gain_i_db']:.3f}, Q {figures['gain_q_db']:.3f}), "
              f"predicted {expected:.3f} dB, {'above' if gain > target else 'not above'} {target:g} dB: {why(gain)}", flush=True)
        return figures

    gain8 = stack(middle, lambda gain: "the reference of the prediction")["gain_db"]
    ac_deck = build_deck(ac_text, middle, header, netlist, cells, root, held, what="the load's small-signal deck")
    start = _child_cpu()
    zpos = parse_zpos(run_deck(work / "cp_ac", ac_deck, spiceinit, minutes=minutes))
    predicted_code, predicted = predict(gain8, zpos, target)
    print(f"# load response at {corner}, +2 MHz, dB ohm (ngspice CPU {_child_cpu() - start:.1f} s): "
          + " ".join(f"{value:.3f}" for value in zpos), flush=True)
    print("# predicted gain, dB: " + " ".join(f"{value:.3f}" for value in predicted), flush=True)
    print(f"# predicted landing: code {predicted_code} ({predicted_code:04b}b)", flush=True)
    def next_step(gain):
        other = neighbour(predicted_code, gain, target)
        return f"its neighbour is code {other}" if other is not None else f"no neighbour past code {predicted_code}"

    first = stack(predicted_code, next_step)
    other = neighbour(predicted_code, first["gain_db"], target)
    if other is None:
        print(f"# clamped at code {predicted_code}: no neighbour past it, so no third run", flush=True)
    else:
        stack(other, lambda gain: f"the neighbour of code {predicted_code}")
    gains = {code: runs[code]["gain_db"] for code in (predicted_code, other) if code is not None}
    code, _, note = confirm(predicted_code, gains, target)
    print(f"# {note}")
    figures = runs[code]
    print(f"# chosen code {code} ({code:04b}b): I {figures['gain_i_db']:.3f} dB, Q {figures['gain_q_db']:.3f} dB, "
          f"CM split {figures['cm_split_mv']:.3f} mV, operating-point current off by {figures['op_current_err_pct']:.2f} %")
    print("\n".join(stack_post.lines(figures, ["gain_db", "power_uw"])))
    print(f"code = {code}")
    print(f"gain_code8_db = {gain8:.4f}")
    print(f"predict_error_db = {figures['gain_db'] - predicted[code]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(run_cli("trim", _main))
