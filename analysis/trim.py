"""The trim command bench: a successive approximation of the 4-bit load code on transistors.

    python3 -m analysis.trim [--deck bench/stack.sp] [--target 20] [--emf 2e-3] [--minutes 20]

signoff runs it from the project's root once per corner, with SIGNOFF_CORNER, SIGNOFF_VDD,
SIGNOFF_TEMP, SIGNOFF_DIR (its work folder), SIGNOFF_HEADER (.lib, .param vdd, .temp lines
of the corner) and SIGNOFF_NETLIST (the .subckt of every listed cell). It works only in
SIGNOFF_DIR.

The search (sar_search, a pure function of a code -> gain callable): start at 1000b; for
bit 3 down to 0 set the bit, run the whole stack at that code and keep the bit if the
fitted gain_db is above the target (cmp = 1: gain too high, so more load conductance; g_L
rises with the code), else clear it. Gain falls as the code rises, so this lands on the
largest code whose gain is above the target (code 0 if none is). One stack run per
decision, then one more at the chosen code to confirm it.

Each run is the stack deck rebuilt in its own subfolder: the deck's title line,
.include of SIGNOFF_HEADER and SIGNOFF_NETLIST, then its body with the code parameter set,
its .include lines of listed cells dropped (the netlist carries them), its other relative
.include lines made absolute from the project's root, and its own .param lines for what
the header sets (vdd) taken out, so the corner's value holds. Each folder gets a
.spiceinit (one thread, the kit's OSDI models). A run fails on a non-zero exit, a log
line with "Error" or "error:" (or a time-step or abort message), or a missing or garbled
stack.dat; then the command exits 1.

Printed: one comment line per trial (code, gain, decision), then gain_db, power_uw (as
analysis.stack_post prints them) and code of the confirming run.
"""

import argparse
import os
import re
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


def build_deck(deck_text, code, header, netlist, cells, root, held=("vdd",)):
    """The stack deck at one code, for one run (see the module's text). Returns the deck's text."""
    lines = deck_text.replace("\r\n", "\n").split("\n")
    if not lines or not lines[0].strip():
        raise MeasureError("the stack deck has no title line")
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
                    raise MeasureError(f"the stack deck's line {number_} includes {path}, which is not in {root}")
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
        raise MeasureError(f"the stack deck sets the parameter code {code_lines} times; trim needs one line '.param code = 8'")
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


def run_stack(folder, deck, spiceinit, ngspice="ngspice", minutes=20.0):
    """Run one deck in a fresh folder; returns the path of its stack.dat, or raises MeasureError."""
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
    data = folder / "stack.dat"
    if not data.is_file():
        raise MeasureError(f"the run in {folder} wrote no stack.dat")
    return data


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set: signoff runs this command with it")
    return value


def _main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m analysis.trim", description=__doc__.split("\n")[0])
    parser.add_argument("--deck", default=None, help="the stack deck (default bench/stack.sp under --root)")
    parser.add_argument("--root", default=str(ROOT), help="the project's root, for relative .include lines")
    parser.add_argument("--target", default=str(TARGET), help="gain target, dB (default 20)")
    parser.add_argument("--emf", default=str(gainfit.EMF), help="peak open-circuit voltage of the RF source, V (default 2e-3)")
    parser.add_argument("--minutes", default="20", help="time-out of one stack run (default 20)")
    args = parser.parse_args(argv)
    root = Path(args.root).resolve()
    deck_path = Path(args.deck) if args.deck else root / "bench/stack.sp"
    target, emf, minutes = number(args.target, "--target"), number(args.emf, "--emf"), number(args.minutes, "--minutes")
    work = Path(_environment("SIGNOFF_DIR")).resolve()
    header, netlist = Path(_environment("SIGNOFF_HEADER")), Path(_environment("SIGNOFF_NETLIST"))
    vdd = number(_environment("SIGNOFF_VDD"), "SIGNOFF_VDD")
    for path in (deck_path, header, netlist):
        if not path.is_file():
            raise MeasureError(f"{path} does not exist")
    deck_text = deck_path.read_text()
    cells = cell_names(netlist.read_text())
    held = header_params(header.read_text()) or {"vdd"}
    spiceinit = spiceinit_text(_environment("PDK_ROOT"))
    work.mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    runs = 0

    def stack(code, folder):
        deck = build_deck(deck_text, code, header, netlist, cells, root, held)
        return stack_post.measure(run_stack(work / folder, deck, spiceinit, minutes=minutes), emf, vdd)

    def gain_of(code):
        nonlocal runs
        runs += 1
        figures = stack(code, f"trial{runs}_code{code}")
        above = figures["gain_db"] > target
        print(f"# trial {runs} at {corner}: code {code} ({code:04b}b): gain {figures['gain_db']:.3f} dB "
              f"(I {figures['gain_i_db']:.3f}, Q {figures['gain_q_db']:.3f}), "
              f"{'above' if above else 'not above'} {target:g} dB: {'keep' if above else 'clear'} the bit", flush=True)
        return figures["gain_db"]

    code, _ = sar_search(gain_of, target)
    figures = stack(code, f"confirm_code{code}")
    print(f"# confirming run at code {code} ({code:04b}b): I {figures['gain_i_db']:.3f} dB, Q {figures['gain_q_db']:.3f} dB, "
          f"CM split {figures['cm_split_mv']:.3f} mV, operating-point current off by {figures['op_current_err_pct']:.2f} %")
    print("\n".join(stack_post.lines(figures, ["gain_db", "power_uw"])))
    print(f"code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(run_cli("trim", _main))
