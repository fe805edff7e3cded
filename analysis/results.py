"""Write the datasheet and the README's table of results from a recorded sign-off run.

    python3 -m analysis.results [--run build/signoff/jamix] [--label "..."]

Reads the run's spec/values.csv (every judged figure, a row per corner and parameter) and
report.json (each row's verdict), the configuration's rows (signoff/jamix.toml and the locked
limits it includes), signoff/pending and the records made outside the run (make two-tone, make
boost, make rx-noise, make pd-entry; make rx-chain and make rx-long where their records exist, or
a line that says they were not run for this commit), and writes:
  doc/datasheet.md                        every row with its limit, its figure at each corner,
                                          before or after trim, and its source
  README.md, between the results markers  one line a row: worst figure, where, status
Both say which run made them. Nothing is computed here but the worst of the printed figures.
"""

import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib

from analysis.waves import MeasureError, run_cli

CORNERS = ("tt", "ss_cold", "ff_hot")

# Which code each bench runs at: the datasheet's "before or after trim".
TRIM_STATE = {
    "trim": "after trim (trimmed code)",
    "stack": "before trim (code 8)",
    "startup": "code 8",
    "s11": "code 8",
    "nf": "code 8",
    "loop": "codes 0, 8, 15",
    "lna_pol": "code 8",
    "lna_boost": "code 8",
    "mixer_in": "code 8",
    "cp_ac": "all 16 codes",
    "model": "after trim on the model (the engine's code)",
    "sar": "-",
    "flow": "-",
    "boost_nf": "code 8",
    "if_ac": "code 8",
    "if_noise": "-",
    "if_loop": "-",
    "if_settle": "-",
    "if_settle_cm": "-",
    "pd_current": "code 8",
    "wake_chain": "code 8",
    "bias_wake": "code 8",
}
# rows whose figure is not a transistor bench's: their source as the datasheet names it
ROW_SOURCE = {
    "iip3": "model (block benches, core extracted)",
    "irr": "model (block benches, core extracted)",
    "model_agreement": "model against extracted layout",
    "sar_landing": "model",
    "sar_bench": "RTL and model (Icarus)",
    "sar_reset": "RTL (Icarus)",
    "flow_route": "routed trim_sar (stock OpenROAD flow)",
    "flow_setup": "routed trim_sar (stock OpenROAD flow)",
    "flow_hold": "routed trim_sar (stock OpenROAD flow)",
    "if_gain": "schematic (load and chain; the core's IF admittance from the extracted core)",
    "if_irr": "schematic (load and chain; the core's IF admittance from the extracted core)",
    "if_irr_mm": "schematic (load and chain; the core's IF admittance from the extracted core)",
    "if_adjacent": "schematic (load and chain; the core's IF admittance from the extracted core)",
    "if_alternate": "schematic (load and chain; the core's IF admittance from the extracted core)",
    "if_power": "schematic",
    "if_input_c": "schematic",
    "if_stability": "schematic (biquad alone)",
    "irr_corners": "model (block benches, core extracted)",
}
# rows whose figure's conditions need a second figure beside it: (bench, log, name at tt, text)
ROW_NOTE = {
    "power": ("stack", "command.log", "rx_power_uw", "vdd alone (jamix_rx); both pins {:.1f} uW at code 8"),
}
SOURCE = {"schematic": "schematic", "extracted": "extracted layout", "model": "model"}
# the drawn core in a bench's simulated cells: Magic's extraction heads its netlist with this
EXTRACTED_CORE = re.compile(r"^\* blixer_core, extracted by Magic\s*$", re.M)


def core_view(run, bench):
    """The core's view in a bench's runs: 'extracted layout' where every run's cells.spice holds
    the extracted blixer_core, 'schematic' where none does. Fails where the runs disagree or
    none has a cells.spice."""
    folder = os.path.join(run, "spec", bench)
    cells = [os.path.join(folder, each, "cells.spice") for each in sorted(os.listdir(folder))] if os.path.isdir(folder) else []
    cells = [path for path in cells if os.path.isfile(path)]
    if not cells:
        raise MeasureError(f"{folder}: no run of bench {bench} has a cells.spice")
    views = {bool(EXTRACTED_CORE.search(open(path).read())) for path in cells}
    if len(views) != 1:
        raise MeasureError(f"{folder}: some runs of bench {bench} simulate the extracted core and some do not")
    return "extracted layout" if views.pop() else "schematic"


def load_rows(config):
    """The [[spec]] rows of a configuration and of the files it includes, in order."""
    rows, seen = [], set()

    def read(path):
        if path in seen:
            raise MeasureError(f"{path} is included twice")
        seen.add(path)
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        for inc in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
            read(inc)
        rows.extend(data.get("spec", []))

    read(config)
    if not rows:
        raise MeasureError(f"{config} has no [[spec]] rows")
    return rows


def load_values(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file (run signoff run first)")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise MeasureError(f"{path}: unexpected columns {reader.fieldnames}")
        values = []
        for line in reader:
            try:
                number = float(line["value"])
            except ValueError:
                raise MeasureError(f"{path}: not a number: {line}") from None
            if not math.isfinite(number):
                raise MeasureError(f"{path}: not a finite number: {line}")
            values.append((line["row"], line["where"], number, line["netlist"]))
    return values


def load_pending(path):
    keys = {}
    if os.path.isfile(path):
        for line in open(path):
            if line.strip() and not line.startswith("#"):
                key, _, reason = line.strip().partition(" ")
                keys[key] = reason.strip()
    return keys


def worst(row, numbers):
    """The figure nearest its bound: the largest under a lone max, the smallest under a lone
    min, the one with the least margin to either bound under both."""
    if "max" in row and "min" in row:
        return min(numbers, key=lambda x: min(x - row["min"], row["max"] - x))
    if "max" in row:
        return max(numbers)
    return min(numbers)


def meets(row, numbers):
    return all(("min" not in row or x >= row["min"]) and ("max" not in row or x <= row["max"]) for x in numbers)


def fmt(x):
    return f"{x:.4g}"


def limit_text(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']}")
    if "max" in row:
        parts.append(f"<= {row['max']}")
    return " and ".join(parts) + (f" {unit}" if unit else "")


def row_note(run, key):
    """A row's note from ROW_NOTE, its figure read at tt from the run; '' for a row without one.
    Fails where the run has no such log at tt."""
    if key not in ROW_NOTE:
        return ""
    bench, log, name, text = ROW_NOTE[key]
    found = dict(corner_figures(run, bench, log, [name]))
    if "tt" not in found:
        raise MeasureError(f"{os.path.join(run, 'spec', bench, 'tt', log)}: no such file (the {key} row's note)")
    return text.format(found["tt"][0])


def build(run, config, pending_path, label, record_args=None):
    rows = load_rows(config)
    values = load_values(os.path.join(run, "spec", "values.csv"))
    with open(os.path.join(run, "report.json")) as handle:
        report = json.load(handle)
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    pending = load_pending(pending_path)
    name = report["name"]
    table, sheet = [], []
    for row in rows:
        key = row["name"]
        bench = row["figure"].split(".")[0]
        mine = [v for v in values if v[0] == key]
        item = items.get(key)
        status = item["status"] if item else "not run"
        pend = [k for k in pending if re.fullmatch(k.replace("*", ".*"), f"{name}:spec:{key}")]
        if row.get("stretch"):
            status = "stretch: " + ("met" if mine and meets(row, [v[2] for v in mine]) else "missed")
        elif status == "fail" and pend:
            status = "pending"
        per_corner = {}
        for corner in CORNERS:
            at = [v[2] for v in mine if v[1].split(" ")[0] == corner]
            per_corner[corner] = fmt(worst(row, at)) if at else "-"
        sources = sorted({SOURCE.get(v[3], v[3]) for v in mine}) or ["-"]
        if key in ROW_SOURCE and mine:
            sources = [ROW_SOURCE[key]]
        elif mine and sources == ["schematic"]:
            sources = [core_view(run, bench)]
        if mine:
            w = worst(row, [v[2] for v in mine])
            where = next(v[1] for v in mine if v[2] == w)
            shown = f"{fmt(w)} {row.get('unit', '')}".strip()
        else:
            shown, where = "not measured", "-"
        note = row_note(run, key) if mine else ""
        trim = TRIM_STATE.get(bench, "-")
        if note:
            where, trim = f"{where}; {note}", f"{trim}; {note}"
        table.append(f"| {key} | {limit_text(row)} | {shown} | {where} | {', '.join(sources)} | {status} |")
        sheet.append(f"| {key} | {row.get('about', '')} | {limit_text(row)} | {per_corner['tt']} | "
                     f"{per_corner['ss_cold']} | {per_corner['ff_hot']} | {trim} | "
                     f"{', '.join(sources)} | {status} |")
    head = (f"Generated by `python3 -m analysis.results` from {label} "
            f"(verdict: {report['verdict']}). Do not edit by hand.")
    readme_block = "\n".join([
        head, "", "| row | limit | worst figure | where | source | status |", "|---|---|---|---|---|---|",
        *table, ""])
    datasheet = "\n".join([
        "# jamix datasheet", "", head, "",
        "Each figure is the worst of the run at that corner (tt: tt, 1.20 V, 27 C; ss_cold: ss, 1.14 V, 0 C;",
        "ff_hot: ff, 1.26 V, 70 C); a row with 30 mismatch samples gives its worst sample at tt. Source:",
        "extracted layout = the drawn core (blixer_core) extracted with its capacitance, the rest of the",
        "macro as schematics with junction areas and estimated wire loads; schematic = a bench that cuts",
        "nets inside the core and so simulates its cells as schematics, with the core's extracted wiring",
        "on those nets (circuit/core_wires.sp). 'pending' rows stand in signoff/pending with their reason.", "",
        "| row | what | limit | tt | ss_cold | ff_hot | trim | source | status |",
        "|---|---|---|---|---|---|---|---|---|", *sheet, "",
        *(records(run, values, *record_args) if record_args else [])])
    return readme_block, datasheet


K_B = 1.380649e-23
_PRINTED = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$", re.M)


def printed(path):
    """The 'name = number' lines of a record's log: {name: value}; fails on a missing file, a
    repeated name or a value that is not a finite number."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file (run its make target first)")
    found = {}
    for name, value in _PRINTED.findall(open(path).read()):
        if name in found:
            raise MeasureError(f"{path}: {name} is printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise MeasureError(f"{path}: {name} is not a number") from None
        if not math.isfinite(found[name]):
            raise MeasureError(f"{path}: {name} is not finite")
    return found


def need(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{where}: no {', '.join(missing)}")
    return [figures[name] for name in names]


def receiver_nf_db(nf_db, gain_db, load_noise_nv):
    """The receiver estimate at the IF: the balun-LNA's noise factor plus the load's and the next
    stage's own output noise referred to the port through the gain (gain_db against the incident
    wave, so EMF/2; the source's noise is 4 k 290 K R_S in its EMF)."""
    per_emf = 10 ** (gain_db / 20) / 2
    source = math.sqrt(4 * K_B * 290 * 50.0) * per_emf
    return 10 * math.log10(10 ** (nf_db / 10) + (load_noise_nv * 1e-9 / source) ** 2)


def corner_figures(run, bench, log_name, names):
    """[(corner, [figure, ...])] from a bench's log at each corner of the run that has one; a log
    that lacks a name fails."""
    found = []
    for corner in CORNERS:
        log = os.path.join(run, "spec", bench, corner, log_name)
        if os.path.isfile(log):
            found.append((corner, need(printed(log), names, log)))
    return found


def records(run, values, two_tone, boost, rx_noise, rx_chain, rx_long, pd_entry):
    """The datasheet's figures from outside the sign-off run, each with its source."""
    at = lambda row, corner: [v[2] for v in values if v[0] == row and v[1].split(" ")[0] == corner]
    lines = ["## Records outside the sign-off run", ""]
    gains = {corner: at("function_corners", corner) for corner in CORNERS}
    if all(gains.values()):
        spread = [g[0] for g in gains.values()]
        lines += [f"**Gain before trim** (code 8, the stack on transistors, extracted core; the run above): "
                  + ", ".join(f"{corner} {gains[corner][0]:.2f} dB" for corner in CORNERS)
                  + f"; spread {max(spread) - min(spread):.2f} dB over the three corners.", ""]
    nf, gain = at("nf", "tt"), at("gain", "tt")
    load = printed(rx_noise)
    (noise,) = need(load, ["load_noise_nv"], rx_noise)
    if nf and gain:
        lines += [f"**Receiver noise figure at the IF, an estimate (DR8):** {receiver_nf_db(nf[0], gain[0], noise):.1f} dB at tt. "
                  f"It adds to the balun-LNA's nf ({nf[0]:.2f} dB: .noise at 2.44 GHz with LO 0 held, extracted core; the run "
                  f"above) the load's and the next stage's own noise at 2 MHz ({noise:.1f} nV/sqrt(Hz) differential at code 8: "
                  f"rx_noise, .noise, schematic; `{rx_noise}`) referred to the port through the trimmed gain "
                  f"({gain[0]:.2f} dB at tt). ngspice has no periodic noise analysis: the switching core's noise folding "
                  "and its flicker noise are not in it.", ""]
    corners = []
    for corner in CORNERS:
        log = os.path.join(run, "spec", "model", corner, "command.log")
        if os.path.isfile(log):
            irr, code = need(printed(log), ["irr_db", "model_code"], log)
            corners.append(f"{corner} {irr:.2f} dB at code {code:.0f}")
    if corners:
        lines += ["**Image rejection at each corner without mismatch** (model, after the engine's trim on the model; "
                  "the irr row itself is the tt mismatch run): " + ", ".join(corners) + ".", ""]
    power = [f"{corner} {p:.1f} uW at code {code:.0f}"
             for corner, (p, code) in corner_figures(run, "trim", "command.log", ["power_uw", "code"])]
    total = [f"{corner} {both:.1f} uW ({fe:.1f} on vdd, {chain:.1f} on vdd_if)"
             for corner, (fe, chain, both) in corner_figures(run, "stack", "command.log", ["power_uw", "power_if_uw", "rx_power_uw"])]
    if power:
        lines += ["**Power after trim at every corner** (R5-4; a record: the power row binds at tt alone; the trim's "
                  "confirming stack run, vdd with the bias reference, LO drive excluded; the run above): "
                  + ", ".join(power) + ".", ""]
    if total:
        lines += ["**The receiver's power, both supply pins** (a record beside the power row: the stack with the IF "
                  "chain at code 8, mean over its fit window; the run above): " + ", ".join(total) + ".", ""]
    inputs = [f"{corner} {rin:.0f} kohm and {cin:.3f} pF (the load's own image rejection at 2 MHz there: {irl:.2f} dB)"
              for corner, (rin, cin, irl) in corner_figures(run, "if_ac", "command.log",
                                                            ["if_rin_kohm", "if_cin_pf", "load_irr_2mhz_db"])]
    if inputs:
        lines += ["**The chain's input at 2 MHz** (if_ac, the run above; the front end's benches load each pair with "
                  "150 kohm across it and 0.5 pF a node, the cross loop's damping): resistance across a pair and "
                  "capacitance a node, " + ", ".join(inputs) + ".", ""]
    chain_noise = at("if_noise", "tt")
    if nf and gain and chain_noise:
        both = math.sqrt(noise ** 2 + chain_noise[0] ** 2)
        lines += [f"**Receiver noise figure at the IF chain's output, an estimate:** {receiver_nf_db(nf[0], gain[0], both):.1f} dB "
                  f"at tt: the estimate at the load above with the chain's own input-referred noise ({chain_noise[0]:.2f} "
                  "nV/sqrt(Hz) differential at 2 MHz, if_noise, the run above) added to the load's at the chain's input.", ""]
    landing = dict(corner_figures(run, "model", "command.log", ["model_code", "chain_irr_db"]))
    chain_model = [(corner, (*landing[corner], *figures))
                   for corner, figures in corner_figures(run, "stack", "command.log", ["model_chain_db", "rx_chain_db"])
                   if corner in landing]
    if chain_model:
        if_irr = {corner: at("if_irr", corner) for corner in CORNERS}
        rows = [f"| {corner} | {model_db:.2f} dB | {rx_db:.2f} dB | {chain_irr:.2f} dB (code {code:.0f}) | "
                + (f"{if_irr[corner][0]:.2f} dB |" if if_irr[corner] else "- |")
                for corner, (code, chain_irr, model_db, rx_db) in chain_model]
        lines += ["**The receiver at the IF chain's output: model and transistors** (the run above; the model's gain at "
                  "code 8 from the stack's start and fit, lesser of I and Q; the transistors' from the stack bench's run with "
                  "the chain at code 8, extracted core; the model's image rejection at its trimmed code, "
                  "no mismatch, beside if_irr, the load and chain on transistors (.ac, schematic with the core's IF "
                  "admittance) at code 8):", "",
                  "| corner | model gain | transistors' gain | model image rejection | if_irr |", "|---|---|---|---|---|",
                  *rows, ""]
    lines += pd_entry_lines(pd_entry)
    if not os.path.isfile(rx_chain):
        lines += [f"**The whole receiver at tt, in a steady window:** `make rx-chain` was not run for this commit "
                  f"(no `{rx_chain}`); the README gives its last record with its commit.", ""]
    else:
        lines += rx_chain_lines(rx_chain)
    if not os.path.isfile(rx_long):
        lines += [f"**The receiver for 6 us at tt:** `make rx-long` was not run for this commit (no `{rx_long}`); the "
                  "README gives its last record with its commit.", ""]
    else:
        lines += rx_long_lines(rx_long)
    return lines + tail_lines(values, at, two_tone, boost)


def pd_entry_lines(pd_entry):
    """make pd-entry's record: each corner's floor, entry charge and times under the rows' limits."""
    if not os.path.isfile(pd_entry):
        raise MeasureError(f"{pd_entry}: no such file (run make pd-entry first)")
    text = open(pd_entry).read()
    found = re.findall(r"^(\S+): floor (\S+) uA \(last 200 ns\); entry charge (\S+) pC above the floor$", text, re.M)
    if not found:
        raise MeasureError(f"{pd_entry}: no corner's floor and entry charge")
    rows = []
    for name, floor, charge in found:
        times = dict(re.findall(rf"^{re.escape(name)}: under (\S+) uA (.+)$", text, re.M))
        if set(times) != {"1", "5"}:
            raise MeasureError(f"{pd_entry}: {name} lacks its times under 1 and 5 uA")
        rows.append(f"| {name.split('_tpd')[0]} | {floor} uA | {charge} pC | {times['1']} | {times['5']} |")
    return [f"**Entering power-down (R8-1)** (`make pd-entry`, `{pd_entry}`: jamix_top from the running state, pd "
            "rising at 50 ns, 5 us, LO running, vdd and vdd_if summed, averaged over 4 LO periods; extracted core):", "",
            "| corner | floor (last 200 ns) | entry charge above the floor | under 1 uA | under 5 uA |", "|---|---|---|---|---|",
            *rows, ""]


def rx_chain_lines(rx_chain):
    lines = []
    chain = printed(rx_chain)
    names = [f"{part}_{side}_db" for part in ("load_i", "load_q", "chain_i", "chain_q") for side in ("plus", "minus", "irr")]
    got = dict(zip(names, need(chain, names, rx_chain)))
    codes = re.findall(r"^# trimmed code at tt: (\d+)$", open(rx_chain).read(), re.M)
    if len(codes) != 1:
        raise MeasureError(f"{rx_chain}: no line '# trimmed code at tt: N'")
    balance = need(chain, ["load_iq_gain_db", "load_iq_phase_deg", "chain_supply_start_ua", "chain_supply_end_ua"], rx_chain)
    lines += [f"**The whole receiver at tt, in a steady window** (`make rx-chain`, `{rx_chain}`: the stack with the IF "
              f"chain at the trim's code {codes[0]} at tt from the deck's four-phase start, 2 us, tones at LO+2 and LO-2 MHz, "
              "fitted at 2 MHz over 1 to 2 us (two IF periods), extracted core):", "",
              "| output | gain, tone at LO+2 MHz | gain, tone at LO-2 MHz | image rejection |", "|---|---|---|---|"]
    for part, label in (("load_i", "load, I pair"), ("load_q", "load, Q pair"), ("chain_i", "chain, I output"),
                        ("chain_q", "chain, Q output")):
        lines.append(f"| {label} | {got[part + '_plus_db']:.2f} dB | {got[part + '_minus_db']:.2f} dB | {got[part + '_irr_db']:.2f} dB |")
    lines += ["", f"The load's I/Q balance for the LO+2 MHz tone: Q over I {balance[0]:+.3f} dB, Q's phase against I's "
              f"{balance[1]:.2f} deg. The chain's supply current over the window's first and last 100 ns: {balance[2]:.1f} "
              f"and {balance[3]:.1f} uA.", ""]
    return lines


def rx_long_lines(rx_long):
    lines = []
    table = re.findall(r"^# (\d+)-(\d+) +(\S+) +(\S+) +(\S+) +(\S+)$", open(rx_long).read(), re.M) if os.path.isfile(rx_long) else []
    if not table:
        raise MeasureError(f"{rx_long}: no table rows (make rx-long's record)")
    last = need(printed(rx_long), ["power_vdd_uw", "power_vdd_if_uw", "rx_power_uw", "chain_i_db", "chain_q_db"], rx_long)
    lines += [f"**The receiver for 6 us at tt** (R7-7; `make rx-long`, `{rx_long}`: the stack with the IF chain at code 8 "
              "from the deck's four-phase start, a tone at LO+2 MHz, extracted core): each supply pin's mean current and "
              "the chain's output common modes a microsecond at a time.", "",
              "| us | vdd, uA | vdd_if, uA | chain CM I, V | chain CM Q, V |", "|---|---|---|---|---|",
              *[f"| {a} to {b} | {i_vdd} | {i_if} | {cm_i} | {cm_q} |" for a, b, i_vdd, i_if, cm_i, cm_q in table], "",
              f"Over the last microsecond: {last[0]:.1f} uW on vdd, {last[1]:.1f} uW on vdd_if, {last[2]:.1f} uW in all; "
              f"the chain's gain {last[3]:.2f} dB (I) and {last[4]:.2f} dB (Q) against EMF/2.", ""]
    return lines


def tail_lines(values, at, two_tone, boost):
    lines = []
    table = []
    for record in two_tone:
        match = re.search(r"/(tt|ss_cold|ff_hot)_c(\d+)/record\.txt$", record)
        if not match:
            raise MeasureError(f"{record}: not a make two-tone record (build/two-tone/CORNER_cCODE/record.txt)")
        corner, code = match[1], match[2]
        tone = printed(record)
        iip3_t, iip3_25, slope_i, slope_q, rej12, rej22 = need(
            tone, ["iip3_dbm", "iip3_dbm_at_m25", "im3_slope_i", "im3_slope_q", "rej12_db", "rej22_db"], record)
        model_iip3 = at("iip3", corner)
        shown = f"{model_iip3[0]:.2f} dBm" if model_iip3 else "not in the run above"
        gap = f"{model_iip3[0] - iip3_t:+.2f} dB" if model_iip3 else "-"
        table.append(f"| {corner} | {code} | {iip3_t:.2f} / {iip3_25:.2f} dBm | {slope_i:.2f}, {slope_q:.2f} | "
                     f"{rej12:.1f}, {rej22:.1f} dB | {shown} | {gap} |")
    lines += ["**Two-tone on transistors (DR10, R5-3)** (`make two-tone TT_CORNER=C TT_CODE=N`, each at the model's "
              "landing code at that corner: tones at LO+12 and LO+22 MHz, four start phases a level, the whole stack, "
              "extracted core; records " + ", ".join(f"`{record}`" for record in two_tone) + "), against the model's iip3 "
              "at the same corner (the run above, at its trimmed code):", "",
              "| corner | code | IIP3 from -30 / -25 dBm a tone | IM3 slope (I, Q), dB/dB | the load's rejection of the tones | model iip3 | model - transistors |",
              "|---|---|---|---|---|---|---|", *table, ""]
    rows = []
    runs = {label: {**printed(os.path.join(boost, folder, "run.log")), **printed(os.path.join(boost, folder, "post.log"))}
            for label, folder in (("in", "tt_boost_1.0"), ("out", "tt_boost_0.0"))}
    for name, what in (("rin_lna_ohm", "R_in of the LNA alone, ohm"), ("rin_ohm", "R_in with the coil, ohm"),
                       ("lna_gm_ms", "LNA gain: drain current difference per incident volt, mS"),
                       ("s11_db", "S11 at 2.44 GHz, dB"), ("nf_db", "nf, dB"), ("inv_current_ua", "inverter current, uA")):
        a, b = (need(runs[label], [name], boost)[0] for label in ("in", "out"))
        rows.append(f"| {what} | {a:.4g} | {b:.4g} |")
    lines += ["**What the gain boost buys** (tt, the core's cells as schematics with its extracted wiring; "
              f"the boost taken out by holding M1's gate at its bias through C1; `{boost}`):", "",
              "| at tt | boost in | boost out |", "|---|---|---|", *rows, ""]
    lines += ["## Plots", "",
              "Each made by a committed script from a run (`make plots`, `make model-plots`); the caption names the command and the commit.", "",
              "![gain against code](gain_code.png)", "", "![IF response](if_response.png)", "",
              "![S11 with bondwire](s11_bondwire.png)", "", "![NF shares](nf_shares.png)", "",
              "![start-up](startup.png)", "", "![IF response of load and chain](if_chain_response.png)", "",
              "![blixer_core layout](blixer_core_layout.png)", "",
              "![trim_sar layout](trim_sar_layout.png)", ""]
    return lines


def replace_block(text, begin, end, block):
    if begin not in text or end not in text:
        raise MeasureError(f"the markers {begin} and {end} are missing")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return f"{head}{begin}\n{block}{end}{tail}"


def _main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m analysis.results", description=__doc__.splitlines()[0])
    parser.add_argument("--run", default="build/signoff/jamix")
    parser.add_argument("--config", default="signoff/jamix.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--label", default="the run `signoff run signoff/jamix.toml`")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    parser.add_argument("--two-tone", nargs="+", default=["build/two-tone/tt_c3/record.txt", "build/two-tone/ss_cold_c5/record.txt"],
                        help="make two-tone's records, build/two-tone/CORNER_cCODE/record.txt")
    parser.add_argument("--boost", default="build/boost/spec/boost", help="make boost's run folders")
    parser.add_argument("--rx-noise", default="build/rx-noise/spec/rx_noise/tt/post.log", help="make rx-noise's post log")
    parser.add_argument("--rx-chain", default="build/rx-chain/record.txt", help="make rx-chain's record")
    parser.add_argument("--rx-long", default="build/rx-long/record.txt", help="make rx-long's record")
    parser.add_argument("--pd-entry", default="build/pd-entry/record.txt", help="make pd-entry's record")
    args = parser.parse_args(argv)
    block, sheet = build(args.run, args.config, args.pending, args.label,
                         (args.two_tone, args.boost, args.rx_noise, args.rx_chain, args.rx_long, args.pd_entry))
    text = open(args.readme).read()
    open(args.readme, "w").write(replace_block(text, "<!-- results:begin -->", "<!-- results:end -->", block))
    open(args.datasheet, "w").write(sheet)
    print(f"wrote {args.datasheet} and the results of {args.readme}")
    return 0


if __name__ == "__main__":
    sys.exit(run_cli("results", _main))
