"""The datasheet's plots from the model bench and the trim: gain against code, the IF response.

    $PYTHON_EXE -m analysis.model_plots --run build/signoff/jamix [--out doc]

From a sign-off run's folder (signoff run or signoff sim ... --out):

    gain_code.png   the model's fitted gain at every code at tt, ss_cold and ff_hot (the trim
                    bench's characterisation, spec/trim/CORNER/command.log) with the stack's
                    gain on transistors at the code that the engine chose
    if_response.png the model's steady gain of I and Q against the tone's offset from the LO,
                    -8 to +8 MHz (the image at -2 MHz), at tt at the code that the model bench's
                    engine chose, from that run's own parameters (spec/model/tt/model.params)
    if_chain_response.png  the load's I pair and the IF chain's I output against the IF offset,
                    -30 to +30 MHz, both sequences of the mixer's currents, each against its own
                    +2 MHz response (the if_ac bench at tt, spec/if_ac/tt/if_ac*/if_ac.dat)

Each picture's caption names the command and the commit that drew it (never a path of the
machine); the script prints one line per picture with its run folder.
Missing or garbled runs exit 1.
"""

import argparse
import math
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

from analysis import model
from analysis.plots import COLOURS, GREY, Axes, Canvas, _caption, provenance
from analysis.waves import MeasureError, read_wrdata, run_cli

CORNERS = ("tt", "ss_cold", "ff_hot")
_GAINS = re.compile(r"^# model gain by code \(lesser of I and Q\), dB: (.*)$", re.M)
_VALUE = re.compile(r"^(gain_db|code) = (\S+)$", re.M)


def trim_log(path):
    """(model gains by code, transistor gain, chosen code) from a trim command.log."""
    text = Path(path).read_text() if Path(path).is_file() else None
    if text is None:
        raise MeasureError(f"{path}: no such file")
    gains = _GAINS.findall(text)
    values = dict(_VALUE.findall(text))
    if len(gains) != 1 or set(values) != {"gain_db", "code"}:
        raise MeasureError(f"{path}: not one model gain line, gain_db and code")
    table = [float(word) for word in gains[0].split()]
    if len(table) != 16:
        raise MeasureError(f"{path}: {len(table)} model gains, not 16")
    return table, float(values["gain_db"]), int(values["code"])


def plot_gain(run, path, caption):
    canvas = Canvas(640, 420)
    axes = Axes(canvas, (80, 80, 610, 380), (0, 15), (16, 24), range(0, 16, 3), range(16, 25, 2),
                "load code", "gain, dB", "gain: model (lines), transistors (squares)")
    _, y20 = axes.map(0, 20)
    x0, _ = axes.map(0, 0)
    x1, _ = axes.map(15, 0)
    canvas.line([x0, x1], [y20, y20], GREY, 1.0)
    legend = []
    for corner, colour in zip(CORNERS, COLOURS):
        table, gain, code = trim_log(Path(run) / "spec" / "trim" / corner / "command.log")
        axes.plot(range(16), table, colour)
        x, y = axes.map(code, gain)
        canvas.fill(x - 5, y - 5, x + 5, y + 5, colour)
        legend.append((f"{corner} code {code} {gain:.2f} db", colour))
    axes.legend(legend, "bottom left")
    _caption(canvas, caption)
    canvas.save(path)


def response(run, offsets, folder):
    """Steady gain (dB against the incident wave) of I and Q at each offset, at the model bench's
    code at tt, from that run's parameters."""
    params = Path(run) / "spec" / "model" / "tt" / "model.params"
    log = Path(run) / "spec" / "model" / "tt" / "command.log"
    if not (params.is_file() and log.is_file()):
        raise MeasureError(f"{params.parent}: no model.params and command.log of the model bench at tt")
    codes = re.findall(r"^model_code = (\d+)$", log.read_text(), re.M)
    if len(codes) != 1:
        raise MeasureError(f"{log}: not one model_code line")
    code = int(codes[0])
    runner = model.Model(folder)
    amp = 1e-3
    gains = []
    for offset in offsets:
        runs = model.run_model(runner, params, code, code, 3001, [(offset, amp)], f"r{offset:+.0f}")
        pi, pq = model.steady(runs, code, (abs(offset),))
        gains.append((20 * math.log10(abs(pi[abs(offset)]) / amp), 20 * math.log10(abs(pq[abs(offset)]) / amp)))
    return code, np.array(gains)


def plot_response(run, path, caption):
    offsets = [f * 1e6 for f in np.arange(-8.0, 8.01, 0.5) if abs(f) > 0.01]
    with tempfile.TemporaryDirectory() as folder:
        code, gains = response(run, offsets, folder)
    canvas = Canvas(640, 420)
    top = math.ceil(gains.max() / 5) * 5
    axes = Axes(canvas, (80, 80, 610, 380), (-8, 8), (top - 30, top), range(-8, 9, 2), range(top - 30, top + 1, 5),
                "tone offset from the LO, MHz", "gain, dB", f"IF response at tt, code {code} (model): I and Q")
    f = np.array(offsets) / 1e6
    for index, (label, colour) in enumerate((("I", COLOURS[0]), ("Q", COLOURS[1]))):
        for side in (f < 0, f > 0):
            axes.plot(f[side], gains[side, index], colour)
    axes.legend([("I", COLOURS[0]), ("Q", COLOURS[1])])
    _caption(canvas, caption)
    canvas.save(path)
    plus, minus = offsets.index(2e6), offsets.index(-2e6)
    return gains[plus].min() - gains[minus].max()


def chain_response(run):
    """(offsets MHz, load dB, chain dB) from the if_ac bench's data at tt, each against its +2 MHz."""
    found = sorted((Path(run) / "spec" / "if_ac" / "tt").glob("if_ac*/if_ac.dat"))
    if len(found) != 1:
        raise MeasureError(f"{Path(run) / 'spec' / 'if_ac' / 'tt'}: {len(found)} if_ac.dat files, not one")
    waves = read_wrdata(found[0])
    f = waves.scale / 1e6
    k = int(np.argmin(abs(f - 2.0)))
    if abs(f[k] - 2.0) > 1e-3:
        raise MeasureError(f"{found[0]}: no point at 2 MHz")
    hop, hom, hlp, hlm = (waves.column(name) for name in ("hop", "hom", "hlp", "hlm"))
    offsets = np.concatenate([-f[::-1], f])
    load = np.concatenate([hlm[::-1], hlp]) - hlp[k]
    chain = np.concatenate([hom[::-1], hop]) - hop[k]
    return offsets, load, chain, found[0]


def plot_chain_response(run, path, caption):
    offsets, load, chain, source = chain_response(run)
    canvas = Canvas(640, 420)
    axes = Axes(canvas, (80, 80, 610, 380), (-30, 30), (-70, 10), range(-30, 31, 10), range(-70, 11, 10),
                "IF offset, MHz (negative: the other sequence)", "against +2 MHz, dB",
                "IF response at tt, code 8: load and chain")
    for side in (offsets < 0, offsets > 0):
        axes.plot(offsets[side], np.clip(load[side], -70, 10), COLOURS[0])
        axes.plot(offsets[side], np.clip(chain[side], -70, 10), COLOURS[1])
    axes.legend([("load", COLOURS[0]), ("load and chain", COLOURS[1])], "bottom left")
    _caption(canvas, caption)
    canvas.save(path)
    band = (offsets <= -1) & (offsets >= -3)
    return -chain[band].max()


def _main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m analysis.model_plots", description=__doc__.split("\n")[0])
    parser.add_argument("--run", default="build/signoff/jamix")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    out = Path(args.out)
    caption = provenance("make model-plots")
    plot_gain(args.run, out / "gain_code.png", caption)
    print(f"{out / 'gain_code.png'}: from {Path(args.run) / 'spec' / 'trim'}")
    rejection = plot_response(args.run, out / "if_response.png", caption)
    print(f"{out / 'if_response.png'}: from {Path(args.run) / 'spec' / 'model' / 'tt'} (image {rejection:.2f} dB down)")
    rejection = plot_chain_response(args.run, out / "if_chain_response.png", caption)
    print(f"{out / 'if_chain_response.png'}: from {Path(args.run) / 'spec' / 'if_ac' / 'tt'} (image band {rejection:.2f} dB down)")
    return 0


if __name__ == "__main__":
    sys.exit(run_cli("model_plots", _main))
