"""Decks rebuilt for a command bench's own runs, and those runs.

A command bench (trim, model) simulates its decks itself: each run is its deck rebuilt in its
own folder: the deck's title line, .include of SIGNOFF_HEADER and SIGNOFF_NETLIST, then its body
with the code parameter set, its .include lines of listed cells dropped (the netlist carries
them), its other relative .include lines made absolute from the project's root, and its own
.param lines for what the header sets (vdd) taken out, so the corner's value holds; a deck's
.control block can be swapped for another. Each folder gets a .spiceinit (one thread, the kit's
OSDI models). A run fails on a non-zero exit or a log line with "Error" or "error:" (or a
time-step or abort message). No run has a time-out of its own: the bench's own limit in signoff
(its minutes) holds the whole command.

A run may go through a run cache (a folder, build/spice-cache under the project's root for the
commands): its key is a hash of all that the run reads, the deck with every file that it
includes or loads (.include, .lib and the files that those name, by content), the .spiceinit
with its OSDI files, and ngspice's own version and binary. A run whose key is there is a copy of
the folder that the first such run left, and costs no ngspice CPU; the first run holds the key's
lock, so a command that needs the same run waits for it. Commands at one corner and seed share
their block benches this way (trim, model, if_ac, stack), and a planted fault reruns only what it
changed.
"""

import fcntl
import hashlib
import json
import os
import re
import shutil
import subprocess
from functools import lru_cache
from pathlib import Path

from analysis.waves import MeasureError

OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")
_INCLUDE = re.compile(r"""^\s*\.inc(?:lude)?\s+(["']?)([^"'\s]+)\1\s*$""", re.I)
_PARAM = re.compile(r"^\s*\.param\s+(.*)$", re.I)
_ASSIGN = re.compile(r"""(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}']+)""")
_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I | re.M)
_END = re.compile(r"^\s*\.end\s*$", re.I)
_ENDS = re.compile(r"^\s*\.ends\b", re.I)
# a file that a run reads: .include, .inc and .lib (with or without a section), osdi
_READS = re.compile(r"""^\s*(?:\.inc(?:lude)?|\.lib|osdi)\s+(["']?)([^"'\s]+)\1""", re.I | re.M)
_CONTROL = re.compile(r"^\s*\.control\b.*?^\s*\.endc\b[^\n]*$", re.I | re.M | re.S)
_LOG_FAILURE = re.compile(r"Error|error:|FATAL|Fatal|Timestep too small|timestep too small|simulation\(s\) aborted|"
                          r"Unable to open|Undefined parameter|no such command|Too (?:few|many) parameters")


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


def run_deck(folder, deck, spiceinit, ngspice="ngspice", cache=None):
    """Run one deck in a fresh folder; returns (its log's text (run.log), the run's CPU seconds),
    or raises MeasureError. The CPU is this child's own, so runs side by side count apart. With
    cache (a folder), a run already made with the same key is copied in, at no CPU (0.0)."""
    if cache is None:
        return _run(Path(folder), deck, spiceinit, ngspice)
    cache = Path(cache)
    cache.mkdir(parents=True, exist_ok=True)
    key = run_key(deck, spiceinit, ngspice)
    kept = cache / key
    with open(cache / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if whole(kept):
            folder = Path(folder)
            if folder.exists():
                shutil.rmtree(folder)
            shutil.copytree(kept, folder)
            (folder / "run.json").unlink()
            (folder / "deck.sp").write_text(deck)
            (folder / "cached.txt").write_text(f"a copy of the run cache's {kept}: the same deck, files and ngspice\n")
            return json.loads((kept / "run.json").read_text())["log"], 0.0
        text, cpu = _run(Path(folder), deck, spiceinit, ngspice)
        part = cache / f"{key}.part"
        for old in (part, kept):
            if old.exists():
                shutil.rmtree(old)
        shutil.copytree(folder, part)
        files = {path.name: path.stat().st_size for path in part.iterdir() if path.is_file()}
        (part / "run.json").write_text(json.dumps({"log": text, "cpu": cpu, "files": files}))
        part.rename(kept)
        return text, cpu


def whole(kept):
    """Whether a kept run has its record and every file that it lists, at its size (a copy of the
    project that left large files out has not)."""
    try:
        files = json.loads((kept / "run.json").read_text())["files"]
    except (OSError, ValueError, KeyError):
        return False
    return all((kept / name).is_file() and (kept / name).stat().st_size == size for name, size in files.items())


def run_key(deck, spiceinit, ngspice="ngspice"):
    """The run cache's key of a run: a hash of ngspice's version and binary, the .spiceinit (its
    OSDI files named by their contents' hashes) and the circuit that the deck reads (_circuit),
    so that a run keys alike from any folder."""
    digest = hashlib.sha256()
    digest.update(_ngspice_id(ngspice).encode())
    digest.update(_contents(spiceinit, None).encode())
    digest.update(_circuit(deck).encode())
    return digest.hexdigest()[:32]


def _circuit(deck):
    """The deck as the key reads it: each .include'd text file inlined, comment lines dropped and
    continuation lines joined; the other files that it reads (.lib, osdi) named by their contents'
    hashes; and, of the subcircuits that it defines, only those that its instances reach, directly
    or through others: a netlist's cell that the deck does not use does not change its run (a
    fault planted in the load leaves the core's runs as they were). A name on an X line counts as
    an instance of any subcircuit so named, so that no used cell is left out; with a nested or
    repeated definition the whole text counts."""
    lines = _inlined(deck, None, 0)
    top, cells, name, body = [], {}, None, []
    for line in lines:
        if match := _SUBCKT.match(line):
            if name is not None:
                return "\n".join(lines)
            name, body = match[1].lower(), [line]
        elif name is not None:
            body.append(line)
            if _ENDS.match(line):
                if name in cells:
                    return "\n".join(lines)
                cells[name], name = body, None
        else:
            top.append(line)
    if name is not None:
        return "\n".join(lines)
    used, waiting = set(), [word for line in top for word in _named(line)]
    while waiting:
        word = waiting.pop()
        if word in cells and word not in used:
            used.add(word)
            waiting += [inner for line in cells[word] for inner in _named(line)]
    return "\n".join(top + [line for cell in sorted(used) for line in cells[cell]])


def _named(line):
    """Every word of an instance line (X...), lower case: the subcircuit's name among them."""
    if not line.lstrip()[:1].lower() == "x":
        return []
    return [word.lower() for word in re.split(r"[\s=(),{}]+", line) if word]


def _inlined(text, where, depth):
    """text's lines with .include'd text files inlined (paths relative to where), comment lines
    dropped and '+' continuation lines joined; other files read named by their contents' hashes."""
    lines = []
    for line in text.split("\n"):
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        include = _INCLUDE.match(line)
        if include and depth < 8:
            path = Path(include[2])
            if not path.is_absolute():
                if where is None:
                    raise MeasureError(f"a run cache's key needs absolute paths: {include[2]}")
                path = Path(where) / path
            path = path.resolve()
            data = path.read_bytes() if path.is_file() else None
            if data is not None and b"\0" not in data[:4096]:
                lines += _inlined(data.decode(errors="replace"), path.parent, depth + 1)
                continue
        line = _contents(line, where, depth)
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line)
    return lines


def _contents(text, where, depth=0):
    """text with each file that it reads named by its contents' hash (relative paths from where)."""

    def named(match):
        path = Path(match[2])
        if not path.is_absolute():
            if where is None:
                raise MeasureError(f"a run cache's key needs absolute paths: {match[2]}")
            path = Path(where) / path
        return match[0].replace(match[2], _file_id(str(path.resolve()), depth))

    return _READS.sub(named, text)


@lru_cache(maxsize=None)
def _file_id(name, depth=0):
    """The hash of a file's contents, the files that it names hashed in, or 'none' for no file."""
    path = Path(name)
    if not path.is_file():
        return "none"
    data = path.read_bytes()
    if b"\0" in data[:4096] or depth >= 8:
        return hashlib.sha256(data).hexdigest()
    # a netlist's comment lines (signoff's names the bench that asked for it) are not read
    text = "\n".join(line for line in data.decode(errors="replace").split("\n") if not line.lstrip().startswith("*"))
    return hashlib.sha256(_contents(text, path.parent, depth + 1).encode()).hexdigest()


@lru_cache(maxsize=None)
def _ngspice_id(ngspice):
    """ngspice's version line and its binary's hash."""
    binary = shutil.which(ngspice)
    if binary is None:
        raise MeasureError(f"{ngspice} is not installed")
    done = subprocess.run([binary, "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    return done.stdout + hashlib.sha256(Path(binary).read_bytes()).hexdigest()


def _run(folder, deck, spiceinit, ngspice):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(spiceinit)
    env = dict(os.environ, SIGNOFF_DIR=str(folder.resolve()), OMP_NUM_THREADS="1")
    try:
        child = subprocess.Popen([ngspice, "-b", "deck.sp", "-o", "run.log"], cwd=folder, env=env, stdin=subprocess.DEVNULL,
                                 stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise MeasureError(f"{ngspice} is not installed") from None
    # read to the end, then reap with wait4 for this child's own usage
    out = child.stdout.read()
    child.stdout.close()
    _, status, usage = os.wait4(child.pid, 0)
    child.returncode = os.waitstatus_to_exitcode(status)
    (folder / "ngspice.out").write_bytes(out)
    log = folder / "run.log"
    text = (log.read_text(errors="replace") if log.is_file() else "") + out.decode(errors="replace")
    failures = log_failures(text)
    if child.returncode != 0 or failures:
        said = f": {failures[0][:160]}" + (f" (and {len(failures) - 1} more)" if len(failures) > 1 else "") if failures else ""
        raise MeasureError(f"ngspice reported in {folder} (exit code {child.returncode}){said}; see run.log")
    return text, usage.ru_utime + usage.ru_stime


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set: signoff runs this command with it")
    return value

def with_control(deck_text, control):
    """The deck with its one .control ... .endc block replaced by control (its own lines)."""
    blocks = _CONTROL.findall(deck_text)
    if len(blocks) != 1:
        raise MeasureError(f"the deck has {len(blocks)} .control blocks, not one")
    return _CONTROL.sub(lambda _: control.strip("\n"), deck_text)
