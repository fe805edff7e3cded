"""The crossings' summary: one table of every bench run at the corners outside the lock.

`make crossings` runs each bench at each crossing with `signoff sim crossings/jamix.toml
BENCH --corner C --samples 0`, into build/crossings/BENCH.CORNER.log (signoff's own output,
then "exit N"). This reads those logs and writes build/crossings/summary.md: the corners,
then a line per bench and corner with the figures that signoff printed and each row met or
missed. A row that the limits bind to named corners (power at typical only) is printed with
"outside its corners" and does not bind at a crossing. It exits 1 when a run gave no rows or
a binding row was missed or not measured.
"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

from analysis.waves import MeasureError, run_cli

ORDER = ["s11", "nf", "lna_pol", "lna_boost", "mixer_in", "cp_ac", "loop", "if_ac", "if_noise", "if_loop", "if_settle", "if_settle_cm",
         "trim", "startup", "stack"]
_ROW = re.compile(r"^row (\S+), (.*?): (.*)$")
_EXIT = re.compile(r"^exit (\d+)$")
_DETAIL = re.compile(r"^(\S+) ?(\S*) \((at (?:most|least)) (\S+)\)")


def load_config(path):
    """Corners and rows of a configuration and everything that it includes."""
    corners, rows, seen = [], {}, set()

    def read(one):
        one = Path(one)
        if one.resolve() in seen:
            return
        seen.add(one.resolve())
        try:
            data = tomllib.loads(one.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise MeasureError(f"{one}: {error}") from None
        for included in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
            read(included)
        corners.extend(data.get("corner", []))
        for row in data.get("spec", []):
            rows[row["name"]] = row

    read(path)
    return corners, rows


def parse_log(text, bench):
    """(figure lines, [(row, status, detail)], exit code or None) of one signoff sim log."""
    figures, found, code = [], [], None
    for line in text.splitlines():
        line = line.rstrip()
        if match := _ROW.match(line):
            status = match[2].replace(" on the schematic", "").strip()
            found.append((match[1], status, match[3].strip()))
        elif match := _EXIT.match(line):
            code = int(match[1])
        elif line.startswith(f"{bench} ") and ": " in line:
            figures.append(line[len(bench) + 1:])
    return figures, found, code


def _verdict(status):
    return "met" if status.startswith("met") else "missed" if status.startswith("missed") else "not measured"


def worst_table(seen, rows):
    """The worst figure of each row over the crossings, from (row, corner, verdict, detail)."""
    worst = {}
    for name, corner, verdict, detail in seen:
        match = _DETAIL.match(detail)
        if not match:
            continue
        value, unit, sense, limit = float(match[1]), match[2], match[3], match[4]
        entry = worst.setdefault(name, {"limit": f"{sense} {limit}", "unit": unit, "missed": [],
                                        "value": value, "where": corner, "sense": sense})
        if verdict != "met":
            entry["missed"].append(corner)
        if (value > entry["value"]) if sense == "at most" else (value < entry["value"]):
            entry["value"], entry["where"] = value, corner
    lines = ["| row | limit | worst at the crossings | where | status |", "|---|---|---|---|---|"]
    for name, entry in worst.items():
        row = rows.get(name, {})
        bound = row.get("corners")
        if entry["missed"]:
            status = "missed at " + ", ".join(entry["missed"])
            if bound is not None:
                status += f" (row bound to {', '.join(bound)})"
            elif row.get("stretch"):
                status += " (stretch)"
        else:
            status = "met"
        lines.append(f"| {name} | {entry['limit']} | {entry['value']:.4g} {entry['unit']} | {entry['where']} | {status} |")
    return "\n".join(lines) + "\n"


def summary(folder, config):
    """The markdown table and whether every run and binding row held."""
    folder = Path(folder)
    corners, rows = load_config(config)
    names = [corner["name"] for corner in corners]
    logs = []
    for log in folder.glob("*.log"):
        bench, _, corner = log.stem.partition(".")
        if corner:
            logs.append((ORDER.index(bench) if bench in ORDER else len(ORDER), bench,
                         names.index(corner) if corner in names else len(names), corner, log))
    if not logs:
        raise MeasureError(f"no BENCH.CORNER.log in {folder}: run make crossings")
    seen = []
    lines, counts, good = [], {"met": 0, "missed": 0, "not measured": 0, "outside its corners": 0}, True
    for _, bench, _, corner, log in sorted(logs):
        figures, found, code = parse_log(log.read_text(errors="replace"), bench)
        cells = []
        for name, status, detail in found:
            stretch = rows.get(name, {}).get("stretch", False)
            bound = rows.get(name, {}).get("corners")
            verdict = _verdict(status)
            detail = detail.replace(f" at {corner}", "")
            seen.append((name, corner, verdict, detail))
            if bound is not None and corner not in bound and verdict != "not measured":
                counts["outside its corners"] += 1
                cells.append(f"{name}: {verdict} outside its corners ({', '.join(bound)}), {detail}")
                continue
            counts[verdict] += 1
            good &= stretch or verdict == "met"
            cells.append(f"{name}{' (stretch)' * stretch}: **{verdict}**, {detail}" if verdict != "met"
                         else f"{name}{' (stretch)' * stretch}: met, {detail}")
        if not found:
            good = False
            tail = log.read_text(errors="replace").strip().splitlines()[-3:]
            cells.append("no rows: " + " / ".join(tail))
        figure_text = "; ".join(figures).replace("|", "/") or "-"
        lines.append(f"| {bench} | {corner} | {figure_text} | {'<br>'.join(cells).replace('|', '/')} |")
    head = [
        "# Crossings",
        "",
        f"Each block's shortest bench and start-up at the corners of {config} that the lock leaves out:",
        "`signoff sim CONFIG BENCH --corner C --samples 0`, one run a bench and corner, schematic.",
        f"{len(logs)} runs; rows {counts['met']} met, {counts['missed']} missed, {counts['not measured']} not measured;",
        f"{counts['outside its corners']} figures of rows bound to other corners, printed and not binding.",
        "",
        "| corner | process | vdd | temp | res, cap, hbt |",
        "|---|---|---|---|---|",
    ]
    for corner in corners:
        passives = ", ".join(str(corner.get(key, "typ")) for key in ("res", "cap", "hbt"))
        head.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | {passives} |")
    head += ["", "Worst figure of each row:", "", worst_table(seen, rows),
             "| bench | corner | figures | rows |", "|---|---|---|---|"]
    return "\n".join(head + lines) + "\n", good


def _main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m analysis.crossings",
                                     description="Summarise the crossings' runs into FOLDER/summary.md.")
    parser.add_argument("folder", nargs="?", default="build/crossings")
    parser.add_argument("--config", default="crossings/jamix.toml")
    args = parser.parse_args(argv)
    text, good = summary(args.folder, args.config)
    (Path(args.folder) / "summary.md").write_text(text)
    print(text, end="")
    if not good:
        print("crossings: a run gave no rows, or a binding row was missed or not measured", file=sys.stderr)
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(run_cli("crossings", _main))
